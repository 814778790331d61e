# DT island model

A DT gate net carries more than its gates. The band plan puts the p-well hole of each DT nfet near the bottom of the cell, over the deep nwell, and the nwell island of each DT pfet near the top, over the substrate. Both are tied to the gate, so both load the gate net. The poly and li1 that join them run across the ring and the substrate gap. Magic extracts all of this, and the schematic benches used to leave it out. The island model puts it back into every schematic bench (carry, flop sizing and TG sizing).

## How a net's load follows from its fingers

`scripts/benches/islands.tcl` reads the nominal extraction coefficients from the kit's Magic technology file (sky130A.tech) and the geometry of a DT stage from `dt_stage_geometry` in layout/bands.tcl. It writes islands.sp, which a bench includes beside its corner header.

| figure | geometry | capacitance to |
|---|---|---|
| p-well hole, first nfet | from the hole's inset to 0.48 um past the n+ diffusion, by the hole's height (2.32 um by 1.56 um) | VPWR (the deep nwell) |
| p-well hole, each further nfet | one contact pitch (0.49 um) by the hole's height | VPWR |
| nwell island, first pfet | the island that the band procedures draw (1.98 um by 1.50 um) | VGND (the substrate) |
| nwell island, each further pfet | one contact pitch by the island's height | VGND |
| wiring of the net | one poly gate line, the gate contact's pad and the li1 strip, over the ring (1.53 um) and the substrate gap (4.13 um), with both edges free, and the strip's sidewall to a VGND strip two sites away | the ring to VPWR, the gap to VGND |
| each further gate line | a poly line with one edge free (its other edge faces a contact column) and its share of the pad | as above |
| inverter coupling | the gate line beside its drain strip between the diffusions, at the li1-to-poly side overlap; each further finger half of it, because a drain strip between two gates shares its fringe | the stage's output |
| inverter drain strip | one li1 strip with one edge free, and its sidewall to a VPWR strip two sites away | the ring to VPWR, the gap to VGND |

The area capacitance of both islands is the technology file's 120 aF/um² (defaultoverlap of pwell over dnwell, defaultareacap of nwell). The wiring takes the poly and li1 area and perimeter values, the li1 sidewall value with its offset, and the li1-to-poly side overlap, all from the same nominal block. A net with n nfet and p pfet fingers gets the hole of n fingers (none when n is 0), the island of p fingers (none when p is 0) and max(n, p) gate lines. A DT pass nfet counts toward n of its gate net and a DT pass pfet toward p. A plain pass device adds no island. Inside one cell the fingers of a net share its islands, as the carry bench's site estimate assumes.

islands.sp gives two subcircuits:

| subcircuit | pins | parameters | contents |
|---|---|---|---|
| dtnet | g vpwr vgnd | n, p | the islands and wiring of one gate net |
| dtwire | a y vpwr vgnd | f | the coupling and drain strip of one inverter stage of f fingers |

`islands::stage_lines` writes a DT inverter stage of f fingers. For more than one finger it uses dtfinger from benches/carry/cells.sp, whose inner source and drain columns are shared, as in the drawn dt_inv_4, and it adds the stage's dtwire. The caller emits one dtnet for each gate net, because stages and pass devices of one cell share it.

For dt_inv_1 the model gives A 1.48 fF to VGND and 0.77 fF to VPWR. The extraction gives 1.54 fF and 0.84 fF. The rest of the extracted load is the sidewall coupling to neighbours, which differs from cell to cell.

## The check against the extraction

`tclsh scripts/benches/islands_check.tcl FOLDER` times the FO4 delay of dt_inv_1, dt_inv_4 and dt_buf_1 at tt_025C_0v50 and ss_000C_0v45, once on the extracted netlists of build/extracted and once on the schematic with the model. A copy of the cell shapes the input edge, and the cell under test drives four copies of itself. The schematic must be within 5 % of the extraction at both edges. The test islands-fo4-1 in tests/islands.test runs it. It takes about 15 s of CPU time.

These figures come from one run of that command on the views of this commit.

| corner | cell | edge | extracted | schematic with the model | error |
|---|---|---|---|---|---|
| tt_025C_0v50 | dt_inv_1 | rise | 19.01 ns | 18.52 ns | -2.57 % |
| tt_025C_0v50 | dt_inv_1 | fall | 28.89 ns | 28.17 ns | -2.50 % |
| tt_025C_0v50 | dt_inv_4 | rise | 12.37 ns | 12.14 ns | -1.81 % |
| tt_025C_0v50 | dt_inv_4 | fall | 19.56 ns | 19.32 ns | -1.23 % |
| tt_025C_0v50 | dt_buf_1 | rise | 46.93 ns | 45.89 ns | -2.22 % |
| tt_025C_0v50 | dt_buf_1 | fall | 36.17 ns | 35.50 ns | -1.84 % |
| ss_000C_0v45 | dt_inv_1 | rise | 329.40 ns | 323.18 ns | -1.89 % |
| ss_000C_0v45 | dt_inv_1 | fall | 517.59 ns | 510.07 ns | -1.45 % |
| ss_000C_0v45 | dt_inv_4 | rise | 210.80 ns | 208.40 ns | -1.14 % |
| ss_000C_0v45 | dt_inv_4 | fall | 330.60 ns | 329.60 ns | -0.30 % |
| ss_000C_0v45 | dt_buf_1 | rise | 818.71 ns | 809.03 ns | -1.18 % |
| ss_000C_0v45 | dt_buf_1 | fall | 623.67 ns | 617.28 ns | -1.02 % |

Without the model the schematic dt_inv_1 was 45 % fast at tt_025C_0v50 (10.43 ns against 19.01 ns rising). Before the shared columns, the schematic dt_inv_4 with four separate fingers was 15 % to 18 % slow, because every finger carried a whole source and drain junction on its body. The first form of the model, without the sidewall terms, left dt_inv_1 5.3 % fast at tt_025C_0v50.

## The TG sizing bench with the model

`make sizing-tg` (benches/tg_sizing.sp) now gives every DT stage of its schematic cells its islands and wiring. The pass devices there are plain, so they add none. A run of its deck at the five corners before and after the change, on one core each, gave the same node levels to every printed digit, because the model adds only capacitance. The delays at ss_000C_0v45 of the drawn sizing (pass nfet 1.26 um, three pfet fingers of 0.84 um, first stage 0.64/1.0 um) grew as below, and the sizing that the levels chose stays.

| delay at ss_000C_0v45 | without the model | with the model |
|---|---|---|
| tg_mux2_1, A0 to X | 2334 ns | 3221 ns |
| tg_mux2_1, S to X | 2450 ns | 3376 ns |
| tg_xor2_1, A to X | 2164 ns | 2924 ns |
| tg_xor2_1, B to X | 2213 ns | 3004 ns |

## Limits of the model

The model knows the band plan, not a cell's layout. A cell that puts a rail strip closer to a gate net than two sites, or a longer route between islands, has more load than the model gives. The island is the band's own (1.50 um high), so a pfet wider than the island holds (above about 1.0 um) would be drawn in two fingers, and the model counts one. Plain gate nets (the local clocks of a flop with plain pass devices) get no wiring load. The technology file must give every coefficient in its nominal block, and islands.tcl fails on a missing or garbled one.
