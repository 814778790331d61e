# Flop sizing bench

This bench sizes dt_dff_1 on its schematic before the cell is drawn. It tries five sizings of the flop that the carry bench set out in benches/carry/cells.sp. For each sizing it gives the storage-node levels at the five corners, clock-to-Q, setup and hold at ss_000C_0v45 and ff_070C_0v55, and the capture of 0 and of 1 at a supply of 0.30 V. You read this page for the figures and the choice.

## Running it

Run these two commands from the top of the work tree. The first runs the bench and the second checks its summary lines into build/dff/report.txt.

```
DFF_CORES=5-7 JOBS=3 tclsh scripts/benches/dff.tcl build/dff
tclsh scripts/benches/bench_report.tcl build/dff/report.txt '^master_pct = ' $(cat build/dff/logs.txt)
```

The driver writes the header of each corner into build/dff/CORNER/corner.sp with scripts/corner_header.tcl and writes every deck beside it. It runs JOBS ngspice sessions at once, or 3 when JOBS is unset, and each session has one thread. Set DFF_CORES to a core list to pin the sessions with taskset. The driver prints its progress as each search ends. It then writes one summary line for each sizing and corner into build/dff/CORNER/SIZING.txt and lists the 25 files in build/dff/logs.txt, each with a count of one line. The checked report fails on a missing file, a garbled line or a file without exactly one matching line. The driver itself fails when a search fails, and then it writes no summary for that sizing and corner.

The figures on this page come from one run of these two commands. The bench took 494 s of wall time on a machine shared with other work, and the report took well under a second. The tests are in tests/dff.test and run in under a second with `tclsh tests/dff.test`.

## What the bench simulates

Every deck includes the schematic cells of benches/carry/cells.sp and writes out the flop of one sizing from its cells dtinv, nfinger and pfinger. Each finger has AS = AD = 0.305 W and PS = PD = 2 (W + 0.305), and every gate is 0.17 um long. A device of several fingers is written as fingers in parallel, because ngspice ignores m when a subcircuit's own parameter gives it. Every pass device is DT, with its body on its own gate, which is a local clock. D and CLK each come from a dt_inv_1 of 0.64 um nfet_01v8_lvt and 1.0 um pfet_01v8, the sizes of cells/dt_inv_1/dt_inv_1.cdl. Q and QN each drive four dt_inv_1 inputs. Every deck starts with CLK low and the storage nodes set by .ic. The options are method=gear, reltol=1e-4 and abstol=1e-15.

### Storage-node levels

The node-level deck holds eight flops, one for each level of CLK, value of D and stored value, and runs at each of the five corners. A flop that is to sit with CLK high starts with CLK low and D at the value that its master is to hold. CLK rises at 10 us and D moves to its own value at 30 us, so that the master then holds against the other value of D. The deck runs for 100 us and reads the last 1 us. Each figure is the worst distance of a node from its expected rail over the eight flops, as a share of the supply. The master node is ms and its inverse msb. The slave node is ss and its inverse ssb. The feedback column covers msf and ssf, and the local clocks column covers ck and ckb. The limit of 10 % is the one that `make nodes` will hold on the drawn cell's storage nodes.

The standing current is the largest supply current of the flop over the eight states. It includes the body current that the flop's output inverters feed to the four dt_inv_1 inputs on whichever output is high.

### Clock-to-Q, setup and hold

The timing decks run at ss_000C_0v45 with a time unit of 1 us and at ff_070C_0v55 with a unit of 10 ns, which is about one clock-to-Q at each corner. The sources ramp in 0.05 units, and the source of CLK switches at 6 units. The flop starts holding the opposite of the value that it is to capture. Every time is taken at half the supply on the flop's own pins.

Clock-to-Q runs from CLK to the last crossing of Q, with D settled 4 units before CLK. This run is the reference of its captured value, and a flop that does not capture in it fails the bench.

A trial passes when Q reaches the captured value no more than 10 % later than in the reference and ends there. Setup is the least lead of D before CLK at which a trial passes. Hold is the least time that D must stay after CLK rises for a trial to pass when D takes the value 4 units before CLK and leaves it afterwards. The flop then captures the old value of D. Setup and hold are named by the edge of D. Setup for D rising is the lead of a rising D, and hold for D rising is the time that a 0 must stay before D rises. A negative setup means that D may arrive after CLK, and a negative hold means that D may leave before CLK. Both are given as they came.

