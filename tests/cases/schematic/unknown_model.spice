* a model that the conversion does not know
.subckt uxret_hd__unknown_model A VGND VNB VPB VPWR Y
XMn Y A VGND VNB sky130_fd_pr__nfet_nokit w=0.65 l=0.15
XMp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
