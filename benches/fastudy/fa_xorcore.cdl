* fa_1 from an XOR-XNOR core: x = A ^ B, S = !(x & CI | !x & !CI), CO = !maj(!A, !B, !CI). 34 devices, 17 columns.
.SUBCKT fa_xorcore A B CI S CO VDD VSS VNW VPW
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B VNW:B VPW:B
* input inverters
MN0 a_n A VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 a_n A VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MN1 b_n B VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 b_n B VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MN2 ci_n CI VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 ci_n CI VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1

* x = A ^ B, as xor2_1
MN3 x A both_n VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 both_n B VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 x a_n none_n VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 none_n b_n VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 aoi_p A VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP4 aoi_p B VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP5 x a_n aoi_p VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP6 x b_n aoi_p VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1

* xn = !x
MN7 xn x VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 xn x VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1

* sum
MN8 S x sum_one_n VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN9 sum_one_n CI VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN10 S xn sum_none_n VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN11 sum_none_n ci_n VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP8 sum_p x VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP9 sum_p CI VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP10 S xn sum_p VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP11 S ci_n sum_p VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1

* carry: a mirror majority of the inverted inputs
MN12 CO a_n carry_and_n VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN13 carry_and_n b_n VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN14 carry_or_n a_n VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN15 carry_or_n b_n VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN16 CO ci_n carry_or_n VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP12 carry_and_p a_n VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP13 CO b_n carry_and_p VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP14 carry_or_p a_n VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP15 carry_or_p b_n VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP16 CO ci_n carry_or_p VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
.ENDS
