# kolm

kolm is a small SKY130 cell library that compares ways of building a wide AND
in a clock-heavy datapath. Six AND3 topologies are planned on one
double-height template (footed domino with a keeper, footed domino with
inner-node precharge, footless domino on a delayed precharge clock, static
NAND3 and inverter, CPL and GDI). The cells are extracted, characterised with
our own ngspice runs and routed together in a block. The result is a table of
area, delay and energy after extraction, set beside the kit's
`sky130_fd_sc_hd__and3_1` measured the same way.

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
| `signoff` | sign-off, see "Sign-off" below |

Two variables tell the Makefile where the kit and the flow are. Both have
defaults, and the Makefile exports them to every tool it runs.

| variable | default | what must be there |
|---|---|---|
| `PDK_ROOT` | `/opt/pdk` | the sky130A kit in `$PDK_ROOT/sky130A` |
| `FLOW_HOME` | `/opt/orfs/flow` | the `flow` folder of OpenROAD-flow-scripts, with its Makefile |

If either is missing, `make` stops before the first step and names the
variable and the path it tried, for example `PDK_ROOT: no sky130A kit at
/opt/pdk, /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc is missing`.

`.ci/run` is the install path. It installs the Debian packages that the two
commands need when one is missing (make, tcl, tcllib, iverilog and patch),
which needs root for apt, checks that the tools above are on PATH, and runs
both commands. They need nothing from the environment but PATH, so
`env -i PATH="$PATH" HOME="$(mktemp -d)" .ci/run` runs on a fresh clone.

## Commands

| command | what it does |
|---|---|
| `make` | builds every view from source (GDS, LEF and CDL), extracts the cells with `signoff extract`, characterises them into Liberty, places and routes the block (`make block`), runs the charge-sharing benches on copies with each fault applied and the charge-division cross-check (`make crosscheck`), runs `signoff run signoff/kolm.toml` whole, characterises the kit's and3_1, and3_2 and and3_4 and runs `signoff run signoff/kit_and3.toml` whole (`make kit`), writes the study report (`make study`), and prints both verdicts last |
| `make test` | builds the GDS and the Liberty if needed and runs our own tests (`tests/all.tcl`), which include a small design routed through `flow/kolm.mk` and one synthesised with a Liberty that a planted writer wrote from the build's characterisation results |

CI must end within 60 minutes on a machine with 2 cores, and `make` prints
each stage's time. In the CI run of 2026-12-21 at commit b88888b on 2 cores
the stages took 1 s (views), 3 s (extraction), 192 s (characterisation),
45 s (block), 108 s (cross-checks), 60 s (signoff), 106 s (the kit's cells
and their signoff run), 9 s (study) and 142 s (tests), 666 s in all.

After a layout or schematic change, `make lef`, `make cdl` and `make lib`
copy the rebuilt LEF, CDL, Liberty and Verilog models over the committed
ones. `make reports` rebuilds the reports, and `make kit-reference` writes
`reports/kit_reference.md` from a run of the kit reference at both corners.
`make review` runs the short decks
in `benches/review/` that test cases of the design review, each in its own
folder under `build/review/`, and prints their figures. They gate nothing.

## Sign-off

