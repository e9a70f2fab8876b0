* a resistor, which a cell's schematic does not hold
.subckt uxret_hd__garbled_line A B VGND VNB
R1 A B 100
.ends
