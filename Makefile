# reed-slice build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
LISTED_CELLS := $(shell tclsh scripts/lists.tcl cells)
LISTED_LOGIC := $(shell tclsh scripts/lists.tcl logic)
LISTED_FILLS := $(shell tclsh scripts/lists.tcl fills)
LISTED_FLOPS := $(shell tclsh scripts/lists.tcl flops || echo failed)
LISTED_CORNERS := $(shell tclsh scripts/lists.tcl corners)
ifeq ($(and $(LISTED_CELLS),$(LISTED_LOGIC),$(LISTED_CORNERS)),)
$(error scripts/lists.tcl could not list the cells and corners)
endif
ifneq ($(filter failed,$(LISTED_FLOPS)),)
$(error scripts/lists.tcl could not list the flops)
endif
CELLS := $(LISTED_CELLS)
LOGIC := $(LISTED_LOGIC)
FILLS := $(LISTED_FILLS)
FLOPS := $(LISTED_FLOPS)
CORNERS := $(LISTED_CORNERS)
CONFIG := signoff/reed_slice.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/reed_slice__%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
TYPICAL := build/lib/reed_slice__tt_025C_0v50.lib

.PHONY: $(SIDE_STAGES:%=stage-%) all views extract char verilog benches relaxed report drive block layout commit sizing sizing-pnor sizing-tg sizing-carry sizing-dff islands review path nodes datasheets bipolar test tcltest signoff pending clean
.DELETE_ON_ERROR:
.SECONDARY: $(RESULTS) $(CORNERS:%=build/char/%/waveform.tcl)
.SECONDEXPANSION:

all: views extract char verilog benches report

views: $(GDS) $(LEF)

build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.mag scripts/views/views.tcl scripts/magfile.tcl
	CELL=$* MAG=$< GDS=build/gds/$*.gds LEF=build/lef/$*.lef $(MAGIC) scripts/views/views.tcl

extract: $(EXTRACTED)

build/extracted/%.spice: cells/$$*/$$*.mag cells/$$*/$$*.cdl
	signoff extract $(CONFIG) $*

char: $(LIBS)

# One job shapes each corner's driver waveforms, then one job a cell and corner characterises it;
# dt_inv_1 goes first at each corner, because the others' fan-out load and equivalent capacitance
# are measured against it
CHARACTERISER := scripts/characterise/characterise.tcl scripts/characterise/engine.tcl scripts/common.tcl
RESULTS := $(foreach corner,$(CORNERS),$(foreach cell,$(LOGIC),build/char/$(corner)/$(cell).tcl))

build/char/%/waveform.tcl: build/extracted/dt_inv_1.spice $(CHARACTERISER)
	tclsh scripts/characterise/characterise.tcl $* -waveform

# A flop takes the sequential characteriser, which needs dt_inv_1's results as the others do
SEQUENTIAL := scripts/characterise/sequential.tcl scripts/characterise/bisect.tcl scripts/characterise/engine.tcl scripts/common.tcl
define characterise_cell
build/char/$(1)/$(2).tcl: build/char/$(1)/waveform.tcl build/extracted/$(2).spice build/extracted/dt_inv_1.spice cells/$(2)/$(2).char build/lef/$(2).lef $(if $(filter-out dt_inv_1,$(2)),build/char/$(1)/dt_inv_1.tcl) $(if $(filter $(2),$(FLOPS)),$(SEQUENTIAL),$(CHARACTERISER))
	tclsh scripts/characterise/$(if $(filter $(2),$(FLOPS)),sequential,characterise).tcl $(1) $(2)
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(LOGIC),$(eval $(call characterise_cell,$(corner),$(cell)))))

build/lib/reed_slice__%.lib: $(foreach cell,$(LOGIC),build/char/%/$(cell).tcl) scripts/liberty/write_liberty.tcl scripts/liberty/library.tcl
	tclsh scripts/liberty/write_liberty.tcl $* $@ $(foreach cell,$(LOGIC),build/char/$*/$(cell).tcl)

verilog: $(VERILOG)

$(LOGIC:%=build/verilog/%.v): build/verilog/%.v: $(TYPICAL) scripts/liberty/write_verilog.tcl scripts/liberty/library.tcl
	tclsh scripts/liberty/write_verilog.tcl $* $(TYPICAL) $@

$(FILLS:%=build/verilog/%.v): build/verilog/%.v: scripts/liberty/write_verilog.tcl
	tclsh scripts/liberty/write_verilog.tcl -fill $* $@

