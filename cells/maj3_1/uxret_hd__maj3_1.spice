* uxret_hd__maj3_1 schematic
.subckt uxret_hd__maj3_1 A B C VGND VNB VPB VPWR Y
XMn_a_shared down_shared A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMn_b_shared down_shared B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMn_c Y_N C down_shared VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMn_b_series Y_N B down_series VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMn_a_series down_series A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMp_a_shared up_shared A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMp_b_shared up_shared B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMp_c Y_N C up_shared VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMp_b_series Y_N B up_series VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMp_a_series up_series A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMn_y Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMp_y Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
