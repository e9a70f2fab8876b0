* a width in mm
.subckt uxret_hd__milli A VGND VNB
MMn A A VGND VNB nfet_01v8 w=0.00065m l=0.15
.ends
