* uxret_hd__tap_1 schematic
.subckt uxret_hd__tap_1 VGND VPWR
.ends
