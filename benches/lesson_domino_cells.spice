* The lesson "Dynamic Logic and Domino" gates, rebuilt from the sizes it gives:
* stack and foot NMOS 2 um, precharge PMOS 1 um, output inverter NMOS 1 um and
* PMOS 2 um, keeper PMOS 0.42 x 1 um. It leaves the device flavour and the
* lengths open: every device here is sky130_fd_pr__nfet_01v8 or
* sky130_fd_pr__pfet_01v8 at L 0.15 um unless stated. The _hvt copies take
* sky130_fd_pr__pfet_01v8_hvt for every PMOS, the flavour of the kit's
* standard cells. The kit's pfet_01v8_lvt has no model at L 0.15 um.

.subckt lesson_and2 clk a b out vdd keeper_gate
Xp dyn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xna dyn a n1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xnb n1 b n2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xnf n2 clk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xip out dyn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xin out dyn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xk dyn keeper_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends

.subckt lesson_and2_short_keeper clk a b out vdd
Xp dyn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xna dyn a n1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xnb n1 b n2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xnf n2 clk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xip out dyn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xin out dyn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xk dyn out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

.subckt lesson_and3 clk a b c out vdd keeper_gate
Xp dyn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xna dyn a n1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xnb n1 b n2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xnc n2 c n3 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xnf n3 clk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xip out dyn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xin out dyn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xk dyn keeper_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends

.subckt lesson_and2_hvt clk a b out vdd keeper_gate
Xp dyn clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xna dyn a n1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xnb n1 b n2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xnf n2 clk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xip out dyn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
Xin out dyn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xk dyn keeper_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
.ends

.subckt lesson_and3_hvt clk a b c out vdd keeper_gate
Xp dyn clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xna dyn a n1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xnb n1 b n2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xnc n2 c n3 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xnf n3 clk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xip out dyn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
Xin out dyn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xk dyn keeper_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
.ends
