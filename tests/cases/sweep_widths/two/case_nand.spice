* Two-input NAND written for the sweep's width tests, one device on a continuation line
.subckt case_nand A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.14 ps=1.28 w=1 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.26 ps=2.52 w=1 l=0.15
X2 VGND B mid VNB sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.36 as=0.06 ps=0.7
+ w=0.42 l=0.15
X3 mid A Y VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.11 ps=1.36 w=0.42 l=0.15
.ends case_nand
