# tie_1 drawing script
# Writes cells/tie_1/tie_1.mag; run with make layout.
# The devices are those of dt_inv_1, split: the DT nfet's gate and body are on VPWR and its drain
# is LO, the DT pfet's gate and body are on VGND and its drain is HI. A plain pfet on VPWR could
# not hold HI within 10 % of the rail under one DT input at sf_070C_0v45.

source [file join [file dirname [info script]] .. .. layout bands.tcl]

set cell  tie_1
set width 4.60

# Devices
set wn 0.64
set wp 1.00
set gate_x1 2.445
set gate_x2 [expr {$gate_x1 + $band::gate_length}]
set diff_x1 [grid [expr {$gate_x1 - 0.305}]]
set diff_x2 [grid [expr {$gate_x2 + 0.305}]]
set source_x [grid [expr {$gate_x1 - 0.075 - $band::cut / 2.0}]]
set drain_x  [grid [expr {$gate_x2 + 0.075 + $band::cut / 2.0}]]
set n_y1 1.54
set n_y2 [expr {$n_y1 + $wn}]
set p_y1 8.55
set p_y2 [expr {$p_y1 + $wp}]

start_cell $cell
draw_rails $width
draw_dnwell_band $width
draw_pwell_hole $band::hole_inset [expr {$width - $band::hole_inset}]

# DT nfet in the p-well hole, gate and body tie on VPWR
rect ndiff $diff_x1 $n_y1 $diff_x2 $n_y2
rect poly $gate_x1 [expr {$n_y1 - 0.15}] $gate_x2 6.47
rect nmoslvt $gate_x1 $n_y1 $gate_x2 $n_y2
cut_column ndc $source_x $n_y1 $n_y2 2
cut_column ndc $drain_x $n_y1 $n_y2 2
rect psd 1.44 1.475 1.85 2.245
cut_column psc 1.645 1.475 2.245 2
rect poly 1.90 5.78 $gate_x2 6.47
cut_column pc 2.05 5.78 6.47 2

# DT pfet in its own nwell island, gate and body tie on VGND
rect nwell 1.19 8.30 3.17 9.80
rect pdiff $diff_x1 $p_y1 $diff_x2 $p_y2
rect poly $gate_x1 7.55 $gate_x2 [expr {$p_y2 + 0.15}]
rect pmos $gate_x1 $p_y1 $gate_x2 $p_y2
cut_column pdc $source_x $p_y1 $p_y2 2
cut_column pdc $drain_x $p_y1 $p_y2 2
rect nsd 1.44 8.665 1.85 9.435
cut_column nsc 1.645 8.665 9.435 2
rect poly 1.90 7.55 $gate_x2 8.24
cut_column pc 2.05 7.55 8.24 2

# Ring tie to VPWR and substrate tie to VGND, whose strip also reaches the pfet's gate and body
draw_ring_tie 3.955
draw_substrate_tie 7.73

# Local interconnect: VPWR for the nfet's gate and body
set strip 0.10
rect locali [expr {1.645 - $strip}] 1.515 [expr {1.645 + $strip}] 7.10
rect locali [expr {1.645 - $strip}] 5.78 2.155 6.47
rect locali [expr {1.645 - $strip}] 6.90 [expr {3.955 + $strip}] 7.10

# Local interconnect: VGND for the pfet's gate and body
rect locali [expr {1.645 - $strip}] 7.53 [expr {1.645 + $strip}] 9.395
rect locali [expr {1.645 - $strip}] 7.53 2.155 8.26
rect locali [expr {0.555 - $strip}] 7.53 [expr {1.645 + $strip}] 7.73

# Local interconnect: sources, outputs and ties
rect locali [expr {$source_x - $strip}] 0 [expr {$source_x + $strip}] [expr {$n_y2 + 0.025}]
rect locali [expr {$drain_x - $strip}] 1.515 [expr {$drain_x + $strip}] 4.40
rect locali [expr {$drain_x - $strip}] 7.40 [expr {$drain_x + $strip}] 9.395
rect locali [expr {$source_x - $strip}] [expr {$p_y1 + 0.155}] [expr {$source_x + $strip}] $band::pitch

# Ports
port_label HI locali [expr {$drain_x - $strip}] 7.60 [expr {$drain_x + $strip}] 8.00 1 signal output
port_label LO locali [expr {$drain_x - $strip}] 4.00 [expr {$drain_x + $strip}] 4.40 2 signal output
rail_ports $width 3

finish_cell $cell $width
