* a width in nm without its unit
.subckt uxret_hd__no_unit A VGND VNB
MMn A A VGND VNB nfet_01v8 w=650 l=0.15
.ends
