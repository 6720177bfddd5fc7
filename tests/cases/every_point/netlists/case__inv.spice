* case inverter, ports only
.subckt case__inv A VGND VNB VPB VPWR Y
.ends
