# Carry bench

The carry bench chooses the carry structure of the 8-bit integrator before dt_dff_1 and fa_1 are drawn. It times the whole register-to-register path at ss_000C_0v45 on the schematic, with devices of drawn size and junction geometry, for each attempt. It then runs the chosen structure at the other four corners. You read this page for the figures, the choice and the cells that the choice asks for.

## Running it

`make sizing-carry` runs the bench, checks its logs into build/carry/report.txt and prints the choice. It runs these three commands from the top of the work tree.

```
JOBS=3 tclsh scripts/benches/carry.tcl build/carry
tclsh scripts/benches/bench_report.tcl build/carry/report.txt '^(delay_ns|q_rise_ns|master_pct|setup_rise_ns|inverter_na) = ' $(cat build/carry/logs.txt)
tclsh scripts/benches/carry.tcl -choose build/carry/report.txt
```

The driver writes each deck and its corner header into build/carry/CORNER/ and runs JOBS ngspice sessions at once, each with one thread. Set CARRY_CORES to a core list, for example 5-7, to pin the sessions with taskset. The first pass runs every attempt at ss_000C_0v45, an operating point of every attempt at tt_025C_0v50, the flop's decks and the select-line deck at the five corners, and the review's stand-ins. The second pass runs the chosen attempt at tt_025C_0v50, ff_070C_0v55, sf_070C_0v45 and fs_070C_0v45. The driver writes one summary line for each run beside its log and lists every log in build/carry/logs.txt. The checked report fails on a missing log, a garbled line or a log with the wrong number of lines. The chooser fails when the chosen attempt has no line at one of the five corners.

The figures on this page come from one run of these commands with CARRY_CORES=5-7 and JOBS=3. Its checked report and choice are committed as benches/carry/report.txt, which is the build/carry/summary.txt that `make sizing-carry` writes. It took 854 s of wall time on a machine shared with other work. The tests are in tests/carry.test and run in a second.

## What the bench simulates

The decks hold the whole datapath of eight bits on the schematic cells of cells.sp. Each device is one finger with AS = AD = 0.305 W and PS = PD = 2 (W + 0.305). A device of several fingers is written as fingers in parallel, because ngspice does not apply m when a subcircuit's own parameter gives it. The options are method=gear, reltol=1e-4 and abstol=1e-15. Delays are taken at 50 % of the supply.

The clock comes from a buffer of four dt_inv_1 fingers and drives every flop. Every deck starts with the clock low and every slave storage node set by .ic. The clock rises once in each window (48 us for plain pass devices, 24 us for DT ones) and falls half a window later.

The data pattern holds A at 0x01 and the register bits that are not launched at 1. Bit 0 is launched by its flop, so that a rising Q of bit 0 ripples a rising carry through every bit and a falling Q ripples a falling carry. The carry-select and pipelined attempts have a second launch flop on the first upper bit, and the pattern toggles one launch bit at a time with the other held at 1. The register bit drives the gate side of the first XOR (B), because a bit launched on that side is the slower of the two operands. The operands of the input stream are held by dt_inv_1 stand-ins.

Each delay runs from the clock's rising edge at the flop to the last crossing of 50 % at the D input of bit 7's flop (or of the carry register), plus the flop's setup time for that edge. The reader fails an endpoint that starts near neither rail, or that has not crossed 50 % and stayed there by the end of its window, so a path that never arrives gives no figure. The worse of the two launch edges is the attempt's delay.

Energy is given for one cycle of the 64 kHz reference clock. The static part is the supply current at the operating point where the transient starts, times the supply and 15.625 us. At ss_000C_0v45 it comes from the attempt's own run, at tt_025C_0v50 from a run to the first clock edge, which also shows that every slave still holds its state. The switching part is the supply charge over each window, less the mean standing current at the quiet ends of the window, times the supply, averaged over the windows. Each window holds one rise and one fall of the clock and one launch of the pattern. The clock buffer is counted. The stand-ins of held operands, the drivers of the launch flops' D inputs and the load flops on the sums of launched bits run from a separate supply and are not counted.

Sites are estimated from the devices of each cell. A cell costs 3 sites for its edges, 7 sites for each gate net that has DT devices (a p-well island and an nwell island in one column), 1 site for each further finger column on such a net and a quarter site for each plain pass-device finger. The table shows how this fits the drawn cells.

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

The bench's flop (dff in cells.sp) follows the plan for dt_dff_1. Two DT inverters (0.64/1.0 um) make the local clocks. Each latch has an input pass gate onto its storage node, a DT inverter from that node (0.84/1.26 um), a second DT inverter back (0.64/1.0 um) and a keeper pass gate that closes the loop. Q and QN have DT inverters (0.64/1.0 um) of their own, off the slave's storage node and its inverse. Every pass device is one finger of 0.84 um with its body on its own gate, which is a local clock.

