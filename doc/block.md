# Block

`block/wide_and.v` is a real block that uses every central cell. 27 flops
launch on the falling clock edge, during precharge, and four 27-input AND
trees of 13 cells each (static, keeper, inner precharge, and footless with
keeper cells at level 1) feed four latches that are open while clk is high.
The footless tree's level 1 runs on the CLKD of a precharge clock cell
(`footless_and.pclk2`) and level 2 on its PCLK, and level 3 on the PCLK of a
second one (`footless_and.pclk3`) whose CLK is the first one's PCLK.

## Flow

`make block` runs OpenROAD-flow-scripts on sky130hd with `block/config.mk`,
which takes the cells through the library's ORFS fragment `flow/kolm.mk`
(see "Using the cells in an ORFS design" in the [README](../README.md)) and adds only the
block's own Verilog, constraints and core utilisation. `make reports` copies
the timing report to `reports/wide_and_sta.md`, and the study report to
`reports/and3_study.md`.

The pclk cells' arcs are combinational, so OpenSTA carries clk through them
to every footless CLK pin and to level 1, and the block needs no generated
clock. `block/wide_and.sdc` creates clk and sources `flow/kolm.sdc`. The
fragment marks the CLKD and PCLK nets don't-touch for the whole flow and
hands them to CTS with `set_cts_config -skip_nets`, so that no buffer goes
between a pclk cell and the CLK pins it clocks. A buffer there would delay
level 1 against the replica, or a footless CLK against PCLK.

## Checks after routing

After routing, these scripts judge the block, and `make block` fails on any
of them:

| script | fails when |
|---|---|
| `scripts/block/check_trees.tcl` | a tree lacks one of its 13 cells, a kolm instance belongs to no tree, or an A, B or C of a kolm cell is driven by anything but a launch flop's Q, a kolm X or a tie cell |
| `scripts/block/check_cts.tcl` | a CTS-0041 warning ("has 1 sinks. Skipping") in the CTS log names a net that a domino cell's X drives, the log has no CTS-0008 line or a line it cannot read, a footless CLK pin is driven by anything but a pclk cell's PCLK, or a CLKD or PCLK net reaches anything but kolm CLK pins |
| `scripts/block/check_loads.tcl` | an earlier-stage X net of the footless tree (wire from the SPEF and every pin on it) is heavier than the 14 fF that the pclk cell's replica stands for (`KOLM_PCLK_LOAD_FF` in `flow/kolm_cells.mk`) |
| `scripts/block/chain_bench.tcl` | the footless chain bench cannot be written from the routed netlist, SPEF and SDC, for example a net without parasitics or a pin without a Liberty capacitance |
| `scripts/block/sta_corner.tcl` | a figure of the report is missing, for example a domino input without its check |

## Latch check in the block

The fragment's latch check (see "Latches after a domino cell" in the README)
runs in the block's CTS step, so a latch that closes too late at ss stops
`make block` before routing. In the make run of 2026-12-21 at commit 84b0029
it printed these figures, all at ss and in ns after clk falls:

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

We added the check because the flow cannot mend a late latch by itself. The
Liberty gives CLK to X as edge arcs, so OpenSTA takes a domino CLK pin as a
register clock pin and CTS puts it on the register tree beside the latch
gates. The pclk cell's CLK pin is the only kolm pin that gets a macro tree of
its own. A latch gate can still land on another leaf or deeper in the tree
than the domino CLK pin, and the repair after CTS cannot mend the hold that
this costs, because the latch borrows time and its setup slack is zero. In
the fifth review's trial on a copy of the block (the design review, "Fifth
review", R5-1) the repair put 27 delay cells on the input ports and left the
latch slacks as they were.

## Timing report

`sta_corner.tcl` runs OpenSTA once for each corner, and
`scripts/block/sta_report.tcl` writes the report from the two results. For
each tree it gives the area of its kolm cells, the delay from its reference
clock edge to its latch input, and the worst setup and hold slack of its
domino inputs against CLK.

## Chain bench

The chain bench is rebuilt in every run as `build/block/footless_chain.sp`,
and signoff's rebuilt check holds the committed `benches/footless_chain.sp`
equal to it, so the bench that signoff simulates is the block just routed.
`make reports` copies it. Its figures are in [Cells](cells.md). Signoff's
chain bench, the whole footless tree of the routed block, ran 31 s (tt) and
40 s (ss) side by side in the CI run at 8836338, from the times of its deck
and log files.

## Results

