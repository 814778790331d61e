# Flop sizing bench

This bench sizes dt_dff_1 on its schematic. It tries seventeen sizings of the flop that the carry bench set out in benches/carry/cells.sp, with the load of the DT islands and their wiring on every DT gate net. For each sizing it gives the storage-node levels at the five corners, clock-to-Q, setup and hold at ss_000C_0v45 and ff_070C_0v55, and the capture of 0 and of 1 at a supply of 0.30 V. You read this page for the figures and the choice.

## Running it

Run these two commands from the top of the work tree. The first runs the bench and the second checks its summary lines into build/dff/report.txt.

```
DFF_CORES=4-6 JOBS=3 tclsh scripts/benches/dff.tcl build/dff
tclsh scripts/benches/bench_report.tcl build/dff/report.txt '^master_pct = ' $(cat build/dff/logs.txt)
```

The driver writes the header of each corner into build/dff/CORNER/corner.sp with scripts/corner_header.tcl and the island model into build/dff/CORNER/islands.sp with scripts/benches/islands.tcl, from the kit's Magic technology file. It writes every deck beside them. It fails before any deck runs when either file cannot be written, for example when the technology file is missing or garbled. It runs JOBS ngspice sessions at once, or 3 when JOBS is unset, and each session has one thread. Set DFF_CORES to a core list to pin the sessions with taskset. The driver prints its progress as each search ends. It then writes one summary line for each sizing and corner into build/dff/CORNER/SIZING.txt and lists the 85 files in build/dff/logs.txt, each with a count of one line. The checked report fails on a missing file, a garbled line or a file without exactly one matching line. The driver itself fails when a search fails, and then it writes no summary for that sizing and corner.

The figures on this page come from one run of these two commands, with the sessions pinned to cores 4 to 6. The bench took 1077 s of wall time on a machine shared with other work, and the report took well under a second. The tests are in tests/dff.test and run in under a second with `tclsh tests/dff.test`.

## What the bench simulates

Every deck includes the island model and then the schematic cells of benches/carry/cells.sp, and writes out the flop of one sizing. An inverter stage of one finger is a dtinv. A stage of several fingers is written as dtfinger fingers that share their inner source and drain columns, as the drawn fingered cells do. A pass device is written with the cells nfinger and pfinger, one instance for each finger, because ngspice ignores m when a subcircuit's own parameter gives it. A finger with both columns outside has AS = AD = 0.305 W and PS = PD = 2 (W + 0.305), and every gate is 0.17 um long. Every pass device is DT, with its body on its own gate, which is a local clock. D and CLK each come from a dt_inv_1 of 0.64 um nfet_01v8_lvt and 1.0 um pfet_01v8, the sizes of cells/dt_inv_1/dt_inv_1.cdl. Q and QN each drive four dt_inv_1 inputs. Every deck starts with CLK low and the storage nodes set by .ic. The options are method=gear, reltol=1e-4 and abstol=1e-15.

### Island model

The island model (see "DT island model") adds the capacitance that the schematic leaves out. Each DT gate net carries the p-well hole and the nwell island of its devices and the poly and li1 that join them. The bench gives every DT gate net of the flop one dtnet with the number of nfet and pfet fingers whose gate is on that net, because the devices on one net share one island column. An inverter stage of F fingers counts F of each on its input. A pass device counts its fingers on its gate, so the local clocks ckb and ck carry the islands of the pass devices. Each inverter stage also carries a dtwire, the coupling of its gate to its drain and its drain strip. The two dt_inv_1 drivers and the eight dt_inv_1 loads each have their own dtnet on their input and their own dtwire, as a drawn dt_inv_1 has them. The nets d, msf and ssf reach only the channels of pass devices, so they carry no islands.

The carry sizing gives the nets these finger counts.

| net | nfet fingers | pfet fingers | devices on it |
|---|---|---|---|
| clk | 1 | 1 | ckb inverter |
| ckb | 3 | 3 | ck inverter, nfets of the master input gate and the slave keeper, pfets of the master keeper and the slave input gate |
| ck | 2 | 2 | nfets of the master keeper and the slave input gate, pfets of the master input gate and the slave keeper |
| ms | 1 | 1 | master forward inverter |
| msb | 1 | 1 | master back inverter |
| ss | 2 | 2 | slave forward inverter, Q inverter |
| ssb | 2 | 2 | slave back inverter, QN inverter |

### Storage-node levels

The node-level deck holds eight flops, one for each level of CLK, value of D and stored value, and runs at each of the five corners. A flop that is to sit with CLK high starts with CLK low and D at the value that its master is to hold. CLK rises at 10 us and D moves to its own value at 30 us, so that the master then holds against the other value of D. The deck runs for 100 us and reads the last 1 us. Each figure is the worst distance of a node from its expected rail over the eight flops, as a share of the supply. The master node is ms and its inverse msb. The slave node is ss and its inverse ssb. The feedback column covers msf and ssf, and the local clocks column covers ck and ckb. The limit of 10 % is the one that `make nodes` will hold on the drawn cell's storage nodes.