Each search bisects the time between the source edges of D and CLK in 12 steps, from +2 units, which must pass, to -2 units, which must fail. The resolution is 1/1024 of a unit, about 1 ns at ss_000C_0v45 and 0.01 ns at ff_070C_0v55. The search runs both ends first and fails when the passing end fails or the failing end passes, because the boundary then lies outside the bracket. The figure is measured on the pins in the last passing trial.

### Capture at 0.30 V

The capture deck runs on the models and temperature of ss_000C_0v45 with a supply of 0.30 V, the bound of the vddmin_dt_dff_1 row. One flop captures 0 from a stored 1 and one captures 1 from a stored 0. Each clock phase is 500 us. A trial run of the carry sizing at this supply took about 60 us from CLK to Q. D takes the new value at 250 us and CLK rises at 500 us. D returns to the old value at 750 us, so that the master holds against it while CLK is high. CLK falls at 1000 us, so that the slave holds while the master follows D, and the run ends at 1500 us. The bench reads Q, QN, ms, msb, ss and ssb at 990 us and at 1500 us. A flop captures when Q is on the side of the new value at both times. Its level is the worst distance of the six nodes from their expected rails at those two times.

## Sizings tried

Each cell of the table gives nfet and pfet widths in um, each one finger unless it says two. Both latches take the same sizes.

| sizing | change | clock inverters | input pass gates | forward inverters | back inverters | keeper pass gates | output inverters | sites | gate width |
|---|---|---|---|---|---|---|---|---|---|
| inv1 | every device at dt_inv_1's size | 0.64/1.0 | 0.64/1.0 | 0.64/1.0 | 0.64/1.0 | 0.64/1.0 | 0.64/1.0 | 57 | 19.68 um |
| carry | the carry bench's flop | 0.64/1.0 | 0.84/0.84 | 0.84/1.26 | 0.64/1.0 | 0.84/0.84 | 0.64/1.0 | 57 | 20.76 um |
| weak_keeper | carry with back inverters and keepers at the least width | 0.64/1.0 | 0.84/0.84 | 0.84/1.26 | 0.42/0.64 | 0.42/0.42 | 0.64/1.0 | 57 | 17.92 um |
| wide_input | carry with input pass gates of two fingers | 0.64/1.0 | two 0.84/two 0.84 | 0.84/1.26 | 0.64/1.0 | 0.84/0.84 | 0.64/1.0 | 59 | 24.12 um |
| wide_weak | wide_input with the loop of weak_keeper | 0.64/1.0 | two 0.84/two 0.84 | 0.84/1.26 | 0.42/0.64 | 0.42/0.42 | 0.64/1.0 | 59 | 21.28 um |

Sites follow the carry bench's estimate. The cell costs 3 sites for its edges, 7 for each gate net with DT devices and 1 for each further finger column on such a net. The estimate counts fingers and not widths, so it gives inv1 and carry the same size. The gate width is the sum of the drawn widths of every finger.

## Storage-node levels

The first table gives the worst of the four storage nodes (master, master inverse, slave and slave inverse) for each sizing and corner.

| sizing | tt_025C_0v50 | ss_000C_0v45 | ff_070C_0v55 | sf_070C_0v45 | fs_070C_0v45 |
|---|---|---|---|---|---|
| inv1 | 0.99 % | 0.39 % | 5.76 % | 7.45 % | 9.43 % |
| carry | 1.07 % | 0.42 % | 5.96 % | 7.78 % | 8.28 % |
| weak_keeper | 1.41 % | 0.60 % | 7.15 % | 11.20 % | 13.05 % |
| wide_input | 0.94 % | 0.37 % | 5.41 % | 7.10 % | 8.35 % |
| wide_weak | 1.41 % | 0.60 % | 7.17 % | 11.24 % | 13.26 % |

The next table gives every node figure of the bench.

