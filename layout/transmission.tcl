# reed-slice transmission-gate drawing procedures

# Pass-gate geometry in um, up from the VGND edge
namespace eval pass {
    variable pitch       0.49
    variable reach       0.145
    variable gate_offset 0.16
    variable gate_over   0.15
    variable strip       0.10
    variable p_low       2.84
    variable p_high      3.68
    variable n_low       4.62
    variable n_high      5.88
    variable m_low       2.41
    variable m_high      2.61
    variable data_low    3.80
    variable data_high   4.00
    variable input_low   2.20
    variable input_high  2.37
    variable middle_low  4.06
    variable middle_high 4.23
    variable top_low     6.93
    variable top_high    7.10
    variable run_low     6.01
    variable run_high    6.21
    variable contact_low  6.01
    variable contact_high 6.70
    variable step_low    2.15
    variable step_high   4.40
    variable li_space    0.19
    variable poly_space  0.23
    variable poly_diff   0.095
}

# Diffusion contacts that fit across a height, at the relaxed spacing inside the kit's enclosure
proc pass_cuts {height} {
    set room [expr {round(($height - 2 * 0.04 + $band::cut_space) * 1000)}]
    expr {$room / round(($band::cut + $band::cut_space) * 1000)}
}

# Lowest and highest edge of the contacts that cut_column spreads over a span
proc cut_reach {low high count} {
    set starts [cut_starts $low $high $count]
    list [lindex $starts 0] [expr {[lindex $starts end] + $band::cut}]
}

# Geometry of a pair of transmission gates whose first pfet column is at c0: seven pfet columns
# d0 m d0 m d1 m d1 in the upper ring part, and three nfet columns d0 m d1 above the middle ones in
# the substrate gap
proc pass_geometry {c0} {
    set columns {}
    for {set k 0} {$k < 7} {incr k} { lappend columns [grid [expr {$c0 + $k * $pass::pitch}]] }
    set gates {}
    foreach x [lrange $columns 0 end-1] {
        set x1 [grid [expr {$x + $pass::gate_offset}]]
        lappend gates [list $x1 [grid [expr {$x1 + $band::gate_length}]]]
    }
    dict create columns $columns gates $gates \
        p_cuts [pass_cuts [expr {$pass::p_high - $pass::p_low}]] \
        n_cuts [pass_cuts [expr {$pass::n_high - $pass::n_low}]]
}