The standing current is the largest supply current of the flop over the eight states. It includes the body current that the flop's output inverters feed to the four dt_inv_1 inputs on whichever output is high.

### Clock-to-Q, setup and hold

The timing decks run at ss_000C_0v45 with a time unit of 1 us and at ff_070C_0v55 with a unit of 10 ns, which is about one clock-to-Q at each corner. The sources ramp in 0.05 units, and the source of CLK switches at 6 units. The flop starts holding the opposite of the value that it is to capture. Every time is taken at half the supply on the flop's own pins.

Clock-to-Q runs from CLK to the last crossing of Q, with D settled 4 units before CLK. This run is the reference of its captured value, and a flop that does not capture in it fails the bench.

A trial passes when Q reaches the captured value no more than 10 % later than in the reference and ends there. Setup is the least lead of D before CLK at which a trial passes. Hold is the least time that D must stay after CLK rises for a trial to pass when D takes the value 4 units before CLK and leaves it afterwards. The flop then captures the old value of D. Setup and hold are named by the edge of D. Setup for D rising is the lead of a rising D, and hold for D rising is the time that a 0 must stay before D rises. A negative setup means that D may arrive after CLK, and a negative hold means that D may leave before CLK. Both are given as they came.

Each search bisects the time between the source edges of D and CLK in 12 steps, from +2 units, which must pass, to -2 units, which must fail. The resolution is 1/1024 of a unit, about 1 ns at ss_000C_0v45 and 0.01 ns at ff_070C_0v55. The search runs both ends first and fails when the passing end fails or the failing end passes, because the boundary then lies outside the bracket. The figure is measured on the pins in the last passing trial.

Each summary line also gives the worse setup and the worse hold of the two edges of D, as setup_ns and hold_ns. These are the larger signed figures, so a negative figure never hides a positive one. It gives clock-to-Q plus setup as clock_q_setup_ns. Each clock-to-Q is added to the setup of the D edge that it captures (Q rising with D rising), and the larger of the two sums is given.

### Capture at 0.30 V

The capture deck runs on the models and temperature of ss_000C_0v45 with a supply of 0.30 V, the bound of the vddmin_dt_dff_1 row. One flop captures 0 from a stored 1 and one captures 1 from a stored 0. Each clock phase is 500 us. A trial run of the carry sizing at this supply, before the island model, took about 60 us from CLK to Q. D takes the new value at 250 us and CLK rises at 500 us. D returns to the old value at 750 us, so that the master holds against it while CLK is high. CLK falls at 1000 us, so that the slave holds while the master follows D, and the run ends at 1500 us. The bench reads Q, QN, ms, msb, ss and ssb at 990 us and at 1500 us. A flop captures when Q is on the side of the new value at both times. Its level is the worst distance of the six nodes from their expected rails at those two times.

## Sizings tried

Each cell of the table gives nfet and pfet widths in um, each one finger unless it says two. Both latches take the same sizes. The ckb inverter takes CLK and drives ckb, and the ck inverter drives ck from ckb. The first five sizings were tried before the island model and again with it. The other twelve were tried with it.

