* uxret_cmp__plainlatch schematic
* cross-coupled inverters on Q and Q_N with the device sizes of uxret_hv__dicelatch_1
.subckt uxret_cmp__plainlatch D D_N GATE Q Q_N VGND VNB VPB VPWR
XP1 Q Q_N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XN1 Q Q_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=0.5
XP2 Q_N Q VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XN2 Q_N Q VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=0.5
XA1 Q GATE D VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=0.5
XA2 Q_N GATE D_N VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.615 l=0.5
.ends
