# Cells

The library holds three domino AND3 cells, a static AND3 as the reference and
a precharge clock cell for the footless level. Their sizes, areas and main
figures are listed in the [README](../README.md), and here we describe how each one is built.

## Template

Every cell is 5.44 um tall, two kit rows, and a whole number of 0.46 um sites
wide (site `kolm_dbl` in `lef/kolm_site.lef`). VGND runs on met1 along both
outer edges and VPWR along the middle at y = 2.72 um, with one n-well from
y = 1.305 to 4.135 um. Implants, HVTP and the n-well edges match the kit's at
the cell boundary, so a cell abuts `sky130_fd_sc_hd` cells in a row pair whose
lower row is R0 and upper row MX. There are no taps inside a cell. The kit's
`sky130_fd_sc_hd__tapvpwrvgnd_1`, stacked R0 and MX, ties the wells. Pins are
on li1 on the kit's li1 tracks (x offset 0.23 um, pitch 0.46 um).

Every cell also has VPWR, VGND, VPB and VNB. Ports are in the kit's order, for
example `A B C CLK VGND VNB VPB VPWR X`.

Layouts are saved from Magic with its DRC turned off (`drc off` before
`save`). Otherwise Magic can store the errors its DRC found as `error_p`
rectangles in the file, and no kit layout carries them. The views script
refuses a layout that holds them.

