# Carry bench

The carry bench chooses the datapath of the 8-bit integrator before dt_dff_1 and fa_1 are drawn. It times the whole register-to-register path at ss_000C_0v45 on the schematic, with devices of drawn size, junction geometry and the island model on every DT gate net, for each attempt. It then runs the chosen form at the other four corners. You read this page for the figures, the choice and the cells that the choice asks for.

## Running it

`make sizing-carry` runs the bench, checks its logs into build/carry/report.txt and prints the choice. It runs these three commands from the top of the work tree.

```
JOBS=3 tclsh scripts/benches/carry.tcl build/carry
tclsh scripts/benches/bench_report.tcl build/carry/report.txt '^(delay_ns|q_rise_ns|master_pct|setup_rise_ns|inverter_na) = ' $(cat build/carry/logs.txt)
tclsh scripts/benches/carry.tcl -choose build/carry/report.txt
```

The driver writes each deck, its corner header and the island model (islands.sp) into build/carry/CORNER/ and runs JOBS ngspice sessions at once, each with one thread. Set CARRY_CORES to a core list, for example 5-7, to pin the sessions with taskset. The first pass runs every attempt at ss_000C_0v45, an operating point of every attempt at tt_025C_0v50, the flop's decks and the select-line deck at the five corners, and the review's stand-ins. The second pass runs the chosen attempt at tt_025C_0v50, ff_070C_0v55, sf_070C_0v45 and fs_070C_0v45. The driver writes one summary line for each run beside its log and lists every log in build/carry/logs.txt. The checked report fails on a missing log, a garbled line or a log with the wrong number of lines. The chooser fails when the chosen attempt has no line at one of the five corners.

The figures on this page come from one run of these commands with CARRY_CORES=1-3 and JOBS=3. Its checked report and choice are committed as benches/carry/report.txt, which is the build/carry/summary.txt that `make sizing-carry` writes. The run took 418 s of wall time on a machine shared with other work. The figures "without islands" come from the previous run of the bench, whose report is in the history of benches/carry/report.txt. The tests are in tests/carry.test and run in a second.

## What the bench simulates

The decks hold the datapath on the schematic cells of cells.sp. Each device is one finger with AS = AD = 0.305 W and PS = PD = 2 (W + 0.305). A DT inverter of several fingers shares its inner source and drain columns, as the drawn dt_inv_4 does. A pass device of several fingers is written as fingers in parallel, because ngspice does not apply m when a subcircuit's own parameter gives it. The options are method=gear, reltol=1e-4 and abstol=1e-15. Delays are taken at 50 % of the supply.

Every DT gate net carries the load of the island model (benches/islands/README.md): its p-well hole and nwell island at the technology file's area capacitance, and the poly and li1 that join them across the band plan. The fingers of a net inside one cell share its islands. Each inverter stage also carries its gate-to-drain coupling and its drain strip. The flop, the TG cells' schematics and every stand-in dt_inv_1 carry the same loads.

The clock comes from a buffer of four dt_inv_1 fingers and drives every flop. Every deck starts with the clock low and every slave storage node set by .ic. The clock rises once in each window (48 us for plain pass devices, 24 us for DT ones and for the carry-save form) and falls half a window later.

### Ripple, carry-select and pipelined attempts

The data pattern holds A at 0x01 and the register bits that are not launched at 1. Bit 0 is launched by its flop, so that a rising Q of bit 0 ripples a rising carry through every bit and a falling Q ripples a falling carry. The carry-select and pipelined attempts have a second launch flop on the first upper bit, and the pattern toggles one launch bit at a time with the other held at 1. The register bit drives the gate side of the first XOR (B), because a bit launched on that side is the slower of the two operands. The operands of the input stream are held by dt_inv_1 stand-ins.

Each delay runs from the clock's rising edge at the flop to the last crossing of 50 % at the D input of bit 7's flop (or of the carry register), plus the flop's setup time for that edge.

### Carry-save attempts

A carry-save deck holds four bits, one for each case in which a launched register switches both SUM and COUT of its adder.

