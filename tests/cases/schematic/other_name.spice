* a subckt named without the source prefix
.subckt inv_1 A VGND VNB VPB VPWR Y
XMn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
