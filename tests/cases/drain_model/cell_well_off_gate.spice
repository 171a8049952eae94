* One pass device with its well on vout instead of its gate
.subckt rectifier_core rf_p rf_n vmid vout vss
X1 cell1_p cell1_n vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=2
X2 vss cell1_n cell1_p vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X3 cell1_p cell1_n vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X4 vss cell1_n cell1_p vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=2
X5 cell1_p cell1_n vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X6 vss cell1_n cell1_p vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X7 cell1_n cell1_p vss vss sky130_fd_pr__nfet_01v8_lvt ad=8.7 pd=61.74 as=11.6 ps=82.32 w=60 l=2 nf=6
X8 cell2_p cell2_n vmid vmid sky130_fd_pr__nfet_01v8_lvt ad=8.7 pd=61.74 as=11.6 ps=82.32 w=60 l=2 nf=6
X9 cell2_n cell2_p vmid vmid sky130_fd_pr__nfet_01v8_lvt ad=8.7 pd=61.74 as=11.6 ps=82.32 w=60 l=2 nf=6
X10 vmid cell1_n cell1_p vout sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X11 cell1_p cell1_n vmid cell1_n sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X12 cell1_n cell1_p vmid cell1_p sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X13 vmid cell1_p cell1_n cell1_p sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X14 vout cell2_n cell2_p cell2_n sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X15 cell2_p cell2_n vout cell2_n sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X16 vout cell2_p cell2_n cell2_p sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X17 cell2_n cell2_p vout cell2_p sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X18 cell1_p rf_p sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends rectifier_core