| sizing | change | ckb inverter | ck inverter | input pass gates | forward inverters | back inverters | keeper pass gates | output inverters | sites | gate width |
|---|---|---|---|---|---|---|---|---|---|---|
| inv1 | every device at dt_inv_1's size | 0.64/1.0 | 0.64/1.0 | 0.64/1.0 | 0.64/1.0 | 0.64/1.0 | 0.64/1.0 | 0.64/1.0 | 57 | 19.68 um |
| carry | the carry bench's flop | 0.64/1.0 | 0.64/1.0 | 0.84/0.84 | 0.84/1.26 | 0.64/1.0 | 0.84/0.84 | 0.64/1.0 | 57 | 20.76 um |
| weak_keeper | carry with back inverters and keepers at the least width | 0.64/1.0 | 0.64/1.0 | 0.84/0.84 | 0.84/1.26 | 0.42/0.64 | 0.42/0.42 | 0.64/1.0 | 57 | 17.92 um |
| wide_input | carry with input pass gates of two fingers | 0.64/1.0 | 0.64/1.0 | two 0.84/two 0.84 | 0.84/1.26 | 0.64/1.0 | 0.84/0.84 | 0.64/1.0 | 59 | 24.12 um |
| wide_weak | wide_input with the loop of weak_keeper | 0.64/1.0 | 0.64/1.0 | two 0.84/two 0.84 | 0.84/1.26 | 0.42/0.64 | 0.42/0.42 | 0.64/1.0 | 59 | 21.28 um |
| wide_clock | carry with both clock inverters at the forward inverters' size | 0.84/1.26 | 0.84/1.26 | 0.84/0.84 | 0.84/1.26 | 0.64/1.0 | 0.84/0.84 | 0.64/1.0 | 57 | 21.68 um |
| clock_fingers | carry with both clock inverters of two fingers | two 0.64/1.0 | two 0.64/1.0 | 0.84/0.84 | 0.84/1.26 | 0.64/1.0 | 0.84/0.84 | 0.64/1.0 | 59 | 24.04 um |
| ckb_fingers | carry with the ckb inverter of two fingers | two 0.64/1.0 | 0.64/1.0 | 0.84/0.84 | 0.84/1.26 | 0.64/1.0 | 0.84/0.84 | 0.64/1.0 | 58 | 22.40 um |
| ck_fingers | carry with the ck inverter of two fingers | 0.64/1.0 | two 0.64/1.0 | 0.84/0.84 | 0.84/1.26 | 0.64/1.0 | 0.84/0.84 | 0.64/1.0 | 58 | 22.40 um |
| output_fingers | carry with output inverters of two fingers | 0.64/1.0 | 0.64/1.0 | 0.84/0.84 | 0.84/1.26 | 0.64/1.0 | 0.84/0.84 | two 0.64/1.0 | 59 | 24.04 um |
| wide_output | carry with output inverters at the forward inverters' size | 0.64/1.0 | 0.64/1.0 | 0.84/0.84 | 0.84/1.26 | 0.64/1.0 | 0.84/0.84 | 0.84/1.26 | 57 | 21.68 um |
| clock_output | clock_fingers with output inverters of two fingers | two 0.64/1.0 | two 0.64/1.0 | 0.84/0.84 | 0.84/1.26 | 0.64/1.0 | 0.84/0.84 | two 0.64/1.0 | 61 | 27.32 um |
| clock_output_nfet | clock_fingers with a 0.84 um output nfet | two 0.64/1.0 | two 0.64/1.0 | 0.84/0.84 | 0.84/1.26 | 0.64/1.0 | 0.84/0.84 | 0.84/1.0 | 59 | 24.44 um |
| clock_wide_output | clock_fingers with output inverters of 0.84/1.26 | two 0.64/1.0 | two 0.64/1.0 | 0.84/0.84 | 0.84/1.26 | 0.64/1.0 | 0.84/0.84 | 0.84/1.26 | 59 | 24.96 um |
| clock_input | clock_fingers with input pass gates of two fingers | two 0.64/1.0 | two 0.64/1.0 | two 0.84/two 0.84 | 0.84/1.26 | 0.64/1.0 | 0.84/0.84 | 0.64/1.0 | 61 | 27.40 um |
| clock_input_output | clock_input with output inverters of two fingers | two 0.64/1.0 | two 0.64/1.0 | two 0.84/two 0.84 | 0.84/1.26 | 0.64/1.0 | 0.84/0.84 | two 0.64/1.0 | 63 | 30.68 um |
| clock_input_pfet | clock_input with a 1.26 um output pfet | two 0.64/1.0 | two 0.64/1.0 | two 0.84/two 0.84 | 0.84/1.26 | 0.64/1.0 | 0.84/0.84 | 0.64/1.26 | 61 | 27.92 um |

Sites follow the carry bench's estimate. The cell costs 3 sites for its edges, 7 for each gate net with DT devices and 1 for each further finger column on such a net. The estimate counts fingers and not widths, so it gives inv1, carry and the sizings that only widen a device the same size. The gate width is the sum of the drawn widths of every finger.

## Storage-node levels

The first table gives the worst of the four storage nodes (master, master inverse, slave and slave inverse) for each sizing and corner.

| sizing | tt_025C_0v50 | ss_000C_0v45 | ff_070C_0v55 | sf_070C_0v45 | fs_070C_0v45 |
|---|---|---|---|---|---|
| inv1 | 0.99 % | 0.39 % | 5.76 % | 7.45 % | 9.43 % |
| carry | 1.07 % | 0.42 % | 5.96 % | 7.78 % | 8.28 % |
| weak_keeper | 1.41 % | 0.60 % | 7.15 % | 11.20 % | 13.05 % |
| wide_input | 0.94 % | 0.37 % | 5.41 % | 7.10 % | 8.35 % |
| wide_weak | 1.41 % | 0.60 % | 7.17 % | 11.24 % | 13.26 % |
| wide_clock | 1.07 % | 0.42 % | 5.95 % | 7.79 % | 8.28 % |
| clock_fingers | 1.07 % | 0.42 % | 5.95 % | 7.77 % | 8.30 % |
| ckb_fingers | 1.07 % | 0.42 % | 5.94 % | 7.76 % | 8.30 % |
| ck_fingers | 1.07 % | 0.42 % | 5.96 % | 7.79 % | 8.28 % |
| output_fingers | 1.19 % | 0.47 % | 6.49 % | 8.43 % | 8.71 % |
| wide_output | 1.14 % | 0.44 % | 6.20 % | 8.12 % | 8.51 % |
| clock_output | 1.19 % | 0.47 % | 6.48 % | 8.41 % | 8.72 % |
| clock_output_nfet | 1.14 % | 0.44 % | 6.19 % | 8.11 % | 8.32 % |
| clock_wide_output | 1.14 % | 0.44 % | 6.19 % | 8.10 % | 8.52 % |
| clock_input | 0.94 % | 0.37 % | 5.42 % | 7.11 % | 8.36 % |
| clock_input_output | 1.05 % | 0.41 % | 5.99 % | 7.63 % | 8.78 % |
| clock_input_pfet | 0.94 % | 0.37 % | 5.41 % | 7.11 % | 8.56 % |

