* Two-transistor stand-in for sky130_fd_sc_hd__clkinv_8, written for the characteriser tests
.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=2.1 as=0.17 ps=2.1 w=1.26 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.4 pd=3.8 as=0.4 ps=3.8 w=3 l=0.15
C0 A Y 0.5f
C1 A VGND 0.3f
C2 Y VGND 0.8f
.ends sky130_fd_sc_hd__clkinv_8
