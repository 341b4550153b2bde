magic
tech sky130A
magscale 1 2
timestamp 1797782206
<< locali >>
rect 17 300 75 360
<< metal1>>
rect 0 -48 92 48
rect 0 1040 92 1136
<< labels >>
flabel locali 17 300 75 360 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 0 -48 92 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 1040 92 1136 0 FreeSans 160 0 0 0 VPWR
port 3 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 92 1088
string LEFclass CORE
string LEFsite kolm_dbl
<< end >>
