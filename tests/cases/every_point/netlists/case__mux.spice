* case inverting mux, ports only
.subckt case__mux A0 A1 S VGND VNB VPB VPWR Y
.ends