| bit | launched register | X | held register |
|---|---|---|---|
| 0 | S(i), on B | 1 | C(i-1) = 0 |
| 1 | S(i), on B | 0 | C(i-1) = 1 |
| 2 | C(i-1), on CIN | 1 | S(i) = 0 |
| 3 | C(i-1), on CIN | 0 | S(i) = 1 |

The launched register is a flop whose Q also drives a dt_inv_1 port load. The held register and X are dt_inv_1 stand-ins with their complements. SUM and COUT each go to the D input of a capturing flop. Every launched register takes 1 at the first clock edge and 0 at the second, so each window launches both edges of S or CIN in four bits at once. The delay of a window is the later of the eight arrivals at D (SUM and COUT of each bit), each plus the setup for its own edge.

### Reading the windows

The reader fails an endpoint that starts near neither rail, or that has not crossed 50 % and stayed there by the end of its window, so a path that never arrives gives no figure. The worse of the two launch edges is the attempt's delay.

Energy is given for one cycle of the 64 kHz reference clock. The static part is the supply current at the operating point where the transient starts, times the supply and 15.625 us. At ss_000C_0v45 it comes from the attempt's own run, at tt_025C_0v50 from a run to the first clock edge, which also shows that every slave still holds its state. The switching part is the supply charge over each window, less the mean standing current at the quiet ends of the window, times the supply, averaged over the windows. The clock buffer is counted. The stand-ins of held operands, the drivers of the launch flops' D inputs and the load flops on the sums of launched bits run from a separate supply and are not counted. A ripple deck holds the whole datapath of eight adders and eight flops. A carry-save deck holds four adders and twelve flops (four launching, eight capturing) with four bits switching at once, so its energy is that of the deck and not of the array.

Sites are estimated from the devices of each cell. A cell costs 3 sites for its edges, 7 sites for each gate net that has DT devices (a p-well island and an nwell island in one column), 1 site for each further finger column on such a net and a quarter site for each plain pass-device finger. A carry-save attempt counts the array, eight adders and sixteen flops. The table shows how this fits the drawn cells.

| cell | estimate (sites) | drawn (sites) |
|---|---|---|
| dt_inv_1 | 10 | 10 |
| dt_inv_4 | 13 | 13 |
| dt_buf_1 | 17 | 17 |
| tg_xor2_1 | 26 | 26 |
| tg_mux2_1 | 26 | 25 |
| dt_pnor2_1 | 43 | 42 |
| dt_pnor3_1 | 70 | 65 |

## The flop

The bench's flop (dff in cells.sp) follows the plan for dt_dff_1. Two DT inverters (0.64/1.0 um) make the local clocks. Each latch has an input pass gate onto its storage node, a DT inverter from that node (0.84/1.26 um), a second DT inverter back (0.64/1.0 um) and a keeper pass gate that closes the loop. Q and QN have DT inverters (0.64/1.0 um) of their own, off the slave's storage node and its inverse. Every pass device is one finger of 0.84 um with its body on its own gate, which is a local clock. The local clock ckb carries three nfet and three pfet fingers of DT devices and ck two of each, so their islands load the clock inverters.

dff_nodes.sp holds the flop in both clock phases with both stored values, each input driven by its own dt_inv_1 and Q loaded by one, and reads each node after 100 us. The same flop with plain pass devices runs beside it. The table gives the worst distance from the expected rail as a share of the supply. The island model adds only capacitance, so these levels are those of the run without it, to their printed digits.

| corner | master node | slave node | Q | local clocks | master, plain pass | slave, plain pass |
|---|---|---|---|---|---|---|
| tt_025C_0v50 | 0.60 % | 1.07 % | 0.22 % | 0.62 % | 2.98 % | 4.80 % |
| ss_000C_0v45 | 0.22 % | 0.42 % | 0.08 % | 0.24 % | 1.49 % | 2.55 % |
| ff_070C_0v55 | 4.10 % | 6.06 % | 1.94 % | 3.67 % | 7.67 % | 11.12 % |
| sf_070C_0v45 | 5.11 % | 7.84 % | 2.24 % | 4.84 % | 12.89 % | 18.09 % |
| fs_070C_0v45 | 7.13 % | 8.39 % | 3.06 % | 3.79 % | 9.49 % | 13.58 % |

