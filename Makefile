# reed-slice build
#   make          GDS, LEF and extracted netlist of every cell
#   make test     tcltest suite, every view, then the whole signoff run
#   make layout   redraw every .mag from its drawing script
#   make lef      copy the built LEF over the committed one
#   make sizing   dt_inv_1 sizing bench at the five corners
#   make review   the runs behind the second-review table of doc/design_review.rst

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CELLS := dt_inv_1
CONFIG := signoff/reed_slice.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS ?= $(shell n=$$(nproc); echo $$(( n > 1 ? n - 1 : 1 )))
CORNERS := tt_025C_0v50 ss_000C_0v45 ff_070C_0v55 sf_070C_0v45 fs_070C_0v45

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all views extract layout lef sizing review test tcltest signoff pending clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views extract

views: $(GDS) $(LEF)

build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.mag scripts/views.tcl
	CELL=$* MAG=$< GDS=build/gds/$*.gds LEF=build/lef/$*.lef $(MAGIC) scripts/views.tcl

extract: $(EXTRACTED)

build/extracted/%.spice: cells/$$*/$$*.mag cells/$$*/$$*.cdl
	signoff extract $(CONFIG) $*

layout:
	for cell in $(CELLS); do $(MAGIC) cells/$$cell/$$cell.tcl || exit 1; done

lef: $(LEF)
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done

sizing:
	mkdir -p build/sizing
	for corner in $(CORNERS); do \
	  tclsh scripts/corner_header.tcl $$corner build/sizing/$$corner/corner.sp >&2 || exit 1; \
	  (cd build/sizing/$$corner && ngspice -b $(CURDIR)/benches/dt_inv_1_sizing.sp > run.log 2>&1) || exit 1; \
	  grep '^wn = ' build/sizing/$$corner/run.log | sed "s/^/$$corner /"; \
	done | tee build/sizing/report.txt

review:
	mkdir -p build/review
	for deck in ratio_temperature fanout_level; do \
	  (cd build/review && ngspice -b $(CURDIR)/benches/review/$$deck.sp > $$deck.log 2>&1) || exit 1; \
	  grep -E '_pct = ' build/review/$$deck.log; \
	done | tee build/review/report.txt

test:
	scripts/stage tcltest $(MAKE) tcltest
	scripts/stage views $(MAKE) -j$(JOBS) all
	scripts/stage signoff $(MAKE) signoff
	$(MAKE) pending

tcltest:
	tclsh tests/all.tcl

signoff:
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.txt
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
