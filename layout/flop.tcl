# reed-slice flip-flop drawing procedures

# Column and routing geometry in um, across from a column's tie and up from the VGND edge
namespace eval flop {
    variable tie_width     0.17
    variable tie_height    0.77
    variable tie_space     0.29
    variable reach         0.145
    variable pitch         0.49
    variable split         0.58
    variable gate_offset   0.16
    variable endcap        0.15
    variable overhang      0.25
    variable step          0.01
    variable hole_margin   0.36
    variable island_margin 0.25
    variable island_space  1.32
    variable hole_space    0.89
    variable island_edge   0.66
    variable strip         0.10
    variable li_space      0.19
    variable n_centre      1.86
    variable p_low         8.55
    variable hole_bar      {2.43 2.60}
    variable hole_pad      {2.43 3.12}
    variable island_bar    {8.23 8.40}
    variable island_pad    {7.71 8.40}
    variable gate_contact  {5.78 6.47}
    variable contact_from  0.405
    variable contact_pad   0.255
    variable level_low     3.40
    variable level_pitch   0.40
    variable pad_below     0.26
    variable pad_above     0.43
    variable pad_half      0.135
}

# Bottom of a poly track of the channel between the holes and the islands
proc flop::level {k} {
    expr {$flop::level_low + $k * $flop::level_pitch}
}

# Vertical li1 strip centred on x
proc flop::strip {x y1 y2} {
    rect locali [expr {$x - $flop::strip}] $y1 [expr {$x + $flop::strip}] $y2
}

# Horizontal li1 run from one strip centre to another
proc flop::run {x1 x2 y1 y2} {
    rect locali [expr {min($x1, $x2) - $flop::strip}] $y1 [expr {max($x1, $x2) + $flop::strip}] $y2
}

# Poly track of the channel at level k between two pad centres
proc flop::track {k x1 x2} {
    set y [level $k]
    rect poly [expr {min($x1, $x2)}] $y [expr {max($x1, $x2)}] [expr {$y + $band::gate_length}]
}

# Two poly contacts on a strip at level k, on a pad that reaches past the track on both sides
proc flop::pad {x k} {
    set y1 [expr {[level $k] - $flop::pad_below}]
    set y2 [expr {[level $k] + $flop::pad_above}]
    rect poly [expr {$x - $flop::pad_half}] $y1 [expr {$x + $flop::pad_half}] $y2
    cut_column pc $x $y1 $y2 2
    strip $x $y1 $y2
}

# Lowest and highest edge of the li1 that covers a column of contacts over a span
proc flop::contact_li {low high count} {
    lassign [cut_reach $low $high $count] first last
    list [expr {$first - 0.08}] [expr {$last + 0.08}]
}

# Nfet and pfet spans of a device width: nfets centred in the hole, pfets on the island's floor
proc flop::n_span {w} {
    list [grid [expr {$flop::n_centre - $w / 2.0}]] [grid [expr {$flop::n_centre + $w / 2.0}]]
}
proc flop::p_span {w} {
    list $flop::p_low [grid [expr {$flop::p_low + $w}]]
}

