* Stand-in cell library for the cells_to_spice tests, with kit-style port lists

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B
+ VGND VNB VPB VPWR Q
XN Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
