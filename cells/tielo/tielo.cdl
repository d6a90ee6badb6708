* tielo: LO = 0, each gate tied through the other device. Written apart from the layout.
.SUBCKT tielo LO VDD VSS VNW VPW
*.PININFO LO:O VDD:B VSS:B VNW:B VPW:B
MN0 LO n1 VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 n1 LO VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
.ENDS
