* no devices in parallel
.subckt uxret_hd__zero_count A VGND VNB
MMn A A VGND VNB nfet_01v8 m=0 w=0.65 l=0.15
.ends
