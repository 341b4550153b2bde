* test cell: nothing on CLK
.subckt gates CLK VGND VPWR X
X0 X VGND VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.2
.ends
