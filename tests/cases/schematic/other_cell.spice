* a subckt of the source row named after another cell
.subckt uxret_hd__other A VGND VNB
MMn A A VGND VNB nfet_01v8 w=0.65 l=0.15
.ends uxret_hd__other