dff_nodes.sp holds the flop in both clock phases with both stored values, each input driven by its own dt_inv_1 and Q loaded by one, and reads each node after 100 us. The same flop with plain pass devices runs beside it. The table gives the worst distance from the expected rail as a share of the supply.

| corner | master node | slave node | Q | local clocks | master, plain pass | slave, plain pass |
|---|---|---|---|---|---|---|
| tt_025C_0v50 | 0.60 % | 1.07 % | 0.22 % | 0.62 % | 2.98 % | 4.80 % |
| ss_000C_0v45 | 0.22 % | 0.42 % | 0.08 % | 0.24 % | 1.49 % | 2.55 % |
| ff_070C_0v55 | 4.10 % | 6.06 % | 1.94 % | 3.67 % | 7.67 % | 11.12 % |
| sf_070C_0v45 | 5.11 % | 7.84 % | 2.24 % | 4.84 % | 12.89 % | 18.09 % |
| fs_070C_0v45 | 7.13 % | 8.39 % | 3.06 % | 3.79 % | 9.49 % | 13.58 % |

The flop with DT pass devices holds every storage node within 10 % at the five corners. The plain form does not, at ff_070C_0v55, sf_070C_0v45 and fs_070C_0v45.

dff_setup.sp finds the setup time by halving the lead of D before CLK 12 times. Setup is the least lead at which Q takes the new value no more than 10 % later than with a lead of 20 us. The clock buffer there also drives eight idle flops, as in the carry decks, and Q drives two dt_inv_1 inputs.

| corner | setup, D rising | setup, D falling | clock to Q rising | clock to Q falling |
|---|---|---|---|---|
| tt_025C_0v50 | 13.9 ns | 12.3 ns | 62.4 ns | 66.0 ns |
| ss_000C_0v45 | 175.0 ns | 179.6 ns | 1046.6 ns | 1072.6 ns |
| ff_070C_0v55 | 6.7 ns | 5.3 ns | 10.1 ns | 10.1 ns |
| sf_070C_0v45 | 20.3 ns | 17.2 ns | 71.0 ns | 81.1 ns |
| fs_070C_0v45 | -3.0 ns | 32.0 ns | 111.9 ns | 99.7 ns |

## The review's figure

The review deck repeats the review's stand-ins at ss_000C_0v45. The extracted tg_xor2_1 and tg_mux2_1 of build/extracted form eight bits. Q of bit 0 comes from a dt_inv_1 fed by a ramp, each carry loads a multiplexer and the A input of a sum XOR, and each sum loads a dt_inv_1. The path runs from Q of bit 0 to the sum of bit 7, before clock-to-Q and setup. The same deck runs two more copies, one with Q on the first XOR's A input and one built from the cells' schematics.

| figure | review | extracted, Q on B | extracted, Q on A | schematic, Q on B |
|---|---|---|---|---|
| Q rising to sum of bit 7 | 27.9 us | 29.41 us | 28.87 us | 22.66 us |
| Q falling to sum of bit 7 | 16.1 us | 16.78 us | 16.34 us | 12.56 us |
| six carries, rising | 19.7 us | 19.74 us | 19.74 us | 15.14 us |
| six carries, falling | 10.9 us | 11.05 us | 11.06 us | 8.31 us |

The extracted stand-ins are 1.30 to 1.34 times slower than the same structure on the schematic. This matters for every figure below, which is on the schematic. See the last section.

## Attempts at ss_000C_0v45

Each attempt changes the plan's adder as its row says. The delay includes clock-to-Q and setup. "Q rising" and "Q falling" are the worst windows of each launch edge. Sites count the whole datapath of eight adders and eight flops, and the extra cells of the carry-select and pipelined forms. The fa_1 columns give the adder of bit 1.

