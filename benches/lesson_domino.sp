kolm lesson domino AND2 and AND3
* Run by scripts/bench/run_deck.tcl at tt with benches/lesson_domino_cells.spice.
* The lesson's timing: CLK rises at 1 ns, falls at 2 ns and rises at 3 ns, and
* each edge takes 50 ps from 0 to 100 %, which puts the clock's half-supply
* points at 1.025 ns and 2.025 ns, the trigger times the lesson prints. Each
* output drives 5 fF. The run ends at 4 ns, the last row of the lesson's table.

Vdd vdd 0 {vdd}
.param edge=50p slow_edge=83.3p

Vclk clk 0 pwl(0 0 1n 0 {1n+edge} {vdd} 2n {vdd} {2n+edge} 0 3n 0 {3n+edge} {vdd})

* AND2 with a = b = 1. The keeper's gate is out when it is fitted and VDD
* when it is not.
Xbare clk vdd vdd out_bare vdd vdd lesson_and2
Xkept clk vdd vdd out_kept vdd out_kept lesson_and2
Xshort clk vdd vdd out_short vdd lesson_and2_short_keeper
Cbare out_bare 0 5f
Ckept out_kept 0 5f
Cshort out_short 0 5f

* the L 1 um keeper's gate alone on out, without its drain on dyn
Xgate_only clk vdd vdd out_gate_only vdd vdd lesson_and2
Cgate_only out_gate_only 0 5f
Xkeeper_gate vdd out_gate_only vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1

* AND3 charge sharing: a = 0 and b = c = 1 in the first evaluate, which
* empties n1 and n2, c falls in the middle of the precharge (2.5 ns), and a
* rises 0.3 ns into the second evaluate
Va3 a3 0 pwl(0 0 3.3n 0 {3.3n+edge} {vdd})
Vc3 c3 0 pwl(0 {vdd} 2.5n {vdd} {2.5n+edge} 0)
Xshare_bare clk a3 vdd c3 share_bare vdd vdd lesson_and3
Xshare_kept clk a3 vdd c3 share_kept vdd share_kept lesson_and3
Cshare_bare share_bare 0 5f
Cshare_kept share_kept 0 5f

