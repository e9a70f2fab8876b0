* a width in exponent form
.subckt uxret_hd__exponent A VGND VNB
MMn A A VGND VNB nfet_01v8 w=6.5e-7 l=0.15
.ends
