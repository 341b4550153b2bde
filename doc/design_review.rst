Design review
=============

The plan has had seven reviews. The first two came before any cell existed.
The first (DR-1 to DR-11) used schematic netlists with assumed parasitics and
short OpenROAD runs, and the second (R2-1 to R2-4) read the plan and the
specification only. The third (R3-1 to R3-5) read the plan's changes after the
first cell, with a short OpenSTA run on a two-cell library beside it. The
fourth (R4-1 to R4-7) read the plan's changes after the four central cells,
the fifth (R5-1 to R5-3) its changes after a user's design, the sixth
(R6-1 to R6-5) the change that cut the cost of characterisation, and the
seventh (R7-1 to R7-3) the constraint judge and the kit's own tables. These
tables keep each finding, what we changed because of it, and the test or run
that covers it now. A row marked *not built yet* waits for the part it
concerns, and that part is listed in ``signoff/pending``.

First review
------------

The figures in the failing cases are the first review's own, from its
schematic netlists and short OpenROAD runs. Where a row has been rerun on our
drawn cells, its last column gives our figures and names the run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - DR-1
     - high
     - With the ``kolm_dbl`` rows in the floorplan, pdngen draws follow-pin
       rails from them too and puts VDD on their outer edges, where our VGND
       rails and the kit's VGND pins lie. The short comes with no warning.
     - ``PRE_PDN_TCL`` removes the ``kolm_dbl`` rows before pdngen and
       ``POST_PDN_TCL`` restores them. The flow runs ``check_power_grid`` on
       VSS and VDD.
     - ``flow/pre_pdn.tcl`` and ``flow/post_pdn.tcl``, the hooks of the
       fragment ``flow/kolm.mk``, in ``make block``, and in the user design
       that ``tests/flow.test`` routes through the fragment.
       In the run of 2026-12-20, 12 ``kolm_dbl`` rows were set aside and
       restored, ``check_power_grid`` found every shape on VSS and VDD
       connected, and signoff's routed check passed DRC (Magic and KLayout)
       and LVS (2243 devices).
   * - DR-2
     - high
     - The high-skew inverter trips near 0.8 V, so with the keeper removed
       ``dyn`` sags to about 0.9 V while X barely moves. A test on X alone
       passes a keeperless cell.
     - X is judged over a 20 ns window after A rises, and the binding row
       ``charge_sharing_keeper_recovery`` asks for ``dyn`` at the end of the
       window to be at least 90 % of the supply. No size is chosen to make
       the fault show; if it passes after extraction it is a listed miss.
     - ``benches/charge_sharing_keeper.sp`` at tt and ss on the extracted
       netlist, and the fault ``tests/faults/remove_keeper.patch`` in
       signoff's faults check. In the ``make`` run of 2026-12-20, ``dyn``
       ended the window at 99.99 % of the supply with the keeper at both
       corners. Without it, ``dyn`` ended at 60.7 % (1.09 V, tt) and 60.3 %
       (0.96 V, ss), so the fault is caught by
       ``charge_sharing_keeper_recovery``. X stayed below 0.3 % of the supply
       in all four runs, which is the finding: X alone passes the keeperless
       cell.
   * - DR-3
     - high
     - The inner precharge cell keeps a leakage keeper, so removing its inner
       precharge PMOS left X low and ``dyn`` near 0.77 of the supply. A fault
       judged on X could never fail.
     - Binding row ``charge_sharing_inner_precharge_droop``: the lowest
       ``dyn`` must stay at or above 90 % of the supply.
     - ``benches/charge_sharing_inner_precharge.sp`` at tt and ss on the
       extracted netlist, and the fault
       ``tests/faults/remove_inner_precharge.patch`` in signoff's faults
       check. In the ``make`` run of 2026-12-20 the lowest ``dyn`` was
       100.00 % of the supply at tt and ss with the inner precharge. Without
       it, ``dyn`` fell to 73.3 % (1.32 V, tt) and 74.2 % (1.19 V, ss), so
       the fault is caught by ``charge_sharing_inner_precharge_droop``. As
       the review found, the weak keeper restored ``dyn`` to 99.98 % (tt)
       and 99.95 % (ss) by the end of the window and X stayed below 0.1 % of
       the supply, so neither the recovery nor the output row sees the
       fault.
   * - DR-4
     - medium
     - Emptying ``n1`` and ``n2`` with A = B = C = 1 lets A fall after CLK
       falls, and the precharge PMOS refills ``n1`` through A. The keeperless
       cell then held ``dyn`` high and passed.
     - The lesson's pattern: A = 0 and B = C = 1 in the first evaluate. The
       bench prints ``emptied_v``, bounded at 0.1 V by the binding rows.
     - ``charge_sharing_keeper_emptied`` at tt and ss passes: in the ``make``
       run of 2026-12-20, ``n1`` and ``n2`` stood at -0.38 V (tt) and
       -0.31 V (ss) as A rose. They sit below ground because C turns off
       during precharge and its gate overlap and channel charge pull the
       floating ``n2`` and ``n1`` down. The locked rows allow down to
       -0.7 V. ``charge_sharing_footless_emptied`` misses: 0.219 V (tt) and
       0.118 V (ss), because B must rise again in the footless cell's second
       evaluate. It is listed with these margins.
   * - DR-5
     - medium
     - "Active" clock energy with the data held at 1 breaks the footless
       cell's legal inputs, and the precharge PMOS fights the stack, about
       0.73 pJ a cycle against 40 fJ of C V^2.
     - Active inputs rise after CLK rises and fall before a footless cell's
       CLK falls. The bench fails on an illegal input.
     - ``benches/study_footless.sp``: its inputs rise after CLK and fall
       before it, and the binding row ``study_footless_legal_inputs`` fails
       the bench if all three are ever high while CLK is low. Its idle clock
       energy is held to C V^2 from its CLK capacitance in the study report.
       The fight itself is measured
       by ``benches/footless_inputs_high.sp``: with every input high and CLK
       low, ``dyn`` sat at 420 mV and the cell drew 79.6 uA at tt in the
       ``make`` run of 2026-12-20, close to the review's 81.5 uA.
   * - DR-6
     - medium
     - In ngspice 45, ``reset`` discards an earlier ``alter``, so a sweep
       repeats its first point. A failed ``.meas`` prints an empty value and
       ngspice still exits 0. A flat Liberty table would follow.
     - Each point is set with ``alterparam`` before ``reset``. Every result
       echoes its slew and load, which the characteriser checks against the
       grid, and an empty or failed value stops the run.
     - ``tests/char.test``: two grid points of a real run whose delays must
       differ, a real deck whose measure fails and stops the run, and logs
       with a missing, extra, garbled or wrongly echoed point. Signoff's arcs
       check then passed every table it compared, at tt and ss, in the
       ``make`` run of 2026-12-20.
   * - DR-7
     - medium
     - Don't-use does not protect an instance. ``repair_timing`` replaced
       two don't-use static AND3 cells with ``sky130_fd_sc_hd__and3_4``, so a
       tree quietly stopped using our cells.
     - Every kolm instance gets ``set_dont_touch`` before floorplan, and each
       tree's instances are counted after routing.
     - ``flow/dont_touch.tcl`` marks the 56 kolm instances before
       floorplan. The mark comes off while the PDN script connects the
       supplies and while CTS reconnects the domino CLK pins, and
       ``flow/pre_cts.tcl`` puts it back before the flow's repair after CTS,
       which runs (``make block`` through ``flow/kolm.mk`` on 2026-12-20:
       "dont_touch before repair: 56 kolm instances", no setup or hold
       violation to repair).
       ``scripts/block/check_trees.tcl`` then finds every tree's 13 cells,
       and the replicas, in the routed netlist, and signoff's routed check
       finds every row cell used (run of 2026-12-20). With the precharge
       clock cells in place of the four replicas the block has 54 kolm
       instances (the CI run of 2026-12-21 at commit 8836338).
       Every kolm cell is also ``dont_use`` in both Liberty files, so
       synthesis picks none even where a design sets its own don't-use list
       after the fragment's. ``tests/flow.test`` synthesises
       ``tests/cases/flow/synth_and4``, a registered AND4 beside one static
       kolm cell, and finds only that cell. On a copy whose Liberty a
       planted writer without ``dont_use`` wrote from the build's
       characterisation results, the same synthesis maps the AND4 onto a
       domino cell.
   * - DR-8
     - medium
     - The clock tree builder treats a domino CLK pin as a plain load, so the
       latch gates got the tree's insertion delay (337 ps at tt) while the
       domino CLK pins did not. Latch hold failed by about 160 ps (tt) and
       280 ps (ss).
     - Domino CLK pins and latch gates are fed from the same clock leaves,
       and OpenSTA checks hold at the latches at tt and ss.
     - ``reports/wide_and_sta.md``. In the block CTS took the domino CLK
       pins as sinks, so they share leaves with the latch gates. Hold at the
       latches is met with at least 0.55 ns (tt) and 0.99 ns (ss) in the run
       of 2026-12-20.
   * - DR-9
     - medium
     - An OR2 precharge clock rose after level 1's X, so level 2 fought its
       inputs. Kit delay cells speed up from ss to tt more than a domino
       precharge does, so a margin met at ss was lost at tt.
     - Both edge rules hold at every corner, measured against the earlier
       stage's own X, with 40 % of its precharge delay to spare on the falling
       edge. A replica keeper cell is the first choice of delay element.
     - ``benches/footless_chain.sp`` at tt and ss: three keeper cells into a
       footless cell, whose CLK comes from a replica keeper cell clocked by a
       second replica, inputs tied high. In the ``make`` run of 2026-12-20
       the falling edge kept 72.1 % (tt) and 76.3 % (ss) of level 1's
       precharge delay to spare, against the binding 40 %. One replica alone
       falls with level 1's X and kept -36.9 % (tt) and -39.5 % (ss), in a
       run of the same deck with the second replica taken out. The rising
       edge is missed: the clock reached 90 % 285 ps (tt) and 467 ps (ss)
       after level 1's X reached 10 %, and the footless cell drew 17.8 fC
       (tt) and 15.7 fC (ss) meanwhile. The precharge clock cell
       (``kolm__domino_pclk_1``) replaced the replicas, and the chain bench
       is now written from the routed block (R4-3). Both edge rules are
       binding rows at levels 2 and 3, and in the CI run of 2026-12-21 at
       commit 8836338 the least margins over every net were
       173.3 % and 141.9 ps at tt and 195.7 % and 263.8 ps at ss at level 2,
       with no contention charge.
   * - DR-10
     - low
     - 78 arc decks of 49 points meet the 12-minute budget on 2 cores only
       with a step near 5 ps. At 1 ps they took 19 minutes. A 20 ps step
       erred by 1.9 ps.
     - Step at most 5 ps, window at most 10 ns, one ngspice process per arc,
       and CI prints each stage's time.
     - ``make crosscheck`` reruns the footless cell's CLK fall arc at tt at
       a 1 ps step (``scripts/char/step_check.tcl``). In the ``make`` run of
       2026-12-20 the 5 ps table stayed within 0.71 ps of it in delay,
       0.42 ps in transition and 0.22 % in energy. The decks integrate with
       gear, because trapezoidal 5 ps steps left the supply charge of fast
       edges up to 36 % off the 1 ps run in a probe of the same arc, while
       their delays stayed within 0.25 ps. CI prints the char stage's time.
   * - DR-11
     - low
     - The detailed placer never checks rails. A double-height cell placed on
       the kit's site, or rows started one kit row up, sat on VPWR with
       ``check_placement`` clean.
     - The ``kolm_dbl`` rows start on the core's bottom edge, which is a VGND
       rail, and the core's origin is never moved off one. The template puts
       VGND on both outer edges, so R0 and MX placements of a cell are both
       right on such a row.
     - Signoff's routed DRC and LVS passed in the run of 2026-12-20. The
       floorplan created the ``kolm_dbl`` rows on the core's bottom edge,
       alternately R0 and MX. The detailed placer gave an antenna diode the
       MX of the row it landed on, and its VPWR met a VGND rail
       (``check_power_grid`` in the final report failed). ``post_pdn.tcl``
       now restores every ``kolm_dbl`` row as R0.

