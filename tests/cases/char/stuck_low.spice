* test cell: X held low whatever the inputs do, so no measure of X can succeed
.subckt kolm__and3_static_1 A B C VGND VNB VPB VPWR X
R1 X VGND 1k
R2 A VGND 1meg
R3 B VGND 1meg
R4 C VGND 1meg
.ends
