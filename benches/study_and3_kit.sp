kolm study bench, the kit's and3_1
* Signoff supplies the models, the corner's temperature, vdd and the kit cell
* as Magic extracts it from the kit's layout.

Xtime a_t vtime vtime 0 0 vtime vtime x_t sky130_fd_sc_hd__and3_1

.include $ROOT/benches/study_combinational.inc

.end
