Library report
==============

This file is written by scripts/report/library_report.tcl (make report) from the relaxed-rule checker, the characteriser's results and the bipolar estimate, and make commit copies it here. Do not edit it by hand.

Relaxed drawing rules
---------------------

The relaxed-rule checker (scripts/relaxed/check_relaxed.tcl, make relaxed) lists, by kind, every shape of a drawn cell below its relaxed width, spacing or enclosure and every single contact or via where a second one fits. The specification forbids any listing, so every count must be zero.

================================ ===== ======= ========= ==============
cell                             width spacing enclosure single_contact
================================ ===== ======= ========= ==============
dt_inv_1                         0     0       0         0
dt_inv_4                         0     0       0         0
dt_pnor2_1                       0     0       0         0
dt_pnor3_1                       0     0       0         0
tg_mux2_1                        0     0       0         0
tg_xor2_1                        0     0       0         0
dt_buf_1                         0     0       0         0
tie_1                            0     0       0         0
dt_dff_1                         0     0       0         0
fa_1                             0     0       0         0
cmos_inv_1                       0     0       0         0
rs_fill_1 (between two dt_inv_1) 0     0       0         0
rs_fill_2 (between two dt_inv_1) 0     0       0         0
rs_fill_4 (between two dt_inv_1) 0     0       0         0
================================ ===== ======= ========= ==============

Input capacitance
-----------------

A driver's delay sees only the part of an input's charge that arrives before its output crosses 50 %.
The rest of a DT input's charge flows into the body junctions after the edge, and a pass-gate data
input's inner node charges through the pass gate later still. The delay-equivalent capacitance is the
load at which dt_inv_1's own delay table gives the delay that dt_inv_1 has when it drives the real
input, at the slew of the grid nearest dt_inv_1's falling output edge with one input of load.

