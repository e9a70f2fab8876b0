* widths at the least-width limit, every source model, and a long gate
.subckt uxret_hd__widths A B VGND VNB VPB VPWR
XN042 A B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN044 A B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15
XN0445 A B VGND VNB sky130_fd_pr__nfet_01v8 w=0.445 l=0.15
XN045 A B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.15 m=2
XP042 A B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP044 A B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.44 l=0.15
XP0445 A B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.445 l=0.5
XP045 A B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.505
XPLONG A B VPWR VPB sky130_fd_pr__pfet_01v8 l=0.6 w=2
.ends uxret_hd__widths
