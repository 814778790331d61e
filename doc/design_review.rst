=============
Design review
=============

The first design review of the reed-slice plan took place before any design work started. Every finding came with a failing case from a short ngspice run on the schematic with the kit's combined models, so the figures below are planning figures and not results of the project's cells. The table gives, for each finding, the change made to the plan and the test or run that covers it. Where that test is not written yet, the entry says so. The findings are those of Design review of the architecture, sections 1 to 8, and the limits they refer to are stated in the specification.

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
     - Specification rows levels_CELL at the five corners. The levels_dt_inv_1 bench is benches/levels.sp, written with the dt_inv_1 issue, and the rows of the other cells are not yet written. The sizing bench benches/dt_inv_1_sizing.sp. The temperature study is not yet written.
   * - 2
     - Pseudo-NMOS output low sized cold, fails hot at fs
     - high
     - At fs the plain pfet load gains current far faster with temperature than the DT nfet pull-downs, so a ratio chosen at room temperature loses its output low when hot. dt_pnor2_1 gave 5.5 % of the supply at fs and 25 °C but 67 % at fs and 125 °C, although it passed every corner that the plan then listed.
     - sf_070C_0v45 and fs_070C_0v45 became signoff corners with Liberty, the output-low limit binds at every corner, and the ratioed cells are sized at fs, 70 °C and 0.45 V.
     - The levels rows of dt_pnor2_1 and dt_pnor3_1, not yet written because the cells are not drawn.
   * - 3
     - Fill cells narrower than the deep nwell minimum
     - high as reported, partly refuted
     - rs_fill_1, rs_fill_2 and rs_fill_4 are too narrow to hold a deep nwell of minimum width (dnwell.2), and widening it past the outline pushes the ring nwell over the p-well island of the neighbour. Because signoff judges a fill between two gate cells and a placed row abuts it, the rule fails only for a fill judged alone.
     - Every cell carries the deep nwell band to its bottom and side edges with the ring beyond them, keeps its p-well holes inside the side edges, and is at least 7 sites wide if it has a deep nwell (see the band plan of the specification). The fills carry the band and ring to both edges and are legal only when merged.
     - The signoff drc and abutment items of the fill cells, not yet written because the fills are not drawn.
   * - 4
     - No buffer or tie cell for OpenROAD
     - high
     - OpenROAD needs a buffer for port buffering, design repair and the clock tree (it stops with "RSZ-0022 no buffers found"), and synthesis needs tie cells for the constant carry into bit 0. The library had neither, so no routed block could be built.
     - dt_buf_1 and tie_1 joined the library and come with the first placed block.
     - The routed check on the block that OpenROAD places and routes on the project's cells, not yet written.
   * - 5
     - Register without reset starts at its metastable point
     - medium
     - A DT-inverter latch closed through an on TG has an operating point of 0.285 V on all three nodes at tt and 0.50 V, and it stays there through a 2 us transient. An integrator that powers up this way carries a wrong state forever.
     - dt_dff_1 and the array get a start state in signoff, the Verilog models start from the same value, and every bench starts with the clock low and the storage nodes set by ``.ic``.
     - Signoff logic with start states on dt_dff_1 and the array, not yet written.
   * - 6
     - Unbuffered TG carry misses the worst-path budget
     - high
     - Eight unbuffered TG carry stages loaded by DT inputs took 4.44 us to rise and 9.04 us to fall at ss, 0.45 V and 25 °C. The budget for the 256 kHz clock then planned was 1.95 us, and the fall was longer than the whole period.
     - The reference clock was lowered to the value in the specification, the worst path is bounded at ss_000C_0v45, and the carry is buffered in each bit. A bench of eight carry stages at the slow corner chooses the carry structure before fa_1 is drawn.
     - Specification row stream_integrator8_worst_path and the carry bench, not yet written.
   * - 7
     - Static energy dominates each cycle at the reference clock
     - medium
     - The static current of dt_inv_1 (0.42/0.55 um) at tt, 0.50 V and 25 °C costs 4.8 fJ over one 3.9 us period of the clock then planned, against 0.8 fJ to switch 2 fF. The plan's energy ratio came from a 112 ns ring period, which hides the static part.
     - Energy is always reported as static and switching parts, the datasheet gives the body current of each input at every corner, and block energy includes it.
     - The comparison report, not yet written.
   * - 8
     - Bands drawn at bare rules under the relaxed margin
     - medium
     - The first band table placed the DT pfet islands, the n+ diffusion inside the p-well islands and the nwell keep-out at the kit's bare rules. The relaxed-rule checker would then have listed every cell.
     - The bands were restated at the relaxed values, and the bit pitch still closes.
     - The band plan of the specification, drawn at relaxed values in dt_inv_1. The relaxed-rule checker is not yet written.

Second review of the plan
=========================

The cases of the second review of the plan are entered below as they are simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 12 8 28 26 22

   * - No.
     - Title
     - Severity
     - Failing case
     - Fix
     - Covered by
   * -
     -
     -
     -
     -
     -
