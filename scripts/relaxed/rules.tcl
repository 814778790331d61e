# Relaxed-rule checking procedures
# Geometry is Manhattan and held in whole nanometres: a rectangle is {x1 y1 x2 y2}.

source [file join [file dirname [file dirname [file normalize [info script]]]] magfile.tcl]

namespace eval relaxed {}

# Rows of the grid table of an reStructuredText file whose header row has these cells
proc relaxed::grid_rows {text header} {
    set rows {}
    set inside 0
    foreach line [split $text "\n"] {
        if {![regexp {^\|(.*)\|\s*$} $line -> body]} {
            if {$inside && ![regexp {^\+[-=+]+\+\s*$} $line]} { set inside 0 }
            continue
        }
        set cells [lmap cell [split $body |] { string trim $cell }]
        if {$cells eq $header} { set inside 1; set rows {}; continue }
        if {$inside} { lappend rows $cells }
    }
    return $rows
}

# A length in um, as whole nanometres
proc relaxed::nm {text where} {
    if {![string is double -strict $text]} { error "$where: $text is no length in um" }
    return [expr {round($text * 1000.0)}]
}

# The relaxed values, cut table and layer table of the specification
proc relaxed::read_spec {path} {
    if {![file readable $path]} { error "cannot read the specification $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rules [grid_rows $text {layer {rule kind} {kit value} margin {relaxed value}}]
    set cuts [grid_rows $text {cut {Magic types} size border {layer below} {layer above}}]
    set layers [grid_rows $text {layer {Magic types}}]
    foreach {name found} [list "relaxed-rule table" $rules "contact table" $cuts "layer table" $layers] {
        if {[llength $found] == 0} { error "$path has no $name" }
    }
    set spec [dict create rules {} cuts {} layers {}]
    foreach row $rules {
        if {[llength $row] != 5} { error "$path: a row of the relaxed-rule table has [llength $row] cells: $row" }
        lassign $row layer kind kit margin value
        if {![regexp {^(.+?) \((\S+)\)$} $kind -> what rule]} { error "$path: rule kind $kind names no rule in parentheses" }
        set relaxed [nm $value "$path, $layer $kind"]
        if {$relaxed != [nm $kit "$path, $layer $kind"] + [nm $margin "$path, $layer $kind"]} {
            error "$path: $layer $kind gives $value, which is not $kit plus $margin"
        }
        dict lappend spec rules [dict create layer $layer what $what rule $rule value $relaxed kit [nm $kit $path]]
    }
    foreach row $cuts {
        if {[llength $row] != 6} { error "$path: a row of the contact table has [llength $row] cells: $row" }
        lassign $row cut types size border below above
        if {[llength $below] != 3 || [llength $above] != 3} { error "$path: contact row $cut does not give a layer and two enclosures each side" }
        dict lappend spec cuts [dict create cut $cut types $types size [nm $size $path] border [nm $border $path] \
            below [lindex $below 0] below_enclosure [list [nm [lindex $below 1] $path] [nm [lindex $below 2] $path]] \
            above [lindex $above 0] above_enclosure [list [nm [lindex $above 1] $path] [nm [lindex $above 2] $path]]]
    }
    foreach row $layers {
        if {[llength $row] != 2} { error "$path: a row of the layer table has [llength $row] cells: $row" }
        dict set spec layers [lindex $row 0] [lindex $row 1]
    }
    return $spec
}

# Rectangles of each Magic type in a flat .mag file, in nanometres
proc relaxed::read_mag {path} {
    set lines [mag_lines $path]
    set scale 10
    set types {}
    set type ""
    foreach line $lines {
        if {[regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> over under]} {
            if {$under == 0 || (10 * $over) % $under} { error "$path has a magscale of $over $under, which is off the 5 nm grid" }
            set scale [expr {10 * $over / $under}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> type]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)$} $line -> x1 y1 x2 y2]} {
            if {$type in {"" labels properties end}} { error "$path has a rect outside any layer" }
            if {$type eq "checkpaint"} { continue }
            dict lappend types $type [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        } elseif {[regexp {^use } $line]} {
            error "$path is hierarchical; the checker reads flat cells only"
        }
    }
    if {[dict size $types] == 0} { error "$path holds no shapes" }
    return $types
}

