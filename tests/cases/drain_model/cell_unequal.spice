* Rectifier cell whose pass devices differ in width
.subckt rectifier_cell rf_p rf_n lo hi vss
XMN1 rf_p rf_n lo lo sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=6 ad=8.7 pd=61.74 as=11.6 ps=82.32
XMN2 rf_n rf_p lo lo sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=6 ad=8.7 pd=61.74 as=11.6 ps=82.32
XMP1 hi rf_n rf_p rf_n sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 pd=10.58 as=2.9 ps=21.16
XMP2 hi rf_p rf_n rf_p sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 pd=12.58 as=3.48 ps=25.16
.ends rectifier_cell
