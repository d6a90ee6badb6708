* xor2_1 with a device of another model (MN5, nmos), for tests/history.test.
.SUBCKT xor2_1 A B X VDD VSS VNW VPW
*.PININFO A:I B:I X:O VDD:B VSS:B VNW:B VPW:B
MN0 a_n A VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 a_n A VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MN1 b_n B VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 b_n B VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
* X low when A and B are both high or both low
MN2 X A both_n VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 both_n B VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 X a_n none_n VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 none_n b_n VSS VPW nmos m=1 w=740.00n l=130.00n ng=1
* X high when one of A, B is high and one is low
MP2 aoi_p A VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP3 aoi_p B VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP4 X a_n aoi_p VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP5 X b_n aoi_p VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
.ENDS
