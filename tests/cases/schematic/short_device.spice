* a device line cut after its nodes
.subckt uxret_hd__short_device A VGND VNB VPB VPWR Y
XMn Y A VGND VNB
.ends
