* tiehi: HI = 1, each gate tied through the other device. Written apart from the layout.
.SUBCKT tiehi HI VDD VSS VNW VPW
*.PININFO HI:O VDD:B VSS:B VNW:B VPW:B
MP0 HI n1 VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MN0 n1 HI VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
