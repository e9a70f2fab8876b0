* uxret_hd__dicelatch_1 schematic
* storage nodes X1 to X4, with Q on X3 and Q_N on X4
.subckt uxret_hd__dicelatch_1 D D_N GATE Q Q_N VGND VNB VPB VPWR
XP1 X1 Q_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 X1 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 X2 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 Q X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 Q Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP4 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 Q_N X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XA1 X1 GATE D VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XA2 X2 GATE D_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XA3 Q GATE D VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XA4 Q_N GATE D_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
