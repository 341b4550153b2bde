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

.PHONY: all views extract signoff review test lef clean
.SECONDEXPANSION:

# one stage at a time, each timed
define stage
	@start=$$(date +%s); $(MAKE) --no-print-directory -j$(JOBS) $(1) || exit 1; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"
endef

all:
	$(call stage,views)
	$(call stage,extract)
	$(call stage,signoff)

views: $(GDS) $(LEF)

build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.mag scripts/magic/write_views.tcl
	@mkdir -p build/log
	CELL=$* $(MAGIC) scripts/magic/write_views.tcl > build/log/views_$*.log 2>&1 || { tail -5 build/log/views_$*.log; exit 1; }

extract: $(EXTRACTED)

build/extracted/%.spice: cells/$$*/$$*.mag cells/$$*/$$*.spice signoff/kolm.toml
	signoff extract signoff/kolm.toml $*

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