The flop with DT pass devices holds every storage node within 10 % at the five corners. The plain form does not, at ff_070C_0v55, sf_070C_0v45 and fs_070C_0v45.

dff_setup.sp finds the setup time by halving the lead of D before CLK 12 times. Setup is the least lead at which Q takes the new value no more than 10 % later than with a lead of 20 us. The clock buffer there also drives eight idle flops, as in the carry decks, and Q drives two dt_inv_1 inputs.

| corner | setup, D rising | setup, D falling | clock to Q rising | clock to Q falling | without islands: setup rising, falling | without islands: clock to Q rising, falling |
|---|---|---|---|---|---|---|
| tt_025C_0v50 | 18.2 ns | 17.5 ns | 92.3 ns | 95.7 ns | 13.9 ns, 12.3 ns | 62.4 ns, 66.0 ns |
| ss_000C_0v45 | 115.5 ns | 250.4 ns | 1561.0 ns | 1560.3 ns | 175.0 ns, 179.6 ns | 1046.6 ns, 1072.6 ns |
| ff_070C_0v55 | 8.0 ns | 6.7 ns | 12.4 ns | 12.5 ns | 6.7 ns, 5.3 ns | 10.1 ns, 10.1 ns |
| sf_070C_0v45 | 14.3 ns | 19.6 ns | 107.7 ns | 119.9 ns | 20.3 ns, 17.2 ns | 71.0 ns, 81.1 ns |
| fs_070C_0v45 | -7.8 ns | 41.3 ns | 155.1 ns | 140.7 ns | -3.0 ns, 32.0 ns | 111.9 ns, 99.7 ns |

The islands make clock-to-Q about 1.5 times longer at ss_000C_0v45, because the local clock inverters drive the islands of the pass devices. The flop's own sizing bench (benches/dff/README.md) sizes it again with the islands.

## The review's figure

The review deck repeats the review's stand-ins at ss_000C_0v45. The extracted tg_xor2_1 and tg_mux2_1 of build/extracted form eight bits. Q of bit 0 comes from a dt_inv_1 fed by a ramp, each carry loads a multiplexer and the A input of a sum XOR, and each sum loads a dt_inv_1. The path runs from Q of bit 0 to the sum of bit 7, before clock-to-Q and setup. The same deck runs two more copies, one with Q on the first XOR's A input and one built from the cells' schematics with the island model.

| figure | review | extracted, Q on B | extracted, Q on A | schematic with islands, Q on B | schematic without islands, Q on B |
|---|---|---|---|---|---|
| Q rising to sum of bit 7 | 27.9 us | 29.53 us | 28.95 us | 30.90 us | 22.66 us |
| Q falling to sum of bit 7 | 16.1 us | 16.78 us | 16.35 us | 17.36 us | 12.56 us |
| six carries, rising | 19.7 us | 19.74 us | 19.75 us | 20.89 us | 15.14 us |
| six carries, falling | 10.9 us | 11.05 us | 11.06 us | 11.66 us | 8.31 us |

Without the islands the schematic was 1.30 to 1.34 times faster than the extracted stand-ins. With them it is 3.5 % to 5.8 % slower, so the island model closes the gap on the TG cells as it does on the inverters, and errs on the slow side.

## Attempts at ss_000C_0v45

Each ripple attempt changes the plan's adder as its row says. The delay includes clock-to-Q and setup. "Q rising" and "Q falling" are the worst windows of each launch edge. Sites count the whole datapath, with the extra cells of the carry-select and pipelined forms. The fa_1 columns give the adder of bit 1. Energy is for one cycle at 64 kHz (see above for what a carry-save deck counts).

