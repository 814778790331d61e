# reed-slice

reed-slice is a sub-threshold standard-cell library for SKY130 that runs at 0.50 V. Its cells use dynamic-threshold MOS (DTMOS) devices, whose body is tied to the gate, and transmission-gate logic. The library is built into a bit-sliced 8-bit integrator, drawn in Magic as pitch-matched slices, which is compared with the same RTL synthesised onto sky130_fd_sc_hd.

The specification is doc/spec.rst. It gives the supply, the corners, the bit pitch, the band plan of every cell, the relaxed drawing rules and the margin limits. doc/design_review.rst tracks the findings of the design reviews of the plan.

## Cells

| cell | function | state |
|---|---|---|
| dt_inv_1 | Y = !A | drawn, LVS and DRC clean, characterised at five corners, levels and lowest supply met |
| dt_inv_4 | Y = !A | drawn at 13 sites, LVS and DRC clean, characterised at five corners, levels and lowest supply met (2.21 % at fs_070C_0v45 and 0.175 V at ss_000C_0v45 in `signoff sim` of the level and lowest-supply benches with signoff 1.6c) |
| dt_pnor2_1 | Y = !(A \| B) | drawn at 47 sites (235.2 um²) with 15 pull-down fingers on each input and a load of 14 pfet fingers of 0.64 um by 0.20 um, LVS and DRC clean, characterised at five corners, levels and lowest supply met (9.23 % at fs_070C_0v45, 8.94 % at sf_070C_0v45 and 0.210 V at ss_000C_0v45, same run); its output rises in 2252 ns into 7.44 fF at ss_000C_0v45, inside the library's largest slew of 2400 ns; the arcs capacitance items at sf_070C_0v45 are pending as a signoff fault (signoff/pending) |
| dt_pnor3_1 | Y = !(A \| B \| C) | drawn at 65 sites (325.3 um²) with 14 pull-down fingers on each input and a DT load of two fingers of 0.6 um by 0.23 um, LVS and DRC clean, characterised at five corners, levels and lowest supply met (8.02 % at sf_070C_0v45, 6.71 % at fs_070C_0v45 and 0.230 V at ss_000C_0v45, same run) |
| tg_mux2_1 | X = S ? A1 : A0 | drawn at 25 sites (125.1 um²), LVS and DRC clean, characterised at five corners, levels and lowest supply met (6.04 % at fs_070C_0v45 and 0.205 V at ss_000C_0v45, same run); its pass-gate node stays within 5.91 % of its rail at every corner (`make nodes`) |
| tg_xor2_1 | X = A ^ B | drawn at 26 sites (130.1 um²), LVS and DRC clean, characterised at five corners, levels and lowest supply met (6.28 % at fs_070C_0v45 and 0.230 V at ss_000C_0v45, same run); its pass-gate node stays within 8.07 % of its rail at every corner (`make nodes`) |
| dt_buf_1 | X = A | as dt_inv_1 |
| fa_1 | SUM = A ^ B ^ CIN, COUT = majority | drawn at 79 sites (395.4 um²) as the carry bench chose it (own complements of A, B and CIN, one-finger DT pass devices, and an inverter for the select complement so that the XOR node drives one input), LVS and DRC clean, characterised at five corners, levels and lowest supply met (6.40 % at fs_070C_0v45 and 0.215 V at ss_000C_0v45, same run); every pass-gate node within 9.52 % of its rail at every corner (`make nodes`) |
| cmos_inv_1 | Y = !A | drawn at 13 sites (65.06 um²) with body-tied devices sized at the hot skewed corners (six 1.0 um pfet fingers, one 1.89 um nfet; benches/cmos_inv_1/README.md), LVS and DRC clean, characterised at five corners, levels and lowest supply met (7.85 % at sf_070C_0v45 and 0.210 V at ss_000C_0v45, same run) |
| dt_dff_1 | Q = D at the rising edge of CLK | drawn at 57 sites (285.3 um²), LVS and DRC clean, characterised at five corners with clock-to-Q, setup, hold and pulse-width tables, levels and lowest supply met (6.48 % at fs_070C_0v45 and 0.220 V at ss_000C_0v45, same run); every storage node stays within 7.1 % of its rail in both clock phases with both stored values at every corner (`make nodes`) |
| tie_1 | HI = 1, LO = 0 | drawn, LVS and DRC clean, characterised at five corners |
| rs_fill_1, rs_fill_2, rs_fill_4 | none | drawn, clean between gate cells |

