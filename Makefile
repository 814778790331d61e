# reed-slice build
#   make          GDS, LEF, extracted netlist, Liberty and timed Verilog of every cell
#   make test     every view, the tcltest suite, then the whole signoff run
#   make layout   redraw every .mag from its drawing script
#   make commit   copy the built LEF, Liberty and Verilog over the committed ones
#   make block    place and route the demonstration block on the library's cells
#   make sizing   dt_inv_1 sizing bench at the five corners
#   make review   the runs behind the second-review table of doc/design_review.rst

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CELLS := dt_inv_1 dt_buf_1 tie_1 rs_fill_1 rs_fill_2 rs_fill_4
FILLS := rs_fill_1 rs_fill_2 rs_fill_4
LOGIC := $(filter-out $(FILLS),$(CELLS))
CONFIG := signoff/reed_slice.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS ?= $(shell n=$$(nproc); echo $$(( n > 1 ? n - 1 : 1 )))
CORNERS := tt_025C_0v50 ss_000C_0v45 ff_070C_0v55 sf_070C_0v45 fs_070C_0v45

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/reed_slice__%.lib)
VERILOG := $(LOGIC:%=build/verilog/%.v)
TYPICAL := build/lib/reed_slice__tt_025C_0v50.lib

.PHONY: all views extract char verilog relaxed block layout commit sizing review test tcltest signoff pending clean
.DELETE_ON_ERROR:
.SECONDARY: $(CORNERS:%=build/char/%/done)
.SECONDEXPANSION:

all: views extract char verilog relaxed

views: $(GDS) $(LEF)

build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.mag scripts/views.tcl
	CELL=$* MAG=$< GDS=build/gds/$*.gds LEF=build/lef/$*.lef $(MAGIC) scripts/views.tcl

extract: $(EXTRACTED)

build/extracted/%.spice: cells/$$*/$$*.mag cells/$$*/$$*.cdl
	signoff extract $(CONFIG) $*

char: $(LIBS)

DESCRIPTIONS := $(foreach cell,$(LOGIC),cells/$(cell)/$(cell).char build/lef/$(cell).lef)

build/char/%/done: $(EXTRACTED) $(DESCRIPTIONS) scripts/characterise.tcl scripts/char.tcl scripts/common.tcl
	tclsh scripts/characterise.tcl $* $(LOGIC)
	touch $@

build/lib/reed_slice__%.lib: build/char/%/done scripts/write_liberty.tcl scripts/liberty.tcl
	tclsh scripts/write_liberty.tcl $* $@ $(foreach cell,$(LOGIC),build/char/$*/$(cell).tcl)

verilog: $(VERILOG)

build/verilog/%.v: $(TYPICAL) scripts/write_verilog.tcl scripts/liberty.tcl
	mkdir -p build/verilog
	tclsh scripts/write_verilog.tcl $* $(TYPICAL) $@

MAGS := $(foreach cell,$(LOGIC),cells/$(cell)/$(cell).mag) -neighbour cells/dt_inv_1/dt_inv_1.mag $(foreach cell,$(FILLS),-fill cells/$(cell)/$(cell).mag)

relaxed:
	mkdir -p build
	tclsh scripts/check_relaxed.tcl -report build/library_report.rst $(MAGS); status=$$?; cat build/library_report.rst; exit $$status

BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/results/reed_slice/demo/base
CORNER_LIBS := $(foreach corner,$(CORNERS),$(corner) $(CURDIR)/build/lib/reed_slice__$(corner).lib)

# Take the smallest max_fanout of the corner libraries in a rule of its own, so that a failure stops make
build/fanout_limit.txt: $(LIBS) scripts/fanout_limit.tcl scripts/liberty.tcl
	mkdir -p build
	tclsh scripts/fanout_limit.tcl $(LIBS) > $@

# The demonstration block is placed and routed afresh each time, then held to Liberty's limits
block: views $(LIBS) build/fanout_limit.txt
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	limit=$$(cat build/fanout_limit.txt) && \
	  (cat flow/designs/demo/constraint.sdc; \
	  echo "# The smallest max_fanout of the corner libraries, from scripts/fanout_limit.tcl"; \
	  echo "set_max_fanout $$limit [current_design]") > $(BLOCK)/demo.sdc
	cd $(BLOCK) && $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/designs/demo/config.mk \
	  SDC_FILE=$(CURDIR)/$(BLOCK)/demo.sdc NUM_CORES=$(JOBS) > flow.log 2>&1 || (tail -n 40 flow.log; exit 1)
	ODB=$(BLOCK_RESULTS)/6_final.odb SDC=$(BLOCK_RESULTS)/6_final.sdc CORNER_LIBS="$(CORNER_LIBS)" \
	  openroad -no_splash -exit scripts/check_block.tcl > $(BLOCK)/check.log 2>&1 || (cat $(BLOCK)/check.log; exit 1)
	grep '^check_block:' $(BLOCK)/check.log

layout:
	for cell in $(CELLS); do $(MAGIC) cells/$$cell/$$cell.tcl || exit 1; done

commit: $(LEF) $(LIBS) $(VERILOG) relaxed
	cp build/library_report.rst doc/library_report.rst
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	for cell in $(LOGIC); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done
	mkdir -p lib
	cp $(LIBS) lib/

# Each corner's run prints 20 lines, one for each of the 5 nfet and 4 pfet widths
sizing:
	mkdir -p build/sizing
	rm -f build/sizing/report.txt
	for corner in $(CORNERS); do \
	  tclsh scripts/corner_header.tcl $$corner build/sizing/$$corner/corner.sp >&2 || exit 1; \
	  (cd build/sizing/$$corner && ngspice -b $(CURDIR)/benches/dt_inv_1_sizing.sp > run.log 2>&1) || exit 1; \
	done
	tclsh scripts/bench_report.tcl build/sizing/report.txt '^wn = ' $(foreach corner,$(CORNERS),$(corner) build/sizing/$(corner)/run.log 20)

# Each review deck with the lines it prints: 2 temperatures by 3 ratios, and 3 fan-outs
REVIEW := ratio_temperature:6 fanout_level:3
REVIEW_DECKS := $(foreach item,$(REVIEW),$(firstword $(subst :, ,$(item))))
REVIEW_LOGS := $(foreach item,$(REVIEW),$(subst :, build/review/$(firstword $(subst :, ,$(item))).log ,$(item)))

review:
	mkdir -p build/review
	rm -f build/review/report.txt
	for deck in $(REVIEW_DECKS); do \
	  (cd build/review && ngspice -b $(CURDIR)/benches/review/$$deck.sp > $$deck.log 2>&1) || exit 1; \
	done
	tclsh scripts/bench_report.tcl build/review/report.txt '_pct = ' $(REVIEW_LOGS)

test:
	scripts/stage views $(MAKE) -j$(JOBS) views extract
	scripts/stage characterisation $(MAKE) -j$(JOBS) char verilog
	scripts/stage relaxed $(MAKE) relaxed
	scripts/stage block $(MAKE) block
	scripts/stage tcltest $(MAKE) tcltest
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
