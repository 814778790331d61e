# reed-slice band plan and drawing procedures

# Library-wide geometry in um
namespace eval band {
    variable pitch      10.88
    variable site       0.46
    variable rail       0.48
    variable li_rail    0.20
    variable dnwell_top 3.72
    variable ring_over  0.45
    variable hole_inset 1.08
    variable hole_low   1.08
    variable hole_high  2.64
    variable island_low 8.27
    variable island_high 10.22
    variable gate_length 0.17
    variable cut        0.17
    variable cut_space  0.19
}

# Set the box to a rectangle given in um, snapped to the 5 nm grid
# Snap every corner, because a stray digit of floating point makes Magic refine its internal grid.
proc um_box {x1 y1 x2 y2} {
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [format %.3fum [grid $value]]
    }
    box {*}$corners
}

# Paint one rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    paint $layer
}

# Erase one layer inside a rectangle given in um
proc unpaint {layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    erase $layer
}

# Place a labelled port on a rectangle
proc port_label {name layer x1 y1 x2 y2 index {use signal} {class input}} {
    um_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port use $use
    port class $class
}

# Lower edges of cuts along one axis: count cuts of the exact size, spaced at the relaxed value, centred in a span
proc cut_starts {low high count} {
    set size $band::cut
    set used [expr {$count * $size + ($count - 1) * $band::cut_space}]
    set first [expr {($low + $high - $used) / 2.0}]
    set starts {}
    for {set i 0} {$i < $count} {incr i} {
        lappend starts [expr {$first + $i * ($size + $band::cut_space)}]
    }
    return $starts
}

# Paint a column of square contacts centred on x, spread over a y span
proc cut_column {layer xc y1 y2 count} {
    set half [expr {$band::cut / 2.0}]
    foreach y [cut_starts $y1 $y2 $count] {
        rect $layer [expr {$xc - $half}] $y [expr {$xc + $half}] [expr {$y + $band::cut}]
    }
}

