kolm constraint check: a footed cell's A at its Liberty setup and hold
* $CELL at 122.5 ps on A and on CLK. past moves A's edge the wrong way:
* later for the setup, earlier for the hold.
.option method=gear
.param ramp={0.1224745n/0.6}
.param setup=$SETUP hold=$HOLD past=0

Vpwr vpwr 0 {vdd}
Vhigh high 0 {vdd}

* setup: A falls before CLK rises at 2 ns
Vclk_s clk_s 0 pwl(0 0 {2n-ramp/2} 0 {2n+ramp/2} {vdd})
Va_s a_s 0 pwl(0 {vdd} {2n-setup+past-ramp/2} {vdd} {2n-setup+past+ramp/2} 0)
Xsetup a_s high high clk_s 0 0 vpwr vpwr x_s $CELL
Cs x_s 0 0.5f

* hold: an evaluate with A low, then A rises after CLK falls at 2 ns
Vclk_h clk_h 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd} {2n-ramp/2} {vdd} {2n+ramp/2} 0)
Va_h a_h 0 pwl(0 0 {2n+hold-past-ramp/2} 0 {2n+hold-past+ramp/2} {vdd})
Xhold a_h high high clk_h 0 0 vpwr vpwr x_h $CELL
Ch x_h 0 0.5f

.control
set num_threads=1
foreach past 0 5e-12
  alterparam past=$past
  reset
  tran 1p 4n 0 5p
  meas tran setup_x max v(x_s)
  meas tran hold_x max v(x_h)
  echo check $past $&setup_x $&hold_x
end
.endc
.end