Second review
-------------

Each case was run as the shortest deck that could show it, in
``benches/review/``, at tt (1.8 V, 25 C) with ngspice 45. The figures below
come from ``make review`` of 2026-12-20 on the keeper cell's extracted
netlist, or on the schematic stated.

.. list-table::
   :header-rows: 1
   :widths: 6 26 30 38

   * - id
     - case
     - what the run showed
     - fix and status
   * - R2-1
     - Energy taken from an ideal source nets the charge that flows back, so
       clock energy comes out near zero, and the charge a CPL or GDI cell
       draws through its data inputs never appears in a supply figure.
     - Held. With the data idle, the ideal CLK source of the keeper cell nets
       0.089 fJ a period, while the charge it delivers, counted one way,
       is 3.32 fC, which is 5.98 fJ at 1.8 V and a pin capacitance of
       1.85 fF (``clock_source_energy.sp``).
     - The first fix, counting the charge each ideal source delivers, was
       replaced after R3-2. The study drives CLK and every data input from kit
       buffers on the cell's supply node (``benches/study_clocked.inc``).
   * - R2-2
     - A domino input that falls after CLK rises leaves X high through
       evaluate, but the Liberty function and a plain Verilog model return X
       to 0, and nothing checks the fall.
     - Held. A fell 0.3 ns after CLK rose, when X was already at 1.61 V. X
       stayed at 1.80 V to the end of evaluate, with ``dyn`` at -0.12 V,
       where the function says 0 (``input_falls_in_evaluate.sp``).
     - Fixed in the footed cells' Verilog models: an input that falls while
       CLK is high drives X unknown until CLK falls, with tests in
       ``tests/model.test``. The footless model holds X as the cell does,
       because there such a fall is legal.
       Every footed data pin has a ``setup_rising`` check with a
       ``fall_constraint`` in the Liberty (keeper A -163.8 ps at tt, 122.5 ps
       on A and CLK, the make run of 2026-12-21 at commit c85735f), and ``reports/wide_and_sta.md`` gives each
       tree's worst such slack at tt and ss (keeper tree +2.235 ns at tt and +1.986 ns at ss in the make run of 2026-12-21 at commit c85735f).
   * - R2-3
     - The GDI AND stages of the plan (P tied to VGND, bodies on the rails)
       pass a weak low through the PMOS and a weak high through the NMOS, so
       the levels meet near the buffer's trip point.
     - Held in time, though not at DC. Settled, the high is 1.35 V and the
       low 0.48 V, either side of the 0.815 V trip point, and every vector
       is right. After C falls, g2 is still 0.90 V at 1 ns and 0.83 V at 5 ns,
       and X falls only 9.5 ns after C. After C rises, g2 reaches 0.99 V at
       1 ns and 1.12 V at 20 ns (``gdi_and_levels.sp``, schematic).
       The suggested NAND form with a PMOS restorer on g2 reached both rails
       and X fell 0.12 ns after C (``gdi_nand_levels.sp``, schematic).
     - *Not built yet*. The GDI cell must restore its inner levels, and its
       form is chosen when it is drawn. Listed in ``signoff/pending``.
   * - R2-4
     - The footless chain bench covers one keeper stage driving one footless
       stage, so level 3's precharge clock and the routed loads of the block
       are never checked against the edge rules.
     - Not run as a whole. ``benches/footless_chain.sp`` covers keeper into
       footless on extracted cells, and in the routed block CTS put three
       buffers between the level-2 clock's replica and its footless cells.
     - The chain bench must drive keeper, footless and footless stages, with
       the routed block's parasitics on the X and clock nets, and both edge
       rules are binding rows for each level at tt and ss. Built from the
       routed block by ``scripts/block/chain_bench.tcl`` (R4-3), and every
       row passed at both levels and corners in the CI run of 2026-12-21 at
       commit 8836338.

