# Datasheet procedures

source [file join [file dirname [file dirname [file normalize [info script]]]] liberty library.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] characterise engine.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] magfile.tcl]

namespace eval sheet {
    # The kit's cell of the same function, shown beside each cell's size
    variable kit_cells {
        dt_inv_1 sky130_fd_sc_hd__inv_1
        dt_inv_4 sky130_fd_sc_hd__inv_4
        dt_pnor2_1 sky130_fd_sc_hd__nor2_1
        dt_pnor3_1 sky130_fd_sc_hd__nor3_1
        tg_xor2_1 sky130_fd_sc_hd__xor2_1
        tg_mux2_1 sky130_fd_sc_hd__mux2_1
        dt_buf_1 sky130_fd_sc_hd__buf_1
        tie_1 sky130_fd_sc_hd__conb_1
        dt_dff_1 sky130_fd_sc_hd__dfxtp_1
    }

    # Drawn layers of the layout picture, bottom first, in the colours of the kit's layer display
    variable layers {
        dnwell       {#c8c8c8 0.5}
        nwell        {#e8d870 0.45}
        pwell        {#d8b890 0.5}
        ndiff        {#30a050 0.8}
        pdiff        {#b87830 0.8}
        nsubdiff     {#70c890 0.8}
        psubdiff     {#d8a060 0.8}
        nmoslvt      {#902020 0.9}
        pmos         {#902020 0.9}
        poly         {#e03030 0.7}
        ndiffc       {#202020 0.9}
        pdiffc       {#202020 0.9}
        nsubdiffcont {#202020 0.9}
        psubdiffcont {#202020 0.9}
        polycont     {#202020 0.9}
        locali       {#7050c0 0.55}
        viali        {#404040 0.9}
        metal1       {#3060e0 0.45}
    }

    # Length of one unit of a .mag file with magscale 1 2, in um
    variable mag_unit 0.005

    # Width of one site of reed_slice_site, in um
    variable site 0.46

    # Index of the load of four dt_inv_1 inputs in the grid
    variable fo4_load 3

    # Plot size and margins in px
    variable plot {width 520 height 320 left 64 right 150 top 20 bottom 48}
    variable corner_colours {#1f77b4 #d62728 #2ca02c #9467bd #ff7f0e}
}

# Every Liberty library of the corners, read and checked: each corner present, each cell with
# outputs given, each arc with its four tables, and each flop with its pulse widths and its setup
# and hold tables
proc sheet::libraries {paths corners cells} {
    set libraries {}
    foreach corner $corners {
        if {![dict exists $paths $corner]} { error "no Liberty file is given for the corner $corner" }
        set path [dict get $paths $corner]
        set library [liberty::read $path]
        foreach cell $cells {
            if {![dict exists $library cells $cell]} { error "$path has no cell $cell" }
            foreach arc [dict get $library cells $cell arcs] {
                if {[dict get $arc related] eq ""} { continue }
                foreach table {cell_rise cell_fall rise_transition fall_transition} {
                    if {![dict exists $arc $table]} {
                        error "$path has no $table table for $cell [dict get $arc related] to [dict get $arc pin]"
                    }
                }
            }
            set flop [flop $library $cell]
            if {![llength $flop]} { continue }
            set clock [dict get $flop clocked_on]
            if {![dict exists $library cells $cell pins $clock]} { error "$path has no clock pin $clock of $cell" }
            foreach key {min_pulse_width_high min_pulse_width_low} {
                if {![dict exists $library cells $cell pins $clock $key]} { error "$path has no $key on the clock pin $clock of $cell" }
            }
            foreach pin [data_pins $library $cell] {
                foreach type {setup_rising hold_rising} {
                    set constraint [check_of $library $cell $pin $type]
                    if {$constraint eq ""} { error "$path has no $type check of $cell $pin to $clock" }
                    foreach table {rise_constraint fall_constraint} {
                        if {![dict exists $constraint $table]} { error "$path has no $table table for the $type check of $cell $pin to $clock" }
                    }
                }
            }
        }
        dict set libraries $corner $library
    }
    return $libraries
}

# The ff group of a cell, or nothing for a combinational cell
proc sheet::flop {library cell} {
    set groups [dict get $library cells $cell sequential]
    if {![llength $groups]} { return {} }
    set flop [lindex $groups 0]
    if {[llength $groups] > 1 || [dict get $flop group] ne "ff"} { error "$cell has a [dict get $flop group] group, and a page is written for one ff group only" }
    foreach key {clocked_on next_state} {
        if {![dict exists $flop $key]} { error "the ff group of $cell has no $key" }
    }
    if {[llength [dict get $flop names]] != 2} { error "the ff group of $cell does not name a state and its inverse" }
    return $flop
}

# Inputs of a flop other than its clock, in the library's order
proc sheet::data_pins {library cell} {
    set clock [dict get [flop $library $cell] clocked_on]
    set pins {}
    dict for {pin attributes} [dict get $library cells $cell pins] {
        if {[dict get $attributes direction] eq "input" && $pin ne $clock} { lappend pins $pin }
    }
    return $pins
}

# One check of a flop's data pin against its clock, or nothing
proc sheet::check_of {library cell pin type} {
    set clock [dict get [flop $library $cell] clocked_on]
    foreach constraint [dict get $library cells $cell constraints] {
        if {[dict get $constraint pin] eq $pin && [dict get $constraint related] eq $clock && [dict get $constraint type] eq $type} { return $constraint }
    }
    return {}
}

# Largest entry of a table
proc sheet::largest {table} {
    tcl::mathfunc::max {*}[concat {*}[dict get $table values]]
}

# Width and height of a cell's LEF, in um
proc sheet::lef_size {path} {
    if {![file readable $path]} { error "no LEF at $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} { error "$path gives no SIZE" }
    return [list $width $height]
}

# Figures of a values.csv that signoff sim leaves: {row {corner value}}; the unit is kept apart
proc sheet::read_values {path} {
    if {![file readable $path]} { error "no bench figures at $path (run make datasheets, which runs signoff sim)" }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$path does not start with the header of signoff's values.csv" }
    set values {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [split $line ","]
        if {[llength $fields] != 5 || ![liberty::number [lindex $fields 2]]} { error "$path line $row is not row,where,value,unit,netlist: $line" }
        lassign $fields name where value unit
        dict set values $name $where $value
    }
    return $values
}

# Rows of every list-table in a section of an RST text, each table a list of rows of cells
proc sheet::rst_tables {text title {source "the report"}} {
    set lines [split $text "\n"]
    set start [lsearch -exact $lines $title]
    if {$start < 0 || ![regexp {^[-=]+$} [lindex $lines $start+1]]} { error "$source has no section $title" }
    set tables {}
    set rows {}
    set inside 0
    foreach line [lrange $lines $start+2 end] {
        if {[regexp {^[-=]+$} $line] && [llength $rows] == 0 && !$inside} { break }
        if {[string match ".. list-table::*" $line]} {
            if {[llength $rows]} { lappend tables $rows }
            set rows {}
            set inside 1
            continue
        }
        if {!$inside} { continue }
        if {[regexp {^   \* - (.*)$} $line -> first]} {
            lappend rows [list [string trim $first]]
        } elseif {[regexp {^     - (.*)$} $line -> next]} {
            if {[llength $rows] == 0} { error "$source section $title has a table cell before its first row" }
            lset rows end [concat [lindex $rows end] [list [string trim $next]]]
        } elseif {[regexp {^\S} $line]} {
            if {[llength $rows]} { lappend tables $rows }
            set rows {}
            set inside 0
            if {[regexp {^[-=]+$} $line]} { break }
        }
    }
    if {[llength $rows]} { lappend tables $rows }
    if {[llength $tables] == 0} { error "$source section $title holds no table" }
    return $tables
}

# Rectangles of every drawn layer of a .mag file, in its units, its fixed outline, and its pin labels
# as {name x y} at the middle of each label
proc sheet::mag_rects {path} {
    variable layers
    set lines [mag_lines $path]
    if {![regexp {^magscale 1 2$} [lindex $lines 2]]} { error "$path is not at magscale 1 2" }
    set rects {}
    set layer ""
    set outline ""
    set labels {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} { continue }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) -?\d+ (\S+)$} $line -> x1 y1 x2 y2 name]} {
            lappend labels [list $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {![dict exists $layers $layer]} {
                if {$layer ni {checkpaint}} { error "$path draws on $layer, which the picture has no colour for" }
                continue
            }
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^string FIXED_BBOX (.*)$} $line -> outline]} { set outline [regexp -inline -all {\S+} $outline] }
    }
    if {[llength $outline] != 4} { error "$path has no FIXED_BBOX outline" }
    return [dict create rects $rects outline $outline labels $labels]
}

# SVG of a layout: one rect a .mag rectangle, grouped by layer, y up, and the outline
proc sheet::layout_svg {cell shapes generator} {
    variable layers
    lassign [dict get $shapes outline] ox1 oy1 ox2 oy2
    set margin 60
    set x0 [expr {$ox1 - $margin}]
    set y0 [expr {$oy1 - $margin}]
    set width [expr {$ox2 - $ox1 + 2 * $margin}]
    set height [expr {$oy2 - $oy1 + 2 * $margin}]
    set top [expr {$oy2 + $margin}]
    set scale 0.15
    set lines [list "<?xml version=\"1.0\" encoding=\"UTF-8\"?>" \
        "<!-- Layout of $cell, generated by $generator from cells/$cell/$cell.mag; do not edit by hand. -->" \
        [format {<svg xmlns="http://www.w3.org/2000/svg" width="%.0f" height="%.0f" viewBox="0 0 %d %d">} \
            [expr {$width * $scale}] [expr {$height * $scale}] $width $height] \
        "<title>$cell layout</title>" \
        [format {<rect class="background" x="0" y="0" width="%d" height="%d" fill="#ffffff"/>} $width $height]]
    dict for {layer style} $layers {
        if {![dict exists $shapes rects $layer]} { continue }
        lassign $style colour opacity
        lappend lines "<g class=\"$layer\" fill=\"$colour\" fill-opacity=\"$opacity\">"
        foreach rect [dict get $shapes rects $layer] {
            lassign $rect x1 y1 x2 y2
            lappend lines [format {<rect x="%d" y="%d" width="%d" height="%d"/>} [expr {$x1 - $x0}] [expr {$top - $y2}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        }
        lappend lines "</g>"
    }
    lappend lines [format {<rect class="outline" x="%d" y="%d" width="%d" height="%d" fill="none" stroke="#000000" stroke-width="4" stroke-dasharray="20 12"/>} \
        [expr {$ox1 - $x0}] [expr {$top - $oy2}] [expr {$ox2 - $ox1}] [expr {$oy2 - $oy1}]]
    lappend lines {<g class="label" font-family="sans-serif" font-size="72" text-anchor="middle" fill="#000000">}
    foreach label [dict get $shapes labels] {
        lassign $label name x y
        lappend lines [format {<text x="%.0f" y="%.0f">%s</text>} [expr {$x - $x0}] [expr {$top - $y + 24}] $name]
    }
    lappend lines "</g>" "</svg>"
    return "[join $lines "\n"]\n"
}

# Grid index of the load of four dt_inv_1 inputs, and that of the slew nearest to the transition that
# dt_inv_1 itself gives into that load when driven at it, found by stepping from the fastest slew
proc sheet::fo4_point {unit_arc} {
    variable fo4_load
    set slews [dict get $unit_arc cell_rise index_1]
    set index 0
    for {set step 0} {$step < [llength $slews]} {incr step} {
        set transition [expr {([lindex [dict get $unit_arc rise_transition values] $index $fo4_load] \
            + [lindex [dict get $unit_arc fall_transition values] $index $fo4_load]) / 2.0}]
        set nearest 0
        set best Inf
        set k 0
        foreach slew $slews {
            set distance [expr {abs(log($slew) - log($transition))}]
            if {$distance < $best} { set best $distance; set nearest $k }
            incr k
        }
        if {$nearest == $index} { break }
        set index $nearest
    }
    return [list $index $fo4_load]
}

# The arcs of a cell that have a related pin
proc sheet::timing_arcs {library cell} {
    lmap arc [dict get $library cells $cell arcs] { expr {[dict get $arc related] eq "" ? [continue] : $arc} }
}

# Value of a table at one grid point
proc sheet::at {arc table point} {
    lassign $point slew load
    lindex [dict get $arc $table values] $slew $load
}

# Ticks of a log axis between two values: each 1, 2 and 5 of a decade inside
proc sheet::log_ticks {low high} {
    set ticks {}
    for {set decade [expr {int(floor(log10($low)))}]} {$decade <= int(ceil(log10($high)))} {incr decade} {
        foreach step {1 2 5} {
            set value [expr {$step * 10.0 ** $decade}]
            if {$value >= $low * 0.999 && $value <= $high * 1.001} { lappend ticks $value }
        }
    }
    return $ticks
}

# Text of a tick value without trailing zeros
proc sheet::tick_text {value} {
    format %.6g $value
}

# SVG plot of delay against load of one arc at every corner, rise solid and fall dashed, each at the
# corner's stated slew; log axes in fF and ns
proc sheet::delay_svg {cell arcs points corners generator} {
    variable plot
    variable corner_colours
    dict with plot {}
    set first [lindex [dict values $arcs] 0]
    set loads [lmap x [dict get $first cell_rise index_2] { expr {$x * 1e15} }]
    set all {}
    foreach corner $corners {
        set arc [dict get $arcs $corner]
        set slew [lindex [dict get $points $corner] 0]
        foreach table {cell_rise cell_fall} {
            foreach value [lindex [dict get $arc $table values] $slew] { lappend all [expr {$value * 1e9}] }
        }
    }
    set positive [lmap value $all { expr {$value > 0 ? $value : [continue]} }]
    if {[llength $positive] == 0} { error "$cell has no positive delay to plot" }
    set xlow [tcl::mathfunc::min {*}$loads]
    set xhigh [tcl::mathfunc::max {*}$loads]
    set ylow [expr {10.0 ** floor(log10([tcl::mathfunc::min {*}$positive]))}]
    set yhigh [expr {10.0 ** ceil(log10([tcl::mathfunc::max {*}$positive]))}]
    set inner_width [expr {$width - $left - $right}]
    set inner_height [expr {$height - $top - $bottom}]
    set px [list apply {{value low high left span} { expr {$left + (log10($value) - log10($low)) / (log10($high) - log10($low)) * $span} }}]
    set py [list apply {{value low high top span} { expr {$top + $span - (log10($value) - log10($low)) / (log10($high) - log10($low)) * $span} }}]
    set related [dict get $first related]
    set pin [dict get $first pin]
    set lines [list "<?xml version=\"1.0\" encoding=\"UTF-8\"?>" \
        "<!-- Delay of $cell from $related to $pin against load, generated by $generator from the build's Liberty; do not edit by hand. -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"11\">" \
        "<title>$cell delay from $related to $pin</title>" \
        "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"#ffffff\"/>" \
        [format {<rect class="frame" x="%d" y="%d" width="%d" height="%d" fill="none" stroke="#000000"/>} $left $top $inner_width $inner_height]]

    # Axes with their ticks
    foreach value [log_ticks $xlow $xhigh] {
        set x [format %.2f [{*}$px $value $xlow $xhigh $left $inner_width]]
        lappend lines "<line class=\"xtick\" data-value=\"[tick_text $value]\" x1=\"$x\" y1=\"$top\" x2=\"$x\" y2=\"[expr {$top + $inner_height}]\" stroke=\"#dddddd\"/>" \
            "<text x=\"$x\" y=\"[expr {$top + $inner_height + 16}]\" text-anchor=\"middle\">[tick_text $value]</text>"
    }
    foreach value [log_ticks $ylow $yhigh] {
        set y [format %.2f [{*}$py $value $ylow $yhigh $top $inner_height]]
        lappend lines "<line class=\"ytick\" data-value=\"[tick_text $value]\" x1=\"$left\" y1=\"$y\" x2=\"[expr {$left + $inner_width}]\" y2=\"$y\" stroke=\"#dddddd\"/>" \
            "<text x=\"[expr {$left - 6}]\" y=\"[expr {$y + 4}]\" text-anchor=\"end\">[tick_text $value]</text>"
    }
    lappend lines "<text x=\"[expr {$left + $inner_width / 2}]\" y=\"[expr {$height - 10}]\" text-anchor=\"middle\">load (fF)</text>" \
        "<text x=\"14\" y=\"[expr {$top + $inner_height / 2}]\" text-anchor=\"middle\" transform=\"rotate(-90 14 [expr {$top + $inner_height / 2}])\">delay (ns)</text>"

    # One line an edge and corner
    set k 0
    foreach corner $corners {
        set colour [lindex $corner_colours [expr {$k % [llength $corner_colours]}]]
        set arc [dict get $arcs $corner]
        set slew [lindex [dict get $points $corner] 0]
        foreach table {cell_rise cell_fall} dash {{} { stroke-dasharray="6 4"}} {
            set coordinates {}
            foreach load $loads value [lindex [dict get $arc $table values] $slew] {
                set value [expr {$value * 1e9}]
                if {$value <= 0} { continue }
                lappend coordinates [format %.2f,%.2f [{*}$px $load $xlow $xhigh $left $inner_width] [{*}$py $value $ylow $yhigh $top $inner_height]]
            }
            lappend lines "<polyline class=\"$corner $table\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"$dash points=\"[join $coordinates " "]\"/>"
        }
        set legend_y [expr {$top + 14 + 16 * $k}]
        lappend lines "<line x1=\"[expr {$width - $right + 10}]\" y1=\"[expr {$legend_y - 4}]\" x2=\"[expr {$width - $right + 30}]\" y2=\"[expr {$legend_y - 4}]\" stroke=\"$colour\" stroke-width=\"1.5\"/>" \
            "<text x=\"[expr {$width - $right + 34}]\" y=\"$legend_y\">$corner</text>"
        incr k
    }
    set legend_y [expr {$top + 14 + 16 * $k + 8}]
    lappend lines "<text x=\"[expr {$width - $right + 10}]\" y=\"$legend_y\">solid: rise</text>" \
        "<text x=\"[expr {$width - $right + 10}]\" y=\"[expr {$legend_y + 14}]\">dashed: fall</text>" "</svg>"
    return "[join $lines "\n"]\n"
}

# An RST list-table from a header row and rows
proc sheet::table {header rows {widths ""}} {
    set lines [list ".. list-table::" "   :header-rows: 1"]
    if {$widths ne ""} { lappend lines "   :widths: $widths" }
    lappend lines ""
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

# A section heading
proc sheet::heading {title {mark -}} {
    list $title [string repeat $mark [string length $title]] ""
}

# A number to three significant digits, in a scale
proc sheet::figure {value {scale 1}} {
    format %.3g [expr {$value * $scale}]
}

# The Liberty function of an output in the form of the specification's table
proc sheet::function_text {pin function} {
    return "$pin = [string map {" " ""} $function]"
}

# The functions of a cell's outputs; a flop's output that gives its state is given as the next state
# at the clock's rising edge
proc sheet::functions_text {outputs functions flop} {
    if {![llength $flop]} { return [lmap output $outputs { function_text $output [dict get $functions $output] }] }
    set state [lindex [dict get $flop names] 0]
    set next [string map {" " ""} [dict get $flop next_state]]
    set clock [dict get $flop clocked_on]
    lmap output $outputs {
        set function [string map {" " ""} [dict get $functions $output]]
        expr {$function eq $state ? "$output = $next at rising $clock" : "$output = $function, $state = $next at rising $clock"}
    }
}

# Columns of a flop's function table, each a list of the clock, the data inputs and the outputs: one
# column for each vector of the data inputs at a rising clock, and one for any other clock, when
# every output holds
proc sheet::flop_columns {inputs outputs functions flop} {
    lassign [dict get $flop names] state inverse
    set clock [dict get $flop clocked_on]
    set data [lmap pin $inputs { expr {$pin eq $clock ? [continue] : $pin} }]
    set columns {}
    foreach vector [char::vectors $data] {
        set next [char::function_value [dict get $flop next_state] $vector]
        set levels [concat $vector [list [list $state $next] [list $inverse [expr {!$next}]]]]
        set column [list rising {*}[lmap pair $vector { lindex $pair 1 }]]
        foreach output $outputs { lappend column [char::function_value [dict get $functions $output] $levels] }
        lappend columns $column
    }
    lappend columns [list "not rising" {*}[lmap pin $data { string cat any }] {*}[lmap output $outputs { string cat holds }]]
    return $columns
}

# Rows of a truth table: inputs then outputs, each row a vector
proc sheet::truth_rows {inputs outputs functions} {
    set rows {}
    foreach vector [char::vectors $inputs] {
        set row [lmap pair $vector { lindex $pair 1 }]
        foreach output $outputs { lappend row [char::function_value [dict get $functions $output] $vector] }
        lappend rows $row
    }
    return $rows
}

# Text of one cell's page. The data dict holds: cell, construction, description, corners, libraries
# and results by corner, size {width height sites area}, kit {name width height} or empty, points by
# corner, energy rows {corner input static switching total}, bipolar by corner, levels by corner,
# vddmin and generator.
proc sheet::page {data} {
    dict with data {}
    set inputs [dict get $description inputs]
    set outputs [dict get $description outputs]
    set typical [lindex $corners 0]
    set slow [lindex $corners 1]
    set lines [list ".. This page is generated by $generator (make datasheets) from the build's Liberty, LEF," \
        "   layout, schematic, bench figures and library report. Do not edit it by hand." ""]
    lappend lines {*}[heading $cell =]
    lappend lines $construction ""

    # Function
    lappend lines {*}[heading Function]
    set flop [flop [dict get $libraries $typical] $cell]
    set functions [functions_text $outputs [dict get $description functions] $flop]
    if {[llength $flop]} {
        set clock [dict get $flop clocked_on]
        if {$clock ni $inputs} { error "the clock $clock of $cell is not an input of its description" }
        lappend lines "You get [join $functions { and }]. Each column of the function table is one case: the edge or level of" \
            "$clock, the level of each other input, and each output after it." ""
        set vectors [flop_columns $inputs $outputs [dict get $description functions] $flop]
        set order [concat [list $clock] [lmap pin $inputs { expr {$pin eq $clock ? [continue] : $pin} }] $outputs]
    } elseif {[llength $inputs]} {
        lappend lines "You get [join $functions { and }]. Each column of the truth table is one input vector." ""
        set vectors [truth_rows $inputs $outputs [dict get $description functions]]
        set order [concat $inputs $outputs]
    }
    if {[llength $inputs]} {
        set rows {}
        set k 0
        foreach pin $order {
            lappend rows [concat [list $pin] [lmap vector $vectors { lindex $vector $k }]]
            incr k
        }
        lappend lines {*}[table [concat [list pin] [lmap vector $vectors { string cat "" }]] $rows]
        set rows {}
        foreach pin $inputs {
            set row [list $pin]
            foreach corner $corners {
                set body [dict get $results $corner body_current]
                foreach level {1 0} {
                    if {![dict exists $body $pin $level]} { error "the results of $cell at $corner give no body current of $pin" }
                }
                lappend row "[figure [expr {abs([dict get $body $pin 1])}] 1e9] / [figure [expr {abs([dict get $body $pin 0])}] 1e9]"
            }
            lappend rows $row
        }
        lappend lines "Each input is a DT gate, or a pass gate in front of one, so it draws a static current from the gate that" \
            "drives it. The table gives it in nA with the input high and then low, the largest over the other inputs'" \
            "states. A high input feeds the DT nfet's body junction, and a low input takes the DT pfet's. Your driver" \
            "sees this current as a DC load: its max_fanout counts the input as its fanout_load (see Pins), the" \
            "current over that of one dt_inv_1 input." ""
        lappend lines {*}[table [concat [list input] $corners] $rows]
    } else {
        lappend lines "You get [join $functions { and }]. The cell has no inputs." ""
    }

    # Pins
    lappend lines {*}[heading Pins]
    set rows {}
    foreach pin [concat $inputs $outputs] {
        set direction [expr {$pin in $inputs ? "input" : "output"}]
        set row [list $pin $direction]
        foreach corner [list $typical $slow] {
            set attributes [dict get $libraries $corner cells $cell pins $pin]
            lappend row [expr {[dict exists $attributes capacitance] ? [figure [dict get $attributes capacitance] 1e15] : "-"}]
        }
        set most ""
        foreach corner $corners {
            set attributes [dict get $libraries $corner cells $cell pins $pin]
            if {[dict exists $attributes fanout_load]} {
                set value [dict get $attributes fanout_load]
                if {$most eq "" || $value > $most} { set most $value }
            }
        }
        lappend row [expr {$most eq "" ? "-" : $most}]
        lappend rows $row
    }
    lappend rows [list VPWR power - - -] [list VGND ground - - -]
    lappend lines "Capacitance is Liberty's pin capacitance, the load that a driver's delay sees, in fF. The charge that an" \
        "input takes over the whole swing is larger, and the library report gives it. The fanout_load is the largest" \
        "over the corners." ""
    lappend lines {*}[table [list pin direction "capacitance $typical" "capacitance $slow" fanout_load] $rows]

    # Layout
    lappend lines {*}[heading Layout]
    lassign $size width height sites area
    set text "The cell is [format %.2f $width] um wide and [format %.2f $height] um high, $sites sites of reed_slice_site, [format %.2f $area] um²."
    if {[llength $kit]} {
        lassign $kit name kit_width kit_height
        append text " $name, the kit's cell of the same function, is [format %.2f $kit_width] um by [format %.2f $kit_height] um ([format %.2f [expr {$kit_width * $kit_height}]] um²)."
    }
    lappend lines $text "" ".. image:: $cell.svg" "   :alt: layout of $cell" "   :width: 100%" ""

    # Timing
    lappend lines {*}[heading Timing]
    set arcs_of {}
    foreach corner $corners { dict set arcs_of $corner [timing_arcs [dict get $libraries $corner] $cell] }
    if {[llength [dict get $arcs_of $typical]]} {
        lappend lines "Each figure is at the load of four dt_inv_1 inputs, with the input edge at the grid slew nearest to" \
            "the transition that dt_inv_1 itself gives into that load at the corner. Each entry gives the rising" \
            "and then the falling output, in ns." ""
        set slew_row [list "input slew"]
        set load_row [list "load (fF)"]
        foreach corner $corners {
            set point [dict get $points $corner]
            set arc [lindex [dict get $arcs_of $corner] 0]
            lappend slew_row [figure [lindex [dict get $arc cell_rise index_1] [lindex $point 0]] 1e9]
            lappend load_row [figure [lindex [dict get $arc cell_rise index_2] [lindex $point 1]] 1e15]
        }
        set rows [list $slew_row $load_row]
        set count [llength [dict get $arcs_of $typical]]
        for {set k 0} {$k < $count} {incr k} {
            foreach quantity {delay transition} tables {{cell_rise cell_fall} {rise_transition fall_transition}} {
                set row {}
                foreach corner $corners {
                    set arc [lindex [dict get $arcs_of $corner] $k]
                    set point [dict get $points $corner]
                    if {$row eq ""} { set row [list "[dict get $arc related] to [dict get $arc pin] $quantity"] }
                    lappend row "[figure [at $arc [lindex $tables 0] $point] 1e9] / [figure [at $arc [lindex $tables 1] $point] 1e9]"
                }
                lappend rows $row
            }
        }
        lappend lines {*}[table [concat [list ""] $corners] $rows]
        set first [lindex [dict get $arcs_of $typical] 0]
        lappend lines "The plot gives the delay from [dict get $first related] to [dict get $first pin] against the load at each corner's stated slew." "" \
            ".. image:: ${cell}_delay.svg" "   :alt: delay of $cell against load" ""
    } else {
        lappend lines "The cell has no timing arcs." ""
    }

    # Setup, hold and pulse widths of a flop
    if {[llength $flop]} {
        set data [data_pins [dict get $libraries $typical] $cell]
        # The pulse widths are found at the middle slew of the constraint grid
        set grid [dict get [check_of [dict get $libraries $typical] $cell [lindex $data 0] setup_rising] rise_constraint index_1]
        set pulse_slew [figure [lindex $grid [expr {[llength $grid] / 2}]] 1e9]
        lappend lines "Setup is the least time that a data input must be steady before the rising edge of $clock, and hold the" \
            "least time that it must stay steady after it, in ns. A negative setup means that the input may change after" \
            "the edge, and a negative hold that it may change before it. This table gives the largest entry of each" \
            "corner's table over the slews of $clock and of the input, for the input rising and then falling, and the" \
            "least pulse widths of $clock in ns, found at a $clock slew of $pulse_slew ns. A slower clock edge needs a" \
            "wider pulse. At ss_000C_0v45, with $clock driven by a dt_inv_1, a high pulse somewhat wider than the one" \
            "given here still fails to capture." ""
        set rows {}
        foreach pin $data {
            foreach type {setup_rising hold_rising} name {setup hold} {
                set row [list "$pin $name (largest)"]
                foreach corner $corners {
                    set constraint [check_of [dict get $libraries $corner] $cell $pin $type]
                    lappend row "[figure [largest [dict get $constraint rise_constraint]] 1e9] / [figure [largest [dict get $constraint fall_constraint]] 1e9]"
                }
                lappend rows $row
            }
        }
        foreach key {min_pulse_width_high min_pulse_width_low} level {high low} {
            set row [list "$clock pulse width $level (least, at a $pulse_slew ns slew)"]
            foreach corner $corners { lappend row [figure [dict get $libraries $corner cells $cell pins $clock $key] 1e9] }
            lappend rows $row
        }
        lappend lines {*}[table [concat [list ""] $corners] $rows]
        lappend lines "The tables below give every entry at $typical. Each row is a slew of $clock and each column a slew of the" \
            "input, and each entry gives the input rising and then falling, all in ns." ""
        foreach pin $data {
            foreach type {setup_rising hold_rising} name {setup hold} {
                set constraint [check_of [dict get $libraries $typical] $cell $pin $type]
                set rise [dict get $constraint rise_constraint]
                set fall [dict get $constraint fall_constraint]
                set header [list "$pin $name by $clock slew"]
                foreach slew [dict get $rise index_2] { lappend header "$pin slew [figure $slew 1e9]" }
                set rows {}
                foreach slew [dict get $rise index_1] rise_row [dict get $rise values] fall_row [dict get $fall values] {
                    set row [list [figure $slew 1e9]]
                    foreach up $rise_row down $fall_row { lappend row "[figure $up 1e9] / [figure $down 1e9]" }
                    lappend rows $row
                }
                lappend lines {*}[table $header $rows]
            }
        }
    }

    # Power
    lappend lines {*}[heading Power]
    set states {}
    foreach entry [dict get $libraries $typical cells $cell leakage] { lappend states [dict get $entry when] }
    set rows {}
    foreach state $states {
        set row [list [expr {$state eq "" ? "any" : "``$state``"}]]
        foreach corner $corners {
            set match [lsearch -inline -exact -index 1 [dict get $libraries $corner cells $cell leakage] $state]
            if {$match eq ""} { error "$cell has no leakage state $state at $corner" }
            lappend row [figure [dict get $match watts] 1e9]
        }
        lappend rows $row
    }
    lappend lines "Leakage in nW for each input state, including the power that the input drivers give to the DT bodies." ""
    lappend lines {*}[table [concat state $corners] $rows]
    if {[llength $energy]} {
        set toggling [lsort -unique [lmap row $energy { lindex $row 1 }]]
        set rows {}
        foreach part {static switching total} column {2 3 4} {
            set row [list $part]
            foreach corner $corners {
                set match [lsearch -inline -exact -index 0 $energy $corner]
                if {$match eq ""} { error "the library report gives no energy per cycle of $cell at $corner" }
                lappend row [lindex $match $column]
            }
            lappend rows $row
        }
        lappend lines "Energy per cycle of the 64 kHz reference clock, in fJ, with [join $toggling {, }] toggling and the output" \
            "driving four dt_inv_1 inputs, from the library report." ""
        lappend lines {*}[table [concat [list part] $corners] $rows]
    }

    # Margins
    lappend lines {*}[heading Margins]
    set level_row [list "FO4 level (%)"]
    set fanout_row [list max_fanout]
    set share_row [list "bipolar share (%)"]
    foreach corner $corners {
        if {[dict size $levels] == 0} {
            lappend level_row -
        } elseif {![dict exists $levels $corner]} {
            error "the levels bench gives no figure of $cell at $corner"
        } else {
            lappend level_row [format %.2f [dict get $levels $corner]]
        }
        lappend fanout_row [join [lmap output $outputs { dict get $libraries $corner cells $cell pins $output max_fanout }] " "]
        lappend share_row [expr {[dict exists $bipolar $corner] ? [dict get $bipolar $corner] : "-"}]
    }
    set rows [list $level_row $fanout_row $share_row]
    lappend lines "The FO4 level is the worst output's distance from its expected rail, in % of the supply, driving four" \
        "dt_inv_1 inputs over every input vector. Each input is driven by a dt_inv_1, or by the weakest library" \
        "cell that Liberty lets drive it where it may not (signoff sim of the levels bench, for a cell that the" \
        "specification gives a levels row). max_fanout is the most dt_inv_1 inputs that keep the output within" \
        "10 % of its rail. The bipolar share is the estimated vertical bipolar power as a share of leakage, for" \
        "the worst vector and the mean, in %." ""
    lappend lines {*}[table [concat [list ""] $corners] $rows]
    if {$vddmin ne ""} {
        lappend lines "The lowest working supply is $vddmin V at $slow (signoff sim of the vddmin bench)." ""
    }
    return "[join [lrange $lines 0 end-1] "\n"]\n"
}

# Text of the library's front page. Rows hold: cell function area fo4_typical fo4_slow leakage max_fanout;
# fills hold: cell width sites.
proc sheet::index {rows fills corners generator} {
    set lines [list ".. This page is generated by $generator (make datasheets) from the build's views. Do not edit it by hand." ""]
    lappend lines {*}[heading "reed-slice cells" =]
    lappend lines "reed-slice is a sub-threshold standard-cell library for SKY130 at 0.50 V, built from DTMOS devices, whose" \
        "body is tied to the gate, and transmission gates. Each cell below has a one-page datasheet. The FO4 delay is the" \
        "mean of the rise and fall delay of the cell's first arc driving four dt_inv_1 inputs, with the input edge" \
        "that dt_inv_1 itself gives into that load. max_fanout is the least over the five corners." ""
    set body {}
    foreach row $rows {
        lassign $row cell function area typical slow leakage fanout
        lappend body [list "`$cell <$cell.rst>`_" "``$function``" $area $typical $slow $leakage $fanout]
    }
    lappend lines {*}[table [list cell function "area (um²)" "FO4 delay [lindex $corners 0] (ns)" "FO4 delay [lindex $corners 1] (ns)" \
        "leakage [lindex $corners 0] (nW)" max_fanout] $body]
    lappend lines "The fill cells carry the deep nwell band and its ring across gaps in a placed row." ""
    lappend lines {*}[table {cell "width (um)" sites} $fills]
    return "[join [lrange $lines 0 end-1] "\n"]\n"
}

# Check that a folder holds the page and pictures of every cell; a cell without arcs has no plot
proc sheet::check_pages {folder cells plotted} {
    foreach cell $cells {
        set wanted [list $cell.rst $cell.svg]
        if {$cell in $plotted} { lappend wanted ${cell}_delay.svg }
        foreach name $wanted {
            if {![file isfile [file join $folder $name]]} { error "$cell has no [file extension $name] file $name in $folder" }
        }
    }
    if {![file isfile [file join $folder index.rst]]} { error "$folder has no index.rst" }
}

# Names of the [[spec]] rows of a limits file
proc sheet::spec_rows {path} {
    if {![file readable $path]} { error "no limits file at $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} { set inside [expr {$line eq {[[spec]]}}]; continue }
        if {$inside && [regexp {^name\s*=\s*"([^"]+)"$} $line -> name]} { lappend rows $name }
    }
    return $rows
}

# Figures of one bench row for a cell: by corner; every corner for a row of the specification, and
# none for a cell the specification gives no such row
proc sheet::row_values {values row spec corners} {
    if {$row ni $spec} { return {} }
    if {![dict exists $values $row]} { error "the bench figures give no value of the row $row" }
    set found [dict get $values $row]
    foreach corner $corners {
        if {![dict exists $found $corner]} { error "the bench figures give no value of the row $row at $corner" }
    }
    return $found
}