# Pair of transmission gates between the data nets d0 and d1 and the common net m, driven from a
# select stage on their left whose geometry is given. The select stage's input, on poly from its
# gate, drives the three pfets next to d0 and the nfet next to d1; its output, on an li1 run from
# its output strip, drives the nfet next to d0 and through a poly bar between the devices the three
# pfets next to d1. The m bar runs under the pfets from the first m column to m_end. Returns the
# pass geometry.
proc draw_pass_gates {c0 select m_end} {
    set p [pass_geometry $c0]
    set columns [dict get $p columns]
    set gates [dict get $p gates]
    set strip $pass::strip
    lassign [cut_reach $pass::p_low $pass::p_high [dict get $p p_cuts]] p_cut_low p_cut_high
    lassign [cut_reach $pass::n_low $pass::n_high [dict get $p n_cuts]] n_cut_low n_cut_high

    # Pfets, six fingers on one diffusion
    rect pdiff [expr {[lindex $columns 0] - $pass::reach}] $pass::p_low [expr {[lindex $columns end] + $pass::reach}] $pass::p_high
    foreach gate $gates {
        rect pmos [lindex $gate 0] $pass::p_low [lindex $gate 1] $pass::p_high
    }
    foreach x $columns {
        cut_column pdc $x $pass::p_low $pass::p_high [dict get $p p_cuts]
    }

    # Nfets, two fingers over the middle columns
    set n_columns [lrange $columns 2 4]
    set n_gates [lrange $gates 2 3]
    rect ndiff [expr {[lindex $n_columns 0] - $pass::reach}] $pass::n_low [expr {[lindex $n_columns end] + $pass::reach}] $pass::n_high
    foreach gate $n_gates {
        rect nmoslvt [lindex $gate 0] $pass::n_low [lindex $gate 1] $pass::n_high
    }
    foreach x $n_columns {
        cut_column ndc $x $pass::n_low $pass::n_high [dict get $p n_cuts]
    }

    # Join the d0 pfet gates to the select gate below the pfets
    set below [expr {$pass::p_low - $pass::gate_over}]
    set above [expr {$pass::p_high + $pass::gate_over}]
    foreach gate [lrange $gates 0 2] {
        lassign $gate x1 x2
        rect poly $x1 $pass::input_low $x2 $above
    }
    rect poly [dict get $select gate_x1] $pass::input_low [lindex $gates 2 1] $pass::input_high

    # Join the d1 nfet gate to the select gate above the nfets
    lassign [lindex $n_gates 1] x1 x2
    rect poly $x1 [expr {$pass::n_low - $pass::gate_over}] $x2 $pass::top_high
    rect poly [dict get $select gate_x1] $pass::top_low $x2 $pass::top_high

    # Join the d1 pfet gates to the d0 nfet gate between the devices
    foreach gate [lrange $gates 3 5] {
        lassign $gate x1 x2
        rect poly $x1 $below $x2 $pass::middle_high
    }
    lassign [lindex $n_gates 0] x1 x2
    rect poly $x1 $pass::middle_low $x2 $pass::contact_high
    rect poly $x1 $pass::middle_low [lindex $gates 5 1] $pass::middle_high

    # Contact the d0 nfet gate and run to the select output
    set half [expr {$band::cut / 2.0 + 0.05}]
    set xc [expr {($x1 + $x2) / 2.0}]
    rect poly [expr {$xc - $half}] $pass::contact_low [expr {$xc + $half}] $pass::contact_high
    cut_column pc $xc $pass::contact_low $pass::contact_high 2
    rect locali [expr {$xc - $strip}] $pass::contact_low [expr {$xc + $strip}] $pass::contact_high
    rect locali [expr {[dict get $select drain_x] - $strip}] $pass::run_low [expr {$xc + $strip}] $pass::run_high

    # Column strips: d columns up to the data bars, m columns down to the m bar, the middle three
    # on up through the nfets
    set k 0
    foreach x $columns {
        set low [expr {$k % 2 ? $pass::m_low : $p_cut_low - 0.08}]
        set high [expr {$k % 2 ? $p_cut_high + 0.08 : $pass::data_high}]
        if {$k >= 2 && $k <= 4} { set high [expr {$n_cut_high + 0.08}] }
        rect locali [expr {$x - $strip}] $low [expr {$x + $strip}] $high
        incr k
    }

    # Data bars and m bar
    rect locali [expr {[lindex $columns 0] - $strip}] $pass::data_low [expr {[lindex $columns 2] + $strip}] $pass::data_high
    rect locali [expr {[lindex $columns 4] - $strip}] $pass::data_low [expr {[lindex $columns 6] + $strip}] $pass::data_high
    rect locali [expr {[lindex $columns 1] - $strip}] $pass::m_low $m_end $pass::m_high
    return $p
}

# Select stage on the left of the pass gates. Its output strip runs straight, or is stepped left
# over its source column between the hole and the substrate gap, so that the first pfet column of
# the pass gates can sit next to the stage's gate. Returns the stage geometry.
proc draw_select_stage {x0 hole_right wn wp output} {
    if {$output ni {straight stepped}} { error "output must be straight or stepped, not $output" }
    set g [dt_stage_geometry $x0 $wn $wp]
    dict set g output $output
    draw_dt_devices $g $hole_right
    draw_source_strips $g
    dict with g {
        rect locali [expr {$tie_x - $strip}] 1.515 [expr {$tie_x + $strip}] 9.395
        rect locali [expr {$tie_x - $strip}] 5.78 $contact_strip_x 6.47
        if {$output eq "straight"} {
            rect locali [expr {$drain_x - $strip}] 1.515 [expr {$drain_x + $strip}] 9.395
        } else {
            set step_x [expr {$source_x + 0.06}]
            set top [expr {$pass::step_low + 2 * $strip}]
            rect locali [expr {$drain_x - $strip}] 1.515 [expr {$drain_x + $strip}] $top
            rect locali [expr {$step_x - $strip}] $pass::step_low [expr {$drain_x + $strip}] $top
            rect locali [expr {$step_x - $strip}] $pass::step_low [expr {$step_x + $strip}] $pass::step_high
            rect locali [expr {$step_x - $strip}] [expr {$pass::step_high - 2 * $strip}] [expr {$drain_x + $strip}] $pass::step_high
            rect locali [expr {$drain_x - $strip}] [expr {$pass::step_high - 2 * $strip}] [expr {$drain_x + $strip}] 9.395
        }
    }
    return $g
}