The next table gives every node figure of carry, the choice, and of clock_input_output, the fastest sizing. The summary lines in build/dff/CORNER/SIZING.txt give them for every sizing.

| sizing | corner | master | master inverse | slave | slave inverse | feedback | Q | QN | local clocks | standing current |
|---|---|---|---|---|---|---|---|---|---|---|
| carry | tt_025C_0v50 | 0.60 % | 0.61 % | 1.07 % | 0.38 % | 0.47 % | 0.73 % | 0.72 % | 0.62 % | 55.2 nA |
| carry | ss_000C_0v45 | 0.22 % | 0.25 % | 0.42 % | 0.15 % | 0.18 % | 0.28 % | 0.28 % | 0.24 % | 1.5 nA |
| carry | ff_070C_0v55 | 4.09 % | 3.35 % | 5.96 % | 2.72 % | 2.69 % | 4.83 % | 4.59 % | 3.67 % | 2438.4 nA |
| carry | sf_070C_0v45 | 5.11 % | 4.21 % | 7.78 % | 3.34 % | 3.27 % | 5.90 % | 5.67 % | 4.84 % | 202.4 nA |
| carry | fs_070C_0v45 | 7.12 % | 4.90 % | 8.28 % | 3.28 % | 5.27 % | 6.65 % | 6.17 % | 3.79 % | 225.3 nA |
| clock_input_output | tt_025C_0v50 | 0.59 % | 0.74 % | 1.05 % | 0.45 % | 0.53 % | 0.37 % | 0.36 % | 0.44 % | 66.3 nA |
| clock_input_output | ss_000C_0v45 | 0.22 % | 0.30 % | 0.41 % | 0.17 % | 0.21 % | 0.14 % | 0.14 % | 0.17 % | 1.8 nA |
| clock_input_output | ff_070C_0v55 | 3.96 % | 4.10 % | 5.99 % | 3.22 % | 2.96 % | 3.02 % | 2.80 % | 2.78 % | 3145.4 nA |
| clock_input_output | sf_070C_0v45 | 5.10 % | 5.24 % | 7.63 % | 3.87 % | 3.52 % | 3.42 % | 3.23 % | 3.61 % | 265.9 nA |
| clock_input_output | fs_070C_0v45 | 7.87 % | 6.37 % | 8.78 % | 3.55 % | 5.55 % | 3.91 % | 3.62 % | 2.62 % | 268.4 nA |

The island model adds only capacitance. The first five sizings gave the same node levels and standing current with it as without it, to every digit of their summary lines.

Fifteen sizings hold every storage node within 10 % at the five corners. The two sizings with the weak loop leave the slave node 11.2 % from its rail at sf_070C_0v45, and 13.1 % (weak_keeper) and 13.3 % (wide_weak) at fs_070C_0v45. The slave node binds in every sizing, and fs_070C_0v45 is the worst corner for all seventeen. Larger output inverters move the slave node up to 0.44 % of the supply further from its rail at fs_070C_0v45.

## Clock-to-Q, setup and hold

### Without the island model

These figures come from the bench as it was before the island model (commit 9f34fdf), run with the same command and cores in a separate clone. That run took 325 s of wall time. An earlier run of the same bench, which took 494 s, gave the same node levels, capture figures and timing to every printed digit.