Third review
------------

These findings came from reading the plan's changes after the first cell,
with a short OpenSTA run on a two-cell library beside it. The figures are the
review's own. The rows give what has been rerun since, on the parts built
after them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R3-1
     - high
     - The clock tree builder takes only register clock pins as sinks, so
       ``clock : true`` makes no domino CLK pin a sink. It builds a tree
       behind each kolm cell on the clock net, which can buffer a replica's
       X before the footless CLK pins (0.10 to 0.14 ns at tt) and put the
       latch gates a buffer (about 0.12 ns) behind the domino CLK pins.
     - After CTS the block lists every cell between a replica and a
       footless CLK pin, and compares the clock latency at every domino CLK
       pin with the latch gates of its tree. The chain bench is built from
       the post-CTS netlist.
     - Block run with both post-CTS checks, the footless chain bench, and
       OpenSTA hold at tt and ss. In the block of 2026-12-20 CTS put three
       ``clkbuf_8`` between a replica's X and the level-2 footless CLK pins.
       The replicas gave way to the precharge clock cell, whose CLKD and
       PCLK nets the fragment keeps from CTS, and
       ``scripts/block/check_cts.tcl`` fails the block when anything but a
       kolm CLK pin hangs on them or a footless CLK is driven by anything
       but a PCLK. In the CI run of 2026-12-21 at commit 8836338 those
       nets reached the 14 CLK pins of the footless tree and nothing else,
       the chain bench was written from the routed netlist, and latch hold
       was +0.17 ns at worst at tt and +0.30 ns at ss. The comparison of
       each latch gate's latency with its domino CLK pins became the
       fragment's latch check after CTS (R5-1).
   * - R3-2
     - high
     - Summing the energy of ideal CLK and data sources counts twice the
       charge that CLK pushes into VPWR through the precharge gate on the
       rise and VPWR pays back on the fall: about 9 fJ against 6 fJ for the
       keeper cell's clock, worse for the footless cell.
     - CLK and every data input are driven by kit buffers on the cell's own
       supply node. The figure is vdd times the net charge drawn from that
       node, less the same bench without the cell and with the buffers
       unloaded.
     - ``benches/study_clocked.inc`` drives each domino cell this way, with
       a twin bench without the cell, and ``scripts/study/report.tcl`` holds
       the idle clock energy to C V^2 from the measured CLK capacitance
       within 1.5 times. In the run of ``reports/and3_study.md`` the ratios
       were 1.07 to 1.10 for the keeper, inner precharge and footless cells
       at tt and ss.
   * - R3-3
     - high
     - 24 constraint decks on the 7 x 7 grid, each point bisected to 1 ps,
       add about 66 core-minutes, so characterisation takes about 45 minutes
       on 2 cores and CI passes its 60 minutes.
     - Constraint tables get their own 3 x 3 template (input transition by
       CLK transition), and each bisection starts from the neighbouring
       point's value with a narrow bracket.
     - Characterisation stage time on 2 cores. The delay arcs alone took
       374 s in the CI run of commit 80d5e13. With the 36 constraint decks of
       the 3 x 3 template the stage took 1197 s (the CI run of 2026-12-21 at
       commit e79675f on 2 cores), and one seeded constraint deck took 24 s.
       With the precharge clock cell's 12 runs added it took 1131 s (the CI
       run of 2026-12-21 at commit 8836338).
   * - R3-4
     - medium
     - ``setup_falling`` on a footless input pairs the earlier X's fall with
       the precharge clock's fall one period later, so a clock 100 ps early
       still shows slack near the period.
     - The fall is a ``non_seq_setup_falling`` arc, checked within the
       cycle, or a zero-cycle multicycle setting on those pins. The form is
       proven in OpenSTA on a netlist of the chain's shape: moving the clock
       edge 50 ps the wrong way must turn the slack negative.
     - The fall is a ``setup_falling`` check with ``set_multicycle_path
       -setup 0 -fall_to`` on the footless data pins (``flow/kolm.sdc``),
       because OpenSTA 3.1.0 takes the capture edge of
       ``non_seq_setup_falling`` at 0 ns (R4-7). ``tests/sta.test`` proves it on
       a chain of the footless tree's shape: the slack follows the clock edge
       moved 50 ps either way (-0.050 and +0.050 ns), and without the
       multicycle it is exactly one period more (+5.251 against +0.251 ns
       in the CI run of 2026-12-21 at commit c0f8977). With the footless
       CLK on a precharge clock cell's PCLK it is +5.410 against +0.410 ns
       (the CI run of 2026-12-21 at commit 8836338).
   * - R3-5
     - medium
     - A constraint bisected until ``dyn`` falls below 90 % of the supply is
       padded by an estimated 60 to 90 ps. The cell then still works 30 %
       short of the value, where signoff's arcs check wants it disturbed.
     - Constraints are bisected with X as the judge, correct while within
       10 % of its rail. The margin of ``dyn`` stays our own bench row.
     - Signoff's arcs check simulates no domino constraint (listed as
       ``char:domino_constraints``), so ``make crosscheck`` runs each domino
       cell's setup and hold on A at tt in benches of our own. X must be
       right at the value and wrong 5 ps past it. In the make run of 2026-12-21 at commit c85735f the keeper's
       setup left X at 0.139 V at the value and 0.379 V past it.

