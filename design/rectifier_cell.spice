* Full-wave rectifier cell, PMOS wells tied to their gates

.subckt rectifier_cell rf_p rf_n lo hi vss

* Clamp pair, drain strips on the inputs
* The pair sits in its own p-well on lo, inside a deep n-well on hi, so the
* stage-2 pair has no body effect at vmid. Its well junctions are not
* extracted and live in rectifier_wells, beside the core.
* W/L of 30 holds the inputs at lo with output to spare. The idle discharge
* at ff_hot grows about in proportion to W (7.0 nA at W/L 50, 4.3 nA here).
XMN1 rf_p rf_n lo lo sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=6 ad=8.7 pd=61.74 as=11.6 ps=82.32
XMN2 rf_n rf_p lo lo sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=6 ad=8.7 pd=61.74 as=11.6 ps=82.32

* Pass pair, each in its own n-well on its gate, hi on the shared middle strip
* Into 1.5 MOhm at ss_cold vout is 313, 321, 324 and 321 mV at W = 5, 10, 14
* and 20 um, while tt falls from 392 to 348 mV, so we take 10 um.
XMP1 hi rf_n rf_p rf_n sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 pd=10.58 as=2.9 ps=21.16
XMP2 hi rf_p rf_n rf_p sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 pd=10.58 as=2.9 ps=21.16

.ends rectifier_cell
