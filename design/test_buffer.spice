* Kash test buffer, two-stage Miller op-amp biased from the reference

.subckt test_buffer vdd vss inp inn out ibias en

* bias from the reference, 100 nA in
* W/L = 1 puts ibias near 0.5 V, well inside the reference output's range.
* Two copies give 200 nA to the PMOS bias diode and the tail.
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnc1 sw ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnc2 sw ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnen pb en sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* first stage, 200 nA tail
* The pair's n-well sits on the tail to take the body effect out of Vsg, which
* keeps the tail source saturated with the input at 450 mV at ss_cold.
xpt tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 120 um2 a device. At 100 nA each the pair sits in moderate inversion
* (gm/Id about 17 at tt), so its threshold mismatch reaches the output 1:1.
xpin mirror inn tail tail sky130_fd_pr__pfet_01v8 w=30 l=4 as=8.7 ad=8.7 ps=60.58 pd=60.58
xpip first inp tail tail sky130_fd_pr__pfet_01v8 w=30 l=4 as=8.7 ad=8.7 ps=60.58 pd=60.58
* Long mirror, 120 um2. It still runs near weak inversion (gm/Id about 22 at
* tt, against the pair's 17), so its threshold mismatch reaches the input
* 1.3 times larger, and it sets a large part of the offset.
* Its gate stays near 0.52 V, below the input plus the PMOS threshold with
* the input at 40 mV.
xnm1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xnm2 first mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* second stage, about 3 uA
* The wide NMOS runs near weak inversion for gm and still sinks the stage
* current with out at 40 mV.
xp2 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=2 as=24.36 ad=24.36 ps=168.58 pd=168.58
xn2 out first vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58

* compensation
* Cc of 7 pF against the 100 pF load puts the unity-gain frequency at 20 to
* 50 kHz, and Rz of 40 kOhm (a few times 1/gm of xn2) moves the zero into
* the left half plane.
xrz first zero vss sky130_fd_pr__res_high_po w=0.35 l=40
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* disable
* en low pulls pb to the rail, opens the bias leg and grounds first and out.
* xnb keeps sinking ibias, so the reference stays up.
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpoff pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfirst first enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnout out enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends test_buffer