| attempt | change | delay | Q rising | Q falling | sites | fa_1 sites | fa_1 islands | static, ss | static, tt | switching, ss |
|---|---|---|---|---|---|---|---|---|---|---|
| plan | tg_xor2_1, tg_xor2_1 and tg_mux2_1 as drawn | 23404 ns | 23404 ns | 13943 ns | 984 | 66 | 16 | 67.6 fJ | 2836 fJ | 108.7 fJ |
| wide_pass | plain pass devices three times as wide | 28733 ns | 28733 ns | 16792 ns | 1080 | 78 | 16 | 69.2 fJ | 2845 fJ | 140.1 fJ |
| inv4_buffer | dt_inv_4 carry output | 22450 ns | 22450 ns | 16339 ns | 1008 | 69 | 16 | 88.1 fJ | 3666 fJ | 125.2 fJ |
| fast_stages | complements from the flop, the first XOR's node and the carry buffer | 24729 ns | 24729 ns | 14486 ns | 752 | 37 | 8 | 52.3 fJ | 2188 fJ | 104.6 fJ |
| dt_pass | fast_stages with DT pass devices (1.26 um nfet, three 0.84 um pfet fingers) | 13437 ns | 13437 ns | 8605 ns | 992 | 67 | 14 | 75.1 fJ | 3126 fJ | 110.6 fJ |
| dt_small_pass | DT pass devices of one finger (0.64 um nfet, 0.84 um pfet) | 9472 ns | 9472 ns | 6553 ns | 896 | 55 | 14 | 65.8 fJ | 2772 fJ | 98.6 fJ |
| dt_inverting_inv1 | dt_small_pass with an inverting carry of one dt_inv_1 | 7327 ns | 7327 ns | 7227 ns | 889 | 55 | 14 | 64.7 fJ | 2701 fJ | 104.5 fJ |
| dt_inverting_inv2 | inverting carry of two dt_inv_1 fingers | 6907 ns | 6907 ns | 6445 ns | 897 | 56 | 14 | 69.7 fJ | 2916 fJ | 109.4 fJ |
| dt_inverting_inv4 | inverting carry of four fingers (dt_inv_4) | 7988 ns | 7988 ns | 7050 ns | 913 | 58 | 14 | 79.3 fJ | 3300 fJ | 117.9 fJ |
| dt_every_second | dt_small_pass with a carry buffer in every second bit | 9672 ns | 9672 ns | 5902 ns | 868 | 62 | 16 | 62.1 fJ | 2596 fJ | 93.6 fJ |
| dt_select_upper4 | dt_inverting_inv2 with carry select on bits 4 to 7 | 5712 ns | 5712 ns | 5242 ns | 1242 | 56 | 14 | 91.7 fJ | 3837 fJ | 95.8 fJ |
| dt_select_upper3 | carry select on bits 5 to 7 | 6087 ns | 6087 ns | 5462 ns | 1155 | 56 | 14 | 87.2 fJ | 3648 fJ | 91.7 fJ |
| dt_select_upper2 | carry select on bits 6 and 7 | 6746 ns | 6746 ns | 6184 ns | 1068 | 56 | 14 | 80.6 fJ | 3379 fJ | 86.8 fJ |
| dt_pipeline | dt_inverting_inv2 with a carry register between bits 3 and 4 | 4874 ns | 4874 ns | 4587 ns | 1403 | 56 | 14 | 102.8 fJ | 4318 fJ | 135.2 fJ |

At ss_000C_0v45 the static and switching parts are alike. The switching part at tt_025C_0v50 was measured for the chosen structure only (see below), where the static part is 16 times as large.

The pipelined form adds 9 flops to the 8 of the register. These are the carry register, four flops that delay the upper operand bits a cycle and four that delay the lower result bits a cycle, so that the output word is whole again. Its latency is one cycle more than the ripple's. Without the four output flops it is 1175 sites by the same estimate, and the upper half of the output then lags the lower half by a cycle. Its worst path is the lower half's, from Q of bit 0 through bit 0's XOR and select and the carries of bits 1 to 3 to the D input of the carry register (4699 ns before setup).

Wider plain pass devices and a dt_inv_4 carry output made the plan slower or barely faster, because they add junction and input load to the carry nodes that they drive. DT pass devices of one finger were faster than DT pass devices of the tg_mux2_1 size for the same reason.

## DT pass devices on the select line

A DT pass device puts its body on its own gate. In fa_1 the select p and its complement each carry the gates of the carry multiplexer and the sum XOR, and the register's Q and QN each carry the gates of the first XOR. select.sp drives each line from an ideal source with every data node at the rail that forward-biases the bodies. The table gives the larger of the line's currents when high and when low, beside that of one dt_inv_1 input.

| corner | dt_inv_1 input | p line, one-finger devices | Q line, one-finger devices | p line, tg_mux2_1-sized devices | Q line, tg_mux2_1-sized devices |
|---|---|---|---|---|---|
| tt_025C_0v50 | 4.88 nA | 9.79 nA | 4.90 nA | 16.42 nA | 8.21 nA |
| ss_000C_0v45 | 0.124 nA | 0.249 nA | 0.124 nA | 0.418 nA | 0.209 nA |
| ff_070C_0v55 | 342.4 nA | 710.3 nA | 355.2 nA | 1191.1 nA | 595.6 nA |
| sf_070C_0v45 | 25.8 nA | 52.0 nA | 26.0 nA | 87.1 nA | 43.6 nA |
| fs_070C_0v45 | 24.0 nA | 52.0 nA | 26.0 nA | 87.1 nA | 43.6 nA |

