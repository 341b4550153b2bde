kolm study bench, the kit's and3_1
* Signoff supplies the models, the corner's temperature, vdd and the kit cell
* as Magic extracts it from the kit's layout.

Xtime a_t vtime vtime 0 0 vtime vtime x_t sky130_fd_sc_hd__and3_1
Xcap_a a_c 0 0 0 0 vcap vcap x_ca sky130_fd_sc_hd__and3_1
Xcap_b 0 b_c 0 0 0 vcap vcap x_cb sky130_fd_sc_hd__and3_1
Xcap_c 0 0 c_c 0 0 vcap vcap x_cc sky130_fd_sc_hd__and3_1

.include $ROOT/benches/study_combinational.inc

.end
