* ports and a device over continuation lines
.subckt uxret_hd__continued A
+ VGND VNB
* between the lines of one card
+ VPB VPWR Y
XMn Y A VGND VNB
+ sky130_fd_pr__nfet_01v8
+ w = 0.65 l=0.15
.ends
