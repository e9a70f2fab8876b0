* mult beside m
.subckt uxret_hd__mult A VGND VNB
MMn A A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=2
.ends
