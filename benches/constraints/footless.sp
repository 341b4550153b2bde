kolm constraint check: a footless cell's A at its Liberty setup and hold
* $CELL at 122.5 ps on A and on CLK. past moves A's edge the wrong way:
* earlier for the hold, later for the setup.
.option method=gear
.param ramp={0.1224745n/0.6}
.param setup=$SETUP hold=$HOLD past=0

Vpwr vpwr 0 {vdd}
Vhigh high 0 {vdd}

* hold: B and C high, A rises near CLK's rise at 2 ns
Vclk_h clk_h 0 pwl(0 0 {2n-ramp/2} 0 {2n+ramp/2} {vdd})
Va_h a_h 0 pwl(0 0 {2n+hold-past-ramp/2} 0 {2n+hold-past+ramp/2} {vdd})
Xhold a_h high high clk_h 0 0 vpwr vpwr x_h $CELL
Ch x_h 0 0.5f

* setup: every input rises in the evaluate, then A falls near CLK's fall at
* 3 ns while B and C stay high
Vclk_s clk_s 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd} {3n-ramp/2} {vdd} {3n+ramp/2} 0)
Vup up 0 pwl(0 0 1n 0 {1n+ramp} {vdd})
Va_s a_s 0 pwl(0 0 1n 0 {1n+ramp} {vdd} {3n-setup+past-ramp/2} {vdd} {3n-setup+past+ramp/2} 0)
Xsetup a_s up up clk_s 0 0 vpwr vpwr x_s $CELL
Cs x_s 0 0.5f

* reference for the setup: A falls at 2 ns, long before CLK
Va_r a_r 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0)
Xreference a_r up up clk_s 0 0 vpwr vpwr x_r $CELL
Cr x_r 0 0.5f

.control
set num_threads=1
foreach past 0 5e-12
  alterparam past=$past
  reset
  tran 1p 5n 0 5p
  let low = 0.1 * v(vpwr)[0]
  meas tran hold_x max v(x_h) from=0 to=2n
  meas tran reference_t when v(x_r)=$&low fall=1 td=2.9n
  let judge = 3e-9 + 1.1 * (reference_t - 3e-9)
  meas tran setup_x find v(x_s) at=$&judge
  echo check $past $&setup_x $&hold_x $&reference_t
end
.endc
.end
