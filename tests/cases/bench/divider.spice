* resistive divider for the run_deck tests
.subckt divider A B VGND
R1 A B 1k
R2 B VGND 1k
.ends divider
