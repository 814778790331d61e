# cmos_inv_1 sizing bench

This bench sizes cmos_inv_1, the comparison inverter (Y = !A) that uses the device types of dt_inv_1 with each body on a rail: the nfet_01v8_lvt's on VGND and the pfet_01v8's on VPWR. You read this page for the sizes tried, their figures and the choice.

At the widths of dt_inv_1 the inverter fails its level row (Design review, Findings of the third review, finding 16). The limit is the specification's row levels_cmos_inv_1 (Margin limits): with four dt_inv_1 inputs on Y, each output level within 10 % of the supply from its expected rail at every corner.

## What the bench simulates

The deck benches/cmos_inv_1_sizing.sp drives the inverter from a dt_inv_1 and loads Y with four dt_inv_1 inputs. Driver and loads are the extracted dt_inv_1, so each load input carries its p-well hole and nwell island. For each size the deck prints one line:

| figure | what it is |
|---|---|
| high_pct | how far Y sits below VPWR with A low (the driver's input at VPWR), as a share of the supply |
| low_pct | how far Y sits above VGND with A high (the driver's input at VGND), as a share of the supply |
| rise_ns, fall_ns | delay from A to Y at half the supply, for Y rising and for Y falling, with the driver fed by a 100 ns ramp |

Every gate is 0.17 um long. Each finger has AS = AD = 0.305 W and PS = PD = 2 (W + 0.305), as if both its junctions were outside. The options are method=gear, reltol=1e-4 and abstol=1e-15. With ngspice's default tolerances the chosen size's fall at ff_070C_0v55 came out 0.68 ns. With these options it is 8.25 ns, within 1.5 % of a scratch run with a 1 ns step (8.18 ns, build/cmos_scratch/finestep).

The finger widths follow the band plan (the specification, Band plan). The pfet fingers sit in the upper ring part, 2.64 um to 3.72 um: the pass pfets of the TG cells there are 0.84 um, and the drawn cmos_inv_1 puts fingers of 1.00 um from 2.68 um to 3.68 um. The nfet finger sits in the substrate gap, 4.17 um to 8.27 um, which holds the 2.52 um finger with room to spare.

## Running it

The deck includes two files from the folder it runs in: corner.sp, the corner header, and cells.sp, which includes the extracted dt_inv_1 and defines the inverter under test as under_test. Run these commands from the top of the work tree, for the five corners on the schematic:

```
top=$PWD
for corner in tt_025C_0v50 ss_000C_0v45 ff_070C_0v55 sf_070C_0v45 fs_070C_0v45; do
  folder=build/cmos_scratch/sizing/$corner
  tclsh scripts/corner_header.tcl $corner $folder/corner.sp
  printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $folder/.spiceinit
  printf '.include "%s"\n.subckt under_test a y vpwr vgnd\nxinv a y vpwr vgnd plain_inv\n.ends\n.csparam sweep=1\n' \
    $top/build/extracted/dt_inv_1.spice > $folder/cells.sp
  (cd $folder && taskset -c 4,5 ngspice -b $top/benches/cmos_inv_1_sizing.sp > run.log)
done
```

For a drawn cell, write cells.sp with `.include` of its extracted netlist, `xinv a y vpwr vgnd cmos_inv_1` in under_test and `.csparam sweep=0`. The deck then runs once and prints a line without sizes.

The figures below come from two runs of a scratch script that writes the same files and runs the same deck, two sessions at a time on cores 4 and 5, each with one thread. The loop above, run afterwards, gave the same lines as the sizing run.

| run | what | folder |
|---|---|---|
| sizing | the schematic, every size, five corners; 6 s to 8 s of CPU time for each corner | build/cmos_scratch/sizing |
| extracted | the drawn cmos_inv_1, extracted by `signoff extract`, at ff_070C_0v55, sf_070C_0v45 and fs_070C_0v45; about 1 s for each corner | build/cmos_scratch/extracted_run |

`tclsh scripts/benches/bench_report.tcl` checked both runs' lines (14 lines for each corner of the sizing run, one for each corner of the extracted run) into report.txt in each folder.

## Sizes tried

Figures of the sizing run. A size is given as fingers x finger width in um. At tt_025C_0v50 and ss_000C_0v45 no level of any size is above 6.56 %.

| pfet | nfet | high at ff_070C_0v55 | high at sf_070C_0v45 | low at fs_070C_0v45 | worst level, at | rise at ss_000C_0v45 | fall at ss_000C_0v45 |
|---|---|---|---|---|---|---|---|
| 1 x 1.00 | 1 x 0.64 | 12.63 % | 20.34 % | 18.89 % | 20.34 %, sf high | 6714 ns | 2736 ns |
| 2 x 0.84 | 1 x 1.26 | 9.24 % | 15.90 % | 10.75 % | 15.90 %, sf high | 3703 ns | 1080 ns |
| 4 x 0.84 | 1 x 1.26 | 6.22 % | 10.97 % | 10.96 % | 10.97 %, sf high | 1959 ns | 1174 ns |
| 4 x 0.84 | 2 x 1.26 | 6.22 % | 10.98 % | 6.92 % | 10.98 %, sf high | 2099 ns | 698 ns |
| 5 x 0.84 | 1 x 2.52 | 5.40 % | 9.57 % | 5.47 % | 9.57 %, sf high | 1728 ns | 576 ns |
| 6 x 0.84 | 1 x 2.52 | 4.78 % | 8.51 % | 5.50 % | 8.51 %, sf high | 1481 ns | 599 ns |
| 7 x 0.84 | 2 x 1.26 | 4.30 % | 7.68 % | 7.07 % | 7.68 %, sf high | 1303 ns | 781 ns |
| 7 x 0.84 | 1 x 1.89 | 4.30 % | 7.68 % | 7.41 % | 7.68 %, sf high | 1263 ns | 803 ns |
| 7 x 0.84 | 1 x 2.52 | 4.30 % | 7.68 % | 5.54 % | 7.68 %, sf high | 1305 ns | 623 ns |
| 8 x 0.84 | 1 x 2.52 | 3.92 % | 7.00 % | 5.58 % | 7.00 %, sf high | 1175 ns | 646 ns |
| 5 x 1.00 | 1 x 2.52 | 5.18 % | 8.86 % | 5.45 % | 8.86 %, sf high | 1717 ns | 596 ns |
| **6 x 1.00** | **1 x 1.89** | 4.58 % | 7.85 % | 7.31 % | 7.85 %, sf high | 1430 ns | 805 ns |
| 6 x 1.00 | 1 x 2.52 | 4.58 % | 7.85 % | 5.48 % | 7.85 %, sf high | 1477 ns | 624 ns |
| 7 x 1.00 | 1 x 2.52 | 4.11 % | 7.06 % | 5.51 % | 7.06 %, sf high | 1307 ns | 651 ns |

The first row is dt_inv_1's widths with the bodies on the rails. On the schematic it gives 20.34 % at sf_070C_0v45, 18.89 % at fs_070C_0v45 and 12.63 % at ff_070C_0v55, where the design review gave 20.3 %, 18.8 % and 12.4 % on the extracted dt_inv_1 with its bodies moved.

## The choice

The choice is six pfet fingers of 1.00 um and one nfet finger of 1.89 um. Its worst level is 7.85 % (Y high at sf_070C_0v45), and its low level at fs_070C_0v45 is 7.31 %.

- The plain pfet sets the size. Its level at sf_070C_0v45 gains only 1.4 to 0.7 points for each added finger, because the body current of the four DT loads grows steeply as Y nears VPWR.
- Five fingers of 1.00 um (8.86 %) or six of 0.84 um (8.51 %) keep the limit with too little margin.
- Seven fingers of 0.84 um give 7.68 %, but they need one more contact column. By the drawing procedure's geometry the cell would then need 14 sites instead of 13. That form was not drawn.
- The nfet finger of 1.89 um is the smallest tried that keeps fs_070C_0v45 under 8 %. A finger of 2.52 um gives 5.48 % and a shorter fall, but the cell is no smaller.

The chosen size at the five corners (sizing run, schematic):

| corner | high | low | rise | fall |
|---|---|---|---|---|
| tt_025C_0v50 | 1.64 % | 0.37 % | 87.0 ns | 38.3 ns |
| ss_000C_0v45 | 0.79 % | 0.23 % | 1430 ns | 805 ns |
| ff_070C_0v55 | 4.58 % | 2.04 % | 8.04 ns | 8.25 ns |
| sf_070C_0v45 | 7.85 % | 1.00 % | 81.6 ns | 23.1 ns |
| fs_070C_0v45 | 1.13 % | 7.31 % | 24.2 ns | 147 ns |

## The drawn cell

The drawn cmos_inv_1 is 13 sites wide (5.98 um by 10.88 um, 65.06 um²). Its extracted netlist, in the extracted run:

| corner | high | low | rise | fall |
|---|---|---|---|---|
| ff_070C_0v55 | 4.59 % | 2.04 % | 8.23 ns | 8.51 ns |
| sf_070C_0v45 | 7.85 % | 1.00 % | 83.1 ns | 27.0 ns |
| fs_070C_0v45 | 1.13 % | 7.31 % | 27.7 ns | 149 ns |

The extracted levels are the schematic's to within 0.02 % of the supply. The delays are up to 17 % longer, with the cell's wiring capacitance. The extracted cell was not run at tt_025C_0v50 or ss_000C_0v45. The row levels_cmos_inv_1 itself is signoff's and was not run.
