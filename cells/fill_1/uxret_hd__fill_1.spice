* uxret_hd__fill_1 schematic
.subckt uxret_hd__fill_1 VGND VNB VPB VPWR
.ends