| sizing | corner | clock to Q, Q rising | clock to Q, Q falling | setup, D rising | setup, D falling | hold, D rising | hold, D falling |
|---|---|---|---|---|---|---|---|
| inv1 | ss_000C_0v45 | 1069.47 ns | 913.78 ns | 293.83 ns | 205.24 ns | 205.00 ns | -18.65 ns |
| inv1 | ff_070C_0v55 | 6.45 ns | 5.99 ns | 1.58 ns | 1.44 ns | 1.23 ns | -0.12 ns |
| carry | ss_000C_0v45 | 1020.58 ns | 1020.48 ns | 312.38 ns | 229.27 ns | 209.38 ns | -34.06 ns |
| carry | ff_070C_0v55 | 6.35 ns | 6.42 ns | 1.92 ns | 1.64 ns | 1.17 ns | -0.18 ns |
| weak_keeper | ss_000C_0v45 | 938.00 ns | 968.08 ns | 213.91 ns | 214.72 ns | 201.24 ns | 43.35 ns |
| weak_keeper | ff_070C_0v55 | 5.92 ns | 6.05 ns | 1.49 ns | 1.44 ns | 0.93 ns | 0.14 ns |
| wide_input | ss_000C_0v45 | 1131.18 ns | 798.64 ns | 286.02 ns | 269.87 ns | 282.57 ns | -35.40 ns |
| wide_input | ff_070C_0v55 | 6.67 ns | 5.90 ns | 1.44 ns | 1.54 ns | 1.78 ns | 0.08 ns |
| wide_weak | ss_000C_0v45 | 1051.62 ns | 755.19 ns | 196.26 ns | 261.90 ns | 269.07 ns | 169.92 ns |
| wide_weak | ff_070C_0v55 | 6.25 ns | 5.56 ns | 0.97 ns | 1.38 ns | 1.57 ns | 1.07 ns |

### With the island model

| sizing | corner | clock to Q, Q rising | clock to Q, Q falling | setup, D rising | setup, D falling | hold, D rising | hold, D falling | clock to Q plus setup |
|---|---|---|---|---|---|---|---|---|
| inv1 | ss_000C_0v45 | 1652.12 ns | 1372.30 ns | 359.76 ns | 308.83 ns | 338.91 ns | 36.26 ns | 2011.88 ns |
| inv1 | ff_070C_0v55 | 9.45 ns | 8.84 ns | 2.04 ns | 2.00 ns | 1.99 ns | -0.08 ns | 11.48 ns |
| carry | ss_000C_0v45 | 1572.35 ns | 1491.38 ns | 348.03 ns | 314.70 ns | 325.69 ns | 30.75 ns | 1920.38 ns |
| carry | ff_070C_0v55 | 9.24 ns | 9.33 ns | 2.35 ns | 2.14 ns | 1.94 ns | -0.15 ns | 11.59 ns |
| weak_keeper | ss_000C_0v45 | 1488.71 ns | 1431.29 ns | 234.09 ns | 304.88 ns | 311.34 ns | 88.30 ns | 1736.17 ns |
| weak_keeper | ff_070C_0v55 | 8.82 ns | 8.94 ns | 1.91 ns | 1.93 ns | 1.76 ns | 0.31 ns | 10.87 ns |
| wide_input | ss_000C_0v45 | 1691.30 ns | 1160.82 ns | 263.18 ns | 347.10 ns | 463.82 ns | 61.44 ns | 1954.48 ns |
| wide_input | ff_070C_0v55 | 9.49 ns | 8.44 ns | 1.55 ns | 1.87 ns | 2.65 ns | 0.41 ns | 11.04 ns |
| wide_weak | ss_000C_0v45 | 1610.88 ns | 1109.36 ns | 164.27 ns | 340.03 ns | 401.35 ns | 301.89 ns | 1775.16 ns |
| wide_weak | ff_070C_0v55 | 9.08 ns | 8.08 ns | 1.08 ns | 1.71 ns | 2.48 ns | 1.75 ns | 10.16 ns |
| wide_clock | ss_000C_0v45 | 1552.89 ns | 1450.61 ns | 374.75 ns | 320.28 ns | 311.35 ns | 42.81 ns | 1927.64 ns |
| wide_clock | ff_070C_0v55 | 9.16 ns | 9.29 ns | 2.33 ns | 2.07 ns | 2.00 ns | -0.08 ns | 11.50 ns |
| clock_fingers | ss_000C_0v45 | 1367.14 ns | 1525.46 ns | 388.01 ns | 262.00 ns | 315.98 ns | 99.37 ns | 1787.47 ns |
| clock_fingers | ff_070C_0v55 | 8.22 ns | 9.02 ns | 2.62 ns | 1.94 ns | 1.42 ns | 0.25 ns | 10.96 ns |
| ckb_fingers | ss_000C_0v45 | 1549.30 ns | 1459.51 ns | 374.29 ns | 290.19 ns | 324.16 ns | 66.27 ns | 1923.60 ns |
| ckb_fingers | ff_070C_0v55 | 8.72 ns | 8.76 ns | 2.71 ns | 2.06 ns | 1.47 ns | -0.03 ns | 11.43 ns |
| ck_fingers | ss_000C_0v45 | 1413.22 ns | 1577.69 ns | 340.22 ns | 271.86 ns | 316.48 ns | 66.45 ns | 1849.55 ns |
| ck_fingers | ff_070C_0v55 | 8.88 ns | 9.75 ns | 2.10 ns | 1.97 ns | 1.86 ns | 0.12 ns | 11.72 ns |
| output_fingers | ss_000C_0v45 | 1401.13 ns | 1538.27 ns | 354.12 ns | 315.67 ns | 326.41 ns | 37.20 ns | 1853.94 ns |
| output_fingers | ff_070C_0v55 | 8.82 ns | 9.45 ns | 2.36 ns | 2.13 ns | 1.96 ns | -0.12 ns | 11.58 ns |
| wide_output | ss_000C_0v45 | 1593.33 ns | 1455.46 ns | 349.09 ns | 316.66 ns | 328.14 ns | 31.82 ns | 1942.42 ns |
| wide_output | ff_070C_0v55 | 9.38 ns | 9.38 ns | 2.34 ns | 2.14 ns | 1.94 ns | -0.15 ns | 11.72 ns |
| clock_output | ss_000C_0v45 | 1196.45 ns | 1572.16 ns | 392.82 ns | 260.27 ns | 315.95 ns | 105.24 ns | 1832.43 ns |
| clock_output | ff_070C_0v55 | 7.79 ns | 9.10 ns | 2.64 ns | 1.94 ns | 1.44 ns | 0.30 ns | 11.04 ns |
| clock_output_nfet | ss_000C_0v45 | 1384.45 ns | 1459.07 ns | 387.00 ns | 264.01 ns | 317.17 ns | 99.36 ns | 1771.45 ns |
| clock_output_nfet | ff_070C_0v55 | 8.34 ns | 8.88 ns | 2.61 ns | 1.94 ns | 1.43 ns | 0.24 ns | 10.95 ns |
| clock_wide_output | ss_000C_0v45 | 1388.91 ns | 1489.60 ns | 387.00 ns | 263.12 ns | 317.17 ns | 99.36 ns | 1775.91 ns |
| clock_wide_output | ff_070C_0v55 | 8.36 ns | 9.05 ns | 2.62 ns | 1.94 ns | 1.42 ns | 0.25 ns | 11.00 ns |
| clock_input | ss_000C_0v45 | 1394.16 ns | 1221.98 ns | 348.82 ns | 294.77 ns | 384.20 ns | 132.83 ns | 1742.99 ns |
| clock_input | ff_070C_0v55 | 8.11 ns | 8.06 ns | 2.11 ns | 1.75 ns | 1.93 ns | 1.43 ns | 10.22 ns |
| clock_input_output | ss_000C_0v45 | 1210.36 ns | 1234.63 ns | 353.54 ns | 298.67 ns | 385.13 ns | 144.25 ns | 1563.90 ns |
| clock_input_output | ff_070C_0v55 | 7.54 ns | 7.98 ns | 2.14 ns | 1.77 ns | 1.97 ns | 1.56 ns | 9.75 ns |
| clock_input_pfet | ss_000C_0v45 | 1396.52 ns | 1246.73 ns | 348.82 ns | 294.04 ns | 383.45 ns | 133.81 ns | 1745.33 ns |
| clock_input_pfet | ff_070C_0v55 | 8.11 ns | 8.20 ns | 2.11 ns | 1.74 ns | 1.93 ns | 1.45 ns | 10.22 ns |

