* case_buffer with a device line cut short
.subckt case_buffer A VGND VNB VPB VPWR X
X0 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 VPWR A
C0 A VGND 2e-16
.ends
