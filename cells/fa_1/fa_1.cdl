* fa_1: the mirror adder, S = A ^ B ^ CI, CO = maj(A, B, CI). Written from the function, apart from the layout.
* x is the inverted carry, the node that the sum stage and the CO inverter both hang on.
.SUBCKT fa_1 A B CI S CO VDD VSS VNW VPW
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B VNW:B VPW:B
* x low when two or three inputs are high
MN0 n1 B VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 x A n1 VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 x CI n2 VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n2 A VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 n2 B VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 p1 B VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP1 x A p1 VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP2 x CI p2 VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP3 p2 A VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP4 p2 B VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
* s_n low when one input is high and x is high, or all three are high
MN5 m3 A VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 m3 B VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 m3 CI VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 s_n x m3 VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN9 s_n A m4 VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN10 m4 B m5 VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN11 m5 CI VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 p3 A VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP6 p3 B VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP7 p3 CI VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP8 s_n x p3 VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP9 s_n A p4 VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP10 p4 B p5 VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MP11 p5 CI VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
* output inverters
MN12 CO x VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP12 CO x VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
MN13 S s_n VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP13 S s_n VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
.ENDS