| attempt | change | delay without islands | delay | Q rising | Q falling | sites | fa_1 sites | fa_1 islands | static, ss | static, tt | switching, ss |
|---|---|---|---|---|---|---|---|---|---|---|---|
| plan | tg_xor2_1, tg_xor2_1 and tg_mux2_1 as drawn | 23404 ns | 32222 ns | 32222 ns | 19152 ns | 984 | 66 | 16 | 67.6 fJ | 2837 fJ | 149.4 fJ |
| wide_pass | plain pass devices three times as wide | 28733 ns | 34604 ns | 34604 ns | 20552 ns | 1080 | 78 | 16 | 69.3 fJ | 2845 fJ | 181.4 fJ |
| inv4_buffer | dt_inv_4 carry output | 22450 ns | 28949 ns | 28949 ns | 20360 ns | 1008 | 69 | 16 | 76.2 fJ | 3194 fJ | 164.7 fJ |
| fast_stages | complements from the flop, the first XOR's node and the carry buffer | 24729 ns | 32648 ns | 32648 ns | 19088 ns | 752 | 37 | 8 | 52.3 fJ | 2189 fJ | 141.9 fJ |
| dt_pass | fast_stages with DT pass devices (1.26 um nfet, three 0.84 um pfet fingers) | 13437 ns | 17430 ns | 17430 ns | 11342 ns | 992 | 67 | 14 | 75.1 fJ | 3127 fJ | 150.6 fJ |
| dt_small_pass | DT pass devices of one finger (0.64 um nfet, 0.84 um pfet) | 9472 ns | 13670 ns | 13670 ns | 9386 ns | 896 | 55 | 14 | 65.8 fJ | 2772 fJ | 138.2 fJ |
| dt_inverting_inv1 | dt_small_pass with an inverting carry of one dt_inv_1 | 7327 ns | 10346 ns | 10346 ns | 10321 ns | 889 | 55 | 14 | 64.7 fJ | 2701 fJ | 145.9 fJ |
| dt_inverting_inv2 | inverting carry of two dt_inv_1 fingers | 6907 ns | 8888 ns | 8888 ns | 8435 ns | 897 | 56 | 14 | 66.7 fJ | 2798 fJ | 150.1 fJ |
| dt_inverting_inv4 | inverting carry of four fingers (dt_inv_4) | 7988 ns | 9494 ns | 9494 ns | 8565 ns | 913 | 58 | 14 | 70.1 fJ | 2940 fJ | 158.4 fJ |
| dt_every_second | dt_small_pass with a carry buffer in every second bit | 9672 ns | 13831 ns | 13831 ns | 8291 ns | 868 | 62 | 16 | 62.1 fJ | 2597 fJ | 130.6 fJ |
| dt_select_upper4 | dt_inverting_inv2 with carry select on bits 4 to 7 | 5712 ns | 7667 ns | 7667 ns | 7100 ns | 1242 | 56 | 14 | 87.1 fJ | 3655 fJ | 133.6 fJ |
| dt_select_upper3 | carry select on bits 5 to 7 | 6087 ns | 8076 ns | 8076 ns | 7363 ns | 1155 | 56 | 14 | 83.0 fJ | 3484 fJ | 127.7 fJ |
| dt_select_upper2 | carry select on bits 6 and 7 | 6746 ns | 8878 ns | 8878 ns | 8236 ns | 1068 | 56 | 14 | 76.7 fJ | 3225 fJ | 120.6 fJ |
| dt_pipeline | dt_inverting_inv2 with a carry register between bits 3 and 4 | 4874 ns | 6406 ns | 6406 ns | 6148 ns | 1403 | 56 | 14 | 100.2 fJ | 4219 fJ | 189.0 fJ |
| save_small | carry-save, self-contained adder with one-finger DT pass devices | not run | 4476 ns | 4476 ns | 4352 ns | 1472 | 70 | 18 | 67.4 fJ | 2836 fJ | 188.7 fJ |
| save_small_out1 | save_small with output inverters of 0.42/0.64 um | not run | 4622 ns | 4622 ns | 4287 ns | 1472 | 70 | 18 | 66.6 fJ | 2798 fJ | 187.9 fJ |
| save_small_out2 | save_small with output inverters of two dt_inv_1 fingers | not run | 4591 ns | 4591 ns | 4347 ns | 1488 | 72 | 18 | 68.4 fJ | 2882 fJ | 190.4 fJ |
| save_select_inverter | save_small with select complements from inverters | not run | 4642 ns | 4642 ns | 4327 ns | 1584 | 84 | 22 | 71.9 fJ | 3027 fJ | 191.9 fJ |
| save_dt_pass | save_small with DT pass devices of tg_mux2_1's size | not run | 5401 ns | 5324 ns | 5401 ns | 1568 | 82 | 18 | 73.4 fJ | 3064 fJ | 197.7 fJ |
| save_plain | carry-save on the drawn TG cells' plain pass devices | not run | 8328 ns | 8328 ns | 7071 ns | 1440 | 66 | 16 | 63.6 fJ | 2681 fJ | 192.7 fJ |
| save_flop_complements | save_small with B and CIN complements from the registers' QN, for comparison only | not run | 4244 ns | 4244 ns | 3887 ns | 1352 | 55 | 14 | 61.4 fJ | 2595 fJ | 183.1 fJ |

