========================
reed-slice specification
========================

reed-slice is a library of sub-threshold standard cells for SKY130 that run at 0.50 V. The cells use dynamic-threshold MOS (DTMOS) devices, whose body is tied to the gate, and transmission-gate (TG) logic. The same cells are tiled into pitch-matched slices that form an 8-bit integrator, an accumulator of the kind used in the integrator stages of a cascaded integrator-comb (CIC) decimation filter. Each figure that verification needs is stated once on this page, and a limit given here is the one that signoff judges.

Operating point
===============

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Nominal supply
     - 0.50 V
   * - Supply range
     - 0.45 V to 0.55 V
   * - Temperature range
     - 0 °C to 70 °C
   * - Reference clock
     - 64 kHz

The supply is kept low enough that the forward-biased body junction of a DTMOS device stays off without limiter transistors (Robust Ultra-Low Power Sub-threshold DTMOS Logic, section 3). The temperature range is bounded because the body current of a DTMOS input grows quickly with temperature and loads the stage that drives it. Energy per cycle is quoted at the reference clock and is always split into its static and switching parts.

Corners
=======

You characterise and sign off every cell at each of the five corners below. Liberty is written for every corner.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 14 42

   * - Name
     - Process
     - Supply
     - Temperature
     - Role
   * - tt_025C_0v50
     - tt
     - 0.50 V
     - 25 °C
     - Typical.
   * - ss_000C_0v45
     - ss
     - 0.45 V
     - 0 °C
     - Slow, because sub-threshold current is lowest at the cold end.
   * - ff_070C_0v55
     - ff
     - 0.55 V
     - 70 °C
     - Fast, with the highest leakage and body current.
   * - sf_070C_0v45
     - sf
     - 0.45 V
     - 70 °C
     - Weak pfet. Sets TG high levels and pull-up strength.
   * - fs_070C_0v45
     - fs
     - 0.45 V
     - 70 °C
     - Weak nfet. Sets the pseudo-NMOS output low and the DTMOS loads.

Margin limits
=============

The limits below are binding. ``CELL`` stands for each of dt_inv_1, dt_inv_4, dt_pnor2_1, dt_pnor3_1, tg_xor2_1, tg_mux2_1, dt_dff_1, fa_1, cmos_inv_1 and dt_buf_1. The integrator rows apply to the hand-tiled 8-bit array.

.. list-table::
   :header-rows: 1
   :widths: 24 24 18 34

   * - Limit
     - Value
     - Corners
     - Specification rows
   * - Lowest working supply
     - at most 0.30 V
     - ss_000C_0v45
     - vddmin_CELL
   * - Output level under load
     - within 10 % of the expected rail
     - every corner
     - levels_CELL
   * - Pseudo-NMOS output low
     - at most 10 % of the supply
     - every corner
     - levels_dt_pnor2_1, levels_dt_pnor3_1
   * - Random-stream errors
     - 0 cycles
     - every corner
     - stream_integrator8_errors
   * - Cycles compared in the random stream
     - at least 100
     - every corner
     - stream_integrator8_cycles
   * - Integrator worst path
     - at most 7.8 us
     - ss_000C_0v45
     - stream_integrator8_worst_path

The lowest working supply is the lowest supply at which every output stays within 10 % of the supply from its expected rail over every input vector. For dt_dff_1 the flop must also capture both a 0 and a 1, each from the opposite stored state. This definition is tighter than the one in the plan and was adopted after the second review of the plan.

The output level is measured with the output driving four dt_inv_1 inputs, and the worst input vector counts. Each input is driven by a dt_inv_1, or by the weakest library cell that Liberty lets drive it where a dt_inv_1 may not. The pseudo-NMOS output low of dt_pnor2_1 and dt_pnor3_1 is this same measurement taken on the low output.

The random stream is a fixed-seed random input run through the extracted array at the reference clock. An error is a cycle in which the array differs from the Verilog model. The worst path is the shortest clock period at which the array still matches the model, and it must fit in half the reference period.

Cells
=====

