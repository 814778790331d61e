# Relaxed-rule checker cases
# Writes the .mag layouts beside it, sized from the relaxed and contact tables; rerun with tclsh tests/cases/relaxed/make_cases.tcl ?FOLDER?.

set here [file dirname [file normalize [info script]]]
set spec [file join $here .. .. .. doc spec.rst]
set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : $here}]

# Magic types in the order Magic writes them, with their planes
set planes {
    dnwell dwell
    nwell well
    pwell well
    ndiff active
    ndiffc {active locali}
    psubdiff active
    poly active
    locali locali
    viali {locali metal1}
    metal1 metal1
    via1 {metal1 metal2}
    metal2 metal2
}

# Drawn type of each layer of the relaxed table
set drawn_type {
    diff ndiff tap psubdiff poly poly li1 locali met1 metal1 met2 metal2 nwell nwell dnwell dnwell
}

# Convert um to 0.005 um units
proc u {um} {
    expr {int(round($um * 200))}
}

# Spec tables

# Read the relaxed table and the contact table
proc read_spec {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set inside 0
    foreach line [split $text "\n"] {
        if {$line eq "Relaxed rules"} { set inside 1 }
        if {$line eq "How this is checked"} { set inside 0 }
        if {!$inside || ![string match "|*" $line]} continue
        set cells [lmap cell [lrange [split $line |] 1 end-1] { string trim $cell }]
        if {[llength $cells] == 5 && [regexp {^(\w+)\M.*\((\S+)\)$} [lindex $cells 1] -> kind rule]} {
            lassign $cells layer text kit margin value
            dict set ::relaxed "$layer $rule" $value
            if {![string match "* to *" $text]} { dict set ::relaxed "$layer $kind" $value }
        }
        if {[llength $cells] == 6 && [string is double -strict [lindex $cells 2]]} {
            lassign $cells cut types size border below above
            foreach type $types {
                dict set ::contacts $type [list cut $cut size $size border $border below $below above $above]
            }
        }
    }
    if {![info exists ::relaxed] || ![info exists ::contacts]} {
        error "no relaxed or contact table in $path"
    }
}

proc relaxed {layer rule} {
    dict get $::relaxed "$layer $rule"
}

# Painting

proc start {} {
    set ::paints {}
}

# Paint a rectangle in units; a later paint replaces earlier ones on its planes
proc place {type x1 y1 x2 y2} {
    lappend ::paints [list $type $x1 $y1 $x2 $y2]
}

# Paint a rectangle in um
proc paint {type x1 y1 x2 y2} {
    place $type [u $x1] [u $y1] [u $x2] [u $y2]
}

# Cut a type's area into maximal horizontal strips, top first, as Magic writes them
proc strips {type xs ys} {
    set plane [lindex [dict get $::planes $type] 0]
    set open {}
    set tiles {}
    for {set j [expr {[llength $ys] - 2}]} {$j >= 0} {incr j -1} {
        set y1 [lindex $ys $j]
        set y2 [lindex $ys $j+1]

        # Find the runs of this type in the band
        set runs {}
        set run_start ""
        for {set i 0} {$i < [llength $xs] - 1} {incr i} {
            set x1 [lindex $xs $i]
            set x2 [lindex $xs $i+1]
            set owner ""
            foreach paint $::paints {
                lassign $paint painted px1 py1 px2 py2
                if {$plane in [dict get $::planes $painted] && $px1 <= $x1 && $x2 <= $px2 && $py1 <= $y1 && $y2 <= $py2} {
                    set owner $painted
                }
            }
            if {$owner eq $type && $run_start eq ""} { set run_start $x1 }
            if {$owner ne $type && $run_start ne ""} {
                lappend runs [list $run_start $x1]
                set run_start ""
            }
        }
        if {$run_start ne ""} { lappend runs [list $run_start [lindex $xs end]] }

        # Extend the strips above that have the same extent
        set continued {}
        foreach run $runs {
            if {[dict exists $open $run]} {
                dict set continued $run [lreplace [dict get $open $run] 1 1 $y1]
            } else {
                dict set continued $run [list $y2 $y1]
            }
        }
        dict for {run span} $open {
            if {![dict exists $continued $run]} { lappend tiles [list {*}$run {*}$span] }
        }
        set open $continued
    }
    dict for {run span} $open { lappend tiles [list {*}$run {*}$span] }
    set rects [lmap tile $tiles { lassign $tile x1 x2 top bottom; list $x1 $bottom $x2 $top }]
    return [lsort -integer -decreasing -index 3 [lsort -integer -index 0 $rects]]
}