The six central cells (dt_inv_1, dt_inv_4, dt_pnor2_1, dt_pnor3_1, tg_xor2_1 and tg_mux2_1) pass every check of `signoff run signoff/reed_slice.toml` (signoff 1.6c), apart from the arcs capacitance items of dt_pnor2_1 at sf_070C_0v45, which signoff/pending holds as a signoff fault. The planted fault mux_inputs_swapped is caught by the logic check. On the path bench (`make path`) both falling launches are within 10 %, and both rising launches are listed misses in benches/path/misses.txt (see below).

dt_dff_1 passes drc, lvs, pex, lef, original, logic (from the start state in signoff/reed_slice.toml), liberty, arcs and rebuilt at every corner, and its level and lowest-supply rows. It has no reset, and its Verilog model starts unknown, because the state that it powers up in depends on the corner and on the supply ramp (row powerup_dt_dff_1 and its two stretch rows, benches/powerup.sp).

Every other cell of the specification is listed as not built yet in signoff/pending.

Each cell has a one-page datasheet with its function, pins, layout, timing, power and margins. Start at [the datasheet index](doc/datasheets/index.rst).

## Tools

You need these on the PATH, with the SKY130 kit under `$PDK_ROOT` (sky130A):

| tool | used for |
|---|---|
| magic | drawing scripts, GDS and LEF |
| ngspice | benches |
| netgen, klayout | called by signoff for LVS and DRC |
| yosys, openroad, sta | the placed block and Liberty checks |
| tclsh 8.6 with tcltest | scripts and the test suite |
| make, patch | the build, and planting faults |
| signoff | the project's sign-off |

`signoff` is the project's sign-off. It runs DRC, LVS, extraction, LEF, Liberty, arc and specification checks. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed with their reasons in signoff/pending.

## Commands

On a fresh machine, two commands do everything:

```
make        # GDS, LEF, extracted netlist, Liberty and timed Verilog of every cell
make test   # every view, the library report, the path bench, the drive and node-level checks, the block, the tcltest suite and the whole signoff run
```

Make runs as many jobs as `nproc` reports (set `JOBS=N` to change that). `make test` runs its stages in order: views, characterisation, then the library report, the block, the path bench, the drive and node checks, the datasheets and the tcltest suite side by side, and last the signoff run. Each stage prints its wall time and its CPU time (user plus system time of all its processes), and the stages that run side by side print their output whole when they end, from build/stages/NAME.log.

`bash .ci/run` installs the Debian packages that the build uses, checks the tools, runs `make test` on every core, and ends with a table of the stages' wall and CPU times.

Every ngspice deck that the project writes loads the kit's models through a header for its corner, build/models/CORNER.spice. `model_header` in scripts/common.tcl writes it from the kit's sky130.lib.spice section of the corner's process, with every `.include` given the kit's path and every nested `.lib` call written out the same way. A `.lib` call on the kit's file costs about 7 s of each ngspice session, and the header loads the same files in about 0.4 s. tests/models.test holds the header's DC and transient results equal to those of the `.lib` call for every device at every corner. The benches that signoff runs (benches/levels.sp and benches/vddmin.sp) carry no model line, because signoff loads the models itself.

While you design, these targets help:

| target | what it does |
|---|---|
| `make layout` | redraws every cells/CELL/CELL.mag from its drawing script cells/CELL/CELL.tcl |
| `make commit` | copies the built LEF, Liberty, timed Verilog, bench decks and library report over the committed ones |
| `make sizing` | runs the dt_inv_1 sizing bench at the five corners into build/sizing/report.txt |
| `make islands` | times the FO4 delay of the schematic dt_inv_1, dt_inv_4 and dt_buf_1 with the island model against their extracted netlists at tt_025C_0v50 and ss_000C_0v45; see benches/islands/README.md |
| `make sizing-carry` | runs the carry bench of the integrator (every ripple, carry-select, pipelined and carry-save form at ss_000C_0v45, the chosen one at the five corners, the bench's flop), with the island model, into build/carry/report.txt and prints the choice; see benches/carry/README.md |
| `make sizing-dff` | runs the sizing bench of dt_dff_1 on the schematic (storage-node levels at the five corners, clock-to-Q, setup and hold at ss_000C_0v45 and ff_070C_0v55, capture at 0.30 V) into build/dff/report.txt; see benches/dff/README.md |
| `make review` | runs the decks behind the second-review table of doc/design_review.rst |
| `make tcltest` | runs the tcltest suite, each test file in its own tclsh and `JOBS` files at once, with one closing count |
| `make relaxed` | runs the relaxed-rule checker on every cell |
| `make bipolar` | estimates the vertical bipolar current of every DT device at the five corners into build/bipolar/ |
| `make report` | writes the library report build/library_report.rst from the checker, the characteriser's results and the bipolar estimate |
| `make sizing-pnor` | runs the pseudo-NMOS sizing benches of dt_pnor2_1 and dt_pnor3_1 at the five corners and at fs and sf at 0 °C into build/sizing_pnor/report.txt |
| `make sizing-tg` | runs the sizing bench of tg_xor2_1 and tg_mux2_1 (pass gates, inverters, first buffer stage) at the five corners into build/sizing_tg/report.txt |
| `make datasheets` | runs `signoff sim` of the levels and vddmin benches and writes the datasheets and their index into build/datasheets, which `make commit` copies to doc/datasheets |
| `make nodes` | checks that every internal node named in a cell's description stays within 10 % of its expected rail in every input vector at every corner, into build/nodes/report.txt |
| `make drive` | checks that a lone dt_inv_1 driving any one input of any cell stays within 10 % of its rail at every corner, or that Liberty bars the wiring |
| `make path` | times the path bench's chain with OpenSTA and ngspice at tt_025C_0v50 and ss_000C_0v45 into build/path/report.txt |

The .mag files are generated by their drawing scripts and committed. After you change a drawing script, run `make layout`, `make` and `make commit`, and commit the .mag with the views that follow from it. signoff compares each committed view with the one just built.

## Adding a cell

The cell list is the `cells` line of the `[library]` table in signoff/reed_slice.toml. The Makefile, the margin benches and the placed block read it from there through `scripts/lists.tcl`, and the corners come from the locked limits in the same way. To add a cell:

1. Write its drawing script cells/CELL/CELL.tcl, which draws with the procedures of layout/bands.tcl, and its hand-written schematic cells/CELL/CELL.cdl.
2. Write cells/CELL/CELL.char, which names its inputs, outputs and the function of each output. A cell without this file is treated as a fill. Name each inner net whose level matters (a pass-gate node, an inverted select) on a `node` line with the expression of the level it should hold, so that `make nodes` checks it. A flop adds `clock PIN`, `next_state EXPRESSION` and `state NAME`, and its functions and node lines may use the state beside the inputs (see cells/dt_dff_1/dt_dff_1.char). Give a flop a `[[cell]]` entry in signoff/reed_slice.toml whose `start` sets the storage nodes that signoff's simulations start from. Its Verilog model starts unknown.
3. Add the cell to the `cells` line, in the order in which the cells are finished.
4. Instantiate it in flow/designs/demo/demo.v, so that the block still uses every row cell.
5. Run `make layout`, `make` and `make commit`, and commit the .mag, LEF, Liberty, timed Verilog, bench decks and library report with the sources.

benches/levels.sp and benches/vddmin.sp are written by scripts/benches/write_benches.tcl from the cell list, each cell's description and its schematic port order, so a new cell is benched without editing them. The level deck drives each input from a dt_inv_1 whose own input comes from a dt_inv_1, or from the weakest cell that the corner libraries let drive it where they bar a dt_inv_1, so it is written after characterisation. Its rows levels_CELL and vddmin_CELL come from the locked limits, and its entries in signoff/pending are dropped once they pass.

## Integrator carry

The integrator is a carry-save accumulator. Each bit holds S(i) and C(i) in two dt_dff_1, and its fa_1 adds X(i), S(i) and C(i-1) at every clock edge, so the worst path is one adder between two registers. The carry bench (`make sizing-carry`, benches/carry/README.md) chose this form before dt_dff_1 and fa_1 are drawn. It times the whole register-to-register path on the schematic, with drawn device sizes, junction geometry and the island model (benches/islands/README.md) on every DT gate net. The limit is the specification's row stream_integrator8_worst_path, and the bench chooses the smallest form within 80 % of it at ss_000C_0v45.

The island model gives each DT gate net the capacitance of its p-well hole and nwell island and of the wiring that joins them across the band plan. Without it the schematic inverters were 45 % fast against the extracted cells. With it the schematic dt_inv_1, dt_inv_4 and dt_buf_1 are within 3 % of their extracted netlists in FO4 delay at tt_025C_0v50 and ss_000C_0v45 (tests/islands.test). With the islands, no ripple, carry-select or pipelined form meets the bound. The carry select on bits 5 to 7, chosen before, took 8076 ns, the fastest ripple 8888 ns and the pipelined form 6406 ns.

The choice is save_small: a self-contained fa_1 with one-finger DT pass devices and its own complements. It took 4476 ns at ss_000C_0v45 in the bench's run, 43 % under the limit, for about 1472 sites for the whole array.

| corner | predicted worst path (schematic with islands) | limit |
|---|---|---|
| tt_025C_0v50 | 270 ns | 7800 ns |
| ss_000C_0v45 | 4476 ns | 7800 ns |
| ff_070C_0v55 | 35 ns | 7800 ns |
| sf_070C_0v45 | 321 ns | 7800 ns |
| fs_070C_0v45 | 482 ns | 7800 ns |

The choice asks for these cells:

| cell | what the choice needs |
|---|---|
| fa_1 | a self-contained adder with inputs A, B and CIN: DT inverters (0.42/0.64 um) for the complements of A, B and CIN, DT pass devices of one finger (0.64 um nfet, 0.84 um pfet, each body on its own gate), COUT through two DT inverters (0.42/0.64 um and 0.64/1.0 um) and SUM through one (0.64/1.0 um). The bench's choice took the first XOR's XNOR node as the select complement. The drawn cell takes it from a DT inverter (0.42/0.64 um) instead, because the four DT pass devices on the XNOR node left it 12.46 % from its rail at fs_070C_0v45 |
| dt_dff_1 | Q only, and DT pass devices, without which its storage nodes leave the 10 % band at ff_070C_0v55, sf_070C_0v45 and fs_070C_0v45 |

No select multiplexer and no extra inverter is needed any more, and the datapath asks dt_dff_1 for no QN. With both cells drawn, `tclsh scripts/benches/carry.tcl -extracted build/carry_extracted` times the same four carry-save bits on the extracted fa_1, dt_dff_1, dt_inv_1 and dt_inv_4. It gave 5088 ns at ss_000C_0v45 against the schematic's 4476 ns (+13.7 %), 35 % under the limit, and 35 ns to 509 ns at the other corners (benches/carry/README.md). The rows stream_integrator8_* stay pending until the array's own bench meets them.

The flop's clock-to-Q in the carry bench's flop deck grew from 1047 ns to 1561 ns at ss_000C_0v45 with the islands, because its local clock inverters drive the islands of its DT pass devices. The flop's own sizing bench (`make sizing-dff`, benches/dff/README.md) sized it again with the islands and kept the carry bench's sizing for its margin at fs_070C_0v45. Its setup for a rising D at ss_000C_0v45 (312 ns without the islands) differs from the carry deck's (175 ns) because of the CLK edge. The carry deck drives CLK from a dt_inv_4 that also drives eight idle flops, so its edge is slower and its 50 % point comes earlier beside the flop's local clocks. The carry deck with a lone dt_inv_1 on CLK gives 320 ns, and with every other difference of the two benches as well, 312.37 ns.

## Layout of the repository

| path | contents |
|---|---|
| cells/CELL/ | drawing script, layout, hand-written CDL, characterisation description (CELL.char), LEF and timed Verilog model of each cell |
| lib/ | Liberty for each corner, written by the characteriser |
| layout/bands.tcl | the band plan and the drawing procedures that every cell uses |
| layout/pseudo_nmos.tcl, layout/transmission.tcl | drawing procedures of the pseudo-NMOS pull-downs and of the pass-gate pairs |
| tech/reed_slice_site.lef | the row site |
| benches/ | ngspice benches that signoff runs, and the sizing bench |
| scripts/ | build scripts in a folder for each stage (views, characterise, liberty, benches, relaxed, bipolar, path, report, datasheet, block), with common.tcl and lists.tcl shared by all |
| signoff/ | signoff configuration, the locked limits and the pending list |
| tests/ | tcltest suite (tests/all.tcl) and planted faults in tests/cases/ |
| doc/ | specification, design review, library report and the datasheets (doc/datasheets) |

## Relaxed drawing rules

Every width and spacing is drawn above the kit's rule by the margin that doc/spec.rst gives, and every connection that has room carries two contacts or vias. `scripts/relaxed/check_relaxed.tcl` holds each .mag to that: it lists every shape below its relaxed width or spacing, every enclosure short of its relaxed value, and every single contact or via where a second one fits. It reads the values from the tables of doc/spec.rst, so they are stated once. `make relaxed` runs it on every cell and writes build/library_report.rst, which `make commit` copies to doc/library_report.rst. Any listing fails `make` and `make test`. The checker never replaces the kit's DRC, which signoff runs.

## Placed block

flow/platform/reed_slice is an OpenROAD-flow-scripts platform for the library. It reads the sky130hd technology LEF, router settings, RC settings and KLayout technology where they lie under `$FLOW_HOME`, and the cells' LEF, Liberty and GDS from build/. It buffers with dt_buf_1, ties constants with tie_1 and fills rows with rs_fill_1, rs_fill_2 and rs_fill_4. The cells tie their wells inside, so the flow inserts no tap cell. The power grid runs met1 rails joined by met4 straps. Every corner library is read. The flow and the block check see max_fanout at one corner only, so they read flow copies of the corner libraries (build/flow_lib, written by scripts/liberty/flow_libraries.tcl) in which each output pin carries its smallest max_fanout over the five corners. Repair then never leaves a net beyond the level limit of the hot skewed corners, and a pseudo-NMOS output keeps its own lower limit without narrowing every other net.

`make block` places and routes flow/designs/demo, a block that uses every row cell, in build/block, and then `scripts/block/check_block.tcl` fails it if any net breaks Liberty's max_fanout, max_capacitance or max_transition at any corner. The block clocks four dt_dff_1 as a shift register from its port clk at the 64 kHz reference clock, through a clock tree that OpenROAD builds from dt_buf_1 (CTS_BUF_LIST). The check times setup and hold at every corner on the routed block with propagated clocks and the routed parasitics, read once for each corner, and fails on any negative slack. Hold is timed on early libraries (build/early_lib, written by scripts/liberty/early_libraries.tcl), read as the -min libraries, in which every input carries its delay-equivalent capacitance and not the charge floor, because late pass-gate data would make hold slack look larger than it is. signoff's routed check takes the final database and GDS.

## Characterisation

`scripts/characterise/characterise.tcl` measures every cell at one corner on the netlist that `signoff extract` writes, in one ngspice session for each round under build/char/CORNER/. Make runs one corner a worker. Each input is driven by an edge of the library's own shape. At each corner the characteriser first records the edges of a dt_inv_1 driving each of the grid's loads as real dt_inv_1 inputs, and each slew of the grid takes the shape of the recorded edge of nearest 20 % to 80 % time. Liberty gives these shapes as a normalized_driver_waveform for the rising and for the falling edge, and every input pin names them, so that signoff simulates the tables again on the same edges. Delays are taken at 50 % and transitions from 20 % to 80 %. Each table holds its own worst side state. Energy is split into a static part (leakage, which includes the power that each input's driver gives to the DT bodies) and a switching part (the internal energy tables, where the rising output carries the load's whole CV², and the supply's DC current at the level that the input has reached is left out). The characteriser also finds each input's delay-equivalent capacitance for each edge, the load at which dt_inv_1's own delay table matches its delay into the real input. Liberty's rise_capacitance and fall_capacitance are these figures, because a driver's delay sees only the charge that arrives before its output crosses 50 %. signoff passes a capacitance only above the least charge over the swing divided by 1.35, so a figure under that floor is raised to the least charge over every state of the other inputs, divided by 1.35, plus a margin of 5 %. Liberty's capacitance is the larger of the two edges' figures.

A flop takes `scripts/characterise/sequential.tcl` in place of the combinational characteriser. Every run starts with CLK low and the storage nodes set by .ic at the state that the description's node lines give, because a latch left to the operating point sits at its metastable point. It measures clock-to-Q delay, transition and energy over the whole grid of CLK slews and loads, with the flop holding the old value and D at the new one. Setup and hold for each edge of D are found over a grid of their own (CLK and D slews of 2.4 ns, 38 ns and 600 ns) by a bisection of 12 halvings inside a bracket whose ends are tried first, so a boundary outside the bracket fails and is never reported as the last step. A trial passes when Q takes the new value no more than 10 % later than with D long settled, and keeps it. The least high and low pulse widths of CLK are found the same way at the middle slew. The clock energy is measured with D held at the stored value, and every energy leaves out the supply's DC current at the level that CLK has reached, from DC sweeps of CLK in the start state until CLK crosses half the supply and in the end state after it. Leakage is given for each state of CLK, D and the stored value (as Q), each DC state held by .nodeset. D's capacitance is taken in the transparent phase (CLK low).

`scripts/liberty/write_liberty.tcl` writes lib/reed_slice__CORNER.lib, fails on an empty table and lists each delay or transition that falls as the load grows, and `scripts/liberty/write_verilog.tcl` writes the timed Verilog from the typical Liberty.

## Datasheets

`scripts/datasheet/datasheet.tcl` writes doc/datasheets/CELL.rst for every cell with outputs, with a layout picture CELL.svg drawn from the .mag rectangles and a plot CELL_delay.svg of delay against load at the five corners, and doc/datasheets/index.rst. It reads the build's Liberty, LEF, characterisation results and library report, the cell table of doc/spec.rst, and the figures that `signoff sim` leaves for the levels and vddmin benches in folders of its own. It never reads the report of `signoff run`, which empties its folder before it checks the committed pages against the built ones. `make datasheets` runs it, and `make test` runs it before signoff.

## Library report and path bench

doc/library_report.rst is written by `make report` and copied by `make commit`. It gives the relaxed-rule counts, each input's Liberty capacitance beside its delay-equivalent one, where single edges of internal energy are negative, each cell's standing current in every state and its energy per cycle at the 64 kHz reference clock split into static and switching parts, the table entries that fall with the load, and the vertical bipolar estimate as a share of leakage.

`make drive` simulates, at every corner, a dt_inv_1 driving one input of every cell on the extracted netlists. Each input must either leave the dt_inv_1 within 10 % of its expected rail, or carry a fanout_load above dt_inv_1's max_fanout at that corner, so that no block wires it from a dt_inv_1. It writes build/drive/report.txt and fails otherwise.

`make path` times the chain of benches/path/chain.txt with OpenSTA from Liberty and with ngspice on the extracted cells at tt_025C_0v50 and ss_000C_0v45, and reports every stage's error. The whole path must agree within the limit of the specification's Path bench section, unless benches/path/misses.txt lists it with its reason. The chain runs through tg_mux2_1 (A0, with S low) and tg_xor2_1 (A, with B high), each pass-gate input driven by a dt_inv_1. Liberty gives each input the capacitance that a driver's delay sees, raised to signoff's charge floor where needed (see Characterisation). Before fa_1 joined the chain, the whole path was +6.0 % (rise) and +9.4 % (fall) slow in OpenSTA at tt_025C_0v50 and +11.5 % and +9.2 % at ss_000C_0v45, against +16.5 % to +22.4 % when Liberty gave the charge over the swing. With fa_1's two stages, a CI run of `make path` gave +11.75 % and +3.76 % at tt_025C_0v50 and +12.01 % and +4.05 % at ss_000C_0v45. Both rising launches are listed misses: each of fa_1's tables holds the worst of its side states, so its A to SUM stage is 45 % slow in OpenSTA at tt_025C_0v50, and its CIN to COUT stage, a pass-gate input at the charge floor, 21 % fast. A pass-gate data input sits at the charge floor, far above its delay-equivalent figure (tg_mux2_1 A0 9.80 fF rise against 4.16 fF at ss_000C_0v45), so the dt_inv_1 stage that drives it is still 21 % to 30 % slow in OpenSTA on the rising launch, and the tg_xor2_1 stage is 14 % to 30 % slow. The multiplexer stage is within 2.4 %. The chain also runs through fa_1 from CIN to COUT (A high, B low) and from A to SUM (B and CIN low).

The path bench also times a flop-to-flop hold case: the shift register pair of the routed block with the least hold slack (benches/path/hold.txt, written from the block by `tclsh scripts/path/path_bench.tcl -write_hold benches/path/hold.txt`), with the capturing flop's recorded clock replayed earlier or later by a bisection of 12 halvings, in ngspice at ff_070C_0v55, sf_070C_0v45 and fs_070C_0v45, beside OpenSTA's hold margin on the normal and on the early libraries. A hold margin that is negative in ngspice fails the bench unless benches/path/misses.txt lists it.
