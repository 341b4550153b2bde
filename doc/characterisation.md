# Characterisation

`scripts/char/characterise.tcl` characterises the four central cells and the
precharge clock cell at tt (1.80 V, 25 C) and ss (1.60 V, 100 C) on the
netlists that `signoff extract` writes, and `make` writes
`lib/kolm__tt_025C_1v80.lib` and `lib/kolm__ss_100C_1v60.lib` from the
results.

## Decks

Each cell and corner has two ngspice decks. One holds its leakage, its pins
and every delay arc, and the other its setup and hold checks (domino cells
only). Loading the kit's models takes about 5 s (5.3 s for the tt section
alone in an ngspice run of 2026-12-21), so a deck runs many runs in one
process. Every input is one PWL source of two edges that the deck alters in
place for each run and grid point. The deck never calls `reset`, which would
throw the alters away and costs 50 ms a point (53 ms over 49 resets of the
keeper cell's deck, the same day).

Every point's line echoes the slew and load it was run at, and the script
checks them against the grid. A failed measure, an ngspice error, a missing
point or a supply charge that has not settled stops the deck. Each deck runs
in `build/char/CORNER/CELL/DECK/` with one ngspice thread and writes a result
for each of its runs to `build/char/CORNER/CELL/RUN/result.tcl`. Make spreads
the 16 decks over the cores.

| item | value |
|---|---|
| input transition | 0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5 ns (the kit's) |
| output load | 0.5, 1.21, 2.92, 7.07, 17.1, 41.4, 100 fF |
| thresholds | delay 50 %, transition 20 % to 80 % |
| driver | straight ramp over transition / 0.6 |
| time step | 5 ps at most, gear integration, charge tolerance 1e-17 C |
| energy | supply energy over the settled window, less the final state's leakage and, on a rising X, the load's C V^2 |
| pin capacitance | charge from the driver over the same window and the swing, mean of rise and fall at 0.122 ns |
| leakage | operating point of every state the cell allows |

## Energy

The energy of an arc or a pin edge is vdd times the supply charge from the
measured edge until that charge has settled, less the final state's leakage
power over the same window. The leakage comes from the operating point of
that state in the same deck, never from the supply current at the end of the
window. In the keeper cell's CLK fall the inner nodes still charge through
the stack 7 ns after the edge (20.8 nA against 16.5 pA of leakage at tt), so
that current is part of the arc.

The charge has settled once the supply current, less the leakage current,
has stayed below 0.1 % of the charge drawn so far per nanosecond (or 2 nA,
where that is more) for 0.5 ns. The window ends where the current last fell
below that bound. The Liberty's header states the same definition.

Every deck sets ngspice's charge tolerance (`chgtol`) to 1e-17 C. The
default, 10 fC, is more than a small cell draws over a whole edge, so the
step control never shortened a step for charge, and steps stayed at the
5 ps limit through the edges. The static cell's A rise at its fastest grid
point then read 1.26 % less energy than at a 1 ps step (make run at commit
096ffa2). With 1e-17 C the same rerun comes within 0.22 %, with delays
within 0.6 ps of the default's, and `make char` took no more CPU time
(make char of 2026-12-21 at commit c8c1add, 7.0 CPU-min against 9.5 before
the change, 6 jobs on an 8-core machine).

`tests/char.test` holds it to a stand-in cell that charges 10 fF through
200 kohm (32.4 fJ). The earlier term, which subtracted vdd times the current
at a 10 ns window's end times the window, read 28.0 fJ there and moved with
the window. Both modes of the characteriser read it within 0.5 %.

## Fast and reference modes

The characteriser has two modes. The reference mode keeps the measured edge
at 3 ns (6 ns for a footless CLK fall) and runs each point until 10 ns or
later, as the decks of ecb0196 did.

The fast mode, which `make` uses, stops each point once its charge has
settled (checked every 0.25 ns after the first 0.5 ns past the ramp). It
starts an arc from its operating point where it can, which is a footed CLK
arc, a static arc and a pclk arc. Where set-up edges come first (a domino
data arc, a footless CLK fall) it keeps the reference's spacing, only
0.45 ns earlier. The pins keep the reference's times, because inner nodes
drift after those edges. Pin edges 0.25 ns earlier moved the fall
capacitance by 2.5 % (the static cell at tt, in deck runs of 2026-12-21
before commit 096ffa2).

Every arc checks that its output sits within 1 % of its rail just before the
measured edge. In a first form of these decks a footless CLK fall whose
inputs had been high for only 0.5 ns failed that check into 100 fF, and its
delay came out 163 ps early at ss (deck runs of 2026-12-21 before commit
096ffa2). The footless inputs now stay high for 3.5 ns and CLK falls 1.7 ns
after them, and the table agrees with ecb0196's within 0.6 ps.

The timing checks judge a footed X over 0.5 ns after the later edge, where
the reference mode takes 1 ns. No run reads an earlier table or result, so a
new cell or corner costs what these do.

## Delay arcs

The domino arcs are CLK rise to X rise (A = B = C = 1), CLK fall to X fall,
and A, B, C rise to X rise with CLK and the other inputs high. A footless
cell has no CLK rise arc, because its inputs must be low while CLK is low,
and its inputs fall before CLK falls in its CLK fall arc. The static cell has
both edges from each input.

In the Liberty a domino cell's CLK to X is a `rising_edge` arc with the
evaluate's tables and a `falling_edge` arc with the precharge's, as a flop's
clock to Q would be. STA then stops the clock at the cell and times X as
data launched by CLK, and A, B, C to X stay `combinational_rise`. Every kolm
cell is `dont_use`, so synthesis and the resizer never pick one.

## Constraint tables

Each domino data pin has two timing checks against CLK.

| cell | check | Liberty form | rule |
|---|---|---|---|
| keeper, inner precharge | setup | `setup_rising`, `fall_constraint` | the input falls before CLK rises |
| keeper, inner precharge | hold | `hold_falling`, `rise_constraint` | the input rises only after CLK has fallen, so the earlier evaluate is over |
| footless | hold | `hold_rising`, `rise_constraint` | the input rises only after CLK rises |
| footless | setup | `setup_falling`, `fall_constraint` | the input falls before CLK falls, in the same cycle |

OpenSTA pairs `setup_falling` with the next CLK fall, a period later, so a
design that uses the footless cell must source `flow/kolm.sdc`, which moves
that check back one cycle (see the rules in the [README](../README.md)). `tests/sta.test`
tests every form on a small chain (flops, keeper cells on a pclk cell's
CLKD, a footless cell on its PCLK, and a latch). With the related CLK edge
moved 50 ps the wrong way the slack turns negative, and the right way
positive.

Each value is bisected on the input's edge with X as the judge, on a 3 x 3
table of input transition by CLK transition (0.01, 0.122 and 1.5 ns) with
0.5 fF on X. X is right when it stays within 10 % of ground (for a footless
hold, until CLK is half way up). After a late fall on a footless input, X
must be down to 10 % within 10 % more time after CLK falls than with the
input long low. One ngspice deck runs all six tables of a cell.

Every try runs 10 ps past the moment it is judged at, and X is judged on
the larger of its peak before that moment and its value there. A footless
hold is judged when CLK is half way up (t0), a footed check 0.5 ns after the
later edge. The decks used to end each try at that moment and take X's peak
up to it alone, and ngspice's `meas max` can leave the run's last point out.
In the footless cell's A hold at 1.5 ns on A and 0.122 ns on CLK (tt), X
then looked right at -810 ps, wrong at -793 ps and right again at -792 ps.
Run over 160 offsets from -820.4 to -780.7 ps in 0.25 ps steps with the
present judge (`characterise.tcl judge`, 2026-12-21 at commit 82f5a86), X
was wrong at every offset up to -790.922 ps and right from -790.672 ps on.
With the old measure planted, the same scan passed eight offsets on the
far side of that edge, the deepest at -809.172 ps (at commit c8c1add, with
the same charge tolerance). `tests/char.test`
judges -809.922 ps and -809.172 ps there, both of which must come out
wrong, and runs the same case on a copy with `tests/cases/char/old_judge.patch`,
where the second passes. At -809.922 ps, the offset that fooled the old
measure with ngspice's default charge tolerance, it no longer does, because
the time points have moved.

The first point starts from a 1 ns bracket, and every later point starts
16 ps either side of its neighbour's value. The bracket widens until X is
right at its top and wrong at its bottom, then halves down to 1 ps. With
X judged at the moment of the check it moves monotonically with the offset
at the point above, so no scan of the allowed side follows the bisection.

Three entries of the tables rebuilt at tt and ss moved by more than 2 ps
(make char of 2026-12-21 at commit c8c1add, against the tables of e6088c4). Each place is the A transition, then the CLK transition.

| cell | check | corner | place | before (ps) | after (ps) |
|---|---|---|---|---|---|
| footless | A `hold_rising` | tt | 0.01 ns, 0.122 ns | -93.7 | -90.7 |
| footless | A `hold_rising` | ss | 0.122 ns, 0.122 ns | -276.5 | -262.5 |
| keeper | A `hold_falling` | tt | 1.5 ns, 0.01 ns | -272.4 | -270.4 |

The footless entries moved with the judge alone (by +4.0 and +14.0 ps in a
build with the judge and without the new charge tolerance), the keeper's by
2.02 ps with the charge tolerance. Two more moved by exactly 2 ps (the inner
precharge cell's A and B `hold_falling` at 1.5 ns and 0.01 ns, tt).

The value is the side where X was right, moved one more picosecond to the
safe side, because another deck's time points can shift the edge by most of
a picosecond. All values are negative, because a footed input can fall well
after CLK rises before the stack discharges `dyn` past the inverter's
threshold. The `dyn` margin itself stays with the charge-sharing benches.

## Verilog models

The Verilog models carry specify delays from the tt tables at 53 ps and
7.07 fF, and `$setup` and `$hold` checks from the middle of the tt
constraint tables (122.5 ps on both pins), written by the same script.
Signoff's rebuilt check holds the committed Liberty and models equal to the
rebuilt ones.

## Precharge clock cell

The precharge clock cell has CLK to CLKD and CLK to PCLK arcs, both edges,
as plain combinational arcs on the same grid, taken with the other output
unloaded (signoff's arcs check puts 1 fF there). Its CLK pin is no clock
pin, so STA carries the clock through the cell. The Liberty cannot show
that PCLK's fall follows the load on CLKD, which delays the replica, so the
chain bench, not STA, judges the edge rules (see [Cells](cells.md)).

## Checks beside signoff

Signoff's logic, liberty and arcs checks pass for all five cells at both
corners. Its arcs check cannot simulate the footless cell's CLK fall arc, so
`make crosscheck` reruns that arc in the reference mode over the whole grid
and at a 1 ps step at two points, as described below.

Nor does the arcs check simulate any domino constraint. It leaves the footed
cells' checks out because `precharge = "!CLK"` allows no input edge while
CLK is high, where those checks lie, and the footless cell's because it is
judged by its own vectors. `make crosscheck` therefore runs
`scripts/char/constraint_check.tcl`, which takes each domino cell's setup
and hold on A from the tt Liberty at 122.5 ps and runs them in the benches
of `benches/constraints/`, written apart from the characteriser's decks. X
must be right at each value and wrong 5 ps past it. Both gaps are listed in
`signoff/pending`.

`make crosscheck` also compares the keeper cell's CLK capacitance with the
oxide and overlaps of its precharge PMOS and foot from their sizes
(`scripts/char/clock_capacitance.tcl`).

## The kit's own tables

Every figure of the study comes from this characteriser, so it is held to
tables that nobody here wrote. `make kit` runs it, unchanged, on the kit's
`sky130_fd_sc_hd__and3_1`, `and3_2` and `and3_4` as `signoff extract
signoff/kit_and3.toml` writes them from the kit's layouts (parasitics
"c"), and writes `build/kit_and3/lib/kit_and3__tt_025C_1v80.lib` and its ss
twin. These files are build outputs for the comparison only. No kit cell
joins `lib/`, the models or the block. Each kit cell runs on the grid of its
own tables in the kit's Liberty of the same corner, so that every entry is
compared point for point. At tt that is our input transitions with loads up
to 157, 309 and 533 fF. At ss the kit's grid runs to 5 ns and to 343, 661 and
1138 fF, and the pins' capacitance is taken at 79 ps, the grid's transition
nearest our 122.5 ps.

`signoff run signoff/kit_and3.toml` then runs its logic, liberty, arcs and
reference checks on the tt Liberty, and the reference check holds the median
delay and slew error against the kit's tt tables within 10 %.
`scripts/char/kit_reference.tcl` writes each cell's medians and the ten
largest errors from that run.

In `make kit-reference` of 2026-12-21 at commit 333c168 (`reports/kit_reference.md`),
the medians of the absolute errors were:

| corner | cell | delay (%) | slew (%) | both (%) |
|---|---|---|---|---|
| tt | and3_1 | 4.80 | 6.05 | 5.42 |
| tt | and3_2 | 4.35 | 7.80 | 5.03 |
| tt | and3_4 | 3.09 | 5.13 | 4.75 |
| tt | pooled | | | 5.00 |
| ss | and3_1 | 9.28 | 5.46 | 8.69 |
| ss | and3_2 | 10.97 | 8.10 | 10.44 |
| ss | and3_4 | 17.76 | 16.45 | 17.26 |
| ss | pooled | | | 13.27 |

At tt our tables are slower than the kit's, most of all in the rising
transition (about +9 % over the grid) and least in the falling one. The ten
largest tt errors, +13.4 to +14.2 %, all lie at the two smallest loads
(transitions, and and3_4's B rise delay after a 1.5 ns edge).

The ss Liberty is left out of `signoff/kit_and3.toml`, so no check runs
there, and `signoff/pending` says why. `make kit-reference` runs signoff on
a copy of the configuration with it added and writes
`reports/kit_reference.md`. At ss our tables are faster than the kit's
almost everywhere. The largest error, and3_4's A rise at 5 ns and 0.5 fF,
is traced there by `benches/kit_trace.sp`, which runs it again with an RC
driver edge of the same 20 % to 80 % time and on the kit's schematic
netlist.

| run of and3_4, A rise, 5 ns, 0.5 fF, ss | delay (ps) | against the kit (%) |
|---|---|---|
| our table | 987.9 | -30.2 |
| the kit's table | 1414.8 | |
| extracted netlist, our straight ramp | 987.8 | -30.2 |
| extracted netlist, RC edge | 983.0 | -30.5 |
| kit's schematic, our straight ramp | 772.8 | -45.4 |

Neither setting comes near the kit's figure, and signoff's own arcs check
held the same ss tables to its ngspice runs within 5 % or 2 ps. The kit's ss
tables are slower than the ss models give for the kit's own layouts, and
tuning the characteriser to meet them would move our cells' ss tables away
from the same models.

## Cost of characterisation and its checks

`make char-bench` runs the same characterisation with this commit's scripts
and with those of ecb0196, each in a project of its own under
`build/char_bench` that holds only its scripts and the extracted netlists, so
that no run can read an earlier table or result. Each method runs every tt
run of the keeper and pclk cells and every ss run of the footless cell, one
ngspice thread a run. The old runs each load the models, so their loading is
inside each kind. The new decks' time is shared over their runs by the clock
times they print, and their loading is a row of its own. The benchmark is
no test.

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

The fast method takes 0.36 times the CPU time of ecb0196's scripts. With
the constraint judge at the moment of the check and the 1e-17 C charge
tolerance, `make char-bench JOBS=2` of 2026-12-21 at commit 82f5a86 (on
cores 2 and 3 while a CI run had cores 0 and 1) gave 105 CPU-s against
296 CPU-s, 0.35 times (delay arcs 46 against 155, constraints 30 against
111, pins 9 against 19, leakage 0 against 11, and 19 for loading the
models). CPU time on this machine moves a good deal between runs, so only
the ratio of two methods run side by side is compared. Most of
the saving comes from loading the models once a deck instead of once a run,
from dropping `reset` and the plots of earlier points, and from ending each
point once its charge has settled. The grid, the 5 ps step, the 1 ps
resolution of the checks and X as their judge are unchanged.

In the CI run of 2026-12-21 at commit 0da7f3f on 2 cores, characterisation
took 327 s of 956 s in all. It is 16
decks, 10 of arcs, pins and leakage and 6 of checks, each 25 to 56 s in that
run (the keeper cell's checks at tt took 33 s). In the CI run at commit
b88888b it took 192 s of 666 s, and the kit's three cells at both corners
with their signoff run another 106 s. At 8836338, with a deck a
run, it had taken 1131 s of 29 minutes. The cross-checks stage of that run
(181 s) includes the reference-mode guard of every cell and corner and the
six 1 ps reruns.

Signoff re-simulates one grid point of each delay and transition table and
judges energy only as a pin's rise plus fall within 1.35 times, so a window
error or a swapped rise and fall energy would pass it. The fast tables are
therefore held to the reference mode's in three ways:

| check | what runs | limits |
|---|---|---|
| `make char-reference` | every deck of every cell and corner in the reference mode, compared with `scripts/char/compare_liberty.tcl` into `reports/char_speed.md` | delay and transition 1 % or 1 ps, energy 2 % of the table's largest magnitude, constraints 2 ps, pin capacitance 1 %, leakage 2 % |
| `make crosscheck`, `char_reference.txt` | the pins and one arc of every cell at tt and ss in the reference mode (the runs that `characterise.tcl guards` lists), put in place of the fast ones in a Liberty that must pass the same comparison | as above |
| `make crosscheck`, `char_step.txt` | a CLK arc and a data arc of each kind of cell at tt, at the fastest and slowest grid points, in the reference mode's window at a 1 ps step | 1 % or 1 ps, energy 1 % |

`make reports` rebuilds `reports/char_speed.md`, which takes every
characterisation deck again in the reference mode (`make char-reference`).
In the make run of 2026-12-24 at commit 03a1a23 every one of the 226 tables
held at tt and at ss (`reports/char_speed.md`). The largest differences were
0.02 ps in delay, 0.08 ps in transition, 0.017 fJ in energy and none in the
constraints. In the make run at commit 096ffa2 the guard held at both
corners and the six 1 ps reruns came within 0.71 ps in delay, 0.68 ps in
transition and 1.26 % in energy, which is why the energy limit of the 1 ps
reruns stood at 2 % until the charge tolerance was cut. In `make crosscheck`
of 2026-12-21 at commit c8c1add they came within 0.42 ps in delay, 0.60 ps
in transition and 0.44 % in energy (the keeper cell's A rise), with the
static A rise at 0.22 % and the footless CLK fall at 0.09 %.
