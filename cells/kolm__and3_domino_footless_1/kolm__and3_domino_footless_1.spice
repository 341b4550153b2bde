* kolm__and3_domino_footless_1: footless domino AND3 with a PMOS keeper
* Ports follow the kit's order: inputs, supplies and bodies alphabetically, then the output.

.subckt kolm__and3_domino_footless_1 A B C CLK VGND VNB VPB VPWR X

* precharge and keeper
Mpre dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Mkeep dyn X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1

* evaluate stack, A at the top and C on ground
Ma dyn A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mb n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mc n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* high-skew output inverter
Minvp X dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
Minvn X dyn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends
