magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< nwell >>
rect -38 261 1694 827
<< pwell >>
rect 0 888 1656 1088
rect 0 0 1656 200
<< nmos >>
rect 166 920 196 1004
rect 123 47 153 177
rect 215 47 245 177
rect 307 47 337 177
rect 399 47 429 177
rect 694 47 724 177
rect 884 47 914 177
rect 970 47 1000 177
rect 694 910 1000 1040
rect 1160 910 1200 1040
rect 1256 910 1296 1040
rect 1456 910 1486 1040
rect 1542 910 1572 1040
<< pmoshvt >>
rect 80 641 110 767
rect 166 641 196 767
rect 264 641 464 725
rect 399 400 429 528
rect 694 406 724 534
rect 884 406 914 534
rect 970 406 1000 534
rect 694 630 1000 760
rect 1160 630 1200 760
rect 1256 630 1296 760
rect 1456 630 1486 760
rect 1542 630 1572 760
<< ndiff >>
rect 113 979 166 1004
rect 113 945 121 979
rect 155 945 166 979
rect 113 920 166 945
rect 196 979 249 1004
rect 196 945 207 979
rect 241 945 249 979
rect 196 920 249 945
rect 27 129 123 177
rect 27 95 35 129
rect 69 95 123 129
rect 27 47 123 95
rect 153 47 215 177
rect 245 47 307 177
rect 337 47 399 177
rect 429 161 482 177
rect 429 127 440 161
rect 474 127 482 161
rect 429 93 482 127
rect 429 59 440 93
rect 474 59 482 93
rect 429 47 482 59
rect 641 47 694 177
rect 724 47 777 177
rect 831 47 884 177
rect 914 47 970 177
rect 1000 47 1053 177
rect 641 910 694 1040
rect 1000 910 1053 1040
rect 1107 910 1160 1040
rect 1200 910 1256 1040
rect 1296 910 1349 1040
rect 1403 910 1456 1040
rect 1486 910 1542 1040
rect 1572 910 1625 1040
<< pdiff >>
rect 27 755 80 767
rect 27 721 35 755
rect 69 721 80 755
rect 27 687 80 721
rect 27 653 35 687
rect 69 653 80 687
rect 27 641 80 653
rect 110 755 166 767
rect 110 721 121 755
rect 155 721 166 755
rect 110 687 166 721
rect 110 653 121 687
rect 155 653 166 687
rect 110 641 166 653
rect 196 755 249 767
rect 196 721 207 755
rect 241 725 249 755
rect 241 721 264 725
rect 196 687 264 721
rect 196 653 207 687
rect 241 653 264 687
rect 196 641 264 653
rect 464 700 517 725
rect 464 666 475 700
rect 509 666 517 700
rect 464 641 517 666
rect 346 514 399 528
rect 346 480 354 514
rect 388 480 399 514
rect 346 400 399 480
rect 429 514 482 528
rect 429 480 440 514
rect 474 480 482 514
rect 429 400 482 480
rect 641 406 694 534
rect 724 406 777 534
rect 831 406 884 534
rect 914 406 970 534
rect 1000 406 1053 534
rect 641 630 694 760
rect 1000 630 1053 760
rect 1107 630 1160 760
rect 1200 630 1256 760
rect 1296 630 1349 760
rect 1403 630 1456 760
rect 1486 630 1542 760
rect 1572 630 1625 760
<< ndiffc >>
rect 121 945 155 979
rect 207 945 241 979
rect 35 95 69 129
rect 440 127 474 161
rect 440 59 474 93
rect 649 59 683 93
rect 649 127 683 161
rect 839 59 873 93
rect 839 127 873 161
rect 1011 59 1045 93
rect 1011 127 1045 161
rect 735 127 769 161
rect 925 127 959 161
rect 649 922 683 956
rect 649 990 683 1024
rect 1011 922 1045 956
rect 1011 990 1045 1024
rect 1115 922 1149 956
rect 1115 990 1149 1024
rect 1307 922 1341 956
rect 1307 990 1341 1024
rect 1211 922 1245 956
rect 1411 922 1445 956
rect 1411 990 1445 1024
rect 1583 922 1617 956
rect 1583 990 1617 1024
rect 1497 922 1531 956
<< pdiffc >>
rect 35 721 69 755
rect 35 653 69 687
rect 121 721 155 755
rect 121 653 155 687
rect 207 721 241 755
rect 207 653 241 687
rect 475 666 509 700
rect 354 480 388 514
rect 440 480 474 514
rect 649 420 683 454
rect 649 488 683 522
rect 735 420 769 454
rect 735 488 769 522
rect 839 420 873 454
rect 839 488 873 522
rect 925 420 959 454
rect 925 488 959 522
rect 1011 420 1045 454
rect 1011 488 1045 522
rect 649 642 683 676
rect 649 710 683 744
rect 1011 642 1045 676
rect 1011 710 1045 744
rect 1115 642 1149 676
rect 1115 710 1149 744
rect 1307 642 1341 676
rect 1307 710 1341 744
rect 1411 642 1445 676
rect 1411 710 1445 744
rect 1497 642 1531 676
rect 1497 710 1531 744
rect 1583 642 1617 676
rect 1583 710 1617 744
<< poly >>
rect 166 1004 196 1030
rect 80 767 110 793
rect 166 767 196 920
rect 300 839 354 855
rect 300 805 310 839
rect 344 805 354 839
rect 300 751 354 805
rect 264 725 464 751
rect 80 610 110 641
rect 166 610 196 641
rect 264 615 464 641
rect 80 594 196 610
rect 80 560 121 594
rect 155 560 196 594
rect 80 544 196 560
rect 399 528 429 554
rect 399 357 429 400
rect 203 341 257 357
rect 203 307 213 341
rect 247 307 257 341
rect 203 291 257 307
rect 387 341 441 357
rect 387 307 397 341
rect 431 307 441 341
rect 387 291 441 307
rect 111 249 165 265
rect 111 215 121 249
rect 155 215 165 249
rect 111 199 165 215
rect 123 177 153 199
rect 215 177 245 291
rect 295 249 349 265
rect 295 215 305 249
rect 339 215 349 249
rect 295 199 349 215
rect 307 177 337 199
rect 399 177 429 291
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 399 21 429 47
rect 694 21 724 47
rect 694 177 724 406
rect 694 534 724 560
rect 884 21 914 47
rect 884 177 914 406
rect 884 534 914 560
rect 970 21 1000 47
rect 970 177 1000 406
rect 970 534 1000 560
rect 639 284 694 350
rect 829 212 884 278
rect 914 212 970 278
rect 694 604 1000 630
rect 694 760 1000 786
rect 694 884 1000 910
rect 694 1040 1000 1066
rect 800 786 880 884
rect 1160 604 1200 630
rect 1160 760 1200 910
rect 1160 1040 1200 1066
rect 1256 604 1296 630
rect 1256 760 1296 910
rect 1256 1040 1296 1066
rect 1456 604 1486 630
rect 1456 760 1486 910
rect 1456 1040 1486 1066
rect 1542 604 1572 630
rect 1542 760 1572 910
rect 1542 1040 1572 1066
rect 1256 520 1296 604
rect 1296 520 1351 586
rect 1105 795 1160 861
rect 1401 795 1456 861
rect 1486 795 1542 861
<< polycont >>
rect 310 805 344 839
rect 121 560 155 594
rect 213 307 247 341
rect 397 307 431 341
rect 121 215 155 249
rect 305 215 339 249
rect 649 300 683 334
rect 839 228 873 262
rect 823 811 857 845
rect 1307 536 1341 570
rect 1115 811 1149 845
rect 1411 811 1445 845
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 552 1105
rect 121 979 155 995
rect 121 839 155 945
rect 207 979 241 1071
rect 207 929 241 945
rect 121 805 310 839
rect 344 805 360 839
rect 35 755 69 771
rect 35 687 69 721
rect 35 637 69 653
rect 121 755 155 805
rect 121 687 155 721
rect 121 637 155 653
rect 207 755 241 771
rect 207 687 241 721
rect 207 637 241 653
rect 475 700 509 716
rect 475 594 509 666
rect 35 560 121 594
rect 155 560 509 594
rect 35 129 69 560
rect 440 514 474 560
rect 338 480 354 514
rect 388 480 404 514
rect 440 464 474 480
rect 121 249 155 460
rect 121 199 155 215
rect 213 341 247 460
rect 213 199 247 307
rect 305 249 339 440
rect 397 341 431 430
rect 397 220 431 307
rect 305 199 339 215
rect 35 79 69 95
rect 440 161 474 177
rect 440 93 474 127
rect 440 17 474 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -17 1656 17
rect 0 1071 1656 1105
rect 121 440 155 514
rect 213 440 247 514
rect 305 440 339 514
rect 649 -17 683 177
rect 649 404 683 552
rect 839 -17 873 177
rect 839 404 873 552
rect 1011 -17 1045 177
rect 1011 404 1045 552
rect 735 111 769 538
rect 769 228 839 262
rect 839 211 873 279
rect 925 111 959 538
rect 649 283 683 351
rect 649 552 683 760
rect 649 906 683 1105
rect 1011 552 1045 760
rect 1011 906 1045 1105
rect 823 794 857 862
rect 1115 906 1149 1105
rect 1307 906 1341 1105
rect 1411 906 1445 1105
rect 1583 906 1617 1105
rect 1115 552 1149 760
rect 1411 552 1445 760
rect 1583 552 1617 760
rect 1115 794 1149 862
rect 1211 811 1245 972
rect 1211 811 1445 845
rect 1307 626 1341 845
rect 1411 794 1445 862
rect 1497 626 1531 972
rect 1497 811 1535 853
rect 1307 519 1351 587
rect 1317 280 1351 587
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 35 653 69 687
rect 207 653 241 687
rect 354 480 388 514
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 29 -17 63 17
rect 29 1071 63 1105
rect 121 -17 155 17
rect 121 1071 155 1105
rect 213 -17 247 17
rect 213 1071 247 1105
rect 305 -17 339 17
rect 305 1071 339 1105
rect 397 -17 431 17
rect 397 1071 431 1105
rect 489 -17 523 17
rect 489 1071 523 1105
rect 581 -17 615 17
rect 581 1071 615 1105
rect 673 -17 707 17
rect 673 1071 707 1105
rect 765 -17 799 17
rect 765 1071 799 1105
rect 857 -17 891 17
rect 857 1071 891 1105
rect 949 -17 983 17
rect 949 1071 983 1105
rect 1041 -17 1075 17
rect 1041 1071 1075 1105
rect 1133 -17 1167 17
rect 1133 1071 1167 1105
rect 1225 -17 1259 17
rect 1225 1071 1259 1105
rect 1317 -17 1351 17
rect 1317 1071 1351 1105
rect 1409 -17 1443 17
rect 1409 1071 1443 1105
rect 1501 -17 1535 17
rect 1501 1071 1535 1105
rect 1593 -17 1627 17
rect 1593 1071 1627 1105
rect 121 480 155 514
rect 213 480 247 514
rect 649 510 683 544
rect 839 510 873 544
rect 1011 510 1045 544
rect 1115 552 1149 586
rect 1411 552 1445 586
rect 1583 552 1617 586
rect 397 222 431 256
rect 925 222 959 256
rect 649 300 683 334
rect 1317 300 1351 334
rect 250 805 284 839
rect 823 811 857 845
rect 1115 811 1149 845
<< metal1 >>
rect 0 1105 552 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 552 1105
rect 0 1040 552 1071
rect 29 687 75 699
rect 29 653 35 687
rect 69 653 75 687
rect 29 592 75 653
rect 201 687 247 699
rect 201 653 207 687
rect 241 653 247 687
rect 201 592 247 653
rect 0 514 552 592
rect 0 496 354 514
rect 342 480 354 496
rect 388 496 552 514
rect 388 480 400 496
rect 342 474 400 480
rect 0 17 552 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -48 552 -17
rect 0 -48 1656 48
rect 0 1040 1656 1136
rect 0 514 1656 592
rect 552 496 1656 514
rect 115 468 161 496
rect 207 468 253 496
rect 385 216 971 262
rect 637 294 1363 340
rect 238 799 1161 851
<< labels >>
flabel locali 1317 380 1351 440 0 FreeSans 160 0 0 0 CLK
port 1 nsew signal input
flabel metal1 0 -48 1656 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 1040 1656 1136 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 60 60 100 100 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
flabel pwell 60 980 100 1020 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 60 400 100 440 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 496 1656 592 0 FreeSans 160 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 397 300 431 360 0 FreeSans 160 0 0 0 CLKD
port 6 nsew signal output
flabel locali 1501 880 1535 900 0 FreeSans 160 0 0 0 PCLK
port 7 nsew signal output
flabel locali 52 300 52 300 0 FreeSans 160 0 0 0 rdyn
flabel ndiff 174 100 174 100 0 FreeSans 160 0 0 0 r1
flabel ndiff 266 100 266 100 0 FreeSans 160 0 0 0 r2
flabel ndiff 358 100 358 100 0 FreeSans 160 0 0 0 r3
flabel locali 138 820 138 820 0 FreeSans 160 0 0 0 R
flabel locali 752 300 752 300 0 FreeSans 160 0 0 0 clkb
flabel locali 1228 900 1228 900 0 FreeSans 160 0 0 0 nor
flabel pdiff 1228 690 1228 690 0 FreeSans 160 0 0 0 nor1
<< properties >>
string FIXED_BBOX 0 0 1656 1088
string LEFclass CORE
string LEFsite kolm_dbl
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1656 838
string MASKHINTS_NSDM 0 -38 1656 203 0 885 1656 1126
string MASKHINTS_PSDM 0 271 1656 817
<< end >>
