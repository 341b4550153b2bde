# kolm AND3 library: views, extraction, characterisation, block, signoff and study

include flow/kolm_cells.mk
CELLS     := $(KOLM_CELLS)
PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC     := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH     ?= tclsh
JOBS      ?= $(shell nproc)

# The kit and the flow are checked before anything runs. Without the kit
# Magic loads no technology and still exits 0.
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
KIT_FILES := $(MAGICRC) $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
ifneq ($(filter-out $(wildcard $(KIT_FILES)),$(KIT_FILES)),)
$(error PDK_ROOT: no sky130A kit at $(PDK_ROOT), $(firstword $(filter-out $(wildcard $(KIT_FILES)),$(KIT_FILES))) is missing)
endif
ifeq ($(wildcard $(FLOW_HOME)/Makefile),)
$(error FLOW_HOME: no OpenROAD-flow-scripts at $(FLOW_HOME), $(FLOW_HOME)/Makefile is missing)
endif
endif

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
CDL       := build/cdl/kolm.cdl
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
REVIEW    := $(patsubst benches/review/%.sp,build/review/%/run.log,$(wildcard benches/review/*.sp))
KEEPERLESS := build/crosscheck/remove_keeper

.PHONY: all views extract char char-reference char-bench block crosscheck signoff kit kit-reference study review test lef cdl lib reports clean
.SECONDEXPANSION:

# one stage at a time, each timed
define stage
	@start=$$(date +%s); $(MAKE) --no-print-directory -j$(JOBS) $(1) || exit 1; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"
endef

all:
	$(call stage,views)
	$(call stage,extract)
	$(call stage,char)
	$(call stage,block)
	$(call stage,crosscheck)
	$(call stage,signoff)
	$(call stage,kit)
	$(call stage,study)
	@tail -n 1 build/log/signoff.log
	@tail -n 1 build/log/kit_and3.log

views: $(GDS) $(LEF) $(CDL)

# The kit's magicrc quits with status 0 when it cannot load the technology,
# before our script runs, so the files themselves are checked.
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.mag scripts/magic/write_views.tcl
	@mkdir -p build/log
	rm -f build/gds/$*.gds build/lef/$*.lef
	CELL=$* $(MAGIC) scripts/magic/write_views.tcl < /dev/null > build/log/views_$*.log 2>&1 || { tail -5 build/log/views_$*.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef || \
		{ tail -5 build/log/views_$*.log; echo "views: magic wrote no GDS or LEF for $*"; exit 1; }

$(CDL): scripts/magic/write_cdl.tcl $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice lef/$(cell).lef)
	$(TCLSH) scripts/magic/write_cdl.tcl $@ $(CELLS)

extract: $(EXTRACTED)

build/extracted/%.spice: cells/$$*/$$*.mag cells/$$*/$$*.spice signoff/kolm.toml
	signoff extract signoff/kolm.toml $*

# Characterisation: for each corner and cell one ngspice deck of its arcs,
# pins and leakage and one of its setup and hold checks, each writing a
# result for every run in it, then one Liberty file for each corner
CHAR_DECKS   := $(shell $(TCLSH) scripts/char/characterise.tcl list | tr ' ' /)
CHAR_DONE    := $(CHAR_DECKS:%=build/char/%/done)
CHAR_SCRIPTS := scripts/char/characterise.tcl scripts/char/liberty.tcl scripts/bench/run_deck.tcl scripts/bench/figures.tcl
LIBS         := build/lib/kolm__tt_025C_1v80.lib build/lib/kolm__ss_100C_1v60.lib
CHAR_tt      := $(filter build/char/tt/%,$(CHAR_DONE))
CHAR_ss      := $(filter build/char/ss/%,$(CHAR_DONE))

MODELS       := $(foreach cell,$(CELLS),build/verilog/$(cell)/$(cell).v)

char: $(LIBS) $(MODELS)

build/char/%/done: $(CHAR_SCRIPTS) build/extracted/$$(word 2,$$(subst /, ,$$*)).spice
	$(TCLSH) scripts/char/characterise.tcl run $(subst /, ,$*) $(patsubst %/,%,$(dir $(@D)))

build/lib/kolm__%.lib: $$(CHAR_$$(firstword $$(subst _, ,$$*))) $(CHAR_SCRIPTS) $(wildcard lef/kolm__*.lef)
	$(TCLSH) scripts/char/characterise.tcl liberty $(firstword $(subst _, ,$*)) build/char $@

build/verilog/%.v: $(CHAR_tt) $(CHAR_SCRIPTS) cells/$$*.v
	$(TCLSH) scripts/char/characterise.tcl verilog build/char $(notdir $*) $@

# Every deck again in the reference mode (a 3 ns lead-in, a window of 10 ns
# or more and the 5 ps step), for reports/char_speed.md. Not part of make.
build/char_reference/%/done: $(CHAR_SCRIPTS) build/extracted/$$(word 2,$$(subst /, ,$$*)).spice
	$(TCLSH) scripts/char/characterise.tcl run $(subst /, ,$*) $(patsubst %/,%,$(dir $(@D))) -mode reference

REFERENCE_tt := $(patsubst build/char/%,build/char_reference/%,$(CHAR_tt))
REFERENCE_ss := $(patsubst build/char/%,build/char_reference/%,$(CHAR_ss))

build/char_reference/kolm__%.lib: $$(REFERENCE_$$(firstword $$(subst _, ,$$*))) $(CHAR_SCRIPTS)
	$(TCLSH) scripts/char/characterise.tcl liberty $(firstword $(subst _, ,$*)) build/char_reference $@

build/char_reference/char_speed.md: $(LIBS:build/lib/%=build/char_reference/%) $(LIBS) \
		scripts/char/compare_liberty.tcl scripts/char/speed_report.tcl
	status=0; for lib in $(notdir $(LIBS)); do \
		$(TCLSH) scripts/char/compare_liberty.tcl build/char_reference/$$lib build/lib/$$lib \
			> build/char_reference/$$lib.txt 2>&1 || status=1; \
	done; \
	$(TCLSH) scripts/char/speed_report.tcl "$(RUN_NAME)" $(foreach lib,$(notdir $(LIBS)),build/char_reference/$(lib).txt) > $@.part \
		|| exit 1; \
	mv $@.part $@; cat $@; exit $$status

char-reference: build/char_reference/char_speed.md

# The kit's and3_1, and3_2 and and3_4 through the same characteriser, on
# the netlists that signoff extracts from the kit's layouts, into a
# Liberty of their own for each corner, which signoff holds to the kit's
# tables. They never join lib/, the models or the block.
KIT_DECKS     := $(shell $(TCLSH) scripts/char/characterise.tcl list kit | tr ' ' /)
KIT_CELLS     := $(sort $(foreach deck,$(KIT_DECKS),$(word 2,$(subst /, ,$(deck)))))
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
KIT_DONE      := $(KIT_DECKS:%=build/kit_and3/char/%/done)
KIT_tt        := $(filter build/kit_and3/char/tt/%,$(KIT_DONE))
KIT_ss        := $(filter build/kit_and3/char/ss/%,$(KIT_DONE))
KIT_LIB_tt    := build/kit_and3/lib/kit_and3__tt_025C_1v80.lib
KIT_LIB_ss    := build/kit_and3/lib/kit_and3__ss_100C_1v60.lib
KIT_LIBS      := $(KIT_LIB_tt) $(KIT_LIB_ss)

$(KIT_EXTRACTED): build/extracted/%.spice: signoff/kit_and3.toml
	signoff extract signoff/kit_and3.toml $*

build/kit_and3/char/%/done: $(CHAR_SCRIPTS) build/extracted/$$(word 2,$$(subst /, ,$$*)).spice
	$(TCLSH) scripts/char/characterise.tcl run $(subst /, ,$*) $(patsubst %/,%,$(dir $(@D)))

build/kit_and3/lib/kit_and3__%.lib: $$(KIT_$$(firstword $$(subst _, ,$$*))) $(CHAR_SCRIPTS)
	$(TCLSH) scripts/char/characterise.tcl liberty $(firstword $(subst _, ,$*)) build/kit_and3/char $@ kit

KIT_TRACES    := build/kit_and3/trace/extracted/run.log build/kit_and3/trace/schematic/run.log

# signoff/kit_and3.toml leaves the ss Liberty out (signoff/pending says
# why). The study holds the kit's and3_1 to both.
kit: $(KIT_LIBS) scripts/char/kit_reference.tcl
	@mkdir -p build/log
	signoff run signoff/kit_and3.toml > build/log/kit_and3.log 2>&1; status=$$?; cat build/log/kit_and3.log; \
		[ $$status -eq 0 ] || exit $$status
	$(TCLSH) scripts/char/kit_reference.tcl "$(RUN_NAME)" build/signoff/kit_and3 > build/kit_and3/kit_reference.md.part
	mv build/kit_and3/kit_reference.md.part build/kit_and3/kit_reference.md
	cat build/kit_and3/kit_reference.md

# The largest error of the reference run again with the other driver
# waveform and on the kit's schematic
build/kit_and3/trace/extracted/run.log: benches/kit_trace.sp build/extracted/sky130_fd_sc_hd__and3_4.spice scripts/bench/run_deck.tcl
	$(TCLSH) scripts/bench/run_deck.tcl ss build/extracted/sky130_fd_sc_hd__and3_4.spice $< $(@D)

build/kit_and3/trace/schematic/run.log: benches/kit_trace.sp scripts/bench/run_deck.tcl
	$(TCLSH) scripts/bench/run_deck.tcl ss $(KIT_SPICE) $< $(@D)

# reports/kit_reference.md, from a run at both corners: a copy of
# signoff/kit_and3.toml with the ss Liberty added, whose reference check
# fails at ss. Not part of make.
kit-reference: $(KIT_LIBS) $(KIT_TRACES) scripts/char/kit_reference.tcl signoff/kit_and3.toml
	rm -rf build/kit_and3/with_ss
	mkdir -p build/kit_and3/with_ss
	sed 's|^# The ss Liberty is left out.*|[[corner]]\nname = "ss"\nlib = ["$(KIT_LIB_ss)"]|' \
		signoff/kit_and3.toml > build/kit_and3/with_ss/kit_and3.toml
	grep -q '$(KIT_LIB_ss)' build/kit_and3/with_ss/kit_and3.toml
	-signoff run build/kit_and3/with_ss/kit_and3.toml > build/kit_and3/with_ss/signoff.log 2>&1
	tail -n 1 build/kit_and3/with_ss/signoff.log
	cp -r build/signoff/kit_and3 build/kit_and3/with_ss/signoff
	mkdir -p reports
	$(TCLSH) scripts/char/kit_reference.tcl "$(subst make run,make kit-reference,$(RUN_NAME)), on a copy of signoff/kit_and3.toml with the ss Liberty added" \
		build/kit_and3/with_ss/signoff $(dir $(KIT_TRACES)) > reports/kit_reference.md.part
	mv reports/kit_reference.md.part reports/kit_reference.md
	cat reports/kit_reference.md

# The block wide_and through ORFS on sky130hd, with the committed LEF and
# Liberty and the GDS just built. Every run starts from an empty folder, and
# ORFS runs one job at a time, because its stages are not safe in parallel.
BLOCK_RESULTS := build/block/results/sky130hd/wide_and/base
BLOCK_LOGS    := build/block/logs/sky130hd/wide_and/base
RUN_NAME      = make run of $(shell date +%F) at commit $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)

KIT_LIB_TT    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

block: build/block/trees.txt build/block/wide_and_sta.md build/block/cts.txt build/block/loads.txt build/block/footless_chain.sp

$(BLOCK_RESULTS)/6_final.odb: $(wildcard block/* flow/*) $(GDS) $(wildcard lef/*.lef) lib/kolm__tt_025C_1v80.lib
	rm -rf build/block
	mkdir -p build/block
	$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block \
		> build/block/flow.log 2>&1 || { tail -30 build/block/flow.log; exit 1; }
	grep -E '^(dont_touch|pre_pdn|post_pdn|pre_cts|post_cts)|PSM-0040|PSM-0069' build/block/flow.log

build/block/trees.txt: $(BLOCK_RESULTS)/6_final.odb scripts/block/check_trees.tcl scripts/block/netlist.tcl
	$(TCLSH) scripts/block/check_trees.tcl $(BLOCK_RESULTS)/6_final.v > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

# CTS warns CTS-0041 on a clock net of fewer than two sinks, and a domino X
# that carries a clock is one. No cell may sit on a precharge clock net.
build/block/cts.txt: $(BLOCK_RESULTS)/6_final.odb scripts/block/check_cts.tcl scripts/block/netlist.tcl
	$(TCLSH) scripts/block/check_cts.tcl $(BLOCK_LOGS)/4_1_cts.log $(BLOCK_RESULTS)/6_final.v \
		> $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

# Every earlier-stage X net of the footless tree within the load that the
# precharge clock cell's replica carries
build/block/loads.txt: $(BLOCK_RESULTS)/6_final.odb scripts/block/check_loads.tcl scripts/block/chain_bench.tcl \
		scripts/block/netlist.tcl scripts/bench/figures.tcl lib/kolm__tt_025C_1v80.lib $(KIT_LIB_TT) flow/kolm_cells.mk
	$(TCLSH) scripts/block/check_loads.tcl $(KOLM_PCLK_LOAD_FF) $(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.spef \
		$(KIT_LIB_TT) lib/kolm__tt_025C_1v80.lib > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

# The footless chain bench from the routed footless tree, its clock paths and
# their parasitics. Pins outside the deck take the tt Liberty's capacitance.
build/block/footless_chain.sp: $(BLOCK_RESULTS)/6_final.odb scripts/block/chain_bench.tcl scripts/block/netlist.tcl scripts/bench/figures.tcl \
		lib/kolm__tt_025C_1v80.lib $(wildcard cells/*/*.spice) $(KIT_LIB_TT) $(KIT_SPICE)
	@mkdir -p $(@D)
	$(TCLSH) scripts/block/chain_bench.tcl $(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.spef \
		$(BLOCK_RESULTS)/6_final.sdc $(KIT_LIB_TT) lib/kolm__tt_025C_1v80.lib > $@.part || { rm -f $@.part; exit 1; }
	mv $@.part $@

# OpenSTA times one corner to a process
build/block/figures_%.tcl: $(BLOCK_RESULTS)/6_final.odb scripts/block/sta_corner.tcl scripts/block/sta_paths.tcl scripts/block/routed.tcl \
		lib/kolm__tt_025C_1v80.lib lib/kolm__ss_100C_1v60.lib
	CORNER=$* RESULTS=$(BLOCK_RESULTS) FIGURES=$@.part sta -no_init -exit scripts/block/sta_corner.tcl \
		> build/block/sta_$*.log 2>&1 || { tail -20 build/block/sta_$*.log; exit 1; }
	mv $@.part $@

build/block/wide_and_sta.md: build/block/figures_tt.tcl build/block/figures_ss.tcl scripts/block/sta_report.tcl
	$(TCLSH) scripts/block/sta_report.tcl $@.part "$(RUN_NAME)" build/block/figures_tt.tcl build/block/figures_ss.tcl \
		> build/block/sta.log 2>&1 || { tail -20 build/block/sta.log; exit 1; }
	mv $@.part $@
	cat $@

# Copies of the project with a fault applied, run through their cell's
# charge-sharing bench at tt and ss for the record. Each fault names its cell
# and bench.
FAULT_CELL_remove_keeper              := kolm__and3_domino_keeper_1
FAULT_BENCH_remove_keeper             := charge_sharing_keeper
FAULT_CELL_remove_inner_precharge     := kolm__and3_domino_inner_precharge_1
FAULT_BENCH_remove_inner_precharge    := charge_sharing_inner_precharge

build/crosscheck/%/figures.txt: tests/faults/%.patch benches/charge_sharing_footed.inc benches/charge_sharing_figures.inc \
		scripts/bench/run_deck.tcl signoff/kolm.toml $$(wildcard cells/$$(FAULT_CELL_$$*)/*) \
		benches/$$(FAULT_BENCH_$$*).sp
	rm -rf $(@D)
	mkdir -p $(@D)/project
	cp -r cells signoff lef $(@D)/project/
	patch -s -d $(@D)/project -p1 < $<
	cd $(@D)/project && signoff extract signoff/kolm.toml $(FAULT_CELL_$*) > extract.txt
	for corner in tt ss; do \
		$(TCLSH) scripts/bench/run_deck.tcl $$corner $(@D)/project/build/extracted/$(FAULT_CELL_$*).spice \
			benches/$(FAULT_BENCH_$*).sp $(@D)/$$corner || exit 1; \
		echo "== $* at $$corner"; grep -E '^[a-z_]+_(pct|v) += ' $(@D)/$$corner/run.log; \
	done > $@.part
	mv $@.part $@
	cat $@

# The charge division leaves out the keeper's current, which takes back a
# large part of the drop, so the bench is held to it at tt on the keeperless
# copy.
crosscheck: $(KEEPERLESS)/charge_division.txt build/crosscheck/remove_inner_precharge/figures.txt \
	build/crosscheck/char_step.txt build/crosscheck/char_reference.txt build/crosscheck/clock_capacitance.txt \
	build/crosscheck/constraints.txt \
	build/crosscheck/interface.txt

$(KEEPERLESS)/charge_division.txt: $(KEEPERLESS)/figures.txt scripts/bench/charge_division.tcl scripts/bench/figures.tcl
	$(TCLSH) scripts/bench/charge_division.tcl $(KEEPERLESS)/project/build/extracted/kolm__and3_domino_keeper_1.spice \
		$(KEEPERLESS)/tt/run.log > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

# The CPU time of this characteriser against ecb0196's on the same runs, in
# projects of their own under build/char_bench. A benchmark, not a test.
char-bench: $(EXTRACTED) scripts/char/char_bench.tcl $(CHAR_SCRIPTS)
	$(TCLSH) scripts/char/char_bench.tcl build/char_bench ecb0196 $(JOBS)

# A CLK arc and a data arc of each kind of cell rerun at a 1 ps step in the
# reference mode's window, at the fastest and slowest grid points, against
# the tables at tt
comma := ,
STEP_RUNS_kolm__and3_domino_keeper_1   := clk_fall a_rise
STEP_RUNS_kolm__and3_domino_footless_1 := clk_fall a_rise
STEP_RUNS_kolm__and3_static_1          := a_rise
STEP_RUNS_kolm__domino_pclk_1          := pclk_fall
STEP_CELLS := $(patsubst STEP_RUNS_%,%,$(filter STEP_RUNS_%,$(.VARIABLES)))
STEP_POINTS := 0,48

build/crosscheck/char_step/%/step.txt: $(CHAR_tt) scripts/char/step_check.tcl
	rm -rf $(@D)
	$(TCLSH) scripts/char/characterise.tcl run tt $* leakage,$(subst $(eval) ,$(comma),$(STEP_RUNS_$*)) $(@D) \
		-mode reference -step 1 -points $(STEP_POINTS)
	for run in $(STEP_RUNS_$*); do \
		$(TCLSH) scripts/char/step_check.tcl build/char/tt/$*/$$run/result.tcl $(@D)/$$run/result.tcl $(STEP_POINTS) || exit 1; \
	done > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@

build/crosscheck/char_step.txt: $(STEP_CELLS:%=build/crosscheck/char_step/%/step.txt)
	cat $^ > $@
	cat $@

# Every cell and corner runs its pins and one arc again in the reference
# mode, and the Liberty that takes those runs from there and the rest from
# build/char must agree with the one that make char wrote
CHAR_GUARDS := $(shell $(TCLSH) scripts/char/characterise.tcl guards | tr ' ' /)
GUARD_DONE  := $(foreach guard,$(CHAR_GUARDS),build/crosscheck/char_reference/$(dir $(guard))deck/done)
GUARD_tt    := $(filter build/crosscheck/char_reference/tt/%,$(GUARD_DONE))
GUARD_ss    := $(filter build/crosscheck/char_reference/ss/%,$(GUARD_DONE))

build/crosscheck/char_reference/%/deck/done: $(CHAR_SCRIPTS) build/extracted/$$(notdir $$*).spice
	$(TCLSH) scripts/char/characterise.tcl run $(subst /, ,$*) \
		$(notdir $(filter $*/%,$(CHAR_GUARDS))) build/crosscheck/char_reference/$* -mode reference

build/crosscheck/char_reference/kolm__%.lib: $$(GUARD_$$(firstword $$(subst _, ,$$*))) \
		$$(CHAR_$$(firstword $$(subst _, ,$$*))) $(CHAR_SCRIPTS)
	$(TCLSH) scripts/char/characterise.tcl liberty $(firstword $(subst _, ,$*)) "build/crosscheck/char_reference build/char" $@

build/crosscheck/char_reference.txt: $(LIBS:build/lib/%=build/crosscheck/char_reference/%) $(LIBS) scripts/char/compare_liberty.tcl
	status=0; for lib in $(notdir $(LIBS)); do \
		$(TCLSH) scripts/char/compare_liberty.tcl build/lib/$$lib build/crosscheck/char_reference/$$lib || status=1; \
	done > $@.part 2>&1; grep -E 'PAST|^compare_liberty' $@.part; [ $$status -eq 0 ] || exit 1
	mv $@.part $@

# The keeper cell's CLK capacitance in the tt Liberty against its gates on CLK
build/crosscheck/clock_capacitance.txt: build/lib/kolm__tt_025C_1v80.lib build/extracted/kolm__and3_domino_keeper_1.spice \
		scripts/char/clock_capacitance.tcl scripts/bench/charge_division.tcl
	mkdir -p $(@D)
	$(TCLSH) scripts/char/clock_capacitance.tcl build/extracted/kolm__and3_domino_keeper_1.spice \
		build/lib/kolm__tt_025C_1v80.lib kolm__and3_domino_keeper_1 > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

# Each domino cell's setup and hold on A at tt, run again by our own benches
# at the Liberty's values and 5 ps past them, because signoff's arcs check
# simulates none of the domino constraints
build/crosscheck/constraints.txt: build/lib/kolm__tt_025C_1v80.lib scripts/char/constraint_check.tcl \
		$(wildcard benches/constraints/*.sp) $(EXTRACTED) $(CHAR_SCRIPTS)
	rm -rf build/crosscheck/constraints
	mkdir -p build/crosscheck/constraints
	$(TCLSH) scripts/char/constraint_check.tcl tt build/lib/kolm__tt_025C_1v80.lib build/crosscheck/constraints > $@.part \
		|| { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

# The latch check's figures against report_checks on the same hold paths of
# the routed block at ss
build/crosscheck/interface.txt: $(BLOCK_RESULTS)/6_final.odb flow/kolm_interface.tcl scripts/block/interface_check.tcl \
		scripts/block/interface_paths.tcl scripts/block/routed.tcl lib/kolm__ss_100C_1v60.lib
	mkdir -p $(@D)
	RESULTS=$(BLOCK_RESULTS) sta -no_init -no_splash -exit scripts/block/interface_check.tcl > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

signoff:
	@mkdir -p build/log
	signoff run signoff/kolm.toml > build/log/signoff.log 2>&1; status=$$?; cat build/log/signoff.log; exit $$status

# The study report from signoff's figures, with the lesson's gates run at tt,
# and the footless chain's contention charge held at tt to the inputs-high
# current times the overlap, from the figures of the same signoff run
study: build/study/and3_study.md build/study/contention.txt

build/study/contention.txt: build/signoff/kolm/report.json scripts/bench/contention_check.tcl scripts/bench/figures.tcl
	mkdir -p $(@D)
	$(TCLSH) scripts/bench/contention_check.tcl build/signoff/kolm/spec/values.csv > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

build/study/lesson_tt/run.log: benches/lesson_domino.sp benches/lesson_domino_cells.spice scripts/bench/run_deck.tcl
	$(TCLSH) scripts/bench/run_deck.tcl tt benches/lesson_domino_cells.spice benches/lesson_domino.sp $(@D)

build/study/and3_study.md: build/study/lesson_tt/run.log scripts/study/report.tcl build/signoff/kolm/report.json $(KIT_LIBS)
	$(TCLSH) scripts/study/report.tcl build/signoff/kolm/spec/values.csv build/signoff/kolm/report.json \
		build/study/lesson_tt/run.log $@ "$(RUN_NAME)" > build/study/report.out || { cat build/study/report.out; exit 1; }

# short decks that test cases of the design review, one folder each
review: $(REVIEW)

build/review/%/run.log: benches/review/%.sp $(EXTRACTED)
	@mkdir -p $(@D)
	cd $(@D) && ngspice -b $(CURDIR)/$< > run.log 2>&1
	@echo "== $*"; grep -E '^[a-z0-9_]+ += ' $@

# copy the rebuilt LEF over the committed one after a layout change, and the
# rebuilt CDL after a schematic change
lef: $(LEF)
	cp $(LEF) lef/

cdl: $(CDL)
	mkdir -p cdl
	cp $(CDL) cdl/

# copy the block's timing report and the study over the committed ones, and
# the footless chain bench built from the routed block over benches/
reports: build/block/wide_and_sta.md build/study/and3_study.md build/block/footless_chain.sp build/char_reference/char_speed.md
	mkdir -p reports
	cp build/block/wide_and_sta.md build/study/and3_study.md build/char_reference/char_speed.md reports/
	cp build/block/footless_chain.sp benches/footless_chain.sp

# copy the rebuilt Liberty and Verilog models over the committed ones after
# a change to the cells or the characteriser
lib: $(LIBS) $(MODELS)
	mkdir -p lib
	cp $(LIBS) lib/
	for cell in $(CELLS); do cp build/verilog/$$cell/$$cell.v cells/$$cell/; done

# The tests route a small design with the built GDS, and the planted
# don't-use case writes a Liberty from the characterisation results
test: $(GDS) $(LIBS)
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
