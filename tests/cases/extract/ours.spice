* case_buffer, a two-stage buffer written by hand for the extraction comparison tests
.subckt case_buffer A VGND VNB VPB VPWR X
X0 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0896 ps=0.92 w=0.64 l=0.15
X2 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X3 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X4 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
C0 A VGND 2e-16
C1 A VNB 8e-16
C2 A X 3e-16
C3 A a_27_47# 1e-16
C4 VGND VNB 2e-15
C5 VGND X 5e-16
C6 VNB VPB 1.2e-15
C7 VNB VPWR 1.5e-15
C8 VNB X 1e-15
C9 VNB a_27_47# 6e-16
C10 VPWR X 2e-16
.ends
