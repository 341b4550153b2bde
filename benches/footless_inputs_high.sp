kolm footless domino AND3 with its inputs high through precharge
* Signoff supplies the models, the corner's temperature, vdd and the extracted cell.

Vpwr vpwr 0 {vdd}
Vfootless vfootless 0 {vdd}
Vhigh high 0 {vdd}

* CLK stays low, so the precharge PMOS fights the whole stack.
Xdut high high high 0 0 0 vfootless vfootless x kolm__and3_domino_footless_1

.control
set num_threads=1
op
let dyn_mv = 1000 * v(xdut.dyn)
let supply_ua = -1e6 * i(vfootless)
print dyn_mv supply_ua
.endc

.end