# Write the painted layout as NAME.mag
proc save {name} {
    set xs {}
    set ys {}
    foreach paint $::paints {
        lassign $paint type x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set text "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    dict for {type plane} $::planes {
        set rects [strips $type $xs $ys]
        if {[llength $rects] == 0} continue
        append text "<< $type >>\n"
        foreach rect $rects { append text "rect [join $rect { }]\n" }
    }
    append text "<< end >>\n"
    set handle [open [file join $::folder $name.mag] w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $name.mag"
}

# Shapes

# Paint a deep nwell with its nwell, and a p-well hole unless hole is empty
# Margins and insets are given as {left bottom right top}.
proc tub {x y width height margins hole} {
    lassign $margins left bottom right top
    paint dnwell $x $y [expr {$x + $width}] [expr {$y + $height}]
    paint nwell [expr {$x - $left}] [expr {$y - $bottom}] [expr {$x + $width + $right}] [expr {$y + $height + $top}]
    if {[llength $hole] > 0} {
        lassign $hole left bottom right top
        paint pwell [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $width - $right}] [expr {$y + $height - $top}]
    }
}

# Paint cuts with the layers below and above them
# Each cut is given by its lower left corner in um; reach stretches both layers to the right.
proc landing {type corners {reach 0}} {
    set contact [dict get $::contacts $type]
    set size [u [dict get $contact size]]
    set border [u [dict get $contact border]]
    set xs [lmap corner $corners { u [lindex $corner 0] }]
    set ys [lmap corner $corners { u [lindex $corner 1] }]
    set x1 [tcl::mathfunc::min {*}$xs]
    set y1 [tcl::mathfunc::min {*}$ys]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $size}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + $size}]

    # Enclose by the larger kit value all round, widened where one cut would leave the layer too narrow
    foreach side {below above} {
        set values [lassign [dict get $contact $side] layer]
        set least [expr {([u [relaxed $layer width]] - $size + 1) / 2}]
        set enclosure [expr {max([u [tcl::mathfunc::max {*}$values]], $least)}]
        place [dict get $::drawn_type $layer] [expr {$x1 - $enclosure}] [expr {$y1 - $enclosure}] \
            [expr {$x2 + $enclosure + [u $reach]}] [expr {$y2 + $enclosure}]
    }

    # Paint each cut's area, which holds exactly one cut
    foreach x $xs y $ys {
        place $type [expr {$x - $border}] [expr {$y - $border}] [expr {$x + $size + $border}] [expr {$y + $size + $border}]
    }
}

# Cases

read_spec $spec
file mkdir $folder
set nwell_over [relaxed nwell nwell.5]
set hole_inset [relaxed dnwell nwell.6]
set tub_size [expr {2 * $hole_inset + 2 * [relaxed nwell spacing]}]
set ring [list $nwell_over $nwell_over $nwell_over $nwell_over]
set hole [list $hole_inset $hole_inset $hole_inset $hole_inset]