Signoff's DRC runs the kit's KLayout deck `sky130A_mr.drc`, which has no
rule on how far source and drain reach beyond a gate (poly.7, 0.25 um, in the
FEOL rules of the kit's `sky130A.lydrc`). In a KLayout run of 2026-12-24 on
the layouts of commit 03a1a23, the FEOL rules of `sky130A.lydrc` gave no
marker in the five cells, the abutment rows or the routed block. Neither
`make` nor CI runs that deck.

GDS is built, not committed. `make views` writes `build/gds/CELL.gds`
together with the LEF and the CDL, which are committed and held equal to the
rebuilt ones by signoff's rebuilt check.
Magic without its kit loads no technology and still exits 0, so the views
step checks that Magic wrote each GDS and LEF, and the views script refuses
any technology but sky130A. After a layout change `make lef` copies the
rebuilt LEF over the committed one, and after a schematic change `make cdl`
does the same for the CDL.

## Footed domino with keeper

The dynamic node `dyn` is precharged by an hvt PMOS while CLK is low. The stack
is A, B, C from `dyn` down, then the foot on CLK. A high-skew inverter drives X,
and a PMOS keeper gated by X holds `dyn` high. The stack nodes are labelled
`n1`, `n2` and `n3` in the schematic and the layout, so benches can probe
`v(xdut.dyn)`, `v(xdut.n1)` and `v(xdut.n2)` after extraction.

| device | type | W x L (um) |
|---|---|---|
| precharge (gate CLK) | pfet_01v8_hvt | 0.64 x 0.15 |
| keeper (gate X) | pfet_01v8_hvt | 0.42 x 1 |
| stack A, B, C and foot | nfet_01v8 | 0.65 x 0.15 |
| inverter PMOS | pfet_01v8_hvt | 1.26 x 0.15 (two fingers of 0.63) |
| inverter NMOS | nfet_01v8 | 0.42 x 0.15 |

The stack and foot are 0.65 um wide rather than the plan's starting 0.84 um,
because an NMOS of the lower kit row must stay 0.34 um clear of the n-well edge
at y = 1.305 um. We kept one finger per stack device so that `n1` and `n2` stay
small, which keeps charge sharing down.

Inputs must not fall while CLK is high. The Verilog model drives X unknown from
such a fall until CLK falls, because the cell itself keeps X high after it.

## Footed domino with inner-node precharge

This cell is the keeper cell with two more PMOS on CLK, which precharge `n1`
and `n2` together with `dyn`. An evaluate that leaves the stack open part way
then finds the inner nodes full, so there is no charge to share when the last
input rises. `n3` is not precharged, because the foot holds it low through
every evaluate.

The keeper only has to hold `dyn` against leakage while the clock is stopped
high. A minimum PMOS on X in series with a long PMOS whose gate is tied to
VGND keeps it weak. A single long keeper would be as weak but would load X
with its gate, 0.84 um2 of oxide or about 6.9 fF at L 2 um.

| device | type | W x L (um) |
|---|---|---|
| precharge of `dyn` (gate CLK) | pfet_01v8_hvt | 0.64 x 0.15 |
| precharge of `n1` and of `n2` (gate CLK) | pfet_01v8_hvt | 0.42 x 0.15 each |
| keeper (gate X) | pfet_01v8_hvt | 0.42 x 0.15 |
| keeper limiter (gate VGND) | pfet_01v8_hvt | 0.42 x 1.6 |
| stack A, B, C and foot | nfet_01v8 | 0.65 x 0.15 |
| inverter PMOS | pfet_01v8_hvt | 1.26 x 0.15 (two fingers of 0.63) |
| inverter NMOS | nfet_01v8 | 0.42 x 0.15 |

The cell is eight sites wide against six for the keeper cell. `n1` and `n2`
need contacts in the stack, and their li1 runs up to the precharge PMOS on
the tracks between the input pins, so the stack devices sit two tracks apart.

## Footless domino

The footless cell is the keeper cell without its foot, so C's NMOS goes
straight to VGND. Its devices and sizes are the keeper cell's, less the foot,
and it is drawn on the same six sites. Every input must be low while CLK is
low. With A, B and C all high during precharge, the precharge PMOS fights the
stack (see "Inputs high during precharge" below), and the Verilog model drives
X unknown.

In every legal cycle an input that rose in evaluate falls again before CLK
falls. Once A, B and C have all been high, `dyn` stays discharged while they
fall, so X stays high until CLK falls, and otherwise it stays low. The Verilog
model holds X the same way and treats such a fall as normal.

In a chain the footless cell's inputs are X outputs of earlier domino cells,
and its CLK comes from a delayed precharge clock. The clock must fall only
after the earlier X has fallen below 10 % of the supply, with 40 % of that
stage's precharge delay to spare, and it must rise no later than the earlier
X rises. A chain of replica keeper cells met the first rule and failed the
second, because delaying the clock delays both edges.

## Precharge clock cell

The precharge clock cell `kolm__domino_pclk_1` gives the two edges
separately. CLKD is CLK through two inverters, and the stage before the
footless level runs on CLKD. A replica of the keeper cell's stage (its
precharge PMOS, keeper, stack and output inverter, drawn from the keeper
cell's own layout, with A, B and C on VPWR) also runs on CLKD and gives R,
and PCLK is CLK OR R. PCLK therefore rises one OR delay after CLK, while the
earlier X rises a buffer and an evaluate after it. PCLK falls one OR delay
after R, which precharges together with the earlier X. Level 3 takes its
clock from a second cell whose CLK is the first cell's PCLK.

| device | type | W x L (um) |
|---|---|---|
| buffer, first inverter | pfet_01v8_hvt / nfet_01v8 | 0.64 x 0.15 / 0.65 x 0.15 |
| buffer, second inverter | pfet_01v8_hvt / nfet_01v8 | 1.28 x 0.15 / 1.3 x 0.15 (two fingers each) |
| replica | as the keeper cell | |
| load on R | nfet_01v8 and pfet_01v8_hvt, source and drain on their rails | 0.65 x 1.53 each |
| NOR2, CLK and R | nfet_01v8 in parallel, pfet_01v8_hvt in series (R at VPWR) | 0.65 x 0.2 each |
| PCLK inverter | pfet_01v8_hvt / nfet_01v8 | 1.3 x 0.15 / 1.3 x 0.15 (two fingers each) |

The falling edge of an earlier X slows with its load, while R drives only
the OR. R therefore carries a load that stands for the heaviest
earlier-stage X net that the block allows, 14 fF of wire and pins, and the
block checks every such net against it after routing (`make block`,
`scripts/block/check_loads.tcl`). The long NOR PMOS pair sets how long after
R the clock falls. `benches/pclk_load.sp` puts the cell next to a keeper X
with 14 fF and one with only a footless pin. These are signoff's stretch
rows on the extracted cells in the CI run of 2026-12-21 at commit 8836338:

| figure | tt | ss |
|---|---|---|
| R below 10 % after the 14 fF X (ps) | 7.7 | 55.8 |
| fall margin at the 14 fF X (% of its precharge delay) | 59.7 | 76.5 |
| rise margin at the lightest X (ps) | 253.0 | 423.2 |

The layout is 18 sites wide. The replica keeps the keeper cell's six sites
on the left, the buffer and the two capacitors fill the next six, and the
NOR2 and the PCLK inverter sit in the upper row pair at the right end.
`scripts/magic/draw_pclk.py` writes the `.mag` from the keeper cell's layout
and its own coordinates.

### Chain bench on the routed block

`benches/footless_chain.sp` is written from the routed block by
`scripts/block/chain_bench.tcl` (see [Block](block.md)). It holds the whole
footless tree with both pclk cells, each clock pin on its own routed clock
path from the clock port, and the SPEF's parasitics on every net between
them. For each footless level it gives the fall margin, the rise margin and
the contention charge for the lightest and the heaviest earlier-stage X net,
and the least margins over every net, all binding at tt and ss. These are
signoff's figures in the CI run of 2026-12-21 at commit 8836338:

| figure | level 2, lightest | level 2, heaviest | level 3, lightest | level 3, heaviest |
|---|---|---|---|---|
| earlier X net (fF) | 1.45 | 2.27 | 2.58 | 2.91 |
| fall margin, tt (% of the precharge delay) | 181.4 | 173.3 | 255.2 | 248.5 |
| fall margin, ss | 204.5 | 195.7 | 252.0 | 245.2 |
| rise margin, tt (ps) | 142.7 | 144.0 | 280.2 | 284.7 |
| rise margin, ss (ps) | 265.1 | 267.3 | 487.3 | 494.4 |
| contention charge, tt and ss (fC) | 0 | 0 | 0 | 0 |

In the same run the least fall margin over every net is 173.3 % (tt) and
195.7 % (ss) at level 2, and the least rise margin 141.9 ps and 263.8 ps.
The block's X nets are far lighter than the 14 fF the cell is sized for, so
PCLK falls late.

On the earlier block with its two-replica clocks, the same bench gave rise
margins of -546 ps (tt) and -898 ps (ss) at level 2 and 41 fC of contention.
That was a `make` run of 2026-12-21 at commit 6207a5e, with two script fixes
that went into 8689ef2, whose committed bench was still that block's.

## Inputs high during precharge

The footless cell with every input high during precharge is measured apart
by `benches/footless_inputs_high.sp`. These are signoff's figures in the
`make` run of 2026-12-20, beside the footless gate of the lesson "Dynamic
Logic and Domino":

| figure | tt | the lesson's gate |
|---|---|---|
| `dyn_mv`, `dyn` with every input high and CLK low (mV) | 420 | 74 |
| `supply_ua`, supply current then (uA) | 79.6 | 180.5 |

The lesson's footless gate has 2 um stack devices against a 1 um precharge
PMOS, so it pulls `dyn` much lower than our cell with 0.65 um devices against
0.64 um.

`make study` holds each contention charge of the chain bench at tt to the
inputs-high current times the overlap, both from signoff's figures of the
same run (`scripts/bench/contention_check.tcl`). With the precharge clock
cell every rise margin is positive, so the expected charge is zero and the
bench's must be zero too (the CI run at commit 8836338). With the replica
clock it calculated 22.7 fC against the bench's 17.8 fC (the `make` run at
commit 2f8c924).

