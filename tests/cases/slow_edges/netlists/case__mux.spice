* port order of the test multiplexer
.subckt case__mux A0 A1 S VGND VNB VPB VPWR Y
.ends