Liberty's rise_capacitance and fall_capacitance are the delay-equivalent figures of each edge. signoff
passes a capacitance only above the least charge over the swing divided by 1.35, so a figure under
that floor is raised to the least charge over every state of the other inputs, divided by 1.35, plus
a margin of 5 %. The charge columns give that least charge over the swing of the lightest, fastest
edges, and the last column names the edges that were raised. Liberty's capacitance is the larger of
its rise and fall figures.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - corner
     - Liberty rise (fF)
     - Liberty fall (fF)
     - equivalent rise (fF)
     - equivalent fall (fF)
     - charge rise (fF)
     - charge fall (fF)
     - at slew (ns)
     - raised
   * - dt_inv_1
     - A
     - tt_025C_0v50
     - 5.81
     - 5.8
     - 5.53
     - 5
     - 7.47
     - 7.46
     - 9.6
     - rise, fall
   * - dt_inv_4
     - A
     - tt_025C_0v50
     - 15.4
     - 15.4
     - 14.6
     - 13.1
     - 19.8
     - 19.8
     - 9.6
     - rise, fall
   * - dt_pnor2_1
     - A
     - tt_025C_0v50
     - 27.1
     - 28.1
     - 20.2
     - 28.1
     - 34.8
     - 34.9
     - 9.6
     - rise
   * - dt_pnor2_1
     - B
     - tt_025C_0v50
     - 26.9
     - 27.9
     - 20.1
     - 27.9
     - 34.6
     - 34.8
     - 9.6
     - rise
   * - dt_pnor3_1
     - A
     - tt_025C_0v50
     - 25.1
     - 26.7
     - 19.2
     - 26.7
     - 32.3
     - 32.4
     - 9.6
     - rise
   * - dt_pnor3_1
     - B
     - tt_025C_0v50
     - 25
     - 26.5
     - 19
     - 26.5
     - 32.2
     - 32.3
     - 9.6
     - rise
   * - dt_pnor3_1
     - C
     - tt_025C_0v50
     - 25.1
     - 26.7
     - 19.2
     - 26.7
     - 32.2
     - 32.4
     - 9.6
     - rise
   * - tg_mux2_1
     - A0
     - tt_025C_0v50
     - 9.45
     - 10
     - 4.44
     - 2.69
     - 12.1
     - 12.9
     - 9.6
     - rise, fall
   * - tg_mux2_1
     - A1
     - tt_025C_0v50
     - 9.42
     - 9.99
     - 4.28
     - 2.71
     - 12.1
     - 12.8
     - 9.6
     - rise, fall
   * - tg_mux2_1
     - S
     - tt_025C_0v50
     - 8.31
     - 7.82
     - 8.31
     - 7.82
     - 9.37
     - 9.36
     - 9.6
     - -
   * - tg_xor2_1
     - A
     - tt_025C_0v50
     - 8.91
     - 8.51
     - 8.91
     - 8.51
     - 10.8
     - 10.8
     - 9.6
     - -
   * - tg_xor2_1
     - B
     - tt_025C_0v50
     - 8.6
     - 8.28
     - 8.6
     - 8.28
     - 9.39
     - 9.38
     - 9.6
     - -
   * - dt_buf_1
     - A
     - tt_025C_0v50
     - 5.82
     - 5.82
     - 5.51
     - 4.96
     - 7.49
     - 7.48
     - 9.6
     - rise, fall
   * - dt_dff_1
     - CLK
     - tt_025C_0v50
     - 5.84
     - 5.82
     - 5.69
     - 5.13
     - 7.5
     - 7.49
     - 9.6
     - rise, fall
   * - dt_dff_1
     - D
     - tt_025C_0v50
     - 12.7
     - 12.9
     - 7.3
     - 4.74
     - 16.3
     - 16.5
     - 9.6
     - rise, fall
   * - fa_1
     - A
     - tt_025C_0v50
     - 19.5
     - 12.4
     - 17.3
     - 12.4
     - 25.1
     - 14.9
     - 9.6
     - rise
   * - fa_1
     - B
     - tt_025C_0v50
     - 7.22
     - 6.42
     - 7.22
     - 6.42
     - 6.69
     - 6.68
     - 9.6
     - -
   * - fa_1
     - CIN
     - tt_025C_0v50
     - 17
     - 13.1
     - 17
     - 13.1
     - 11.4
     - 11.4
     - 9.6
     - -
   * - cmos_inv_1
     - A
     - tt_025C_0v50
     - 8.43
     - 8.58
     - 8.43
     - 8.58
     - 9.71
     - 9.7
     - 9.6
     - -
   * - dt_inv_1
     - A
     - ss_000C_0v45
     - 5.74
     - 5.74
     - 5.4
     - 5.26
     - 7.38
     - 7.37
     - 150
     - rise, fall
   * - dt_inv_4
     - A
     - ss_000C_0v45
     - 14.9
     - 14.9
     - 13.7
     - 13.1
     - 19.2
     - 19.2
     - 150
     - rise, fall
   * - dt_pnor2_1
     - A
     - ss_000C_0v45
     - 26.9
     - 29.1
     - 20.5
     - 29.1
     - 34.6
     - 34.6
     - 150
     - rise
   * - dt_pnor2_1
     - B
     - ss_000C_0v45
     - 26.8
     - 29
     - 20.4
     - 29
     - 34.4
     - 34.4
     - 150
     - rise
   * - dt_pnor3_1
     - A
     - ss_000C_0v45
     - 25
     - 28
     - 19.6
     - 28
     - 32.1
     - 32.1
     - 150
     - rise
   * - dt_pnor3_1
     - B
     - ss_000C_0v45
     - 24.9
     - 27.8
     - 19.5
     - 27.8
     - 32
     - 32
     - 150
     - rise
   * - dt_pnor3_1
     - C
     - ss_000C_0v45
     - 24.9
     - 28
     - 19.6
     - 28
     - 32
     - 32.1
     - 150
     - rise
   * - tg_mux2_1
     - A0
     - ss_000C_0v45
     - 9.8
     - 10.1
     - 4.16
     - 2.87
     - 12.6
     - 13
     - 150
     - rise, fall
   * - tg_mux2_1
     - A1
     - ss_000C_0v45
     - 9.78
     - 10.1
     - 4.05
     - 2.89
     - 12.6
     - 12.9
     - 150
     - rise, fall
   * - tg_mux2_1
     - S
     - ss_000C_0v45
     - 8.2
     - 7.94
     - 8.2
     - 7.94
     - 9.31
     - 9.32
     - 150
     - -
   * - tg_xor2_1
     - A
     - ss_000C_0v45
     - 8.98
     - 8.85
     - 8.98
     - 8.85
     - 10.9
     - 10.9
     - 150
     - -
   * - tg_xor2_1
     - B
     - ss_000C_0v45
     - 8.35
     - 8.26
     - 8.35
     - 8.26
     - 9.37
     - 9.33
     - 150
     - -
   * - dt_buf_1
     - A
     - ss_000C_0v45
     - 5.76
     - 5.76
     - 5.36
     - 5.19
     - 7.41
     - 7.4
     - 150
     - rise, fall
   * - dt_dff_1
     - CLK
     - ss_000C_0v45
     - 5.79
     - 5.78
     - 5.53
     - 5.37
     - 7.44
     - 7.43
     - 150
     - rise, fall
   * - dt_dff_1
     - D
     - ss_000C_0v45
     - 12.8
     - 12.9
     - 7.41
     - 5.1
     - 16.4
     - 16.5
     - 150
     - rise, fall
   * - fa_1
     - A
     - ss_000C_0v45
     - 19.6
     - 12.7
     - 17.1
     - 12.7
     - 25.2
     - 15.5
     - 150
     - rise
   * - fa_1
     - B
     - ss_000C_0v45
     - 7.04
     - 6.7
     - 7.04
     - 6.7
     - 6.69
     - 6.69
     - 150
     - -
   * - fa_1
     - CIN
     - ss_000C_0v45
     - 16.5
     - 13.7
     - 16.5
     - 13.7
     - 11.5
     - 11.5
     - 150
     - -
   * - cmos_inv_1
     - A
     - ss_000C_0v45
     - 7.94
     - 8.24
     - 7.94
     - 8.24
     - 9.23
     - 9.23
     - 150
     - -
   * - dt_inv_1
     - A
     - ff_070C_0v55
     - 5.71
     - 6.01
     - 5.19
     - 3.94
     - 7.34
     - 7.73
     - 2.4
     - rise, fall
   * - dt_inv_4
     - A
     - ff_070C_0v55
     - 16
     - 16.8
     - 15
     - 11
     - 20.5
     - 21.6
     - 2.4
     - rise, fall
   * - dt_pnor2_1
     - A
     - ff_070C_0v55
     - 24.6
     - 28.8
     - 20.9
     - 22.7
     - 31.6
     - 37.1
     - 2.4
     - rise, fall
   * - dt_pnor2_1
     - B
     - ff_070C_0v55
     - 24.5
     - 28.7
     - 20.7
     - 22.6
     - 31.5
     - 36.9
     - 2.4
     - rise, fall
   * - dt_pnor3_1
     - A
     - ff_070C_0v55
     - 22.8
     - 26.8
     - 19.4
     - 21.2
     - 29.3
     - 34.5
     - 2.4
     - rise, fall
   * - dt_pnor3_1
     - B
     - ff_070C_0v55
     - 22.7
     - 26.7
     - 19.2
     - 21.1
     - 29.2
     - 34.3
     - 2.4
     - rise, fall
   * - dt_pnor3_1
     - C
     - ff_070C_0v55
     - 22.8
     - 26.8
     - 19.3
     - 21.2
     - 29.3
     - 34.4
     - 2.4
     - rise, fall
   * - tg_mux2_1
     - A0
     - ff_070C_0v55
     - 8.81
     - 9.69
     - 4.66
     - 3.32
     - 11.3
     - 12.5
     - 2.4
     - rise, fall
   * - tg_mux2_1
     - A1
     - ff_070C_0v55
     - 8.7
     - 9.72
     - 4.53
     - 3.32
     - 11.2
     - 12.5
     - 2.4
     - rise, fall
   * - tg_mux2_1
     - S
     - ff_070C_0v55
     - 7.79
     - 7.31
     - 7.79
     - 6.71
     - 9.09
     - 9.39
     - 2.4
     - fall
   * - tg_xor2_1
     - A
     - ff_070C_0v55
     - 8.27
     - 8.09
     - 8.27
     - 7.04
     - 9.92
     - 10.4
     - 2.4
     - fall
   * - tg_xor2_1
     - B
     - ff_070C_0v55
     - 8.5
     - 7.33
     - 8.5
     - 7.19
     - 9.14
     - 9.43
     - 2.4
     - fall
   * - dt_buf_1
     - A
     - ff_070C_0v55
     - 5.55
     - 5.94
     - 5.36
     - 4.02
     - 7.14
     - 7.63
     - 2.4
     - rise, fall
   * - dt_dff_1
     - CLK
     - ff_070C_0v55
     - 5.54
     - 5.89
     - 5.54
     - 4.14
     - 7.01
     - 7.57
     - 2.4
     - fall
   * - dt_dff_1
     - D
     - ff_070C_0v55
     - 11.4
     - 12
     - 5.57
     - 4.56
     - 14.7
     - 15.5
     - 2.4
     - rise, fall
   * - fa_1
     - A
     - ff_070C_0v55
     - 17.4
     - 10.9
     - 14.9
     - 10.9
     - 22.4
     - 10.5
     - 2.4
     - rise
   * - fa_1
     - B
     - ff_070C_0v55
     - 6.73
     - 5.28
     - 6.73
     - 5.04
     - 6.43
     - 6.79
     - 2.4
     - fall
   * - fa_1
     - CIN
     - ff_070C_0v55
     - 13.6
     - 12.1
     - 13.6
     - 12.1
     - 10.6
     - 11.1
     - 2.4
     - -
   * - cmos_inv_1
     - A
     - ff_070C_0v55
     - 9.77
     - 9.28
     - 9.77
     - 9.28
     - 10.7
     - 10.7
     - 2.4
     - -
   * - dt_inv_1
     - A
     - sf_070C_0v45
     - 5.78
     - 5.61
     - 4.93
     - 5.01
     - 7.43
     - 7.21
     - 2.4
     - rise, fall
   * - dt_inv_4
     - A
     - sf_070C_0v45
     - 15.4
     - 15.4
     - 13.9
     - 13.8
     - 19.9
     - 19.8
     - 2.4
     - rise, fall
   * - dt_pnor2_1
     - A
     - sf_070C_0v45
     - 25.5
     - 25.9
     - 20.4
     - 24.7
     - 32.7
     - 33.2
     - 2.4
     - rise, fall
   * - dt_pnor2_1
     - B
     - sf_070C_0v45
     - 25.3
     - 25.7
     - 20.2
     - 24.5
     - 32.6
     - 33.1
     - 2.4
     - rise, fall
   * - dt_pnor3_1
     - A
     - sf_070C_0v45
     - 23.6
     - 24
     - 19
     - 23.2
     - 30.4
     - 30.9
     - 2.4
     - rise, fall
   * - dt_pnor3_1
     - B
     - sf_070C_0v45
     - 23.5
     - 23.9
     - 18.8
     - 23.1
     - 30.2
     - 30.7
     - 2.4
     - rise, fall
   * - dt_pnor3_1
     - C
     - sf_070C_0v45
     - 23.6
     - 24
     - 18.9
     - 23.2
     - 30.3
     - 30.8
     - 2.4
     - rise, fall
   * - tg_mux2_1
     - A0
     - sf_070C_0v45
     - 7.59
     - 9.34
     - 6.41
     - 2.5
     - 9.76
     - 12
     - 2.4
     - rise, fall
   * - tg_mux2_1
     - A1
     - sf_070C_0v45
     - 7.52
     - 9.41
     - 6.26
     - 2.56
     - 9.66
     - 12.1
     - 2.4
     - rise, fall
   * - tg_mux2_1
     - S
     - sf_070C_0v45
     - 7.86
     - 8.36
     - 7.86
     - 8.36
     - 9.35
     - 8.91
     - 2.4
     - -
   * - tg_xor2_1
     - A
     - sf_070C_0v45
     - 8.48
     - 9.05
     - 8.48
     - 9.05
     - 10.6
     - 10
     - 2.4
     - -
   * - tg_xor2_1
     - B
     - sf_070C_0v45
     - 8.12
     - 8.91
     - 8.12
     - 8.91
     - 9.37
     - 8.94
     - 2.4
     - -
   * - dt_buf_1
     - A
     - sf_070C_0v45
     - 5.73
     - 5.46
     - 5.11
     - 4.97
     - 7.37
     - 7.02
     - 2.4
     - rise, fall
   * - dt_dff_1
     - CLK
     - sf_070C_0v45
     - 5.74
     - 5.33
     - 5.28
     - 4.76
     - 7.38
     - 6.86
     - 2.4
     - rise, fall
   * - dt_dff_1
     - D
     - sf_070C_0v45
     - 10.5
     - 11.7
     - 8.49
     - 2.39
     - 13.4
     - 15
     - 2.4
     - rise, fall
   * - fa_1
     - A
     - sf_070C_0v45
     - 18.2
     - 13.1
     - 18.2
     - 13.1
     - 21.3
     - 7.25
     - 2.4
     - -
   * - fa_1
     - B
     - sf_070C_0v45
     - 6.49
     - 6.29
     - 6.49
     - 6.29
     - 6.66
     - 6.4
     - 2.4
     - -
   * - fa_1
     - CIN
     - sf_070C_0v45
     - 18.9
     - 8.79
     - 18.9
     - 8.79
     - 11.3
     - 10.6
     - 2.4
     - -
   * - cmos_inv_1
     - A
     - sf_070C_0v45
     - 8.53
     - 9.65
     - 8.53
     - 9.65
     - 9.89
     - 9.88
     - 2.4
     - -
   * - dt_inv_1
     - A
     - fs_070C_0v45
     - 5.56
     - 6.07
     - 5.33
     - 4.01
     - 7.15
     - 7.8
     - 38
     - rise, fall
   * - dt_inv_4
     - A
     - fs_070C_0v45
     - 16
     - 16.4
     - 14.5
     - 13.1
     - 20.5
     - 21.1
     - 38
     - rise, fall
   * - dt_pnor2_1
     - A
     - fs_070C_0v45
     - 27.2
     - 35.2
     - 23.6
     - 35.2
     - 35
     - 36.5
     - 38
     - rise
   * - dt_pnor2_1
     - B
     - fs_070C_0v45
     - 27.1
     - 35
     - 23.5
     - 35
     - 34.8
     - 36.3
     - 38
     - rise
   * - dt_pnor3_1
     - A
     - fs_070C_0v45
     - 25.3
     - 34
     - 22
     - 34
     - 32.5
     - 34.2
     - 38
     - rise
   * - dt_pnor3_1
     - B
     - fs_070C_0v45
     - 25.2
     - 33.8
     - 21.8
     - 33.8
     - 32.4
     - 34.1
     - 38
     - rise
   * - dt_pnor3_1
     - C
     - fs_070C_0v45
     - 25.3
     - 33.9
     - 22
     - 33.9
     - 32.5
     - 34.2
     - 38
     - rise
   * - tg_mux2_1
     - A0
     - fs_070C_0v45
     - 9.3
     - 8.97
     - 3.33
     - 7.88
     - 12
     - 11.5
     - 38
     - rise, fall
   * - tg_mux2_1
     - A1
     - fs_070C_0v45
     - 9.05
     - 8.94
     - 3.24
     - 7.67
     - 11.6
     - 11.5
     - 38
     - rise, fall
   * - tg_mux2_1
     - S
     - fs_070C_0v45
     - 7.63
     - 7.41
     - 7.63
     - 7
     - 8.1
     - 9.53
     - 38
     - fall
   * - tg_xor2_1
     - A
     - fs_070C_0v45
     - 8.32
     - 8.52
     - 8.32
     - 7.7
     - 8.51
     - 10.9
     - 38
     - fall
   * - tg_xor2_1
     - B
     - fs_070C_0v45
     - 8.48
     - 7.46
     - 8.48
     - 7.45
     - 8.2
     - 9.59
     - 38
     - fall
   * - dt_buf_1
     - A
     - fs_070C_0v45
     - 5.39
     - 6.05
     - 5.39
     - 4.25
     - 6.68
     - 7.78
     - 38
     - fall
   * - dt_dff_1
     - CLK
     - fs_070C_0v45
     - 5.53
     - 6.03
     - 5.53
     - 4.34
     - 6.19
     - 7.76
     - 38
     - fall
   * - dt_dff_1
     - D
     - fs_070C_0v45
     - 11.3
     - 11.8
     - 3.6
     - 8.71
     - 14.6
     - 15.2
     - 38
     - rise, fall
   * - fa_1
     - A
     - fs_070C_0v45
     - 14.7
     - 12.2
     - 12.2
     - 12.2
     - 18.9
     - 11.1
     - 38
     - rise
   * - fa_1
     - B
     - fs_070C_0v45
     - 6.68
     - 5.59
     - 6.68
     - 5.41
     - 6.01
     - 7.18
     - 38
     - fall
   * - fa_1
     - CIN
     - fs_070C_0v45
     - 8.58
     - 21.5
     - 8.58
     - 21.5
     - 9.8
     - 11.6
     - 38
     - -
   * - cmos_inv_1
     - A
     - fs_070C_0v45
     - 9.53
     - 9.21
     - 9.53
     - 9.21
     - 10.2
     - 10.2
     - 38
     - -

