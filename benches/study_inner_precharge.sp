kolm study bench, inner precharge domino AND3
* Signoff supplies the models, the corner's temperature, vdd and the extracted cells.

.param data_fall=11.5n
Vpwr vpwr 0 {vdd}
Xtime a_t bc_t bc_t clk_t 0 0 vtime vtime x_t kolm__and3_domino_inner_precharge_1
Xenergy data_a data_b data_c clk_e 0 0 vcell vcell x_e kolm__and3_domino_inner_precharge_1
Xcap 0 0 0 clk_c 0 0 vcap vcap x_c kolm__and3_domino_inner_precharge_1
Xcap_a a_c 0 0 0 0 0 vcap vcap x_ca kolm__and3_domino_inner_precharge_1
Xcap_b 0 b_c 0 0 0 0 vcap vcap x_cb kolm__and3_domino_inner_precharge_1
Xcap_c 0 0 c_c 0 0 0 vcap vcap x_cc kolm__and3_domino_inner_precharge_1
Xcap_a_lib a_lib 0 0 0 0 0 vcap vcap x_cl kolm__and3_domino_inner_precharge_1

* evaluate, with every input high before CLK rises
Xeval vpwr vpwr vpwr clk_t 0 0 vpwr vpwr x_eval kolm__and3_domino_inner_precharge_1
Ceval x_eval 0 5f

.include $ROOT/benches/study_clocked.inc

.control
meas tran evaluate_t trig v(clk_t) val=$&half rise=2 targ v(x_eval) val=$&half rise=2
let evaluate_ps = 1e12 * evaluate_t
print evaluate_ps
.endc

.end
