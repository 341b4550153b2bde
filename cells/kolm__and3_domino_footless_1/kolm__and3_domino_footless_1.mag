magic
tech sky130A
magscale 1 2
timestamp 1797786981
<< nwell >>
rect -38 261 590 827
<< pwell >>
rect 0 888 552 1088
rect 0 0 552 200
<< nmos >>
rect 166 920 196 1004
rect 123 47 153 177
rect 215 47 245 177
rect 307 47 337 177
<< pmoshvt >>
rect 80 641 110 767
rect 166 641 196 767
rect 264 641 464 725
rect 399 400 429 528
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
rect 337 161 412 177
rect 337 127 370 161
rect 404 127 412 161
rect 337 93 412 127
rect 337 59 370 93
rect 404 59 412 93
rect 337 47 412 59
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
<< ndiffc >>
rect 121 945 155 979
rect 207 945 241 979
rect 35 95 69 129
rect 370 127 404 161
rect 370 59 404 93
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
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
<< polycont >>
rect 310 805 344 839
rect 121 560 155 594
rect 213 307 247 341
rect 397 307 431 341
rect 121 215 155 249
rect 305 215 339 249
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
rect 370 161 404 177
rect 370 93 404 127
rect 370 17 404 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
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
<< labels >>
flabel locali 121 300 155 360 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 213 300 247 360 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 305 300 339 360 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel locali 397 300 431 360 0 FreeSans 160 0 0 0 CLK
port 4 nsew signal input
flabel metal1 0 -48 552 48 0 FreeSans 160 0 0 0 VGND
port 5 nsew ground bidirectional
flabel metal1 0 1040 552 1136 0 FreeSans 160 0 0 0 VGND
port 5 nsew ground bidirectional
flabel pwell 60 60 100 100 0 FreeSans 160 0 0 0 VNB
port 6 nsew ground bidirectional
flabel pwell 60 980 100 1020 0 FreeSans 160 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell 60 400 100 440 0 FreeSans 160 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 0 496 552 592 0 FreeSans 160 0 0 0 VPWR
port 8 nsew power bidirectional
flabel locali 121 780 155 840 0 FreeSans 160 0 0 0 X
port 9 nsew signal output
flabel locali 52 300 52 300 0 FreeSans 160 0 0 0 dyn
flabel ndiff 174 100 174 100 0 FreeSans 160 0 0 0 n1
flabel ndiff 266 100 266 100 0 FreeSans 160 0 0 0 n2
<< properties >>
string FIXED_BBOX 0 0 552 1088
string LEFclass CORE
string LEFsite kolm_dbl
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 552 838
string MASKHINTS_NSDM 0 -38 552 203 0 885 552 1126
string MASKHINTS_PSDM 0 271 552 817
<< end >>