Internal energy
---------------

Internal energy is what the supply gives over an edge beyond its standing current, where the standing
current is the supply's DC current at the level that the moving input has reached, so that the
leakage of the levels between the rails is not counted as switching energy. The rising output's
energy leaves out the load's whole CV², so the rise plus the fall is a cycle's internal energy.
A single edge can still be negative. A rising input pushes charge back into VPWR through the
gate-to-drain and body coupling of the DT devices, and it returns only on the falling input, so the
sign is judged on the rise-plus-fall sum, as signoff does. The table counts, over every arc and grid
point, the edges below zero and the sums below zero, with the least sum.

A flop's rise and fall are those of Q, both on CLK's rising edge, and the charge returns on CLK's
falling edge, so its sum also holds the clock pin's fall energy at the same slew, twice, for the two
periods in which Q rises and falls.

At the hot corners the sum falls below zero at slow edges into heavy loads. There the output lags
the input, so the DC current of the middle levels, which flows through both devices only while the
output is between the rails, is taken out for longer than it flows. This is a known miss of the
definition (tests/energy.test lists it), and signoff's energy check, which is made at fast edges,
is not affected.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - points
     - rise below 0
     - fall below 0
     - sum below 0
     - least sum (fJ)
   * - dt_inv_1
     - tt_025C_0v50
     - 42
     - 0
     - 42
     - 0
     - 0.0797
   * - dt_inv_4
     - tt_025C_0v50
     - 42
     - 0
     - 42
     - 1
     - -0.112
   * - dt_pnor2_1
     - tt_025C_0v50
     - 84
     - 0
     - 56
     - 8
     - -6.9
   * - dt_pnor3_1
     - tt_025C_0v50
     - 126
     - 3
     - 126
     - 15
     - -9.09
   * - tg_mux2_1
     - tt_025C_0v50
     - 126
     - 59
     - 0
     - 0
     - 1.15
   * - tg_xor2_1
     - tt_025C_0v50
     - 84
     - 0
     - 0
     - 0
     - 4.77
   * - dt_buf_1
     - tt_025C_0v50
     - 42
     - 2
     - 0
     - 0
     - 1.38
   * - dt_dff_1
     - tt_025C_0v50
     - 42
     - 0
     - 0
     - 0
     - 18.3
   * - fa_1
     - tt_025C_0v50
     - 252
     - 42
     - 0
     - 0
     - 3.05
   * - cmos_inv_1
     - tt_025C_0v50
     - 42
     - 0
     - 42
     - 0
     - 0.99
   * - dt_inv_1
     - ss_000C_0v45
     - 42
     - 0
     - 42
     - 0
     - 0.526
   * - dt_inv_4
     - ss_000C_0v45
     - 42
     - 0
     - 42
     - 0
     - 1.22
   * - dt_pnor2_1
     - ss_000C_0v45
     - 84
     - 0
     - 32
     - 0
     - 3.14
   * - dt_pnor3_1
     - ss_000C_0v45
     - 126
     - 0
     - 126
     - 0
     - 2.1
   * - tg_mux2_1
     - ss_000C_0v45
     - 126
     - 42
     - 0
     - 0
     - 2.32
   * - tg_xor2_1
     - ss_000C_0v45
     - 84
     - 0
     - 0
     - 0
     - 5.77
   * - dt_buf_1
     - ss_000C_0v45
     - 42
     - 0
     - 0
     - 0
     - 2.46
   * - dt_dff_1
     - ss_000C_0v45
     - 42
     - 0
     - 0
     - 0
     - 19
   * - fa_1
     - ss_000C_0v45
     - 252
     - 42
     - 0
     - 0
     - 4.32
   * - cmos_inv_1
     - ss_000C_0v45
     - 42
     - 0
     - 42
     - 0
     - 1.33
   * - dt_inv_1
     - ff_070C_0v55
     - 42
     - 6
     - 42
     - 19
     - -8.05
   * - dt_inv_4
     - ff_070C_0v55
     - 42
     - 2
     - 42
     - 16
     - -15.7
   * - dt_pnor2_1
     - ff_070C_0v55
     - 84
     - 12
     - 84
     - 36
     - -32.1
   * - dt_pnor3_1
     - ff_070C_0v55
     - 126
     - 18
     - 126
     - 51
     - -31.4
   * - tg_mux2_1
     - ff_070C_0v55
     - 126
     - 84
     - 20
     - 47
     - -3.88
   * - tg_xor2_1
     - ff_070C_0v55
     - 84
     - 13
     - 0
     - 2
     - -0.564
   * - dt_buf_1
     - ff_070C_0v55
     - 42
     - 28
     - 0
     - 8
     - -1.37
   * - dt_dff_1
     - ff_070C_0v55
     - 42
     - 18
     - 18
     - 12
     - -2.97
   * - fa_1
     - ff_070C_0v55
     - 252
     - 79
     - 37
     - 28
     - -11.9
   * - cmos_inv_1
     - ff_070C_0v55
     - 42
     - 3
     - 42
     - 11
     - -9.7
   * - dt_inv_1
     - sf_070C_0v45
     - 42
     - 8
     - 42
     - 17
     - -1.91
   * - dt_inv_4
     - sf_070C_0v45
     - 42
     - 0
     - 42
     - 7
     - -2.68
   * - dt_pnor2_1
     - sf_070C_0v45
     - 84
     - 2
     - 48
     - 8
     - -5.88
   * - dt_pnor3_1
     - sf_070C_0v45
     - 126
     - 3
     - 126
     - 12
     - -6.61
   * - tg_mux2_1
     - sf_070C_0v45
     - 126
     - 89
     - 6
     - 36
     - -1.54
   * - tg_xor2_1
     - sf_070C_0v45
     - 84
     - 7
     - 0
     - 1
     - -0.123
   * - dt_buf_1
     - sf_070C_0v45
     - 42
     - 23
     - 0
     - 3
     - -0.749
   * - dt_dff_1
     - sf_070C_0v45
     - 42
     - 9
     - 6
     - 0
     - 4.2
   * - fa_1
     - sf_070C_0v45
     - 252
     - 54
     - 18
     - 5
     - -1.19
   * - cmos_inv_1
     - sf_070C_0v45
     - 42
     - 0
     - 42
     - 2
     - -0.437
   * - dt_inv_1
     - fs_070C_0v45
     - 42
     - 0
     - 42
     - 8
     - -1.35
   * - dt_inv_4
     - fs_070C_0v45
     - 42
     - 0
     - 42
     - 7
     - -2.85
   * - dt_pnor2_1
     - fs_070C_0v45
     - 84
     - 6
     - 84
     - 28
     - -17.2
   * - dt_pnor3_1
     - fs_070C_0v45
     - 126
     - 3
     - 126
     - 33
     - -15.2
   * - tg_mux2_1
     - fs_070C_0v45
     - 126
     - 79
     - 36
     - 39
     - -2.36
   * - tg_xor2_1
     - fs_070C_0v45
     - 84
     - 0
     - 8
     - 0
     - 0.507
   * - dt_buf_1
     - fs_070C_0v45
     - 42
     - 21
     - 9
     - 12
     - -2.16
   * - dt_dff_1
     - fs_070C_0v45
     - 42
     - 0
     - 13
     - 0
     - 8.24
   * - fa_1
     - fs_070C_0v45
     - 252
     - 50
     - 19
     - 7
     - -2.17
   * - cmos_inv_1
     - fs_070C_0v45
     - 42
     - 0
     - 42
     - 4
     - -1.78

