* a bare model name that the conversion does not know
.subckt uxret_hd__bare_model A VGND VNB
MMn A A VGND VNB nfet_nokit w=0.65 l=0.15
.ends
