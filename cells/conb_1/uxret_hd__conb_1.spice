* uxret_hd__conb_1 schematic
.subckt uxret_hd__conb_1 VGND VNB VPB VPWR HI LO
XMn_tie gate_hi gate_hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMn_lo LO gate_lo VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMp_hi HI gate_hi VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMp_tie gate_lo gate_lo VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