# Width of a cell's outline, from the FIXED_BBOX property of its .mag, in nanometres
proc relaxed::outline_width {path} {
    set scale 10
    set width ""
    foreach line [mag_lines $path] {
        if {[regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> over under]} { set scale [expr {10 * $over / $under}] }
        if {[regexp {^string FIXED_BBOX (-?[0-9]+) -?[0-9]+ (-?[0-9]+) -?[0-9]+$} $line -> x1 x2]} { set width [expr {$x2 - $x1}] }
    }
    if {$width eq ""} { error "$path gives no FIXED_BBOX outline" }
    return [expr {$width * $scale}]
}

# Shapes of cells laid side by side in a row, each by its outline, as one flat layout
proc relaxed::row {paths} {
    set types {}
    set x 0
    foreach path $paths {
        dict for {type rects} [read_mag $path] {
            foreach r $rects {
                lassign $r x1 y1 x2 y2
                dict lappend types $type [list [expr {$x1 + $x}] $y1 [expr {$x2 + $x}] $y2]
            }
        }
        incr x [outline_width $path]
    }
    return $types
}

# Rectangles of a layer made of several Magic types
proc relaxed::layer {types names} {
    set rects {}
    foreach name $names {
        if {[dict exists $types $name]} { lappend rects {*}[dict get $types $name] }
    }
    return $rects
}

# Whether two rectangles overlap or touch
proc relaxed::touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2 && !(($ax1 == $bx2 || $bx1 == $ax2) && ($ay1 == $by2 || $by1 == $ay2))}
}

# Whether two rectangles share area
proc relaxed::overlapping {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

# Connected pieces of a set of rectangles, as lists of rectangles
proc relaxed::pieces {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} { lappend parent $i }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[touching [lindex $rects $i] [lindex $rects $j]]} {
                set a [root $parent $i]
                set b [root $parent $j]
                if {$a != $b} { lset parent $a $b }
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} { dict lappend groups [root $parent $i] [lindex $rects $i] }
    return [dict values $groups]
}

proc relaxed::root {parent i} {
    while {[lindex $parent $i] != $i} { set i [lindex $parent $i] }
    return $i
}

# Parts of an interval not covered by a list of intervals
proc relaxed::uncovered {low high covers} {
    set parts [list [list $low $high]]
    foreach cover $covers {
        lassign $cover c1 c2
        set next {}
        foreach part $parts {
            lassign $part p1 p2
            if {$c2 <= $p1 || $c1 >= $p2} { lappend next $part; continue }
            if {$c1 > $p1} { lappend next [list $p1 $c1] }
            if {$c2 < $p2} { lappend next [list $c2 $p2] }
        }
        set parts $next
    }
    return $parts
}

# Merge touching intervals
proc relaxed::merged {intervals} {
    set out {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval a b
        if {[llength $out] && $a <= [lindex $out end 1]} {
            lset out end 1 [expr {max([lindex $out end 1], $b)}]
        } else {
            lappend out [list $a $b]
        }
    }
    return $out
}

# Boundary edges of the union of rectangles: {side position low high}, where side names the
# side of the shape that the edge bounds (left, right, bottom, top)
proc relaxed::edges {rects} {
    set found {}
    foreach side {left right bottom top} {
        set by_position {}
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            switch $side {
                left   { set at $x1; set low $y1; set high $y2 }
                right  { set at $x2; set low $y1; set high $y2 }
                bottom { set at $y1; set low $x1; set high $x2 }
                top    { set at $y2; set low $x1; set high $x2 }
            }
            # Other rectangles that cover the outer side of this edge
            set covers {}
            foreach s $rects {
                lassign $s sx1 sy1 sx2 sy2
                switch $side {
                    left   { if {$sx1 < $at && $sx2 >= $at} { lappend covers [list $sy1 $sy2] } }
                    right  { if {$sx1 <= $at && $sx2 > $at} { lappend covers [list $sy1 $sy2] } }
                    bottom { if {$sy1 < $at && $sy2 >= $at} { lappend covers [list $sx1 $sx2] } }
                    top    { if {$sy1 <= $at && $sy2 > $at} { lappend covers [list $sx1 $sx2] } }
                }
            }
            foreach part [uncovered $low $high $covers] { dict lappend by_position $at $part }
        }
        dict for {at parts} $by_position {
            foreach part [merged $parts] {
                if {[lindex $part 1] > [lindex $part 0]} { lappend found [list $side $at {*}$part] }
            }
        }
    }
    return $found
}

