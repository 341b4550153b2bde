magic
tech sky130A
magscale 1 2
timestamp 1797786577
<< nwell >>
rect -38 261 774 827
<< pwell >>
rect 0 888 736 1088
rect 0 0 736 200
<< nmos >>
rect 80 920 110 1004
rect 123 47 153 177
rect 307 47 337 177
rect 491 47 521 177
rect 583 47 613 177
<< pmoshvt >>
rect 80 641 110 767
rect 166 641 196 767
rect 261 641 291 725
rect 333 641 653 725
rect 270 380 300 464
rect 356 380 386 464
rect 583 390 613 518
<< ndiff >>
rect 27 979 80 1004
rect 27 945 35 979
rect 69 945 80 979
rect 27 920 80 945
rect 110 979 163 1004
rect 110 945 121 979
rect 155 945 163 979
rect 110 920 163 945
rect 27 129 123 177
rect 27 95 35 129
rect 69 95 123 129
rect 27 47 123 95
rect 153 129 307 177
rect 153 95 213 129
rect 247 95 307 129
rect 153 47 307 95
rect 337 129 491 177
rect 337 95 397 129
rect 431 95 491 129
rect 337 47 491 95
rect 521 47 583 177
rect 613 161 709 177
rect 613 127 667 161
rect 701 127 709 161
rect 613 93 709 127
rect 613 59 667 93
rect 701 59 709 93
rect 613 47 709 59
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
rect 196 725 246 767
rect 196 700 261 725
rect 196 666 207 700
rect 241 666 261 700
rect 196 641 261 666
rect 291 641 333 725
rect 653 700 706 725
rect 653 666 664 700
rect 698 666 706 700
rect 653 641 706 666
rect 493 471 583 518
rect 217 439 270 464
rect 217 405 225 439
rect 259 405 270 439
rect 217 380 270 405
rect 300 439 356 464
rect 300 405 311 439
rect 345 405 356 439
rect 300 380 356 405
rect 386 439 439 464
rect 386 405 397 439
rect 431 405 439 439
rect 386 380 439 405
rect 493 437 501 471
rect 535 437 583 471
rect 493 390 583 437
rect 613 471 669 518
rect 613 437 627 471
rect 661 437 669 471
rect 613 390 669 437
<< ndiffc >>
rect 35 945 69 979
rect 121 945 155 979
rect 35 95 69 129
rect 213 95 247 129
rect 397 95 431 129
rect 667 127 701 161
rect 667 59 701 93
<< pdiffc >>
rect 35 721 69 755
rect 35 653 69 687
rect 121 721 155 755
rect 121 653 155 687
rect 207 666 241 700
rect 664 666 698 700
rect 225 405 259 439
rect 311 405 345 439
rect 397 405 431 439
rect 501 437 535 471
rect 627 437 661 471
<< poly >>
rect 80 1004 110 1030
rect 80 767 110 920
rect 259 843 313 859
rect 259 809 269 843
rect 303 809 313 843
rect 166 767 196 793
rect 259 789 313 809
rect 460 839 514 855
rect 460 805 470 839
rect 504 805 514 839
rect 261 725 291 789
rect 460 751 514 805
rect 333 725 653 751
rect 80 615 110 641
rect 166 615 196 641
rect 261 615 291 641
rect 333 615 653 641
rect 80 590 196 615
rect 80 585 121 590
rect 111 556 121 585
rect 155 585 196 590
rect 155 556 165 585
rect 111 540 165 556
rect 583 518 613 544
rect 270 464 300 490
rect 356 464 386 490
rect 270 354 300 380
rect 356 354 386 380
rect 583 354 613 390
rect 270 351 613 354
rect 270 335 625 351
rect 270 324 581 335
rect 571 301 581 324
rect 615 301 625 335
rect 571 285 625 301
rect 111 249 165 265
rect 111 215 121 249
rect 155 215 165 249
rect 111 199 165 215
rect 295 249 349 265
rect 295 215 305 249
rect 339 215 349 249
rect 295 199 349 215
rect 479 249 533 265
rect 479 215 489 249
rect 523 215 533 249
rect 479 199 533 215
rect 123 177 153 199
rect 307 177 337 199
rect 491 177 521 199
rect 583 177 613 285
rect 123 21 153 47
rect 307 21 337 47
rect 491 21 521 47
rect 583 21 613 47
<< polycont >>
rect 269 809 303 843
rect 470 805 504 839
rect 121 556 155 590
rect 581 301 615 335
rect 121 215 155 249
rect 305 215 339 249
rect 489 215 523 249
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 736 1105
rect 35 979 69 1071
rect 35 929 69 945
rect 121 979 155 995
rect 121 843 155 945
rect 470 839 504 1071
rect 121 809 269 843
rect 303 809 319 843
rect 35 755 69 771
rect 35 687 69 721
rect 35 637 69 653
rect 121 755 155 809
rect 470 789 504 805
rect 121 687 155 721
rect 121 637 155 653
rect 207 700 241 716
rect 207 650 241 666
rect 664 700 698 716
rect 664 590 698 666
rect 35 556 121 590
rect 155 556 698 590
rect 35 129 69 556
rect 501 471 535 556
rect 213 439 259 455
rect 213 405 225 439
rect 213 389 259 405
rect 311 439 345 455
rect 311 389 345 405
rect 397 439 431 455
rect 501 421 535 437
rect 627 471 661 487
rect 627 421 661 437
rect 121 249 155 330
rect 121 199 155 215
rect 35 79 69 95
rect 213 129 247 389
rect 305 249 339 330
rect 305 199 339 215
rect 213 79 247 95
rect 397 129 431 405
rect 581 335 615 360
rect 489 249 523 330
rect 581 230 615 301
rect 489 199 523 215
rect 397 79 431 95
rect 667 161 701 177
rect 667 93 701 127
rect 667 17 701 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 35 653 69 687
rect 207 666 241 700
rect 311 405 345 439
rect 627 437 661 471
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 1105 736 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 736 1105
rect 0 1040 736 1071
rect 201 700 247 712
rect 29 687 75 699
rect 29 653 35 687
rect 69 653 75 687
rect 29 592 75 653
rect 201 666 207 700
rect 241 666 247 700
rect 201 592 247 666
rect 0 496 736 592
rect 305 439 351 496
rect 305 405 311 439
rect 345 405 351 439
rect 621 471 667 496
rect 621 437 627 471
rect 661 437 667 471
rect 621 425 667 437
rect 305 393 351 405
rect 0 17 736 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -48 736 -17
<< labels >>
flabel locali 121 270 155 320 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 305 270 339 320 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 489 270 523 320 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel locali 581 240 615 290 0 FreeSans 160 0 0 0 CLK
port 4 nsew signal input
flabel metal1 0 -48 736 48 0 FreeSans 160 0 0 0 VGND
port 5 nsew ground bidirectional
flabel metal1 0 1040 736 1136 0 FreeSans 160 0 0 0 VGND
port 5 nsew ground bidirectional
flabel pwell 60 60 100 100 0 FreeSans 160 0 0 0 VNB
port 6 nsew ground bidirectional
flabel pwell 60 980 100 1020 0 FreeSans 160 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell 180 280 200 300 0 FreeSans 160 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 0 496 736 592 0 FreeSans 160 0 0 0 VPWR
port 8 nsew power bidirectional
flabel locali 121 850 155 900 0 FreeSans 160 0 0 0 X
port 9 nsew signal output
flabel locali 52 300 52 300 0 FreeSans 160 0 0 0 dyn
flabel ndiff 180 60 180 60 0 FreeSans 160 0 0 0 n1
flabel ndiff 364 60 364 60 0 FreeSans 160 0 0 0 n2
flabel ndiff 552 100 552 100 0 FreeSans 160 0 0 0 n3
<< properties >>
string FIXED_BBOX 0 0 736 1088
string LEFclass CORE
string LEFsite kolm_dbl
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 736 838
string MASKHINTS_NSDM 0 -38 736 203 0 885 736 1126
string MASKHINTS_PSDM 0 271 736 817
<< end >>