Fourth review
-------------

This review read the plan's changes after the four central cells, with a
schematic probe of the footless chain and an OpenSTA probe beside it. Its
rows joined this table as the parts they concern were built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R4-1
     - high
     - The replica's X drives only the OR, while a level-1 X drives a
       footless input and its route. With 8 fF on the level-1 X net its
       precharge delay grows from 152 to 180 ps and the fall margin drops
       from 59 % to 18 % (tt, ``or2_1``).
     - The replica's output R carries a load that stands for the heaviest
       earlier-stage X net the block allows, and the block checks every
       such net against it after routing.
     - R carries two MOS capacitors, and after extraction it falls to 10 %
       7.7 ps (tt) and 55.8 ps (ss) after a keeper X with 14 fF, so the
       cell stands for 14 fF (``benches/pclk_load.sp``). The fall margin at
       that X is 59.7 % (tt) and 76.5 % (ss).
       ``scripts/block/check_loads.tcl`` holds every earlier-stage X net of
       the routed block within 14 fF, and they carried 1.45 to 2.91 fF. Both
       in the CI run of 2026-12-21 at commit 8836338.
   * - R4-2
     - high
     - PCLK = CLK OR R leads a level-1 X only by an evaluate less one OR
       delay, so the rise rule failed by 127 ps (``or2_1``) and 33 ps
       (``or2_4``) at tt, and sized cells make PCLK lag X.
     - The pclk cell gives CLKD, CLK through a buffer, which clocks the stage
       before the footless level and the replica, so the lead is a buffer
       delay plus an evaluate. Each domino drive gets its own pclk cell.
     - The chain bench's rise rows, binding at levels 2 and 3 at tt and ss,
       passed with 141.9 ps (tt) and 263.8 ps (ss) at level 2 and 280.2 ps
       and 487.3 ps at level 3, the least over every net (the CI run of
       2026-12-21 at commit 8836338). The ``_2`` cells are not drawn yet
       (``plan:cell:drive_2``).
   * - R4-3
     - medium
     - A chain bench from one routed path misses a sibling net, and a few
       ps of skew between clock leaves can take a whole rise margin.
     - The bench is built for the lightest and the heaviest X net at each
       level, each clock pin driven through its own routed clock path.
     - ``scripts/block/chain_bench.tcl`` writes the whole footless tree of
       the routed block into ``benches/footless_chain.sp``, with every clock
       pin on its routed path from the clock port and the SPEF on every net,
       so every net is simulated and the lightest and heaviest at each level
       are printed. Only the first pclk cell's CLK hangs on the clock tree,
       and every other footless clock pin is reached through the pclk cells'
       own outputs. In the CI run of 2026-12-21 at commit 8836338 the
       least fall margins were 173.3 % (tt) and 195.7 % (ss) at level 2 and
       242.7 % (ss) at level 3.
   * - R4-4
     - medium
     - 130 arc decks at the measured rate take 16 to 21 minutes on 2 cores
       and 40 seeded constraint decks add 5 to 13, against a 25 minute row,
       so CI comes to 51 to 64 minutes against 60.
     - One seeded constraint deck is timed on 2 cores, and the row is set
       from measured rates before the ``_2`` cells. A deck's cost is cut
       under the 1 ps cross-check, never the grid.
     - One seeded constraint deck (the keeper's A setup at tt, 9 points,
       90 runs) took 24 s. With the 36 constraint decks and the 56 arc,
       pin and leakage runs of the four cells, the char stage took 1197 s
       and the whole CI about 30 minutes (1776 s over its stages) in the CI
       run of 2026-12-21 at commit e79675f on 2 cores. The row for the
       ``_2`` cells is set from these rates when they are added.
   * - R4-5
     - low
     - The lesson's keeper "climbs back to 1.581 V", but its own 4 ns row
       reads 1.619 V, so a faithful rerun read at 4 ns differs by 2.4 % and
       the difference would be blamed on a setting.
     - The lesson's gates are read at the times of its table, and the 4 ns
       row (0.822 V and 1.619 V) is the lesson's figure. 1.581 V is printed
       beside it as the lesson's own inconsistency.
     - The lesson table of ``reports/and3_study.md``. In the make run of
       2026-12-21 at commit 701badb the keeper's ``dyn`` read 1.611 V at
       4 ns, 0.5 % below the 4 ns row and 1.9 % above 1.581 V.
   * - R4-6
     - high
     - With CLK to X combinational, the clock network holds every domino X,
       the next cell's inputs and the latch's D, the latch path starts at
       the clock source, and CTS warns CTS-0041 on 46 nets of the block.
     - CLK to X is a ``rising_edge`` and a ``falling_edge`` arc, and A, B, C
       to X stay ``combinational_rise``. A replica standing in for a pclk
       cell gets a generated clock on its X.
     - ``tests/sta.test``: on the proof chain no domino X pin carries a
       clock, and the clock reaches the keeper and footless CLK pins through
       the pclk cell's combinational arcs, each within 3 ps of the Liberty
       tables. Before the edge arcs CTS-0041 named 42 domino X nets in the
       block. In the make run of 2026-12-21 at commit c85735f it named the
       three replica generated clock roots, and in the CI run at commit
       8836338, with the pclk cells in their place, none. Signoff's
       liberty, logic and arcs checks pass with the edge arcs at tt and ss.
   * - R4-7
     - high
     - ``non_seq_setup_falling`` on a footless input: OpenSTA 3.1.0 takes the
       capture edge at 0 ns. Plain ``setup_falling`` pairs with the next fall.
     - ``setup_falling`` plus ``set_multicycle_path -setup 0 -fall_to`` on
       the footless data pins, shipped in ``flow/kolm.sdc``. Footed inputs
       get ``setup_rising`` (fall) and ``hold_falling`` (rise).
     - ``tests/sta.test`` moves the related CLK edge 50 ps either way for
       each of the four forms, and every slack lands within 0.1 ps of -0.050
       and +0.050 ns. Without ``flow/kolm.sdc`` the footless setup shows
       +5.251 ns where the same cycle gives +0.251 ns (the CI run of
       2026-12-21 at commit c0f8977). On the pclk cell's chain it shows
       +5.410 against +0.410 ns, and every moved slack lands on -0.050 and
       +0.050 ns (the CI run of 2026-12-21 at commit 8836338).