# Whether an edge of the given sides lies strictly between two positions over an interval
proc relaxed::between {edges sides from to low high} {
    foreach edge $edges {
        lassign $edge side at a b
        if {$side ni $sides || $at <= $from || $at >= $to} { continue }
        if {$a < $high && $b > $low} { return 1 }
    }
    return 0
}

# Pairs of facing edges closer than a distance: for a width, each shape's inner sides; for a
# spacing, the outer sides of neighbours and notches, with corners measured straight across,
# including corners that line up and corners that touch
proc relaxed::closer {edges kind distance} {
    set found {}
    foreach axis {x y} {
        if {$axis eq "x"} { lassign {left right} lower upper } else { lassign {bottom top} lower upper }
        if {$kind eq "width"} { set first $lower; set second $upper } else { set first $upper; set second $lower }
        foreach e1 $edges {
            lassign $e1 s1 a p q
            if {$s1 ne $first} { continue }
            foreach e2 $edges {
                lassign $e2 s2 b s t
                if {$s2 ne $second || $b < $a} { continue }
                set gap [expr {max($s, $p) - min($t, $q)}]
                set across [expr {$b - $a}]

                # Leave edges on one line to the other axis unless their corners touch. Measured
                # here, they could be the two ends of one shape's bar.
                if {$across == 0 && $gap != 0} { continue }

                if {$gap < 0} {
                    if {$across >= $distance} { continue }
                    set low [expr {max($p, $s)}]
                    set high [expr {min($q, $t)}]
                    if {[between $edges [list $lower $upper] $a $b $low $high]} { continue }
                    set measured $across
                } else {
                    if {$kind eq "width"} { continue }
                    set measured [expr {sqrt(double($across) * $across + double($gap) * $gap)}]
                    if {$measured >= $distance} { continue }
                    set low [expr {min($q, $t)}]
                    set high [expr {max($p, $s)}]
                }
                set box [expr {$axis eq "x" ? [list $a $low $b $high] : [list $low $a $high $b]}]
                dict set found $box $measured
            }
        }
    }
    return $found
}

# Parts of a rectangle not covered by other rectangles
proc relaxed::subtract {rect others} {
    set parts [list $rect]
    foreach o $others {
        lassign $o ox1 oy1 ox2 oy2
        set next {}
        foreach part $parts {
            lassign $part x1 y1 x2 y2
            if {$ox2 <= $x1 || $ox1 >= $x2 || $oy2 <= $y1 || $oy1 >= $y2} { lappend next $part; continue }
            if {$oy1 > $y1} { lappend next [list $x1 $y1 $x2 $oy1] }
            if {$oy2 < $y2} { lappend next [list $x1 $oy2 $x2 $y2] }
            set my1 [expr {max($y1, $oy1)}]
            set my2 [expr {min($y2, $oy2)}]
            if {$ox1 > $x1} { lappend next [list $x1 $my1 $ox1 $my2] }
            if {$ox2 < $x2} { lappend next [list $ox2 $my1 $x2 $my2] }
        }
        set parts $next
    }
    return $parts
}

# Edges of an inner layer that the outer layer does not enclose by a distance: each edge's band
# outwards must be wholly covered
proc relaxed::unenclosed {inner outer distance} {
    set found {}
    foreach edge [edges $inner] {
        lassign $edge side at low high
        switch $side {
            left   { set band [list [expr {$at - $distance}] $low $at $high] }
            right  { set band [list $at $low [expr {$at + $distance}] $high] }
            bottom { set band [list $low [expr {$at - $distance}] $high $at] }
            top    { set band [list $low $at $high [expr {$at + $distance}]] }
        }
        set missing [subtract $band $outer]
        if {[llength $missing] == 0} { continue }
        # Drawn enclosure: how far the outer layer reaches before the first gap
        set reach $distance
        foreach gap $missing {
            lassign $gap gx1 gy1 gx2 gy2
            switch $side {
                left   { set reach [expr {min($reach, $at - $gx2)}] }
                right  { set reach [expr {min($reach, $gx1 - $at)}] }
                bottom { set reach [expr {min($reach, $at - $gy2)}] }
                top    { set reach [expr {min($reach, $gy1 - $at)}] }
            }
        }
        dict set found $band $reach
    }
    return $found
}

