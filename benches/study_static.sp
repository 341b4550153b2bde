kolm study bench, static AND3
* Signoff supplies the models, the corner's temperature, vdd and the extracted cell.

Xtime a_t vtime vtime 0 0 vtime vtime x_t kolm__and3_static_1
Xcap_a a_c 0 0 0 0 vcap vcap x_ca kolm__and3_static_1
Xcap_b 0 b_c 0 0 0 vcap vcap x_cb kolm__and3_static_1
Xcap_c 0 0 c_c 0 0 vcap vcap x_cc kolm__and3_static_1

* A at the Liberty's 122.5 ps (20 % to 80 %)
Va_lib a_lib 0 pwl(0 0 1n 0 1.2041n {vdd})
Xcap_a_lib a_lib 0 0 0 0 vcap vcap x_cl kolm__and3_static_1

.include $ROOT/benches/study_combinational.inc

.control
meas tran q_a_lib integ i(va_lib) from=0.9n to=1.9n
let a_cap_lib_ff = -1e15 * q_a_lib / supply
print a_cap_lib_ff
.endc

.end
