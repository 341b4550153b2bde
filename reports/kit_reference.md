# The kit's AND3 cells through our characteriser

Written by scripts/char/kit_reference.tcl from the figures of signoff's reference check in the make kit-reference of 2026-12-21 at commit 333c168, on a copy of signoff/kit_and3.toml with the ss Liberty added. Each error is our table entry less the kit's, in % of the kit's, over the kit's own grid of each cell at each corner, on the netlists that `signoff extract` wrote from the kit's layouts (parasitics "c"). A median is of the absolute errors, and signoff bounds the pooled median of a corner at 10 %.

| corner | cell | delay median (%) | slew median (%) | median (%) |
|---|---|---|---|---|
| tt | sky130_fd_sc_hd__and3_1 | 4.80 | 6.05 | 5.42 |
| tt | sky130_fd_sc_hd__and3_2 | 4.35 | 7.80 | 5.03 |
| tt | sky130_fd_sc_hd__and3_4 | 3.09 | 5.13 | 4.75 |
| tt | pooled, signoff's figure | | | 5.00 |
| ss | sky130_fd_sc_hd__and3_1 | 9.28 | 5.46 | 8.69 |
| ss | sky130_fd_sc_hd__and3_2 | 10.97 | 8.10 | 10.44 (past 10 %) |
| ss | sky130_fd_sc_hd__and3_4 | 17.76 | 16.45 | 17.26 (past 10 %) |
| ss | pooled, signoff's figure | | | 13.27 (past 10 %) |

## The 10 largest errors

Index is the kit's index_1 (input transition) and index_2 (load) place, from 0.

| corner | cell | arc | table | index | ours (ps) | kit (ps) | error (%) |
|---|---|---|---|---|---|---|---|
| ss | sky130_fd_sc_hd__and3_4 | A-X | cell_rise | 6 0 | 987.9 | 1414.8 | -30.2 |
| ss | sky130_fd_sc_hd__and3_4 | A-X | cell_rise | 6 1 | 1006.8 | 1438.3 | -30.0 |
| ss | sky130_fd_sc_hd__and3_4 | A-X | cell_rise | 6 2 | 1059.8 | 1501.2 | -29.4 |
| ss | sky130_fd_sc_hd__and3_4 | A-X | cell_rise | 6 3 | 1174.1 | 1635.0 | -28.2 |
| ss | sky130_fd_sc_hd__and3_4 | C-X | cell_rise | 6 0 | 911.2 | 1263.4 | -27.9 |
| ss | sky130_fd_sc_hd__and3_4 | C-X | cell_rise | 6 1 | 927.8 | 1283.6 | -27.7 |
| ss | sky130_fd_sc_hd__and3_4 | C-X | cell_rise | 6 2 | 974.0 | 1337.6 | -27.2 |
| ss | sky130_fd_sc_hd__and3_4 | A-X | cell_rise | 6 4 | 1391.0 | 1891.7 | -26.5 |
| ss | sky130_fd_sc_hd__and3_4 | B-X | cell_rise | 6 0 | 1000.8 | 1358.0 | -26.3 |
| ss | sky130_fd_sc_hd__and3_4 | B-X | cell_rise | 6 1 | 1018.6 | 1379.8 | -26.2 |

## Trace of the largest error

The largest error was run again by benches/kit_trace.sp with one setting changed at a time: the driver's waveform (our straight ramp, or an RC edge of the same 20 % to 80 % time, 5004 ps) and the extraction (the netlist that `signoff extract` wrote, or the kit's schematic netlist).

| run | delay (ps) | against the kit (%) |
|---|---|---|
| our table | 987.9 | -30.2 |
| kit table | 1414.8 | |
| extracted, ramp (our settings) | 987.8 | -30.2 |
| extracted, RC edge | 983.0 | -30.5 |
| schematic, ramp | 772.8 | -45.4 |
| schematic, RC edge | 770.0 | -45.6 |
