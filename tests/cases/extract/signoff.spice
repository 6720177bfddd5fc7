* case_buffer, the same buffer written by hand in signoff's layout
.subckt case_buffer A VGND VNB VPB VPWR X
X0 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0896 ps=0.92 w=0.64 l=0.15
X3 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0588 ps=0.7 w=0.42 l=0.15
X4 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
Cw0 X VPWR 0.2f
Cw1 a_27_47# VNB 0.6f
Cw2 X VNB 1f
Cw3 VPWR VNB 1.5f
Cw4 VPB VNB 1.2f
Cw5 X VGND 0.5f
Cw6 VNB VGND 2f
Cw7 a_27_47# A 0.1f
Cw8 X A 0.3f
Cw9 VNB A 0.8f
Cw10 VGND A 0.2f
.ends case_buffer
