* a fraction of a device
.subckt uxret_hd__fraction_count A VGND VNB
MMn A A VGND VNB nfet_01v8 m=1.5 w=0.65 l=0.15
.ends
