* load_bank: 0.75, 1.5 and 3.0 MOhm loads on vout

.subckt load_bank vout vss sel_075 sel_150 sel_300

* resistor string
* l = 101.71 gives 0.75 MOhm a segment at 2 kOhm/sq with the narrow-width
* correction and both heads (0.64 MOhm at low and 0.86 MOhm at high sheet)
xseg1 vout tap_075 vss sky130_fd_pr__res_xhigh_po_0p35 l=101.71
xseg2 tap_075 tap_150 vss sky130_fd_pr__res_xhigh_po_0p35 l=101.71
xseg3 tap_150 tap_225 vss sky130_fd_pr__res_xhigh_po_0p35 l=101.71
xseg4 tap_225 tap_300 vss sky130_fd_pr__res_xhigh_po_0p35 l=101.71

* tap switches
* W/L = 2 gives about 2.4 kOhm at ss_cold, so 0.8 mV at 330 nA, and about 2 pA
* off current at ff_hot with 0.6 V across. Shorter L leaks more for the same Ron.
xsw_075 tap_075 sel_075 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsw_150 tap_150 sel_150 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsw_300 tap_300 sel_300 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends load_bank