| sizing | corner | master | master inverse | slave | slave inverse | feedback | Q | QN | local clocks | standing current |
|---|---|---|---|---|---|---|---|---|---|---|
| inv1 | tt_025C_0v50 | 0.51 % | 0.62 % | 0.99 % | 0.40 % | 0.45 % | 0.73 % | 0.72 % | 0.55 % | 52.8 nA |
| inv1 | ss_000C_0v45 | 0.19 % | 0.24 % | 0.39 % | 0.15 % | 0.17 % | 0.28 % | 0.28 % | 0.21 % | 1.4 nA |
| inv1 | ff_070C_0v55 | 3.59 % | 3.65 % | 5.76 % | 3.00 % | 2.69 % | 4.85 % | 4.61 % | 3.42 % | 2343.1 nA |
| inv1 | sf_070C_0v45 | 4.49 % | 4.53 % | 7.45 % | 3.58 % | 3.30 % | 5.90 % | 5.68 % | 4.43 % | 194.0 nA |
| inv1 | fs_070C_0v45 | 7.03 % | 5.80 % | 9.43 % | 4.29 % | 4.71 % | 6.60 % | 6.21 % | 3.91 % | 216.3 nA |
| carry | tt_025C_0v50 | 0.60 % | 0.61 % | 1.07 % | 0.38 % | 0.47 % | 0.73 % | 0.72 % | 0.62 % | 55.2 nA |
| carry | ss_000C_0v45 | 0.22 % | 0.25 % | 0.42 % | 0.15 % | 0.18 % | 0.28 % | 0.28 % | 0.24 % | 1.5 nA |
| carry | ff_070C_0v55 | 4.09 % | 3.35 % | 5.96 % | 2.72 % | 2.69 % | 4.83 % | 4.59 % | 3.67 % | 2438.4 nA |
| carry | sf_070C_0v45 | 5.11 % | 4.21 % | 7.78 % | 3.34 % | 3.27 % | 5.90 % | 5.67 % | 4.84 % | 202.4 nA |
| carry | fs_070C_0v45 | 7.12 % | 4.90 % | 8.28 % | 3.28 % | 5.27 % | 6.65 % | 6.17 % | 3.79 % | 225.3 nA |
| weak_keeper | tt_025C_0v50 | 0.89 % | 0.57 % | 1.41 % | 0.34 % | 0.56 % | 0.74 % | 0.72 % | 0.55 % | 51.2 nA |
| weak_keeper | ss_000C_0v45 | 0.36 % | 0.23 % | 0.60 % | 0.13 % | 0.19 % | 0.28 % | 0.28 % | 0.21 % | 1.4 nA |
| weak_keeper | ff_070C_0v55 | 5.38 % | 3.17 % | 7.15 % | 2.49 % | 3.04 % | 4.84 % | 4.57 % | 3.38 % | 2279.7 nA |
| weak_keeper | sf_070C_0v45 | 8.38 % | 3.94 % | 11.20 % | 3.07 % | 3.17 % | 5.96 % | 5.68 % | 4.40 % | 191.9 nA |
| weak_keeper | fs_070C_0v45 | 11.02 % | 4.83 % | 13.05 % | 3.09 % | 6.58 % | 6.72 % | 6.19 % | 3.70 % | 213.4 nA |
| wide_input | tt_025C_0v50 | 0.59 % | 0.68 % | 0.94 % | 0.38 % | 0.47 % | 0.74 % | 0.72 % | 0.80 % | 59.8 nA |
| wide_input | ss_000C_0v45 | 0.22 % | 0.28 % | 0.37 % | 0.15 % | 0.18 % | 0.28 % | 0.28 % | 0.32 % | 1.6 nA |
| wide_input | ff_070C_0v55 | 3.97 % | 3.82 % | 5.41 % | 2.74 % | 2.69 % | 4.85 % | 4.58 % | 4.33 % | 2542.0 nA |
| wide_input | sf_070C_0v45 | 5.11 % | 4.96 % | 7.10 % | 3.35 % | 3.27 % | 5.93 % | 5.66 % | 5.93 % | 210.6 nA |
| wide_input | fs_070C_0v45 | 7.78 % | 6.18 % | 8.35 % | 3.25 % | 5.27 % | 6.57 % | 6.17 % | 4.53 % | 234.1 nA |
| wide_weak | tt_025C_0v50 | 0.89 % | 0.65 % | 1.41 % | 0.34 % | 0.56 % | 0.74 % | 0.72 % | 0.73 % | 55.9 nA |
| wide_weak | ss_000C_0v45 | 0.36 % | 0.26 % | 0.60 % | 0.13 % | 0.19 % | 0.28 % | 0.28 % | 0.29 % | 1.5 nA |
| wide_weak | ff_070C_0v55 | 5.32 % | 3.67 % | 7.17 % | 2.50 % | 3.04 % | 4.86 % | 4.57 % | 4.07 % | 2388.4 nA |
| wide_weak | sf_070C_0v45 | 8.36 % | 4.71 % | 11.24 % | 3.09 % | 3.17 % | 6.00 % | 5.68 % | 5.54 % | 200.9 nA |
| wide_weak | fs_070C_0v45 | 11.26 % | 6.16 % | 13.26 % | 3.07 % | 6.58 % | 6.71 % | 6.19 % | 4.51 % | 222.2 nA |