Standing current and energy per cycle
-------------------------------------

The standing current of a state is its Liberty leakage over the supply, so it includes the power that
each input's driver gives to the DT bodies. A pseudo-NMOS cell draws a large standing current through
its load whenever its output is low. A flop's state also gives its stored value, as the level of Q.

The energy per cycle is that of one period of the 64 kHz reference clock (15.62 us) in which the cell's
first input rises and falls once while its other inputs are low, with the output driving four
dt_inv_1 inputs (four times dt_inv_1's charge over the swing at the corner, the mean of its two
edges, which is what the load draws from the supply) and the input edges at the
grid's slew of 9.6 ns. The static part is the mean leakage of the two states that the input visits,
times the period. The switching part is the arc's rise plus fall internal energy at that point plus
the load's C V².

A flop's cycle is one period in which CLK rises and falls once and Q takes one transition, as in a
flop that divides its clock by two, whose D is opposite to Q for nearly the whole period. Its static
part is the mean leakage of the four states with CLK at either level and D opposite to Q, times the
period. Its switching part is CLK's internal rise plus fall energy with D held (the clock pin's
power at the same slew), plus one transition of Q into the same load: the mean of the rising and
falling clock-to-Q arcs' internal energy less the clock's own rise, plus half the load's C V², since
Q charges the load on every other cycle. The energy of the master taking the new D is in no table
of the characteriser's result, so it is left out.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - state
     - standing current (nA)
   * - dt_inv_1
     - tt_025C_0v50
     - !A
     - 2.2
   * - dt_inv_1
     - tt_025C_0v50
     - A
     - 4.88
   * - dt_inv_4
     - tt_025C_0v50
     - !A
     - 3.54
   * - dt_inv_4
     - tt_025C_0v50
     - A
     - 10.5
   * - dt_pnor2_1
     - tt_025C_0v50
     - !A & !B
     - 0.0248
   * - dt_pnor2_1
     - tt_025C_0v50
     - !A & B
     - 115
   * - dt_pnor2_1
     - tt_025C_0v50
     - A & !B
     - 115
   * - dt_pnor2_1
     - tt_025C_0v50
     - A & B
     - 151
   * - dt_pnor3_1
     - tt_025C_0v50
     - !A & !B & !C
     - 2.13
   * - dt_pnor3_1
     - tt_025C_0v50
     - !A & !B & C
     - 165
   * - dt_pnor3_1
     - tt_025C_0v50
     - !A & B & !C
     - 165
   * - dt_pnor3_1
     - tt_025C_0v50
     - !A & B & C
     - 200
   * - dt_pnor3_1
     - tt_025C_0v50
     - A & !B & !C
     - 165
   * - dt_pnor3_1
     - tt_025C_0v50
     - A & !B & C
     - 200
   * - dt_pnor3_1
     - tt_025C_0v50
     - A & B & !C
     - 200
   * - dt_pnor3_1
     - tt_025C_0v50
     - A & B & C
     - 234
   * - tg_mux2_1
     - tt_025C_0v50
     - !A0 & !A1 & !S
     - 8.04
   * - tg_mux2_1
     - tt_025C_0v50
     - !A0 & !A1 & S
     - 10
   * - tg_mux2_1
     - tt_025C_0v50
     - !A0 & A1 & !S
     - 8.04
   * - tg_mux2_1
     - tt_025C_0v50
     - !A0 & A1 & S
     - 9.21
   * - tg_mux2_1
     - tt_025C_0v50
     - A0 & !A1 & !S
     - 7.21
   * - tg_mux2_1
     - tt_025C_0v50
     - A0 & !A1 & S
     - 10
   * - tg_mux2_1
     - tt_025C_0v50
     - A0 & A1 & !S
     - 7.21
   * - tg_mux2_1
     - tt_025C_0v50
     - A0 & A1 & S
     - 9.21
   * - tg_xor2_1
     - tt_025C_0v50
     - !A & !B
     - 7.5
   * - tg_xor2_1
     - tt_025C_0v50
     - !A & B
     - 7.58
   * - tg_xor2_1
     - tt_025C_0v50
     - A & !B
     - 7.54
   * - tg_xor2_1
     - tt_025C_0v50
     - A & B
     - 11.7
   * - dt_buf_1
     - tt_025C_0v50
     - !A
     - 6.9
   * - dt_buf_1
     - tt_025C_0v50
     - A
     - 7.05
   * - tie_1
     - tt_025C_0v50
     - all
     - 7.08
   * - dt_dff_1
     - tt_025C_0v50
     - !CLK & !D & !Q
     - 30.4
   * - dt_dff_1
     - tt_025C_0v50
     - !CLK & !D & Q
     - 32
   * - dt_dff_1
     - tt_025C_0v50
     - !CLK & D & !Q
     - 27.6
   * - dt_dff_1
     - tt_025C_0v50
     - !CLK & D & Q
     - 29.5
   * - dt_dff_1
     - tt_025C_0v50
     - CLK & !D & !Q
     - 30.2
   * - dt_dff_1
     - tt_025C_0v50
     - CLK & !D & Q
     - 29.5
   * - dt_dff_1
     - tt_025C_0v50
     - CLK & D & !Q
     - 30.2
   * - dt_dff_1
     - tt_025C_0v50
     - CLK & D & Q
     - 29.5
   * - fa_1
     - tt_025C_0v50
     - !A & !B & !CIN
     - 30.3
   * - fa_1
     - tt_025C_0v50
     - !A & !B & CIN
     - 32.4
   * - fa_1
     - tt_025C_0v50
     - !A & B & !CIN
     - 35.1
   * - fa_1
     - tt_025C_0v50
     - !A & B & CIN
     - 34.1
   * - fa_1
     - tt_025C_0v50
     - A & !B & !CIN
     - 34.6
   * - fa_1
     - tt_025C_0v50
     - A & !B & CIN
     - 33.6
   * - fa_1
     - tt_025C_0v50
     - A & B & !CIN
     - 31.3
   * - fa_1
     - tt_025C_0v50
     - A & B & CIN
     - 33.7
   * - cmos_inv_1
     - tt_025C_0v50
     - !A
     - 0.00134
   * - cmos_inv_1
     - tt_025C_0v50
     - A
     - 0.00868
   * - dt_inv_1
     - ss_000C_0v45
     - !A
     - 0.0557
   * - dt_inv_1
     - ss_000C_0v45
     - A
     - 0.124
   * - dt_inv_4
     - ss_000C_0v45
     - !A
     - 0.0925
   * - dt_inv_4
     - ss_000C_0v45
     - A
     - 0.269
   * - dt_pnor2_1
     - ss_000C_0v45
     - !A & !B
     - 0.0138
   * - dt_pnor2_1
     - ss_000C_0v45
     - !A & B
     - 5.53
   * - dt_pnor2_1
     - ss_000C_0v45
     - A & !B
     - 5.53
   * - dt_pnor2_1
     - ss_000C_0v45
     - A & B
     - 6.47
   * - dt_pnor3_1
     - ss_000C_0v45
     - !A & !B & !C
     - 0.0727
   * - dt_pnor3_1
     - ss_000C_0v45
     - !A & !B & C
     - 10.7
   * - dt_pnor3_1
     - ss_000C_0v45
     - !A & B & !C
     - 10.7
   * - dt_pnor3_1
     - ss_000C_0v45
     - !A & B & C
     - 11.6
   * - dt_pnor3_1
     - ss_000C_0v45
     - A & !B & !C
     - 10.7
   * - dt_pnor3_1
     - ss_000C_0v45
     - A & !B & C
     - 11.6
   * - dt_pnor3_1
     - ss_000C_0v45
     - A & B & !C
     - 11.6
   * - dt_pnor3_1
     - ss_000C_0v45
     - A & B & C
     - 12.5
   * - tg_mux2_1
     - ss_000C_0v45
     - !A0 & !A1 & !S
     - 0.214
   * - tg_mux2_1
     - ss_000C_0v45
     - !A0 & !A1 & S
     - 0.265
   * - tg_mux2_1
     - ss_000C_0v45
     - !A0 & A1 & !S
     - 0.213
   * - tg_mux2_1
     - ss_000C_0v45
     - !A0 & A1 & S
     - 0.242
   * - tg_mux2_1
     - ss_000C_0v45
     - A0 & !A1 & !S
     - 0.191
   * - tg_mux2_1
     - ss_000C_0v45
     - A0 & !A1 & S
     - 0.264
   * - tg_mux2_1
     - ss_000C_0v45
     - A0 & A1 & !S
     - 0.19
   * - tg_mux2_1
     - ss_000C_0v45
     - A0 & A1 & S
     - 0.241
   * - tg_xor2_1
     - ss_000C_0v45
     - !A & !B
     - 0.204
   * - tg_xor2_1
     - ss_000C_0v45
     - !A & B
     - 0.197
   * - tg_xor2_1
     - ss_000C_0v45
     - A & !B
     - 0.196
   * - tg_xor2_1
     - ss_000C_0v45
     - A & B
     - 0.308
   * - dt_buf_1
     - ss_000C_0v45
     - !A
     - 0.178
   * - dt_buf_1
     - ss_000C_0v45
     - A
     - 0.179
   * - tie_1
     - ss_000C_0v45
     - all
     - 0.179
   * - dt_dff_1
     - ss_000C_0v45
     - !CLK & !D & !Q
     - 0.805
   * - dt_dff_1
     - ss_000C_0v45
     - !CLK & !D & Q
     - 0.848
   * - dt_dff_1
     - ss_000C_0v45
     - !CLK & D & !Q
     - 0.726
   * - dt_dff_1
     - ss_000C_0v45
     - !CLK & D & Q
     - 0.773
   * - dt_dff_1
     - ss_000C_0v45
     - CLK & !D & !Q
     - 0.801
   * - dt_dff_1
     - ss_000C_0v45
     - CLK & !D & Q
     - 0.774
   * - dt_dff_1
     - ss_000C_0v45
     - CLK & D & !Q
     - 0.801
   * - dt_dff_1
     - ss_000C_0v45
     - CLK & D & Q
     - 0.774
   * - fa_1
     - ss_000C_0v45
     - !A & !B & !CIN
     - 0.8
   * - fa_1
     - ss_000C_0v45
     - !A & !B & CIN
     - 0.853
   * - fa_1
     - ss_000C_0v45
     - !A & B & !CIN
     - 0.914
   * - fa_1
     - ss_000C_0v45
     - !A & B & CIN
     - 0.875
   * - fa_1
     - ss_000C_0v45
     - A & !B & !CIN
     - 0.908
   * - fa_1
     - ss_000C_0v45
     - A & !B & CIN
     - 0.869
   * - fa_1
     - ss_000C_0v45
     - A & B & !CIN
     - 0.815
   * - fa_1
     - ss_000C_0v45
     - A & B & CIN
     - 0.87
   * - cmos_inv_1
     - ss_000C_0v45
     - !A
     - 0.00048
   * - cmos_inv_1
     - ss_000C_0v45
     - A
     - 0.00276
   * - dt_inv_1
     - ff_070C_0v55
     - !A
     - 173
   * - dt_inv_1
     - ff_070C_0v55
     - A
     - 343
   * - dt_inv_4
     - ff_070C_0v55
     - !A
     - 285
   * - dt_inv_4
     - ff_070C_0v55
     - A
     - 756
   * - dt_pnor2_1
     - ff_070C_0v55
     - !A & !B
     - 0.576
   * - dt_pnor2_1
     - ff_070C_0v55
     - !A & B
     - 4.47e+03
   * - dt_pnor2_1
     - ff_070C_0v55
     - A & !B
     - 4.47e+03
   * - dt_pnor2_1
     - ff_070C_0v55
     - A & B
     - 7.1e+03
   * - dt_pnor3_1
     - ff_070C_0v55
     - !A & !B & !C
     - 169
   * - dt_pnor3_1
     - ff_070C_0v55
     - !A & !B & C
     - 4.52e+03
   * - dt_pnor3_1
     - ff_070C_0v55
     - !A & B & !C
     - 4.52e+03
   * - dt_pnor3_1
     - ff_070C_0v55
     - !A & B & C
     - 7e+03
   * - dt_pnor3_1
     - ff_070C_0v55
     - A & !B & !C
     - 4.52e+03
   * - dt_pnor3_1
     - ff_070C_0v55
     - A & !B & C
     - 7e+03
   * - dt_pnor3_1
     - ff_070C_0v55
     - A & B & !C
     - 7e+03
   * - dt_pnor3_1
     - ff_070C_0v55
     - A & B & C
     - 9.48e+03
   * - tg_mux2_1
     - ff_070C_0v55
     - !A0 & !A1 & !S
     - 485
   * - tg_mux2_1
     - ff_070C_0v55
     - !A0 & !A1 & S
     - 612
   * - tg_mux2_1
     - ff_070C_0v55
     - !A0 & A1 & !S
     - 485
   * - tg_mux2_1
     - ff_070C_0v55
     - !A0 & A1 & S
     - 591
   * - tg_mux2_1
     - ff_070C_0v55
     - A0 & !A1 & !S
     - 466
   * - tg_mux2_1
     - ff_070C_0v55
     - A0 & !A1 & S
     - 612
   * - tg_mux2_1
     - ff_070C_0v55
     - A0 & A1 & !S
     - 465
   * - tg_mux2_1
     - ff_070C_0v55
     - A0 & A1 & S
     - 591
   * - tg_xor2_1
     - ff_070C_0v55
     - !A & !B
     - 437
   * - tg_xor2_1
     - ff_070C_0v55
     - !A & B
     - 549
   * - tg_xor2_1
     - ff_070C_0v55
     - A & !B
     - 519
   * - tg_xor2_1
     - ff_070C_0v55
     - A & B
     - 748
   * - dt_buf_1
     - ff_070C_0v55
     - !A
     - 423
   * - dt_buf_1
     - ff_070C_0v55
     - A
     - 484
   * - tie_1
     - ff_070C_0v55
     - all
     - 515
   * - dt_dff_1
     - ff_070C_0v55
     - !CLK & !D & !Q
     - 1.56e+03
   * - dt_dff_1
     - ff_070C_0v55
     - !CLK & !D & Q
     - 1.6e+03
   * - dt_dff_1
     - ff_070C_0v55
     - !CLK & D & !Q
     - 1.47e+03
   * - dt_dff_1
     - ff_070C_0v55
     - !CLK & D & Q
     - 1.56e+03
   * - dt_dff_1
     - ff_070C_0v55
     - CLK & !D & !Q
     - 1.51e+03
   * - dt_dff_1
     - ff_070C_0v55
     - CLK & !D & Q
     - 1.53e+03
   * - dt_dff_1
     - ff_070C_0v55
     - CLK & D & !Q
     - 1.51e+03
   * - dt_dff_1
     - ff_070C_0v55
     - CLK & D & Q
     - 1.53e+03
   * - fa_1
     - ff_070C_0v55
     - !A & !B & !CIN
     - 1.6e+03
   * - fa_1
     - ff_070C_0v55
     - !A & !B & CIN
     - 1.71e+03
   * - fa_1
     - ff_070C_0v55
     - !A & B & !CIN
     - 2.05e+03
   * - fa_1
     - ff_070C_0v55
     - !A & B & CIN
     - 2.16e+03
   * - fa_1
     - ff_070C_0v55
     - A & !B & !CIN
     - 1.84e+03
   * - fa_1
     - ff_070C_0v55
     - A & !B & CIN
     - 1.96e+03
   * - fa_1
     - ff_070C_0v55
     - A & B & !CIN
     - 1.83e+03
   * - fa_1
     - ff_070C_0v55
     - A & B & CIN
     - 2e+03
   * - cmos_inv_1
     - ff_070C_0v55
     - !A
     - 0.0467
   * - cmos_inv_1
     - ff_070C_0v55
     - A
     - 1.11
   * - dt_inv_1
     - sf_070C_0v45
     - !A
     - 14.5
   * - dt_inv_1
     - sf_070C_0v45
     - A
     - 25.8
   * - dt_inv_4
     - sf_070C_0v45
     - !A
     - 23.9
   * - dt_inv_4
     - sf_070C_0v45
     - A
     - 55.7
   * - dt_pnor2_1
     - sf_070C_0v45
     - !A & !B
     - 0.696
   * - dt_pnor2_1
     - sf_070C_0v45
     - !A & B
     - 257
   * - dt_pnor2_1
     - sf_070C_0v45
     - A & !B
     - 257
   * - dt_pnor2_1
     - sf_070C_0v45
     - A & B
     - 452
   * - dt_pnor3_1
     - sf_070C_0v45
     - !A & !B & !C
     - 15
   * - dt_pnor3_1
     - sf_070C_0v45
     - !A & !B & C
     - 264
   * - dt_pnor3_1
     - sf_070C_0v45
     - !A & B & !C
     - 264
   * - dt_pnor3_1
     - sf_070C_0v45
     - !A & B & C
     - 447
   * - dt_pnor3_1
     - sf_070C_0v45
     - A & !B & !C
     - 264
   * - dt_pnor3_1
     - sf_070C_0v45
     - A & !B & C
     - 447
   * - dt_pnor3_1
     - sf_070C_0v45
     - A & B & !C
     - 447
   * - dt_pnor3_1
     - sf_070C_0v45
     - A & B & C
     - 630
   * - tg_mux2_1
     - sf_070C_0v45
     - !A0 & !A1 & !S
     - 39.1
   * - tg_mux2_1
     - sf_070C_0v45
     - !A0 & !A1 & S
     - 47.5
   * - tg_mux2_1
     - sf_070C_0v45
     - !A0 & A1 & !S
     - 39.1
   * - tg_mux2_1
     - sf_070C_0v45
     - !A0 & A1 & S
     - 45.5
   * - tg_mux2_1
     - sf_070C_0v45
     - A0 & !A1 & !S
     - 37.1
   * - tg_mux2_1
     - sf_070C_0v45
     - A0 & !A1 & S
     - 47.6
   * - tg_mux2_1
     - sf_070C_0v45
     - A0 & A1 & !S
     - 37.1
   * - tg_mux2_1
     - sf_070C_0v45
     - A0 & A1 & S
     - 45.5
   * - tg_xor2_1
     - sf_070C_0v45
     - !A & !B
     - 33.1
   * - tg_xor2_1
     - sf_070C_0v45
     - !A & B
     - 44.8
   * - tg_xor2_1
     - sf_070C_0v45
     - A & !B
     - 44.2
   * - tg_xor2_1
     - sf_070C_0v45
     - A & B
     - 53.2
   * - dt_buf_1
     - sf_070C_0v45
     - !A
     - 33.5
   * - dt_buf_1
     - sf_070C_0v45
     - A
     - 39.6
   * - tie_1
     - sf_070C_0v45
     - all
     - 40.3
   * - dt_dff_1
     - sf_070C_0v45
     - !CLK & !D & !Q
     - 126
   * - dt_dff_1
     - sf_070C_0v45
     - !CLK & !D & Q
     - 132
   * - dt_dff_1
     - sf_070C_0v45
     - !CLK & D & !Q
     - 122
   * - dt_dff_1
     - sf_070C_0v45
     - !CLK & D & Q
     - 133
   * - dt_dff_1
     - sf_070C_0v45
     - CLK & !D & !Q
     - 128
   * - dt_dff_1
     - sf_070C_0v45
     - CLK & !D & Q
     - 133
   * - dt_dff_1
     - sf_070C_0v45
     - CLK & D & !Q
     - 129
   * - dt_dff_1
     - sf_070C_0v45
     - CLK & D & Q
     - 133
   * - fa_1
     - sf_070C_0v45
     - !A & !B & !CIN
     - 129
   * - fa_1
     - sf_070C_0v45
     - !A & !B & CIN
     - 141
   * - fa_1
     - sf_070C_0v45
     - !A & B & !CIN
     - 164
   * - fa_1
     - sf_070C_0v45
     - !A & B & CIN
     - 177
   * - fa_1
     - sf_070C_0v45
     - A & !B & !CIN
     - 153
   * - fa_1
     - sf_070C_0v45
     - A & !B & CIN
     - 166
   * - fa_1
     - sf_070C_0v45
     - A & B & !CIN
     - 152
   * - fa_1
     - sf_070C_0v45
     - A & B & CIN
     - 170
   * - cmos_inv_1
     - sf_070C_0v45
     - !A
     - 0.046
   * - cmos_inv_1
     - sf_070C_0v45
     - A
     - 0.0244
   * - dt_inv_1
     - fs_070C_0v45
     - !A
     - 14.8
   * - dt_inv_1
     - fs_070C_0v45
     - A
     - 24.2
   * - dt_inv_4
     - fs_070C_0v45
     - !A
     - 23.9
   * - dt_inv_4
     - fs_070C_0v45
     - A
     - 55.6
   * - dt_pnor2_1
     - fs_070C_0v45
     - !A & !B
     - 0.0421
   * - dt_pnor2_1
     - fs_070C_0v45
     - !A & B
     - 1.03e+03
   * - dt_pnor2_1
     - fs_070C_0v45
     - A & !B
     - 1.03e+03
   * - dt_pnor2_1
     - fs_070C_0v45
     - A & B
     - 1.23e+03
   * - dt_pnor3_1
     - fs_070C_0v45
     - !A & !B & !C
     - 14.2
   * - dt_pnor3_1
     - fs_070C_0v45
     - !A & !B & C
     - 810
   * - dt_pnor3_1
     - fs_070C_0v45
     - !A & B & !C
     - 810
   * - dt_pnor3_1
     - fs_070C_0v45
     - !A & B & C
     - 991
   * - dt_pnor3_1
     - fs_070C_0v45
     - A & !B & !C
     - 810
   * - dt_pnor3_1
     - fs_070C_0v45
     - A & !B & C
     - 991
   * - dt_pnor3_1
     - fs_070C_0v45
     - A & B & !C
     - 991
   * - dt_pnor3_1
     - fs_070C_0v45
     - A & B & C
     - 1.17e+03
   * - tg_mux2_1
     - fs_070C_0v45
     - !A0 & !A1 & !S
     - 42.1
   * - tg_mux2_1
     - fs_070C_0v45
     - !A0 & !A1 & S
     - 48.5
   * - tg_mux2_1
     - fs_070C_0v45
     - !A0 & A1 & !S
     - 42.7
   * - tg_mux2_1
     - fs_070C_0v45
     - !A0 & A1 & S
     - 42.7
   * - tg_mux2_1
     - fs_070C_0v45
     - A0 & !A1 & !S
     - 36.5
   * - tg_mux2_1
     - fs_070C_0v45
     - A0 & !A1 & S
     - 49.1
   * - tg_mux2_1
     - fs_070C_0v45
     - A0 & A1 & !S
     - 35.6
   * - tg_mux2_1
     - fs_070C_0v45
     - A0 & A1 & S
     - 41.9
   * - tg_xor2_1
     - fs_070C_0v45
     - !A & !B
     - 45
   * - tg_xor2_1
     - fs_070C_0v45
     - !A & B
     - 39.5
   * - tg_xor2_1
     - fs_070C_0v45
     - A & !B
     - 34.7
   * - tg_xor2_1
     - fs_070C_0v45
     - A & B
     - 58.9
   * - dt_buf_1
     - fs_070C_0v45
     - !A
     - 37.7
   * - dt_buf_1
     - fs_070C_0v45
     - A
     - 33.5
   * - tie_1
     - fs_070C_0v45
     - all
     - 38.9
   * - dt_dff_1
     - fs_070C_0v45
     - !CLK & !D & !Q
     - 148
   * - dt_dff_1
     - fs_070C_0v45
     - !CLK & !D & Q
     - 140
   * - dt_dff_1
     - fs_070C_0v45
     - !CLK & D & !Q
     - 133
   * - dt_dff_1
     - fs_070C_0v45
     - !CLK & D & Q
     - 127
   * - dt_dff_1
     - fs_070C_0v45
     - CLK & !D & !Q
     - 121
   * - dt_dff_1
     - fs_070C_0v45
     - CLK & !D & Q
     - 118
   * - dt_dff_1
     - fs_070C_0v45
     - CLK & D & !Q
     - 121
   * - dt_dff_1
     - fs_070C_0v45
     - CLK & D & Q
     - 118
   * - fa_1
     - fs_070C_0v45
     - !A & !B & !CIN
     - 155
   * - fa_1
     - fs_070C_0v45
     - !A & !B & CIN
     - 145
   * - fa_1
     - fs_070C_0v45
     - !A & B & !CIN
     - 172
   * - fa_1
     - fs_070C_0v45
     - !A & B & CIN
     - 156
   * - fa_1
     - fs_070C_0v45
     - A & !B & !CIN
     - 149
   * - fa_1
     - fs_070C_0v45
     - A & !B & CIN
     - 134
   * - fa_1
     - fs_070C_0v45
     - A & B & !CIN
     - 141
   * - fa_1
     - fs_070C_0v45
     - A & B & CIN
     - 133
   * - cmos_inv_1
     - fs_070C_0v45
     - !A
     - 0.0039
   * - cmos_inv_1
     - fs_070C_0v45
     - A
     - 1.63

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - toggling input
     - static (fJ)
     - switching (fJ)
     - total (fJ)
   * - dt_inv_1
     - tt_025C_0v50
     - A
     - 27.7
     - 8.36
     - 36
   * - dt_inv_4
     - tt_025C_0v50
     - A
     - 54.9
     - 9.8
     - 64.7
   * - dt_pnor2_1
     - tt_025C_0v50
     - A
     - 448
     - 14.8
     - 463
   * - dt_pnor3_1
     - tt_025C_0v50
     - A
     - 653
     - 15.1
     - 668
   * - tg_mux2_1
     - tt_025C_0v50
     - A0
     - 59.6
     - 10.5
     - 70
   * - tg_xor2_1
     - tt_025C_0v50
     - A
     - 58.7
     - 14.7
     - 73.4
   * - dt_buf_1
     - tt_025C_0v50
     - A
     - 54.5
     - 11
     - 65.5
   * - dt_dff_1
     - tt_025C_0v50
     - CLK
     - 233
     - 15.7
     - 249
   * - fa_1
     - tt_025C_0v50
     - A
     - 253
     - 22.9
     - 276
   * - cmos_inv_1
     - tt_025C_0v50
     - A
     - 0.0391
     - 9.28
     - 9.32
   * - dt_inv_1
     - ss_000C_0v45
     - A
     - 0.631
     - 6.75
     - 7.38
   * - dt_inv_4
     - ss_000C_0v45
     - A
     - 1.27
     - 8.05
     - 9.32
   * - dt_pnor2_1
     - ss_000C_0v45
     - A
     - 19.5
     - 13
     - 32.5
   * - dt_pnor3_1
     - ss_000C_0v45
     - A
     - 38
     - 13.4
     - 51.5
   * - tg_mux2_1
     - ss_000C_0v45
     - A0
     - 1.42
     - 8.54
     - 9.96
   * - tg_xor2_1
     - ss_000C_0v45
     - A
     - 1.41
     - 12.2
     - 13.6
   * - dt_buf_1
     - ss_000C_0v45
     - A
     - 1.25
     - 9.03
     - 10.3
   * - dt_dff_1
     - ss_000C_0v45
     - CLK
     - 5.54
     - 13.2
     - 18.8
   * - fa_1
     - ss_000C_0v45
     - A
     - 6
     - 19.1
     - 25.1
   * - cmos_inv_1
     - ss_000C_0v45
     - A
     - 0.0114
     - 7.45
     - 7.46
   * - dt_inv_1
     - ff_070C_0v55
     - A
     - 2.22e+03
     - 9.84
     - 2.23e+03
   * - dt_inv_4
     - ff_070C_0v55
     - A
     - 4.47e+03
     - 10.9
     - 4.48e+03
   * - dt_pnor2_1
     - ff_070C_0v55
     - A
     - 1.92e+04
     - 13.4
     - 1.92e+04
   * - dt_pnor3_1
     - ff_070C_0v55
     - A
     - 2.02e+04
     - 13.7
     - 2.02e+04
   * - tg_mux2_1
     - ff_070C_0v55
     - A0
     - 4.08e+03
     - 10.7
     - 4.09e+03
   * - tg_xor2_1
     - ff_070C_0v55
     - A
     - 4.11e+03
     - 15.9
     - 4.13e+03
   * - dt_buf_1
     - ff_070C_0v55
     - A
     - 3.9e+03
     - 11.5
     - 3.91e+03
   * - dt_dff_1
     - ff_070C_0v55
     - CLK
     - 1.31e+04
     - 13.6
     - 1.32e+04
   * - fa_1
     - ff_070C_0v55
     - A
     - 1.48e+04
     - 21.1
     - 1.48e+04
   * - cmos_inv_1
     - ff_070C_0v55
     - A
     - 4.97
     - 11.1
     - 16
   * - dt_inv_1
     - sf_070C_0v45
     - A
     - 142
     - 6.26
     - 148
   * - dt_inv_4
     - sf_070C_0v45
     - A
     - 280
     - 7.63
     - 288
   * - dt_pnor2_1
     - sf_070C_0v45
     - A
     - 907
     - 11.3
     - 918
   * - dt_pnor3_1
     - sf_070C_0v45
     - A
     - 980
     - 11.1
     - 991
   * - tg_mux2_1
     - sf_070C_0v45
     - A0
     - 268
     - 7.02
     - 275
   * - tg_xor2_1
     - sf_070C_0v45
     - A
     - 272
     - 10.2
     - 282
   * - dt_buf_1
     - sf_070C_0v45
     - A
     - 257
     - 7.87
     - 265
   * - dt_dff_1
     - sf_070C_0v45
     - CLK
     - 907
     - 9.11
     - 916
   * - fa_1
     - sf_070C_0v45
     - A
     - 993
     - 14.5
     - 1.01e+03
   * - cmos_inv_1
     - sf_070C_0v45
     - A
     - 0.247
     - 7.41
     - 7.65
   * - dt_inv_1
     - fs_070C_0v45
     - A
     - 137
     - 6.62
     - 144
   * - dt_inv_4
     - fs_070C_0v45
     - A
     - 279
     - 7.77
     - 287
   * - dt_pnor2_1
     - fs_070C_0v45
     - A
     - 3.63e+03
     - 9.05
     - 3.64e+03
   * - dt_pnor3_1
     - fs_070C_0v45
     - A
     - 2.9e+03
     - 10.5
     - 2.91e+03
   * - tg_mux2_1
     - fs_070C_0v45
     - A0
     - 276
     - 6.41
     - 283
   * - tg_xor2_1
     - fs_070C_0v45
     - A
     - 280
     - 10.8
     - 291
   * - dt_buf_1
     - fs_070C_0v45
     - A
     - 250
     - 7.73
     - 258
   * - dt_dff_1
     - fs_070C_0v45
     - CLK
     - 899
     - 11.5
     - 910
   * - fa_1
     - fs_070C_0v45
     - A
     - 1.07e+03
     - 14.2
     - 1.08e+03
   * - cmos_inv_1
     - fs_070C_0v45
     - A
     - 5.73
     - 7.44
     - 13.2

