# Tests of the datasheet generator
# They read the build's Liberty of tt_025C_0v50 and the committed layouts, so make char runs first.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root scripts datasheet sheets.tcl]

set typical [file join $::root build lib reed_slice__tt_025C_0v50.lib]
set slow [file join $::root build lib reed_slice__ss_000C_0v45.lib]

# A copy of the typical library with one edit of its text, in a scratch folder
proc edited_library {name old new} {
    set text [slurp $::typical]
    set at [string first $old $text]
    if {$at < 0} { error "the typical library holds no '$old'" }
    set path [file join [scratch $name] edited.lib]
    spill $path [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    return $path
}

# Pixel positions of an SVG's ticks of one axis: {value position}
proc ticks {svg axis} {
    set found {}
    foreach {- value x y} [regexp -all -inline "<line class=\"$axis\" data-value=\"(\[^\"\]+)\" x1=\"(\[^\"\]+)\" y1=\"(\[^\"\]+)\"" $svg] {
        lappend found [list $value [expr {$axis eq "xtick" ? $x : $y}]]
    }
    return $found
}

# Value at a pixel position of a log axis, from its first and last ticks
proc axis_value {ticks position} {
    lassign [lindex $ticks 0] v1 p1
    lassign [lindex $ticks end] v2 p2
    expr {10 ** (log10($v1) + ($position - $p1) / ($p2 - $p1) * (log10($v2) - log10($v1)))}
}

test datasheet-corner-1 {a corner with no Liberty file fails and is named} -body {
    sheet::libraries [dict create tt_025C_0v50 $typical] {tt_025C_0v50 ss_000C_0v45} dt_inv_1
} -returnCodes error -result {no Liberty file is given for the corner ss_000C_0v45}

test datasheet-table-1 {an arc without one of its tables fails and names it} -body {
    set path [edited_library table-missing "cell_fall (" "cell_fell ("]
    sheet::libraries [dict create tt_025C_0v50 $path] tt_025C_0v50 dt_inv_1
} -returnCodes error -match glob -result "*has no cell_fall table for dt_inv_1 A to Y"

test datasheet-value-1 {a garbled Liberty value fails} -body {
    set path [edited_library value-garbled "capacitance : " "capacitance : 1.2.3x"]
    sheet::libraries [dict create tt_025C_0v50 $path] tt_025C_0v50 dt_inv_1
} -returnCodes error -match glob -result "*not a finite number*"

test datasheet-cell-1 {a cell that a library does not hold fails} -body {
    sheet::libraries [dict create tt_025C_0v50 $typical] tt_025C_0v50 nokit_cell_1
} -returnCodes error -match glob -result "*has no cell nokit_cell_1"

test datasheet-page-1 {a cell without its page, layout picture or plot fails} -body {
    set folder [scratch page-missing]
    foreach name {index.rst dt_inv_1.rst dt_inv_1.svg dt_inv_1_delay.svg tie_1.rst tie_1.svg} { spill [file join $folder $name] "" }
    set plain [catch {sheet::check_pages $folder {dt_inv_1 tie_1} dt_inv_1} first]
    set missing [catch {sheet::check_pages $folder {dt_inv_1 tie_1 tg_mux2_1} {dt_inv_1 tg_mux2_1}} message]
    file delete [file join $folder dt_inv_1_delay.svg]
    set plot [catch {sheet::check_pages $folder {dt_inv_1} dt_inv_1} plot_message]
    list $plain $missing $message $plot $plot_message
} -result [list 0 1 "tg_mux2_1 has no .rst file tg_mux2_1.rst in [file join $::root build scratch datasheet page-missing]" \
    1 "dt_inv_1 has no .svg file dt_inv_1_delay.svg in [file join $::root build scratch datasheet page-missing]"]

test datasheet-values-1 {bench figures are read by row and corner; a missing file, a foreign header or a garbled line fails} -body {
    set folder [scratch values]
    spill [file join $folder good.csv] "row,where,value,unit,netlist\nlevels_dt_inv_1,tt_025C_0v50,0.71718,%,layout\nlevels_dt_inv_1,fs_070C_0v45,5.84737,%,layout\n"
    spill [file join $folder header.csv] "name,corner,value\nlevels_dt_inv_1,tt_025C_0v50,0.7\n"
    spill [file join $folder garbled.csv] "row,where,value,unit,netlist\nlevels_dt_inv_1,tt_025C_0v50,n/a,%,layout\n"
    list [sheet::read_values [file join $folder good.csv]] \
        [catch {sheet::read_values [file join $folder none.csv]}] \
        [catch {sheet::read_values [file join $folder header.csv]}] \
        [catch {sheet::read_values [file join $folder garbled.csv]} garbled] [string match "*line 2 is not row,where*" $garbled]
} -result {{levels_dt_inv_1 {tt_025C_0v50 0.71718 fs_070C_0v45 5.84737}} 1 1 1 1}

test datasheet-values-2 {a row of the specification needs a figure at every corner; a cell without the row needs none} -body {
    set values {levels_dt_inv_1 {tt_025C_0v50 0.7 ss_000C_0v45 0.3}}
    list [sheet::row_values $values levels_dt_inv_1 {levels_dt_inv_1} {tt_025C_0v50 ss_000C_0v45}] \
        [sheet::row_values $values levels_tie_1 {levels_dt_inv_1} {tt_025C_0v50}] \
        [catch {sheet::row_values $values levels_dt_inv_1 {levels_dt_inv_1} {tt_025C_0v50 fs_070C_0v45}} short] $short \
        [catch {sheet::row_values $values levels_dt_inv_4 {levels_dt_inv_4} {tt_025C_0v50}} absent] $absent
} -result {{tt_025C_0v50 0.7 ss_000C_0v45 0.3} {} 1 {the bench figures give no value of the row levels_dt_inv_1 at fs_070C_0v45} 1 {the bench figures give no value of the row levels_dt_inv_4}}

test datasheet-report-1 {a report without the section fails, and a section's tables are read row by row} -body {
    set text "Report\n======\n\nEnergy\n------\n\nText.\n\n.. list-table::\n   :header-rows: 1\n\n   * - cell\n     - fJ\n   * - dt_inv_1\n     - 36\n\nOther\n-----\n"
    list [sheet::rst_tables $text Energy] [catch {sheet::rst_tables $text Leakage} message] $message
} -result {{{{cell fJ} {dt_inv_1 36}}} 1 {the report has no section Leakage}}

test datasheet-order-1 {a page is the same whichever order the corners' libraries and results come in} -body {
    set corners {tt_025C_0v50 ss_000C_0v45}
    set libraries [sheet::libraries [dict create tt_025C_0v50 $typical ss_000C_0v45 $slow] $corners dt_inv_1]
    set results {}
    foreach corner $corners {
        dict set results $corner [liberty::read_result [file join $::root build char $corner dt_inv_1.tcl]]
    }
    set data [dict create cell dt_inv_1 construction "DT-CMOS inverter." description {inputs A outputs Y functions {Y !A} nodes {}} \
        corners $corners libraries $libraries results $results size {4.6 10.88 10 50.048} kit {} \
        points {tt_025C_0v50 {2 3} ss_000C_0v45 {4 3}} energy {} bipolar {} levels {} vddmin "" generator test]
    set forward [sheet::page $data]
    dict set data libraries [dict create ss_000C_0v45 [dict get $libraries ss_000C_0v45] tt_025C_0v50 [dict get $libraries tt_025C_0v50]]
    dict set data results [dict create ss_000C_0v45 [dict get $results ss_000C_0v45] tt_025C_0v50 [dict get $results tt_025C_0v50]]
    dict set data points {ss_000C_0v45 {4 3} tt_025C_0v50 {2 3}}
    expr {$forward eq [sheet::page $data]}
} -result 1

test datasheet-plot-1 {a plotted delay of each edge, read back through the axis ticks, is Liberty's at that load} -body {
    # dt_pnor2_1's rise is several times slower than its fall, so a swapped edge shows.
    set library [liberty::read $typical]
    set arc [lindex [sheet::timing_arcs $library dt_pnor2_1] 0]
    set svg [sheet::delay_svg dt_pnor2_1 [dict create tt_025C_0v50 $arc] {tt_025C_0v50 {2 3}} tt_025C_0v50 test]
    set xticks [ticks $svg xtick]
    set yticks [ticks $svg ytick]
    set checks {}
    foreach table {cell_rise cell_fall} {
        if {![regexp "<polyline class=\"tt_025C_0v50 $table\"\[^>\]* points=\"(\[^\"\]+)\"" $svg -> points]} { error "no $table line" }
        lassign [split [lindex $points 3] ,] x y
        set load [axis_value $xticks $x]
        set delay [axis_value $yticks $y]
        set want_load [expr {[lindex [dict get $arc $table index_2] 3] * 1e15}]
        set want_delay [expr {[lindex [dict get $arc $table values] 2 3] * 1e9}]
        puts "dt_pnor2_1 $table at point 4: plot [format %.4g $load] fF [format %.4g $delay] ns, Liberty [format %.4g $want_load] fF [format %.4g $want_delay] ns"
        lappend checks [expr {abs($load / $want_load - 1) < 0.01}] [expr {abs($delay / $want_delay - 1) < 0.01}]
    }
    set rise [expr {[lindex [dict get $arc cell_rise values] 2 3] / [lindex [dict get $arc cell_fall values] 2 3]}]
    list {*}$checks [expr {$rise > 1.5 || $rise < 0.67}]
} -result {1 1 1 1 1}

test datasheet-plot-2 {an axis tick sits where its labelled value falls on the axis} -body {
    set library [liberty::read $typical]
    set arc [lindex [sheet::timing_arcs $library dt_inv_1] 0]
    set svg [sheet::delay_svg dt_inv_1 [dict create tt_025C_0v50 $arc] {tt_025C_0v50 {2 3}} tt_025C_0v50 test]
    set xticks [ticks $svg xtick]
    dict with sheet::plot {}
    set loads [dict get $arc cell_rise index_2]
    set low [expr {[lindex $loads 0] * 1e15}]
    set high [expr {[lindex $loads end] * 1e15}]
    set tick [lsearch -inline -index 0 $xticks 10]
    set want [expr {$left + (log10(10) - log10($low)) / (log10($high) - log10($low)) * ($width - $left - $right)}]
    list [llength $tick] [expr {abs([lindex $tick 1] - $want) < 0.01}] [string match "*>10</text>*" $svg]
} -result {2 1 1}

test datasheet-layout-1 {the layout picture of dt_inv_1 has each drawn layer's rectangles of the .mag and its outline} -body {
    set mag [file join $::root cells dt_inv_1 dt_inv_1.mag]
    set svg [sheet::layout_svg dt_inv_1 [sheet::mag_rects $mag] test]

    # Count the .mag's rectangles by layer here, apart from the generator's reader
    set counts {}
    set layer ""
    foreach line [split [slurp $mag] "\n"] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} { continue }
        if {[string match "rect *" $line] && $layer ni {checkpaint}} { dict incr counts $layer }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)$} $line -> x1 y1 x2 y2]} { set outline [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] }
    }
    set drawn {}
    foreach {- layer body} [regexp -all -inline {<g class="([a-z0-9]+)" fill="[^"]*" fill-opacity="[^"]*">\n((?:<rect [^\n]*\n)*)</g>} $svg] {
        dict set drawn $layer [regexp -all {<rect } $body]
    }
    regexp {<rect class="outline" x="[^"]*" y="[^"]*" width="([^"]*)" height="([^"]*)"} $svg -> width height
    puts "dt_inv_1: [dict size $counts] layers, [tcl::mathop::+ {*}[dict values $counts]] rectangles in the .mag"
    list [expr {[lsort -stride 2 $counts] eq [lsort -stride 2 $drawn]}] [expr {[list $width $height] eq $outline}]
} -result {1 1}

