# AND3 study

Written by scripts/study/report.tcl from signoff's figures of the make run of 2026-12-20 at commit 2f8c924.
Every figure is at 50 ps input transition (20 % to 80 %) and 5 fF on X, on
the netlists that signoff extract writes, the kit's and3_1 included. A dash
marks a figure the cell does not have: the static cells have no clock, and
the footless cell has no evaluate from CLK, because its inputs rise after
CLK.

## tt

| cell | area (um2) | CLK pin (fF) | clock, idle (fJ/cycle) | clock, active (fJ/cycle) | evaluate (ps) | precharge (ps) | data rise (ps) | data fall (ps) | X rise (fJ) | X rise less CV2 (fJ) | X fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| keeper | 15.014 | 1.9 | 6.5 | 71.0 | 200.8 | 210.1 | 179.4 | - | 30.6 | 14.4 | 29.8 |
| inner precharge | 20.019 | 3.0 | 10.3 | 86.0 | 215.5 | 162.6 | 163.1 | - | 29.0 | 12.8 | 41.0 |
| footless | 15.014 | 0.9 | 3.3 | 66.5 | - | 170.9 | 156.5 | - | 30.5 | 14.3 | 20.8 |
| static | 10.010 | - | - | - | - | - | 137.5 | 175.4 | 24.7 | 8.5 | 12.9 |
| kit and3_1 | 6.256 | - | - | - | - | - | 165.0 | 163.3 | 24.5 | 8.3 | 12.0 |

## ss

| cell | area (um2) | CLK pin (fF) | clock, idle (fJ/cycle) | clock, active (fJ/cycle) | evaluate (ps) | precharge (ps) | data rise (ps) | data fall (ps) | X rise (fJ) | X rise less CV2 (fJ) | X fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| keeper | 15.014 | 1.8 | 5.0 | 56.4 | 329.4 | 317.5 | 290.8 | - | 24.4 | 11.6 | 23.3 |
| inner precharge | 20.019 | 2.9 | 8.0 | 68.4 | 364.5 | 254.8 | 266.6 | - | 23.0 | 10.2 | 32.5 |
| footless | 15.014 | 0.9 | 2.6 | 52.5 | - | 261.7 | 247.5 | - | 24.3 | 11.5 | 16.5 |
| static | 10.010 | - | - | - | - | - | 219.2 | 280.2 | 19.8 | 7.0 | 10.3 |
| kit and3_1 | 6.256 | - | - | - | - | - | 275.3 | 259.2 | 19.7 | 6.9 | 9.6 |

## Lowest dynamic node

Lowest dyn over the charge-sharing window, at the corner that gave it.

| cell | lowest dyn (V) | corner |
|---|---|---|
| keeper | 1.280 | ss |
| inner precharge | 1.600 | ss |
| footless | 1.485 | ss |

## Cross-checks

Idle clock energy against C V^2 from the measured CLK capacitance (within
1.5 times), and each delay against the Liberty table at the same point
(within 10 %).

| cell | corner | figure | bench | against | ratio |
|---|---|---|---|---|---|
| keeper | tt | idle clock energy | 6.50 fJ | C V^2 6.06 fJ | 1.07 |
| keeper | ss | idle clock energy | 5.03 fJ | C V^2 4.67 fJ | 1.08 |
| inner precharge | tt | idle clock energy | 10.34 fJ | C V^2 9.67 fJ | 1.07 |
| inner precharge | ss | idle clock energy | 8.02 fJ | C V^2 7.43 fJ | 1.08 |
| footless | tt | idle clock energy | 3.35 fJ | C V^2 3.03 fJ | 1.10 |
| footless | ss | idle clock energy | 2.58 fJ | C V^2 2.35 fJ | 1.10 |
| keeper | tt | data | 179.4 ps | table 178.4 ps | 1.005 |
| keeper | tt | evaluate | 200.8 ps | table 204.7 ps | 0.981 |
| keeper | tt | precharge | 210.1 ps | table 209.5 ps | 1.003 |
| keeper | ss | data | 290.8 ps | table 287.8 ps | 1.011 |
| keeper | ss | evaluate | 329.4 ps | table 338.5 ps | 0.973 |
| keeper | ss | precharge | 317.5 ps | table 316.7 ps | 1.003 |
| inner precharge | tt | data | 163.1 ps | table 161.6 ps | 1.009 |
| inner precharge | tt | evaluate | 215.5 ps | table 215.7 ps | 0.999 |
| inner precharge | tt | precharge | 162.6 ps | table 164.7 ps | 0.987 |
| inner precharge | ss | data | 266.6 ps | table 262.8 ps | 1.014 |
| inner precharge | ss | evaluate | 364.5 ps | table 365.0 ps | 0.999 |
| inner precharge | ss | precharge | 254.8 ps | table 260.9 ps | 0.976 |
| footless | tt | data | 156.5 ps | table 155.8 ps | 1.005 |
| footless | tt | precharge | 170.9 ps | table 170.8 ps | 1.001 |
| footless | ss | data | 247.5 ps | table 245.2 ps | 1.009 |
| footless | ss | precharge | 261.7 ps | table 261.4 ps | 1.001 |
| static | tt | data | 137.5 ps | table 137.0 ps | 1.004 |
| static | tt | data_fall | 175.4 ps | table 174.5 ps | 1.005 |
| static | ss | data | 219.2 ps | table 218.3 ps | 1.004 |
| static | ss | data_fall | 280.2 ps | table 278.8 ps | 1.005 |

## The lesson's gates

The lesson's two-input domino AND and its three-input charge-sharing case,
rebuilt as schematics from its sizes in benches/lesson_domino_cells.spice and
run at tt by benches/lesson_domino.sp. Devices are nfet_01v8 and pfet_01v8 at
L 0.15 um, edges 50 ps from 20 % to 80 %, 5 fF on each output, and the
charge-sharing stimulus is our own benches'; the lesson states none of these.
These are comparisons, not pass marks.

| figure | ours | lesson | difference |
|---|---|---|---|
| AND2 evaluate, no keeper | 65.7 ps | 60.8 ps | +8.1 % |
| AND2 evaluate, keeper | 76.5 ps | 72.0 ps | +6.2 % |
| AND2 evaluate, keeper at L 0.15 um | 71.1 ps | - | - |
| AND2 precharge, no keeper | 127.6 ps | 119.6 ps | +6.7 % |
| AND2 precharge, keeper | 130.9 ps | 123.5 ps | +6.0 % |
| AND3 lowest dyn, no keeper | 0.800 V | 0.795 V | +0.6 % |
| AND3 highest output, no keeper | 1.410 V | 1.442 V | -2.2 % |
| AND3 dyn at the end, no keeper | 0.825 V | 0.822 V | +0.4 % |
| AND3 lowest dyn, keeper | 0.914 V | 0.893 V | +2.4 % |
| AND3 highest output, keeper | 0.117 V | 0.145 V | -19.3 % |
| AND3 dyn at the end, keeper | 1.800 V | 1.581 V | +13.9 % |

## Misses

- spec: charge_sharing_footless_emptied: 0.2189737 V (at least -0.7, at most 0.1) at tt; 2 values from 0.11846 to 0.21897, 2 outside
- spec: stretch row footless_chain_rise_margin, missed: -466.664 ps (at least 0) at ss; 2 values from -466.66 to -284.88, 2 outside
- spec: stretch row footless_chain_contention, missed: 17.83075 fC (at most 0) at tt; 2 values from 15.656 to 17.831, 2 outside