Table shape
-----------

Every delay and transition table is checked for shape when Liberty is written. An empty table fails,
and each entry that falls as the load grows at a fixed slew is listed here. Such entries come from
transition tables at slow input edges. An input edge of the library's own shape has a long tail, and a
lightly loaded output follows that tail, so its 20 % to 80 % time can be longer than that of a heavier
output, which switches later on a steeper part of the input.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - entries that fall
     - tables
   * - dt_inv_1
     - tt_025C_0v50
     - 1
     - fall_transition
   * - dt_inv_4
     - tt_025C_0v50
     - 0
     - none
   * - dt_pnor2_1
     - tt_025C_0v50
     - 0
     - none
   * - dt_pnor3_1
     - tt_025C_0v50
     - 0
     - none
   * - tg_mux2_1
     - tt_025C_0v50
     - 0
     - none
   * - tg_xor2_1
     - tt_025C_0v50
     - 3
     - rise_transition
   * - dt_buf_1
     - tt_025C_0v50
     - 0
     - none
   * - tie_1
     - tt_025C_0v50
     - 0
     - none
   * - dt_dff_1
     - tt_025C_0v50
     - 1
     - fall_transition
   * - fa_1
     - tt_025C_0v50
     - 3
     - fall_transition
   * - cmos_inv_1
     - tt_025C_0v50
     - 1
     - fall_transition
   * - dt_inv_1
     - ss_000C_0v45
     - 1
     - fall_transition
   * - dt_inv_4
     - ss_000C_0v45
     - 0
     - none
   * - dt_pnor2_1
     - ss_000C_0v45
     - 0
     - none
   * - dt_pnor3_1
     - ss_000C_0v45
     - 0
     - none
   * - tg_mux2_1
     - ss_000C_0v45
     - 0
     - none
   * - tg_xor2_1
     - ss_000C_0v45
     - 0
     - none
   * - dt_buf_1
     - ss_000C_0v45
     - 0
     - none
   * - tie_1
     - ss_000C_0v45
     - 0
     - none
   * - dt_dff_1
     - ss_000C_0v45
     - 0
     - none
   * - fa_1
     - ss_000C_0v45
     - 0
     - none
   * - cmos_inv_1
     - ss_000C_0v45
     - 0
     - none
   * - dt_inv_1
     - ff_070C_0v55
     - 0
     - none
   * - dt_inv_4
     - ff_070C_0v55
     - 0
     - none
   * - dt_pnor2_1
     - ff_070C_0v55
     - 6
     - fall_transition
   * - dt_pnor3_1
     - ff_070C_0v55
     - 0
     - none
   * - tg_mux2_1
     - ff_070C_0v55
     - 0
     - none
   * - tg_xor2_1
     - ff_070C_0v55
     - 2
     - rise_transition
   * - dt_buf_1
     - ff_070C_0v55
     - 0
     - none
   * - tie_1
     - ff_070C_0v55
     - 0
     - none
   * - dt_dff_1
     - ff_070C_0v55
     - 0
     - none
   * - fa_1
     - ff_070C_0v55
     - 7
     - fall_transition, rise_transition
   * - cmos_inv_1
     - ff_070C_0v55
     - 0
     - none
   * - dt_inv_1
     - sf_070C_0v45
     - 1
     - fall_transition
   * - dt_inv_4
     - sf_070C_0v45
     - 0
     - none
   * - dt_pnor2_1
     - sf_070C_0v45
     - 0
     - none
   * - dt_pnor3_1
     - sf_070C_0v45
     - 0
     - none
   * - tg_mux2_1
     - sf_070C_0v45
     - 0
     - none
   * - tg_xor2_1
     - sf_070C_0v45
     - 4
     - fall_transition
   * - dt_buf_1
     - sf_070C_0v45
     - 0
     - none
   * - tie_1
     - sf_070C_0v45
     - 0
     - none
   * - dt_dff_1
     - sf_070C_0v45
     - 1
     - fall_transition
   * - fa_1
     - sf_070C_0v45
     - 11
     - fall_transition
   * - cmos_inv_1
     - sf_070C_0v45
     - 1
     - fall_transition
   * - dt_inv_1
     - fs_070C_0v45
     - 0
     - none
   * - dt_inv_4
     - fs_070C_0v45
     - 0
     - none
   * - dt_pnor2_1
     - fs_070C_0v45
     - 0
     - none
   * - dt_pnor3_1
     - fs_070C_0v45
     - 0
     - none
   * - tg_mux2_1
     - fs_070C_0v45
     - 14
     - rise_transition
   * - tg_xor2_1
     - fs_070C_0v45
     - 4
     - rise_transition
   * - dt_buf_1
     - fs_070C_0v45
     - 7
     - rise_transition
   * - tie_1
     - fs_070C_0v45
     - 0
     - none
   * - dt_dff_1
     - fs_070C_0v45
     - 0
     - none
   * - fa_1
     - fs_070C_0v45
     - 14
     - fall_transition, rise_transition
   * - cmos_inv_1
     - fs_070C_0v45
     - 0
     - none

