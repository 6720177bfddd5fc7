* Stand-in for sky130_fd_sc_hd__nand2_1 with an inner node, written for the characteriser tests
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.14 ps=1.28 w=1 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.26 ps=2.52 w=1 l=0.15
X2 VGND B mid VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.07 ps=0.86 w=0.65 l=0.15
X3 mid A Y VNB sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.86 as=0.17 ps=1.82 w=0.65 l=0.15
C0 A Y 0.2f
C1 B Y 0.2f
C2 Y VGND 0.6f
C3 mid VGND 0.1f
.ends sky130_fd_sc_hd__nand2_1
