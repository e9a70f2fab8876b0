* mycell as CDL writes it: M devices, bare model names, layout parameters
.SUBCKT mycell A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP_a up A VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.15 mult=1 sa=0.3
+ sb=0.3 sd=0.3 topography=normal area=0.07 perim=1.2
MMP_b Y B up VPB pfet_01v8_lvt M=2 W=1000n L=150n MULT=1
+ AD=0.26 AS=0.26 PD=2.52 PS=2.52 NRD=0.1 NRS=0.1
MMN_a Y A VGND VNB nfet_01v8 m=1 w=0.65u l=0.15 mult=1 sa=0.3 sb=0.3
* between the lines of one card
+ sd=0.3 topography=normal area=0.07 perim=1.2
MMN_b Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=650nm l=0.15um mult=1
.ENDS mycell
