* ha_1: S = A ^ B, CO = A & B, xor2_1's circuit and a NOR2 of the inverted inputs. Written from the function, apart from the layout.
.SUBCKT ha_1 A B S CO VDD VSS VNW VPW
*.PININFO A:I B:I S:O CO:O VDD:B VSS:B VNW:B VPW:B
MN0 a_n A VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 a_n A VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MN1 b_n B VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 b_n B VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
* S low when A and B are both high or both low
MN2 S A both_n VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 both_n B VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 S a_n none_n VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 none_n b_n VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* S high when one of A, B is high and one is low
MP2 aoi_p A VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP3 aoi_p B VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP4 S a_n aoi_p VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP5 S b_n aoi_p VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
* CO low when either input is low
MN6 CO a_n VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 CO b_n VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* CO high when both are high
MP6 co_p a_n VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP7 CO b_n co_p VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
.ENDS
