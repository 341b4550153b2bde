# wide_and: timing of the routed block

Written by scripts/block/sta_report.tcl from the OpenSTA runs of
scripts/block/sta_corner.tcl in the make run of 2026-12-21 at commit c85735f. The routed netlist and
its tt parasitics are timed with the kit's Liberty and ours at a 5 ns
clock, one corner to an OpenSTA process. Times and slacks are in ns.

## Latch paths

| corner | tree | latest arrival at the latch | setup slack | borrowed | earliest arrival | hold slack |
|---|---|---|---|---|---|---|
| tt | static | 3.83 | 1.51 | 0.00 | 3.65 | 0.85 |
| tt | keeper | 0.93 | 0.00 | 0.60 | 3.02 | 0.22 |
| tt | inner precharge | 0.92 | 0.00 | 0.59 | 2.97 | 0.17 |
| tt | footless | 0.83 | 0.00 | 0.50 | 3.65 | 1.01 |
| ss | static | 4.85 | 0.75 | 0.00 | 4.55 | 1.52 |
| ss | keeper | 1.61 | 0.00 | 1.01 | 3.39 | 0.36 |
| ss | inner precharge | 1.61 | 0.00 | 1.02 | 3.32 | 0.29 |
| ss | footless | 1.42 | 0.00 | 0.83 | 4.56 | 1.89 |

Arrivals are in ns after clk rises. A latch open while clk is high lends
the late paths time, so their setup slack is zero with the time borrowed
beside it.

## Trees

| corner | tree | kolm cells | area (um2) | reference edge | edge to latch D | footed setup slack | footless setup slack | footless hold slack |
|---|---|---|---|---|---|---|---|---|
| tt | static | 13 | 130.12 | clk fall | 1.33 | none | none | none |
| tt | keeper | 13 | 195.19 | clk rise | 0.93 | +2.235 | none | none |
| tt | inner precharge | 13 | 260.25 | clk rise | 0.92 | +2.253 | none | none |
| tt | footless | 17 | 255.24 | clk rise | 0.83 | +2.235 | +0.327 | -0.620 |
| ss | static | 13 | 130.12 | clk fall | 2.35 | none | none | none |
| ss | keeper | 13 | 195.19 | clk rise | 1.61 | +1.986 | none | none |
| ss | inner precharge | 13 | 260.25 | clk rise | 1.61 | +2.015 | none | none |
| ss | footless | 17 | 255.24 | clk rise | 1.42 | +1.987 | +0.526 | -1.046 |

The cells and area are every kolm instance of the tree, each with its
cell's Liberty area. The footless tree counts its four replica keeper
cells.

The edge to latch D is the latest arrival at the tree's latch input on a
path launched by the reference edge of clk, less the time of that edge,
with the clock tree's delay to the launching cells included. The static
tree starts at the clk fall that launches the flops, and the domino trees
at the clk rise that starts the evaluate.

The slack columns are the worst of the constraint arcs on the inputs of
the tree's domino cells. Footed setup is the setup_rising check on a
keeper or inner precharge cell (an input falls before CLK rises).
Footless setup is the setup_falling check on a footless cell (an input
falls before its own CLK falls, in the same cycle through flow/kolm.sdc),
and footless hold is its hold_rising check (an input rises only after
its CLK rises). The replicas' inputs are tied high and have no check.
A tree without such an input shows none.

Negative slack: hold_rising on the footless inputs of the footless tree at tt (-0.620 ns), hold_rising on the footless inputs of the footless tree at ss (-1.046 ns).
