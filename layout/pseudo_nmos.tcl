# reed-slice pseudo-NMOS drawing procedures

# Pull-down geometry in um, across from the tap side of a hole and up from the VGND edge
namespace eval pulldown {
    variable diff_low   1.44
    variable diff_high  2.28
    variable tap_inset  0.36
    variable tap_width  0.41
    variable tap_space  0.29
    variable reach      0.305
    variable pitch      0.49
    variable diff_inset 0.36
    variable gate_over  0.15
    variable bus_low    1.02
    variable bus_high   1.29
    variable pad_low    0.45
    variable strip      0.10
    variable strip_low  1.515
    variable strip_high 2.205
    variable drain_low  2.40
    variable drain_high 2.65
}

# Width of a pull-down's p-well hole for a number of fingers
proc pulldown_hole_width {count} {
    namespace upvar pulldown tap_inset tap_inset tap_width tap_width tap_space tap_space \
        reach reach pitch pitch diff_inset diff_inset
    return [grid [expr {$tap_inset + $tap_width + $tap_space + 2 * $reach + $band::gate_length \
        + ($count - 1) * $pitch + $diff_inset}]]
}

# One DT nfet pull-down of several fingers in its own p-well hole. The hole starts at edge and
# runs right for side left, or left for side right, with the p+ tie to the gate next to that
# edge. The gates are joined by poly below the diffusion and contacted under the tie, so the
# input strip runs from the gate contact through the tie and never crosses the fingers. The
# contact columns alternate from a source next to the tie: sources run down to VGND and drains
# up to the drain bus. Returns a dict of the input strip's x and lower end, the x of every
# contact column and the far edge of the hole.
proc draw_dt_pulldown {edge count side} {
    namespace upvar pulldown diff_low diff_low diff_high diff_high \
        tap_inset tap_inset tap_width tap_width tap_space tap_space reach reach pitch pitch \
        diff_inset diff_inset gate_over gate_over bus_low bus_low bus_high bus_high \
        pad_low pad_low strip strip strip_low strip_low strip_high strip_high drain_high drain_high
    if {$side ni {left right}} { error "side must be left or right, not $side" }
    set sign [expr {$side eq "left" ? 1 : -1}]
    set far [grid [expr {$edge + $sign * [pulldown_hole_width $count]}]]

    # Across from the edge: tie, diffusion, gates and contact columns
    set tie_u [expr {$tap_inset + $tap_width / 2.0}]
    set diff_u [expr {$tap_inset + $tap_width + $tap_space}]
    set tie_x [grid [expr {$edge + $sign * $tie_u}]]
    set columns {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend columns [grid [expr {$edge + $sign * ($diff_u + $reach - $band::cut / 2.0 - 0.075 + $k * $pitch)}]]
    }
    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        set near [expr {$edge + $sign * ($diff_u + $reach + $k * $pitch)}]
        set other [expr {$near + $sign * $band::gate_length}]
        lappend gates [list [grid [expr {min($near, $other)}]] [grid [expr {max($near, $other)}]]]
    }
    set diff_near [grid [expr {$edge + $sign * $diff_u}]]
    set diff_far [grid [expr {$far - $sign * $diff_inset}]]

    # Hole, diffusion and fingers
    draw_pwell_hole [expr {min($edge, $far)}] [expr {max($edge, $far)}]
    rect ndiff [expr {min($diff_near, $diff_far)}] $diff_low [expr {max($diff_near, $diff_far)}] $diff_high
    foreach gate $gates {
        rect nmoslvt [lindex $gate 0] $diff_low [lindex $gate 1] $diff_high
    }
    foreach x $columns {
        cut_column ndc $x $diff_low $diff_high 2
    }

    # Body tie to the gate
    set half_tap [expr {$tap_width / 2.0}]
    rect psd [expr {$tie_x - $half_tap}] $diff_low [expr {$tie_x + $half_tap}] $diff_high
    cut_column psc $tie_x $diff_low $diff_high 2

    # Gates, joined below the diffusion and contacted under the tie
    set pad_half [expr {$band::cut / 2.0 + 0.08}]
    foreach gate $gates {
        rect poly [lindex $gate 0] $bus_low [lindex $gate 1] [expr {$diff_high + $gate_over}]
    }
    set last [lindex $gates end]
    set bus_x1 [expr {min($tie_x - $pad_half, [lindex $last 0])}]
    set bus_x2 [expr {max($tie_x + $pad_half, [lindex $last 1])}]
    rect poly $bus_x1 $bus_low $bus_x2 $bus_high
    rect poly [expr {$tie_x - $pad_half}] $pad_low [expr {$tie_x + $pad_half}] $bus_high
    cut_column pc $tie_x [expr {$pad_low + 0.05}] [expr {$bus_high - 0.05}] 2

    # Input strip from the gate contact through the tie
    set first_cut [lindex [cut_starts [expr {$pad_low + 0.05}] [expr {$bus_high - 0.05}] 2] 0]
    rect locali [expr {$tie_x - $strip}] [expr {$first_cut - 0.08}] [expr {$tie_x + $strip}] $strip_high

    # Source strips down to VGND and drain strips up to the drain bus
    set k 0
    foreach x $columns {
        if {$k % 2 == 0} {
            rect locali [expr {$x - $strip}] 0 [expr {$x + $strip}] $strip_high
        } else {
            rect locali [expr {$x - $strip}] $strip_low [expr {$x + $strip}] $drain_high
        }
        incr k
    }
    return [dict create tie_x $tie_x input_low [expr {$first_cut - 0.08}] columns $columns far $far]
}

# Drain bus on li1 above the holes, joining the drain strips from x1 to x2
proc draw_drain_bus {x1 x2} {
    set strip $pulldown::strip
    rect locali [expr {$x1 - $strip}] $pulldown::drain_low [expr {$x2 + $strip}] $pulldown::drain_high
}

# Drain columns of a pull-down that draw_dt_pulldown returned
proc pulldown_drains {pulldown} {
    set columns [dict get $pulldown columns]
    set drains {}
    for {set k 1} {$k < [llength $columns]} {incr k 2} { lappend drains [lindex $columns $k] }
    return $drains
}
