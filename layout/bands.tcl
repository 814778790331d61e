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

# Cut centres along one axis: count cuts of the exact size, spaced at the relaxed value, centred in a span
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