.. list-table::
   :header-rows: 1
   :widths: 16 22 44 18

   * - Cell
     - Function
     - Construction
     - Signal pins
   * - dt_inv_1
     - ``Y = !A``
     - DT-CMOS. A pfet_01v8 in its own nwell island and an nfet_01v8_lvt in its own isolated p-well over deep nwell, both bodies on A.
     - A, Y
   * - dt_inv_4
     - ``Y = !A``
     - As dt_inv_1 at four times the width, with the fingers sharing one island each.
     - A, Y
   * - dt_pnor2_1
     - ``Y = !(A | B)``
     - DT-NMOS pull-downs, each in its own p-well island, with a plain pfet_01v8 load whose gate is on VGND.
     - A, B, Y
   * - dt_pnor3_1
     - ``Y = !(A | B | C)``
     - DT-NMOS pull-downs with a DT-PMOS load whose gate and body are on VGND.
     - A, B, C, Y
   * - tg_xor2_1
     - ``X = A ^ B``
     - TG XOR with an inverter-buffered output. DT inverters make !A and !B, two pass gates put B ? A : !A on the inner node, and a DT inverter drives X. Each pass gate is an nfet_01v8_lvt on the substrate and a pfet_01v8 of three fingers on the ring nwell.
     - A, B, X
   * - tg_mux2_1
     - ``X = S ? A1 : A0``
     - TG multiplexer with a buffered output. A DT inverter makes !S, two pass gates put the selected input on the inner node, and two DT inverters drive X. The pass gates are as in tg_xor2_1.
     - A0, A1, S, X
   * - dt_dff_1
     - Q = D at the rising edge of CLK
     - Master-slave TG flip-flop with DT inverters.
     - CLK, D, Q
   * - fa_1
     - ``SUM = A ^ B ^ CIN``, COUT = majority of A, B and CIN
     - Built on the TG XOR and multiplexer topology, with the carry buffered.
     - A, B, CIN, SUM, COUT
   * - cmos_inv_1
     - ``Y = !A``
     - The device types of dt_inv_1 with the bodies on the rails, kept for comparison.
     - A, Y
   * - dt_buf_1
     - ``X = A``
     - Two DT inverters. OpenROAD uses it for port buffering, repair and the clock tree.
     - A, X
   * - tie_1
     - HI = 1, LO = 0
     - Tie cell for constants, such as the integrator's carry into bit 0. A DT pfet with gate and body on VGND drives HI, and a DT nfet with gate and body on VPWR drives LO, because a plain pfet of like size cannot hold HI under one DT input at sf_070C_0v45.
     - HI, LO
   * - rs_fill_1, rs_fill_2, rs_fill_4
     - none
     - Carries the deep nwell band and its ring across gaps in a placed row.
     - none

Every cell also has the power pins VPWR and VGND, and pin names follow sky130_fd_sc_hd. There are no body pins. The deep nwell ring is tied to VPWR and the substrate to VGND inside every cell, and each DTMOS body is tied to its own gate. The inverters and buffers inside tg_xor2_1, tg_mux2_1, dt_dff_1 and fa_1 are DT-CMOS. dt_dff_1 and the array have no reset, so their Verilog models start unknown, signoff's checks start from a state set in the configuration, and every bench starts with the clock low and the storage nodes set by ``.ic``. With CLK and D held low while the supply ramps up, dt_dff_1 comes up holding 1 at tt_025C_0v50 and ss_000C_0v45, and at ff_070C_0v55, sf_070C_0v45 and fs_070C_0v45 holding 1 after a 1 us ramp and 0 after a 1 ms ramp (benches/powerup.sp). The DT-CMOS and DT-pseudo-NMOS cells follow Robust Ultra-Low Power Sub-threshold DTMOS Logic, sections 3.1 and 3.2. The TG cells and the flip-flop follow A Subthreshold Digital Library Using a Dynamic-Threshold Metal-Oxide Semiconductor (DTMOS) and Transmission Gate Logic, sections 2.1 and 2.2.

Devices
=======

Every transistor is drawn with a gate length of 0.17 um, which is the relaxed poly width. No device uses the kit's minimum gate length.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Device
     - Model
     - Body
   * - DT nfet
     - sky130_fd_pr__nfet_01v8_lvt
     - Its own isolated p-well, with a p+ tie to the gate.
   * - DT pfet
     - sky130_fd_pr__pfet_01v8
     - Its own nwell island, with an n+ tie to the gate.
   * - TG nfet
     - sky130_fd_pr__nfet_01v8_lvt
     - The substrate, tied to VGND.
   * - TG pfet and plain pfet load
     - sky130_fd_pr__pfet_01v8
     - The ring nwell, tied to VPWR.

