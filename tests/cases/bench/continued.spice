* stack.spice with its devices written over continuation lines
.subckt stack A B VGND
X0 dyn A n1 VGND sky130_fd_pr__nfet_01v8
+ ad=0.1 pd=1 as=0.2 ps=2
+ w=1 l=0.15
X1 n1 B n2 VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15
C0 dyn VGND 1f
C1 n2 VGND 0.2f
C2 dyn n1 100a
.ends stack
