magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 546 1200 1224
<< nmos >>
rect 164 180 190 328
rect 266 180 292 328
rect 342 180 368 328
rect 470 180 496 328
rect 566 180 592 328
rect 668 180 694 328
rect 770 180 796 328
rect 962 180 988 328
<< pmos >>
rect 164 764 190 996
rect 266 764 292 996
rect 368 764 394 996
rect 470 764 496 996
rect 572 764 598 996
rect 674 764 700 996
rect 758 764 784 996
rect 962 764 988 996
<< ndiff >>
rect 96 314 164 328
rect 96 194 110 314
rect 142 194 164 314
rect 96 180 164 194
rect 190 226 266 328
rect 190 194 212 226
rect 244 194 266 226
rect 190 180 266 194
rect 292 180 342 328
rect 368 314 470 328
rect 368 194 416 314
rect 448 194 470 314
rect 368 180 470 194
rect 496 180 566 328
rect 592 226 668 328
rect 592 194 614 226
rect 646 194 668 226
rect 592 180 668 194
rect 694 314 770 328
rect 694 194 716 314
rect 748 194 770 314
rect 694 180 770 194
rect 796 226 962 328
rect 796 194 860 226
rect 892 194 962 226
rect 796 180 962 194
rect 988 314 1056 328
rect 988 194 1010 314
rect 1042 194 1056 314
rect 988 180 1056 194
<< pdiff >>
rect 96 982 164 996
rect 96 778 110 982
rect 142 778 164 982
rect 96 764 164 778
rect 190 982 266 996
rect 190 838 212 982
rect 244 838 266 982
rect 190 764 266 838
rect 292 982 368 996
rect 292 838 314 982
rect 346 838 368 982
rect 292 764 368 838
rect 394 982 470 996
rect 394 778 416 982
rect 448 778 470 982
rect 394 764 470 778
rect 496 982 572 996
rect 496 838 518 982
rect 550 838 572 982
rect 496 764 572 838
rect 598 982 674 996
rect 598 838 620 982
rect 652 838 674 982
rect 598 764 674 838
rect 700 764 758 996
rect 784 982 852 996
rect 784 778 806 982
rect 838 778 852 982
rect 784 764 852 778
rect 894 982 962 996
rect 894 778 908 982
rect 940 778 962 982
rect 894 764 962 778
rect 988 982 1056 996
rect 988 838 1010 982
rect 1042 838 1056 982
rect 988 764 1056 838
<< ndiffc >>
rect 110 194 142 314
rect 212 194 244 226
rect 416 194 448 314
rect 614 194 646 226
rect 716 194 748 314
rect 860 194 892 226
rect 1010 194 1042 314
<< pdiffc >>
rect 110 778 142 982
rect 212 838 244 982
rect 314 838 346 982
rect 416 778 448 982
rect 518 838 550 982
rect 620 838 652 982
rect 806 778 838 982
rect 908 778 940 982
rect 1010 838 1042 982
<< psubdiff >>
rect 0 438 1152 498
rect 0 114 50 438
rect 1102 114 1152 438
rect 0 100 1152 114
rect 0 68 32 100
rect 64 68 1088 100
rect 1120 68 1152 100
rect 0 54 1152 68
<< nsubdiff >>
rect 0 1108 1152 1122
rect 0 1076 32 1108
rect 64 1076 1088 1108
rect 1120 1076 1152 1108
rect 0 1062 1152 1076
rect 0 654 50 1062
rect 1102 654 1152 1062
rect 0 594 1152 654
<< psubdiffcont >>
rect 32 68 64 100
rect 1088 68 1120 100
<< nsubdiffcont >>
rect 32 1076 64 1108
rect 1088 1076 1120 1108
<< poly >>
rect 164 996 190 1032
rect 266 996 292 1032
rect 368 996 394 1032
rect 470 996 496 1032
rect 572 996 598 1032
rect 674 996 700 1032
rect 758 996 784 1032
rect 962 996 988 1032
rect 164 728 190 764
rect 266 728 292 764
rect 368 728 394 764
rect 164 714 292 728
rect 164 682 178 714
rect 210 682 292 714
rect 164 668 292 682
rect 328 714 394 728
rect 328 682 342 714
rect 374 682 394 714
rect 328 668 394 682
rect 470 728 496 764
rect 572 728 598 764
rect 674 728 700 764
rect 758 728 784 764
rect 962 728 988 764
rect 470 714 530 728
rect 470 682 484 714
rect 516 682 530 714
rect 470 668 530 682
rect 566 714 626 728
rect 566 682 580 714
rect 612 682 626 714
rect 566 668 626 682
rect 662 714 722 728
rect 662 682 676 714
rect 708 682 722 714
rect 662 668 722 682
rect 758 714 818 728
rect 758 682 772 714
rect 804 682 818 714
rect 758 668 818 682
rect 928 714 988 728
rect 928 682 942 714
rect 974 682 988 714
rect 928 668 988 682
rect 328 558 988 572
rect 328 526 342 558
rect 374 526 580 558
rect 612 526 942 558
rect 974 526 988 558
rect 328 512 988 526
rect 164 410 292 424
rect 164 378 178 410
rect 210 378 292 410
rect 164 364 292 378
rect 328 410 388 424
rect 328 378 342 410
rect 374 378 388 410
rect 328 364 388 378
rect 470 410 530 424
rect 470 378 484 410
rect 516 378 530 410
rect 470 364 530 378
rect 566 410 694 424
rect 566 378 648 410
rect 680 378 694 410
rect 566 364 694 378
rect 164 328 190 364
rect 266 328 292 364
rect 342 328 368 364
rect 470 328 496 364
rect 566 328 592 364
rect 668 328 694 364
rect 770 410 830 424
rect 770 378 784 410
rect 816 378 830 410
rect 770 364 830 378
rect 928 410 988 424
rect 928 378 942 410
rect 974 378 988 410
rect 928 364 988 378
rect 770 328 796 364
rect 962 328 988 364
rect 164 144 190 180
rect 266 144 292 180
rect 342 144 368 180
rect 470 144 496 180
rect 566 144 592 180
rect 668 144 694 180
rect 770 144 796 180
rect 962 144 988 180
<< polycont >>
rect 178 682 210 714
rect 342 682 374 714
rect 484 682 516 714
rect 580 682 612 714
rect 676 682 708 714
rect 772 682 804 714
rect 942 682 974 714
rect 342 526 374 558
rect 580 526 612 558
rect 942 526 974 558
rect 178 378 210 410
rect 342 378 374 410
rect 484 378 516 410
rect 648 378 680 410
rect 784 378 816 410
rect 942 378 974 410
<< metal1 >>
rect 0 1146 1152 1206
rect 18 1109 78 1110
rect 18 1069 28 1109
rect 68 1069 78 1109
rect 18 1048 78 1069
rect 110 982 142 992
rect 40 778 110 792
rect 212 982 244 1146
rect 212 828 244 838
rect 314 1028 550 1060
rect 314 982 346 1028
rect 314 828 346 838
rect 416 982 448 992
rect 142 778 374 792
rect 40 760 374 778
rect 40 304 72 760
rect 178 714 210 724
rect 178 534 210 682
rect 342 714 374 760
rect 342 672 374 682
rect 518 982 550 1028
rect 518 828 550 838
rect 620 982 652 1146
rect 620 828 652 838
rect 688 1028 940 1060
rect 688 792 720 1028
rect 342 558 374 568
rect 171 476 213 534
rect 342 522 374 526
rect 178 410 210 476
rect 267 464 374 522
rect 178 368 210 378
rect 342 410 374 464
rect 342 368 374 378
rect 110 314 142 324
rect 40 272 110 304
rect 416 314 448 778
rect 484 760 720 792
rect 806 982 840 992
rect 838 860 840 982
rect 908 982 940 1028
rect 838 778 872 860
rect 806 768 872 778
rect 484 714 516 760
rect 484 410 516 682
rect 580 714 612 724
rect 580 558 612 682
rect 676 714 708 760
rect 676 672 708 682
rect 772 714 804 724
rect 772 636 804 682
rect 580 516 612 526
rect 648 604 804 636
rect 840 626 872 768
rect 1006 992 1038 1146
rect 1074 1109 1134 1110
rect 1074 1069 1084 1109
rect 1124 1069 1134 1109
rect 1074 1048 1134 1069
rect 1006 982 1042 992
rect 1006 838 1010 982
rect 1006 828 1042 838
rect 940 778 1042 792
rect 908 760 1042 778
rect 942 714 974 724
rect 484 368 516 378
rect 648 410 680 604
rect 840 568 885 626
rect 142 272 332 304
rect 110 184 142 194
rect 212 226 244 236
rect 18 107 78 128
rect 18 67 28 107
rect 68 67 78 107
rect 18 66 78 67
rect 212 30 244 194
rect 300 148 332 272
rect 648 304 680 378
rect 448 220 501 278
rect 538 272 680 304
rect 716 536 872 568
rect 942 558 974 682
rect 716 314 748 536
rect 416 184 448 194
rect 538 148 570 272
rect 300 116 570 148
rect 614 226 646 236
rect 614 30 646 194
rect 784 410 816 420
rect 784 304 816 378
rect 942 410 974 526
rect 942 368 974 378
rect 1010 314 1042 760
rect 784 272 1010 304
rect 716 184 748 194
rect 860 226 892 236
rect 860 30 892 194
rect 1010 184 1042 194
rect 1074 107 1134 128
rect 1074 67 1084 107
rect 1124 67 1134 107
rect 1074 66 1134 67
rect 0 -30 1152 30
<< via1 >>
rect 28 1108 68 1109
rect 28 1076 32 1108
rect 32 1076 64 1108
rect 64 1076 68 1108
rect 28 1069 68 1076
rect 1084 1108 1124 1109
rect 1084 1076 1088 1108
rect 1088 1076 1120 1108
rect 1120 1076 1124 1108
rect 1084 1069 1124 1076
rect 28 100 68 107
rect 28 68 32 100
rect 32 68 64 100
rect 64 68 68 100
rect 28 67 68 68
rect 1084 100 1124 107
rect 1084 68 1088 100
rect 1088 68 1120 100
rect 1120 68 1124 100
rect 1084 67 1124 68
<< metal2 >>
rect 0 1109 1152 1283
rect 0 1069 28 1109
rect 68 1069 1084 1109
rect 1124 1069 1152 1109
rect 0 67 28 107
rect 68 67 1084 107
rect 1124 67 1152 107
rect 0 -107 1152 67
<< labels >>
rlabel metal1 314 1028 550 1060 0 aoi_p
rlabel metal1 40 476 72 532 0 b_n
rlabel metal1 760 1028 820 1060 0 a_n
rlabel ndiff 300 240 334 260 0 both_n
rlabel ndiff 514 240 548 260 0 none_n
rlabel pdiff 710 860 748 900 0 co_p
rlabel metal1 267 464 374 522 0 A
port 0 nsew signal input
rlabel metal1 171 476 213 534 0 B
port 1 nsew signal input
rlabel metal1 416 220 501 278 0 S
port 2 nsew signal output
rlabel metal1 840 568 885 626 0 CO
port 3 nsew signal output
rlabel metal1 0 1146 1152 1206 0 VDD
port 4 nsew power bidirectional abutment
rlabel metal1 0 -30 1152 30 0 VSS
port 5 nsew ground bidirectional abutment
rlabel metal2 0 1069 1152 1283 0 VNW
port 6 nsew power bidirectional abutment
rlabel metal2 0 -107 1152 107 0 VPW
port 7 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1152 1176
<< end >>
