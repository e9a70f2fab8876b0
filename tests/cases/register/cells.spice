* port lists of the bench's cells, in the order that signoff extract writes them
.subckt uxret_hv__inv_1 A VGND VNB VPB VPWR Y
.ends uxret_hv__inv_1
.subckt uxret_hv__dicelatch_1 D D_N GATE Q Q_N VGND VNB VPB VPWR
.ends uxret_hv__dicelatch_1
.subckt uxret_hv__maj3_1 A B C VGND VNB VPB VPWR Y
.ends uxret_hv__maj3_1
