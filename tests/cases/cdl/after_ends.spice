* kolm__and3_static_1: written for the CDL writer's tests

.subckt kolm__and3_static_1 A B C VGND VNB VPB VPWR X

* pull-down stack, A next to nand
Ma nand A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mb n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mc n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* pull-ups
Mpa nand A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Mpb nand B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Mpc nand C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output inverter
Minvp X nand VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Minvn X nand VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.ends
Mextra X nand VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