benches: build/benches/levels.sp build/benches/vddmin.sp

# The level deck drives each input from the weakest cell that Liberty lets drive it, so it reads the
# corner libraries
build/benches/levels.sp build/benches/vddmin.sp &: $(foreach cell,$(LOGIC),cells/$(cell)/$(cell).char cells/$(cell)/$(cell).cdl) $(LIBS) scripts/benches/write_benches.tcl scripts/benches/margins.tcl scripts/liberty/library.tcl
	tclsh scripts/benches/write_benches.tcl build/benches $(LIBS:%=-liberty %) $(LOGIC)

MAGS := $(foreach cell,$(LOGIC),cells/$(cell)/$(cell).mag) -neighbour cells/dt_inv_1/dt_inv_1.mag $(foreach cell,$(FILLS),-fill cells/$(cell)/$(cell).mag)

relaxed:
	mkdir -p build
	tclsh scripts/relaxed/check_relaxed.tcl -report build/report/relaxed.rst $(MAGS); status=$$?; cat build/report/relaxed.rst; exit $$status

# Library report from the relaxed-rule checker, the characteriser's results and the bipolar estimate
report: relaxed bipolar
	tclsh scripts/report/library_report.tcl build/library_report.rst build/report/relaxed.rst build/bipolar/report.rst

BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/results/reed_slice/demo/base
FLOW_LIBS := $(CORNERS:%=build/flow_lib/reed_slice__%.lib)
CORNER_LIBS := $(foreach corner,$(CORNERS),$(corner) $(CURDIR)/build/flow_lib/reed_slice__$(corner).lib)

# Flow copies of the corner libraries, each pin carrying its smallest max_fanout over the corners,
# in a rule of its own, so that a failure stops make
$(FLOW_LIBS) &: $(LIBS) scripts/liberty/flow_libraries.tcl scripts/liberty/library.tcl
	tclsh scripts/liberty/flow_libraries.tcl build/flow_lib $(LIBS)

# Early copies of the corner libraries, every input at its delay-equivalent capacitance, which the
# block check reads as each corner's -min library for hold
EARLY_LIBS := $(CORNERS:%=build/early_lib/reed_slice__%.lib)
CORNER_EARLY_LIBS := $(foreach corner,$(CORNERS),$(corner) $(CURDIR)/build/early_lib/reed_slice__$(corner).lib)

build/early_lib/reed_slice__%.lib: $(foreach cell,$(LOGIC),build/char/%/$(cell).tcl) scripts/liberty/early_libraries.tcl scripts/liberty/library.tcl
	tclsh scripts/liberty/early_libraries.tcl $* $@ $(foreach cell,$(LOGIC),build/char/$*/$(cell).tcl)

