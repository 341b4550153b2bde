# kolm

kolm is a small SKY130 cell library that compares ways of building a wide AND
in a clock-heavy datapath. Six AND3 topologies are drawn on one double-height
template (footed domino with a keeper, footed domino with inner-node precharge,
footless domino on a delayed precharge clock, static NAND3 and inverter, CPL and
GDI), extracted, characterised with our own ngspice runs and routed together in
a block. The result is a table of area, delay and energy after extraction, set
beside the kit's `sky130_fd_sc_hd__and3_1` measured the same way.

## Template

Every cell is 5.44 um tall, two kit rows, and a whole number of 0.46 um sites
wide (site `kolm_dbl` in `lef/kolm_site.lef`). VGND runs on met1 along both
outer edges and VPWR along the middle at y = 2.72 um, with one n-well from
y = 1.305 to 4.135 um. Implants, HVTP and the n-well edges match the kit's at
the cell boundary, so a cell abuts `sky130_fd_sc_hd` cells in a row pair whose
lower row is R0 and upper row MX. There are no taps inside a cell; the kit's
`sky130_fd_sc_hd__tapvpwrvgnd_1`, stacked R0 and MX, ties the wells. Pins are
on li1 on the kit's li1 tracks (x offset 0.23 um, pitch 0.46 um).

## Cells

| cell | topology | pins | function | size (um) | area (um2) |
|---|---|---|---|---|---|
| `kolm__and3_domino_keeper_1` | footed domino, PMOS keeper | A B C CLK X | X = CLK & A & B & C | 2.76 x 5.44 | 15.014 |
| `kolm__and3_domino_inner_precharge_1` | footed domino, inner nodes precharged, weak keeper | A B C CLK X | X = CLK & A & B & C | 3.68 x 5.44 | 20.019 |
| `kolm__and3_domino_footless_1` | footless domino, PMOS keeper, on a delayed precharge clock | A B C CLK X | X = CLK & A & B & C | 2.76 x 5.44 | 15.014 |
| `kolm__and3_static_1` | static NAND3 and inverter (reference) | A B C X | X = A & B & C | 1.84 x 5.44 | 10.010 |
| `kolm__domino_pclk_1` | precharge clock for a footless level | CLK CLKD PCLK | CLKD = CLK, PCLK = CLK | 8.28 x 5.44 | 45.043 |

Size and area are the figures that signoff 1.6c reported for the drawn
layouts (lef check and `area_um2`) in the `make` run of 2026-12-20 that also
gave the charge-sharing figures below, and for the precharge clock cell in
the CI run of 2026-12-21 at commit 8836338. The CPL and GDI cells are not drawn
yet and are listed in `signoff/pending`.

Every cell also has VPWR, VGND, VPB and VNB. Ports are in the kit's order, for
example `A B C CLK VGND VNB VPB VPWR X`.

### Footed domino with keeper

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

### Footed domino with inner-node precharge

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

### Footless domino and its precharge clock

The footless cell is the keeper cell without its foot, so C's NMOS goes
straight to VGND. Its devices and sizes are the keeper cell's, less the foot,
and it is drawn on the same six sites. Every input must be low while CLK is
low. With A, B and C all high during precharge, the precharge PMOS fights the
stack (`benches/footless_inputs_high.sp`, figures below), and the Verilog
model drives X unknown.

In a chain the footless cell's inputs are X outputs of earlier domino cells,
and its CLK comes from a delayed precharge clock. The clock must fall only
after the earlier X has fallen below 10 % of the supply, with 40 % of that
stage's precharge delay to spare, and it must rise no later than the earlier
X rises. A chain of replica keeper cells met the first rule and failed the
second, because delaying the clock delays both edges.

The precharge clock cell `kolm__domino_pclk_1` gives the two edges
separately. CLKD is CLK through two inverters, and the stage before the
footless level runs on CLKD. A replica of the keeper cell's stage (its
precharge PMOS, keeper, stack and output inverter, drawn from the keeper
cell's own layout, with A, B and C on VPWR) also runs on CLKD and gives R,
and PCLK is CLK OR R. PCLK therefore rises one OR delay after CLK, while the
earlier X rises a buffer and an evaluate after it, and PCLK falls one OR
delay after R, which precharges together with the earlier X. Level 3 takes
its clock from a second cell whose CLK is the first cell's PCLK.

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
with 14 fF and one with only a footless pin:

| figure | tt | ss |
|---|---|---|
| R below 10 % after the 14 fF X (ps) | 7.7 | 55.8 |
| fall margin at the 14 fF X (% of its precharge delay) | 59.7 | 76.5 |
| rise margin at the lightest X (ps) | 253.0 | 423.2 |

The figures are signoff's stretch rows on the extracted cells in the CI
run of 2026-12-21 at commit 8836338. The layout is 18 sites wide. The replica keeps the
keeper cell's six sites on the left, the buffer and the two capacitors
fill the next six, and the NOR2 and the PCLK inverter sit in the upper row
pair at the right end. `scripts/magic/draw_pclk.py` writes the `.mag` from
the keeper cell's layout and its own coordinates.

`benches/footless_chain.sp` is written from the routed block by
`scripts/block/chain_bench.tcl` (see "Block"): the whole footless tree with
both pclk cells, each clock pin on its own routed clock path from the clock
port, and the SPEF's parasitics on every net between them. For each
footless level it gives the fall margin, the rise margin and the contention
charge for the lightest and the heaviest earlier-stage X net, and the least
margins over every net, all binding at tt and ss.

