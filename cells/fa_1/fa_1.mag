magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 546 1776 1224
<< nmos >>
rect 164 180 190 328
rect 266 180 292 328
rect 328 180 354 328
rect 430 180 456 328
rect 532 180 558 328
rect 634 180 660 328
rect 838 180 864 328
rect 940 180 966 328
rect 1042 180 1068 328
rect 1144 180 1170 328
rect 1257 180 1283 328
rect 1319 180 1345 328
rect 1421 180 1447 328
rect 1523 180 1549 328
<< pmos >>
rect 164 764 190 996
rect 266 764 292 996
rect 328 764 354 996
rect 430 764 456 996
rect 532 764 558 996
rect 634 764 660 996
rect 838 764 864 996
rect 940 764 966 996
rect 1042 764 1068 996
rect 1144 764 1170 996
rect 1257 764 1283 996
rect 1319 764 1345 996
rect 1421 764 1447 996
rect 1523 764 1549 996
<< ndiff >>
rect 96 226 164 328
rect 96 194 110 226
rect 142 194 164 226
rect 96 180 164 194
rect 190 226 266 328
rect 190 194 212 226
rect 244 194 266 226
rect 190 180 266 194
rect 292 180 328 328
rect 354 314 430 328
rect 354 194 376 314
rect 408 194 430 314
rect 354 180 430 194
rect 456 314 532 328
rect 456 194 478 314
rect 510 194 532 314
rect 456 180 532 194
rect 558 226 634 328
rect 558 194 580 226
rect 612 194 634 226
rect 558 180 634 194
rect 660 314 728 328
rect 660 194 682 314
rect 714 194 728 314
rect 660 180 728 194
rect 770 314 838 328
rect 770 194 784 314
rect 816 194 838 314
rect 770 180 838 194
rect 864 314 940 328
rect 864 194 886 314
rect 918 194 940 314
rect 864 180 940 194
rect 966 226 1042 328
rect 966 194 988 226
rect 1020 194 1042 226
rect 966 180 1042 194
rect 1068 314 1144 328
rect 1068 194 1090 314
rect 1122 194 1144 314
rect 1068 180 1144 194
rect 1170 314 1257 328
rect 1170 194 1192 314
rect 1224 194 1257 314
rect 1170 180 1257 194
rect 1283 180 1319 328
rect 1345 226 1421 328
rect 1345 194 1367 226
rect 1399 194 1421 226
rect 1345 180 1421 194
rect 1447 226 1523 328
rect 1447 194 1469 226
rect 1501 194 1523 226
rect 1447 180 1523 194
rect 1549 226 1617 328
rect 1549 194 1571 226
rect 1603 194 1617 226
rect 1549 180 1617 194
<< pdiff >>
rect 96 982 164 996
rect 96 838 110 982
rect 142 838 164 982
rect 96 764 164 838
rect 190 982 266 996
rect 190 838 212 982
rect 244 838 266 982
rect 190 764 266 838
rect 292 764 328 996
rect 354 982 430 996
rect 354 778 376 982
rect 408 778 430 982
rect 354 764 430 778
rect 456 982 532 996
rect 456 778 478 982
rect 510 778 532 982
rect 456 764 532 778
rect 558 982 634 996
rect 558 838 580 982
rect 612 838 634 982
rect 558 764 634 838
rect 660 982 728 996
rect 660 778 682 982
rect 714 778 728 982
rect 660 764 728 778
rect 770 982 838 996
rect 770 838 784 982
rect 816 838 838 982
rect 770 764 838 838
rect 864 982 940 996
rect 864 778 886 982
rect 918 778 940 982
rect 864 764 940 778
rect 966 982 1042 996
rect 966 838 988 982
rect 1020 838 1042 982
rect 966 764 1042 838
rect 1068 982 1144 996
rect 1068 778 1090 982
rect 1122 778 1144 982
rect 1068 764 1144 778
rect 1170 982 1257 996
rect 1170 778 1192 982
rect 1224 778 1257 982
rect 1170 764 1257 778
rect 1283 764 1319 996
rect 1345 982 1421 996
rect 1345 838 1367 982
rect 1399 838 1421 982
rect 1345 764 1421 838
rect 1447 982 1523 996
rect 1447 838 1469 982
rect 1501 838 1523 982
rect 1447 764 1523 838
rect 1549 982 1617 996
rect 1549 838 1571 982
rect 1603 838 1617 982
rect 1549 764 1617 838
<< ndiffc >>
rect 110 194 142 226
rect 212 194 244 226
rect 376 194 408 314
rect 478 194 510 314
rect 580 194 612 226
rect 682 194 714 314
rect 784 194 816 314
rect 886 194 918 314
rect 988 194 1020 226
rect 1090 194 1122 314
rect 1192 194 1224 314
rect 1367 194 1399 226
rect 1469 194 1501 226
rect 1571 194 1603 226
<< pdiffc >>
rect 110 838 142 982
rect 212 838 244 982
rect 376 778 408 982
rect 478 778 510 982
rect 580 838 612 982
rect 682 778 714 982
rect 784 838 816 982
rect 886 778 918 982
rect 988 838 1020 982
rect 1090 778 1122 982
rect 1192 778 1224 982
rect 1367 838 1399 982
rect 1469 838 1501 982
rect 1571 838 1603 982
<< psubdiff >>
rect 0 484 1728 498
rect 0 452 733 484
rect 765 452 1728 484
rect 0 438 1728 452
rect 0 114 50 438
rect 1678 114 1728 438
rect 0 100 1728 114
rect 0 68 32 100
rect 64 68 1664 100
rect 1696 68 1728 100
rect 0 54 1728 68
<< nsubdiff >>
rect 0 1108 1728 1122
rect 0 1076 32 1108
rect 64 1076 1664 1108
rect 1696 1076 1728 1108
rect 0 1062 1728 1076
rect 0 654 50 1062
rect 1678 654 1728 1062
rect 0 640 1728 654
rect 0 608 733 640
rect 765 608 1728 640
rect 0 594 1728 608
<< psubdiffcont >>
rect 733 452 765 484
rect 32 68 64 100
rect 1664 68 1696 100
<< nsubdiffcont >>
rect 32 1076 64 1108
rect 1664 1076 1696 1108
rect 733 608 765 640
<< poly >>
rect 164 996 190 1032
rect 266 996 292 1032
rect 328 996 354 1032
rect 430 996 456 1032
rect 532 996 558 1032
rect 634 996 660 1032
rect 838 996 864 1032
rect 940 996 966 1032
rect 1042 996 1068 1032
rect 1144 996 1170 1032
rect 1257 996 1283 1032
rect 1319 996 1345 1032
rect 1421 996 1447 1032
rect 1523 996 1549 1032
rect 164 728 190 764
rect 266 728 292 764
rect 136 714 196 728
rect 136 682 150 714
rect 182 682 196 714
rect 136 668 196 682
rect 232 714 292 728
rect 232 682 246 714
rect 278 682 292 714
rect 232 668 292 682
rect 328 728 354 764
rect 430 728 456 764
rect 532 728 558 764
rect 634 728 660 764
rect 838 728 864 764
rect 940 728 966 764
rect 1042 728 1068 764
rect 1144 728 1170 764
rect 1257 728 1283 764
rect 328 714 388 728
rect 328 682 342 714
rect 374 682 388 714
rect 328 668 388 682
rect 424 714 484 728
rect 424 682 438 714
rect 470 682 484 714
rect 424 668 484 682
rect 520 714 580 728
rect 520 682 534 714
rect 566 682 580 714
rect 520 668 580 682
rect 617 714 677 728
rect 617 682 631 714
rect 663 682 677 714
rect 617 668 677 682
rect 821 714 881 728
rect 821 682 835 714
rect 867 682 881 714
rect 821 668 881 682
rect 923 714 983 728
rect 923 682 937 714
rect 969 682 983 714
rect 923 668 983 682
rect 1025 714 1085 728
rect 1025 682 1039 714
rect 1071 682 1085 714
rect 1025 668 1085 682
rect 1127 714 1187 728
rect 1127 682 1141 714
rect 1173 682 1187 714
rect 1127 668 1187 682
rect 1223 714 1283 728
rect 1223 682 1237 714
rect 1269 682 1283 714
rect 1223 668 1283 682
rect 1319 728 1345 764
rect 1421 728 1447 764
rect 1523 728 1549 764
rect 1319 714 1379 728
rect 1319 682 1333 714
rect 1365 682 1379 714
rect 1319 668 1379 682
rect 1415 714 1475 728
rect 1415 682 1429 714
rect 1461 682 1475 714
rect 1415 668 1475 682
rect 1511 714 1571 728
rect 1511 682 1525 714
rect 1557 682 1571 714
rect 1511 668 1571 682
rect 136 562 1187 576
rect 136 530 150 562
rect 182 530 1141 562
rect 1173 530 1187 562
rect 136 516 1187 530
rect 136 410 196 424
rect 136 378 150 410
rect 182 378 196 410
rect 136 364 196 378
rect 232 410 292 424
rect 232 378 246 410
rect 278 378 292 410
rect 232 364 292 378
rect 164 328 190 364
rect 266 328 292 364
rect 328 410 388 424
rect 328 378 342 410
rect 374 378 388 410
rect 328 364 388 378
rect 424 410 484 424
rect 424 378 438 410
rect 470 378 484 410
rect 424 364 484 378
rect 520 410 580 424
rect 520 378 534 410
rect 566 378 580 410
rect 520 364 580 378
rect 617 410 677 424
rect 617 378 631 410
rect 663 378 677 410
rect 617 364 677 378
rect 821 410 881 424
rect 821 378 835 410
rect 867 378 881 410
rect 821 364 881 378
rect 923 410 983 424
rect 923 378 937 410
rect 969 378 983 410
rect 923 364 983 378
rect 1025 410 1085 424
rect 1025 378 1039 410
rect 1071 378 1085 410
rect 1025 364 1085 378
rect 1127 410 1187 424
rect 1127 378 1141 410
rect 1173 378 1187 410
rect 1127 364 1187 378
rect 1223 410 1283 424
rect 1223 378 1237 410
rect 1269 378 1283 410
rect 1223 364 1283 378
rect 328 328 354 364
rect 430 328 456 364
rect 532 328 558 364
rect 634 328 660 364
rect 838 328 864 364
rect 940 328 966 364
rect 1042 328 1068 364
rect 1144 328 1170 364
rect 1257 328 1283 364
rect 1319 410 1379 424
rect 1319 378 1333 410
rect 1365 378 1379 410
rect 1319 364 1379 378
rect 1415 410 1475 424
rect 1415 378 1429 410
rect 1461 378 1475 410
rect 1415 364 1475 378
rect 1511 410 1571 424
rect 1511 378 1525 410
rect 1557 378 1571 410
rect 1511 364 1571 378
rect 1319 328 1345 364
rect 1421 328 1447 364
rect 1523 328 1549 364
rect 164 144 190 180
rect 266 144 292 180
rect 328 144 354 180
rect 430 144 456 180
rect 532 144 558 180
rect 634 144 660 180
rect 838 144 864 180
rect 940 144 966 180
rect 1042 144 1068 180
rect 1144 144 1170 180
rect 1257 144 1283 180
rect 1319 144 1345 180
rect 1421 144 1447 180
rect 1523 144 1549 180
<< polycont >>
rect 150 682 182 714
rect 246 682 278 714
rect 342 682 374 714
rect 438 682 470 714
rect 534 682 566 714
rect 631 682 663 714
rect 835 682 867 714
rect 937 682 969 714
rect 1039 682 1071 714
rect 1141 682 1173 714
rect 1237 682 1269 714
rect 1333 682 1365 714
rect 1429 682 1461 714
rect 1525 682 1557 714
rect 150 530 182 562
rect 1141 530 1173 562
rect 150 378 182 410
rect 246 378 278 410
rect 342 378 374 410
rect 438 378 470 410
rect 534 378 566 410
rect 631 378 663 410
rect 835 378 867 410
rect 937 378 969 410
rect 1039 378 1071 410
rect 1141 378 1173 410
rect 1237 378 1269 410
rect 1333 378 1365 410
rect 1429 378 1461 410
rect 1525 378 1557 410
<< metal1 >>
rect 0 1146 1728 1206
rect 18 1109 78 1110
rect 18 1069 28 1109
rect 68 1069 78 1109
rect 18 1048 78 1069
rect 40 982 142 992
rect 40 934 110 982
rect 40 236 72 934
rect 110 828 142 838
rect 212 982 244 1146
rect 212 828 244 838
rect 376 982 408 992
rect 150 778 376 792
rect 150 760 408 778
rect 478 982 510 992
rect 580 982 612 1146
rect 580 828 612 838
rect 682 982 714 992
rect 510 778 682 792
rect 784 982 816 1146
rect 784 828 816 838
rect 886 982 918 992
rect 478 760 714 778
rect 988 982 1020 1146
rect 988 828 1020 838
rect 1090 982 1122 992
rect 918 778 1090 792
rect 886 760 1122 778
rect 1192 982 1224 992
rect 1367 982 1399 992
rect 1367 828 1399 838
rect 1469 982 1501 1146
rect 1650 1109 1710 1110
rect 1650 1069 1660 1109
rect 1700 1069 1710 1109
rect 1650 1048 1710 1069
rect 1469 828 1501 838
rect 1571 982 1688 992
rect 1603 934 1688 982
rect 1571 828 1603 838
rect 1224 778 1557 792
rect 1192 760 1557 778
rect 150 714 182 760
rect 150 562 182 682
rect 150 410 182 530
rect 246 714 278 724
rect 246 527 278 682
rect 342 714 374 724
rect 438 714 470 724
rect 342 609 374 682
rect 433 682 438 691
rect 534 714 566 724
rect 470 682 475 691
rect 433 642 434 682
rect 474 642 475 682
rect 433 633 475 642
rect 337 600 379 609
rect 337 560 338 600
rect 378 560 379 600
rect 337 551 379 560
rect 241 518 283 527
rect 241 478 242 518
rect 282 478 283 518
rect 241 469 283 478
rect 150 304 182 378
rect 246 410 278 469
rect 246 368 278 378
rect 342 410 374 551
rect 342 368 374 378
rect 438 410 470 633
rect 534 609 566 682
rect 631 714 663 724
rect 835 714 867 724
rect 529 600 571 609
rect 529 560 530 600
rect 570 560 571 600
rect 529 551 571 560
rect 438 368 470 378
rect 534 410 566 551
rect 631 527 663 682
rect 733 640 765 682
rect 835 609 867 682
rect 937 714 969 724
rect 1039 714 1071 724
rect 733 568 765 608
rect 830 600 872 609
rect 830 560 831 600
rect 871 560 872 600
rect 830 551 872 560
rect 626 518 668 527
rect 626 478 627 518
rect 667 478 668 518
rect 626 469 668 478
rect 733 484 765 524
rect 534 368 566 378
rect 631 410 663 469
rect 733 410 765 452
rect 835 410 867 551
rect 937 527 969 682
rect 1034 682 1039 691
rect 1141 714 1173 724
rect 1071 682 1076 691
rect 1034 642 1035 682
rect 1075 642 1076 682
rect 1034 633 1076 642
rect 932 518 974 527
rect 932 478 933 518
rect 973 478 974 518
rect 932 469 974 478
rect 631 368 663 378
rect 835 368 867 378
rect 937 423 969 469
rect 1039 423 1071 633
rect 1141 562 1173 682
rect 1237 714 1269 724
rect 1237 609 1269 682
rect 1333 714 1365 724
rect 1429 714 1461 724
rect 1232 600 1274 609
rect 1232 560 1233 600
rect 1273 560 1274 600
rect 1232 551 1274 560
rect 937 410 981 423
rect 969 378 981 410
rect 937 365 981 378
rect 1035 410 1077 423
rect 1035 378 1039 410
rect 1071 378 1077 410
rect 1035 365 1077 378
rect 1141 410 1173 530
rect 1237 423 1269 551
rect 1333 527 1365 682
rect 1424 682 1429 691
rect 1525 714 1557 760
rect 1461 682 1466 691
rect 1424 642 1425 682
rect 1465 642 1466 682
rect 1424 633 1466 642
rect 1328 518 1370 527
rect 1328 478 1329 518
rect 1369 478 1370 518
rect 1328 469 1370 478
rect 1141 368 1173 378
rect 1227 410 1269 423
rect 1227 378 1237 410
rect 1227 365 1269 378
rect 1333 410 1365 469
rect 1333 368 1365 378
rect 1429 410 1461 633
rect 1429 368 1461 378
rect 1525 410 1557 682
rect 376 314 408 324
rect 150 272 376 304
rect 40 226 142 236
rect 40 194 110 226
rect 40 184 142 194
rect 212 226 244 236
rect 18 107 78 128
rect 18 67 28 107
rect 68 67 78 107
rect 18 66 78 67
rect 212 30 244 194
rect 376 184 408 194
rect 478 314 510 324
rect 682 314 714 324
rect 510 272 682 304
rect 478 184 510 194
rect 580 226 612 236
rect 580 30 612 194
rect 682 184 714 194
rect 784 314 816 324
rect 784 30 816 194
rect 886 314 918 324
rect 1090 314 1122 324
rect 918 272 1090 304
rect 886 184 918 194
rect 988 226 1020 236
rect 988 30 1020 194
rect 1090 184 1122 194
rect 1192 314 1224 324
rect 1525 304 1557 378
rect 1224 272 1557 304
rect 1656 236 1688 934
rect 1192 184 1224 194
rect 1353 226 1413 236
rect 1353 194 1367 226
rect 1399 194 1413 226
rect 1353 174 1413 194
rect 1469 226 1501 236
rect 1469 30 1501 194
rect 1571 226 1688 236
rect 1603 194 1688 226
rect 1571 184 1688 194
rect 1650 107 1710 128
rect 1650 67 1660 107
rect 1700 67 1710 107
rect 1650 66 1710 67
rect 0 -30 1728 30
<< via1 >>
rect 28 1108 68 1109
rect 28 1076 32 1108
rect 32 1076 64 1108
rect 64 1076 68 1108
rect 28 1069 68 1076
rect 1660 1108 1700 1109
rect 1660 1076 1664 1108
rect 1664 1076 1696 1108
rect 1696 1076 1700 1108
rect 1660 1069 1700 1076
rect 434 642 474 682
rect 338 560 378 600
rect 242 478 282 518
rect 530 560 570 600
rect 831 560 871 600
rect 627 478 667 518
rect 1035 642 1075 682
rect 933 478 973 518
rect 1233 560 1273 600
rect 1425 642 1465 682
rect 1329 478 1369 518
rect 28 100 68 107
rect 28 68 32 100
rect 32 68 64 100
rect 64 68 68 100
rect 28 67 68 68
rect 1660 100 1700 107
rect 1660 68 1664 100
rect 1664 68 1696 100
rect 1696 68 1700 100
rect 1660 67 1700 68
<< metal2 >>
rect 0 1109 1728 1283
rect 0 1069 28 1109
rect 68 1069 1660 1109
rect 1700 1069 1728 1109
rect 425 642 434 682
rect 474 642 1035 682
rect 1075 642 1425 682
rect 1465 642 1474 682
rect 329 560 338 600
rect 378 560 530 600
rect 570 560 831 600
rect 871 560 1233 600
rect 1273 560 1282 600
rect 233 478 242 518
rect 282 478 627 518
rect 667 478 933 518
rect 973 478 1329 518
rect 1369 478 1378 518
rect 0 67 28 107
rect 68 67 1660 107
rect 1700 67 1728 107
rect 0 -107 1728 67
<< labels >>
rlabel metal1 240 272 300 304 0 x
rlabel metal1 520 272 560 304 0 n2
rlabel metal1 940 272 980 304 0 m3
rlabel metal1 1260 272 1320 304 0 s_n
rlabel metal1 520 760 560 792 0 p2
rlabel metal1 940 760 980 792 0 p3
rlabel metal1 1360 180 1400 220 0 m5
rlabel metal1 1370 880 1396 920 0 p5
rlabel ndiff 296 240 324 260 0 n1
rlabel ndiff 1286 240 1316 260 0 m4
rlabel pdiff 296 880 324 900 0 p1
rlabel pdiff 1286 880 1316 900 0 p4
rlabel metal1 1227 365 1269 423 0 A
port 0 nsew signal input
rlabel metal1 937 365 981 423 0 B
port 1 nsew signal input
rlabel metal1 1035 365 1077 423 0 CI
port 2 nsew signal input
rlabel metal1 1571 934 1688 992 0 S
port 3 nsew signal output
rlabel metal1 40 934 142 992 0 CO
port 4 nsew signal output
rlabel metal1 0 1146 1728 1206 0 VDD
port 5 nsew power bidirectional abutment
rlabel metal1 0 -30 1728 30 0 VSS
port 6 nsew ground bidirectional abutment
rlabel metal2 0 1069 1728 1283 0 VNW
port 7 nsew power bidirectional abutment
rlabel metal2 0 -107 1728 107 0 VPW
port 8 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1728 1176
<< end >>
