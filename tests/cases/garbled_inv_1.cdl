* A garbled copy of inv_1's CDL: the NMOS card is cut off after its gate. Test input of cli.test.
.SUBCKT inv_1 A Y VDD VSS VNW VPW
MN0 Y A
MP0 Y A VDD VNW sg13_lv_pmos m=1 w=1.16u l=130.00n ng=1
.ENDS
