* a parameter that the conversion does not know
.subckt uxret_hd__unknown_parameter A VGND VNB
MMn A A VGND VNB nfet_01v8 w=0.65 l=0.15
+ sa=0.3 nf=2
.ends
