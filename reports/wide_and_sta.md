# wide_and: timing of the routed block

Written by scripts/block/sta_report.tcl with OpenSTA from the make run of 2026-12-20 at commit 2f8c924.
The routed netlist and its tt parasitics are timed with the kit's
Liberty and ours at each corner, at a 5 ns clock. Slacks are in ns.

| corner | tree | latest arrival at the latch | setup slack | borrowed | earliest arrival | hold slack |
|---|---|---|---|---|---|---|
| tt | static | 3.90 | 1.48 | 0.00 | 3.75 | 0.87 |
| tt | keeper | 1.31 | 0.00 | 0.93 | 3.48 | 0.61 |
| tt | inner precharge | 1.34 | 0.00 | 0.95 | 3.44 | 0.55 |
| tt | footless | 1.25 | 0.00 | 0.87 | 3.73 | 1.01 |
| ss | static | 4.99 | 0.70 | 0.00 | 4.73 | 1.56 |
| ss | keeper | 2.31 | 0.00 | 1.62 | 4.22 | 1.06 |
| ss | inner precharge | 2.37 | 0.00 | 1.68 | 4.16 | 0.99 |
| ss | footless | 2.19 | 0.00 | 1.50 | 4.72 | 1.90 |

Arrivals are in ns after clk rises. A latch open while clk is high lends
the late paths time, so their setup slack is zero with the time borrowed
beside it.