## Static reference

The static cell is a NAND3 (series NMOS, parallel PMOS) driving an inverter,
sized for a drive close to the kit's `sky130_fd_sc_hd__and3_1`. The NAND3
stack is in the lower p-row, with A next to the output node `nand`. The input
polys run straight up to the NAND3 PMOS, which sit under the VPWR rail.
The inverter PMOS is above the rail and its NMOS is in the upper p-row.

| device | type | W x L (um) |
|---|---|---|
| NAND3 stack A, B, C | nfet_01v8 | 0.65 x 0.15 |
| NAND3 pull-ups A, B, C | pfet_01v8_hvt | 0.42 x 0.15 |
| inverter PMOS | pfet_01v8_hvt | 1.0 x 0.15 (two fingers of 0.5) |
| inverter NMOS | nfet_01v8 | 0.65 x 0.15 |

## Charge sharing

Every domino cell runs a charge-sharing test, which follows the lesson
"Dynamic Logic and Domino" (Charge Sharing and the Keeper). The load and
figures are in `benches/charge_sharing_figures.inc` and the footed cells'
stimulus in `benches/charge_sharing_footed.inc`, so each footed cell's deck
(`benches/charge_sharing_keeper.sp`,
`benches/charge_sharing_inner_precharge.sp`) gives only the supply and the
cell.

