* one width in every unit, and plain lengths at the source row height
.subckt units A VGND VNB
MW_plain A A VGND VNB nfet_01v8 w=0.65 l=0.15
MW_u A A VGND VNB nfet_01v8 w=0.65u l=0.15
MW_n A A VGND VNB nfet_01v8 w=650n l=0.15
MW_um A A VGND VNB nfet_01v8 w=0.65UM l=150NM
MW_nm A A VGND VNB nfet_01v8 w=650nm l=150n
MW_row A A VGND VNB nfet_01v8 w=2.72 l=2.72
MW_past A A VGND VNB nfet_01v8 w=2.725u l=0.15
.ends units