# First pfet column of pass gates to the right of a select stage: clear of the stage's gate, or of
# its output strip where that runs straight
proc first_pass_column {select} {
    if {[dict get $select output] eq "stepped"} {
        return [grid [expr {[dict get $select gate_x2] + $pass::poly_diff + $pass::reach}]]
    }
    grid [expr {[dict get $select drain_x] + 2 * $pass::strip + $pass::li_space}]
}

# Contact of m on the gate of a split stage, inside the m bar and clear of the output strip:
# the bar's right end, the cut's lower left corner and the left edge of its poly pad
proc split_contact {g} {
    set bar_end [grid [expr {[dict get $g drain_x] - [dict get $g strip] - $pass::li_space}]]
    set cut_x1 [expr {$bar_end - 0.08 - $band::cut}]
    set cut_y1 [expr {($pass::m_low + $pass::m_high - $band::cut) / 2.0}]
    list $bar_end $cut_x1 $cut_y1 [expr {$cut_x1 - 0.08}]
}

# Left edge x0 of a split stage right of pass gates, whose m contact keeps the poly spacing from
# the last pfet gate
proc split_stage_x0 {pass} {
    set last [lindex [dict get $pass gates] end 1]
    set pad_offset [lindex [split_contact [dt_stage_geometry 0]] 3]
    grid [expr {$last + $pass::poly_space - $pad_offset}]
}

# DT stage that takes m from the m bar of pass gates on its left. The bar ends on a contact on the
# stage's gate above its nfet, so the input strip is split: its lower part joins the hole's tie to
# the bar, its upper part the gate contact to the island's tie, and the last pfet column of the
# pass gates stands in the gap between them. Returns the x of the output strip and the bar's end.
proc draw_split_stage {x0 hole_right {wn 0.64} {wp 1.00}} {
    set g [dt_stage_geometry $x0 $wn $wp]
    draw_dt_devices $g $hole_right
    draw_source_strips $g
    lassign [split_contact $g] bar_end cut_x1 cut_y1 pad_x1
    dict with g {
        rect locali [expr {$tie_x - $strip}] 1.515 [expr {$tie_x + $strip}] $pass::m_high
        rect locali [expr {$tie_x - $strip}] 5.78 [expr {$tie_x + $strip}] 9.395
        rect locali [expr {$tie_x - $strip}] 5.78 $contact_strip_x 6.47
        rect locali [expr {$drain_x - $strip}] 1.515 [expr {$drain_x + $strip}] 9.395

        # Contact m on the gate. It stays single, because a second cut beside it would meet the
        # last pfet gate or the hole's tie.
        rect poly $pad_x1 [expr {$cut_y1 - 0.05}] $gate_x2 [expr {$cut_y1 + $band::cut + 0.05}]
        rect pc $cut_x1 $cut_y1 [expr {$cut_x1 + $band::cut}] [expr {$cut_y1 + $band::cut}]
    }
    return [list [dict get $g drain_x] $bar_end]
}

# End of a poly jumper: a column of two contacts centred on x over a y span, on a poly pad and an
# li1 strip of their own
proc draw_jumper_end {x y1 y2} {
    set half [expr {$band::cut / 2.0 + 0.05}]
    rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    cut_column pc $x $y1 $y2 2
    rect locali [expr {$x - $pass::strip}] $y1 [expr {$x + $pass::strip}] $y2
}