Fifth review
------------

A user's design routed with the library's fragment showed that the capture
latch's hold after a domino cell could fail with no report. This review read
the plan's change with CTS, repair and OpenSTA runs on copies of the block's
placement.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R5-1
     - high
     - The repair after CTS cannot delay a domino latch's D, because the
       latch borrows time and its setup slack is zero. With 0.4 ns of hold
       uncertainty the keeper and inner precharge latches failed hold, and
       ``repair_timing`` put 27 delay cells on the input ports and left both
       slacks unchanged.
     - The flow checks the interface after CTS: each latch gate's clock
       latency less its domino CLK pin's must stay below the precharge delay
       less the latch's hold, judged at ss.
     - The check in ``flow/kolm_interface.tcl``, which the fragment's
       ``POST_CTS_TCL`` runs for the block and every user design.
       ``tests/interface.test`` holds cases 1 ps inside, 1 ps past and on
       the bound, two latches with unequal margins in either order, two
       domino cells before one latch, a design with no domino-fed latch,
       and missing or garbled input. ``tests/flow.test`` moves the latch
       gate of ``tests/cases/flow/user_and`` behind two ``clkbuf_1`` on its
       CTS database, where the check passes (+0.056 ns at ss), and behind
       three, where it stops the flow (-0.086 ns), in the test run of
       2026-12-21 at commit 6dc8381. In the make run of
       2026-12-21 at commit 84b0029 the block passed at ss with margins of
       +0.410 ns (keeper), +0.303 ns (inner precharge) and +2.109 ns
       (footless), and ``make crosscheck`` found the check's two latencies,
       precharge delay and hold time of each latch within 0.1 ps of
       OpenSTA's ``report_checks`` on the same paths of the routed block.
   * - R5-2
     - medium
     - With the edge arcs OpenSTA takes CLK as a register clock, and CTS
       builds one tree with the domino CLK pins and the latch gates among its
       sinks, where the plan had said they stay on a macro tree.
     - The plan's paragraph follows the measurement.
     - The CTS log of the make run of 2026-12-21 at commit c85735f: one
       tree on clk with 67 sinks. Latch hold was +0.17 ns at worst at tt
       and +0.29 ns at ss (inner precharge tree). With the pclk cells (the
       CI run at commit 8836338) CTS built a register tree of 57 sinks
       and a macro tree for the first pclk cell's CLK, as the plan expects.
       ``tests/cases/flow/user_and`` routed on checkouts of the commits
       around the edge arcs (flow runs of 2026-12-21, timed by
       ``scripts/block/latch_hold.tcl``): at 70373da, before them, CTS put
       the keeper cell's CLK alone on a macro tree and the latch on the
       register tree, and the latch's final hold slack was +0.074 ns at tt
       and +0.095 ns at ss. At 030bd21, with them, CTS built one tree of 8
       sinks and the slack was +0.212 ns at tt and +0.350 ns at ss.
   * - R5-3
     - medium
     - A latch two ``clkbuf_8`` behind a domino CLK held by +7 ps at tt and
       failed by 35 ps at ss, while the block's ORFS run loads only the tt
       Liberty.
     - The post-CTS check is judged at ss, and a design with a latch on
       another branch sets ``CORNERS`` with both kolm Liberty files.
     - The check of R5-1 runs OpenSTA at ss with the kit's ss Liberty and
       ours, whatever Liberty the flow loaded. ``tests/cases/flow/user_and``,
       whose latch and keeper cell sit on different leaves, sets
       ``CORNERS`` as the README shows, and ``tests/flow.test`` prints the
       latch's final hold slack from the routed netlist and its parasitics:
       +0.212 ns at tt and +0.350 ns at ss in the test run of 2026-12-21
       at commit 6dc8381. The block's own ORFS run still loads the tt
       Liberty alone. Its latches pass the check at ss and are timed at ss
       after routing.

