* a hand-written stand-in for the extracted uxret_hv__inv_1
.subckt uxret_hv__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=0.5
X1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.95 l=0.5
.ends
