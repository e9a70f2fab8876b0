* made-up inverter with the ports of uxret_hv__inv_1, for the deck test
.subckt uxret_hv__inv_1 A VGND VNB VPB VPWR Y
.ends uxret_hv__inv_1