The islands make the carry sizing's clock-to-Q about 1.5 times longer at both corners (1020.58 ns to 1572.35 ns for Q rising at ss_000C_0v45). Setup for D rising grows from 312.38 ns to 348.03 ns and hold for D rising from 209.38 ns to 325.69 ns. Hold for D falling turns from -34.06 ns to 30.75 ns.

A one-off run of the carry sizing's two reference decks at ss_000C_0v45, copied from build/dff with ckb, ck, ss and ssb added to the written nodes, shows where the time goes. From CLK, ckb crossed half the supply after 281 ns (Q rising) and 283 ns (Q falling), and ck after 664 ns and 647 ns. The output inverter, which drives four dt_inv_1 inputs with their islands, then took 617 ns from ss to a rising Q and 752 ns to a falling Q. This is why the output inverters were tried as well as the clock inverters.

Each change helps one edge of Q more than the other. Two-finger clock inverters (clock_fingers) shorten clock-to-Q for Q rising by 205 ns and lengthen it for Q falling by 34 ns. Two-finger input pass gates shorten it for Q falling and lengthen it for Q rising, both before and with the islands. Two-finger output inverters (output_fingers) shorten it for Q rising by 171 ns and lengthen it for Q falling by 47 ns. With all three (clock_input_output) the two edges come within 25 ns of each other, at 1210.36 ns and 1234.63 ns. Wider single-finger clock or output inverters were no faster, with 1927.64 ns (wide_clock) and 1942.42 ns (wide_output) of clock-to-Q plus setup at ss_000C_0v45 against 1920.38 ns for carry. Of the two clock inverters, a second finger on the ck inverter helps more than one on the ckb inverter (1849.55 ns against 1923.60 ns of clock-to-Q plus setup), and both together help most.

