* Stand-in for sky130_fd_sc_hd__clkinv_8 whose output is a divider that never reaches a rail
.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y
R0 VPWR Y 10k
R1 Y VGND 10k
C0 A VGND 1f
.ends sky130_fd_sc_hd__clkinv_8
