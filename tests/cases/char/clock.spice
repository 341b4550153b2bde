* test cell: two devices on CLK, 0.5 x 0.2 um nfet and 1 x 0.15 um hvt pfet
.subckt gates CLK VGND VPWR X
X0 X CLK VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.2
X1 X CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X2 VGND X VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15
.ends
