kolm study bench, static AND3
* Signoff supplies the models, the corner's temperature, vdd and the extracted cell.

Xtime a_t vtime vtime 0 0 vtime vtime x_t kolm__and3_static_1

.include $ROOT/benches/study_combinational.inc

.end
