* a comment between a device and its continuation lines
.subckt stack A B VGND
X0 dyn A n1 VGND sky130_fd_pr__nfet_01v8
* drain and source
+ ad=0.1 pd=1 as=0.2 ps=2
+ w=1 l=0.15
.ends stack
