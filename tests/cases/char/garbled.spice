* test cell: not a netlist
.subckt kolm__and3_static_1 A B C VGND VNB VPB VPWR X
Q1 X A ~~ nosuch
.ends