In the CI run of 2026-12-21 at commit 8836338 the design area was 2252 um2
(48 % of the core) and the block stage took 124 s on 2 cores. CTS built a
register tree of 57 sinks on clk (the flops, the latch gates and the keeper
and inner precharge trees' CLK pins) and a macro tree for the one pclk CLK
pin on clk, skipped the CLKD net as asked, and warned CTS-0041 on no net.
The CLKD and PCLK nets reach the 14 CLK pins of the footless tree and
nothing else. The 12 earlier-stage X nets carry 1.45 to 2.91 fF.

In the same run the footless inputs' hold_rising check passed (+0.423 ns at
tt, +0.764 ns at ss), where the two-replica clock failed it by 0.620 and
1.046 ns. Hold at the latches was met at both corners (+0.17 ns at worst,
the inner precharge tree at tt), no slack was negative, and signoff's routed
check passed on this block.

The committed timing report was written again by the make run of 2026-12-24
at commit 03a1a23, after the inner precharge cell's layout changed and the
block was routed again, and names that run. Its footless hold slacks are
+0.414 ns at tt and +0.737 ns at ss, and its worst latch hold is the same.

## The ORFS fragment

A design takes the cells through `flow/kolm.mk`, as "Using the cells in an
ORFS design" in the README shows. The fragment sets these items:

| item | what the fragment sets |
|---|---|
| LEF and site | `ADDITIONAL_LEFS` gets `lef/kolm_site.lef` and each cell's LEF, `ADDITIONAL_SITES` gets `kolm_dbl` |
| GDS | `ADDITIONAL_GDS` gets `build/gds/CELL.gds` |
| Liberty | `ADDITIONAL_LIBS` gets the tt file, the platform's own corner. `KOLM_TT_LIB` and `KOLM_SS_LIB` name both corners for a design that sets `CORNERS` |
| don't-use | `DONT_USE_CELLS` gets our cells, after the design's own list. Every cell is also `dont_use` in both Liberty files, which still holds when the design sets its own list after the include |
| don't-touch | `PRE_FLOORPLAN_TCL` marks every kolm instance, so that no step resizes or replaces one |
| power grid | `PRE_PDN_TCL` takes the `kolm_dbl` rows out while pdngen draws the follow-pin rails, and `POST_PDN_TCL` puts them back as R0 and runs `check_power_grid` on every supply net |
| clock tree | `PRE_CTS_TCL` lifts the mark while CTS connects the domino CLK pins to its leaves, and `POST_CTS_TCL` sets it again |
| latch check | `POST_CTS_TCL` times every latch that captures a domino X at ss and stops the flow when one closes too late (see "Latches after a domino cell" in the README) |
| nets between our cells | `PRE_FLOORPLAN_TCL` also marks every net from a kolm X to a kolm A, B or C don't-touch for the whole flow, so that no repair puts a buffer into a tree |
| precharge clock nets | `PRE_FLOORPLAN_TCL` marks every pclk cell's CLKD and PCLK nets don't-touch, and `PRE_CTS_TCL` hands them to `set_cts_config -skip_nets` |

Nothing else is set, so the flow treats the design's own cells as it would
without the library. The timing repair after CTS still runs. It comes later
in the same step as the clock tree, so `flow/pre_cts.tcl` wraps the flow's
`repair_timing_helper` to put the mark back on our instances first, and the
repair sizes and buffers only the design's own cells. If a later ORFS drops
that procedure, the hook stops the flow with an error.

The mark also comes off while the PDN script connects the supplies, because
`global_connect` skips instances marked don't-touch (ODB-0383). Without the
power grid hooks a design routes and then fails with
`PSM-0069 Check connectivity failed on VSS`.

Each of our hooks checks all five hook variables when it runs. Without that
check, a flow with a hook of its own that left ours out failed at CTS with
`ODB-0370 Attempt to disconnect term CLK of dont_touch instance`, which names
neither (a trial at commit 5e151ae). ORFS erases the hook variables of the
other stages before each step, so the fragment hands each variable's final
value to the check as `KOLM_HOOK_<variable>`. The check reads only the named
script, so a script that sources ours through another file of its own is
refused too.

The latch check runs OpenSTA at ss on the netlist, constraints and placement
parasitics of the CTS step, with the kit's ss Liberty and ours, because
clock buffers slow down more than the precharge does from tt to ss. A
footless cell's CLK latency is taken through the pclk cell that drives it.
OpenSTA reads any other cell as a black box, so the check does not see a
domino X that reaches a latch through a macro.

## Test designs

`make test` routes `tests/cases/flow/user_and/` through the fragment. The
test prints the latch's final hold slack at tt and ss, timed by
`scripts/block/latch_hold.tcl` on the routed netlist and its parasitics. It
then moves the latch gate behind two and then three `clkbuf_1` on the CTS
database, where the check must pass and then stop.