Sign-off is the command `signoff`, which this project needs but does not
contain. It judges the drawn layouts, the views and the benches against
`signoff/kolm.toml` and the locked specification `signoff/kolm.limits.toml`.
A second configuration, `signoff/kit_and3.toml` with its locked
`signoff/kit_and3.limits.toml`, holds our characteriser to the kit's own
tables (see "Held to the kit's tables" below). The last two lines that
`make` prints are the two verdicts, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which also lists every part of the plan not built yet,
and `make` still exits 0. The library is not signed off yet (see "Open
items" below).

The lock check compares the limits file with the locked copy of the
specification in `../shared/lock`, beside the working checkout. A clone
without that folder beside it, such as CI's clean clone, shows the lock as
not applicable, while every other check still reads the limits file.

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
the CI run of 2026-12-21 at commit 8836338. The CPL and GDI cells are not
drawn yet and are listed in `signoff/pending`.

Every cell is two kit rows tall on the site `kolm_dbl` and abuts
`sky130_fd_sc_hd` cells. Every cell also has VPWR, VGND, VPB and VNB, with
ports in the kit's order (for example `A B C CLK VGND VNB VPB VPWR X`).
[Cells](doc/cells.md) describes the template and each cell's devices.

The Liberty files are `lib/kolm__tt_025C_1v80.lib` (1.80 V, 25 C) and
`lib/kolm__ss_100C_1v60.lib` (1.60 V, 100 C), made by our own
characteriser, which [Characterisation](doc/characterisation.md) describes.
The energy of an arc there is vdd times the supply charge from the measured
edge until that charge has settled, less the final state's leakage over the
same window. Every kolm cell is `dont_use`, so synthesis and the resizer
never pick one.

### Delay and energy

These figures are from `reports/and3_study.md`, which holds more columns.
The report was written from signoff's figures of the make run of 2026-12-24
at commit 03a1a23. Every figure is at 50 ps input transition and 5 fF on X,
on the extracted netlists, the kit's and3_1 included
([AND3 study](doc/study.md)). A dash marks a figure the cell does not have.

| cell, tt | area (um2) | CLK pin (fF) | A pin (fF) | clock, active (fJ/cycle) | evaluate (ps) | precharge (ps) | data rise (ps) | data fall (ps) | X rise (fJ) | X fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|
| keeper | 15.014 | 1.87 | 0.76 | 71.0 | 200.8 | 210.1 | 179.4 | - | 30.6 | 29.8 |
| inner precharge | 20.019 | 2.99 | 0.74 | 86.1 | 215.6 | 162.6 | 163.1 | - | 29.0 | 41.0 |
| footless | 15.014 | 0.94 | 0.76 | 66.5 | - | 170.9 | 156.5 | - | 30.5 | 20.8 |
| static | 10.010 | - | 1.41 | - | - | - | 137.5 | 175.4 | 24.7 | 12.9 |
| kit and3_1 | 6.256 | - | 1.16 | - | - | - | 165.0 | 163.3 | 24.5 | 12.0 |

| cell, ss | area (um2) | CLK pin (fF) | A pin (fF) | clock, active (fJ/cycle) | evaluate (ps) | precharge (ps) | data rise (ps) | data fall (ps) | X rise (fJ) | X fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|
| keeper | 15.014 | 1.82 | 0.76 | 56.4 | 329.4 | 317.5 | 290.8 | - | 24.4 | 23.3 |
| inner precharge | 20.019 | 2.90 | 0.73 | 68.5 | 364.6 | 254.9 | 266.7 | - | 23.0 | 32.5 |
| footless | 15.014 | 0.92 | 0.77 | 52.5 | - | 261.7 | 247.5 | - | 24.3 | 16.5 |
| static | 10.010 | - | 1.39 | - | - | - | 219.2 | 280.2 | 19.8 | 10.3 |
| kit and3_1 | 6.256 | - | 1.15 | - | - | - | 275.3 | 259.2 | 19.7 | 9.6 |

### Held to the kit's tables

Our characteriser is held to tables that nobody here wrote. It runs, unchanged,
on the kit's own `sky130_fd_sc_hd__and3_1`, `and3_2` and `and3_4` as `signoff
extract` writes them from the kit's layouts, on the grid of the kit's own
tables, and `signoff run signoff/kit_and3.toml` compares the result with the
kit's Liberty. The median error of delays and slews must stay within 10 %.

In `make kit-reference` of 2026-12-21 at commit 333c168 the median
error at tt was 5.00 % over the three cells (and3_1 5.42 %, and3_2 5.03 %,
and3_4 4.75 %), our tables a little slower than the kit's. At ss it was
13.27 % (and3_4 17.26 %), with our tables faster almost everywhere. The ss
comparison is therefore left out of the configuration and listed in
`signoff/pending`. Signoff's own ngspice runs agree with our ss tables, and
neither the driver's waveform nor the extraction moves the worst ss point
towards the kit's figure, so the kit's ss tables are slower than the ss
models give for the kit's own layouts.

[Characterisation](doc/characterisation.md) gives the method, and
`reports/kit_reference.md` the ten largest errors and the trace of the
largest.

### Charge sharing

Each domino cell runs the charge-sharing case of the lesson "Dynamic Logic
and Domino" (Charge Sharing and the Keeper), with X driving 5 fF, and the
figures are taken over the 20 ns that CLK then stays high. These are
signoff's figures in the `make` run of 2026-12-20, in % of vdd except
`emptied_v`, the higher of the stack nodes `n1` and `n2` as A rises:

| figure | keeper, tt | keeper, ss | inner precharge, tt | inner precharge, ss | footless, tt | footless, ss | specification's limit |
|---|---|---|---|---|---|---|---|
| `out_peak_pct`, highest X | 0.23 | 0.23 | 0.04 | 0.06 | 0.24 | 0.32 | at most 50 |
| `dyn_min_pct`, lowest `dyn` | 79.45 | 79.99 | 100.00 | 100.00 | 93.42 | 92.78 | at least 90, inner precharge cell only |
| `dyn_end_pct`, `dyn` at the end | 99.99 | 99.99 | 100.00 | 100.00 | 99.99 | 99.99 | at least 90 |
| `emptied_v` (V) | -0.382 | -0.314 | 1.978 | 1.759 | 0.219 | 0.118 | at most 0.1, keeper and footless cells |

The footless cell misses the limit on `emptied_v` at both corners, because
its inputs must be low while CLK is low, so B rises again in the second
evaluate and lifts the emptied nodes ([Cells](doc/cells.md)).

## Using the cells in an ORFS design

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

The fragment adds the cells' LEF, site, GDS and tt Liberty to the flow and
puts every kolm cell on the don't-use list. `KOLM_TT_LIB` and `KOLM_SS_LIB`
name both Liberty corners for a design that sets `CORNERS`. Five hooks
(`PRE_FLOORPLAN_TCL`, `PRE_PDN_TCL`, `POST_PDN_TCL`, `PRE_CTS_TCL` and
`POST_CTS_TCL`) keep sizing and buffering off our cells and the nets between
them, keep CTS off the precharge clock nets, fit our rows into the power grid
and run the latch check. Nothing else is set, and the repair after CTS sizes
and buffers only the design's own cells. [Block](doc/block.md) lists what
each hook does.

A design with its own script for one of these five hooks sets the variable
after the include and sources our script from its own. The fragment stops
if the variable is already set when it is read, and the first of our hooks
to run stops a flow in which a hook variable is empty or names a script
without a `source` line for ours:

```
kolm: PRE_CTS_TCL is set to /home/user/my_design/pre_cts.tcl, which does not source /path/to/kolm/flow/pre_cts.tcl; add "source /path/to/kolm/flow/pre_cts.tcl" to that script
```

### Rules for the design

- The core's bottom edge must stay on a VGND rail, as ORFS places it,
  because the `kolm_dbl` rows start there and the detailed placer does not
  check rails.
- An input of a footed domino cell (keeper or inner precharge) must not fall
  while CLK is high. Launch it from a flop on the falling edge, or from an
  earlier domino stage on the same clock.
- A footless cell's inputs must be low while its CLK is low. They come from
  an earlier domino stage, and its CLK from a `kolm__domino_pclk_1`. The
  stage before the footless level runs on the pclk cell's CLKD and the
  footless level on its PCLK. A second footless level runs on the PCLK of a
  second pclk cell clocked by the first one's PCLK, while the first footless
  level stays on the first PCLK. The second PCLK falls 2.622 ns after clk
  falls at ss (the block's latch check in [Block](doc/block.md), make run of
  2026-12-21 at commit 84b0029), and STA does not check how long it then
  stays low. CI runs a second footless level only at the block's 5 ns
  clock, at tt and ss. It fails with a 4 ns clock at ss, and with the 5 ns
  clock at ss, 1.6 V, -40 C, because its PCLK never falls and level 3's X
  stays high (ngspice runs of the footless chain bench with the clock and
  corner changed, on 2026-12-22).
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
ss, so the latch that captures it must close within that time. The repair
after CTS cannot mend the hold of a latch whose gate lands later in the clock
tree than the domino CLK pin ([Block](doc/block.md) says why), so
`POST_CTS_TCL` checks every latch whose D is reached
from a domino X through combinational cells. The gate's clock latency less
the domino CLK pin's latency must be below the precharge delay (CLK fall to
X fall at the X net's load) less the latch's hold time, at ss. The check
prints a line for each latch, here for `tests/cases/flow/user_and` in the
test run of 2026-12-21 at commit 6dc8381:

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
fragment names the kit's ss Liberty as `KOLM_KIT_SS_LIB`, under `PDK_ROOT`.
The check does not see a domino X that reaches a latch through a macro.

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

### Examples

`block/` holds the block wide_and, which uses every central cell and is
routed by `make block` ([Block](doc/block.md)). `tests/cases/flow/user_and/`
is a small design of the kind above (six flops, two static cells, a keeper
cell and a latch), with the `source` line in its SDC and the `CORNERS`
lines. `tests/cases/flow/synth_and4/` sets its own don't-use list after the
include and must synthesise without any kolm cell that its Verilog does not
name, and `tests/cases/flow/own_hook/` has a `PRE_CTS_TCL` of its own that
must stop the flow at floorplan. `make test` runs all three.

## Open items

`signoff/pending` lists every open item with its reason, and `.ci/run`
prints it at the end of every CI run. Today it holds these rows:

| item | reason |
|---|---|
| footless `emptied_v` (`kolm:spec:charge_sharing_footless_emptied`) | unmet at tt and ss, see "Charge sharing" above |
| CPL and GDI cells | not drawn yet, and the GDI cell's form waits for a way to restore its inner levels |
| `_2` drives and their pclk cell, AND4 and dual-rail variants | not swept, drawn or designed yet |
| domino setup and hold checks, footless CLK fall arc | signoff's arcs check does not simulate them, so `make crosscheck` runs them in our own benches |
| inner-node swing | waits for the CPL and GDI cells |
| hold and noise margins over -40 C to 125 C, and the ff, -40 C and 125 C corners | belong to a later release, so only tt and ss are characterised, and at ss, 1.6 V, -40 C the block's footless tree fails at the 5 ns clock |
| charge sharing with mismatch samples | not yet run with 30 samples at tt and ss, and its time on 2 cores is not known yet |
| the kit reference at ss (`kit_and3:liberty:ss/present`) | left out, because the kit's ss tables are slower than the ss models give, see "Held to the kit's tables" above |

## Folders

| folder | contents |
|---|---|
| `cells/CELL/` | layout (`.mag`), schematic (`.spice`) and Verilog model (`.v`) |
| `lef/` | the site and each cell's generated LEF |
| `cdl/` | the cells' schematics in the kit's CDL form, generated by `scripts/magic/write_cdl.tcl` |
| `lib/` | the generated Liberty of each corner |
| `flow/` | the ORFS fragment `kolm.mk`, its hooks, the latch check after CTS and the SDC exceptions `kolm.sdc`, for the block and any other design |
| `block/` | the block wide_and: Verilog, constraints and its ORFS configuration |
| `benches/` | ngspice decks that signoff runs, such as the charge-sharing bench, with `constraints/` (the benches that run each domino cell's setup and hold from the Liberty again) and `review/` (short decks behind the design review's findings) |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `scripts/magic/` | the scripts that write the views: Magic's for GDS and LEF, and the CDL writer, and the pclk cell's layout writer |
| `scripts/bench/` | the deck runner, the figure reader and the charge-division and contention cross-checks |
| `scripts/char/` | the characteriser, its Liberty and Verilog writer, its cross-checks, the Liberty comparison, its report and the benchmark |
| `scripts/block/` | the post-route tree, CTS and load checks, the chain bench writer, the OpenSTA report, the latch hold slacks and the latch check's cross-check |
| `scripts/study/` | the study report and its cross-checks |
| `reports/` | generated reports, each naming the run that made it |
| `tests/` | our own tests, with the inputs we wrote in `tests/cases/` and, in `tests/faults/`, deliberate test bugs that signoff's faults check plants in a copy |
| `doc/` | design notes by subject ([Cells](doc/cells.md), [Characterisation](doc/characterisation.md), [Block](doc/block.md), [AND3 study](doc/study.md)) and the [design review](doc/design_review.rst) |