test datasheet-fo4-1 {the FO4 slew is the grid slew nearest to dt_inv_1's own transition into four inputs} -body {
    set slews {1e-9 4e-9 16e-9 64e-9}
    set loads {1 2 3 4}
    # The transition into load 3 grows with the input slew: 5, 9, 20, 70 ns, so from 1 ns it steps to 4 ns,
    # then to 16 ns, where it stays
    set rows {{0 0 0 5e-9} {0 0 0 9e-9} {0 0 0 20e-9} {0 0 0 70e-9}}
    set arc [dict create cell_rise [dict create index_1 $slews index_2 $loads values $rows] rise_transition [dict create values $rows] fall_transition [dict create values $rows]]
    sheet::fo4_point $arc
} -result {2 3}

# Libraries of the test inverter and flop at tt_025C_0v50 and ss_000C_0v45, the slow corner's flop
# times ten times the typical's, and the flop's results by corner; a command may change each flop
proc flop_libraries {name {change ""}} {
    set folder [scratch $name]
    set paths {}
    set results {}
    foreach corner {tt_025C_0v50 ss_000C_0v45} factor {1 10} {
        set cases {}
        foreach cell {dt_inv_1 dt_dff_1} {
            set result [liberty::read_result [file join $::root tests cases liberty $cell.tcl]]
            lappend cases [dict replace $result corner $corner]
        }
        set flop [lindex $cases 1]
        set arc [lindex [dict get $flop arcs] 0]
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            dict set arc $table [lmap row [dict get $arc $table] { lmap x $row { expr {$x * $factor} } }]
        }
        dict set flop arcs [list $arc]
        dict set flop constraints [lmap constraint [dict get $flop constraints] {
            foreach table {rise_constraint fall_constraint} {
                dict set constraint $table [lmap row [dict get $constraint $table] { lmap x $row { expr {$x * $factor} } }]
            }
            set constraint
        }]
        foreach key {min_pulse_width_high min_pulse_width_low} {
            dict set flop pins CLK $key [expr {[dict get $flop pins CLK $key] * $factor}]
        }
        if {$change ne ""} { set flop [apply [list {flop} "$change\nreturn \$flop"] $flop] }
        lset cases 1 $flop
        set path [file join $folder $corner.lib]
        spill $path [liberty::write reed_slice__$corner $cases]
        dict set paths $corner $path
        dict set results $corner $flop
    }
    return [list $paths $results]
}

