* mycell with X devices and full model names
.subckt uxret_hd__mycell A B VGND VNB VPB VPWR Y
XMMP_a up A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
XMMP_b Y B up VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15 m=2
XMMN_a Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMMN_b Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
.ends
