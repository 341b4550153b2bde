# AND3 study

The study compares the four central cells with the kit's
`sky130_fd_sc_hd__and3_1` at one point, 50 ps input transition and 5 fF on
X, at tt and ss, on the netlists that `signoff extract` writes (the kit cell
as Magic extracts it from the kit's layout). Signoff runs the benches
`benches/study_*.sp` as stretch rows, and `scripts/study/report.tcl` writes
`reports/and3_study.md` from its figures. `make study` writes the report,
and the [README](../README.md) quotes its main table.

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
charge-sharing bench and the misses of the run.

On the way the report holds each domino cell's idle clock energy to C V^2
from its CLK capacitance (within 1.5 times), every delay to the Liberty
table at the same point (within 10 %), and A's capacitance with a 122.5 ps
edge to the Liberty's `rise_capacitance` (within 10 %). It stops if any of
them fails.

## The lesson's gates

The report also sets the gates of the lesson "Dynamic Logic and Domino"
beside its figures. The two-input domino AND and the three-input
charge-sharing case are rebuilt from the lesson's sizes
(`benches/lesson_domino_cells.spice`) and run at tt by
`benches/lesson_domino.sp` with the lesson's timing. CLK edges are at 1, 2
and 3 ns, each 50 ps from 0 to 100 %, a rises at 3.3 ns, and levels are read
over the second evaluate and at 4 ns, the last row of the lesson's table.

The lesson leaves the edge shape, the device flavours and the time c falls
open. The same run repeats each figure with one of them changed (83.3 ps
edges, c falling 0.2 ns into the precharge, every PMOS `pfet_01v8_hvt`), and
each figure more than 2 % from the lesson's is traced to the setting whose
other choice comes closest.

The footless gate of the same lesson is compared with ours in
[Cells](cells.md), under "Inputs high during precharge".
