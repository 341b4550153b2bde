* kolm__and3_static_1: written for the CDL writer's tests
.subckt kolm__and3_static_1 A B C VGND VNB VPB VPWR X
.ends
