* port order of the test inverter
.subckt case__inv A VGND VNB VPB VPWR Y
.ends