With the islands every ripple and carry-select form took 19 % to 44 % longer than without them, and none is within 6240 ns. The pipelined form (6406 ns) meets the limit but not the 20 % margin. The fastest ripple, dt_inverting_inv2, took 8888 ns. A wider carry inverter is still slower (dt_inverting_inv4), because it adds input load to the multiplexer node that drives it.

In the carry-save form the adder's own pass devices set most of the path. One-finger DT pass devices (save_small) took 4476 ns, pass devices of the tg_mux2_1 size 5401 ns and the drawn TG cells' plain pass devices 8328 ns, past the limit. Smaller output inverters (save_small_out1) were 3.3 % slower, and larger ones (save_small_out2) 2.6 % slower because they load the XOR nodes that drive them. Select complements from inverters cost 4 % and 112 sites against taking the first XOR's node. Complements taken from the registers' QN (save_flop_complements) were 5 % faster and 120 sites smaller, but the adder is then no self-contained cell, so that row is for comparison only and the chooser skips it.

## DT pass devices on the select line

A DT pass device puts its body on its own gate. In fa_1 the select p and its complement each carry the gates of the carry multiplexer and the sum XOR, and the register's Q and QN each carry the gates of the first XOR. select.sp drives each line from an ideal source with every data node at the rail that forward-biases the bodies. The table gives the larger of the line's currents when high and when low, beside that of one dt_inv_1 input. These are DC figures, so the island model leaves them unchanged.

| corner | dt_inv_1 input | p line, one-finger devices | Q line, one-finger devices | p line, tg_mux2_1-sized devices | Q line, tg_mux2_1-sized devices |
|---|---|---|---|---|---|
| tt_025C_0v50 | 4.88 nA | 9.79 nA | 4.90 nA | 16.42 nA | 8.21 nA |
| ss_000C_0v45 | 0.124 nA | 0.249 nA | 0.124 nA | 0.418 nA | 0.209 nA |
| ff_070C_0v55 | 342.4 nA | 710.3 nA | 355.2 nA | 1191.1 nA | 595.6 nA |
| sf_070C_0v45 | 25.8 nA | 52.0 nA | 26.0 nA | 87.1 nA | 43.6 nA |
| fs_070C_0v45 | 24.0 nA | 52.0 nA | 26.0 nA | 87.1 nA | 43.6 nA |

With one-finger devices the p line carries the body current of about two dt_inv_1 inputs and each of Q and QN about one. In the self-contained adder the operand lines are A and B, so each of them carries about one dt_inv_1 input's body current besides its own inverter.

## The choice

save_small is the smallest attempt within 6240 ns (80 % of 7800 ns) at ss_000C_0v45. It takes 4476 ns, which is 43 % under the limit, and 1472 sites for the array. Its worst window is a rising launch, and each window's worst arrival is at one of the eight D inputs. No ripple, carry-select or pipelined form meets the bound with the islands.

The next table gives the chosen form at the five corners.

| corner | delay | Q rising | Q falling | clock to Q | limit | static | switching |
|---|---|---|---|---|---|---|---|
| tt_025C_0v50 | 269.6 ns | 269.6 ns | 257.8 ns | 104.7 ns | 7800 ns | 2836 fJ | 278.9 fJ |
| ss_000C_0v45 | 4476.4 ns | 4476.4 ns | 4351.9 ns | 1730.8 ns | 7800 ns | 67.4 fJ | 188.7 fJ |
| ff_070C_0v55 | 35.1 ns | 35.1 ns | 34.3 ns | 13.1 ns | 7800 ns | 161740 fJ | 928.7 fJ |
| sf_070C_0v45 | 320.6 ns | 320.1 ns | 320.6 ns | 130.8 ns | 7800 ns | 11346 fJ | 239.5 fJ |
| fs_070C_0v45 | 481.6 ns | 398.6 ns | 481.6 ns | 160.3 ns | 7800 ns | 11067 fJ | 298.0 fJ |

