kolm kit reference trace: sky130_fd_sc_hd__and3_4 A rise at 5 ns and 0.5 fF
* The largest error of the kit reference at ss, run with the characteriser's
* straight ramp (0 to 100 % in transition / 0.6) and with an RC edge of the
* same 20 % to 80 % time. scripts/char/kit_reference.tcl reads both delays
* from this run on the extracted netlist and from one on the kit's schematic.
.option method=gear chgtol=1e-17
.param slew=5n

Vpwr vpwr 0 {vdd}
Vramp ramp 0 pwl(0 0 2n 0 {2n+slew/0.6} {vdd})
Vstep step 0 pwl(0 0 2n 0 2.001n {vdd})
Rrc step rc 1k
Crc rc 0 {slew/1.386294/1k}
Xramp ramp vpwr vpwr 0 0 vpwr vpwr x_ramp sky130_fd_sc_hd__and3_4
Xrc rc vpwr vpwr 0 0 vpwr vpwr x_rc sky130_fd_sc_hd__and3_4
Cramp x_ramp 0 0.5f
Crc_load x_rc 0 0.5f

.control
set num_threads=1
tran 1p 40n 0 5p
let half = 0.5 * v(vpwr)[0]
let low = 0.2 * v(vpwr)[0]
let high = 0.8 * v(vpwr)[0]
meas tran ramp_in when v(ramp)=$&half rise=1
meas tran ramp_out when v(x_ramp)=$&half rise=1
meas tran rc_in when v(rc)=$&half rise=1
meas tran rc_out when v(x_rc)=$&half rise=1
meas tran rc_low when v(rc)=$&low rise=1
meas tran rc_high when v(rc)=$&high rise=1
let ramp_delay = (ramp_out - ramp_in) * 1e12
let rc_delay = (rc_out - rc_in) * 1e12
let rc_slew = (rc_high - rc_low) * 1e12
echo trace_point sky130_fd_sc_hd__and3_4 A-X cell_rise 6 0
print ramp_delay rc_delay rc_slew
.endc
.end