# Width and spacing of the drawn layers
foreach layer {diff tap poly li1 met1 met2 nwell} {
    set type [dict get $drawn_type $layer]
    set width [relaxed $layer width]
    set space [relaxed $layer spacing]
    set length [expr {max(1.0, 2 * $width)}]
    foreach case {at below} value [list $width [expr {$width - 0.005}]] {
        start
        paint $type 0 0 $value $length
        save ${layer}_width_$case
    }
    foreach case {at below} value [list $space [expr {$space - 0.005}]] {
        start
        paint $type 0 0 [expr {2 * $width}] $length
        paint $type [expr {2 * $width + $value}] 0 [expr {4 * $width + $value}] $length
        save ${layer}_spacing_$case
    }
}

# Deep nwell width, fully under nwell, because a hole in so narrow a band would be narrower than the nwell spacing
set width [relaxed dnwell width]
foreach case {at below} value [list $width [expr {$width - 0.005}]] {
    start
    tub 0 0 $value [expr {2 * $width}] $ring {}
    save dnwell_width_$case
}

# Deep nwell spacing between two tubs
set space [relaxed dnwell spacing]
foreach case {at below} value [list $space [expr {$space - 0.005}]] {
    start
    tub 0 0 $tub_size $tub_size $ring $hole
    tub [expr {$tub_size + $value}] 0 $tub_size $tub_size $ring $hole
    save dnwell_spacing_$case
}

# Nwell enclosure of deep nwell, short on the left
foreach case {at below} value [list $nwell_over [expr {$nwell_over - 0.005}]] {
    start
    tub 0 0 $tub_size $tub_size [lreplace $ring 0 0 $value] $hole
    save nwell_enclosure_$case
}

# Deep nwell enclosure of the hole, short on the left
foreach case {at below} value [list $hole_inset [expr {$hole_inset - 0.005}]] {
    start
    tub 0 0 $tub_size $tub_size $ring [lreplace $hole 0 0 $value]
    save dnwell_enclosure_$case
}

# Nwell island beside a tub
set space [relaxed nwell nwell.7]
set island [expr {2 * [relaxed nwell width]}]
foreach case {at below} value [list $space [expr {$space - 0.005}]] {
    start
    tub 0 0 $tub_size $tub_size $ring $hole
    set x [expr {$tub_size + $value}]
    set y [expr {($tub_size - $island) / 2}]
    paint nwell $x $y [expr {$x + $island}] [expr {$y + $island}]
    save nwell_dnwell_spacing_$case
}

# Cut spacing of two cuts on one landing
foreach {layer type} {licon ndiffc mcon viali via via1} {
    set size [dict get $contacts $type size]
    set space [relaxed $layer spacing]
    foreach case {at below} value [list $space [expr {$space - 0.005}]] {
        start
        landing $type [list {0 0} [list [expr {$size + $value}] 0]]
        save ${layer}_spacing_$case
    }
}

# Single cuts with and without room for a second
foreach {layer type} {licon ndiffc mcon viali via via1} {
    set size [dict get $contacts $type size]
    set space [relaxed $layer spacing]
    start
    landing $type {{0 0}} [expr {2 * ($size + $space)}]
    save ${layer}_contacts_room
    start
    landing $type {{0 0}}
    save ${layer}_contacts_noroom
}

# Corners

# Legs in grid units of the diagonal nearest to 45 degrees whose length is exactly a whole number of units
proc legs {length} {
    set found {}
    for {set short 1} {2 * $short * $short <= $length * $length} {incr short} {
        set long [expr {isqrt($length * $length - $short * $short)}]
        if {$long * $long + $short * $short == $length * $length} { set found [list $long $short] }
    }
    if {$found eq ""} { error "no diagonal on the 0.005 um grid is exactly $length units long" }
    return $found
}

# Corners that line up, the second shape up and to the right with its bottom edge on the line of the first's top edge
foreach layer {diff tap poly li1 met1 met2 nwell} {
    set type [dict get $drawn_type $layer]
    set width [relaxed $layer width]
    set space [relaxed $layer spacing]
    set length [expr {max(1.0, 2 * $width)}]
    foreach case {at below} value [list $space [expr {$space - 0.005}]] {
        start
        paint $type 0 0 [expr {2 * $width}] $length
        paint $type [expr {2 * $width + $value}] $length [expr {4 * $width + $value}] [expr {2 * $length}]
        save ${layer}_spacing_corner_$case
    }
}