| figure | level 2, lightest | level 2, heaviest | level 3, lightest | level 3, heaviest |
|---|---|---|---|---|
| earlier X net (fF) | 1.45 | 2.27 | 2.58 | 2.91 |
| fall margin, tt (% of the precharge delay) | 181.4 | 173.3 | 255.2 | 248.5 |
| fall margin, ss | 204.5 | 195.7 | 252.0 | 245.2 |
| rise margin, tt (ps) | 142.7 | 144.0 | 280.2 | 284.7 |
| rise margin, ss (ps) | 265.1 | 267.3 | 487.3 | 494.4 |
| contention charge, tt and ss (fC) | 0 | 0 | 0 | 0 |

These are signoff's figures in the CI run of 2026-12-21 at commit
8836338. The least fall margin over every net is 173.3 % (tt) and 195.7 %
(ss) at level 2, and the least rise margin 141.9 ps and 263.8 ps. The
block's X nets are far lighter than the 14 fF the cell is sized for, so
PCLK falls late. On the earlier block with its two-replica clocks, the same
bench gave rise margins of -546 ps (tt) and -898 ps (ss) at level 2 and
41 fC of contention (a `make` run of 2026-12-21 at commit 6207a5e, with
two script fixes that went into 8689ef2, whose committed bench was still
that block's). The footless cell with every input high during precharge is
measured apart (signoff's figures in the `make` run of 2026-12-20):

| figure | tt | bound |
|---|---|---|
| `dyn_mv`, `dyn` with every input high and CLK low | 420 | the lesson's gate: 74 mV |
| `supply_ua`, supply current then | 79.6 | the lesson's gate: 180.5 uA |

The lesson's footless gate has 2 um stack devices against a 1 um precharge
PMOS, so it pulls `dyn` much lower than our cell with 0.65 um devices against
0.64 um. `make study` holds each contention charge at tt to the inputs-high current
times the overlap, both from signoff's figures of the same run
(`scripts/bench/contention_check.tcl`). With the precharge clock cell every
rise margin is positive, so the expected charge is zero and the bench's must
be zero too (the CI run at commit 8836338). With the replica clock it
calculated 22.7 fC against the bench's 17.8 fC (the `make` run at commit
2f8c924).

### Static reference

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

### Charge sharing

Every domino cell runs a charge-sharing test, which follows the lesson
"Dynamic Logic and Domino" (Charge Sharing and the Keeper). The load and
figures are in `benches/charge_sharing_figures.inc` and the footed cells'
stimulus in `benches/charge_sharing_footed.inc`, so each footed cell's deck
(`benches/charge_sharing_keeper.sp`,
`benches/charge_sharing_inner_precharge.sp`) gives only the supply and the
cell. The first evaluate, with A = 0 and B = C = 1, empties `n1` and `n2`
through the foot. In the second, B = 1 and C = 0, and A rises 0.3 ns after
CLK, which shares the charge of `dyn` with the emptied nodes. CLK then stays
high for 20 ns, and the figures are taken over that window. Every edge is
50 ps from 20 % to 80 %, and X drives 5 fF. The footless cell's deck
(`benches/charge_sharing_footless.sp`) keeps every input low while CLK is
low, so B and C fall before the first precharge and B rises again in the
second evaluate.

| figure | bound |
|---|---|
| `out_peak_pct`, highest X (% of vdd) | at most 50 |
| `dyn_min_pct`, lowest `dyn` (% of vdd) | at least 90 for the inner precharge cell |
| `dyn_end_pct`, `dyn` at the end of the window (% of vdd) | at least 90 |
| `emptied_v`, higher of `n1` and `n2` as A rises (V) | at most 0.1 for the keeper and footless cells |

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

Each cell's own figures are from signoff's spec check in the `make` run of
2026-12-20. The columns with a fault are from `make crosscheck` in the same
run, which applies `tests/faults/remove_keeper.patch` or
`tests/faults/remove_inner_precharge.patch` to a copy. Signoff's faults check
plants the same patches and finds the first caught by
`charge_sharing_keeper_recovery` and the second by
`charge_sharing_inner_precharge_droop`.

X stays low in every run, because the inverter trips near 0.8 V, so the
keeper's job is judged on `dyn` at the end of the window. `emptied_v` is
below ground when `n1` and `n2` were emptied, because C turns off during
precharge and its gate overlap and channel charge pull the floating nodes
down. In the inner precharge cell they are above the supply when A rises,
because CLK rising couples them up through the gates of their precharge PMOS
(a probe on 2026-12-20 saw `n1` go from 1.80 V to 1.96 V at tt as CLK rose,
with nothing else moving). Its weak keeper
still restores `dyn` within the window once the inner precharge is removed,
so that fault shows only in the droop. The footless cell misses the
`emptied_v` bound at both corners. When B rises again in the second
evaluate, the channel it forms takes its charge from the floating `n1` and
`n2` and lifts them by about 0.55 V, from -0.33 V and -0.39 V to 0.22 V at
tt (a probe of the same stimulus on 2026-12-20). With every input low
during precharge there is no way to empty them after that, so the miss is
listed in `signoff/pending`.

`make crosscheck` also holds the bench to a charge division worked out from
the extracted netlist (`scripts/bench/charge_division.tcl`, see the design
review). It runs on the keeperless copy, because the keeper feeds `dyn`
while the charge is shared and the division leaves that out.

## Block

`block/wide_and.v` is a real block that uses every central cell. 27 flops
launch on the falling clock edge, during precharge, and four 27-input AND
trees of 13 cells each (static, keeper, inner precharge, and footless with
keeper cells at level 1) feed four latches that are open while clk is high.
The footless tree's level 1 runs on the CLKD of a precharge clock cell
(`footless_and.pclk2`) and level 2 on its PCLK, and level 3 on the PCLK of a
second one (`footless_and.pclk3`) whose CLK is the first one's PCLK.

`make block` runs OpenROAD-flow-scripts on sky130hd with `block/config.mk`,
which takes the cells through the library's ORFS fragment `flow/kolm.mk`
(see "Using the cells in another ORFS design") and adds only the block's own
Verilog, constraints and core utilisation. `make reports` copies the timing
report to `reports/wide_and_sta.md`, and the study report to
`reports/and3_study.md`.

The pclk cells' arcs are combinational, so OpenSTA carries clk through them
to every footless CLK pin and to level 1, and the block needs no generated
clock. `block/wide_and.sdc` creates clk and sources `flow/kolm.sdc`. The
fragment marks the CLKD and PCLK nets don't-touch for the whole flow and
hands them to CTS with `set_cts_config -skip_nets`, so that no buffer goes
between a pclk cell and the CLK pins it clocks. A buffer there would delay
level 1 against the replica, or a footless CLK against PCLK.

After routing, these scripts judge the block, and `make block` fails on any
of them:

| script | fails when |
|---|---|
| `scripts/block/check_trees.tcl` | a tree lacks one of its 13 cells, a kolm instance belongs to no tree, or an A, B or C of a kolm cell is driven by anything but a launch flop's Q, a kolm X or a tie cell |
| `scripts/block/check_cts.tcl` | a CTS-0041 warning ("has 1 sinks. Skipping") in the CTS log names a net that a domino cell's X drives, the log has no CTS-0008 line or a line it cannot read, a footless CLK pin is driven by anything but a pclk cell's PCLK, or a CLKD or PCLK net reaches anything but kolm CLK pins |
| `scripts/block/check_loads.tcl` | an earlier-stage X net of the footless tree (wire from the SPEF and every pin on it) is heavier than the 14 fF that the pclk cell's replica stands for (`KOLM_PCLK_LOAD_FF` in `flow/kolm_cells.mk`) |
| `scripts/block/chain_bench.tcl` | the footless chain bench cannot be written from the routed netlist, SPEF and SDC, for example a net without parasitics or a pin without a Liberty capacitance |
| `scripts/block/sta_corner.tcl` | a figure of the report is missing, for example a domino input without its check |

The fragment's latch check (see "Latches after a domino cell") runs in the
block's CTS step, so a latch that closes too late at ss stops `make block`
before routing. In the make run of 2026-12-21 at commit 84b0029 it printed
these figures, all at ss and in ns after clk falls:

| latch gate | domino CLK pin | gate latency | CLK latency | precharge | hold | margin |
|---|---|---|---|---|---|---|
| `capture[1]` | `keeper_and.keeper.level3` | 0.821 | 0.829 | 0.336 | -0.066 | +0.410 |
| `capture[2]` | `inner_and.inner.level3` | 0.825 | 0.829 | 0.246 | -0.052 | +0.303 |
| `capture[3]` | `footless_and.level3` | 0.829 | 2.622 | 0.257 | -0.059 | +2.109 |

The footless CLK latency runs through both pclk cells, whose PCLK falls
late by design. `make crosscheck` reads the same four figures of every
latch from the routed block at ss and holds them within 1 ps of OpenSTA's
`report_checks` on the same path (`scripts/block/interface_check.tcl`). In
the same run they agreed within 0.1 ps.

`sta_corner.tcl` runs OpenSTA once for each corner, and
`scripts/block/sta_report.tcl` writes the report from the two results. For
each tree it gives the area of its kolm cells, the delay from its reference
clock edge to its latch input, and the worst setup and hold slack of its
domino inputs against CLK.

The chain bench is rebuilt in every run as `build/block/footless_chain.sp`,
and signoff's rebuilt check holds the committed `benches/footless_chain.sp`
equal to it, so the bench that signoff simulates is the block just routed.
`make reports` copies it.

In the CI run of 2026-12-21 at commit 8836338, which wrote the committed
timing report, the design area was 2252 um2 (48 % of the core) and the
block stage took 124 s on 2 cores. CTS built a register tree of 57 sinks on
clk (the flops, the latch gates and the keeper and inner precharge trees'
CLK pins) and a macro tree for the one pclk CLK pin on clk, skipped the
CLKD net as asked, and warned CTS-0041 on no net. The CLKD and PCLK nets
reach the 14 CLK pins of the footless tree and nothing else. The 12
earlier-stage X nets carry 1.45 to 2.91 fF. The footless inputs' hold_rising
check now passes (+0.423 ns at tt, +0.764 ns at ss), where the two-replica
clock failed it by 0.620 and 1.046 ns. Hold at the latches is met at both
corners (+0.17 ns at worst, the inner precharge tree at tt), no slack is
negative, and signoff's routed check passed on this block.

## Study

The study compares the four central cells with the kit's
`sky130_fd_sc_hd__and3_1` at one point, 50 ps input transition and 5 fF on
X, at tt and ss, on the netlists that `signoff extract` writes (the kit cell
as Magic extracts it from the kit's layout). Signoff runs the benches
`benches/study_*.sp` as stretch rows, and `scripts/study/report.tcl` writes
`reports/and3_study.md` from its figures.

| figure | how it is taken |
|---|---|
| CLK pin capacitance | charge from an ideal ramp on CLK over the swing, inputs low |
| data pin capacitance | the same for A, B and C, each rising alone with the other inputs low and CLK as the Liberty has it (low for a footed cell, high for a footless one); the table gives A and the largest of the three |
| clock energy, idle and active | CLK and every input driven by kit buffers on the cell's own supply, vdd times the charge of a cycle less that of the same bench without the cell; in the active cycle the inputs rise after CLK and X evaluates high |
| evaluate, precharge, data | CLK rise to X rise, CLK fall to X fall, A rise to X rise, from ideal ramps |
| energy per transition | the cell's supply energy as X rises after A, with and without the load's C V^2, and as X falls |
| area | signoff's figure for our cells, the kit's LEF for and3_1 |

A footless cell's inputs rise after CLK and fall before it in every bench,
and the binding row `study_footless_legal_inputs` fails the bench if all
three are ever high while CLK is low. It has no evaluate from CLK. The
report also gives the lowest `dyn` of each domino cell in its
charge-sharing bench and the misses of the run. On the way it holds each
domino cell's idle clock energy to C V^2 from its CLK capacitance (within
1.5 times), every delay to the Liberty table at the same point (within
10 %), and A's capacitance with a 122.5 ps edge to the Liberty's
`rise_capacitance` (within 10 %), and stops if any of them fails.

The report also sets the lesson's own gates beside its figures. The
two-input domino AND and the three-input charge-sharing case are rebuilt
from the lesson's sizes (`benches/lesson_domino_cells.spice`) and run at tt
by `benches/lesson_domino.sp` with the lesson's timing: CLK edges at 1, 2
and 3 ns, each 50 ps from 0 to 100 %, a rising at 3.3 ns, and levels read
over the second evaluate and at 4 ns, the last row of the lesson's table.
The lesson leaves the edge shape, the device flavours and the time c falls
open. The same run repeats each figure with one of them changed (83.3 ps
edges, c falling 0.2 ns into the precharge, every PMOS `pfet_01v8_hvt`), and
each figure more than 2 % from the lesson's is traced to the setting whose
other choice comes closest.

## Characterisation

`scripts/char/characterise.tcl` characterises the four central cells and the
precharge clock cell at tt
(1.80 V, 25 C) and ss (1.60 V, 100 C) on the netlists that `signoff extract`
writes, and `make` writes `lib/kolm__tt_025C_1v80.lib` and
`lib/kolm__ss_100C_1v60.lib` from the results. Each cell and corner has two
ngspice decks: one with its leakage, its pins and every delay arc, and one
with its setup and hold checks (domino cells only). Loading the kit's models
takes about 5 s (5.3 s for the tt section alone in an ngspice run of
2026-12-21), so a deck runs many runs in one process. Every input is one
PWL source of two edges that the deck alters in place for each run and grid
point, and the deck never calls `reset`, which would throw the alters away and
costs 50 ms a point (53 ms over 49 resets of the keeper cell's deck, the same
day). Every point's line echoes the slew and load it was run
at, and the script checks them against the grid. A failed measure, an ngspice
error, a missing point or a supply charge that has not settled stops the deck.
Each deck runs in `build/char/CORNER/CELL/DECK/` with one ngspice thread, writes
a result for each of its runs to `build/char/CORNER/CELL/RUN/result.tcl`, and
make spreads the 16 decks over the cores.

| item | value |
|---|---|
| input transition | 0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5 ns (the kit's) |
| output load | 0.5, 1.21, 2.92, 7.07, 17.1, 41.4, 100 fF |
| thresholds | delay 50 %, transition 20 % to 80 % |
| driver | straight ramp over transition / 0.6 |
| time step | 5 ps at most, gear integration |
| energy | supply energy over the settled window, less the final state's leakage and, on a rising X, the load's C V^2 |
| pin capacitance | charge from the driver over the same window and the swing, mean of rise and fall at 0.122 ns |
| leakage | operating point of every state the cell allows |

The energy of an arc or a pin edge is vdd times the supply charge from the
measured edge until that charge has settled, less the final state's leakage
power over the same window. The leakage comes from the operating point of
that state in the same deck, never from the supply current at the end of the
window: in the keeper cell's CLK fall the inner nodes still charge through
the stack 7 ns after the edge (20.8 nA against 16.5 pA of leakage at tt), so
that current is part of the arc. The charge has settled once the supply
current, less the leakage current, has stayed below 0.1 % of the charge
drawn so far per nanosecond (or 2 nA, where that is more) for 0.5 ns. The
window ends where the current last fell below that bound. The Liberty's
header states the same definition. `tests/char.test` holds it to a
stand-in cell that charges 10 fF through 200 kohm (32.4 fJ): the earlier
term, which subtracted vdd times the current at a 10 ns window's end times
the window, read 28.0 fJ there and moved with the window, and both modes of
the characteriser read it within 0.5 %.

The characteriser has two modes. The reference mode keeps the measured edge
at 3 ns (6 ns for a footless CLK fall) and runs each point until 10 ns or
later, as the decks of ecb0196 did.
The fast mode, which `make` uses, stops each point once its charge has
settled (checked every 0.25 ns after the first 0.5 ns past the ramp) and
starts an arc from its operating point where it can: a footed CLK arc, a
static arc and a pclk arc. Where set-up edges come first (a domino data arc,
a footless CLK fall) it keeps the reference's spacing, only 0.45 ns earlier,
and the pins keep the reference's times, because inner nodes drift after
those edges: pin edges 0.25 ns earlier moved the fall capacitance by 2.5 %
(the static cell at tt, in deck runs of 2026-12-21 before commit 096ffa2).
Every arc checks that its output sits within 1 % of its rail just before the
measured edge. In a first form of these decks a footless CLK fall whose
inputs had been high for only 0.5 ns failed that check into 100 fF, and its
delay came out 163 ps early at ss (deck runs of 2026-12-21 before commit
096ffa2). The footless inputs now stay high for
3.5 ns and CLK falls 1.7 ns after them, and the table agrees with ecb0196's
within 0.6 ps. The
timing checks judge a footed X over 0.5 ns after the later edge, where the
reference mode takes 1 ns. No run reads an earlier table or result, so a new
cell or corner costs what these do.

The domino arcs are CLK rise to X rise (A = B = C = 1), CLK fall to X fall,
and A, B, C rise to X rise with CLK and the other inputs high. A footless
cell has no CLK rise arc, because its inputs must be low while CLK is low,
and its inputs fall before CLK falls in its CLK fall arc. The static cell has
both edges from each input. In the Liberty a domino cell's CLK to X is a
`rising_edge` arc with the evaluate's tables and a `falling_edge` arc with
the precharge's, as a flop's clock to Q would be. STA then stops the clock at
the cell and times X as data launched by CLK, and A, B, C to X stay
`combinational_rise`. Every kolm cell is `dont_use`, so synthesis and the
resizer never pick one.

Each domino data pin has two timing checks against CLK.

| cell | check | Liberty form | rule |
|---|---|---|---|
| keeper, inner precharge | setup | `setup_rising`, `fall_constraint` | the input falls before CLK rises |
| keeper, inner precharge | hold | `hold_falling`, `rise_constraint` | the input rises only after CLK has fallen, so the earlier evaluate is over |
| footless | hold | `hold_rising`, `rise_constraint` | the input rises only after CLK rises |
| footless | setup | `setup_falling`, `fall_constraint` | the input falls before CLK falls, in the same cycle |

OpenSTA pairs `setup_falling` with the next CLK fall, a period later, so a
design that uses the footless cell must source `flow/kolm.sdc`, which moves
that check back one cycle (see the rules below). `tests/sta.test` proves
every form on a small chain (flops, keeper cells on a pclk cell's CLKD, a
footless cell on its PCLK, and a latch): with the related CLK edge moved
50 ps the wrong way the slack turns negative, and the right way positive.

Each value is bisected on the input's edge with X as the judge, on a 3 x 3
table of input transition by CLK transition (0.01, 0.122 and 1.5 ns) with
0.5 fF on X. X is right when it stays within 10 % of ground (for a footless
hold, until CLK is half way up), and after a late fall on a footless input X
must be down to 10 % within 10 % more time after CLK falls than with the
input long low. One ngspice deck runs all six tables of a cell. The first
point starts from a 1 ns bracket, and every later point starts 16 ps either
side of its neighbour's value, widening the bracket until X is right at its
top and wrong at its bottom, then halving it to 1 ps. X against the offset
is not always monotonic: in the footless cell's A hold at 1.5 ns on A and
0.122 ns on CLK (tt, deck runs of 2026-12-21 before commit e8b37ad), X was
right at -810 ps, wrong at -793 ps and right
again at -792 ps, so a bracket that starts elsewhere finds the other edge,
18 ps away. Both modes therefore start every point the same way. The value is the side
where X was right, moved one more picosecond to the safe side, because
another deck's time points can shift the edge by most of a picosecond. All
values are negative: a footed input can fall well after CLK rises before the
stack discharges `dyn` past the inverter's threshold. The `dyn` margin
itself stays with the charge-sharing benches.

The Verilog models carry specify delays from the tt tables at 53 ps and
7.07 fF, and `$setup` and `$hold` checks from the middle of the tt
constraint tables (122.5 ps on both pins), written by the same script.
Signoff's rebuilt check holds the committed Liberty and models equal to the
rebuilt ones.

The precharge clock cell has CLK to CLKD and CLK to PCLK arcs, both edges,
as plain combinational arcs on the same grid, taken with the other output
unloaded (signoff's arcs check puts 1 fF there). Its CLK pin is no clock
pin, so STA carries the clock through the cell. The Liberty cannot show
that PCLK's fall follows the load on CLKD, which delays the replica, so the
chain bench, not STA, judges the edge rules.

Signoff's logic, liberty and arcs checks pass for all five cells at both
corners. Its arcs check cannot simulate the footless cell's CLK fall arc, so
`make crosscheck` reruns that arc in the reference mode over the whole grid
and at a 1 ps step at two points, as below. Nor
does it simulate any domino constraint. It leaves the footed cells' checks
out because `precharge = "!CLK"` allows no input edge while CLK is high,
where those checks lie, and the footless cell's because it is judged by its
own vectors. `make crosscheck` therefore runs
`scripts/char/constraint_check.tcl`, which takes each domino cell's setup
and hold on A from the tt Liberty at 122.5 ps and runs them in the benches
of `benches/constraints/`, written apart from the characteriser's decks. X
must be right at each value and wrong 5 ps past it. It also
compares the keeper cell's CLK capacitance with the oxide and overlaps of
its precharge PMOS and foot from their sizes
(`scripts/char/clock_capacitance.tcl`).

### Cost of characterisation and its checks

`make char-bench` runs the same characterisation with this commit's scripts
and with those of ecb0196, each in a project of its own under
`build/char_bench` that holds only its scripts and the extracted netlists, so
that no run can read an earlier table or result. Each method runs every tt
run of the keeper and pclk cells and every ss run of the footless cell, one
ngspice thread a run. The old runs each load the models, so their loading is
inside each kind; the new decks' time is shared over their runs by the clock
times they print, and their loading is a row of its own.

In the run of `make char-bench JOBS=2` of 2026-12-21 at commit 5689247 (two
runs at a time on an otherwise idle 8-core machine):

| kind of run | ecb0196 (CPU s) | 5689247 (CPU s) |
|---|---|---|
| delay arc | 345 | 100 |
| constraint | 233 | 69 |
| pins | 40 | 21 |
| leakage | 27 | 0 |
| loading the models | in each run | 41 |
| total | 644 | 231 |

The fast method takes 0.36 times the CPU time of ecb0196's scripts. Most of
the saving comes from loading the models once a deck instead of once a run,
from dropping `reset` and the plots of earlier points, and from ending each
point once its charge has settled. The grid, the 5 ps step, the 1 ps
resolution of the checks and X as their judge are unchanged.

Signoff re-simulates one grid point of each delay and transition table and
judges energy only as a pin's rise plus fall within 1.35 times, so a window
error or a swapped rise and fall energy would pass it. The fast tables are
therefore held to the reference mode's in three ways:

| check | what runs | limits |
|---|---|---|
| `make char-reference` | every deck of every cell and corner in the reference mode, compared with `scripts/char/compare_liberty.tcl` into `reports/char_speed.md` | delay and transition 1 % or 1 ps, energy 2 % of the table's largest magnitude, constraints 2 ps, pin capacitance 1 %, leakage 2 % |
| `make crosscheck`, `char_reference.txt` | the pins and one arc of every cell at tt and ss in the reference mode (the runs that `characterise.tcl guards` lists), put in place of the fast ones in a Liberty that must pass the same comparison | as above |
| `make crosscheck`, `char_step.txt` | a CLK arc and a data arc of each kind of cell at tt, at the fastest and slowest grid points, in the reference mode's window at a 1 ps step | 1 % or 1 ps, energy 2 % |

In the make run of 2026-12-21 at commit 1ba1ae1 every one of the 226 tables
held at tt and at ss (`reports/char_speed.md`): the largest differences were
0.02 ps in delay, 0.05 ps in transition, 0.033 fJ in energy and none in the
constraints. In the make run at commit 096ffa2 the guard held at both corners
and the six 1 ps reruns came within 0.71 ps in delay, 0.68 ps in transition
and 1.26 % in energy.

## Set-up

The project runs on a Linux machine with the open-source flow installed.

| tool | used for |
|---|---|
| Magic 8.3 | GDS and LEF, and through signoff extraction and DRC |
| Netgen | LVS through signoff, and the CDL test |
| KLayout | DRC through signoff |
| ngspice 45 | benches and characterisation, with the kit's `libs.tech/combined/sky130.lib.spice` |
| OpenROAD, OpenSTA, Yosys and OpenROAD-flow-scripts | the block and the fragment's test |
| Icarus Verilog | the Verilog model tests |
| tclsh 8.6 with tcltest and tcllib | our scripts and tests |
| `signoff` | sign-off, see below |

Two variables tell the Makefile where the kit and the flow are. Both have
defaults, and the Makefile exports them to every tool it runs.

| variable | default | what must be there |
|---|---|---|
| `PDK_ROOT` | `/opt/pdk` | the sky130A kit in `$PDK_ROOT/sky130A` |
| `FLOW_HOME` | `/opt/orfs/flow` | the `flow` folder of OpenROAD-flow-scripts, with its Makefile |

If either is missing, `make` stops before the first step and names the
variable and the path it tried, for example `PDK_ROOT: no sky130A kit at
/opt/pdk, /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc is missing`.
Magic without its kit loads no technology and still exits 0, so the views
step checks that Magic wrote each GDS and LEF, and the views script refuses
any technology but sky130A.

`.ci/run` is the install path. It installs the Debian packages that the two
commands need when one is missing (make, tcl, tcllib, iverilog and patch),
which needs root for apt, checks that the tools above are on PATH, and runs
both commands. They need nothing from the environment but PATH, so
`env -i PATH="$PATH" HOME="$(mktemp -d)" .ci/run` runs on a fresh clone.

CI must end within 60 minutes on a machine with 2 cores, and `make`
prints each stage's time. In the CI run of 2026-12-21 at commit 0da7f3f on
2 cores the stages took 2 s (views), 6 s (extraction), 327 s
(characterisation), 91 s (block), 181 s (cross-checks), 102 s (signoff),
12 s (study) and 234 s (tests), 956 s in all. Characterisation is 16 decks,
10 of arcs, pins and leakage and 6 of checks, each 25 to 56 s in that run
(the keeper cell's checks at tt took 33 s). At 8836338, with a deck a run,
it had taken 1131 s of 29 minutes. The cross-checks now include the
reference-mode guard of every cell and corner and the six 1 ps reruns.
Signoff's chain bench, the whole footless tree of the routed block, ran 31 s
(tt) and 40 s (ss) side by side in the CI run at 8836338, from the times of
its deck and log files.

GDS is built, not committed. `make views` writes `build/gds/CELL.gds`
together with the LEF and the CDL, which are committed and held equal to the
rebuilt ones by signoff's rebuilt check.

Sign-off is the command `signoff`, which this project needs but does not
contain. It judges the drawn layouts, the views and the benches against
`signoff/kolm.toml` and the locked specification `signoff/kolm.limits.toml`.
Its verdict is the last line that `make` prints, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which also lists every part of the plan not built yet,
and `make` still exits 0. The lock check compares the limits file with the
locked copy of the specification in `../shared/lock`, beside the working
checkout. A clone without that folder beside it, such as CI's clean clone,
shows the lock as not applicable, while every other check still reads the
limits file.

## Commands

| command | what it does |
|---|---|
| `make` | builds every view from source (GDS, LEF and CDL), extracts the cells with `signoff extract`, characterises them into Liberty, places and routes the block (`make block`), runs the charge-sharing benches on copies with each fault applied and the charge-division cross-check (`make crosscheck`), runs `signoff run signoff/kolm.toml` whole, writes the study report (`make study`), and prints signoff's verdict last |
| `make test` | builds the GDS and the Liberty if needed and runs our own tests (`tests/all.tcl`), which include a small design routed through `flow/kolm.mk` and one synthesised with a Liberty that a planted writer wrote from the build's characterisation results |

`make lef` copies the rebuilt LEF over the committed one after a layout change,
`make cdl` the rebuilt CDL after a schematic change, and `make lib` the
rebuilt Liberty and Verilog models. `make reports` rebuilds the reports,
`reports/char_speed.md` among them, which takes every characterisation deck
again in the reference mode (`make char-reference`). `make char-bench` times
the characteriser against ecb0196's and is no test.
Layouts are saved from Magic with its DRC turned off (`drc off` before
`save`). Otherwise Magic can store the errors its DRC found as `error_p`
rectangles in the file, and no kit layout carries them. The views script
refuses a layout that holds them.
`make review` runs the short decks in `benches/review/` that test cases of the
design review, each in its own folder under `build/review/`, and prints their
figures. They gate nothing.

## Using the cells in another ORFS design

A design on the sky130hd platform takes the cells by including the
library's fragment in its ORFS `config.mk`, after `PLATFORM`. The design's
files can sit in a folder of its own, beside its `config.mk`:

```make
export DESIGN_NAME = my_design
export PLATFORM    = sky130hd
include /path/to/kolm/flow/kolm.mk

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))my_design.v
export SDC_FILE      = $(dir $(DESIGN_CONFIG))my_design.sdc
```

Run `make views` in the kolm checkout first, because the fragment needs the
built GDS and stops with the missing file's name otherwise. The design's
Verilog instantiates the cells by name, as `block/wide_and.v` does. The flow
then runs from the design's folder, with its results under `work/`:

```sh
make -C $FLOW_HOME DESIGN_CONFIG=$PWD/config.mk WORK_HOME=$PWD/work
```

`DESIGN_CONFIG` must be an absolute path, because ORFS runs from
`$FLOW_HOME`. A target such as `synth` or `floorplan` after the command
stops the flow at that step, as for any ORFS design.

| item | what the fragment sets |
|---|---|
| LEF and site | `ADDITIONAL_LEFS` gets `lef/kolm_site.lef` and each cell's LEF, `ADDITIONAL_SITES` gets `kolm_dbl` |
| GDS | `ADDITIONAL_GDS` gets `build/gds/CELL.gds` |
| Liberty | `ADDITIONAL_LIBS` gets the tt file, the platform's own corner. `KOLM_TT_LIB` and `KOLM_SS_LIB` name both corners for a design that sets `CORNERS` |
| don't-use | `DONT_USE_CELLS` gets our cells, after the design's own list. Every cell is also `dont_use` in both Liberty files, which still holds when the design sets its own list after the include |
| don't-touch | `PRE_FLOORPLAN_TCL` marks every kolm instance, so that no step resizes or replaces one |
| power grid | `PRE_PDN_TCL` takes the `kolm_dbl` rows out while pdngen draws the follow-pin rails, and `POST_PDN_TCL` puts them back as R0 and runs `check_power_grid` on every supply net |
| clock tree | `PRE_CTS_TCL` lifts the mark while CTS connects the domino CLK pins to its leaves, and `POST_CTS_TCL` sets it again |
| latch check | `POST_CTS_TCL` times every latch that captures a domino X at ss and stops the flow when one closes too late (see "Latches after a domino cell") |
| nets between our cells | `PRE_FLOORPLAN_TCL` also marks every net from a kolm X to a kolm A, B or C don't-touch for the whole flow, so that no repair puts a buffer into a tree |
| precharge clock nets | `PRE_FLOORPLAN_TCL` marks every pclk cell's CLKD and PCLK nets don't-touch, and `PRE_CTS_TCL` hands them to `set_cts_config -skip_nets` |

Nothing else is set, so the flow treats the design's own cells as it would
without the library. The timing repair after CTS still runs. It comes later
in the same step as the clock tree, so `flow/pre_cts.tcl` wraps the flow's
`repair_timing_helper` to put the mark back on our instances first, and the
repair sizes and buffers only the design's own cells. If a later ORFS drops
that procedure, the hook stops the flow with an error. The mark also comes
off while the PDN script connects the supplies, because `global_connect`
skips instances marked don't-touch (ODB-0383). Without the power grid hooks
a design routes and then fails `PSM-0069 Check connectivity failed on VSS`.

A design with its own script for one of these five hooks sets the variable
after the include and sources our script from its own. The fragment stops
if the variable is already set when it is read. Each of our hooks also
checks all five variables when it runs, so the first one to run stops a
flow in which a variable is empty or names a script without a `source` line
for ours:

```
kolm: PRE_CTS_TCL is set to /home/user/my_design/pre_cts.tcl, which does not source /path/to/kolm/flow/pre_cts.tcl; add "source /path/to/kolm/flow/pre_cts.tcl" to that script
```

Without that check such a flow failed at CTS with `ODB-0370 Attempt to
disconnect term CLK of dont_touch instance`, which names neither (a user's
trial at commit 5e151ae). ORFS
erases the hook variables of the other stages before each step, so the
fragment hands each variable's final value to the check as
`KOLM_HOOK_<variable>`. The check reads only the named script, so a script
that sources ours through another file of its own is refused too.

The core's bottom edge must stay on a VGND rail, as ORFS places it,
because the `kolm_dbl` rows start there and the detailed placer does not
check rails.

The domino cells set rules that the design must keep.

- An input of a footed domino cell (keeper or inner precharge) must not fall
  while CLK is high. Launch it from a flop on the falling edge, or from an
  earlier domino stage on the same clock.
- A footless cell's inputs must be low while its CLK is low. They come from
  an earlier domino stage, and its CLK from a `kolm__domino_pclk_1`. The
  stage before the footless level runs on the pclk cell's CLKD and the
  footless level on its PCLK. A second footless level runs on the PCLK of a
  second pclk cell clocked by the first one's PCLK, while the first footless
  level stays on the first PCLK.
- Every X net from the stage before a footless level must stay within the
  14 fF that the pclk cell is sized for. `scripts/block/check_loads.tcl`
  checks a routed design, and `scripts/block/chain_bench.tcl` writes the
  chain bench from it. The fragment keeps CTS and the repair off the CLKD
  and PCLK nets, and `scripts/block/check_cts.tcl` checks that nothing was
  put on them.
- Domino outputs are captured by latches that are open while the clock is
  high and close before the earliest X falls. The fragment checks this
  after CTS, as the next section describes.

The Liberty states the input rules as setup and hold arcs against CLK, and
OpenSTA times a domino cell as a register, with X launched by CLK. The
design's SDC must source the library's exceptions after it creates its
clocks:

```tcl
create_clock -name clk -period 5.0 [get_ports clk]
source $::env(KOLM_ROOT)/flow/kolm.sdc
```

`flow/kolm.sdc` moves the footless inputs' fall check (`setup_falling`) to
the same cycle, because OpenSTA pairs it with the next CLK fall otherwise.

### Latches after a domino cell

A domino X falls the precharge delay after its CLK falls, about 0.3 ns at
ss, so the latch that captures it must close within that time. The Liberty
gives CLK to X as edge arcs, so OpenSTA takes a domino CLK pin as a register
clock pin and CTS puts it on the register tree beside the latch gates. The
pclk cell's CLK pin is the only kolm pin that gets a macro tree of its own.
A latch gate can still land on another leaf or deeper in the tree than the
domino CLK pin, and the repair after CTS cannot mend the hold that this
costs, because the latch borrows time and its setup slack is zero. In the
fifth review's trial on a copy of the block (the design review, "Fifth
review", R5-1) it put 27 delay cells on the input ports and left the latch
slacks as they were.

So `POST_CTS_TCL` checks every latch whose D is reached from a domino X
through combinational cells. The gate's clock latency less the domino CLK
pin's latency must be below the precharge delay (CLK fall to X fall at the
X net's load) less the latch's hold time. The check runs OpenSTA at ss on
the netlist, constraints and placement parasitics of the CTS step, with
the kit's ss Liberty and ours, because clock buffers slow down more than
the precharge does from tt to ss. A footless cell's CLK latency is taken
through the pclk cell that drives it. The check prints a line for each
latch, here for `tests/cases/flow/user_and` in the test run of 2026-12-21
at commit 6dc8381:

```
post_cts: latch out$_DLATCH_P_/GATE at 0.484 ns, domino both/CLK at 0.478 ns after clk fall: precharge 0.299 ns, hold -0.057 ns, margin +0.350 ns (ss)
```

It stops the flow when a margin is zero or less, as it did in the same
run with that latch gate moved three `clkbuf_1` further from the clock:

```
kolm: a latch that captures a domino X closes too late at ss:
  out$_DLATCH_P_/GATE closes 0.454 ns after both/CLK falls, past its precharge delay of 0.299 ns less the latch's hold of -0.069 ns
```

The latch must close when its gate falls, as `sky130_fd_sc_hd__dlxtp_1`
does. The check stops on a domino-fed latch that closes on a rising gate,
and on a latch gate and domino CLK pin that share no clock edge. The
fragment names the kit's ss Liberty as `KOLM_KIT_SS_LIB`, under
`PDK_ROOT`. OpenSTA reads any other cell as a black box, so the check does
not see a domino X that reaches a latch through a macro.

A design whose latches sit on other leaves of the clock tree than its
domino CLK pins should time both corners in every step after synthesis, so
that the repair and the final report see ss too:

```make
export CORNERS      = tt ss
export TT_LIB_FILES = $(PLATFORM_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(KOLM_TT_LIB)
export SS_LIB_FILES = $(KOLM_KIT_SS_LIB) $(KOLM_SS_LIB)
```

With `CORNERS` set, the latch check reads the placement parasitics of the
corner whose list holds `KOLM_SS_LIB`.

### Test designs

`tests/cases/flow/user_and/` is a small design of this kind (six flops, two
static cells, a keeper cell and a latch), with the `source` line in its SDC
and the `CORNERS` lines above, and `make test` routes it through the
fragment. The test prints the latch's final hold slack at tt and ss, timed
by `scripts/block/latch_hold.tcl` on the routed netlist and its parasitics,
and moves the latch gate behind two and then three `clkbuf_1` on the CTS
database, where the check must pass and then stop. Beside it,
`tests/cases/flow/synth_and4/` sets its own don't-use list after the include
and must synthesise without any kolm cell that its Verilog does not name,
and `tests/cases/flow/own_hook/` has a `PRE_CTS_TCL` of its own that must
stop the flow at floorplan.

## Folders

| folder | contents |
|---|---|
| `cells/CELL/` | layout (`.mag`), schematic (`.spice`) and Verilog model (`.v`) |
| `lef/` | the site and each cell's generated LEF |
| `cdl/` | the cells' schematics in the kit's CDL form, generated by `scripts/magic/write_cdl.tcl` |
| `scripts/magic/` | the scripts that write the views: Magic's for GDS and LEF, and the CDL writer, and the pclk cell's layout writer |
| `scripts/bench/` | the deck runner, the figure reader and the charge-division and contention cross-checks |
| `scripts/char/` | the characteriser, its Liberty and Verilog writer, its cross-checks, the Liberty comparison, its report and the benchmark |
| `lib/` | the generated Liberty of each corner |
| `benches/` | ngspice decks that signoff runs, such as the charge-sharing bench |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `benches/review/` | short ngspice decks behind the design review's findings |
| `benches/constraints/` | the benches that run each domino cell's setup and hold from the Liberty again |
| `doc/` | the design review table |
| `tests/` | our own tests; inputs we wrote are in `tests/cases/` |
| `tests/faults/` | deliberate test bugs that signoff's faults check plants in a copy |
| `flow/` | the ORFS fragment `kolm.mk`, its hooks, the latch check after CTS and the SDC exceptions `kolm.sdc`, for the block and any other design |
| `block/` | the block wide_and: Verilog, constraints and its ORFS configuration |
| `scripts/block/` | the post-route tree, CTS and load checks, the chain bench writer, the OpenSTA report, the latch hold slacks and the latch check's cross-check |
| `scripts/study/` | the study report and its cross-checks |
| `reports/` | generated reports, each naming the run that made it |
