* kolm__domino_pclk_1: precharge clock for a footless domino level
* CLKD is CLK through a buffer. A replica of the keeper cell's stage, clocked
* by CLKD with its stack held on, gives R, and PCLK = CLK OR R: PCLK rises one
* OR delay after CLK and falls one OR delay after R has precharged.
* Ports follow the kit's order: inputs, supplies and bodies alphabetically, then the outputs.

.subckt kolm__domino_pclk_1 CLK VGND VNB VPB VPWR CLKD PCLK

* buffer, CLK to CLKD
Mbufp1 clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Mbufn1 clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mbufp2 CLKD clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.28 l=0.15
Mbufn2 CLKD clkb VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15

* replica of the keeper cell's stage, on CLKD, with A, B and C tied to VPWR
Mpre rdyn CLKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Mkeep rdyn R VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
Ma rdyn VPWR r1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mb r1 VPWR r2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mc r2 VPWR r3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mfoot r3 CLKD VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Minvp R rdyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
Minvn R rdyn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* Load on R: gate capacitance that, with R's own wiring, stands in for the
* heaviest earlier-stage X net that the block allows, 14 fF of wire and pins.
* An NMOS and a PMOS, so that R sees load near both rails. The block checks
* every earlier-stage X net against 14 fF after routing.
Mloadn VGND R VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=1.53
Mloadp VPWR R VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=1.53

* PCLK = CLK OR R: a NOR2 and an inverter. The NOR's PMOS pair is long, so
* that PCLK falls well after R.
Mnorn1 nor CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.2
Mnorn2 nor R VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.2
Mnorp1 nor1 R VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.2
Mnorp2 nor CLK nor1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.2
Moutp PCLK nor VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
Moutn PCLK nor VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15

.ends