The limit binds at ss_000C_0v45 only. At the hot corners the standing current of the DT bodies sets the energy.

## Cells that the choice asks for

fa_1 is a self-contained adder with inputs A, B and CIN and DT pass devices of one finger (0.64 um nfet, 0.84 um pfet, each body on its own gate).

* DT inverters (0.42/0.64 um) make the complements of A and B. The first XOR takes A and its complement as pass-gate data, gated by B and its complement, and a DT inverter (0.64/1.0 um) on its XNOR node gives p. In the chosen attempt the XNOR node itself serves as the complement of p. The drawn fa_1 takes the complement of p from a DT inverter (0.42/0.64 um) instead, as save_select_inverter does with two: with the XNOR node as the gate and body of four pass devices, the extracted cell left that node 12.46 % from its rail at fs_070C_0v45, and with the inverter 9.52 %.
* The carry multiplexer passes CIN when p is high and A when p is low. Two DT inverters (0.42/0.64 um, then 0.64/1.0 um) drive COUT, so the carry keeps its sense.
* The sum XOR takes CIN and its complement from a DT inverter (0.42/0.64 um) inside the cell, and a DT inverter (0.64/1.0 um) drives SUM.

dt_dff_1 needs only Q. The chosen adder makes its own complements, so the datapath asks for no QN. No select multiplexer and no extra inverter is needed any more, and tie_1 gives the carry into bit 0.

## The choice on the extracted cells

`tclsh scripts/benches/carry.tcl -extracted FOLDER` runs the four carry-save bits of the chosen form on the extracted netlists of build/extracted: fa_1 as drawn, dt_dff_1 for every register, dt_inv_1 for every stand-in and dt_inv_4 for the clock buffer. The flop's setup comes from dff_setup.sp with the same substitutions. It reads the schematic figure of the chosen attempt from the committed report and prints both. The figures below come from one run of it at the five corners on one core, on the drawn fa_1 with its select-complement inverter (see Cells that the choice asks for). A run on the first drawing, without that inverter, gave 5033.3 ns at ss_000C_0v45.

| corner | extracted | schematic with islands | difference | clock to Q, extracted | limit |
|---|---|---|---|---|---|
| tt_025C_0v50 | 297.6 ns | 269.6 ns | +10.4 % | 115.6 ns | 7800 ns |
| ss_000C_0v45 | 5087.9 ns | 4476.4 ns | +13.7 % | 1886.0 ns | 7800 ns |
| ff_070C_0v55 | 35.3 ns | 35.1 ns | +0.6 % | 13.9 ns | 7800 ns |
| sf_070C_0v45 | 363.8 ns | 320.6 ns | +13.5 % | 145.3 ns | 7800 ns |
| fs_070C_0v45 | 508.5 ns | 481.6 ns | +5.6 % | 167.5 ns | 7800 ns |

The extracted path at ss_000C_0v45 is 35 % under the limit. The drawn cells are 1 % to 14 % slower than the schematic with the island model, because the drawn flop and adder join their columns with longer wiring than the band plan's one strip a net, and the flop's narrow ties and split gate poly differ from the stage geometry that the model takes.

## What was not run

The attempts run on the schematic with the island model. The model matches the extracted dt_inv_1, dt_inv_4 and dt_buf_1 in FO4 delay within 3 % and the review's extracted TG stand-ins within 6 % on the slow side. Only the chosen form was run on the extracted cells (above).

The delay is the sum of the path to D and the flop's setup, measured apart. No run clocked the datapath at the predicted period to show the capture. Hold was not timed. Setup at fs_070C_0v45 is below zero for a rising D, which shortens hold margin there. A carry-save deck times four bits of one adder each, with the S register's feedback to B and the carry to the next bit's CIN modelled by launching and held registers, not by the tiled array.