Sixth review
------------

Characterisation took 254 CPU-s a cell and corner at ecb0196, most of CI on
2 cores, before CPL, GDI and the ``_2`` drives add seven cells. The plan cut
the cost of a deck and held the result to the old tables and to one point
at a 1 ps step. This review read that change with the characteriser and ran
the keeper cell's CLK fall deck at other windows and steps.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R6-1
     - high
     - The energy subtracted vdd times the supply current at the window's
       end times the window, and in the keeper cell's CLK fall at tt that
       current is the inner nodes still charging through the stack (20.8 nA
       at 10 ns against 16.5 pA of leakage). The figure moved with the
       window: 29.87 fJ at 10 ns and 7.37 fJ at 6 ns (1.5 ns, 100 fF).
     - The leakage comes from the operating point of the arc's final state,
       and the window ends once the supply charge has settled: the current
       less that leakage stays below 0.1 % of the charge so far per ns (or
       2 nA) for 0.5 ns. The README and the Liberty's header state it.
     - ``char-energy-old-term`` and ``char-energy-settled`` in
       ``tests/char.test``: a stand-in cell charging 10 fF through 200 kohm
       (32.4 fJ). The old term reads 28.0 fJ with a 10 ns window and
       32.4 fJ with a 60 ns one. Both modes of the characteriser read it
       within 0.5 %. The keeper cell's CLK fall at tt went from 28.72 to
       28.88 fJ at 0.01 ns and 0.5 fF, and from 29.87 to 30.16 fJ at 1.5 ns
       and 100 fF, with the delays unchanged (the make run of 2026-12-21 at
       commit 096ffa2 against the CI run at 660571c).
   * - R6-2
     - high
     - A 1 ps rerun inside the fast window agrees with the fast result
       (7.375 against 7.372 fJ at 6 ns), so it cannot see a window error.
     - The 1 ps rerun keeps the reference mode's window (10 ns or more), at
       the fastest and slowest points of a CLK arc and a data arc of each
       kind of cell, held to 1 % or 1 ps and 2 %.
     - ``build/crosscheck/char_step.txt`` in ``make crosscheck``: the keeper
       cell's CLK fall and A rise, the footless cell's CLK fall and A rise,
       the static cell's A rise and the pclk cell's PCLK fall at tt. In the
       make run of 2026-12-21 at commit 096ffa2 all six held, the largest
       differences being 0.71 ps in delay (keeper CLK fall), 0.68 ps in
       transition and 1.26 % in energy (static A rise).
   * - R6-3
     - high
     - A new cell or corner has no old table to be held to, and signoff
       re-simulates one point of each delay table and judges energy only
       as a pin's rise plus fall within 1.35 times, so a 4x energy or a
       swapped rise and fall passes.
     - The characteriser keeps a reference mode. ``make crosscheck`` runs
       every cell's pins and one arc at each corner in it, writes a Liberty
       with those tables in place of the fast ones, and holds it to the
       fast Liberty with ``scripts/char/compare_liberty.tcl``.
     - ``build/crosscheck/char_reference.txt``, over the guard runs that
       ``characterise.tcl guards`` lists for every cell, so a new cell gets
       one without a change to the Makefile. In the make run of 2026-12-21
       at commit 096ffa2 all 226 tables held at tt and at ss. The full
       comparison of every deck (``make char-reference``, the make run at
       commit 03a1a23) is ``reports/char_speed.md``: at most 0.08 ps in delay and
       transition, 0.017 fJ in energy and no difference in the constraints.
   * - R6-4
     - medium
     - A 2 % tolerance on each entry fails on energy tables that cross zero
       (the keeper cell's A pin rise energy runs from 0.034 to -0.069 fJ).
     - Energy is held to 2 % of the entry or of the table's largest
       magnitude, whichever is larger.
     - ``tests/compare.test``: cases just inside and just past every
       tolerance in both orders, on tables that cross zero, and missing or
       garbled input. Note that 2 % of the table's largest magnitude is
       never less than 2 % of an entry, so the rule reduces to the first.
   * - R6-5
     - medium
     - Seeding each constraint point from the committed tables met the
       speed target and passed the comparison by construction, but saves
       nothing on a new cell or corner, and the benchmark left out ss and
       the footless cell.
     - No run reads an earlier table or result. The benchmark runs both
       methods in projects of their own that hold only their scripts and
       the netlists, and adds the footless cell at ss.
     - ``make char-bench``. In its run of 2026-12-21 at commit 5689247
       (two runs at a time) ecb0196's scripts took 644 CPU-s and the fast
       method 231 CPU-s, 0.36 times as much.

Seventh review
--------------

X against the offset looked non-monotonic at one constraint point, and the
plan added a scan of the allowed side after each bisection. It also added a
second signoff configuration of kind models that holds the characteriser to
the kit's tables for and3_1, and3_2 and and3_4. This review read both
changes, reran the footless checks deck at tt over 161 offsets, and ran the
characteriser on the kit cells that ``signoff extract`` wrote.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R7-1
     - high
     - The non-monotonic point was the judge's. ``meas max v(x) from=0
       to=t0`` on a run that ended at t0 left out the run's last point at
       some offsets, and in the footless A hold (A 1.5 ns, CLK 0.122 ns, tt)
       eight of 161 offsets passed with X above 0.18 V at t0, the deepest
       at -809.922 ps, 19 ps past the true edge. A scan with the same judge
       would not have seen it.
     - Every try but the footless setup runs 10 ps past the moment it is
       judged at, and X is judged on the larger of its peak before that
       moment and its value there (``meas find ... at=``). The footless
       setup was judged that way already. The scan is dropped.
     - ``tests/char.test``, ``char-judge-footless-hold-past-edge`` and
       ``char-judge-old-measure-planted``: -809.922 ps and -809.172 ps must
       come out wrong on the extracted netlist, and a copy with
       ``tests/cases/char/old_judge.patch`` takes -809.172 ps for right.
       With the 1e-17 C charge tolerance of the same change the time points
       moved, so the old measure is no longer fooled at -809.922 ps but at
       -809.172 ps, the deepest of its eight false passes there. A scan of
       160 offsets with ``characterise.tcl judge`` (2026-12-21 at commit
       82f5a86) put the edge between -790.922 and -790.672 ps, X wrong at
       every offset below it. Every constraint table was rebuilt at tt and
       ss (make char at commit c8c1add), and the entries that moved by more
       than 2 ps are listed under "Constraint tables" in
       ``doc/characterisation.md``.
   * - R7-2
     - medium
     - The scan adds 25 runs to a bisection of 9.4 to 11 runs a point, 34 to
       82 CPU-s a domino cell and corner, which takes the benchmark to 0.53
       to 0.62 of ecb0196 against the 0.4 bound.
     - Dropped with R7-1.
     - ``make char-bench``. In its run of 2026-12-21 at commit 82f5a86 (two
       runs at a time on cores 2 and 3, while a CI run had cores 0 and 1)
       ecb0196's scripts took 296 CPU-s and the fast method with the new
       judge 105 CPU-s, 0.35 times as much.
   * - R7-3
     - medium
     - The kit reference passed only just in a trial (pooled medians 8.4 %
       at tt and 8.9 % at ss, and3_4 at ss 13.5 % alone), and in kind models
       a missed median cannot be pending.
     - A miss is mended in the characteriser for our cells and the kit's
       alike, or the corner's Liberty is left out with a
       ``kit_and3:liberty:CORNER/present`` row. The report prints each cell's
       median at each corner and traces the largest error. The kit cells run
       on the kit's own grid of each corner, which at ss reaches 5 ns and,
       for and3_4, 1.14 pF.
     - ``signoff run signoff/kit_and3.toml`` in CI, at tt. In ``make
       kit-reference`` of 2026-12-21 at commit 333c168 the median at tt was
       5.00 % (and3_1 5.42 %, and3_2 5.03 %, and3_4 4.75 %).
       At ss the median was 13.3 % (and3_4 17.3 %), our tables faster than
       the kit's almost everywhere, so the ss Liberty is left out and
       listed. The largest error (and3_4 A rise, 5 ns, 0.5 fF, ss: 988 ps
       against 1415 ps) moved by 0.5 % with an RC driver edge and fell to
       773 ps on the kit's schematic, so neither setting explains it
       (``make kit-reference``, ``reports/kit_reference.md``).

Cross-check of the charge-sharing bench
---------------------------------------

``scripts/bench/charge_division.tcl`` adds up the capacitance of ``dyn``,
``n1`` and ``n2`` from the extracted netlist: its wire capacitors, and each
device's junctions, overlaps and gate oxide from the zero-bias figures of the
kit's tt model cards, with half of every conducting channel on each of its
ends. The drop it predicts is dyn's share of the charge that the emptied
nodes take, starting from the levels that the bench measured just before A
rises. ``make crosscheck`` runs it at tt on a copy of the keeper cell with
the keeper fault applied, and fails if the bench's drop is more than 1.5
times off either way.

In the ``make`` run of 2026-12-20 the calculation gave 5.22 fF on ``dyn``,
1.80 fF on ``n1`` and 1.39 fF on ``n2``, and a drop of 0.872 V. The bench
measured 0.800 V, a ratio of 0.92. The keeper cell itself is not held to it.
A separate run of the script on the keeper cell's own extracted netlist and
tt output (``run_deck.tcl``, 2026-12-20) gave a measured drop of 0.391 V
against 0.665 V calculated, because the keeper feeds ``dyn`` while the charge
is shared, and a charge division leaves that current out.

The same holds for the inner precharge cell with its inner precharge fault.
On that copy's extracted netlist and tt output (``run_deck.tcl`` and the
script, 2026-12-20, not part of ``make``) the bench's drop was 0.519 V
against 0.940 V calculated, a ratio of 0.55. With the keeper and its limiter
also deleted from the netlist, the bench gave 0.981 V against 1.005 V, a
ratio of 0.98, which shows that the gap is the keeper's current again.
