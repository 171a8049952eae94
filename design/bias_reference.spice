* Kash nanoamp bias reference

.subckt bias_reference vdd vss ibias

* core, K = 8
* M1 and the eight M2 sit in weak inversion (5 nA a square at 100 nA). With
* the bodies on vss the slope factor drops out and the resistor drop is
* ideally Ut*ln(8). The kit's models give about 1.2 times that at every corner.
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm2a pg ng src vss sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm2b pg ng src vss sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm2c pg ng src vss sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm2d pg ng src vss sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm2e pg ng src vss sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm2f pg ng src vss sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm2g pg ng src vss sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm2h pg ng src vss sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* about 7.4 kOhm a um at w = 0.35, for 100 nA at 27 C
xr src vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=88

* PMOS mirror and output
* W/L = 4 keeps Vsg near 1 V at 100 nA, leaving the core 0.6 V at 1.62 V.
xm3 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm5 ibias pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* start-up
* Channel leakage of xleak holds kick low while the core is dead, so xkick
* injects into ng at any rail slope. Once the core runs, xsense (a copy of the
* core current) pulls kick to the rail and the branch carries leakage only.
* xkick is narrow and long to inject only tens of nA. xhold keeps kick near
* 0 V against the well coupling of a fast ramp.
xkick ng kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsense kick pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xleak kick vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhold kick vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends bias_reference
