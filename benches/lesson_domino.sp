kolm lesson domino AND2 and AND3
* Run by scripts/bench/run_deck.tcl at tt with benches/lesson_domino_cells.spice.
* Every edge takes 83.3 ps (50 ps from 20 % to 80 %), which the lesson leaves
* open, and each output drives 5 fF.

Vdd vdd 0 {vdd}

* AND2 timing: a = b = 1, CLK rises at 1 ns and falls at 3 ns. The keeper's
* gate is out when it is fitted and VDD when it is not.
Vclk clk 0 pwl(0 0 1n 0 1.0833n {vdd} 3n {vdd} 3.0833n 0)
Xbare clk vdd vdd out_bare vdd vdd lesson_and2
Xkept clk vdd vdd out_kept vdd out_kept lesson_and2
Xshort clk vdd vdd out_short vdd lesson_and2_short_keeper
Cbare out_bare 0 5f
Ckept out_kept 0 5f
Cshort out_short 0 5f

* AND3 charge sharing, as in our own charge-sharing benches: A = 0 with
* B = C = 1 in the first evaluate, C falls in the precharge after it, and A
* rises 0.3 ns into the second evaluate, which lasts 20 ns
Vclk3 clk3 0 pwl(0 0 1n 0 1.0833n {vdd} 3n {vdd} 3.0833n 0 4n 0 4.0833n {vdd} 25n {vdd})
Va3 a3 0 pwl(0 0 4.3n 0 4.3833n {vdd})
Vc3 c3 0 pwl(0 {vdd} 3.2n {vdd} 3.2833n 0)
Xshare_bare clk3 a3 vdd c3 share_bare vdd vdd lesson_and3
Xshare_kept clk3 a3 vdd c3 share_kept vdd share_kept lesson_and3
Cshare_bare share_bare 0 5f
Cshare_kept share_kept 0 5f

.control
set num_threads=1
tran 1p 24.5n 0 2p
let half = 0.5 * v(vdd)[0]

meas tran ev_bare trig v(clk) val=$&half rise=1 targ v(out_bare) val=$&half rise=1
meas tran ev_kept trig v(clk) val=$&half rise=1 targ v(out_kept) val=$&half rise=1
meas tran ev_short trig v(clk) val=$&half rise=1 targ v(out_short) val=$&half rise=1
meas tran pre_bare trig v(clk) val=$&half fall=1 targ v(out_bare) val=$&half fall=1
meas tran pre_kept trig v(clk) val=$&half fall=1 targ v(out_kept) val=$&half fall=1
let ev_a_ps = 1e12 * ev_bare
let ev_k_ps = 1e12 * ev_kept
let ev_short_keeper_ps = 1e12 * ev_short
let pre_a_ps = 1e12 * pre_bare
let pre_k_ps = 1e12 * pre_kept

meas tran share_dyn_min_a min v(xshare_bare.dyn) from=4.3n to=24.3n
meas tran share_out_max_a max v(share_bare) from=4.3n to=24.3n
meas tran share_dyn_end_a find v(xshare_bare.dyn) at=24.3n
meas tran share_dyn_min_k min v(xshare_kept.dyn) from=4.3n to=24.3n
meas tran share_out_max_k max v(share_kept) from=4.3n to=24.3n
meas tran share_dyn_end_k find v(xshare_kept.dyn) at=24.3n

print ev_a_ps ev_k_ps ev_short_keeper_ps pre_a_ps pre_k_ps
.endc

.end
