* a width off the 1 nm step
.subckt uxret_hd__half_nm A VGND VNB
MMn A A VGND VNB nfet_01v8 w=650.5n l=0.15
.ends