A TG device is never a DTMOS device, because a pass device would tie its body to a signal that is not its gate.

Site and rails
==============

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Site name
     - reed_slice_site
   * - Site width
     - 0.46 um
   * - Site class
     - CLASS CORE
   * - Site symmetry
     - SYMMETRY Y
   * - Site height
     - one bit pitch
   * - Bit pitch
     - 10.88 um (32 met1 tracks of 0.34 um)
   * - VPWR rail
     - met1, 0.48 um wide, centred on the top edge of the cell
   * - VGND rail
     - met1, 0.48 um wide, centred on the bottom edge of the cell
   * - li1 rail under each met1 rail
     - 0.20 um wide, joined to the met1 rail by an mcon at every site centre

Rows and slices are mirrored so that neighbours share a rail.

Routing layers
==============

The layers and pitches are those of the sky130hd technology LEF. Pitches are in um.

.. list-table::
   :header-rows: 1
   :widths: 12 16 20 52

   * - Layer
     - Direction
     - Pitch
     - Use
   * - li1
     - vertical
     - 0.46 (x), 0.34 (y)
     - Wiring inside cells, and signal pins with room for an mcon.
   * - met1
     - horizontal
     - 0.34
     - Rails. In the hand-tiled array, data along the slice.
   * - met2
     - vertical
     - 0.46
     - In the hand-tiled array, the clock across the slices.
   * - met3
     - horizontal
     - 0.68
     -
   * - met4
     - vertical
     - 0.92
     -
   * - met5
     - horizontal
     - 3.4
     -

In the array the carry crosses the shared rail between bits on li1 or met2.

Band plan
=========

Every cell is built in horizontal bands, measured upwards from its VGND edge. All values are in um.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 56

   * - Band
     - From
     - To
     - Contents
   * - Deep nwell
     - 0
     - 3.72
     - Reaches the bottom edge and both side edges.
   * - Ring nwell
     - -0.45
     - 4.17
     - Nwell over the deep nwell, tied to VPWR. Mirrored slices merge it under the VGND rail.
   * - Isolated p-well holes
     - 1.08
     - 2.64
     - One hole for each DT nfet gate net, with its p+ tie to the gate.
   * - Upper ring part
     - 2.64
     - 3.72
     - Plain pfets of TGs and loads, wholly over the deep nwell.
   * - Substrate gap
     - 4.17
     - 8.27
     - No nwell within the relaxed nwell to deep nwell spacing of the deep nwell edge. Plain nfets of TGs and the substrate tie to VGND.
   * - DT pfet nwell islands
     - 8.27
     - 10.22
     - One island for each DT pfet gate net, with its n+ tie to the gate.
   * - Island clearance
     - 10.22
     - top edge
     - No nwell, so that islands of mirrored neighbours keep the relaxed nwell spacing.

Shapes near the side edges of a cell keep the distances below, so that abutting cells merge the deep nwell band and its ring and keep their islands apart.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Shape
     - Distance
     - Measured from
   * - Deep nwell
     - 0, reaching the edge
     - each side edge
   * - Ring nwell
     - 0.45 outside
     - each side edge
   * - Isolated p-well hole
     - at least 1.08 inside
     - each side edge
   * - DT pfet nwell island
     - at least 0.66 inside
     - each side edge and the top edge
   * - Tap implant
     - at least 0.19 inside
     - each side edge
   * - n+ diffusion in a p-well hole
     - at least 0.36 inside
     - the edge of the hole

Every cell with a deep nwell is at least 7 sites (3.22 um) wide. The fill cells are narrower, carry the band and its ring to both side edges, and are legal only when merged with their neighbours. The ring tie to VPWR and the substrate tie to VGND run on li1 inside each cell, never on a rail track.

Relaxed rules
=============

Every width and spacing is drawn above the kit's rule by the margin in the table below. Contacts and vias keep their exact size. Every connection that has room carries at least two contacts or vias. This table is the single source that the project's relaxed-rule checker reads. Rule names are those of the SKY130 design rules, and all values are in um.

