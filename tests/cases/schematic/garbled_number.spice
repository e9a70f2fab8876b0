* a width with a letter in it
.subckt uxret_hd__garbled_number A VGND VNB VPB VPWR Y
XMn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6o5 l=0.15
XMp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
