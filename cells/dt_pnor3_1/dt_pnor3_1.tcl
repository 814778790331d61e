# dt_pnor3_1 drawing script
# Writes cells/dt_pnor3_1/dt_pnor3_1.mag; run with make layout.

source [file join [file dirname [info script]] .. .. layout bands.tcl]
source [file join [file dirname [info script]] .. .. layout pseudo_nmos.tcl]

set cell    dt_pnor3_1
set width   29.90
set fingers 14
set strip   0.10

start_cell $cell
draw_rails $width
draw_dnwell_band $width

# Pull-downs: 14 fingers of 0.84 um for each input, with A's and B's ties on the left and C's at
# the right edge. The spare width is shared between the two gaps.
set hole [pulldown_hole_width $fingers]
set gap [expr {($width - 2 * $band::hole_inset - 3 * $hole) / 2.0}]
set a [draw_dt_pulldown $band::hole_inset $fingers left]
set b [draw_dt_pulldown [grid [expr {[dict get $a far] + $gap}]] $fingers left]
set c [draw_dt_pulldown [expr {$width - $band::hole_inset}] $fingers right]
set a_drains [pulldown_drains $a]
set c_drains [pulldown_drains $c]
draw_drain_bus [lindex $a_drains 0] [lindex $c_drains 0]

# DT pfet load of two fingers of 0.6 um by 0.23 um in its own nwell island over A's first columns,
# gate and body on VGND. The fingers share the drain between them. The gates are longer than the
# pull-downs' because the longer pfet's current changes less between fs_070C_0v45 and sf_070C_0v45.
set load_low    8.55
set load_width  0.60
set load_length 0.23
set load_high   [expr {$load_low + $load_width}]
set load_pitch  [expr {$band::cut + 2 * 0.075 + $load_length}]
set source_x [lindex [dict get $a columns] 0]
set drain_x  [grid [expr {$source_x + $load_pitch}]]
set other_x  [grid [expr {$source_x + 2 * $load_pitch}]]
set tie_x    [dict get $a tie_x]
set reach    [expr {$pulldown::reach - $band::cut / 2.0 - 0.075}]
set cuts     [device_cuts $load_width]
rect nwell [expr {$tie_x - 0.455}] 8.30 [expr {$other_x + 0.395}] 9.80
rect pdiff [expr {$source_x - $reach}] $load_low [expr {$other_x + $reach}] $load_high
foreach x [list $source_x $drain_x] {
    set gate_x1 [grid [expr {$x + $band::cut / 2.0 + 0.075}]]
    set gate_x2 [grid [expr {$gate_x1 + $load_length}]]
    rect pmos $gate_x1 $load_low $gate_x2 $load_high
    rect poly $gate_x1 7.55 $gate_x2 [expr {$load_high + 0.15}]
}
foreach x [list $source_x $drain_x $other_x] {
    cut_column pdc $x $load_low $load_high $cuts
}
rect nsd [expr {$tie_x - 0.205}] 8.665 [expr {$tie_x + 0.205}] 9.435
cut_column nsc $tie_x 8.665 9.435 2

# Load gate contact in the substrate gap, reached from the left
rect poly [expr {$tie_x + 0.255}] 7.55 $gate_x2 8.24
cut_column pc [expr {$tie_x + 0.405}] 7.55 8.24 2

# Substrate tie to VGND, whose strip also reaches the load's gate and body
draw_substrate_tie 7.73
rect locali [expr {$tie_x - $strip}] 7.53 [expr {$tie_x + $strip}] 9.395
rect locali [expr {$tie_x - $strip}] 7.53 [expr {$tie_x + 0.51}] 8.26
rect locali 0.455 7.53 [expr {$tie_x + $strip}] 7.73

# Load sources to VPWR, and the output strip from A's first drain up to the load's drain, stepped
# across to it below the island
set contact [lindex [cut_starts $load_low $load_high $cuts] 0]
set output_x [lindex [dict get $a columns] 1]
foreach x [list $source_x $other_x] {
    rect locali [expr {$x - $strip}] [expr {$contact - 0.08}] [expr {$x + $strip}] $band::pitch
}
rect locali [expr {$output_x - $strip}] $pulldown::drain_low [expr {$output_x + $strip}] 8.30
rect locali [expr {$drain_x - $strip}] 8.10 [expr {$drain_x + $strip}] [expr {$contact + $band::cut + 0.08}]
rect locali [expr {min($output_x, $drain_x) - $strip}] 8.10 [expr {max($output_x, $drain_x) + $strip}] 8.30

# Ring tie to VPWR over B's hole
draw_ring_tie [lindex [dict get $b columns] 8]

# Input strips of A and C up to their pins; B's pin stays on its strip under the drain bus
set a_x [dict get $a tie_x]
set b_x [dict get $b tie_x]
set c_x [dict get $c tie_x]
foreach x [list $a_x $c_x] {
    rect locali [expr {$x - $strip}] 2.0 [expr {$x + $strip}] 4.40
}

# Ports
port_label A locali [expr {$a_x - $strip}] 4.00 [expr {$a_x + $strip}] 4.40 1 signal input
port_label B locali [expr {$b_x - $strip}] 0.60 [expr {$b_x + $strip}] 1.00 2 signal input
port_label C locali [expr {$c_x - $strip}] 4.00 [expr {$c_x + $strip}] 4.40 3 signal input
port_label Y locali [expr {$output_x - $strip}] 4.00 [expr {$output_x + $strip}] 4.40 4 signal output
rail_ports $width 5

finish_cell $cell $width
