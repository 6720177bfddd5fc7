* Inverter whose nfet has no width, written for the sweep's width tests
.subckt case_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.36 as=0.11 ps=1.36 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.53 as=0.26 ps=2.53 w=1 l=0.15
.ends case_inv
