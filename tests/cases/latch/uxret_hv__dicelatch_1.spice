* made up: the ports of the DICE latch, in the order that signoff extract writes them
.subckt uxret_hv__dicelatch_1 D D_N GATE Q Q_N VGND VNB VPB VPWR
XA1 Q GATE D VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=0.5
XA2 Q_N GATE D_N VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=0.5
.ends