Vertical bipolar estimate
-------------------------

Each DT device forms a vertical bipolar transistor in its well. In a DT nfet, the n+ source
and drain, the isolated p-well and the deep nwell on VPWR make an NPN. In a DT pfet, the p+ source
and drain, the nwell island and the substrate on VGND make a PNP. Whenever the gate and body of a DT
device are forward-biased against its source or drain, that transistor carries a collector current
from VPWR to VGND. The kit's MOS models and Magic's extraction both leave the transistor out, so
Liberty leakage leaves its current out too. Liberty stays that of the extracted netlist, because the
extracted netlist is what signoff simulates again.

``make bipolar`` estimates the current in one ngspice session for each corner, and the flops in a
second. Each cell is held at its DC operating point in every input vector, with its inputs at 0 V or
the supply and its outputs unloaded, which is the state in which its leakage is characterised. A
flop is held in every input vector with each stored value, its nodes set to that state by .nodeset,
and the estimate fails unless its output settles within 10 % of the supply from the stored value.
Each source and drain of a DT
device is taken as an emitter. The kit's two sizes of each transistor (sky130_fd_pr__npn_05v5 with emitters of 1.00 x 1.00 um and 1.00 x 2.00 um, sky130_fd_pr__pnp_05v5 with emitters of 0.68 x 0.68 um and 3.40 x 3.40 um) are
simulated at that junction's bias and the corner's temperature. Their
collector currents are split into an area part and a perimeter part, which are scaled to the
junction's area and perimeter in the extracted netlist. The collector power is the supply times the
cell's summed collector current, and it is given below as a share of the cell's Liberty leakage in
the same input state.