# Shortest straight distance between two rectangles
proc relaxed::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0, max($by1 - $ay2, $ay1 - $by2))}]
    expr {sqrt(double($dx) * $dx + double($dy) * $dy)}
}

# Cut squares that Magic writes in one contact area, spaced at the kit's value
proc relaxed::cuts_in {area size border spacing} {
    lassign $area x1 y1 x2 y2
    set found {}
    set spans {}
    foreach {low high} [list $x1 $x2 $y1 $y2] {
        set room [expr {$high - $low - 2 * $border}]
        set count [expr {$room < $size ? 0 : 1 + ($room - $size) / ($size + $spacing)}]
        set used [expr {$count * $size + max(0, $count - 1) * $spacing}]
        set first [expr {$low + $border + ($room - $used) / 2}]
        lappend spans [list $count $first]
    }
    lassign $spans xs ys
    for {set i 0} {$i < [lindex $xs 0]} {incr i} {
        for {set j 0} {$j < [lindex $ys 0]} {incr j} {
            set cx [expr {[lindex $xs 1] + $i * ($size + $spacing)}]
            set cy [expr {[lindex $ys 1] + $j * ($size + $spacing)}]
            lappend found [list $cx $cy [expr {$cx + $size}] [expr {$cy + $size}]]
        }
    }
    return $found
}

# A rectangle grown by one amount across x and another across y
proc relaxed::grown {rect across_x across_y} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $across_x}] [expr {$y1 - $across_y}] [expr {$x2 + $across_x}] [expr {$y2 + $across_y}]]
}

# Whether two cuts fit side by side inside a piece of the layer below and a piece of the layer
# above, each keeping its all-round enclosure and, on one pair of opposite sides, its larger one.
# Candidate places line the footprint up with an edge of some rectangle of either piece.
proc relaxed::room_for_two {below above size spacing below_enclosure above_enclosure} {
    set long [expr {2 * $size + $spacing}]
    foreach footprint [list [list $long $size] [list $size $long]] {
        lassign $footprint w h
        foreach below_x [list $below_enclosure [lreverse $below_enclosure]] {
            foreach above_x [list $above_enclosure [lreverse $above_enclosure]] {
                lassign $below_x bx by
                lassign $above_x ax ay
                set xs {}
                set ys {}
                foreach {rects ex ey} [list $below $bx $by $above $ax $ay] {
                    foreach r $rects {
                        lassign $r x1 y1 x2 y2
                        lappend xs [expr {$x1 + $ex}] [expr {$x2 - $ex - $w}]
                        lappend ys [expr {$y1 + $ey}] [expr {$y2 - $ey - $h}]
                    }
                }
                foreach x [lsort -integer -unique $xs] {
                    foreach y [lsort -integer -unique $ys] {
                        set box [list $x $y [expr {$x + $w}] [expr {$y + $h}]]
                        if {[llength [subtract [grown $box $bx $by] $below]] == 0
                            && [llength [subtract [grown $box $ax $ay] $above]] == 0} { return 1 }
                    }
                }
            }
        }
    }
    return 0
}