+--------+-----------------------------------+-----------+--------+---------------+
| layer  | rule kind                         | kit value | margin | relaxed value |
+========+===================================+===========+========+===============+
| diff   | width (difftap.1)                 | 0.15      | 0.02   | 0.17          |
+--------+-----------------------------------+-----------+--------+---------------+
| diff   | spacing (difftap.3)               | 0.27      | 0.02   | 0.29          |
+--------+-----------------------------------+-----------+--------+---------------+
| tap    | width (difftap.1)                 | 0.15      | 0.02   | 0.17          |
+--------+-----------------------------------+-----------+--------+---------------+
| tap    | spacing (difftap.3)               | 0.27      | 0.02   | 0.29          |
+--------+-----------------------------------+-----------+--------+---------------+
| poly   | width (poly.1a)                   | 0.15      | 0.02   | 0.17          |
+--------+-----------------------------------+-----------+--------+---------------+
| poly   | spacing (poly.2)                  | 0.21      | 0.02   | 0.23          |
+--------+-----------------------------------+-----------+--------+---------------+
| li1    | width (li.1)                      | 0.17      | 0.02   | 0.19          |
+--------+-----------------------------------+-----------+--------+---------------+
| li1    | spacing (li.3)                    | 0.17      | 0.02   | 0.19          |
+--------+-----------------------------------+-----------+--------+---------------+
| met1   | width (m1.1)                      | 0.14      | 0.02   | 0.16          |
+--------+-----------------------------------+-----------+--------+---------------+
| met1   | spacing (m1.2)                    | 0.14      | 0.02   | 0.16          |
+--------+-----------------------------------+-----------+--------+---------------+
| met2   | width (m2.1)                      | 0.14      | 0.02   | 0.16          |
+--------+-----------------------------------+-----------+--------+---------------+
| met2   | spacing (m2.2)                    | 0.14      | 0.02   | 0.16          |
+--------+-----------------------------------+-----------+--------+---------------+
| licon  | spacing (licon.2)                 | 0.17      | 0.02   | 0.19          |
+--------+-----------------------------------+-----------+--------+---------------+
| mcon   | spacing (ct.2)                    | 0.19      | 0.02   | 0.21          |
+--------+-----------------------------------+-----------+--------+---------------+
| via    | spacing (via.2)                   | 0.17      | 0.02   | 0.19          |
+--------+-----------------------------------+-----------+--------+---------------+
| nwell  | width (nwell.1)                   | 0.84      | 0.05   | 0.89          |
+--------+-----------------------------------+-----------+--------+---------------+
| nwell  | spacing (nwell.2a)                | 1.27      | 0.05   | 1.32          |
+--------+-----------------------------------+-----------+--------+---------------+
| dnwell | width (dnwell.2)                  | 3.00      | 0.05   | 3.05          |
+--------+-----------------------------------+-----------+--------+---------------+
| dnwell | spacing (dnwell.3)                | 6.30      | 0.05   | 6.35          |
+--------+-----------------------------------+-----------+--------+---------------+
| nwell  | enclosure of dnwell (nwell.5)     | 0.40      | 0.05   | 0.45          |
+--------+-----------------------------------+-----------+--------+---------------+
| dnwell | enclosure of nwell hole (nwell.6) | 1.03      | 0.05   | 1.08          |
+--------+-----------------------------------+-----------+--------+---------------+
| nwell  | spacing to dnwell (nwell.7)       | 4.50      | 0.05   | 4.55          |
+--------+-----------------------------------+-----------+--------+---------------+

Magic draws each contact or via as an area of its own type, and writes cut squares of the kit's exact size inside it. The table below gives, for each cut layer, the Magic types that make it, the cut size, the border between the area and its first cut, and the kit's enclosures of a cut in the layer below and the layer above, first all round and then on one pair of opposite sides. The relaxed-rule checker reads it to find the cuts and to judge whether a second cut fits beside a single one.

+--------+---------------------------+------+--------+-------------------+-------------------+
| cut    | Magic types               | size | border | layer below       | layer above       |
+========+===========================+======+========+===================+===================+
| licon  | ndiffc pdiffc             | 0.17 | 0      | diff 0.04 0.06    | li1 0 0.08        |
+--------+---------------------------+------+--------+-------------------+-------------------+
| licon  | psubdiffcont nsubdiffcont | 0.17 | 0      | tap 0 0.12        | li1 0 0.08        |
+--------+---------------------------+------+--------+-------------------+-------------------+
| licon  | polycont                  | 0.17 | 0      | poly 0.05 0.08    | li1 0 0.08        |
+--------+---------------------------+------+--------+-------------------+-------------------+
| mcon   | viali                     | 0.17 | 0      | li1 0 0           | met1 0.03 0.06    |
+--------+---------------------------+------+--------+-------------------+-------------------+
| via    | via1                      | 0.15 | 0.055  | met1 0.055 0.085  | met2 0.055 0.085  |
+--------+---------------------------+------+--------+-------------------+-------------------+

