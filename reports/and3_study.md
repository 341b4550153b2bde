# AND3 study

Written by scripts/study/report.tcl from signoff's figures of the make run of 2026-12-24 at commit 03a1a23.
Every figure is at 50 ps input transition (20 % to 80 %) and 5 fF on X, on
the netlists that signoff extract writes, the kit's and3_1 included. A dash
marks a figure the cell does not have: the static cells have no clock, and
the footless cell has no evaluate from CLK, because its inputs rise after
CLK. A pin's capacitance is the charge it draws over one rising edge divided
by the supply, with the other inputs low and CLK low for a footed cell or
high for a footless one, as the Liberty takes it. The largest data pin names
which of A, B and C it is.

## tt

| cell | area (um2) | CLK pin (fF) | A pin (fF) | largest data pin (fF) | clock, idle (fJ/cycle) | clock, active (fJ/cycle) | evaluate (ps) | precharge (ps) | data rise (ps) | data fall (ps) | X rise (fJ) | X rise less CV2 (fJ) | X fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| keeper | 15.014 | 1.87 | 0.76 | 0.96 (B) | 6.5 | 71.0 | 200.8 | 210.1 | 179.4 | - | 30.6 | 14.4 | 29.8 |
| inner precharge | 20.019 | 2.99 | 0.74 | 0.76 (B) | 10.3 | 86.1 | 215.6 | 162.6 | 163.1 | - | 29.0 | 12.8 | 41.0 |
| footless | 15.014 | 0.94 | 0.76 | 1.15 (C) | 3.3 | 66.5 | - | 170.9 | 156.5 | - | 30.5 | 14.3 | 20.8 |
| static | 10.010 | - | 1.41 | 1.79 (C) | - | - | - | - | 137.5 | 175.4 | 24.7 | 8.5 | 12.9 |
| kit and3_1 | 6.256 | - | 1.16 | 1.43 (C) | - | - | - | - | 165.0 | 163.3 | 24.5 | 8.3 | 12.0 |

## ss

| cell | area (um2) | CLK pin (fF) | A pin (fF) | largest data pin (fF) | clock, idle (fJ/cycle) | clock, active (fJ/cycle) | evaluate (ps) | precharge (ps) | data rise (ps) | data fall (ps) | X rise (fJ) | X rise less CV2 (fJ) | X fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| keeper | 15.014 | 1.82 | 0.76 | 0.96 (B) | 5.0 | 56.4 | 329.4 | 317.5 | 290.8 | - | 24.4 | 11.6 | 23.3 |
| inner precharge | 20.019 | 2.90 | 0.73 | 0.74 (B) | 8.0 | 68.5 | 364.6 | 254.9 | 266.7 | - | 23.0 | 10.2 | 32.5 |
| footless | 15.014 | 0.92 | 0.77 | 1.12 (C) | 2.6 | 52.5 | - | 261.7 | 247.5 | - | 24.3 | 11.5 | 16.5 |
| static | 10.010 | - | 1.39 | 1.74 (C) | - | - | - | - | 219.2 | 280.2 | 19.8 | 7.0 | 10.3 |
| kit and3_1 | 6.256 | - | 1.15 | 1.39 (C) | - | - | - | - | 275.3 | 259.2 | 19.7 | 6.9 | 9.6 |

## Lowest dynamic node

Lowest dyn over the charge-sharing window, at the corner that gave it.

| cell | lowest dyn (V) | corner |
|---|---|---|
| keeper | 1.280 | ss |
| inner precharge | 1.600 | ss |
| footless | 1.485 | ss |

## Cross-checks

Idle clock energy against C V^2 from the measured CLK capacitance (within
1.5 times), each delay against the Liberty table at the same point (within
10 %), and A's capacitance with A rising in 122.5 ps, the Liberty's pin
transition, against the Liberty's rise_capacitance (within 10 %).
The kit's and3_1 is held to the Liberty that our characteriser writes for it
from the same extracted netlist, not to the kit's own tables.