With one-finger devices the p line carries the body current of about two dt_inv_1 inputs and each of Q and QN about one. The fa_1 of the DT attempts has 7 gate nets with DT devices, so 7 p-well islands and 7 nwell islands.

## The choice

dt_select_upper3 is the smallest attempt within 6240 ns (80 % of 7800 ns) at ss_000C_0v45. It takes 6087 ns, which is 22 % under the limit, and 1155 sites. Its worst path runs from Q of bit 0 through the carries of bits 0 to 4 to the select of the multiplexer of bit 7 (5912 ns before setup). The path from Q of bit 5 through the upper copy takes 4955 ns with setup. dt_select_upper4 (5712 ns, 1242 sites) and dt_pipeline (4874 ns, 1403 sites) also meet the bound and are larger. No ripple form meets it, and the fastest ripple, dt_inverting_inv2, takes 6907 ns.

The next table gives the chosen structure at the five corners.

| corner | delay | Q rising | Q falling | clock to Q | limit | static | switching |
|---|---|---|---|---|---|---|---|
| tt_025C_0v50 | 372.8 ns | 372.8 ns | 336.8 ns | 70.3 ns | 7800 ns | 3648 fJ | 223.6 fJ |
| ss_000C_0v45 | 6087.2 ns | 6087.2 ns | 5462.2 ns | 1148.0 ns | 7800 ns | 87.2 fJ | 91.7 fJ |
| ff_070C_0v55 | 46.8 ns | 46.8 ns | 42.5 ns | 10.5 ns | 7800 ns | 193815 fJ | 5970 fJ |
| sf_070C_0v45 | 440.7 ns | 440.7 ns | 402.3 ns | 86.1 ns | 7800 ns | 13786 fJ | 494.3 fJ |
| fs_070C_0v45 | 560.9 ns | 554.4 ns | 560.9 ns | 116.9 ns | 7800 ns | 13352 fJ | 557.3 fJ |

The limit binds at ss_000C_0v45 only. At the hot corners the standing current of the DT bodies sets the energy, 22.5 uA for the whole datapath at ff_070C_0v55.

## Cells that the choice asks for

fa_1 becomes a self-dual adder with DT pass devices of one finger (0.64 um nfet, 0.84 um pfet, each body on its own gate).

* The first XOR takes A, its complement, B and its complement as pass-gate data and gates, and a DT inverter (0.64/1.0 um) on its XNOR node gives p. The XNOR node itself serves as the complement of p, so fa_1 has no select inverter.
* The carry multiplexer passes CIN when p is high and A when p is low, and one inverting stage of two dt_inv_1 fingers drives COUT. The carry therefore alternates in sense from bit to bit, and odd bits take inverted operands.
* The sum XOR takes CIN and its complement from a DT inverter (0.42/0.64 um) inside the cell, and a DT inverter (0.64/1.0 um) drives SUM.

dt_dff_1 needs an inverted output QN. The first XOR of every bit takes both Q and QN of its register bit, and the odd bits store the inverted sum, so their true output is QN.

Bits 5 to 7 need two copies of fa_1 each, one with a carry in of 0 and one of 1 from tie_1, and a select multiplexer for each bit. The bench's select multiplexer has DT pass devices of one finger on the carry of bit 4 and its complement, and tg_mux2_1's two output inverters. One DT inverter of two dt_inv_1 fingers gives the complement of the carry for the three multiplexers. Neither the multiplexer nor the inverter of two fingers is in the library yet. Where the carry in is a constant (bit 0 and the first bit of each upper copy), the bench's adder leaves out the carry inverter. A whole fa_1 in those three places adds about 21 sites.

## What was not run

The bench runs on the schematic only. The review deck shows the extracted TG cells 1.30 to 1.34 times slower than their schematics on the plan's path. If the same ratio held for the chosen structure, its 6087 ns would become 7.9 us to 8.2 us, beyond the limit, and dt_pipeline's 4874 ns would become 6.3 us to 6.5 us. This is a scaling of measured figures and not a simulation, because the DT pass devices and the new cells have no layout yet. Time the chosen structure again on extracted fa_1 and dt_dff_1 before the array is drawn.

The delay is the sum of the path to D and the flop's setup, measured apart. No run clocked the datapath at the predicted period to show the capture. Hold was not timed. Setup at fs_070C_0v45 is below zero for a rising D, which shortens hold margin there. The data pattern is one worst case of the ripple, with the other register bits held, so the switching energy is that of this pattern and not of a random stream. The other operand of each bit drives the gate side of its first XOR in the decks. The inverted A operands of the odd bits are assumed to come from the complementary output of the stage that drives A.