# Every listing of one flat layout: {kind layer rule drawn relaxed box}
proc relaxed::check {spec types} {
    set listings {}
    set layers [dict get $spec layers]
    set drawn {}
    dict for {name magic} $layers { dict set drawn $name [layer $types $magic] }

    # Cut layers, from their contact areas
    set rules_by [dict create]
    foreach rule [dict get $spec rules] { dict set rules_by [dict get $rule layer] [dict get $rule what] $rule }
    set cut_rects {}
    foreach cut [dict get $spec cuts] {
        set name [dict get $cut cut]
        if {![dict exists $rules_by $name spacing]} { error "the relaxed-rule table gives no spacing for $name" }
        set kit_spacing [dict get $rules_by $name spacing kit]
        foreach type [dict get $cut types] {
            foreach area [layer $types [list $type]] {
                foreach square [cuts_in $area [dict get $cut size] [dict get $cut border] $kit_spacing] {
                    dict lappend cut_rects $name [list $square $cut]
                }
            }
        }
    }

    # Widths, spacings and enclosures of the table
    foreach rule [dict get $spec rules] {
        set name [dict get $rule layer]
        set what [dict get $rule what]
        set value [dict get $rule value]
        set tag [dict get $rule rule]
        if {[dict exists $cut_rects $name]} {
            set rects [lmap pair [dict get $cut_rects $name] { lindex $pair 0 }]
        } elseif {[dict exists $drawn $name]} {
            set rects [dict get $drawn $name]
        } else {
            set rects {}
        }
        switch -glob -- $what {
            width - spacing {
                if {[llength $rects] == 0} { continue }
                dict for {box measured} [closer [edges $rects] $what $value] {
                    lappend listings [list $what $name $tag $measured $value $box]
                }
            }
            "enclosure of nwell hole" {
                set holes [lmap r [dict get $drawn hole] { expr {[llength [lmap d [dict get $drawn dnwell] { expr {[overlapping $r $d] ? 1 : [continue]} }]] ? $r : [continue]} }]
                dict for {box measured} [unenclosed $holes [dict get $drawn dnwell] $value] {
                    lappend listings [list enclosure $name $tag $measured $value $box]
                }
            }
            "enclosure of *" {
                set inner [lindex $what end]
                if {![dict exists $drawn $inner]} { error "the layer table does not build $inner" }
                dict for {box measured} [unenclosed [dict get $drawn $inner] $rects $value] {
                    lappend listings [list enclosure $name $tag $measured $value $box]
                }
            }
            "spacing to *" {
                set other [lindex $what end]
                set ring [dict get $drawn $other]
                foreach piece [pieces $rects] {
                    set joined 0
                    foreach r $piece { foreach d $ring { if {[touching $r $d]} { set joined 1 } } }
                    if {$joined} { continue }
                    foreach r $piece {
                        foreach d $ring {
                            set measured [distance $r $d]
                            if {$measured < $value} { lappend listings [list spacing $name $tag $measured $value $r] }
                        }
                    }
                }
            }
            default { error "the relaxed-rule table has a rule kind that is not read here: $what" }
        }
    }

    # Single cuts where a second fits
    set split {}
    foreach cut [dict get $spec cuts] {
        foreach side {below above} {
            set name [dict get $cut $side]
            # Diffusion under a gate takes no contact
            set rects [expr {$name eq "diff" && $side eq "below" ? [layer $types {ndiff pdiff ndiffc pdiffc}] : [dict get $drawn $name]}]
            if {![dict exists $split $side $name]} { dict set split $side $name [pieces $rects] }
        }
    }
    dict for {name pairs} $cut_rects {
        set connections {}
        foreach pair $pairs {
            lassign $pair square cut
            set key [list $name [dict get $cut below] [dict get $cut above]]
            foreach side {below above} {
                set index 0
                set found -1
                foreach piece [dict get $split $side [dict get $cut $side]] {
                    foreach r $piece { if {[overlapping $r $square]} { set found $index; break } }
                    if {$found >= 0} { break }
                    incr index
                }
                lappend key $found
            }
            dict lappend connections $key [list $square $cut]
        }
        dict for {key members} $connections {
            if {[llength $members] != 1} { continue }
            lassign [lindex $members 0] square cut
            lassign $key - below_name above_name below_index above_index
            if {$below_index < 0 || $above_index < 0} { continue }
            set lower [lindex [dict get $split below $below_name] $below_index]
            set upper [lindex [dict get $split above $above_name] $above_index]
            set spacing [dict get $rules_by $name spacing value]
            if {[room_for_two $lower $upper [dict get $cut size] $spacing [dict get $cut below_enclosure] [dict get $cut above_enclosure]]} {
                lappend listings [list single_contact $name contacts 1 2 $square]
            }
        }
    }
    return $listings
}

# One listing as a line of the report
proc relaxed::line {cell listing} {
    lassign $listing kind layer rule drawn value box
    lassign $box x1 y1 x2 y2
    if {$kind eq "single_contact"} {
        set amounts "drawn=$drawn relaxed=$value"
    } else {
        set amounts [format "drawn=%.3f relaxed=%.3f" [expr {$drawn / 1000.0}] [expr {$value / 1000.0}]]
    }
    format "%s: %s %s %s %s at (%.3f,%.3f)-(%.3f,%.3f)" $cell $kind $layer $rule $amounts \
        [expr {$x1 / 1000.0}] [expr {$y1 / 1000.0}] [expr {$x2 / 1000.0}] [expr {$y2 / 1000.0}]
}
