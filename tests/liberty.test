# Tests of the Liberty writer and reader

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root scripts liberty library.tcl]

set ::liberty_cases [file join $::root tests cases liberty]

# Path of one committed test result
proc result_case {cell} {
    return [file join $::liberty_cases $cell.tcl]
}

# Write a test result changed by a command on its text
proc result_variant {folder change {cell dt_inv_1}} {
    set text [slurp [result_case $cell]]
    set text [apply [list {text} $change] $text]
    set path [file join $folder $cell.tcl]
    spill $path $text
    return $path
}

# Message of a failing read_result, or ok
proc result_error {path args} {
    if {[catch {liberty::read_result $path {*}$args} message]} { return $message }
    return ok
}

# Run scripts/liberty/write_liberty.tcl
proc write_liberty {args} {
    return [run tclsh [file join $::root scripts liberty write_liberty.tcl] {*}$args]
}

# Check two numbers within 1e-5 relative
proc close_to {a b} {
    set scale [expr {max(abs($a), abs($b))}]
    return [expr {$scale == 0 || abs($a - $b) <= 1e-5 * $scale}]
}

# Compare a result with its cell read back from Liberty; return mismatches and a count
proc compare_cell {result cell} {
    set bad {}
    set count 0
    set name [dict get $result cell]

    # Area and leakage
    incr count
    if {![close_to [dict get $result area] [dict get $cell area]]} { lappend bad "$name area" }
    set total 0.0
    foreach state [dict get $result leakage] other [dict get $cell leakage] {
        incr count
        set total [expr {$total + [dict get $state watts]}]
        if {[dict get $state when] ne [dict get $other when] || ![close_to [dict get $state watts] [dict get $other watts]]} {
            lappend bad "$name leakage [dict get $state when]"
        }
    }
    incr count
    if {![close_to [expr {$total / [llength [dict get $result leakage]]}] [dict get $cell leakage_power]]} { lappend bad "$name cell_leakage_power" }

    # Pins
    dict for {pin data} [dict get $result pins] {
        set other [dict get $cell pins $pin]
        if {[dict get $data direction] ne [dict get $other direction]} { lappend bad "$name $pin direction" }
        if {[dict exists $data function] && [dict get $data function] ne [dict get $other function]} { lappend bad "$name $pin function" }
        foreach key {capacitance rise_capacitance fall_capacitance max_capacitance fanout_load max_fanout} {
            if {![dict exists $data $key]} { continue }
            incr count
            if {![dict exists $other $key] || ![close_to [dict get $data $key] [dict get $other $key]]} { lappend bad "$name $pin $key" }
        }
    }

    # Tables of every arc
    foreach arc [dict get $result arcs] {
        set label "$name [dict get $arc related] to [dict get $arc pin]"
        set match {}
        foreach other [dict get $cell arcs] {
            if {[dict get $other pin] eq [dict get $arc pin] && [dict get $other related] eq [dict get $arc related]} { set match $other }
        }
        if {$match eq ""} {
            lappend bad "$label missing"
            continue
        }
        if {[dict get $match sense] ne [dict get $arc sense]} { lappend bad "$label sense" }
        foreach key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            set table [dict get $match $key]
            foreach {index expected} [list index_1 [dict get $result slews] index_2 [dict get $result loads]] {
                foreach a $expected b [dict get $table $index] {
                    incr count
                    if {$b eq "" || ![close_to $a $b]} { lappend bad "$label $key $index" }
                }
            }
            foreach row [dict get $arc $key] other [dict get $table values] {
                foreach a $row b $other {
                    incr count
                    if {$a eq "" || $b eq "" || ![close_to $a $b]} { lappend bad "$label $key values" }
                }
            }
        }
    }
    return [list $bad $count]
}

# Liberty of both test cells in a scratch folder
proc written_library {name} {
    set results [list [liberty::read_result [result_case dt_inv_1]] [liberty::read_result [result_case tg_xor2_1]]]
    set path [file join [scratch $name] test.lib]
    spill $path [liberty::write reed_slice__tt_025C_0v50 $results]
    return [list $path $results]
}

test liberty-good-1 {every value survives a write and a read back} -body {
    lassign [written_library liberty-round] path results
    set library [liberty::read $path]
    set bad {}
    set count 0
    foreach result $results {
        lassign [compare_cell $result [dict get $library cells [dict get $result cell]]] wrong compared
        lappend bad {*}$wrong
        incr count $compared
    }
    list $bad $count [dict get $library name] [dict keys [dict get $library cells]]
} -result {{} 269 reed_slice__tt_025C_0v50 {dt_inv_1 tg_xor2_1}}

