# kolm AND3 library: views, extraction and signoff

CELLS    := kolm__and3_domino_keeper_1
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH    ?= tclsh
JOBS     ?= $(shell nproc)

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
REVIEW    := $(patsubst benches/review/%.sp,build/review/%/run.log,$(wildcard benches/review/*.sp))
KEEPERLESS := build/crosscheck/remove_keeper

.PHONY: all views extract crosscheck signoff review test lef clean
.SECONDEXPANSION:

# one stage at a time, each timed
define stage
	@start=$$(date +%s); $(MAKE) --no-print-directory -j$(JOBS) $(1) || exit 1; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"
endef

all:
	$(call stage,views)
	$(call stage,extract)
	$(call stage,crosscheck)
	$(call stage,signoff)

views: $(GDS) $(LEF)

build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.mag scripts/magic/write_views.tcl
	@mkdir -p build/log
	CELL=$* $(MAGIC) scripts/magic/write_views.tcl > build/log/views_$*.log 2>&1 || { tail -5 build/log/views_$*.log; exit 1; }

extract: $(EXTRACTED)

build/extracted/%.spice: cells/$$*/$$*.mag cells/$$*/$$*.spice signoff/kolm.toml
	signoff extract signoff/kolm.toml $*

# The charge division leaves out the keeper's current, which takes back a
# large part of the drop, so the bench is held to it at tt on a copy of the
# keeper cell with the keeper fault applied. The same copy is run at ss for
# the record.
crosscheck: $(KEEPERLESS)/charge_division.txt

$(KEEPERLESS)/charge_division.txt: tests/faults/remove_keeper.patch benches/charge_sharing_keeper.sp \
		scripts/bench/run_deck.tcl scripts/bench/charge_division.tcl signoff/kolm.toml \
		$(wildcard cells/kolm__and3_domino_keeper_1/*)
	rm -rf $(KEEPERLESS)
	mkdir -p $(KEEPERLESS)/project
	cp -r cells signoff lef $(KEEPERLESS)/project/
	patch -s -d $(KEEPERLESS)/project -p1 < tests/faults/remove_keeper.patch
	cd $(KEEPERLESS)/project && signoff extract signoff/kolm.toml kolm__and3_domino_keeper_1 > extract.txt
	for corner in tt ss; do \
		$(TCLSH) scripts/bench/run_deck.tcl $$corner $(KEEPERLESS)/project/build/extracted/kolm__and3_domino_keeper_1.spice \
			benches/charge_sharing_keeper.sp $(KEEPERLESS)/$$corner || exit 1; \
		echo "== keeperless copy at $$corner"; grep -E '^[a-z_]+_(pct|v) += ' $(KEEPERLESS)/$$corner/run.log; \
	done
	$(TCLSH) scripts/bench/charge_division.tcl $(KEEPERLESS)/project/build/extracted/kolm__and3_domino_keeper_1.spice \
		$(KEEPERLESS)/tt/run.log > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

signoff:
	signoff run signoff/kolm.toml

# short decks that test cases of the design review, one folder each
review: $(REVIEW)

build/review/%/run.log: benches/review/%.sp $(EXTRACTED)
	@mkdir -p $(@D)
	cd $(@D) && PDK_ROOT=$(PDK_ROOT) ngspice -b $(CURDIR)/$< > run.log 2>&1
	@echo "== $*"; grep -E '^[a-z0-9_]+ += ' $@

# copy the rebuilt LEF over the committed one after a layout change
lef: $(LEF)
	cp $(LEF) lef/

test:
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
