=============
Design review
=============

The reed-slice plan and its cells have been through six reviews, and each has a table below. A last table holds faults reported in cells after they had passed sign-off. For each finding the table gives the change made and the test or run that covers it. Where that test or run is not built yet, the entry says so. The limits that the findings refer to are stated in the specification.

The first design review took place before any design work started (Design review of the architecture, sections 1 to 8). Every finding came with a failing case from a short ngspice run on the schematic with the kit's combined models, so the figures of the first table are planning figures and not results of the project's cells. The second table answers a second review of the plan, the third the review of the first cells, and the fourth the review of the plan's second-turn changes (sections 9 to 13). The fifth table holds the review of the third turn (sections 14 to 19 and the note on the model header), and the last the fourth review, of the datapath after the carry bench (sections 20 to 24). That review timed the integrator's worst path on stand-ins built from the extracted TG cells, tried the planned latch loop and the comparison inverter on the extracted dt_inv_1, compared the characteriser's pin charge with signoff's, and timed how the kit's models load.

Findings of the first review
============================

.. list-table::
   :header-rows: 1
   :widths: 4 12 8 28 26 22

   * - No.
     - Title
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Body current planned without junction geometry
     - high
     - Without AS, AD, PS and PD the model gave a DTMOS body current that fell as the temperature rose, the reverse of a diode, so the plan underrated the hot corners. With junction geometry given, a DT inverter (0.42/0.55 um) driving four like it left its output low at 10.4 % of the supply at fs, 0.45 V and 70 °C, and at 16.9 % at tt and 125 °C.
     - The temperature range ends at 70 °C, the skewed and fast corners are at 70 °C, and the loaded-level rows bind every cell at every corner. Every bench gives junction geometry or uses the extracted netlist, and the planning figures were corrected. The temperature study still runs to 125 °C and reports where the cells stop working.
     - Specification rows levels_CELL at the five corners, on benches/levels.sp, which scripts/benches/write_benches.tcl writes from the cell list. The rows of dt_inv_1, dt_inv_4, dt_pnor2_1, dt_pnor3_1, tg_mux2_1, tg_xor2_1 and dt_buf_1 pass in ``signoff run signoff/reed_slice.toml``. The rows of dt_dff_1, fa_1 and cmos_inv_1 stay in signoff/pending because those cells are not drawn yet. The sizing bench benches/dt_inv_1_sizing.sp. The temperature study is not yet written.
   * - 2
     - Pseudo-NMOS output low sized cold, fails hot at fs
     - high
     - At fs the plain pfet load gains current far faster with temperature than the DT nfet pull-downs, so a ratio chosen at room temperature loses its output low when hot. dt_pnor2_1 gave 5.5 % of the supply at fs and 25 °C but 67 % at fs and 125 °C, although it passed every corner that the plan then listed.
     - sf_070C_0v45 and fs_070C_0v45 became signoff corners with Liberty, the output-low limit binds at every corner, and the ratioed cells are sized at fs, 70 °C and 0.45 V.
     - ``make sizing-pnor`` sizes both cells at the five corners, fs_070C_0v45 among them, and at fs and sf at 0 °C (build/sizing_pnor/report.txt). The rows levels_dt_pnor2_1 and levels_dt_pnor3_1 pass on the drawn cells at every corner, with each input driven by a dt_inv_1, and their worst levels at fs_070C_0v45 for dt_pnor2_1 and sf_070C_0v45 for dt_pnor3_1 (figures in the table of the plan's second-turn review, finding 11).
   * - 3
     - Fill cells narrower than the deep nwell minimum
     - high as reported, partly refuted
     - rs_fill_1, rs_fill_2 and rs_fill_4 are too narrow to hold a deep nwell of minimum width (dnwell.2), and widening it past the outline pushes the ring nwell over the p-well island of the neighbour. Because signoff judges a fill between two gate cells and a placed row abuts it, the rule fails only for a fill judged alone.
     - Every cell carries the deep nwell band to its bottom and side edges with the ring beyond them, keeps its p-well holes inside the side edges, and is at least 7 sites wide if it has a deep nwell (see the band plan of the specification). The fills carry the band and ring to both edges and are legal only when merged.
     - The signoff drc and abutment items of rs_fill_1, rs_fill_2 and rs_fill_4, which pass between gate cells, the relaxed-rule checker, which judges each fill between two dt_inv_1, and the DRC of the routed block, which passes.
   * - 4
     - No buffer or tie cell for OpenROAD
     - high
     - OpenROAD needs a buffer for port buffering, design repair and the clock tree (it stops with "RSZ-0022 no buffers found"), and synthesis needs tie cells for the constant carry into bit 0. The library had neither, so no routed block could be built.
     - dt_buf_1 and tie_1 joined the library and come with the first placed block.
     - The routed check on the demonstration block (flow/designs/demo), which OpenROAD places and routes with dt_buf_1 for buffering and tie_1 for constants, and which passes DRC and LVS.
   * - 5
     - Register without reset starts at its metastable point
     - medium
     - A DT-inverter latch closed through an on TG has an operating point of 0.285 V on all three nodes at tt and 0.50 V, and it stays there through a 2 us transient. An integrator that powers up this way carries a wrong state forever.
     - dt_dff_1 and the array get a start state for signoff's simulations, their Verilog models start unknown, and every bench starts with the clock low and the storage nodes set by ``.ic``.
     - Signoff logic with the start state on dt_dff_1. The array is not built yet.
   * - 6
     - Unbuffered TG carry misses the worst-path budget
     - high
     - Eight unbuffered TG carry stages loaded by DT inputs took 4.44 us to rise and 9.04 us to fall at ss, 0.45 V and 25 °C. The budget for the 256 kHz clock then planned was 1.95 us, and the fall was longer than the whole period.
     - The reference clock was lowered to the value in the specification, the worst path is bounded at ss_000C_0v45, and the carry is buffered in each bit. A bench of eight carry stages at the slow corner chooses the carry structure before fa_1 is drawn.
     - Specification row stream_integrator8_worst_path, which stays pending until the array and its stream bench are built, and the carry bench (``make sizing-carry``). The bench found that no ripple form meets the row's bound on the schematic and chose a carry select on bits 5 to 7 (finding 14 of the third review and the table of carry bench attempts below).
   * - 7
     - Static energy dominates each cycle at the reference clock
     - medium
     - The static current of dt_inv_1 (0.42/0.55 um) at tt, 0.50 V and 25 °C costs 4.8 fJ over one 3.9 us period of the clock then planned, against 0.8 fJ to switch 2 fF. The plan's energy ratio came from a 112 ns ring period, which hides the static part.
     - Energy is always reported as static and switching parts, the datasheet gives the body current of each input at every corner, and block energy includes it.
     - The library report (make report) gives each cell's standing current in every state and its energy per cycle at the 64 kHz reference clock as static and switching parts, and tests/second_opinion.test (energy-cycle-1) compares dt_inv_1's figure with one simulated period. The datasheet of every cell with inputs gives each input's body current at the five corners. The comparison report, which gives block energy, is not yet written.
   * - 8
     - Bands drawn at bare rules under the relaxed margin
     - medium
     - The first band table placed the DT pfet islands, the n+ diffusion inside the p-well islands and the nwell keep-out at the kit's bare rules. The relaxed-rule checker would then have listed every cell.
     - The bands were restated at the relaxed values, and the bit pitch still closes.
     - The band plan of the specification, drawn at relaxed values in every cell. The relaxed-rule checker, scripts/relaxed/check_relaxed.tcl, lists nothing on any drawn cell or on a fill between two dt_inv_1 (library report), and its tests hold each rule of the table at its relaxed value and 0.005 um below it. The array is not built yet, so it has no count.

Second review of the plan
=========================

The second review of the plan read the plan and the specification and simulated nothing. Each case below was checked with the shortest simulation that would show it, on the schematic with the kit's combined models and junction geometry (AS = 0.305 W, as Magic extracts the drawn cells), at 0.45 V and a gate length of 0.17 um. The decks are benches/review/ratio_temperature.sp (case 1) and benches/review/fanout_level.sp (case 4), and ``make review`` runs them and writes build/review/report.txt. The figures below come from that run.

.. list-table::
   :header-rows: 1
   :widths: 4 12 8 28 26 22

   * - No.
     - Title
     - Status
     - Case and result
     - Fix
     - Covered by
   * - 1
     - Skewed corners are sized and tested only hot, but the pseudo-NMOS ratio is worst cold
     - wrong on this kit
     - The case argues that the fs skew grows as the temperature falls, so a ratioed gate that passes at 70 °C fails at 0 °C. A DT nfet pull-down (one input on) against a DT-PMOS load of 0.42 um with gate and body on VGND gave an output low of 12.1 % of the supply at fs and 70 °C but 4.0 % at fs and 0 °C for a 10 to 1 width ratio, and 87 % against 77 % at 4 to 1. With a plain pfet load it gave 7.3 % hot against 1.5 % cold at 4 to 1. The load current rises with temperature faster than the skew falls, so the hot skewed corners bind. dt_inv_1 gave at most 0.6 % at fs and sf at 0 °C.
     - No corner was added. The sizing benches of dt_pnor2_1 and dt_pnor3_1 will also run fs and sf at 0 °C, so that a sizing that changes the balance is caught.
     - ``make sizing-pnor`` runs the sizing benches of dt_pnor2_1 and dt_pnor3_1 at fs and sf at 0 °C beside the five corners (build/sizing_pnor/report.txt), and tests/sizing_pnor.test (sizing-pnor-2) requires that the cold points get the kit's skewed models at 0 °C and 0.45 V. The cold points did not bind the chosen sizes.
   * - 2
     - The worst-path figure comes from a random stream that rarely exercises the full carry ripple
     - not built yet
     - The argument holds on its own terms: a full ripple from bit 0 through bit 7 has a chance of about 1/256 a cycle, so a 100-cycle random stream can miss it and time a shorter chain. The array is not drawn yet, so nothing was simulated.
     - The random-stream bench will first run directed cycles from state FF with inputs 00, 01 and FF, check each resulting state, and then run the random stream, at every period it tries.
     - The pending row of the stream rows carries this rule until the array is built.
   * - 3
     - The lowest-supply rows accept an output at the wrong rail
     - fixed for the drawn cells, not built yet for dt_dff_1
     - A figure taken from "within 10 % of a rail" passes an output that is stuck at the wrong rail. The lowest-supply and level benches now compare each output with the rail that its input vector should give. A stand-in inverter whose output is held at VPWR for both input vectors gives no lowest supply and a level of 100 %.
     - benches/vddmin.sp and benches/levels.sp judge the expected rail. The dt_dff_1 bench will capture both 0 and 1 from the opposite state and hold each through both clock phases.
     - tests/benches.test (vddmin-wrong-rail-1, levels-wrong-rail-1). Both decks are written from the cell list, so every drawn cell is judged this way. dt_dff_1 is not drawn yet, and the pending row vddmin_dt_dff_1 carries its capture rule.
   * - 4
     - No library view limits DC fan-out
     - fixed
     - dt_inv_1 driving its own kind at fs, 70 °C and 0.45 V on the schematic left its output low at 5.8 % of the supply with four loads, 8.8 % with eight and 11.1 % with twelve. Beyond about ten inputs the level limit fails, and nothing in Liberty or the flow stops a placed block from doing that.
     - Liberty gives each input a fanout_load, its larger body current over that of a dt_inv_1 input, and each output a max_fanout, the most dt_inv_1 inputs that keep it within 10 % of its expected rail at that corner. dt_inv_1 gets 8 at fs_070C_0v45, 10 at sf_070C_0v45 and 16 at ff_070C_0v55. ``make block`` first added the smallest max_fanout of the corner libraries to the block's SDC. Since the pseudo-NMOS cells, whose outputs allow only 4 loads at sf_070C_0v45, it gives the flow copies of the corner libraries in which each pin carries its own smallest max_fanout over the corners, so repair buffers any net beyond its driver's limit, and scripts/block/check_block.tcl fails the block if a net still breaks it.
     - scripts/characterise/characterise.tcl writes both figures, and tests/second_opinion.test (fanout-1) holds the fs_070C_0v45 figure against this deck. tests/block.test (flow-limit-1 to flow-limit-7) holds the flow copies to the smaller limit, and check-block-2 fails the routed block under a limit of one. The demonstration block now drives its twelve-inverter net from a dt_inv_4, whose smallest max_fanout over the corners is 32, so that net is within its limit without a split.

Review of the first cells
=========================

The third review read the code of the first cells (dt_inv_1, dt_buf_1, tie_1 and the fills) and made short probe runs. A second simulation of dt_inv_1, written apart from the characteriser, had agreed with Liberty within 0.5 % at one table point. The findings below were each fixed at their cause, and three findings of the review of the plan's second-turn changes (design review of the architecture, sections 9, 10 and 12) were answered in the same work. Figures in the last column come from the runs named there on the current cells.

.. list-table::
   :header-rows: 1
   :widths: 4 12 8 26 28 22

   * - No.
     - Title
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - A crashing test file passes the suite
     - high
     - The runner looked only for lines naming a failed test. A test file that stopped with an error, or helpers that crashed with PDK_ROOT unset, left the suite at "N passed, 0 failed" with exit 0.
     - tests/all.tcl runs each test file in its own tclsh, counts the files that run to their end, fails on any that stops with an error, calls exit, runs no test or is missing from the run, and keeps the list of known misses in tests/misses.txt.
     - tests/suite.test, which runs the suite on small copies of the project broken by the patches in tests/cases/suite/.
   * - 2
     - A garbled max_fanout reaches the block's SDC
     - medium
     - ``max_fanout : many;`` was printed as the limit, a garbled corner beside a good one was dropped, and a failure inside the shell substitution left ``set_max_fanout [current_design]`` in the SDC.
     - Every max_fanout is checked as a positive number, and a missing library or one without a limit fails. The limit is now written by scripts/liberty/flow_libraries.tcl, in a rule of its own before the flow starts, into flow copies of the corner libraries in which each pin carries its smallest limit over the corners, so a failure stops make.
     - tests/block.test (flow-limit tests with a garbled value, a missing file, limits in both orders, and flow-make tests of make block on a garbled library).
   * - 3
     - The sizing and review targets drop a corner silently
     - medium
     - A grep that found nothing inside the loop did not stop the loop, so a corner or deck could be missing from the report.
     - scripts/benches/bench_report.tcl reads every run log and fails on a missing log, a wrong line count or a value that is no number, and only then writes the report.
     - tests/bench_report.test.
   * - 4
     - Only dt_inv_1's layout is compared with its drawing script
     - medium
     - tests/layout.test redrew and compared dt_inv_1 alone.
     - The test redraws every cell of the cell list and compares each .mag.
     - tests/layout.test (layout-generator-1).
   * - 5
     - A test parses the output of signoff sim
     - low
     - tests/layout.test read the level figure from the text that ``signoff sim`` prints.
     - The test reads the row from the spec/values.csv that ``signoff sim`` leaves and fails when the file or the row is missing. That file holds only the worse of the two levels, so the test compares that figure with the worse level of the schematic sizing bench.
     - tests/layout.test (layout-levels-1).
   * - 6
     - max_fanout has no test just past its limit
     - medium
     - The RC stand-in stayed within 10 % up to about 111 loads, so every run gave 64, and the fan-out loads were wired as A, Y, VPWR, VGND whatever dt_inv_1's port order.
     - The loads are wired by dt_inv_1's own port names. Two stand-ins put the 10 % line between 10 and 12 loads and between 8 and 10, the second with its ports in another order.
     - tests/characterise.test (characterise-fanout-1 gives 10 and 8).
   * - 7
     - Transition and energy come from the side state with the slowest delay
     - medium
     - Each table took the whole measurement of the state with the longest delay, so a state with a shorter delay but a longer transition was lost. Every arc had one side state then, and the TG cells drawn since have two.
     - Each table takes its own worst side state at each grid point.
     - tests/char.test (worst-1, with the delay and transition order disagreeing, in both orders).
   * - 8
     - Corner-to-corner spacing is skipped where the corners line up
     - medium
     - Two met1 squares 0.15 um apart in x whose edges met one y line were not listed, although the relaxed spacing is 0.16 um.
     - The relaxed-rule checker measures corners that line up, and lists corners that touch at one point as a spacing of zero, as the kit's Magic rules do.
     - tests/relaxed.test with an at and a below case of aligned corners for every spacing row, and aligned and diagonal corner cases.
   * - 9
     - The ideal input ramp makes single-stage delays wrong on real edges (with the plan review's section 9, one edge shape cannot hold every stage)
     - high
     - A straight ramp has no sub-threshold tail. A receiver fed a real edge was 13 % to 33 % slower than its table, while a uniform chain hid the error.
     - Each corner's characterisation first shapes the edges of dt_inv_1 driving each of the grid's loads as real dt_inv_1 inputs, each of which drives one input's capacitance. Each slew of the grid takes the shape of the measured edge of nearest slew, and Liberty gives the shapes as a normalized_driver_waveform for each edge, named by every input pin, so that the tables and signoff's arcs check use the same edges. signoff's arcs check passes on them at every corner.
     - The path bench (make path, build/path/report.txt), whose chain now runs through tg_mux2_1 and tg_xor2_1. With Liberty's delay-equivalent input capacitance (finding 17 below), the whole path is +6.0 % and +9.4 % slow in OpenSTA at tt_025C_0v50 and +11.5 % and +9.2 % at ss_000C_0v45 (rising and falling launch), against +16.5 % to +22.4 % before. benches/path/misses.txt lists the rising launch at ss_000C_0v45, where the stage that drives a pass-gate data input held at the charge floor is 30 % slow. The multiplexer stage is within 2.4 %.
   * - 10
     - Charge-over-swing pin capacitance slows the stages (the plan review's section 10)
     - high
     - dt_inv_1 driving a lumped capacitor of Liberty's value is slower than driving a real input.
     - The library report gives each input's delay-equivalent rise and fall capacitance beside Liberty's. For dt_inv_1 at tt_025C_0v50 they are 5.53 fF and 5.01 fF against 7.46 fF (make report). signoff holds Liberty's figure within a factor of 1.35 of the charge over the swing, so the equivalent figure cannot be written there, and no check was eased. With the equivalent figures written into a copy of the tt_025C_0v50 and ss_000C_0v45 Liberty outside the repository, the path bench gave -6.5 % to +0.4 % for the whole path and at most 17.5 % for a stage.
     - The path bench's listed misses. Finding 17 of the third review below changes this fix, because the characteriser now writes the delay-equivalent figures into Liberty, raised where needed to signoff's floor, and tests/second_opinion.test (equivalent-1) compares Liberty's rise_capacitance of a dt_inv_1 input with a second simulation of the real input.
   * - 11
     - Energy goes negative on slow edges (with the plan review's section 12, a baseline taken from the input voltage still leaves single edges negative)
     - medium
     - The standing current was removed as a step at the input's midpoint, so the change of leakage along a 2.4 us ramp landed in internal energy.
     - The standing current removed is the supply's DC current at the level the moving input has reached, from a DC sweep for every arc and side state. The sign is judged on the rise-plus-fall sum, and the library report says where single edges stay negative and why. At the hot corners the sum itself falls below zero at slow edges into heavy loads (down to -8.05 fJ for dt_inv_1 at ff_070C_0v55), because the output lags the input there and the DC current of the middle levels is taken out for longer than it flows.
     - tests/second_opinion.test (energy-pair-1: one pulse, less the leakage integral and C V², agrees with Liberty's rise plus fall within 2 % at tt_025C_0v50) and energy-sum-1, a listed known miss for the hot corners.
   * - 12
     - The vertical bipolars are in no figure
     - medium
     - The NPN of each DT nfet and the PNP of each DT pfet carry a collector current from VPWR to VGND that neither the kit's MOS models nor the extraction contain.
     - ``make bipolar`` estimates it for every DT device, input vector and corner from the kit's npn_05v5 and pnp_05v5, split into area and perimeter parts and scaled to the extracted junctions. The library report gives it as a share of leakage, and the specification says that Liberty leakage leaves it out.
     - tests/bipolar.test, with a hand calculation from the model cards that agrees within 1 %, a missing corner and garbled lines.
   * - 13
     - No table is checked for shape
     - medium
     - An empty table or a delay that falls with the load would pass to Liberty unseen.
     - The Liberty writer fails on an empty table and lists every delay or transition that falls as the load grows, and the library report counts them. With the library's own input edges, some transition tables of slow input edges fall with the load, and they are listed, not refused.
     - tests/liberty.test (liberty-shape-1 to liberty-shape-3).
   * - 14
     - A cell is registered in five places and a corner in four, and the scripts lie in one folder
     - low
     - Adding a cell meant editing the Makefile, the signoff configuration twice, the loads and two bench decks. tie_1 repeated the DT stage's geometry with its own numbers.
     - The cells come from the cell list of signoff/reed_slice.toml and the corners from the locked limits, read by scripts/lists.tcl. The level and lowest-supply decks are written from the cell list, and tie_1 draws with the stage procedures of layout/bands.tcl. The scripts lie in a folder for each stage.
     - tests/lists.test, tests/benches.test and the README's section on adding a cell.
   * - 15
     - Style of the scripts
     - low
     - Several files opened with a usage summary, and step labels were nouns.
     - Usage moved into the message that a wrong call prints, and the labels begin with a verb.
     - No test covers style.

Review of the plan's second-turn changes
========================================

One reviewer read the plan with its second-turn changes and checked each case with short ngspice runs on the kit's models and the extracted dt_inv_1 (design review of the architecture, sections 9 to 13). Sections 9, 10 and 12 are answered in the table of the third review above, as findings 9, 10 and 11. Sections 11 and 13 are answered below.

.. list-table::
   :header-rows: 1
   :widths: 4 12 8 26 28 22

   * - No.
     - Title
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 11
     - A pseudo-NMOS pull-down sized for the levels overloads its driver
     - high
     - At sf_070C_0v45 four dt_inv_1 inputs held high draw 31.9 nA, so the load of a pseudo-NMOS gate is large, and one pull-down must then beat it at fs_070C_0v45. A sizing of 24 fingers of 0.8 um on each input left a dt_inv_1 driving one such input 17.0 % below VPWR at sf_070C_0v45. The sizing bench repeats both figures (31.86 nA and 16.95 %). A pfet's current a micrometre falls with its finger width, so a sizing made with wide single devices does not carry over to fingered layout.
     - The pseudo-NMOS cells are sized on the schematic with the finger width that the layout draws, at the five corners and at fs and sf at 0 °C. Wider and longer load fingers narrow the fs-to-sf spread of the load, so dt_pnor2_1 has 15 pull-down fingers of 0.84 um on each input against a load of 14 fingers of 0.64 um by 0.20 um, and dt_pnor3_1 14 against a DT load of two fingers of 0.6 um by 0.23 um, each sized with its inputs driven by a dt_inv_1 fed by a dt_inv_1. Every input carries a fanout_load from its body current, and the drive check holds a lone dt_inv_1 driving any input within 10 % of its rail, or requires that input's fanout_load to exceed dt_inv_1's max_fanout at that corner so that no block wires it from a dt_inv_1.
     - ``make sizing-pnor`` (build/sizing_pnor/report.txt, tests/sizing_pnor.test), ``make drive`` (build/drive/report.txt, tests/drive.test) and the rows levels_dt_pnor2_1 (9.23 % at fs_070C_0v45) and levels_dt_pnor3_1 (8.02 % at sf_070C_0v45) on the drawn cells. The pull-downs share their diffusions, in the sizing bench as in the layout, so their inputs carry a fanout_load of 6.6 to 7.6, and a lone dt_inv_1 driving one of them stays within 8.33 % of VPWR at sf_070C_0v45 (make drive).
   * - 13
     - Datasheets read a report that signoff run empties first
     - high for CI
     - signoff run empties build/signoff/reed_slice/ before its checks and writes report.json at the end, while its rebuilt check compares the committed datasheets with those of the build before that. A generator that read report.json would fail on a clean clone, where no report exists yet, or would write pages one run behind the figures that the same run then checks.
     - ``make datasheets`` runs ``signoff sim`` of the levels and vddmin benches in the build, which writes spec/values.csv into folders of its own (build/signoff/reed_slice.sim.levels and reed_slice.sim.vddmin), and scripts/datasheet/datasheet.tcl reads only those, the build's Liberty, LEF, characterisation results and build/library_report.rst, never report.json. The generator fails on any row of the specification for a listed cell that has no figure at every corner, so a failed or missing simulation cannot leave a stale page.
     - tests/datasheet.test (datasheet-values-1 and datasheet-values-2: a missing file, a foreign header, a garbled line and a row without a figure at a corner all fail), and the rebuilt check of every page and picture in the whole signoff run of a clean clone, where the make test stage datasheets runs before the signoff stage.

Findings of the third review
============================

This review read the work of the plan's third turn (Design review of the architecture, sections 14 to 19 and the note on the model header). Each case was shown with a short ngspice run, on stand-ins built from the extracted cells, on the extracted dt_inv_1 or on the schematic with junction geometry, and the figures in the failing cases are the reviewer's. Finding 17 and the note are answered in the repository. The other findings are answered by parts that are not built yet, and each entry names the issue that builds its part.

.. list-table::
   :header-rows: 1
   :widths: 4 12 8 28 26 22

   * - No.
     - Title
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 14
     - The planned ripple carry misses the integrator's worst path at the slow corner
     - high
     - The worst path runs from Q of bit 0 through its XOR and carry select, six carry stages and the SUM XOR of bit 7. On stand-ins built from the extracted tg_xor2_1 and tg_mux2_1, each carry loading a multiplexer and an XOR data input, it took 27.9 us with Q rising and 16.1 us with Q falling at ss_000C_0v45, before clock-to-Q and setup. Eight stages with an inverting dt_inv_1 in each took 16.7 us, and 12.1 us with a pass gate three times wider and dt_inv_4. Every figure exceeds the row stream_integrator8_worst_path. The plan's bench summed the carries alone on the schematic.
     - Before fa_1 is drawn, the carry bench times the whole register-to-register path with devices of drawn size and their junctions. It tries pass-device widths, buffer sizes, an inverting carry with self-dual odd bits, a buffer on every second bit and a carry select on the upper half. If no structure meets the row, the rows stay pending with the figures of every attempt, and the datapath changes instead of the row.
     - The carry bench (``make sizing-carry``, benches/carry/README.md), built under the issue "The carry bench, which chooses the datapath's carry before the flop and the adder are drawn" and run again with the island model under the issue "The DT islands' capacitance in the schematic benches, and the carry-save integrator". Its first run, without the islands, chose dt_select_upper3 at 6087 ns. With the islands (finding 20) no ripple, carry-select or pipelined attempt in the table below is within 80 % of the limit, and the bench chose the carry-save form save_small at 4476 ns at ss_000C_0v45. The review's stand-ins on the extracted TG cells took 29.53 us (Q rising) and 16.78 us (Q falling), and the same structure on the schematic with the islands is 3.5 % to 5.8 % slower than that, where without them it was 1.30 to 1.34 times faster. Under the issue "fa_1 on the carry bench's choice, and cmos_inv_1: release 1's last cells", ``tclsh scripts/benches/carry.tcl -extracted`` timed the choice on the extracted fa_1, dt_dff_1, dt_inv_1 and dt_inv_4: 5088 ns at ss_000C_0v45 against the schematic's 4476 ns (+13.7 %), 35 % under the limit. signoff/pending keeps the stream_integrator8 rows until the array's own bench meets them.
   * - 15
     - A latch loop of one inverter loses its state
     - high
     - The plan's latch fed a DT inverter's output back onto its own input through a pass gate. With the extracted dt_inv_1 wired that way at tt, a node started at 0.5 V fell to 0.43 V in 10 ns, to 0.30 V in 100 ns and to 0.26 V in 2 us, which is the inverter's trip point.
     - Each latch is a storage node, a DT inverter, a second DT inverter and a clocked pass gate that closes the loop back onto the storage node. The node bench holds every storage node in both clock phases with both stored values.
     - The flop's sizing bench (``make sizing-dff``, benches/dff/README.md) on the schematic, whose latches each close the loop through a second DT inverter. It holds every storage node of the chosen sizing within 8.28 % of its rail at the five corners in both clock phases with both stored values, and shows that a weak loop fails at sf_070C_0v45 and fs_070C_0v45 (up to 13.26 %). The node bench on the drawn cell (``make nodes``, built under the issue "dt_dff_1: the DT master-slave flip-flop, with sequential Liberty and a clocked block") sets the extracted dt_dff_1 in each state of CLK, D and its stored value with a dt_inv_1 driving each input and four on Q, and holds every storage node within 7.1 % of its rail at the five corners (worst ms and ss at fs_070C_0v45). The sizing bench, run again with the island model, kept the same sizing. signoff's level and lowest-supply rows of dt_dff_1 pass (6.48 % at fs_070C_0v45, 0.220 V at ss_000C_0v45).
   * - 16
     - cmos_inv_1 at the widths of dt_inv_1 fails its levels row
     - high
     - The extracted dt_inv_1 with its bodies moved to the rails, driving four dt_inv_1 inputs, sat 12.4 % from VPWR at ff_070C_0v55, 20.3 % from VPWR at sf_070C_0v45 and 18.8 % from VGND at fs_070C_0v45. dt_inv_1 itself gave 4.5 %, 5.5 % and 5.8 % at the same corners.
     - cmos_inv_1 is sized at the hot skewed corners to hold its levels row. The body-tied inverter of equal widths stays a schematic device of the studies.
     - The row levels_cmos_inv_1 at the five corners, under the issue "fa_1 on the carry bench's choice, and cmos_inv_1: release 1's last cells". Its sizing deck (benches/cmos_inv_1_sizing.sp, benches/cmos_inv_1/README.md) repeated the failing case (20.34 % at sf_070C_0v45 at dt_inv_1's widths) and chose six 1.0 um pfet fingers and one 1.89 um nfet. The drawn cell met the row in ``signoff sim`` of the level bench at 7.81 % (sf_070C_0v45), and its lowest supply is 0.210 V at ss_000C_0v45.
   * - 17
     - A capacitance raised only to the charge over 1.35 fails where signoff's charge is higher
     - medium
     - signoff passes a stated capacitance only above its own least charge over the swing divided by 1.35. For the B input of tg_xor2_1 at tt_025C_0v50 the characteriser measured 10.22 fF of charge over the swing and signoff 10.81 fF, so 7.57 fF (10.22 fF over 1.35) would lie below signoff's floor of 8.01 fF.
     - The characteriser writes rise_capacitance and fall_capacitance as the delay-equivalent figures. Where needed, each is raised to the least charge over the swing over every state of the other inputs, divided by 1.35 and increased by a stated margin of 5 %. The capacitance attribute is the larger of the two.
     - tests/char.test with capacitance-raise-1 (a pin just past the bound is raised), capacitance-inside-1 (a pin just inside it is not) and capacitance-missing-1 (a missing delay-equivalent figure fails). tests/second_opinion.test (equivalent-1) runs dt_inv_1 into a real input and the same driver into Liberty's rise_capacitance and requires delays within 3 %. signoff's arcs check compares every pin's capacitance at every corner, and in ``signoff run signoff/reed_slice.toml --only arcs`` on the current Liberty 1634 of its 1637 items passed. The capacitance items that fail in the last run are those of dt_pnor2_1 at sf_070C_0v45 and of fa_1's B at fs_070C_0v45, which stay in signoff/pending as a fault of signoff's baseline. The items of dt_pnor3_1 there now pass, so its row was dropped. equivalent-1 is a listed miss in tests/misses.txt, because dt_inv_1's rise_capacitance sits at the charge floor (5.81 fF at tt_025C_0v50) above its delay-equivalent 5.53 fF, which makes the driver 5.4 % slower than into the real input. Built under the issue "Repairs: CI within the hour on two cores, and input capacitance that a driver's delay sees".
   * - 18
     - Late pass-gate data makes hold slack look larger than it is
     - medium
     - The D input of a flop enters through a pass gate whose charge is about 3.5 times its delay-equivalent capacitance. With that charge in Liberty, the stage that drives D is 20 % to 31 % late in STA on the tables of dt_inv_1 (5.3 ns rising and 3.7 ns falling at tt, 1.2 ns to 1.4 ns at ff_070C_0v55). A short flop-to-flop path can then pass hold in STA and fail in silicon.
     - The block check judges hold on copies of the corner libraries read as the early libraries, in which every input carries its delay-equivalent capacitance. The path bench times a flop-to-flop hold case with the clock tree's worst skew in ngspice at ff_070C_0v55 and at the skewed corners.
     - The block check and the path bench, built under the issue "dt_dff_1: the DT master-slave flip-flop, with sequential Liberty and a clocked block". ``make block`` times hold at every corner on the routed block, with a shift register of four dt_dff_1 on a dt_buf_1 clock tree, on early libraries (build/early_lib) whose inputs carry their delay-equivalent capacitance, read as the -min libraries. In the run of ``make block`` with every cell of the list, its least hold slack was 7.40 ns at ff_070C_0v55 on the early libraries against 7.75 ns on the normal ones, and no slack was negative. The path bench's flop-to-flop case, run before fa_1 and cmos_inv_1 joined the block, gave a hold margin in ngspice of 7.38 ns (D rising) and 11.26 ns (D falling) at ff_070C_0v55, 90.2 ns and 143.9 ns at sf_070C_0v45 and 117.4 ns and 100.7 ns at fs_070C_0v45. OpenSTA on the normal libraries was 0.17 ns to 12.0 ns optimistic, and on the early libraries within -7.9 ns to +2.65 ns of ngspice. The early libraries are optimistic only at fs_070C_0v45 for D falling (+2.65 ns against a margin of about 100 ns).
   * - 19
     - Plain pass devices make every TG cell slow at the slow corner
     - high
     - At ss_000C_0v45, with a 150 ns slew into 1.9 fF, tg_mux2_1 takes 2.47 us from A0 to X and tg_xor2_1 1.77 us, against 0.25 us for dt_inv_1 in the committed Liberty. The XOR, select and SUM stages of the worst path then cost as much as its carries. The plan kept the pass devices body-tied in the belief that a DT pass device ties its body to a signal other than its gate. Its body goes on its own gate, the select. On the schematic with junctions, a DT pass pair charged two dt_inv_1 inputs in 0.28 us rising and 0.17 us falling, where the plain pair took 1.32 us and 0.71 us.
     - The carry bench tries DT pass devices for the adder's XOR, select and carry, and counts their islands and the body current that they put on the select line as its fanout_load. The signed-off TG cells keep their plain pass devices until a bench shows a faster form that holds every row.
     - The carry bench (``make sizing-carry``). DT pass devices of the tg_mux2_1 size made the whole path 1.8 times faster than plain ones (13437 ns against 24729 ns at ss_000C_0v45), and one-finger DT pass devices faster still (9472 ns), well short of the 4.2 to 4.8 times of a lone pass pair, because the path also holds inverters and the flop. One-finger DT pass devices put the body current of about two dt_inv_1 inputs on the select line and of one on each of Q and QN (0.249 nA and 0.124 nA at ss_000C_0v45, 710 nA and 355 nA at ff_070C_0v55), and the adder then has 7 p-well and 7 nwell islands. The chosen structure uses them in fa_1 and in dt_dff_1.
   * - note
     - Model header
     - none given
     - The plan put the 7 s of each ngspice session down to the kit's legacy models. The review timed the .lib call itself. The tt section loaded by a .lib call took 7.3 s to 8.7 s, and the same section written out as .include lines took 0.35 s to 0.47 s with the legacy files included, at equal operating points.
     - Every deck that the project runs in ngspice itself loads the kit's models through a header for each corner, build/models/CORNER.spice, written by model_header in scripts/common.tcl. The header writes the corner's section out as .include lines and keeps every file of it, as signoff's own decks do. The level and lowest-supply benches, which signoff runs, take signoff's own models.
     - tests/models.test. models-equal-1 runs a DC sweep and a transient of nfet_01v8_lvt, pfet_01v8, nfet_01v8 and pfet_01v8_hvt at all five corners under the header and under the kit's .lib call, and requires equal printed results. models-nokit-1 and models-nokit-2 require that a section the kit lacks fails, and models-pdk-1 that a missing PDK_ROOT fails.

Carry bench attempts
====================

The carry bench covers findings 14 and 20. Each attempt below was timed at ss_000C_0v45 on the schematic, from the clock edge at the launching flop to D of the capturing flop plus the flop's setup. The first column comes from the bench's first run, without the islands, and the second from its run with the island model (``make sizing-carry``, benches/carry/README.md gives every column and the energy per cycle). The bound is 80 % of the row stream_integrator8_worst_path (6240 ns).

.. list-table::
   :header-rows: 1

   * - attempt
     - without islands (ns)
     - with islands (ns)
     - sites (whole datapath, estimate)
   * - plan (tg_xor2_1, tg_xor2_1 and tg_mux2_1 as drawn)
     - 23404
     - 32222
     - 984
   * - plain pass devices three times as wide
     - 28733
     - 34604
     - 1080
   * - dt_inv_4 carry output
     - 22450
     - 28949
     - 1008
   * - complements from the flop and the first XOR
     - 24729
     - 32648
     - 752
   * - DT pass devices of the tg_mux2_1 size
     - 13437
     - 17430
     - 992
   * - DT pass devices of one finger
     - 9472
     - 13670
     - 896
   * - inverting carry, one dt_inv_1
     - 7327
     - 10346
     - 889
   * - inverting carry, two dt_inv_1 fingers
     - 6907
     - 8888
     - 897
   * - inverting carry, dt_inv_4
     - 7988
     - 9494
     - 913
   * - a carry buffer in every second bit
     - 9672
     - 13831
     - 868
   * - carry select on bits 4 to 7
     - 5712
     - 7667
     - 1242
   * - carry select on bits 5 to 7 (the first run's choice)
     - 6087
     - 8076
     - 1155
   * - carry select on bits 6 and 7
     - 6746
     - 8878
     - 1068
   * - carry register between bits 3 and 4 (one cycle more latency, 9 more flops)
     - 4874
     - 6406
     - 1403
   * - carry-save, self-contained adder with one-finger DT pass devices (chosen)
     - not run
     - 4476
     - 1472
   * - carry-save, output inverters of 0.42/0.64 um
     - not run
     - 4622
     - 1472
   * - carry-save, output inverters of two dt_inv_1 fingers
     - not run
     - 4591
     - 1488
   * - carry-save, select complements from inverters
     - not run
     - 4642
     - 1584
   * - carry-save, DT pass devices of the tg_mux2_1 size
     - not run
     - 5401
     - 1568
   * - carry-save, plain pass devices of the drawn TG cells
     - not run
     - 8328
     - 1440
   * - carry-save, complements from the registers' QN (comparison only, never chosen)
     - not run
     - 4244
     - 1352

The chosen form predicts 270 ns at tt_025C_0v50, 4476 ns at ss_000C_0v45, 35 ns at ff_070C_0v55, 321 ns at sf_070C_0v45 and 482 ns at fs_070C_0v45, against 7800 ns. It asks for a self-contained fa_1 with one-finger DT pass devices and for dt_dff_1 with Q and DT pass devices, and for no select multiplexer, extra inverter or QN (README.md, Integrator carry).

Findings of the fourth review
=============================

This review read the datapath after the carry bench (Design review of the architecture, sections 20 to 24). One reviewer read the changed plan and showed each case with short runs on the schematic and on the extracted cells. Findings 20 and 22 are answered in the repository. Findings 21, 23 and 24 change the plan of parts that are not built yet, and each entry names the issue that builds its part.

.. list-table::
   :header-rows: 1
   :widths: 4 12 8 28 26 22

   * - No.
     - Title
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 20
     - The carry bench's cells leave out the DT islands' capacitance, and with it no ripple or carry-select form meets the worst-path row
     - high
     - The extracted dt_inv_1 has 2.4 fF from A to the rails, about 0.8 fF of it from its nwell and p-well islands at Magic's area capacitance of 120 aF/um² and the rest from the poly and li1 that join them across the cell height. The bench's cells gave a DT gate net none of it. With that load added, the chosen carry select on bits 5 to 7 took 9.2 us to 9.9 us at ss_000C_0v45, the fastest ripple 10.2 us to 11.1 us and the pipelined form 7.3 us to 7.9 us, against 7.8 us. The flop's clock-to-Q went from 1.05 us to 1.7 us to 1.8 us.
     - Every schematic bench adds the islands that the layout procedures draw for each DT gate net at the kit's area capacitance, and the wiring that joins them, checked against the extracted dt_inv_1, dt_inv_4 and dt_buf_1. The integrator becomes a carry-save accumulator, whose worst path is one fa_1 between two registers.
     - The island model (scripts/benches/islands.tcl, benches/islands/README.md) in the carry, flop sizing and TG sizing benches. tests/islands.test (islands-fo4-1) holds the schematic dt_inv_1, dt_inv_4 and dt_buf_1 with the model within 5 % of their extracted netlists in FO4 delay at tt_025C_0v50 and ss_000C_0v45, both edges (the run gave -0.3 % to -2.6 %), and fails a technology file without the area capacitance or with a garbled one. The carry bench with the model took 8076 ns for the carry select on bits 5 to 7, 8888 ns for the fastest ripple and 6406 ns for the pipelined form, and chose the carry-save form at 4476 ns (table above). Its flop's clock-to-Q at ss_000C_0v45 went from 1047 ns to 1561 ns. The bench's figures with the model run 12 % to 20 % below the review's for the ripple, carry-select and pipelined forms, whose decks added the extracted rail capacitance of dt_inv_1 whole to each device or net, and 2.7 % above the review's self-contained carry-save adder (4360 ns). Its clock-to-Q of 1561 ns lies below the review's 1.7 us to 1.8 us for the same reason.
   * - 21
     - The random-stream rows alone overrun the signoff budget
     - high
     - A schematic stand-in of the carry-save array took 5.2 s a cycle at ss_000C_0v45 with gear and reltol = 1e-4, 2.0 s with default options and 3.4 s at ff_070C_0v55. The locked rows need 100 cycles at all five corners, which is 1,000 s to 2,600 s of CPU before extraction, more than the 1,800 s that the plan gave the whole signoff run.
     - The budget table gives the random-stream bench a line of its own. The bench runs exactly the locked count of cycles in one ngspice session a corner, with its own stated tolerances, and finds the worst path at ss_000C_0v45 with a short directed sequence in one session.
     - The random-stream bench, under a later issue on the array's stream bench. It is not built yet, and signoff/pending holds the stream_integrator8 rows.
   * - 22
     - The later stages of the five-stage filter do not keep the one-adder path, and the top carry could not chain a second array
     - medium
     - Integrator stages 2 to 5 add the previous stage's carry-save pair to their own, four values a bit, which needs two fa_1 levels (4.9 us to 6.1 us on the schematic with islands). The plan also said that C(7) could chain a second array, but bit 0's CIN is tied inside the array, so an upper array would drop 256 every cycle.
     - Stages 2 to 5 hold two fa_1 levels with a register between them, one cycle of latency a stage. The chaining claim is dropped, every register is a port, and a wider integrator tiles more slices.
     - The plan (shared architecture, The integrator datapath). The carry bench times one fa_1 between two registers, which is the path of every stage under this fix. The array with every register on a port comes under the issue "The integrator slice and the tiled eight-bit array", which is not built yet.
   * - 23
     - A 26-bit five-stage CIC cannot decimate by 320
     - medium
     - A CIC register needs 1 + N log2 R bits for a 1-bit input. With N = 5 and R = 320 that is 43 bits, and 26 bits allow R = 32 at most.
     - The five-stage filter decimates by 32 and its comb runs at 2 kHz. The remaining factor of 10 is left to a filter after it.
     - The plan only. The filter is not started, and signoff/pending holds unbuilt:next:cic_filter.
   * - 24
     - The stream bench's start state and the carry fault
     - medium
     - The array has no reset. A bench that sets the flops' storage nodes by .ic loses them under a layout fault, because signoff then names only the top cell's labelled nets and ngspice ignores an .ic on a missing node with a warning. Every flop then starts at its metastable point, and a voided run is no catch of carry_bit3_bit4.
     - Every register is a port. The bench ramps the supply, clocks with X at 0 until every port sits within 10 % of a rail, starts the model from what it reads, and fails if a port never settles. The fault is judged by lvs, and by the stream bench as a second entry.
     - The array and its stream bench, under the issue "The integrator slice and the tiled eight-bit array" and the later stream bench. Neither is built yet. signoff/pending holds unbuilt:fault:carry_bit3_bit4 and the stream_integrator8 rows, whose reason now names this start.

Faults found in the signed-off cells
====================================

Each fault below was reported with a failing case on the extracted cells after the cell had passed sign-off.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Fix
     - Covered by
   * - dt_pnor2_1 and dt_pnor3_1 passed 10 % output low at fs_070C_0v45 behind a driven input.
     - Longer load fingers, two more pull-down fingers in dt_pnor2_1, and driven inputs in the level bench and fan-out.
     - Rows levels_dt_pnor2_1 and levels_dt_pnor3_1, ``make sizing-pnor``.
   * - dt_dff_1's Verilog model started at 0, but the cell can power up holding 1.
     - The model starts unknown, and signoff's start state is a simulation's start only.
     - Row powerup_dt_dff_1 and its stretch rows (benches/powerup.sp).