test liberty-good-2 {values are written in the library units} -body {
    lassign [written_library liberty-units] path
    set text [slurp $path]
    list \
        [regexp {cell_rise \(delay_template_3x4\) \{[^\}]*values \("1, 2\.15, } $text] \
        [regexp {pin \(A\) \{\s+direction : input;\s+capacitance : 0\.002;} $text] \
        [regexp {rise_power \(power_template_3x4\) \{[^\}]*values \("0\.003, 0\.00312, } $text] \
        [regexp {when : "!A";\s+value : 1000;} $text] \
        [regexp {index_1 \("1, 4, 16"\);\s+index_2 \("0\.0005, 0\.002, 0\.008, 0\.032"\);} $text] \
        [regexp {time_unit : "1ns";} $text] [regexp {leakage_power_unit : "1pW";} $text] \
        [regexp {capacitive_load_unit \(1, pf\);} $text]
} -result {1 1 1 1 1 1 1 1}

test liberty-good-3 {the header names its writer and the corner} -body {
    lassign [written_library liberty-header] path
    set text [slurp $path]
    set first [lindex [split $text "\n"] 0]
    list [string match "/\\* Generated by scripts/liberty/write_liberty.tcl from the characteriser's results; do not edit by hand \\*/" $first] \
        [regexp {library \(reed_slice__tt_025C_0v50\)} $text] \
        [regexp {operating_conditions \(tt_025C_0v50\) \{\s+process : 1;\s+voltage : 0\.5;\s+temperature : 25;} $text] \
        [regexp {default_operating_conditions : tt_025C_0v50;} $text] \
        [regexp {voltage_map \(VPWR, 0\.5\);} $text] [regexp {default_max_transition : 16;} $text] \
        [regexp {lu_table_template \(delay_template_2x3\)} $text] [regexp {power_lut_template \(power_template_3x4\)} $text] \
        [regexp {cell_leakage_power : 1650;} $text]
} -result {1 1 1 1 1 1 1 1 1}

test liberty-good-4 {optional fanout keys are written and the body current is not} -body {
    lassign [written_library liberty-optional] path
    set text [slurp $path]
    list [regexp -all {fanout_load : 1;} $text] [regexp -all {max_fanout : 8;} $text] \
        [regexp -all {fanout} $text] [regexp {body_current|4\.2e-11} $text]
} -result {1 1 2 0}

test liberty-good-5 {a comment line ahead of the dict is skipped and the corner and cell match} -body {
    set result [liberty::read_result [result_case dt_inv_1] -corner tt_025C_0v50 -cell dt_inv_1]
    list [dict get $result cell] [llength [dict get $result slews]] [llength [dict get $result loads]]
} -result {dt_inv_1 3 4}

test liberty-missing-1 {a missing result file fails} -body {
    result_error [file join [scratch liberty-missing] dt_inv_1.tcl]
} -match glob -result {no result file at *dt_inv_1.tcl}

test liberty-empty-1 {an empty result file fails} -body {
    set path [result_variant [scratch liberty-empty] {return ""}]
    result_error $path
} -match glob -result {*dt_inv_1.tcl is empty}

test liberty-empty-2 {a result file of comments only fails as empty} -body {
    set path [result_variant [scratch liberty-comments] {lindex [split $text "\n"] 0}]
    result_error $path
} -match glob -result {*dt_inv_1.tcl is empty}

test liberty-truncated-1 {a result file cut short fails} -body {
    set path [result_variant [scratch liberty-truncated] {string range $text 0 [expr {[string length $text] / 2}]}]
    result_error $path
} -match glob -result {*dt_inv_1.tcl is truncated: its braces or quotes do not balance}

test liberty-truncated-2 {a result file cut between keys fails on the missing key} -body {
    set path [result_variant [scratch liberty-cut] {string range $text 0 [string first "leakage " $text]-1}]
    result_error $path
} -match glob -result {*dt_inv_1.tcl: the required key leakage is missing}

test liberty-garbled-1 {a result that is not one dict fails} -body {
    set path [result_variant [scratch liberty-odd] {string cat $text "stray\n"}]
    result_error $path
} -match glob -result {*dt_inv_1.tcl is not one Tcl dict: it has an odd number of words (25)}

test liberty-garbled-2 {a non-numeric table entry fails and is named} -body {
    set path [result_variant [scratch liberty-word] {string map {6.02e-9 fast} $text}]
    result_error $path
} -match glob -result {*dt_inv_1.tcl: cell_rise of arc A to Y row 1 holds 'fast', which is not a finite number}

test liberty-garbled-3 {a non-finite table entry fails} -body {
    set path [result_variant [scratch liberty-nan] {string map {3.61e-9 NaN} $text}]
    result_error $path
} -match glob -result {*cell_rise of arc A to Y row 2 holds 'NaN', which is not a finite number}

test liberty-garbled-4 {a table of the wrong shape fails} -body {
    set path [result_variant [scratch liberty-shape] {string map {{{1e-9 2.15e-9 6.02e-9 2.131e-8}} {{1e-9 2.15e-9 6.02e-9}}} $text}]
    result_error $path
} -match glob -result {*cell_rise of arc A to Y row 1 has 3 values, not 4 (one per load)}

test liberty-garbled-5 {a table with a row missing fails} -body {
    set path [result_variant [scratch liberty-rows] {string map {{{1.05e-9 2.44e-9 7.62e-9 2.808e-8} } {}} $text}]
    result_error $path
} -match glob -result {*fall_transition of arc A to Y has 2 rows, not 3 (one per slew)}

test liberty-garbled-6 {unsorted slews fail} -body {
    set path [result_variant [scratch liberty-unsorted] {string map {{slews {1e-9 4e-9 1.6e-8}} {slews {4e-9 1e-9 1.6e-8}}} $text}]
    result_error $path
} -match glob -result {*slews is not in ascending order (4e-9 then 1e-9)}

test liberty-garbled-7 {a slew of zero fails} -body {
    set path [result_variant [scratch liberty-zero] {string map {{slews {1e-9 4e-9 1.6e-8}} {slews {0 4e-9 1.6e-8}}} $text}]
    result_error $path
} -match glob -result {*an entry of slews is 0, which is not above 0}

test liberty-garbled-8 {a negative load fails} -body {
    set path [result_variant [scratch liberty-negative] {string map {{loads {5e-16 2e-15 8e-15 3.2e-14}} {loads {-5e-16 2e-15 8e-15 3.2e-14}}} $text}]
    result_error $path
} -match glob -result {*an entry of loads is -5e-16, which is negative}

test liberty-garbled-9 {an arc from a pin that is not an input fails} -body {
    set path [result_variant [scratch liberty-arc] {string map {{related A} {related B}} $text}]
    result_error $path
} -match glob -result {*arc B to Y starts on B, which is not an input pin}

test liberty-wrong-corner-1 {a result of another corner fails when a corner is asked} -body {
    result_error [result_case dt_inv_1] -corner nokit_025C_0v50
} -match glob -result {*dt_inv_1.tcl is for corner tt_025C_0v50, not nokit_025C_0v50}

test liberty-wrong-cell-1 {a result of another cell fails when a cell is asked} -body {
    result_error [result_case dt_inv_1] -cell tg_xor2_1
} -match glob -result {*dt_inv_1.tcl holds cell dt_inv_1, not tg_xor2_1}

test liberty-mixed-1 {results of two corners do not make one library} -body {
    set first [liberty::read_result [result_case dt_inv_1]]
    set second [dict replace [liberty::read_result [result_case tg_xor2_1]] corner nokit_025C_0v50]
    list [catch {liberty::write reed_slice__tt_025C_0v50 [list $first $second]} message] $message
} -result {1 {results of different corners: dt_inv_1 has corner tt_025C_0v50, tg_xor2_1 has corner nokit_025C_0v50}}

test liberty-mixed-2 {results at two supplies do not make one library} -body {
    set first [liberty::read_result [result_case dt_inv_1]]
    set second [dict replace [liberty::read_result [result_case tg_xor2_1]] vdd 0.45]
    list [catch {liberty::write reed_slice__tt_025C_0v50 [list $first $second]} message] $message
} -result {1 {results of different supplies: dt_inv_1 has vdd 0.5, tg_xor2_1 has vdd 0.45}}

test liberty-mixed-3 {a cell given twice fails} -body {
    set first [liberty::read_result [result_case dt_inv_1]]
    list [catch {liberty::write reed_slice__tt_025C_0v50 [list $first $first]} message] $message
} -result {1 {a cell appears twice among the results}}

test liberty-read-1 {a Liberty file with a brace missing fails} -body {
    lassign [written_library liberty-unbalanced] path
    spill $path [string range [string trimright [slurp $path]] 0 end-1]
    list [catch {liberty::read $path} message] $message
} -match glob -result {1 {*test.lib is not valid Liberty (line *): group library (reed_slice__tt_025C_0v50) from line 2 is never closed; the braces do not balance or the file is truncated}}

test liberty-read-2 {a truncated Liberty file fails} -body {
    lassign [written_library liberty-cut] path
    set text [slurp $path]
    set lines [split $text "\n"]
    spill $path [join [lrange $lines 0 [expr {[llength $lines] / 2}]] "\n"]
    list [catch {liberty::read $path} message] $message
} -match glob -result {1 {*test.lib is not valid Liberty (line *): *; the braces do not balance or the file is truncated}}

test liberty-read-3 {a Liberty file cut inside a string fails} -body {
    lassign [written_library liberty-cut-string] path
    set text [slurp $path]
    spill $path [string range $text 0 [string first "values (" $text]+12]
    list [catch {liberty::read $path} message] $message
} -match glob -result {1 {*test.lib is not valid Liberty (line 100): a string that is never closed (the file may be truncated)}}

test liberty-read-4 {a closing brace too many fails} -body {
    lassign [written_library liberty-extra] path
    spill $path "[slurp $path]\}\n"
    list [catch {liberty::read $path} message] [string match "*test.lib is not valid Liberty (line 289): '\}' closes no group" $message]
} -result {1 1}

test liberty-read-5 {a file that is not Liberty fails} -body {
    set results {}
    foreach path [list [result_case dt_inv_1] [file join $::root cells dt_inv_1 dt_inv_1.v]] {
        lappend results [catch {liberty::read $path} message] [string match "*is not valid Liberty*" $message]
    }
    set path [file join [scratch liberty-other] other.lib]
    spill $path "cell (dt_inv_1) \{\n  area : 1;\n\}\n"
    lappend results [catch {liberty::read $path} message] $message
} -match glob -result {1 1 1 1 1 {*other.lib is not a Liberty file: it does not hold exactly one library group}}

test liberty-cli-1 {the command writes a library and reports the cell count} -body {
    set output [file join [scratch liberty-cli] tt_025C_0v50.lib]
    lassign [write_liberty tt_025C_0v50 $output [result_case dt_inv_1] [result_case tg_xor2_1]] status message
    list $status [string match "write_liberty: wrote *tt_025C_0v50.lib (2 cells)" $message] \
        [dict get [liberty::read $output] name]
} -result {0 1 reed_slice__tt_025C_0v50}

test liberty-cli-2 {the command fails on a result of another corner and writes nothing} -body {
    set output [file join [scratch liberty-cli-corner] nokit_025C_0v50.lib]
    lassign [write_liberty nokit_025C_0v50 $output [result_case dt_inv_1]] status message
    list $status [string match "*write_liberty: *dt_inv_1.tcl is for corner tt_025C_0v50, not nokit_025C_0v50*" $message] [file exists $output]
} -result {1 1 0}

test liberty-cli-3 {the command fails on a missing result file} -body {
    set folder [scratch liberty-cli-missing]
    set output [file join $folder tt_025C_0v50.lib]
    lassign [write_liberty tt_025C_0v50 $output [result_case dt_inv_1] [file join $folder tg_xor2_1.tcl]] status message
    list $status [string match "*write_liberty: no result file at *tg_xor2_1.tcl*" $message] [file exists $output]
} -result {1 1 0}

test liberty-cli-4 {the command without results prints its usage} -body {
    lassign [write_liberty tt_025C_0v50] status message
    list $status [string match "*write_liberty: usage: tclsh scripts/liberty/write_liberty.tcl CORNER OUTPUT RESULT...*" $message]
} -result {1 1}

test liberty-shape-1 {every delay or transition that falls as the load grows is listed} -body {
    set result [liberty::read_result [result_case dt_inv_1]]
    set arc [lindex [dict get $result arcs] 0]
    dict set arc cell_rise {{1e-9 2.15e-9 2e-9 2.131e-8} {2.4e-9 3.61e-9 8.853e-9 2.4287e-8} {6.7e-9 8.12e-9 1.4076e-8 3.0518e-8}}
    dict set arc fall_transition {{1.05e-9 2.44e-9 7.62e-9 2.808e-8} {2.67e-9 3.81e-9 8.873e-9 2.86e-8} {9.49e-9 1.001e-8 1.3967e-8 1.2e-8}}
    liberty::table_shape test [dict replace $result arcs [list $arc]]
} -result {{cell_rise of A to Y at slew 1 falls from load 2 to 3 (2.15e-9 then 2e-9)} {fall_transition of A to Y at slew 3 falls from load 3 to 4 (1.3967e-8 then 1.2e-8)}}

test liberty-shape-2 {a table with equal entries along the load lists nothing, and an empty table fails the writer} -body {
    set result [liberty::read_result [result_case dt_inv_1]]
    set arc [lindex [dict get $result arcs] 0]
    dict set arc cell_rise {{1e-9 1e-9 1e-9 1e-9} {2.4e-9 3.61e-9 8.853e-9 2.4287e-8} {6.7e-9 8.12e-9 1.4076e-8 3.0518e-8}}
    set listed [liberty::table_shape test [dict replace $result arcs [list $arc]]]
    dict set arc cell_fall {}
    list $listed [catch {liberty::table_shape test [dict replace $result arcs [list $arc]]} message] $message
} -result {{} 1 {test: cell_fall of arc A to Y is empty}}

test liberty-shape-3 {the command prints each falling entry as a note and still writes the library} -body {
    set folder [scratch liberty-shape-cli]
    set path [result_variant $folder {string map {{2.131e-8} {1e-9}} $text}]
    lassign [write_liberty tt_025C_0v50 [file join $folder out.lib] $path] status output
    list $status [string match "*write_liberty: note: dt_inv_1 cell_rise of A to Y at slew 1 falls from load 3 to 4*" $output] [file exists [file join $folder out.lib]]
} -result {0 1 1}

test liberty-states-1 {unequal leakage states are each written under their condition, with their mean as the cell's, in either order} -body {
    # A pseudo-NMOS gate draws its load current whenever its output is low, so its states differ by
    # orders of magnitude
    set states {{when "!A & !B" watts 1e-12} {when "!A & B" watts 2e-10} {when "A & !B" watts 3e-10} {when "A & B" watts 5e-10}}
    set found {}
    foreach order [list $states [lreverse $states]] {
        set result [liberty::read_result [result_case dt_inv_1]]
        dict set result leakage $order
        set path [file join [scratch liberty-states] states.lib]
        spill $path [liberty::write reed_slice__tt_025C_0v50 [list $result]]
        set cell [dict get [liberty::read $path] cells dt_inv_1]
        set read {}
        foreach state [dict get $cell leakage] { dict set read [dict get $state when] [format %.4g [dict get $state watts]] }
        lappend found [lsort -stride 2 $read] [format %.4g [dict get $cell leakage_power]]
    }
    set found
} -result {{{!A & !B} 1e-12 {!A & B} 2e-10 {A & !B} 3e-10 {A & B} 5e-10} 2.502e-10 {{!A & !B} 1e-12 {!A & B} 2e-10 {A & !B} 3e-10 {A & B} 5e-10} 2.502e-10}

# Liberty of the test inverter and the test flop in a scratch folder
proc flop_library {name} {
    set results [list [liberty::read_result [result_case dt_inv_1]] [liberty::read_result [result_case dt_dff_1]]]
    set path [file join [scratch $name] flop.lib]
    spill $path [liberty::write reed_slice__tt_025C_0v50 $results]
    return [list $path $results]
}

# Message of liberty::check on the test flop changed by a script on its dict, or ok
proc flop_error {change} {
    set result [liberty::read_result [result_case dt_dff_1]]
    set result [apply [list {result} "$change\nreturn \$result"] $result]
    if {[catch {liberty::check dt_dff_1 $result} message]} { return $message }
    return ok
}

# Compare two tables of a result and of Liberty read back; return the count compared, or fail
proc compare_values {label rows table} {
    set count 0
    if {[llength $rows] != [llength [dict get $table values]]} { error "$label has [llength [dict get $table values]] rows read back" }
    foreach row $rows other [dict get $table values] {
        foreach a $row b $other {
            incr count
            if {$a eq "" || $b eq "" || ![close_to $a $b]} { error "$label differs: $a against $b" }
        }
    }
    return $count
}

test liberty-flop-1 {the flop's arc, ff group, clock pin and constraints survive a write and a read back} -body {
    lassign [flop_library liberty-flop-round] path results
    set result [lindex $results 1]
    set cell [dict get [liberty::read $path] cells dt_dff_1]
    lassign [compare_cell $result $cell] bad count

    # Flop groups and attributes
    set clock [dict get $cell pins CLK]
    foreach key {min_pulse_width_high min_pulse_width_low} {
        incr count
        if {![close_to [dict get $result pins CLK $key] [dict get $clock $key]]} { lappend bad "CLK $key" }
    }
    foreach key {rise_power fall_power} {
        set table [dict get $clock internal_power $key]
        incr count [compare_values "CLK $key" [list [dict get $result pins CLK power $key]] $table]
        incr count [compare_values "CLK $key index" [list [dict get $result slews]] [dict create values [list [dict get $table index_1]]]]
    }
    foreach constraint [dict get $result constraints] other [dict get $cell constraints] {
        foreach key {pin related type} {
            if {[dict get $constraint $key] ne [dict get $other $key]} { lappend bad "constraint $key" }
        }
        foreach key {rise_constraint fall_constraint} {
            set table [dict get $other $key]
            incr count [compare_values "[dict get $constraint type] $key" [dict get $constraint $key] $table]
            foreach index {index_1 index_2} {
                incr count [compare_values "$key $index" [list [dict get $result constraint_slews]] [dict create values [list [dict get $table $index]]]]
            }
        }
    }
    puts "liberty-flop-1: $count values compared"
    list $bad $count [dict get $cell sequential] [dict get $clock clock] [lmap arc [dict get $cell arcs] { dict get $arc type }] \
        [lmap constraint [dict get $cell constraints] { dict get $constraint type }] [dict get [lindex [dict get $cell constraints] 0] rise_constraint variables]
} -result {{} 208 {{group ff names {IQ IQN} clocked_on CLK next_state D}} true rising_edge {setup_rising hold_rising} {related_pin_transition constrained_pin_transition}}

test liberty-flop-2 {the flop's groups are written in the library units} -body {
    lassign [flop_library liberty-flop-text] path
    set text [slurp $path]
    list \
        [regexp {ff \(IQ, IQN\) \{\s+clocked_on : "CLK";\s+next_state : "D";\s+\}} $text] \
        [regexp {pin \(CLK\) \{\s+direction : input;\s+clock : true;} $text] \
        [regexp {min_pulse_width_high : 19;\s+min_pulse_width_low : 22;} $text] \
        [regexp {lu_table_template \(constraint_template_3x3\) \{\s+variable_1 : related_pin_transition;\s+variable_2 : constrained_pin_transition;\s+index_1 \("1, 4, 16"\);\s+index_2 \("1, 4, 16"\);} $text] \
        [regexp {power_lut_template \(clock_power_template_3\) \{\s+variable_1 : input_transition_time;\s+index_1 \("1, 4, 16"\);\s+\}} $text] \
        [regexp {internal_power \(\) \{\s+rise_power \(clock_power_template_3\) \{\s+index_1 \("1, 4, 16"\);\s+values \("0\.0062, 0\.0064, 0\.0071"\);} $text] \
        [regexp {timing_type : setup_rising;\s+rise_constraint \(constraint_template_3x3\) \{[^\}]*values \("6\.1, 7\.4, 11\.8"} $text] \
        [regexp {timing_type : hold_rising;\s+rise_constraint \(constraint_template_3x3\) \{[^\}]*values \("-1\.2, -2\.3, -6\.1"} $text] \
        [regexp {pin \(Q\) \{\s+direction : output;\s+function : "IQ";} $text] \
        [regexp {related_pin : "CLK";\s+timing_sense : non_unate;\s+timing_type : rising_edge;} $text] \
        [regexp {when : "!CLK & !D & !Q";} $text]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test liberty-flop-3 {adding the flop leaves the text of the combinational cells as it was} -body {
    set inverter [liberty::read_result [result_case dt_inv_1]]
    set alone [liberty::write reed_slice__tt_025C_0v50 [list $inverter]]
    set text [liberty::write reed_slice__tt_025C_0v50 [list $inverter [liberty::read_result [result_case dt_dff_1]]]]

    # Drop the flop's cell and its two templates
    set start [string first "  cell (dt_dff_1) \{" $text]
    set text [string replace $text $start [expr {[string length $text] - 3}]]
    regsub {  lu_table_template \(constraint_template_3x3\) \{[^\}]*\}\n  power_lut_template \(clock_power_template_3\) \{[^\}]*\}\n} $text "" text
    expr {$text eq $alone}
} -result 1

test liberty-flop-4 {a constraint table missing from the result file fails} -body {
    set path [result_variant [scratch liberty-flop-table] {
        string map [list "\n     fall_constraint \{\{-2.1e-9 -3.4e-9 -7.5e-9\} \{-1.3e-9 -2.6e-9 -6.7e-9\} \{4e-10 -9e-10 -5e-9\}\}\}" "\}"] $text
    } dt_dff_1]
    result_error $path
} -match glob -result {*dt_dff_1.tcl: hold_rising constraint of D has no fall_constraint table}

test liberty-flop-5 {a missing constraint, constraints or constraint slews fail} -body {
    list [flop_error {dict set result constraints [lrange [dict get $result constraints] 0 0]}] \
        [flop_error {dict set result constraints [lrange [dict get $result constraints] 1 1]}] \
        [flop_error {dict unset result constraints}] \
        [flop_error {dict unset result constraint_slews}] \
        [flop_error {dict set result constraints [list {*}[dict get $result constraints] [lindex [dict get $result constraints] 0]]}]
} -result {{dt_dff_1: input D has no hold_rising constraint} {dt_dff_1: input D has no setup_rising constraint} {dt_dff_1: the required key constraints of a sequential result is missing} {dt_dff_1: the required key constraint_slews of a sequential result is missing} {dt_dff_1: setup_rising constraint of D is given twice}}

test liberty-flop-6 {a constraint table of the wrong shape fails} -body {
    list [flop_error {
        set constraint [lindex [dict get $result constraints] 0]
        dict set constraint rise_constraint [lreplace [dict get $constraint rise_constraint] 1 1 {5.2e-9 6.6e-9}]
        dict set result constraints [lreplace [dict get $result constraints] 0 0 $constraint]
    }] [flop_error {
        set constraint [lindex [dict get $result constraints] 1]
        dict set constraint fall_constraint [lrange [dict get $constraint fall_constraint] 0 1]
        dict set result constraints [lreplace [dict get $result constraints] 1 1 $constraint]
    }] [flop_error {
        dict set result constraint_slews {1e-9 4e-9}
    }]
} -result {{dt_dff_1: rise_constraint of setup_rising constraint of D row 2 has 2 values, not 3 (one per data slew)} {dt_dff_1: fall_constraint of hold_rising constraint of D has 2 rows, not 3 (one per clock slew)} {dt_dff_1: rise_constraint of setup_rising constraint of D has 3 rows, not 2 (one per clock slew)}}

test liberty-flop-7 {a garbled constraint entry or constraint type fails} -body {
    set path [result_variant [scratch liberty-flop-garbled] {string map {6.6e-9 soon} $text} dt_dff_1]
    list [result_error $path] \
        [flop_error {dict set result constraints [lreplace [dict get $result constraints] 0 0 [dict replace [lindex [dict get $result constraints] 0] type setup_falling]]}] \
        [flop_error {dict set result constraints [lreplace [dict get $result constraints] 0 0 [dict replace [lindex [dict get $result constraints] 0] related D]]}]
} -match glob -result {{*dt_dff_1.tcl: rise_constraint of setup_rising constraint of D row 2 holds 'soon', which is not a finite number} {dt_dff_1: a constraint of D has the type setup_falling, not one of setup_rising, hold_rising} {dt_dff_1: setup_rising constraint of D is related to D, not the clock CLK}}

test liberty-flop-8 {a missing or empty min pulse width fails} -body {
    set path [result_variant [scratch liberty-flop-width] {string map {"min_pulse_width_high 1.9e-8 " ""} $text} dt_dff_1]
    list [result_error $path] \
        [flop_error {dict unset result pins CLK min_pulse_width_low}] \
        [flop_error {dict set result pins CLK min_pulse_width_low 0}] \
        [flop_error {dict set result pins CLK min_pulse_width_high -1e-9}]
} -match glob -result {{*dt_dff_1.tcl: the clock pin CLK has no min_pulse_width_high} {dt_dff_1: the clock pin CLK has no min_pulse_width_low} {dt_dff_1: min_pulse_width_low of pin CLK is 0, which is not above 0} {dt_dff_1: min_pulse_width_high of pin CLK is -1e-9, which is not above 0}}

test liberty-flop-9 {the clock pin, the ff names and the arcs of a flop are held to their form} -body {
    list [flop_error {dict unset result pins CLK clock}] \
        [flop_error {dict set result pins CLK power rise_power {6.2e-15 6.4e-15}}] \
        [flop_error {dict unset result pins CLK power}] \
        [flop_error {dict set result sequential clocked_on E}] \
        [flop_error {dict set result sequential next_state "D & E"}] \
        [flop_error {dict set result sequential state_inverse IQ}] \
        [flop_error {dict unset result sequential state}] \
        [flop_error {dict set result arcs [list [dict remove [lindex [dict get $result arcs] 0] type]]}] \
        [flop_error {dict set result arcs [list [dict replace [lindex [dict get $result arcs] 0] type falling_edge]]}]
} -result {{dt_dff_1: the clock pin CLK is not marked clock 1} {dt_dff_1: rise_power of pin CLK has 2 values, not 3 (one per slew)} {dt_dff_1: the clock pin CLK has no power} {dt_dff_1: the clock E is not an input pin} {dt_dff_1: next_state names E, which is not an input pin} {dt_dff_1: state and state_inverse are both IQ} {dt_dff_1: sequential has no state} {dt_dff_1: arc CLK to Q is not a rising_edge arc from the clock CLK} {dt_dff_1: arc CLK to Q has the type falling_edge, not combinational or rising_edge}}

test liberty-flop-10 {a combinational result passes with an arc typed combinational, and fails with a flop's keys} -body {
    set result [liberty::read_result [result_case dt_inv_1]]
    set typed [dict replace $result arcs [list [dict replace [lindex [dict get $result arcs] 0] type combinational]]]
    set edge [dict replace $result arcs [list [dict replace [lindex [dict get $result arcs] 0] type rising_edge]]]
    set flop [liberty::read_result [result_case dt_dff_1]]
    list [catch {liberty::check test $typed}] \
        [expr {[liberty::write reed_slice__tt_025C_0v50 [list $typed]] eq [liberty::write reed_slice__tt_025C_0v50 [list $result]]}] \
        [catch {liberty::check test $edge} message] $message \
        [catch {liberty::check test [dict replace $result constraints [dict get $flop constraints]]} message] $message
} -result {0 1 1 {test: arc A to Y is rising_edge, but the result has no sequential key} 1 {test: constraints is given, but the result has no sequential key}}

test liberty-flop-cli-1 {the command writes a library of the inverter and the flop} -body {
    set output [file join [scratch liberty-flop-cli] tt_025C_0v50.lib]
    lassign [write_liberty tt_025C_0v50 $output [result_case dt_inv_1] [result_case dt_dff_1]] status message
    list $status [string match "write_liberty: wrote *tt_025C_0v50.lib (2 cells)" $message] \
        [dict keys [dict get [liberty::read $output] cells]]
} -result {0 1 {dt_inv_1 dt_dff_1}}

test liberty-flop-flow-1 {the flow copies pass the flop through with its pin's smaller max_fanout, in either order} -body {
    set folder [scratch liberty-flop-flow]
    set paths {}
    foreach limit {8 3} {
        set results [list [liberty::read_result [result_case dt_inv_1]] [liberty::read_result [result_case dt_dff_1]]]
        lset results 1 [dict replace [lindex $results 1] pins [dict replace [dict get [lindex $results 1] pins] Q [dict replace [dict get [lindex $results 1] pins Q] max_fanout $limit]]]
        set path [file join $folder q$limit.lib]
        spill $path [liberty::write reed_slice__tt_025C_0v50 $results]
        lappend paths $path
    }
    set found {}
    foreach order [list $paths [lreverse $paths]] name {a b} {
        lassign [run tclsh [file join $::root scripts liberty flow_libraries.tcl] [file join $folder $name] {*}$order] status
        set copy [file join $folder $name q8.lib]
        set library [liberty::read $copy]
        lappend found $status [dict get $library cells dt_dff_1 pins Q max_fanout] [dict get $library cells dt_inv_1 pins Y max_fanout] \
            [expr {[lrange [split [slurp $copy] "\n"] 1 end] eq [split [string map {"max_fanout : 8;\n      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n      timing () \{\n        related_pin : \"CLK\"" "max_fanout : 3;\n      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n      timing () \{\n        related_pin : \"CLK\""} [slurp [lindex $paths 0]]] "\n"]}]
    }
    set found
} -result {0 3 8 1 0 3 8 1}

# OpenSTA and yosys read the flop's library without a warning
testConstraint sta [expr {[auto_execok sta] ne ""}]
testConstraint yosys [expr {[auto_execok yosys] ne ""}]

test liberty-flop-sta-1 {OpenSTA reads the flop's library without a warning and times setup, hold and the pulse width from it} -constraints sta -body {
    lassign [flop_library liberty-flop-sta] path
    set folder [file dirname $path]
    spill [file join $folder pair.v] "module pair (input clk, input d, output q);\n  wire a, b;\n  dt_dff_1 first (.CLK(clk), .D(d), .Q(a));\n  dt_inv_1 middle (.A(a), .Y(b));\n  dt_dff_1 second (.CLK(clk), .D(b), .Q(q));\nendmodule\n"
    spill [file join $folder pair.tcl] [join [list "read_liberty $path" "read_verilog [file join $folder pair.v]" "link_design pair" \
        "create_clock -name clk -period 200 \[get_ports clk\]" "set_input_delay 0 -clock clk \[get_ports d\]" \
        "report_checks -path_delay max -to second/D -digits 3" "report_checks -path_delay min -to second/D -digits 3" \
        "report_check_types -min_pulse_width -verbose"] "\n"]
    lassign [run sta -no_splash -exit [file join $folder pair.tcl]] status output
    puts "liberty-flop-sta-1: OpenSTA printed [llength [split $output "\n"]] lines"
    list $status [regexp -nocase {warning|error} $output] [regexp {library setup time} $output] [regexp {library hold time} $output] \
        [regexp {rising edge-triggered flip-flop clocked by clk} $output] [regexp {22\.00\s+required pulse width \(low\)} $output]
} -result {0 0 1 1 1 1}

test liberty-flop-yosys-1 {yosys reads the flop's library without a warning} -constraints yosys -body {
    lassign [flop_library liberty-flop-yosys] path
    lassign [run yosys -p "read_liberty -lib $path"] status output
    puts "liberty-flop-yosys-1: [lindex [regexp -inline {Imported \d+ cell types[^\n]*} $output] 0]"
    list $status [regexp -nocase {warning|error} $output] [regexp {Imported 2 cell types} $output]
} -result {0 0 1}

cleanupTests