The first evaluate, with A = 0 and B = C = 1, empties `n1` and `n2` through
the foot. In the second, B = 1 and C = 0, and A rises 0.3 ns after CLK, which
shares the charge of `dyn` with the emptied nodes. CLK then stays high for
20 ns, and the figures are taken over that window. Every edge is 50 ps from
20 % to 80 %, and X drives 5 fF. The footless cell's deck
(`benches/charge_sharing_footless.sp`) keeps every input low while CLK is
low, so B and C fall before the first precharge and B rises again in the
second evaluate.

| figure | specification's limit |
|---|---|
| `out_peak_pct`, highest X (% of vdd) | at most 50 |
| `dyn_min_pct`, lowest `dyn` (% of vdd) | at least 90 for the inner precharge cell |
| `dyn_end_pct`, `dyn` at the end of the window (% of vdd) | at least 90 |
| `emptied_v`, higher of `n1` and `n2` as A rises (V) | at most 0.1 for the keeper and footless cells |

Each cell's own figures below are from signoff's spec check in the `make`
run of 2026-12-20. The columns with a fault are from `make crosscheck` in the
same run, which applies `tests/faults/remove_keeper.patch` or
`tests/faults/remove_inner_precharge.patch` to a copy. Signoff's faults check
plants the same patches and finds the first caught by
`charge_sharing_keeper_recovery` and the second by
`charge_sharing_inner_precharge_droop`.

Keeper cell, and a copy with its keeper removed:

| figure | tt | ss | no keeper, tt | no keeper, ss |
|---|---|---|---|---|
| `out_peak_pct` | 0.23 | 0.23 | 0.11 | 0.25 |
| `dyn_min_v` (V) | 1.430 | 1.280 | 1.092 | 0.965 |
| `dyn_min_pct` | 79.45 | 79.99 | 60.67 | 60.29 |
| `dyn_end_pct` | 99.99 | 99.99 | 60.67 | 60.29 |
| `emptied_v` (V) | -0.382 | -0.314 | -0.381 | -0.314 |

Inner precharge cell, and a copy with its inner precharge PMOS removed:

| figure | tt | ss | no inner precharge, tt | no inner precharge, ss |
|---|---|---|---|---|
| `out_peak_pct` | 0.04 | 0.06 | 0.05 | 0.05 |
| `dyn_min_v` (V) | 1.800 | 1.600 | 1.319 | 1.187 |
| `dyn_min_pct` | 100.00 | 100.00 | 73.30 | 74.21 |
| `dyn_end_pct` | 100.00 | 100.00 | 99.98 | 99.95 |
| `emptied_v` (V) | 1.978 | 1.759 | -0.308 | -0.244 |

Footless cell:

| figure | tt | ss |
|---|---|---|
| `out_peak_pct` | 0.24 | 0.32 |
| `dyn_min_v` (V) | 1.682 | 1.485 |
| `dyn_min_pct` | 93.42 | 92.78 |
| `dyn_end_pct` | 99.99 | 99.99 |
| `emptied_v` (V) | 0.219 | 0.118 |

X stays low in every run, because the inverter trips near 0.8 V, so the
keeper's job is judged on `dyn` at the end of the window. `emptied_v` is
below ground when `n1` and `n2` were emptied, because C turns off during
precharge and its gate overlap and channel charge pull the floating nodes
down.

In the inner precharge cell `n1` and `n2` are above the supply when A rises,
because CLK rising couples them up through the gates of their precharge PMOS.
A probe on 2026-12-20 saw `n1` go from 1.80 V to 1.96 V at tt as CLK rose,
with nothing else moving. Its weak keeper still restores `dyn` within the
window once the inner precharge is removed, so that fault shows only in the
droop.

The footless cell misses the specification's limit on `emptied_v` at both
corners. When B rises again in the second evaluate, the channel it forms
takes its charge from the floating `n1` and `n2` and lifts them by about
0.55 V, from -0.33 V and -0.39 V to 0.22 V at tt (a probe of the same
stimulus on 2026-12-20). With every input low during precharge there is no
way to empty them after that, so the miss is listed in `signoff/pending`.

`make crosscheck` also holds the bench to a charge division worked out from
the extracted netlist (`scripts/bench/charge_division.tcl`, see the design
review). It runs on the keeperless copy, because the keeper feeds `dyn`
while the charge is shared and the division leaves that out.
