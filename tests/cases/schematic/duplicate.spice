* an M device whose X name another device has
.subckt uxret_hd__duplicate A B VGND VNB
Xmn A A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN B B VGND VNB nfet_01v8 w=0.65 l=0.15
.ends
