* fa_1 as the mirror adder: x = !maj(A, B, CI), s_n = !(A & B & CI | x & (A | B | CI)), S = !s_n, CO = !x. 28 devices, 14 columns.
.SUBCKT fa_mirror A B CI S CO VDD VSS VNW VPW
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B VNW:B VPW:B
* x is the inverted carry that S and CO both hang on; the library labels that node x
* carry
MN0 x A carry_and_n VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 carry_and_n B VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 carry_or_n A VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 carry_or_n B VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 x CI carry_or_n VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 carry_and_p A VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP1 x B carry_and_p VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP2 carry_or_p A VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP3 carry_or_p B VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP4 x CI carry_or_p VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1

* sum
MN5 s_n A sum_and1_n VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 sum_and1_n B sum_and2_n VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 sum_and2_n CI VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 sum_or_n A VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN9 sum_or_n B VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN10 sum_or_n CI VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN11 s_n x sum_or_n VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 sum_and1_p A VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP6 sum_and2_p B sum_and1_p VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP7 s_n CI sum_and2_p VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP8 sum_or_p A VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP9 sum_or_p B VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP10 sum_or_p CI VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP11 s_n x sum_or_p VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1

* output inverters
MN12 S s_n VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP12 S s_n VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MN13 CO x VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP13 CO x VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
.ENDS