# The page of the test flop from its libraries
proc flop_page {paths results} {
    set corners {tt_025C_0v50 ss_000C_0v45}
    set libraries [sheet::libraries $paths $corners {dt_inv_1 dt_dff_1}]
    set data [dict create cell dt_dff_1 construction "Master-slave TG flip-flop with DT inverters." \
        description {inputs {CLK D} outputs Q functions {Q IQ} nodes {} clock CLK next_state D state IQ} \
        corners $corners libraries $libraries results $results size {12.88 10.88 28 140.13} kit {} \
        points {tt_025C_0v50 {1 3} ss_000C_0v45 {1 3}} energy {} bipolar {} levels {} vddmin "" generator test]
    sheet::page $data
}

test datasheet-flop-1 {the flop's page gives its function table with the clock edge} -body {
    lassign [flop_libraries flop-function] paths results
    set page [flop_page $paths $results]
    lassign [sheet::rst_tables $page Function] function
    list [regexp {You get Q = D at rising CLK\.} $page] $function
} -result {1 {{pin {} {} {}} {CLK rising rising {not rising}} {D 0 1 any} {Q 0 1 holds}}}

test datasheet-flop-2 {the setup and hold tables are Liberty's, and the largest entry is found wherever it lies} -body {
    set found {}
    foreach order {forward reversed} change [list "" {
        dict set flop constraints [lmap constraint [dict get $flop constraints] {
            foreach table {rise_constraint fall_constraint} {
                dict set constraint $table [lreverse [lmap row [dict get $constraint $table] { lreverse $row }]]
            }
            set constraint
        }]
    }] {
        lassign [flop_libraries flop-constraints-$order $change] paths results
        set page [flop_page $paths $results]
        lassign [sheet::rst_tables $page Timing] - largest setup hold

        # Build the tables from the result, apart from the page's code
        set tables {}
        foreach constraint [dict get $results tt_025C_0v50 constraints] name {setup hold} {
            set rows [list [concat [list "D $name by CLK slew"] [lmap slew [dict get $results tt_025C_0v50 constraint_slews] { format "D slew %.3g" [expr {$slew * 1e9}] }]]]
            foreach slew [dict get $results tt_025C_0v50 constraint_slews] rise [dict get $constraint rise_constraint] fall [dict get $constraint fall_constraint] {
                lappend rows [concat [format %.3g [expr {$slew * 1e9}]] [lmap up $rise down $fall { format "%.3g / %.3g" [expr {$up * 1e9}] [expr {$down * 1e9}] }]]
            }
            lappend tables $rows
        }
        puts "datasheet-flop-2 $order: setup at the fastest slews [lindex $setup 1 1], largest [lrange [lindex $largest 1] 1 end]"
        lappend found [expr {$setup eq [lindex $tables 0]}] [expr {$hold eq [lindex $tables 1]}] [lrange $largest 1 2]
    }
    set found
} -result {1 1 {{{D setup (largest)} {11.8 / 12.9} {118 / 129}} {{D hold (largest)} {1.3 / 0.4} {13 / 4}}} 1 1 {{{D setup (largest)} {11.8 / 12.9} {118 / 129}} {{D hold (largest)} {1.3 / 0.4} {13 / 4}}}}