# Geometry of one DT gate net's column: a p-well hole of nfets under an nwell island of pfets,
# each with its body tie at tie_x on the left. Each row is a list of diffusions, each a list of
# finger widths; both rows have the same shape, so each contact column serves both. The columns
# listed in rails are sources. With gate through, each finger runs from the nfet to the pfet and
# takes the gate contact in the channel; with gate bars, poly bars beside the rows join the
# fingers to the tie strip and leave the channel to the poly tracks.
proc flop::column {tie_x hole island rails gate} {
    if {$gate ni {through bars}} { error "gate must be through or bars, not $gate" }
    if {[llength $hole] != [llength $island]} { error "hole and island differ in their diffusions" }
    foreach n_diffusion $hole p_diffusion $island {
        if {[llength $n_diffusion] != [llength $p_diffusion]} { error "hole and island differ in their fingers" }
    }
    variable tie_width
    variable tie_height

    # Contact columns and fingers, left to right
    set x [expr {$tie_x + $tie_width / 2.0 + $flop::tie_space + $flop::reach}]
    set columns {}
    set fingers {}
    set contacts {}
    foreach n_diffusion $hole p_diffusion $island {
        set count [llength $n_diffusion]
        lappend columns [grid $x]
        for {set k 0} {$k < $count} {incr k} {
            set wn [lindex $n_diffusion $k]
            set wp [lindex $p_diffusion $k]

            # Move a finger of another width a step further, so that the wider diffusion keeps its
            # overhang of the gate and its spacing from the narrower finger's poly
            if {$k > 0 && ($wn != [lindex $n_diffusion $k-1] || $wp != [lindex $p_diffusion $k-1])} {
                lset columns end [grid [expr {$x + $flop::step / 2.0}]]
                lset fingers end [dict replace [lindex $fingers end] right [lindex $columns end]]
                set x [expr {$x + $flop::step}]
            }
            set g1 [grid [expr {$x + $flop::gate_offset}]]
            set left [expr {$k == 0 ? $x - $flop::reach : [lindex $columns end]}]
            set x [expr {$x + $flop::pitch}]
            set right [expr {$k == $count - 1 ? $x + $flop::reach : $x}]
            lappend fingers [dict create wn $wn wp $wp g1 $g1 g2 [grid [expr {$g1 + $band::gate_length}]] \
                left [grid $left] right [grid $right]]
            lappend columns [grid $x]
        }

        # Each contact column within the narrower of the fingers beside it
        for {set c 0} {$c <= $count} {incr c} {
            set near [lrange [lrange $fingers end-[expr {$count - 1}] end] [expr {max(0, $c - 1)}] [expr {min($c, $count - 1)}]]
            lappend contacts [list [tcl::mathfunc::min {*}[lmap f $near { dict get $f wn }]] \
                [tcl::mathfunc::min {*}[lmap f $near { dict get $f wp }]]]
        }
        set x [expr {$x + $flop::split}]
    }
    set last [dict get [lindex $fingers end] right]

    # Hole and island edges
    set tie_top [expr {$flop::p_low + $tie_height}]
    set p_top $tie_top
    foreach f $fingers { set p_top [expr {max($p_top, [lindex [p_span [dict get $f wp]] 1])}] }
    set hole [list [grid [expr {$tie_x - $tie_width / 2.0 - $flop::hole_margin}]] [grid [expr {$last + $flop::hole_margin}]]]
    set island [list [grid [expr {$tie_x - $tie_width / 2.0 - $flop::island_margin}]] [grid [expr {$last + $flop::island_margin}]]]
    set island_rows [list [expr {$flop::p_low - $flop::island_margin}] [expr {$p_top + $flop::island_margin}]]

    # Li1 over each contact column and over the ties
    set hole_li {}
    set island_li {}
    foreach pair $contacts {
        lassign $pair wn wp
        lappend hole_li [contact_li {*}[n_span $wn] [device_cuts $wn]]
        lappend island_li [contact_li {*}[p_span $wp] [device_cuts $wp]]
    }
    set n_tie [list [expr {$flop::n_centre - $tie_height / 2.0}] [expr {$flop::n_centre + $tie_height / 2.0}]]
    set p_tie [list $flop::p_low $tie_top]
    set tie_li [list [lindex [contact_li {*}$n_tie 2] 0] [lindex [contact_li {*}$p_tie 2] 1]]

    dict create tie $tie_x fingers $fingers columns $columns contacts $contacts rails $rails gate $gate \
        hole_li $hole_li island_li $island_li tie_li $tie_li n_tie $n_tie p_tie $p_tie \
        hole $hole island $island island_rows $island_rows
}