# Corners that line up across y, the second shape up and to the left with its right edge on the line of the first's left edge
set width [relaxed met1 width]
set space [relaxed met1 spacing]
set length [expr {max(1.0, 2 * $width)}]
foreach case {at below} value [list $space [expr {$space - 0.005}]] {
    start
    paint metal1 0 0 [expr {2 * $width}] $length
    paint metal1 [expr {-2 * $width}] [expr {$length + $value}] 0 [expr {2 * $length + $value}]
    save met1_spacing_corner_y_$case
}

# Corners that touch at one point
start
paint metal1 0 0 [expr {2 * $width}] $length
paint metal1 [expr {2 * $width}] $length [expr {4 * $width}] [expr {2 * $length}]
save met1_spacing_corner_touch

# One shape whose bar, as high as the relaxed width, joins two corners on one vertical line
set width [relaxed diff width]
set length [expr {max(1.0, 2 * $width)}]
start
paint ndiff 0 0 [expr {2 * $width}] $length
paint ndiff 0 $length [expr {4 * $width}] [expr {$length + $width}]
paint ndiff [expr {2 * $width}] [expr {$length + $width}] [expr {4 * $width}] [expr {2 * $length + $width}]
save diff_spacing_corner_bar

# One shape in a Z: the inner corners of a 0.20 um bar lie 0.10 um apart in x, so the line between
# them runs through the shape and no spacing lies between them
start
paint ndiff 0 0 [expr {2 * $width}] $length
paint ndiff 0 $length [expr {4 * $width + 0.1}] [expr {$length + 0.2}]
paint ndiff [expr {2 * $width + 0.1}] [expr {$length + 0.2}] [expr {4 * $width + 0.1}] [expr {2 * $length + 0.2}]
save diff_spacing_corner_z

# Diagonal corners exactly at the relaxed spacing, and one grid step closer in x
lassign [legs [u [relaxed diff spacing]]] across_x across_y
set side_x [u [expr {2 * $width}]]
set side_y [u $length]
foreach case {at below} step {0 1} {
    start
    place ndiff 0 0 $side_x $side_y
    set x [expr {$side_x + $across_x - $step}]
    set y [expr {$side_y + $across_y}]
    place ndiff $x $y [expr {$x + $side_x}] [expr {$y + $side_y}]
    save diff_spacing_diagonal_$case
}

# Cuts on one landing whose corners line up
foreach {layer type} {licon ndiffc mcon viali via via1} {
    set size [dict get $contacts $type size]
    set space [relaxed $layer spacing]
    foreach case {at below} value [list $space [expr {$space - 0.005}]] {
        start
        landing $type [list {0 0} [list [expr {$size + $value}] $size]]
        save ${layer}_spacing_corner_$case
    }
}

# Deep nwell tubs whose corners line up
set space [relaxed dnwell spacing]
foreach case {at below} value [list $space [expr {$space - 0.005}]] {
    start
    tub 0 0 $tub_size $tub_size $ring $hole
    tub [expr {$tub_size + $value}] $tub_size $tub_size $tub_size $ring $hole
    save dnwell_spacing_corner_$case
}

# Nwell island whose corner lines up with the corner of a tub's deep nwell
set space [relaxed nwell nwell.7]
foreach case {at below} value [list $space [expr {$space - 0.005}]] {
    start
    tub 0 0 $tub_size $tub_size $ring $hole
    set x [expr {$tub_size + $value}]
    paint nwell $x $tub_size [expr {$x + $island}] [expr {$tub_size + $island}]
    save nwell_dnwell_spacing_corner_$case
}
