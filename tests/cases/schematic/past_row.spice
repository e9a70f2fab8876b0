* a plain width 0.005 um longer than the source row
.subckt uxret_hd__past_row A VGND VNB
MMn A A VGND VNB nfet_01v8 w=2.725 l=0.15
.ends