* Settings the lesson leaves open, each changed alone in a copy of the gates:
* every edge 83.3 ps (50 ps from 20 % to 80 %, our study's edges), c falling
* 0.2 ns into the precharge (our charge-sharing benches' timing), and
* pfet_01v8_hvt for every PMOS
Vclk_edge clk_edge 0 pwl(0 0 1n 0 {1n+slow_edge} {vdd} 2n {vdd} {2n+slow_edge} 0 3n 0 {3n+slow_edge} {vdd})
Va3_edge a3_edge 0 pwl(0 0 3.3n 0 {3.3n+slow_edge} {vdd})
Vc3_edge c3_edge 0 pwl(0 {vdd} 2.5n {vdd} {2.5n+slow_edge} 0)
Xbare_edge clk_edge vdd vdd out_bare_edge vdd vdd lesson_and2
Xkept_edge clk_edge vdd vdd out_kept_edge vdd out_kept_edge lesson_and2
Xshare_bare_edge clk_edge a3_edge vdd c3_edge share_bare_edge vdd vdd lesson_and3
Xshare_kept_edge clk_edge a3_edge vdd c3_edge share_kept_edge vdd share_kept_edge lesson_and3
Cbare_edge out_bare_edge 0 5f
Ckept_edge out_kept_edge 0 5f
Cshare_bare_edge share_bare_edge 0 5f
Cshare_kept_edge share_kept_edge 0 5f

Vc3_early c3_early 0 pwl(0 {vdd} 2.2n {vdd} {2.2n+edge} 0)
Xshare_bare_c_early clk a3 vdd c3_early share_bare_c_early vdd vdd lesson_and3
Xshare_kept_c_early clk a3 vdd c3_early share_kept_c_early vdd share_kept_c_early lesson_and3
Cshare_bare_c_early share_bare_c_early 0 5f
Cshare_kept_c_early share_kept_c_early 0 5f

Xbare_hvt clk vdd vdd out_bare_hvt vdd vdd lesson_and2_hvt
Xkept_hvt clk vdd vdd out_kept_hvt vdd out_kept_hvt lesson_and2_hvt
Xshare_bare_hvt clk a3 vdd c3 share_bare_hvt vdd vdd lesson_and3_hvt
Xshare_kept_hvt clk a3 vdd c3 share_kept_hvt vdd share_kept_hvt lesson_and3_hvt
Cbare_hvt out_bare_hvt 0 5f
Ckept_hvt out_kept_hvt 0 5f
Cshare_bare_hvt share_bare_hvt 0 5f
Cshare_kept_hvt share_kept_hvt 0 5f

.control
set num_threads=1
tran 1p 4n 0 1p
let half = 0.5 * v(vdd)[0]

* delays from the clock's half-supply point to the output's
meas tran ev_bare trig v(clk) val=$&half rise=1 targ v(out_bare) val=$&half rise=1
meas tran ev_kept trig v(clk) val=$&half rise=1 targ v(out_kept) val=$&half rise=1
meas tran ev_short trig v(clk) val=$&half rise=1 targ v(out_short) val=$&half rise=1
meas tran ev_gate_only trig v(clk) val=$&half rise=1 targ v(out_gate_only) val=$&half rise=1
meas tran pre_bare trig v(clk) val=$&half fall=1 targ v(out_bare) val=$&half fall=1
meas tran pre_kept trig v(clk) val=$&half fall=1 targ v(out_kept) val=$&half fall=1
meas tran ev_bare_edge trig v(clk_edge) val=$&half rise=1 targ v(out_bare_edge) val=$&half rise=1
meas tran ev_kept_edge trig v(clk_edge) val=$&half rise=1 targ v(out_kept_edge) val=$&half rise=1
meas tran pre_bare_edge trig v(clk_edge) val=$&half fall=1 targ v(out_bare_edge) val=$&half fall=1
meas tran pre_kept_edge trig v(clk_edge) val=$&half fall=1 targ v(out_kept_edge) val=$&half fall=1
meas tran ev_bare_hvt trig v(clk) val=$&half rise=1 targ v(out_bare_hvt) val=$&half rise=1
meas tran ev_kept_hvt trig v(clk) val=$&half rise=1 targ v(out_kept_hvt) val=$&half rise=1
meas tran pre_bare_hvt trig v(clk) val=$&half fall=1 targ v(out_bare_hvt) val=$&half fall=1
meas tran pre_kept_hvt trig v(clk) val=$&half fall=1 targ v(out_kept_hvt) val=$&half fall=1
let ev_a_ps = 1e12 * ev_bare
let ev_k_ps = 1e12 * ev_kept
let ev_short_keeper_ps = 1e12 * ev_short
let ev_keeper_gate_ps = 1e12 * ev_gate_only
let pre_a_ps = 1e12 * pre_bare
let pre_k_ps = 1e12 * pre_kept
let ev_a_ps_edge = 1e12 * ev_bare_edge
let ev_k_ps_edge = 1e12 * ev_kept_edge
let pre_a_ps_edge = 1e12 * pre_bare_edge
let pre_k_ps_edge = 1e12 * pre_kept_edge
let ev_a_ps_hvt = 1e12 * ev_bare_hvt
let ev_k_ps_hvt = 1e12 * ev_kept_hvt
let pre_a_ps_hvt = 1e12 * pre_bare_hvt
let pre_k_ps_hvt = 1e12 * pre_kept_hvt

* levels over the second evaluate, and at 4 ns
meas tran share_dyn_min_a min v(xshare_bare.dyn) from=3n to=4n
meas tran share_out_max_a max v(share_bare) from=3n to=4n
meas tran share_dyn_end_a find v(xshare_bare.dyn) at=4n
meas tran share_dyn_min_k min v(xshare_kept.dyn) from=3n to=4n
meas tran share_out_max_k max v(share_kept) from=3n to=4n
meas tran share_dyn_end_k find v(xshare_kept.dyn) at=4n
meas tran share_dyn_min_a_edge min v(xshare_bare_edge.dyn) from=3n to=4n
meas tran share_out_max_a_edge max v(share_bare_edge) from=3n to=4n
meas tran share_dyn_end_a_edge find v(xshare_bare_edge.dyn) at=4n
meas tran share_dyn_min_k_edge min v(xshare_kept_edge.dyn) from=3n to=4n
meas tran share_out_max_k_edge max v(share_kept_edge) from=3n to=4n
meas tran share_dyn_end_k_edge find v(xshare_kept_edge.dyn) at=4n
meas tran share_dyn_min_a_c_early min v(xshare_bare_c_early.dyn) from=3n to=4n
meas tran share_out_max_a_c_early max v(share_bare_c_early) from=3n to=4n
meas tran share_dyn_end_a_c_early find v(xshare_bare_c_early.dyn) at=4n
meas tran share_dyn_min_k_c_early min v(xshare_kept_c_early.dyn) from=3n to=4n
meas tran share_out_max_k_c_early max v(share_kept_c_early) from=3n to=4n
meas tran share_dyn_end_k_c_early find v(xshare_kept_c_early.dyn) at=4n
meas tran share_dyn_min_a_hvt min v(xshare_bare_hvt.dyn) from=3n to=4n
meas tran share_out_max_a_hvt max v(share_bare_hvt) from=3n to=4n
meas tran share_dyn_end_a_hvt find v(xshare_bare_hvt.dyn) at=4n
meas tran share_dyn_min_k_hvt min v(xshare_kept_hvt.dyn) from=3n to=4n
meas tran share_out_max_k_hvt max v(share_kept_hvt) from=3n to=4n
meas tran share_dyn_end_k_hvt find v(xshare_kept_hvt.dyn) at=4n

print ev_a_ps ev_k_ps ev_short_keeper_ps ev_keeper_gate_ps pre_a_ps pre_k_ps
print ev_a_ps_edge ev_k_ps_edge pre_a_ps_edge pre_k_ps_edge
print ev_a_ps_hvt ev_k_ps_hvt pre_a_ps_hvt pre_k_ps_hvt
.endc

.end
