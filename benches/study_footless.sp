kolm study bench, footless domino AND3
* Signoff supplies the models, the corner's temperature, vdd and the extracted cells.

.param data_fall=10.6n
Vpwr vpwr 0 {vdd}
Xtime a_t bc_t bc_t clk_t 0 0 vtime vtime x_t kolm__and3_domino_footless_1
Xenergy data_a data_b data_c clk_e 0 0 vcell vcell x_e kolm__and3_domino_footless_1
Xcap 0 0 0 clk_c 0 0 vcap vcap x_c kolm__and3_domino_footless_1
Xcap_a a_c 0 0 vcap 0 0 vcap vcap x_ca kolm__and3_domino_footless_1
Xcap_b 0 b_c 0 vcap 0 0 vcap vcap x_cb kolm__and3_domino_footless_1
Xcap_c 0 0 c_c vcap 0 0 vcap vcap x_cc kolm__and3_domino_footless_1
Xcap_a_lib a_lib 0 0 vcap 0 0 vcap vcap x_cl kolm__and3_domino_footless_1

.include $ROOT/benches/study_clocked.inc

.end
