* made-up latch with the ports of uxret_hv__dicelatch_1, for the deck test
.subckt uxret_hv__dicelatch_1 D D_N GATE Q Q_N VGND VNB VPB VPWR
.ends uxret_hv__dicelatch_1
