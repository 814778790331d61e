# dt_pnor2_1 drawing script
# Writes cells/dt_pnor2_1/dt_pnor2_1.mag; run with make layout.

source [file join [file dirname [info script]] .. .. layout bands.tcl]
source [file join [file dirname [info script]] .. .. layout pseudo_nmos.tcl]

set cell    dt_pnor2_1
set width   21.62
set fingers 15
set loads   14
set load_width  0.64
set load_length 0.20
set strip   0.10

start_cell $cell
draw_rails $width
draw_dnwell_band $width

# Pull-downs: 15 fingers of 0.84 um for each input, with A's tie at the left edge and B's at the right
set a [draw_dt_pulldown $band::hole_inset $fingers left]
set b [draw_dt_pulldown [expr {$width - $band::hole_inset}] $fingers right]
set a_drains [pulldown_drains $a]
set b_drains [pulldown_drains $b]
draw_drain_bus [lindex $a_drains 0] [lindex $b_drains 0]

# Plain pfet load over A's fingers in the upper ring part: 14 fingers of 0.64 um by 0.20 um, body on
# the ring. The gates are longer than the pull-downs' because the longer pfet's current changes less
# between fs_070C_0v45 and sf_070C_0v45, and the fingers narrower than the band so that the output's
# own capacitance stays small enough for its rise at ss_000C_0v45. It starts at A's third column, so
# that its p+ implant keeps clear of the implant of A's tie, and sits at the top of its band, so that
# the source strips start clear of the drain bus.
set load_high 3.68
set load_low  [expr {$load_high - $load_width}]
set load_pitch [expr {$band::cut + 2 * 0.075 + $load_length}]
set first [lindex [dict get $a columns] 2]
set columns {}
for {set k 0} {$k <= $loads} {incr k} { lappend columns [grid [expr {$first + $k * $load_pitch}]] }
set reach [expr {$pulldown::reach - $band::cut / 2.0 - 0.075}]
rect pdiff [expr {[lindex $columns 0] - $reach}] $load_low [expr {[lindex $columns end] + $reach}] $load_high
for {set k 0} {$k < $loads} {incr k} {
    set gate_x1 [grid [expr {[lindex $columns $k] + $band::cut / 2.0 + 0.075}]]
    set gate_x2 [grid [expr {$gate_x1 + $load_length}]]
    rect pmos $gate_x1 $load_low $gate_x2 $load_high
    rect poly $gate_x1 [expr {$load_low - 0.15}] $gate_x2 [expr {$load_high + 0.15}]
}
# Source strips up to VPWR and drain strips down to the drain bus, each covering its contacts by 0.08 um
set cuts [cut_starts $load_low $load_high 2]
set strip_low [expr {[lindex $cuts 0] - 0.08}]
set strip_high [expr {[lindex $cuts end] + $band::cut + 0.08}]
set k 0
foreach x $columns {
    cut_column pdc $x $load_low $load_high 2
    if {$k % 2 == 0} {
        rect locali [expr {$x - $strip}] $strip_low [expr {$x + $strip}] $band::pitch
    } else {
        rect locali [expr {$x - $strip}] $pulldown::drain_low [expr {$x + $strip}] $strip_high
    }
    incr k
}

# Substrate tie to VGND, whose strip also takes the load's gates through a poly run to the left
draw_substrate_tie
set gate_top [expr {$load_high + 0.15}]
rect poly 0.39 $gate_top $gate_x2 [expr {$gate_top + 0.27}]
rect poly 0.39 [expr {$gate_top + 0.27 - 0.63}] 0.72 [expr {$gate_top + 0.27}]
cut_column pc 0.555 [expr {$gate_top + 0.27 - 0.58}] [expr {$gate_top + 0.22}] 2

# Ring tie to VPWR over B's hole
draw_ring_tie [lindex [dict get $b columns] 6]

# Input strips up to their pins, and the output strip from B's inner drain
set a_x [dict get $a tie_x]
set b_x [dict get $b tie_x]
set y_x [lindex $b_drains end]
foreach x [list $a_x $b_x] {
    rect locali [expr {$x - $strip}] 2.0 [expr {$x + $strip}] 4.40
}
rect locali [expr {$y_x - $strip}] $pulldown::drain_low [expr {$y_x + $strip}] 4.40

# Ports
port_label A locali [expr {$a_x - $strip}] 4.00 [expr {$a_x + $strip}] 4.40 1 signal input
port_label B locali [expr {$b_x - $strip}] 4.00 [expr {$b_x + $strip}] 4.40 2 signal input
port_label Y locali [expr {$y_x - $strip}] 4.00 [expr {$y_x + $strip}] 4.40 3 signal output
rail_ports $width 4

finish_cell $cell $width
