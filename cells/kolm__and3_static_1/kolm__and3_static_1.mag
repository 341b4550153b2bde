magic
tech sky130A
magscale 1 2
timestamp 1797786602
<< nwell >>
rect -38 261 406 827
<< pwell >>
rect 0 888 368 1088
rect 0 0 368 200
<< nmos >>
rect 80 910 110 1040
rect 84 47 114 177
rect 172 47 202 177
rect 258 47 288 177
<< pmoshvt >>
rect 80 680 110 780
rect 166 680 196 780
rect 84 480 114 564
rect 172 480 202 564
rect 258 480 288 564
<< ndiff >>
rect 27 1024 80 1040
rect 27 990 35 1024
rect 69 990 80 1024
rect 27 956 80 990
rect 27 922 35 956
rect 69 922 80 956
rect 27 910 80 922
rect 110 1024 163 1040
rect 110 990 121 1024
rect 155 990 163 1024
rect 110 956 163 990
rect 110 922 121 956
rect 155 922 163 956
rect 110 910 163 922
rect 31 161 84 177
rect 31 127 39 161
rect 73 127 84 161
rect 31 93 84 127
rect 31 59 39 93
rect 73 59 84 93
rect 31 47 84 59
rect 114 47 172 177
rect 202 47 258 177
rect 288 129 341 177
rect 288 95 299 129
rect 333 95 341 129
rect 288 47 341 95
<< pdiff >>
rect 27 747 80 780
rect 27 713 35 747
rect 69 713 80 747
rect 27 680 80 713
rect 110 747 166 780
rect 110 713 121 747
rect 155 713 166 747
rect 110 680 166 713
rect 196 747 249 780
rect 196 713 207 747
rect 241 713 249 747
rect 196 680 249 713
rect 31 539 84 564
rect 31 505 39 539
rect 73 505 84 539
rect 31 480 84 505
rect 114 539 172 564
rect 114 505 125 539
rect 159 505 172 539
rect 114 480 172 505
rect 202 539 258 564
rect 202 505 213 539
rect 247 505 258 539
rect 202 480 258 505
rect 288 539 341 564
rect 288 505 299 539
rect 333 505 341 539
rect 288 480 341 505
<< ndiffc >>
rect 35 990 69 1024
rect 35 922 69 956
rect 121 990 155 1024
rect 121 922 155 956
rect 39 127 73 161
rect 39 59 73 93
rect 299 95 333 129
<< pdiffc >>
rect 35 713 69 747
rect 121 713 155 747
rect 207 713 241 747
rect 39 505 73 539
rect 125 505 159 539
rect 213 505 247 539
rect 299 505 333 539
<< poly >>
rect 80 1040 110 1066
rect 80 879 110 910
rect 80 863 251 879
rect 80 829 207 863
rect 241 829 251 863
rect 80 813 251 829
rect 80 780 110 813
rect 166 780 196 813
rect 80 654 110 680
rect 166 654 196 680
rect 84 564 114 590
rect 172 564 202 590
rect 258 564 288 590
rect 84 462 114 480
rect 67 432 114 462
rect 67 280 97 432
rect 172 390 202 480
rect 139 374 202 390
rect 139 340 149 374
rect 183 340 202 374
rect 139 324 202 340
rect 67 264 126 280
rect 67 240 82 264
rect 72 230 82 240
rect 116 230 126 264
rect 72 214 126 230
rect 84 177 114 214
rect 172 177 202 324
rect 258 395 288 480
rect 258 379 329 395
rect 258 345 285 379
rect 319 345 329 379
rect 258 329 329 345
rect 258 177 288 329
rect 84 21 114 47
rect 172 21 202 47
rect 258 21 288 47
<< polycont >>
rect 207 829 241 863
rect 149 340 183 374
rect 82 230 116 264
rect 285 345 319 379
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 368 1105
rect 35 1024 69 1071
rect 105 990 121 1024
rect 155 990 171 1024
rect 35 956 69 990
rect 35 906 69 922
rect 121 956 155 990
rect 35 747 69 763
rect 35 697 69 713
rect 121 747 155 922
rect 191 829 207 863
rect 241 829 317 863
rect 121 697 155 713
rect 207 747 241 763
rect 207 697 241 713
rect 283 623 317 829
rect 39 589 317 623
rect 39 539 73 589
rect 39 489 73 505
rect 125 539 159 555
rect 125 489 159 505
rect 213 539 251 589
rect 247 505 251 539
rect 213 489 251 505
rect 299 539 333 555
rect 299 489 333 505
rect 29 264 63 440
rect 121 390 155 455
rect 121 374 183 390
rect 121 340 149 374
rect 121 324 183 340
rect 29 230 82 264
rect 116 230 132 264
rect 29 211 63 230
rect 217 177 251 489
rect 305 395 339 455
rect 285 379 339 395
rect 319 345 339 379
rect 285 329 339 345
rect 305 211 339 329
rect 39 161 73 177
rect 39 93 73 127
rect 217 129 333 177
rect 217 95 299 129
rect 217 79 333 95
rect 39 17 73 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 35 713 69 747
rect 207 713 241 747
rect 125 505 159 539
rect 299 505 333 539
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 1105 368 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 368 1105
rect 0 1040 368 1071
rect 29 747 75 759
rect 29 713 35 747
rect 69 713 75 747
rect 29 592 75 713
rect 201 747 247 759
rect 201 713 207 747
rect 241 713 247 747
rect 201 592 247 713
rect 0 539 368 592
rect 0 505 125 539
rect 159 505 299 539
rect 333 505 368 539
rect 0 496 368 505
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel locali 305 360 339 420 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 121 400 155 450 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 29 300 63 360 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel metal1 0 -48 368 48 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 1040 368 1136 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 60 60 100 100 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel pwell 60 980 100 1020 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 60 400 100 440 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 0 496 368 592 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali 121 800 155 880 0 FreeSans 160 0 0 0 X
port 8 nsew signal output
flabel locali 234 300 234 300 0 FreeSans 160 0 0 0 nand
flabel ndiff 230 100 230 100 0 FreeSans 160 0 0 0 n1
flabel ndiff 143 100 143 100 0 FreeSans 160 0 0 0 n2
<< properties >>
string FIXED_BBOX 0 0 368 1088
string LEFclass CORE
string LEFsite kolm_dbl
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 368 838
string MASKHINTS_NSDM 0 885 368 1126 0 -38 368 203
string MASKHINTS_PSDM 0 271 368 817
<< end >>