# Draw a column from its geometry
proc flop::draw_column {column} {
    variable strip
    dict with column {}

    # Hole and island
    draw_pwell_hole {*}$hole
    rect nwell [lindex $island 0] [lindex $island_rows 0] [lindex $island 1] [lindex $island_rows 1]

    # Diffusions and gates; where fingers of one diffusion differ in width, the wider reaches past
    # the shared contacts only by the overhang of its gate
    set k 0
    foreach f $fingers {
        dict with f {}
        lassign [n_span $wn] n1 n2
        lassign [p_span $wp] p1 p2
        set n_left $left
        set n_right $right
        set p_left $left
        set p_right $right
        if {$k > 0 && [dict get [lindex $fingers $k-1] right] == $left} {
            set before [lindex $fingers $k-1]
            if {$wn > [dict get $before wn]} { set n_left [grid [expr {$g1 - $flop::overhang}]] }
            if {$wp > [dict get $before wp]} { set p_left [grid [expr {$g1 - $flop::overhang}]] }
        }
        if {$k < [llength $fingers] - 1 && [dict get [lindex $fingers $k+1] left] == $right} {
            set after [lindex $fingers $k+1]
            if {$wn > [dict get $after wn]} { set n_right [grid [expr {$g2 + $flop::overhang}]] }
            if {$wp > [dict get $after wp]} { set p_right [grid [expr {$g2 + $flop::overhang}]] }
        }
        rect ndiff $n_left $n1 $n_right $n2
        rect nmoslvt $g1 $n1 $g2 $n2
        rect pdiff $p_left $p1 $p_right $p2
        rect pmos $g1 $p1 $g2 $p2
        if {$gate eq "through"} {
            rect poly $g1 [expr {$n1 - $flop::endcap}] $g2 [expr {$p2 + $flop::endcap}]
        } else {
            rect poly $g1 [expr {$n1 - $flop::endcap}] $g2 [lindex $flop::hole_bar 1]
            rect poly $g1 [lindex $flop::island_bar 0] $g2 [expr {$p2 + $flop::endcap}]
        }
        incr k
    }

    # Diffusion contacts and their li1
    foreach x $columns pair $contacts n_li $hole_li p_li $island_li {
        lassign $pair wn wp
        cut_column ndc $x {*}[n_span $wn] [device_cuts $wn]
        cut_column pdc $x {*}[p_span $wp] [device_cuts $wp]
        strip $x {*}$n_li
        strip $x {*}$p_li
    }

    # Sources to the rails
    foreach c $rails {
        set x [lindex $columns $c]
        strip $x 0 [lindex $hole_li $c 1]
        strip $x [lindex $island_li $c 0] $band::pitch
    }

    # Body ties and the tie strip
    set half [expr {$flop::tie_width / 2.0}]
    rect psd [expr {$tie - $half}] [lindex $n_tie 0] [expr {$tie + $half}] [lindex $n_tie 1]
    cut_column psc $tie {*}$n_tie 2
    rect nsd [expr {$tie - $half}] [lindex $p_tie 0] [expr {$tie + $half}] [lindex $p_tie 1]
    cut_column nsc $tie {*}$p_tie 2
    strip $tie {*}$tie_li

    # Gate to the tie strip
    set last_gate [dict get [lindex $fingers end] g2]
    if {$gate eq "through"} {
        lassign $flop::gate_contact y1 y2
        set contact_x [expr {$tie + $flop::contact_from}]
        rect poly [expr {$tie + $flop::contact_pad}] $y1 $last_gate $y2
        cut_column pc $contact_x $y1 $y2 2
        rect locali [expr {$tie - $strip}] $y1 [expr {$contact_x + $band::cut / 2.0 + 0.02}] $y2
    } else {
        foreach bar [list $flop::hole_bar $flop::island_bar] pad [list $flop::hole_pad $flop::island_pad] {
            rect poly [expr {$tie - $flop::pad_half}] [lindex $bar 0] $last_gate [lindex $bar 1]
            rect poly [expr {$tie - $flop::pad_half}] [lindex $pad 0] [expr {$tie + $flop::pad_half}] [lindex $pad 1]
            cut_column pc $tie {*}$pad 2
        }
    }
}

# Tie of the next column, by the nwell spacing of the islands and the nwell width between holes
proc flop::next_tie {column} {
    set half [expr {$flop::tie_width / 2.0}]
    set by_island [expr {[lindex [dict get $column island] 1] + $flop::island_space + $flop::island_margin + $half}]
    set by_hole [expr {[lindex [dict get $column hole] 1] + $flop::hole_space + $flop::hole_margin + $half}]
    grid [expr {max($by_island, $by_hole)}]
}

# Tie of the first column, with its hole and island inside the left edge
proc flop::first_tie {} {
    set half [expr {$flop::tie_width / 2.0}]
    grid [expr {max($band::hole_inset + $flop::hole_margin, $flop::island_edge + $flop::island_margin) + $half}]
}

# Width of a cell that ends with this column: whole sites past its hole and its island
proc flop::cell_width {column} {
    set edge [expr {max([lindex [dict get $column hole] 1] + $band::hole_inset, [lindex [dict get $column island] 1] + $flop::island_edge)}]
    expr {int(ceil($edge / $band::site - 1e-6)) * $band::site}
}

# Contact column k of a column, and the li1 span over its contacts in the hole or the island
proc flop::at {column k} {
    lindex [dict get $column columns] $k
}
proc flop::hole_li {column k} {
    lindex [dict get $column hole_li] $k
}
proc flop::island_li {column k} {
    lindex [dict get $column island_li] $k
}

# Inverter output: the drain column's strip from the nfet's contacts to the pfet's
proc flop::output {column k} {
    strip [at $column $k] [lindex [hole_li $column $k] 0] [lindex [island_li $column $k] 1]
}