## Capture at 0.30 V

| sizing | captures 0 | worst level, capture of 0 | captures 1 | worst level, capture of 1 |
|---|---|---|---|---|
| inv1 | yes | 0.4261 % | yes | 0.6844 % |
| carry | yes | 0.4276 % | yes | 0.5236 % |
| weak_keeper | yes | 1.178 % | yes | 1.688 % |
| wide_input | yes | 0.4266 % | yes | 0.5566 % |
| wide_weak | yes | 1.301 % | yes | 1.813 % |
| wide_clock | yes | 0.4276 % | yes | 0.5238 % |
| clock_fingers | yes | 0.4276 % | yes | 0.523 % |
| ckb_fingers | yes | 0.4276 % | yes | 0.5229 % |
| ck_fingers | yes | 0.4276 % | yes | 0.5238 % |
| output_fingers | yes | 0.4758 % | yes | 0.6282 % |
| wide_output | yes | 0.4088 % | yes | 0.5317 % |
| clock_output | yes | 0.4748 % | yes | 0.6273 % |
| clock_output_nfet | yes | 0.408 % | yes | 0.5232 % |
| clock_wide_output | yes | 0.408 % | yes | 0.5311 % |
| clock_input | yes | 0.4266 % | yes | 0.5556 % |
| clock_input_output | yes | 0.434 % | yes | 0.6603 % |
| clock_input_pfet | yes | 0.4264 % | yes | 0.5635 % |

Every sizing captures 0 and 1 from the opposite state at 0.30 V on the ss_000C_0v45 models and holds the value through both clock phases. Every node that the bench reads stays within 2 % of its rail. The first five sizings gave the same figures as without the island model.

## The choice

Keep carry. A sizing must hold every storage node within 10 % at the five corners. Before the island model, carry was both the fastest of those sizings and the one with the most margin at the worst corner. With the model the two grounds part, and the choice goes to margin.

The fastest sizing within the limit is clock_input_output, at 1563.90 ns of clock-to-Q plus setup at ss_000C_0v45 against 1920.38 ns for carry. The integrator does not need that time. Its chosen carry-save path, with the carry flop and the island model, takes 4476 ns at ss_000C_0v45 against the limit of 7800 ns (benches/carry/README.md), 43 % under it. clock_input_output would cost the margin that binds every corner: it leaves the slave node 8.78 % from its rail at fs_070C_0v45, where carry leaves 8.28 %. It also costs 6 sites (63 against 57), 30.68 um of gate width against 20.76 um, a standing current of 268.4 nA against 225.3 nA at fs_070C_0v45, and a longer hold (385.13 ns against 325.69 ns for D rising at ss_000C_0v45). Of the sizings that tie with carry at 8.28 %, carry is the smallest, and ck_fingers is faster (1849.55 ns) at one more site.

The weak loop would still save time (1736.17 ns for weak_keeper against 1920.38 ns for carry). It loses the levels at sf_070C_0v45 and fs_070C_0v45, so the flop keeps full-size back inverters and keepers.

The chosen flop is the one drawn as dt_dff_1 and the one in benches/carry/cells.sp.

| stage | from, to | size |
|---|---|---|
| ckb inverter | CLK, ckb | 0.64/1.0 um |
| ck inverter | ckb, ck | 0.64/1.0 um |
| master input pass gate | D, ms | one nfet of 0.84 um on ckb and one pfet of 0.84 um on ck |
| master forward inverter | ms, msb | 0.84/1.26 um |
| master back inverter | msb, msf | 0.64/1.0 um |
| master keeper pass gate | msf, ms | one nfet of 0.84 um on ck and one pfet of 0.84 um on ckb |
| slave input pass gate | msb, ss | one nfet of 0.84 um on ck and one pfet of 0.84 um on ckb |
| slave forward inverter | ss, ssb | 0.84/1.26 um |
| slave back inverter | ssb, ssf | 0.64/1.0 um |
| slave keeper pass gate | ssf, ss | one nfet of 0.84 um on ckb and one pfet of 0.84 um on ck |
| Q inverter | ss, Q | 0.64/1.0 um |

The bench's flop also has a QN inverter (0.64/1.0 um) with four loads, which the figures include. The chosen datapath takes no QN, so the drawn dt_dff_1 has none.

## Setup beside the carry bench's flop deck