# The demonstration block is placed and routed afresh each time, then held to Liberty's limits and
# timed at every corner, hold on the early libraries
block: views $(FLOW_LIBS) $(EARLY_LIBS)
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	cd $(BLOCK) && $(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/designs/demo/config.mk NUM_CORES=$(JOBS) \
	  REED_CELLS="$(CELLS)" REED_CORNERS="$(CORNERS)" > flow.log 2>&1 || (tail -n 40 flow.log; exit 1)
	ODB=$(BLOCK_RESULTS)/6_final.odb SDC=$(BLOCK_RESULTS)/6_final.sdc SPEF=$(BLOCK_RESULTS)/6_final.spef \
	  CORNER_LIBS="$(CORNER_LIBS)" EARLY_LIBS="$(CORNER_EARLY_LIBS)" \
	  openroad -no_splash -exit scripts/block/check_block.tcl > $(BLOCK)/check.log 2>&1 || (cat $(BLOCK)/check.log; exit 1)
	grep '^check_block:' $(BLOCK)/check.log

layout:
	for cell in $(CELLS); do $(MAGIC) cells/$$cell/$$cell.tcl || exit 1; done

commit: $(LEF) $(LIBS) $(VERILOG) benches report datasheets
	cp build/library_report.rst doc/library_report.rst
	rm -rf doc/datasheets
	mkdir -p doc/datasheets
	cp build/datasheets/* doc/datasheets/
	cp build/benches/levels.sp build/benches/vddmin.sp benches/
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done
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
	tclsh scripts/benches/bench_report.tcl build/sizing/report.txt '^wn = ' $(foreach corner,$(CORNERS),$(corner) build/sizing/$(corner)/run.log 20)

# The ratioed cells are sized at the five corners and also at fs and sf cold, where the ratio must
# hold as well. Each deck prints one line a size: 4 load finger counts by 2 widths by 3 gate lengths
# by 3 pull-down counts for dt_pnor2_1, 2 load finger counts by 2 widths by 2 gate lengths for
# dt_pnor3_1.
# The cold points are not signoff corners, so they are written as corners of a limits file of their
# own, from which corner_header.tcl writes their headers.
PNOR_COLD := fs_000C_0v45 sf_000C_0v45
PNOR_POINTS := $(CORNERS) $(PNOR_COLD)
PNOR_DECKS := dt_pnor2_1:72 dt_pnor3_1:8
PNOR_NAMES := $(foreach item,$(PNOR_DECKS),$(firstword $(subst :, ,$(item))))
PNOR_LOGS := $(foreach item,$(PNOR_DECKS),$(foreach point,$(PNOR_POINTS),\
  $(firstword $(subst :, ,$(item)))/$(point) build/sizing_pnor/$(point)/$(firstword $(subst :, ,$(item))).log $(lastword $(subst :, ,$(item)))))

sizing-pnor:
	rm -rf build/sizing_pnor
	mkdir -p build/sizing_pnor
	printf '[[corner]]\nname = "%s_000C_0v45"\nprocess = "%s"\nvdd = 0.45\ntemp = 0\n\n' fs fs sf sf > build/sizing_pnor/cold.toml
	for point in $(CORNERS); do \
	  tclsh scripts/corner_header.tcl $$point build/sizing_pnor/$$point/corner.sp >&2 || exit 1; \
	done
	for point in $(PNOR_COLD); do \
	  tclsh scripts/corner_header.tcl $$point build/sizing_pnor/$$point/corner.sp build/sizing_pnor/cold.toml >&2 || exit 1; \
	done
	for point in $(PNOR_POINTS); do \
	  printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > build/sizing_pnor/$$point/.spiceinit; \
	  for deck in $(PNOR_NAMES); do echo $$point $$deck; done; \
	done | xargs -n 2 -P $(JOBS) sh -c 'cd build/sizing_pnor/$$0 && ngspice -b $(CURDIR)/benches/$${1}_sizing.sp > $$1.log 2>&1'
	tclsh scripts/benches/bench_report.tcl build/sizing_pnor/report.txt '^load_fingers = ' $(PNOR_LOGS)

# The TG cells are sized at the five corners: ss_000C_0v45 for delay, sf_070C_0v45 and fs_070C_0v45
# for the levels of the pass-gate nodes, with the island model of each DT stage. The deck prints one
# line a size: 6 pass gates by 2 first stages.
sizing-tg:
	rm -rf build/sizing_tg
	for corner in $(CORNERS); do \
	  tclsh scripts/corner_header.tcl $$corner build/sizing_tg/$$corner/corner.sp >&2 || exit 1; \
	  tclsh scripts/benches/islands.tcl build/sizing_tg/$$corner/islands.sp >&2 || exit 1; \
	  printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > build/sizing_tg/$$corner/.spiceinit; \
	  echo $$corner; \
	done | xargs -n 1 -P $(JOBS) sh -c 'cd build/sizing_tg/$$0 && ngspice -b $(CURDIR)/benches/tg_sizing.sp > run.log 2>&1'
	tclsh scripts/benches/bench_report.tcl build/sizing_tg/report.txt '^pass_nf = ' $(foreach corner,$(CORNERS),$(corner) build/sizing_tg/$(corner)/run.log 12)

# The carry bench times every carry structure of the integrator at ss_000C_0v45 on the schematic,
# the chosen one at the five corners, and the flop's node levels, setup and select-line current at
# the five corners, then prints the choice. It needs the extracted TG cells for the review's stand-ins.
sizing-carry: $(EXTRACTED)
	rm -rf build/carry
	JOBS=$(JOBS) tclsh scripts/benches/carry.tcl build/carry
	tclsh scripts/benches/bench_report.tcl build/carry/report.txt '^(delay_ns|q_rise_ns|master_pct|setup_rise_ns|inverter_na) = ' $$(cat build/carry/logs.txt)
	tclsh scripts/benches/carry.tcl -choose build/carry/report.txt | tee build/carry/choice.txt
	{ echo "# Carry bench report, written by make sizing-carry: the checked lines of every run, then the choice"; \
	  cat build/carry/report.txt; grep '^choice = ' build/carry/choice.txt; } > build/carry/summary.txt

# FO4 check of the island model against the extracted dt_inv_1, dt_inv_4 and dt_buf_1
islands: $(EXTRACTED)
	tclsh scripts/benches/islands_check.tcl build/islands

# The flop's sizing bench: storage-node levels at the five corners in both clock phases with both
# stored values, clock-to-Q, setup and hold at ss_000C_0v45 and ff_070C_0v55, and capture at 0.30 V,
# for each sizing tried, on the schematic of benches/carry/cells.sp
sizing-dff:
	rm -rf build/dff
	JOBS=$(JOBS) tclsh scripts/benches/dff.tcl build/dff
	tclsh scripts/benches/bench_report.tcl build/dff/report.txt '^master_pct = ' $$(cat build/dff/logs.txt)

# Each review deck with the lines it prints: 2 temperatures by 3 ratios, and 3 fan-outs
REVIEW := ratio_temperature:6 fanout_level:3
REVIEW_DECKS := $(foreach item,$(REVIEW),$(firstword $(subst :, ,$(item))))
REVIEW_LOGS := $(foreach item,$(REVIEW),$(subst :, build/review/$(firstword $(subst :, ,$(item))).log ,$(item)))

review:
	mkdir -p build/review
	rm -f build/review/report.txt
	printf '.include "%s"\n' "$$(tclsh scripts/model_header.tcl fs_070C_0v45)" > build/review/models.spice
	for deck in $(REVIEW_DECKS); do \
	  (cd build/review && ngspice -b $(CURDIR)/benches/review/$$deck.sp > $$deck.log 2>&1) || exit 1; \
	done
	tclsh scripts/benches/bench_report.tcl build/review/report.txt '_pct = ' $(REVIEW_LOGS)

# Path bench at the corners of its specification section, and the flop-to-flop hold case of
# benches/path/hold.txt at the fast and skewed corners
path: $(EXTRACTED) $(LIBS) $(EARLY_LIBS)
	tclsh scripts/path/path_bench.tcl

# dt_inv_1 driving one input of every cell, at every corner
drive: $(EXTRACTED) $(LIBS)
	tclsh scripts/benches/drive_check.tcl build/drive/report.txt

# Internal node levels of the cells whose descriptions name nodes, at every corner
nodes: $(EXTRACTED)
	tclsh scripts/benches/node_levels.tcl build/nodes/report.txt

# Datasheets of every cell with outputs, and the index. The bench figures come from signoff sim runs
# made here, never from the report of signoff run, which empties its folder first and checks these
# pages. signoff sim exits non-zero while rows of cells not drawn yet give no value, so its status
# is not taken; the generator fails on any row of a listed cell that has no figure.
SIM_LEVELS := build/signoff/reed_slice.sim.levels/spec/values.csv
SIM_VDDMIN := build/signoff/reed_slice.sim.vddmin/spec/values.csv
datasheets: $(LIBS) $(LEF)
	rm -rf build/signoff/reed_slice.sim.levels build/signoff/reed_slice.sim.vddmin
	mkdir -p build/sim
	signoff sim $(CONFIG) levels > build/sim/levels.log 2>&1; tail -n 1 build/sim/levels.log
	signoff sim $(CONFIG) vddmin > build/sim/vddmin.log 2>&1; tail -n 1 build/sim/vddmin.log
	tclsh scripts/datasheet/datasheet.tcl build/datasheets $(SIM_LEVELS) $(SIM_VDDMIN)

# Vertical bipolar current of every DT device, one ngspice session a corner
bipolar: $(EXTRACTED) $(RESULTS)
	mkdir -p build/bipolar
	tclsh scripts/bipolar/bipolar.tcl -corners | xargs -n 1 -P $(JOBS) tclsh scripts/bipolar/bipolar.tcl
	tclsh scripts/bipolar/report.tcl build/bipolar/report.rst
	cat build/bipolar/report.rst

# The stages after characterisation that do not feed each other run side by side, each printing its
# output whole when it ends. The datasheets read the library report, and the test suite reads the
# library report and the routed block.
SIDE_STAGES := report block path drive nodes datasheets tcltest

test:
	scripts/stage views $(MAKE) views extract
	scripts/stage characterisation $(MAKE) char verilog benches
	$(MAKE) $(SIDE_STAGES:%=stage-%)
	scripts/stage signoff $(MAKE) signoff
	$(MAKE) pending

$(SIDE_STAGES:%=stage-%): stage-%:
	scripts/stage -log $* $(MAKE) $*

stage-datasheets: stage-report
stage-tcltest: stage-report stage-block

tcltest:
	JOBS=$(JOBS) tclsh tests/all.tcl

signoff:
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.txt
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