The checker builds each drawn layer of the relaxed table from these Magic types:

+--------+------------------------------------------------------------------------------------------+
| layer  | Magic types                                                                              |
+========+==========================================================================================+
| diff   | ndiff pdiff ndiffc pdiffc nmos pmos nmoslvt pmoslvt pmoshvt                              |
+--------+------------------------------------------------------------------------------------------+
| tap    | psubdiff nsubdiff psubdiffcont nsubdiffcont                                              |
+--------+------------------------------------------------------------------------------------------+
| poly   | poly polycont nmos pmos nmoslvt pmoslvt pmoshvt                                          |
+--------+------------------------------------------------------------------------------------------+
| li1    | locali ndiffc pdiffc psubdiffcont nsubdiffcont polycont viali                            |
+--------+------------------------------------------------------------------------------------------+
| met1   | metal1 viali via1                                                                        |
+--------+------------------------------------------------------------------------------------------+
| met2   | metal2 via1                                                                              |
+--------+------------------------------------------------------------------------------------------+
| nwell  | nwell                                                                                    |
+--------+------------------------------------------------------------------------------------------+
| dnwell | dnwell                                                                                   |
+--------+------------------------------------------------------------------------------------------+
| hole   | pwell                                                                                    |
+--------+------------------------------------------------------------------------------------------+

The checker lists each shape below its relaxed value and each single contact or via where a second one fits. For a contact to diffusion, only diffusion outside a gate counts as room. It never replaces the kit's DRC, which signoff runs.

How this is checked
===================

The ``signoff`` command runs DRC, LVS, extraction, LEF, Liberty and arc checks on every cell, and the margin benches for the rows above. A run ends in SIGNOFF PASS or SIGNOFF OPEN, and only a run whose last line is SIGNOFF PASS is signed off. Every item that is not met yet is listed with its reason in signoff/pending.

Path bench
==========

The path bench checks that stage delays taken from Liberty add up to the delay of a real path. It times one chain of cells in two ways. OpenSTA times a structural netlist of the chain from the corner's Liberty, and ngspice simulates the same chain on the extracted cells with the corner's models, temperature and supply. The chain is described in the bench's chain file, one stage a line, and runs through dt_inv_1, dt_buf_1, tg_mux2_1, tg_xor2_1 and fa_1. Some stages drive extra dt_inv_1 inputs, and the last stage drives one dt_inv_1, so that every net carries its real fan-out in both tools. The cells of later issues are added to the chain as they are built.

In the simulation a dt_inv_1 fed by a ramp drives stage 1, so that stage 1 sees a real edge. OpenSTA is given the 20 % to 80 % slew of that edge as its input transition, and each net's load is the sum of the Liberty pin capacitances on it. Each stage's delay is taken from 50 % of its input to 50 % of its output, for a rising and a falling edge into stage 1. The error of a delay is the OpenSTA figure less the ngspice figure, over the ngspice figure.

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Delay
     - Error limit
     - Corners
   * - Whole path
     - at most 10 %
     - tt_025C_0v50 and ss_000C_0v45
   * - Each stage
     - at most 10 %
     - tt_025C_0v50 and ss_000C_0v45

You run the bench with ``make path``, which writes a table of every delay and error to build/path/report.txt. The whole-path limit is binding at each corner and for each launch edge. Every stage's error is reported, and a stage beyond its limit is listed as a miss with its figure without failing the bench. A figure that cannot be measured fails the bench.

Leakage in Liberty
==================

Liberty leakage is the static power of the extracted netlist in each input state, and it leaves out the collector current of the vertical bipolar transistor that every DT device forms with its well and the deep nwell or substrate below it. Neither the kit's MOS models nor the extraction contain that transistor, and Liberty stays that of the extracted netlist because signoff simulates that netlist again. ``make bipolar`` estimates the current for every cell, input vector and corner, and the Library report gives it as a share of leakage in its section Vertical bipolar estimate.