Three sizings hold every storage node within 10 % at the five corners. These are inv1, carry and wide_input. The two sizings with the weak loop leave the slave node 11.2 % from its rail at sf_070C_0v45, and 13.1 % (weak_keeper) and 13.3 % (wide_weak) at fs_070C_0v45. Their master node sits 11.0 % and 11.3 % from its rail there. The slave node binds in every sizing, and fs_070C_0v45 is the worst corner for all five.

## Clock-to-Q, setup and hold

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

Each summary line also gives the worse setup and the worse hold of the two edges of D, as setup_ns and hold_ns. These are the larger signed figures, so a negative figure never hides a positive one.

The wider input pass gates did not make the flop faster at ss_000C_0v45. wide_input has the slowest rising clock-to-Q of the five and a longer hold for D rising than carry. Its local clocks also sit further from their rails than those of carry at every corner. The weak loop shortened setup and clock-to-Q and lengthened hold for D falling at ss_000C_0v45.

## Capture at 0.30 V

| sizing | captures 0 | worst level, capture of 0 | captures 1 | worst level, capture of 1 |
|---|---|---|---|---|
| inv1 | yes | 0.4261 % | yes | 0.6844 % |
| carry | yes | 0.4276 % | yes | 0.5236 % |
| weak_keeper | yes | 1.178 % | yes | 1.688 % |
| wide_input | yes | 0.4266 % | yes | 0.5566 % |
| wide_weak | yes | 1.301 % | yes | 1.813 % |

Every sizing captures 0 and 1 from the opposite state at 0.30 V on the ss_000C_0v45 models and holds the value through both clock phases. Every node that the bench reads stays within 2 % of its rail.

## The choice

Choose carry, the flop that the carry bench already uses. Of the three sizings that hold every storage node within 10 %, it keeps the most margin at the worst corner, with the slave node 8.28 % from its rail at fs_070C_0v45 where inv1 reaches 9.43 %. Of the same three, it also has the shortest clock-to-Q plus setup at ss_000C_0v45, which is what the integrator's worst path pays for its registers. That sum is 1332.96 ns for carry (1020.58 ns and 312.38 ns), 1363.30 ns for inv1 and 1417.20 ns for wide_input. Its site estimate equals that of inv1 and is 2 sites under that of wide_input. At ff_070C_0v55 its larger hold is 1.17 ns against a clock-to-Q of at least 6.35 ns.

The weak loop would save about 150 ns of clock-to-Q plus setup at ss_000C_0v45 (1182.80 ns for weak_keeper). It loses the levels at sf_070C_0v45 and fs_070C_0v45, so the flop keeps full-size back inverters and keepers.

## What was not run

The bench runs on the schematic only, with junction geometry from the drawn finger widths. No extracted flop exists yet, and the levels that `make nodes` holds are those of the drawn cell.

Clock-to-Q, setup and hold were run at ss_000C_0v45 and ff_070C_0v55 only, and with one edge on each of D and CLK, that of a dt_inv_1 driving this flop alone. Liberty needs them over the slews of D and CLK. The carry bench's flop deck drives CLK from a dt_inv_4 that also drives eight idle flops. With the carry sizing it found a setup of 175.0 ns for D rising at ss_000C_0v45, where this bench finds 312.38 ns. The carry bench's path delays include its own setup figures. This bench did not run that deck's fixture again, so it does not show which edge causes the difference.

No flop-to-flop hold case was run, with or without clock skew. Minimum pulse width, clock energy and leakage for each state were not measured. The standing current here includes the body current of the loads and is not the flop's leakage.

The capture at 0.30 V was run at ss_000C_0v45 only, as the vddmin_dt_dff_1 row gives, and at no lower supply. It shows capture and levels at that one supply. It is not a search for the lowest working supply.