| cell | corner | figure | bench | against | ratio |
|---|---|---|---|---|---|
| keeper | tt | idle clock energy | 6.50 fJ | C V^2 6.06 fJ | 1.07 |
| keeper | ss | idle clock energy | 5.03 fJ | C V^2 4.67 fJ | 1.08 |
| inner precharge | tt | idle clock energy | 10.34 fJ | C V^2 9.67 fJ | 1.07 |
| inner precharge | ss | idle clock energy | 8.02 fJ | C V^2 7.43 fJ | 1.08 |
| footless | tt | idle clock energy | 3.35 fJ | C V^2 3.03 fJ | 1.10 |
| footless | ss | idle clock energy | 2.58 fJ | C V^2 2.35 fJ | 1.10 |
| keeper | tt | data | 179.4 ps | table 178.4 ps | 1.005 |
| keeper | tt | evaluate | 200.8 ps | table 204.6 ps | 0.981 |
| keeper | tt | precharge | 210.1 ps | table 209.5 ps | 1.003 |
| keeper | ss | data | 290.8 ps | table 287.8 ps | 1.011 |
| keeper | ss | evaluate | 329.4 ps | table 338.4 ps | 0.973 |
| keeper | ss | precharge | 317.5 ps | table 316.7 ps | 1.003 |
| inner precharge | tt | data | 163.1 ps | table 161.7 ps | 1.009 |
| inner precharge | tt | evaluate | 215.6 ps | table 215.6 ps | 1.000 |
| inner precharge | tt | precharge | 162.6 ps | table 164.7 ps | 0.987 |
| inner precharge | ss | data | 266.7 ps | table 262.9 ps | 1.014 |
| inner precharge | ss | evaluate | 364.6 ps | table 365.0 ps | 0.999 |
| inner precharge | ss | precharge | 254.9 ps | table 260.9 ps | 0.977 |
| footless | tt | data | 156.5 ps | table 155.8 ps | 1.004 |
| footless | tt | precharge | 170.9 ps | table 170.7 ps | 1.001 |
| footless | ss | data | 247.5 ps | table 245.2 ps | 1.009 |
| footless | ss | precharge | 261.7 ps | table 261.4 ps | 1.001 |
| static | tt | data | 137.5 ps | table 137.0 ps | 1.004 |
| static | tt | data_fall | 175.4 ps | table 174.5 ps | 1.005 |
| static | ss | data | 219.2 ps | table 218.3 ps | 1.004 |
| static | ss | data_fall | 280.2 ps | table 278.8 ps | 1.005 |
| kit and3_1 | tt | data | 165.0 ps | table 164.3 ps | 1.004 |
| kit and3_1 | tt | data_fall | 163.3 ps | table 162.4 ps | 1.006 |
| kit and3_1 | ss | data | 275.3 ps | table 274.2 ps | 1.004 |
| kit and3_1 | ss | data_fall | 259.2 ps | table 258.3 ps | 1.003 |
| keeper | tt | A pin at 122.5 ps | 0.764 fF | rise_capacitance 0.751 fF | 1.018 |
| keeper | ss | A pin at 122.5 ps | 0.766 fF | rise_capacitance 0.745 fF | 1.028 |
| inner precharge | tt | A pin at 122.5 ps | 0.744 fF | rise_capacitance 0.744 fF | 1.000 |
| inner precharge | ss | A pin at 122.5 ps | 0.730 fF | rise_capacitance 0.730 fF | 1.000 |
| footless | tt | A pin at 122.5 ps | 0.765 fF | rise_capacitance 0.752 fF | 1.017 |
| footless | ss | A pin at 122.5 ps | 0.768 fF | rise_capacitance 0.747 fF | 1.027 |
| static | tt | A pin at 122.5 ps | 1.409 fF | rise_capacitance 1.397 fF | 1.009 |
| static | ss | A pin at 122.5 ps | 1.393 fF | rise_capacitance 1.373 fF | 1.015 |

## The lesson's gates

The lesson's two-input domino AND and its three-input charge-sharing case are
rebuilt as schematics from its sizes in benches/lesson_domino_cells.spice and
run at tt by benches/lesson_domino.sp with the lesson's timing. CLK rises at
1 ns, falls at 2 ns and rises at 3 ns, and a rises at 3.3 ns. Each edge takes
50 ps from 0 to 100 %, which puts the clock's half-supply points at 1.025 ns
and 2.025 ns, where the lesson's delays start. Delays run between half-supply
points. Levels are taken over the second evaluate (3 ns to 4 ns) and at 4 ns,
the lesson's last table row. The lesson states its sizes, supply and 5 fF
load but not its edge shape, device flavours or when c falls, so we take
nfet_01v8 and pfet_01v8 at L 0.15 um, 5 fF on every output, and c falling
at 2.5 ns, the middle of the precharge. These are comparisons, not pass marks.