The figure is an estimate within about a factor of 2. The kit's models describe drawn bipolars with
their own base and collector contacts, not a MOS source or drain inside a DT well, and the scaling
reaches junctions with more perimeter for their area than either model has. Each entry of the table
gives the share of the worst input vector and then the mean share over all input vectors, both in
percent; a flop's vectors are its states, each an input vector with a stored value. The figures of
every vector and junction are in build/bipolar/CORNER.tcl.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_025C_0v50
     - ss_000C_0v45
     - ff_070C_0v55
     - sf_070C_0v45
     - fs_070C_0v45
   * - cmos_inv_1
     - no DT device
     - no DT device
     - no DT device
     - no DT device
     - no DT device
   * - dt_buf_1
     - 4.6 / 4.6
     - 1.8 / 1.8
     - 13 / 13
     - 6.7 / 6.7
     - 6.8 / 6.5
   * - dt_dff_1
     - 4.9 / 4.6
     - 1.9 / 1.8
     - 14 / 13
     - 7 / 6.7
     - 6.7 / 6.1
   * - dt_inv_1
     - 7.7 / 5.5
     - 2.9 / 2.1
     - 22 / 16
     - 10 / 7.5
     - 10 / 7.5
   * - dt_inv_4
     - 12 / 8
     - 4.4 / 2.9
     - 34 / 23
     - 16 / 11
     - 16 / 11
   * - dt_pnor2_1
     - 2.1 / 1.2
     - 0.49 / 0.26
     - 9.4 / 6
     - 5.8 / 4
     - 1.8 / 0.89
   * - dt_pnor3_1
     - 8.2 / 2.2
     - 2.3 / 0.48
     - 23 / 10
     - 10 / 6.1
     - 11 / 3.1
   * - fa_1
     - 4.8 / 4.5
     - 1.8 / 1.7
     - 13 / 12
     - 6.6 / 6.4
     - 6.6 / 5.9
   * - tg_mux2_1
     - 5.4 / 4.5
     - 2 / 1.7
     - 16 / 13
     - 7.8 / 6.6
     - 7 / 6
   * - tg_xor2_1
     - 5.3 / 4.7
     - 2 / 1.7
     - 15 / 13
     - 7.4 / 6.7
     - 6.9 / 6.2
   * - tie_1
     - 4.6 / 4.6
     - 1.8 / 1.8
     - 14 / 14
     - 6.8 / 6.8
     - 6.9 / 6.9
