* kolm__and3_static_1: written for the CDL writer's tests

.subckt kolm__and3_static_1 A B C VGND VNB VPB VPWR X

* pull-down stack, A next to nand_node_with_a_long_name_for_wrapping
Ma_device_with_a_long_name nand_node_with_a_long_name_for_wrapping A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mb n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mc n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* pull-ups
Mpa nand_node_with_a_long_name_for_wrapping A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Mpb nand_node_with_a_long_name_for_wrapping B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Mpc nand_node_with_a_long_name_for_wrapping C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output inverter
Minvp X nand_node_with_a_long_name_for_wrapping VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Minvn X nand_node_with_a_long_name_for_wrapping VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.ends