| figure | ours | lesson | difference |
|---|---|---|---|
| AND2 evaluate, no keeper | 61.0 ps | 60.8 ps | +0.4 % |
| AND2 evaluate, keeper | 71.9 ps | 72.0 ps | -0.2 % |
| AND2 evaluate, keeper at L 0.15 um | 66.1 ps | - | - |
| AND2 evaluate, no keeper, the L 1 um keeper's gate on out | 69.9 ps | - | - |
| AND2 precharge, no keeper | 120.4 ps | 119.6 ps | +0.7 % |
| AND2 precharge, keeper | 123.6 ps | 123.5 ps | +0.1 % |
| AND3 lowest dyn, no keeper | 0.795 V | 0.795 V | +0.0 % |
| AND3 highest output, no keeper | 1.435 V | 1.442 V | -0.5 % |
| AND3 dyn at 4 ns, no keeper | 0.821 V | 0.822 V | -0.1 % |
| AND3 lowest dyn, keeper | 0.884 V | 0.893 V | -1.0 % |
| AND3 highest output, keeper | 0.159 V | 0.145 V | +9.9 % |
| AND3 dyn at 4 ns, keeper | 1.611 V | 1.619 V (its text: 1.581 V) | -0.5 % (+1.9 % from 1.581 V) |

Each figure again with one setting changed, in a copy of the gates in the same
run: every edge 83.3 ps (50 ps from 20 % to 80 %, our study's edges), c falling
0.2 ns into the precharge (our charge-sharing benches' timing), or every PMOS
pfet_01v8_hvt (the flavour of the kit's standard cells). The kit has no
pfet_01v8_lvt model at L 0.15 um. Below the table, each figure more than
2.0 % from the lesson's is traced to the setting whose other choice comes
closest to it.

| figure | lesson | our choices | 83.3 ps edges | c falling at 2.2 ns | pfet_01v8_hvt PMOS |
|---|---|---|---|---|---|
| AND2 evaluate, no keeper | 60.8 ps | 61.0 ps (+0.4 %) | 65.7 ps (+8.0 %) | - | 69.5 ps (+14.3 %) |
| AND2 evaluate, keeper | 72.0 ps | 71.9 ps (-0.2 %) | 76.5 ps (+6.2 %) | - | 82.7 ps (+14.8 %) |
| AND2 precharge, no keeper | 119.6 ps | 120.4 ps (+0.7 %) | 127.6 ps (+6.7 %) | - | 150.9 ps (+26.2 %) |
| AND2 precharge, keeper | 123.5 ps | 123.6 ps (+0.1 %) | 130.9 ps (+6.0 %) | - | 154.5 ps (+25.1 %) |
| AND3 lowest dyn, no keeper | 0.795 V | 0.795 V (+0.0 %) | 0.789 V (-0.8 %) | 0.807 V (+1.5 %) | 0.756 V (-4.9 %) |
| AND3 highest output, no keeper | 1.442 V | 1.435 V (-0.5 %) | 1.492 V (+3.5 %) | 1.330 V (-7.8 %) | 0.934 V (-35.2 %) |
| AND3 dyn at 4 ns, no keeper | 0.822 V | 0.821 V (-0.1 %) | 0.816 V (-0.8 %) | 0.831 V (+1.0 %) | 0.787 V (-4.3 %) |
| AND3 lowest dyn, keeper | 0.893 V | 0.884 V (-1.0 %) | 0.903 V (+1.1 %) | 0.895 V (+0.2 %) | 0.823 V (-7.8 %) |
| AND3 highest output, keeper | 0.145 V | 0.159 V (+9.9 %) | 0.134 V (-7.6 %) | 0.139 V (-4.3 %) | 0.040 V (-72.2 %) |
| AND3 dyn at 4 ns, keeper | 1.619 V | 1.611 V (-0.5 %) | 1.606 V (-0.8 %) | 1.623 V (+0.2 %) | 1.565 V (-3.3 %) |

- AND3 highest output, keeper differs by +9.9 %. It comes closest with c falling at 2.2 ns, at 0.139 V (-4.3 %), so the lesson's figure lies between our two choices of that setting.

## Misses

- spec: charge_sharing_footless_emptied: 0.2189737 V (at least -0.7, at most 0.1) at tt; 2 values from 0.11846 to 0.21897, 2 outside
