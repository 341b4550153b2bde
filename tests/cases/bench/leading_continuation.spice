+ w=1 l=0.15
* a continuation line before any statement
.subckt stack A B VGND
X0 dyn A n1 VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
.ends stack