# Round a length to the 5 nm manufacturing grid
proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Rails: met1 and li1 on both edges, joined by an mcon at every site centre
proc draw_rails {width} {
    set half [expr {$band::rail / 2.0}]
    set li_half [expr {$band::li_rail / 2.0}]
    set top $band::pitch
    foreach {y net} [list 0 VGND $top VPWR] {
        rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        rect locali 0 [expr {$y - $li_half}] $width [expr {$y + $li_half}]
        set sites [expr {int(round($width / $band::site))}]
        for {set i 0} {$i < $sites} {incr i} {
            set xc [expr {($i + 0.5) * $band::site}]
            rect mcon [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
        }
    }
}

# Rail ports, labelled on met1 over the whole rail
proc rail_ports {width first_index} {
    set half [expr {$band::rail / 2.0}]
    set top $band::pitch
    port_label VPWR metal1 0 [expr {$top - $half}] $width [expr {$top + $half}] $first_index power inout
    port_label VGND metal1 0 [expr {-$half}] $width $half [expr {$first_index + 1}] ground inout
}

# Deep nwell band with its ring nwell, reaching the bottom and side edges
proc draw_dnwell_band {width} {
    set over $band::ring_over
    rect dnwell 0 0 $width $band::dnwell_top
    rect nwell [expr {-$over}] [expr {-$over}] [expr {$width + $over}] [expr {$band::dnwell_top + $over}]
}

# Isolated p-well hole in the ring nwell
proc draw_pwell_hole {x1 x2} {
    unpaint nwell $x1 $band::hole_low $x2 $band::hole_high
    rect pwell $x1 $band::hole_low $x2 $band::hole_high
}

# Fix the abstract outline to the rows' grid and name the site
proc fix_outline {width} {
    property generator "[info script], run by make layout"
    property LEFclass CORE
    property LEFsite reed_slice_site
    property LEFsymmetry "X Y"
    # Give the outline in lambda (0.01 um), because Magic scales this property to the file's units on save.
    property FIXED_BBOX [list 0 0 [expr {int(round($width / 0.01))}] [expr {int(round($band::pitch / 0.01))}]]
}

# Open an empty cell to draw in
proc start_cell {cell} {
    drc off
    load $cell -silent
    select top cell
    erase *
}

# Fix the outline and save the cell beside the drawing script that is running, then leave Magic
proc finish_cell {cell width} {
    fix_outline $width
    select top cell
    save [file join [file dirname [info script]] $cell.mag]
    puts "wrote $cell.mag"
    quit -noprompt
}

# Diffusion contacts that fit across a device of width w, at most two: the cuts keep the relaxed
# spacing and the kit's enclosure of 0.04 um by diffusion. Compare in nm, clear of rounding.
proc device_cuts {w} {
    set needed [expr {2 * $band::cut + $band::cut_space + 2 * 0.04}]
    expr {round($w * 1000) >= round($needed * 1000) ? 2 : 1}
}

# Geometry of one DT inverter stage moved right by x0, shared by every cell that draws its devices.
# The nfet and pfet widths default to those of dt_inv_1.
proc dt_stage_geometry {x0 {wn 0.64} {wp 1.00}} {
    set g [dict create x0 $x0 wn $wn wp $wp n_y1 1.54 p_y1 8.55 strip 0.10]
    dict set g n_y2 [expr {[dict get $g n_y1] + [dict get $g wn]}]
    dict set g p_y2 [expr {[dict get $g p_y1] + [dict get $g wp]}]
    dict set g n_cuts [device_cuts $wn]
    dict set g p_cuts [device_cuts $wp]

    # Outer edges of the device contacts, which the source strips cover by 0.08 um
    set starts [cut_starts [dict get $g n_y1] [dict get $g n_y2] [dict get $g n_cuts]]
    dict set g n_cut_top [expr {[lindex $starts end] + $band::cut}]
    dict set g p_cut_bottom [lindex [cut_starts [dict get $g p_y1] [dict get $g p_y2] [dict get $g p_cuts]] 0]

    set gate_x1 [expr {$x0 + 2.445}]
    set gate_x2 [expr {$gate_x1 + $band::gate_length}]
    dict set g gate_x1 $gate_x1
    dict set g gate_x2 $gate_x2
    dict set g diff_x1 [grid [expr {$gate_x1 - 0.305}]]
    dict set g diff_x2 [grid [expr {$gate_x2 + 0.305}]]
    dict set g source_x [grid [expr {$gate_x1 - 0.075 - $band::cut / 2.0}]]
    dict set g drain_x [grid [expr {$gate_x2 + 0.075 + $band::cut / 2.0}]]
    dict set g tie_x [expr {$x0 + 1.645}]
    dict set g contact_x [expr {$x0 + 2.05}]
    dict set g contact_strip_x [expr {$x0 + 2.155}]
    dict set g island [list [expr {$x0 + 1.19}] 8.30 [expr {$x0 + 3.17}] 9.80]
    return $g
}

# DT nfet of a stage in its own p-well hole, with its body tie on the tie strip's x
proc draw_dt_nfet {g hole_right} {
    dict with g {
        draw_pwell_hole [expr {$x0 + $band::hole_inset}] $hole_right
        rect ndiff $diff_x1 $n_y1 $diff_x2 $n_y2
        rect nmoslvt $gate_x1 $n_y1 $gate_x2 $n_y2
        cut_column ndc $source_x $n_y1 $n_y2 $n_cuts
        cut_column ndc $drain_x $n_y1 $n_y2 $n_cuts
        rect psd [expr {$tie_x - 0.205}] 1.475 [expr {$tie_x + 0.205}] 2.245
        cut_column psc $tie_x 1.475 2.245 2
    }
}

# DT pfet of a stage in its own nwell island, with its body tie on the tie strip's x
proc draw_dt_pfet {g} {
    dict with g {
        rect nwell {*}$island
        rect pdiff $diff_x1 $p_y1 $diff_x2 $p_y2
        rect pmos $gate_x1 $p_y1 $gate_x2 $p_y2
        cut_column pdc $source_x $p_y1 $p_y2 $p_cuts
        cut_column pdc $drain_x $p_y1 $p_y2 $p_cuts
        rect nsd [expr {$tie_x - 0.205}] 8.665 [expr {$tie_x + 0.205}] 9.435
        cut_column nsc $tie_x 8.665 9.435 2
    }
}

# Poly contact of a stage's gate over a y span, reached from the left
proc draw_gate_contact {g y1 y2} {
    rect poly [expr {[dict get $g x0] + 1.90}] $y1 [dict get $g gate_x2] $y2
    cut_column pc [dict get $g contact_x] $y1 $y2 2
}

# Devices of one DT stage: the nfet and the pfet with their body ties, the gate from one to the
# other and the gate contact in the substrate gap
proc draw_dt_devices {g hole_right} {
    draw_dt_nfet $g $hole_right
    draw_dt_pfet $g
    dict with g {
        rect poly $gate_x1 [expr {$n_y1 - 0.15}] $gate_x2 [expr {$p_y2 + 0.15}]
    }
    draw_gate_contact $g 5.78 6.47
}

# Source strips of a stage down to VGND and up to VPWR, each covering its contacts by 0.08 um
proc draw_source_strips {g} {
    dict with g {
        rect locali [expr {$source_x - $strip}] 0 [expr {$source_x + $strip}] [expr {$n_cut_top + 0.08}]
        rect locali [expr {$source_x - $strip}] [expr {$p_cut_bottom - 0.08}] [expr {$source_x + $strip}] $band::pitch
    }
}

# One DT inverter stage, as in dt_inv_1, moved right by x0: the nfet in its own p-well hole and the
# pfet in its own nwell island, each with a body tie to the gate on its left, the gate contact in
# the substrate gap, and the li1 strips of input, output and both sources. The hole's right edge is
# given, because a stage at a side edge keeps the hole 1.08 um inside it. The device widths
# default to those of dt_inv_1. Returns the x of the input strip and of the output strip.
proc draw_dt_stage {x0 hole_right {wn 0.64} {wp 1.00}} {
    set g [dt_stage_geometry $x0 $wn $wp]
    draw_dt_devices $g $hole_right

    # Input, output and source strips
    dict with g {
        rect locali [expr {$tie_x - $strip}] 1.515 [expr {$tie_x + $strip}] 9.395
        rect locali [expr {$tie_x - $strip}] 5.78 $contact_strip_x 6.47
        rect locali [expr {$drain_x - $strip}] 1.515 [expr {$drain_x + $strip}] 9.395
    }
    draw_source_strips $g
    return [list [dict get $g tie_x] [dict get $g drain_x]]
}

# Ring tie to VPWR in the upper ring part at x, on its own li1 strip up to the VPWR rail
proc draw_ring_tie {x} {
    rect nsd [expr {$x - 0.205}] 2.90 [expr {$x + 0.205}] 3.67
    cut_column nsc $x 2.90 3.67 2
    rect locali [expr {$x - 0.10}] 2.87 [expr {$x + 0.10}] $band::pitch
}

# Substrate tie to VGND in the substrate gap near the left edge, on an li1 strip down to VGND
proc draw_substrate_tie {{strip_top 5.80}} {
    rect psd 0.35 5.00 0.76 5.77
    cut_column psc 0.555 5.00 5.77 2
    rect locali 0.455 0 0.655 $strip_top
}

# A fill cell of some sites: rails and the deep nwell band carried to both side edges
proc draw_fill {cell sites} {
    set width [expr {$sites * $band::site}]
    start_cell $cell
    draw_rails $width
    draw_dnwell_band $width
    rail_ports $width 1
    finish_cell $cell $width
}

# Fingers of a stage's devices after the first, each one contact pitch right of the one before, so
# that each shares its left contact column with the finger before it. The p-well hole must already
# reach past the last finger, and the nwell island is widened here to hold it.
proc draw_dt_fingers {g count} {
    set pitch [expr {[dict get $g drain_x] - [dict get $g source_x]}]
    for {set k 1} {$k < $count} {incr k} {
        set f [dt_stage_geometry [expr {[dict get $g x0] + $k * $pitch}]]
        dict with f {
            rect ndiff $diff_x1 $n_y1 $diff_x2 $n_y2
            rect nmoslvt $gate_x1 $n_y1 $gate_x2 $n_y2
            cut_column ndc $drain_x $n_y1 $n_y2 2
            rect pdiff $diff_x1 $p_y1 $diff_x2 $p_y2
            rect pmos $gate_x1 $p_y1 $gate_x2 $p_y2
            cut_column pdc $drain_x $p_y1 $p_y2 2
        }
        lassign [dict get $g island] x1 y1
        lassign [dict get $f island] - - x2 y2
        rect nwell $x1 $y1 $x2 $y2
    }
}

# One DT inverter stage of several fingers, moved right by x0: the nfet fingers share one p-well
# hole and the pfet fingers one nwell island, each with its body tie to the gate on the left. The
# contact columns alternate between source and drain from a source on the left, so sources run
# to the rails and the drains are joined in the substrate gap. Returns the x of the input strip and
# of the first output strip.
proc draw_dt_fingered_stage {x0 count hole_right} {
    set g [dt_stage_geometry $x0]
    set pitch [expr {[dict get $g drain_x] - [dict get $g source_x]}]
    draw_dt_nfet $g $hole_right
    draw_dt_pfet $g
    draw_dt_fingers $g $count

    # Gates, joined by the poly of the gate contact
    for {set k 0} {$k < $count} {incr k} {
        set f [dt_stage_geometry [expr {$x0 + $k * $pitch}]]
        rect poly [dict get $f gate_x1] [expr {[dict get $f n_y1] - 0.15}] [dict get $f gate_x2] [expr {[dict get $f p_y2] + 0.15}]
    }
    draw_gate_contact $g 5.78 6.47
    rect poly [dict get $g gate_x1] 5.78 [dict get $f gate_x2] 6.47

    # Input strip and its join to the gate contact
    dict with g {
        rect locali [expr {$tie_x - $strip}] 1.515 [expr {$tie_x + $strip}] 9.395
        rect locali [expr {$tie_x - $strip}] 5.78 $contact_strip_x 6.47
    }

    # Source strips to the rails and drain strips, column by column
    set strip [dict get $g strip]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {[dict get $g source_x] + $k * $pitch}]
        if {$k % 2 == 0} {
            rect locali [expr {$x - $strip}] 0 [expr {$x + $strip}] [expr {[dict get $g n_y2] + 0.025}]
            rect locali [expr {$x - $strip}] [expr {[dict get $g p_y1] + 0.155}] [expr {$x + $strip}] $band::pitch
        } else {
            rect locali [expr {$x - $strip}] 1.515 [expr {$x + $strip}] 9.395
            set last_drain $x
        }
    }

    # Join the drain strips
    set first_drain [dict get $g drain_x]
    rect locali [expr {$first_drain - $strip}] 4.90 [expr {$last_drain + $strip}] 5.10
    return [list [dict get $g tie_x] $first_drain]
}