Without the island model, this bench found a setup of 312.38 ns for D rising at ss_000C_0v45 with the carry sizing, where the carry bench's flop deck (benches/carry/dff_setup.sp) found 174.98 ns for the same flop. The cause is the edge of CLK. Both benches time setup and clock-to-Q from CLK at half the supply on the flop's pin. The carry deck drives CLK from a dt_inv_4 that also drives eight idle flops, and this bench from a dt_inv_1 that drives this flop alone. With the slower edge of the carry deck, the flop's own clock inverters switch later after CLK crosses half the supply. The master then closes later after that reference, so D may arrive later and Q comes later. For D rising, setup is shorter by 145 ns and clock-to-Q longer by 126 ns.

To find this, copies of the carry deck of commit 9f34fdf (without the island model) were run at ss_000C_0v45, each with one of its differences from this bench changed to this bench's form. The decks were written outside the work tree for this test and are not kept. Each ran with `ngspice -b` from a folder holding corner.sp from scripts/corner_header.tcl and a .spiceinit with one thread, three at a time on cores 4 to 6. A run took between 6 s and 160 s.

| change to the carry deck | setup, D rising | setup, D falling | clock to Q, Q rising | clock to Q, Q falling |
|---|---|---|---|---|
| none | 174.98 ns | 179.56 ns | 1046.61 ns | 1072.57 ns |
| CLK from one dt_inv_1 without the idle flops | 320.05 ns | 233.44 ns | 920.75 ns | 944.93 ns |
| four dt_inv_1 loads on Q and four on QN, in place of two on Q | 169.39 ns | 179.51 ns | 1145.62 ns | 1147.61 ns |
| reference with D 4 us before CLK, in place of 20 us | 174.98 ns | 179.56 ns | 1046.61 ns | 1072.57 ns |
| bracket from +2 us to -2 us, in place of +20 us to -5 us | 170.10 ns | 175.67 ns | 1046.61 ns | 1072.57 ns |
| largest time step of 10 ns, in place of 200 ns | 169.33 ns | 179.81 ns | 1046.83 ns | 1073.84 ns |
| every change but the clock | 167.43 ns | 174.65 ns | 1146.25 ns | 1148.80 ns |
| every change | 312.37 ns | 229.27 ns | 1020.58 ns | 1020.49 ns |

With every change the carry deck gives this bench's figures for the carry sizing to 0.01 ns. Its other differences (CLK at 25 us in place of 6 units, and the exact form of its pass test) were left as they were, so they do not matter. The clock alone moves setup for D rising by 145 ns. Each other change moves it by less than 6 ns, and the four together by less than 8 ns. The same decks with a single reference run, timing the edge of CLK and the local clocks, gave these figures.

| clock driver | CLK from 10 % to 90 % | CLK to ckb | CLK to ck |
|---|---|---|---|
| dt_inv_4 with eight idle flops (carry deck) | 257.59 ns | 275.07 ns | 573.30 ns |
| one dt_inv_1 (this bench) | 134.91 ns | 178.03 ns | 447.56 ns |

The local clocks switch 97 ns (ckb) and 126 ns (ck) later after CLK in the carry deck. Setup plus clock-to-Q for D rising is 1221.59 ns there and 1240.80 ns with the dt_inv_1 clock, so the time from D to Q hardly moves. For D falling the two sums are 1252.13 ns and 1178.37 ns.

The islands widen the gap, because they slow the carry deck's edge of CLK more. The carry deck of commit 02cb487, which has the island model, gives 115.54 ns for D rising (250.41 ns for D falling). With the clock driver changed it gives 351.86 ns (319.99 ns), and with every change 347.96 ns (314.81 ns), against 348.03 ns (314.70 ns) here. Its CLK rises from 10 % to 90 % in 455.27 ns, against 240.21 ns from the dt_inv_1 of this bench.

Neither figure is wrong. Each holds for its own edge of CLK, and a flop's setup and clock-to-Q must be used together with the edge that they were measured on. The carry bench times its paths and its setup with the same clock buffer, so its figures belong together.

## What was not run

The bench runs on the schematic only, with junction geometry from the drawn finger widths and the island model in place of the drawn wells. The levels that `make nodes` holds are those of the drawn cell, which has the carry sizing and Q only. This bench's sizings keep QN with its inverter and four loads.

Clock-to-Q, setup and hold were run at ss_000C_0v45 and ff_070C_0v55 only, and with one edge on each of D and CLK, that of a dt_inv_1 driving this flop alone. The section above shows that setup moves by more than 100 ns at ss_000C_0v45 with the edge of CLK. Liberty needs them over the slews of D and CLK.

This bench runs no flop-to-flop hold case, and measures no least pulse width, clock energy or leakage for each state. The characteriser measures those on the drawn cell. The standing current here includes the body current of the loads and is not the flop's leakage.

The capture at 0.30 V was run at ss_000C_0v45 only, as the vddmin_dt_dff_1 row gives, and at no lower supply. It shows capture and levels at that one supply. It is not a search for the lowest working supply.

The carry bench runs the chosen sizing. The sizings were tried one change at a time and in the combinations in the table. No finer search of widths was run.