test datasheet-flop-3 {the page gives the clock's least pulse widths at each corner, with the clock slew they were found at} -body {
    lassign [flop_libraries flop-widths] paths results
    set page [flop_page $paths $results]
    lassign [sheet::rst_tables $page Timing] - largest
    list [lrange $largest end-1 end] [string match "*least pulse widths of CLK in ns, found at a CLK slew of 4 ns. A slower clock edge needs a*" $page]
} -result {{{{CLK pulse width high (least, at a 4 ns slew)} 19 190} {{CLK pulse width low (least, at a 4 ns slew)} 22 220}} 1}

test datasheet-flop-4 {a flop library without a check, a constraint table or a pulse width fails and names it} -body {
    lassign [flop_libraries flop-missing] paths
    set path [dict get $paths tt_025C_0v50]
    set text [slurp $path]
    set found {}
    foreach {old new} {
        hold_rising hold_falling
        "fall_constraint (" "fall_constrained ("
        "      min_pulse_width_low : 22;\n" ""
    } {
        set at [string first $old $text]
        spill $path [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
        catch {sheet::libraries [dict create tt_025C_0v50 $path] tt_025C_0v50 dt_dff_1} message
        lappend found [string map [list $path LIB] $message]
    }
    set found
} -result {{LIB has no hold_rising check of dt_dff_1 D to CLK} {LIB has no fall_constraint table for the setup_rising check of dt_dff_1 D to CLK} {LIB has no min_pulse_width_low on the clock pin CLK of dt_dff_1}}

test datasheet-flop-5 {the delay plot gives the clock-to-Q delay of the rising_edge arc against load} -body {
    lassign [flop_libraries flop-plot] paths
    set library [liberty::read [dict get $paths tt_025C_0v50]]
    set arc [lindex [sheet::timing_arcs $library dt_dff_1] 0]
    set svg [sheet::delay_svg dt_dff_1 [dict create tt_025C_0v50 $arc] {tt_025C_0v50 {1 3}} tt_025C_0v50 test]
    set xticks [ticks $svg xtick]
    set yticks [ticks $svg ytick]
    set checks [list [dict get $arc type] [regexp {<title>dt_dff_1 delay from CLK to Q</title>} $svg]]
    foreach table {cell_rise cell_fall} {
        if {![regexp "<polyline class=\"tt_025C_0v50 $table\"\[^>\]* points=\"(\[^\"\]+)\"" $svg -> points]} { error "no $table line" }
        lassign [split [lindex $points 3] ,] x y
        set delay [axis_value $yticks $y]
        set want [expr {[lindex [dict get $arc $table values] 1 3] * 1e9}]
        puts "dt_dff_1 $table at the largest load: plot [format %.4g $delay] ns, Liberty [format %.4g $want] ns"
        lappend checks [expr {abs($delay / $want - 1) < 0.01}]
    }
    set checks
} -result {rising_edge 1 1 1}

test datasheet-flop-6 {a flop's output is given as its next state at the clock edge, and a combinational one as before} -body {
    set flop {group ff names {IQ IQN} clocked_on CLK next_state "D & E"}
    list [sheet::functions_text {Q QN} {Q IQ QN IQN} $flop] [sheet::functions_text Y {Y "!A"} {}] \
        [sheet::flop_columns {CLK D E} {Q QN} {Q IQ QN IQN} $flop]
} -result {{{Q = D&E at rising CLK} {QN = IQN, IQ = D&E at rising CLK}} {{Y = !A}} {{rising 0 0 0 1} {rising 0 1 0 1} {rising 1 0 0 1} {rising 1 1 1 0} {{not rising} any any holds holds}}}

cleanupTests
