# wide_and: timing of the routed block

Written by scripts/block/sta_report.tcl from the OpenSTA runs of
scripts/block/sta_corner.tcl in the make run of 2026-12-24 at commit 03a1a23. The routed netlist and
its tt parasitics are timed with the kit's Liberty and ours at a 5 ns
clock, one corner to an OpenSTA process. Times and slacks are in ns.

## Latch paths

| corner | tree | latest arrival at the latch | setup slack | borrowed | earliest arrival | hold slack |
|---|---|---|---|---|---|---|
| tt | static | 3.93 | 1.51 | 0.00 | 3.79 | 0.87 |
| tt | keeper | 1.02 | 0.00 | 0.58 | 3.13 | 0.22 |
| tt | inner precharge | 1.07 | 0.00 | 0.63 | 3.09 | 0.17 |
| tt | footless | 0.96 | 0.00 | 0.52 | 3.77 | 1.01 |
| ss | static | 5.03 | 0.75 | 0.00 | 4.80 | 1.56 |
| ss | keeper | 1.76 | 0.00 | 0.98 | 3.59 | 0.36 |
| ss | inner precharge | 1.87 | 0.00 | 1.08 | 3.54 | 0.30 |
| ss | footless | 1.60 | 0.00 | 0.81 | 4.78 | 1.89 |

Arrivals are in ns after clk rises. A latch open while clk is high lends
the late paths time, so their setup slack is zero with the time borrowed
beside it.

## Trees

| corner | tree | kolm cells | area (um2) | reference edge | edge to latch D | footed setup slack | footless setup slack | footless hold slack |
|---|---|---|---|---|---|---|---|---|
| tt | static | 13 | 130.12 | clk fall | 1.43 | none | none | none |
| tt | keeper | 13 | 195.19 | clk rise | 1.02 | +2.225 | none | none |
| tt | inner precharge | 13 | 260.25 | clk rise | 1.07 | +2.242 | none | none |
| tt | footless | 15 | 285.27 | clk rise | 0.96 | +2.245 | +0.408 | +0.414 |
| ss | static | 13 | 130.12 | clk fall | 2.53 | none | none | none |
| ss | keeper | 13 | 195.19 | clk rise | 1.76 | +1.970 | none | none |
| ss | inner precharge | 13 | 260.25 | clk rise | 1.87 | +1.998 | none | none |
| ss | footless | 15 | 285.27 | clk rise | 1.60 | +1.948 | +0.661 | +0.737 |

The cells and area are every kolm instance of the tree, each with its
cell's Liberty area. The footless tree counts its two precharge clock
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
its CLK rises). A tree without such an input shows none.

No slack is negative.
