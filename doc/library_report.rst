Library report
==============

This file is written by scripts/relaxed/check_relaxed.tcl (make relaxed) and copied here by make commit. Do not edit it by hand.

Listings of the relaxed-rule checker, by kind, for every drawn cell. The specification forbids any listing, so every count must be zero.

================================ ===== ======= ========= ==============
cell                             width spacing enclosure single_contact
================================ ===== ======= ========= ==============
dt_inv_1                         0     0       0         0
dt_buf_1                         0     0       0         0
tie_1                            0     0       0         0
rs_fill_1 (between two dt_inv_1) 0     0       0         0
rs_fill_2 (between two dt_inv_1) 0     0       0         0
rs_fill_4 (between two dt_inv_1) 0     0       0         0
================================ ===== ======= ========= ==============
