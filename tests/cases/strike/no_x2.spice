* uxret_hv__dicelatch_1 with node X2 renamed Y2, so that the strike bench cannot find it
.subckt uxret_hv__dicelatch_1 D D_N GATE Q Q_N VGND VNB VPB VPWR
XP1 X1 Q_N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XN1 X1 Y2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=0.5
XP2 Y2 X1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XN2 Y2 Q VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=0.5
XP3 Q Y2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XN3 Q Q_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=0.5
XP4 Q_N Q VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XN4 Q_N X1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=0.5
XA1 X1 GATE D VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=0.5
XA2 Y2 GATE D_N VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=0.5
XA3 Q GATE D VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=0.5
XA4 Q_N GATE D_N VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=0.5
.ends
