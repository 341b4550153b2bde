kolm charge sharing, keeper domino AND3
* Signoff supplies the models, the corner's temperature, vdd and the extracted cell.

Vpwr vpwr 0 {vdd}
Xdut a b c clk 0 0 vpwr vpwr x kolm__and3_domino_keeper_1

.include $ROOT/benches/charge_sharing_footed.inc
.include $ROOT/benches/charge_sharing_figures.inc

.end
