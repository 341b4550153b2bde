* kolm__and3_domino_inner_precharge_1: footed domino AND3, n1 and n2 precharged with dyn
* Ports follow the kit's order: inputs, supplies and bodies alphabetically, then the output.

.subckt kolm__and3_domino_inner_precharge_1 A B C CLK VGND VNB VPB VPWR X

* precharge of dyn, n1 and n2
Mpre dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Mpn1 n1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Mpn2 n2 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* The keeper only has to hold dyn against leakage while the clock is stopped
* high. A minimum keeper on X, limited by a long PMOS that is always on, keeps
* it weak without loading X with a long gate.
Mkeep hold X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Mlimit dyn VGND hold VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.6

* evaluate stack, A at the top
Ma dyn A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mb n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mc n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mfoot n3 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* high-skew output inverter
Minvp X dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
Minvn X dyn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends
