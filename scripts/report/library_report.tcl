# Library report

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] common.tcl]
source [file join [file dirname $here] liberty library.tcl]
set root [file dirname [file dirname $here]]

# Lines of an reStructuredText list table
proc list_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [list $header {*}$rows] {
        set first 1
        foreach cell $row {
            lappend lines "   [expr {$first ? "*" : " "}] - $cell"
            set first 0
        }
    }
    return $lines
}

# Section title lines
proc section {title} {
    list $title [string repeat - [string length $title]] ""
}

# Format a figure in a unit with three significant figures
proc figure {value scale} {
    format %.3g [expr {$value * $scale}]
}

# Read every characterised result: {corner {cell result ...} ...}
proc read_results {root corners cells} {
    set results {}
    foreach corner $corners {
        foreach cell $cells {
            set path [file join $root build char $corner $cell.tcl]
            if {[catch {liberty::read_result $path -corner $corner -cell $cell} result]} { fail $result }
            dict set results $corner $cell $result
        }
    }
    return $results
}

# Section: Liberty's capacitance beside the delay-equivalent one and the charge over the swing
proc capacitance_section {results} {
    set lines [section "Input capacitance"]
    lappend lines {*}[split [string trim {
A driver's delay sees only the part of an input's charge that arrives before its output crosses 50 %.
The rest of a DT input's charge flows into the body junctions after the edge, and a pass-gate data
input's inner node charges through the pass gate later still. The delay-equivalent capacitance is the
load at which dt_inv_1's own delay table gives the delay that dt_inv_1 has when it drives the real
input, at the slew of the grid nearest dt_inv_1's falling output edge with one input of load.

Liberty's rise_capacitance and fall_capacitance are the delay-equivalent figures of each edge. signoff
passes a capacitance only above the least charge over the swing divided by 1.35, so a figure under
that floor is raised to the least charge over every state of the other inputs, divided by 1.35, plus
a margin of 5 %. The charge columns give that least charge over the swing of the lightest, fastest
edges, and the last column names the edges that were raised. Liberty's capacitance is the larger of
its rise and fall figures.
}] "\n"] ""
    set rows {}
    dict for {corner cells} $results {
        dict for {cell result} $cells {
            dict for {pin data} [dict get $result pins] {
                if {[dict get $data direction] ne "input"} { continue }
                foreach key {rise_capacitance fall_capacitance equivalent_rise equivalent_fall charge_rise charge_fall equivalent_slew} {
                    if {![dict exists $data $key]} { fail "$cell pin $pin at $corner has no $key" }
                }
                set raised [lmap edge {rise fall} {
                    expr {[dict get $data ${edge}_capacitance] > [dict get $data equivalent_$edge] ? $edge : [continue]}
                }]
                lappend rows [list $cell $pin $corner \
                    {*}[lmap key {rise_capacitance fall_capacitance equivalent_rise equivalent_fall charge_rise charge_fall} { figure [dict get $data $key] 1e15 }] \
                    [figure [dict get $data equivalent_slew] 1e9] [expr {[llength $raised] ? [join $raised ", "] : "-"}]]
            }
        }
    }
    lappend lines {*}[list_table {cell pin corner "Liberty rise (fF)" "Liberty fall (fF)" "equivalent rise (fF)" "equivalent fall (fF)" \
        "charge rise (fF)" "charge fall (fF)" "at slew (ns)" raised} $rows] ""
    return $lines
}

# Value of a row over the loads at one load, by linear interpolation
proc at_load {loads row load} {
    if {$load <= [lindex $loads 0]} { return [lindex $row 0] }
    for {set i 1} {$i < [llength $loads]} {incr i} {
        set l0 [lindex $loads $i-1]
        set l1 [lindex $loads $i]
        if {$load <= $l1} {
            set v0 [lindex $row $i-1]
            return [expr {$v0 + ([lindex $row $i] - $v0) * ($load - $l0) / ($l1 - $l0)}]
        }
    }
    error "the load [format %.4g $load] F lies beyond the table's largest load"
}

# The leakage of the state whose levels are given, from a result's list of states
proc state_watts {result levels} {
    set wanted [lsort [lmap {pin level} $levels { expr {$level ? $pin : "!$pin"} }]]
    foreach state [dict get $result leakage] {
        set terms [lsort [lmap term [split [dict get $state when] "&"] { string trim $term }]]
        if {$terms eq $wanted} { return [dict get $state watts] }
    }
    error "[dict get $result cell] has no leakage state [join $wanted { & }]"
}

# A flop's clock, its one data input and the output that gives its stored value
proc flop_pins {result} {
    set cell [dict get $result cell]
    set clock [dict get $result sequential clocked_on]
    set state [dict get $result sequential state]
    set data {}
    set stored {}
    dict for {pin entry} [dict get $result pins] {
        if {[dict get $entry direction] eq "input" && $pin ne $clock} { lappend data $pin }
        if {[dict get $entry direction] eq "output" && [string trim [dict get $entry function]] eq $state} { lappend stored $pin }
    }
    if {[llength $data] != 1} { error "$cell has [llength $data] data inputs beside its clock $clock, not one" }
    if {[llength $stored] != 1} { error "$cell has [llength $stored] outputs whose function is its state $state, not one" }
    list $clock [lindex $data 0] [lindex $stored 0]
}

# A flop's energy per cycle as {clock static switching}: one period in which the clock rises and
# falls once and the stored output takes one transition, the mean of a rise and a fall
proc flop_cycle {result period slew_index load} {
    set cell [dict get $result cell]
    set vdd [dict get $result vdd]
    lassign [flop_pins $result] clock data stored

    # Average the four states with the clock at either level and the data opposite the stored value
    set watts {}
    foreach level {0 1} {
        foreach new {1 0} {
            lappend watts [state_watts $result [list $clock $level $data $new $stored [expr {!$new}]]]
        }
    }
    set static [expr {[tcl::mathop::+ {*}$watts] / 4.0 * $period}]

    # Take the clock's own rise and fall with the data held, at the reference slew
    set edges {}
    foreach key {rise_power fall_power} {
        if {[catch {dict get $result pins $clock power $key} row]} { error "$cell gives its clock $clock no $key" }
        if {[llength $row] != [llength [dict get $result slews]]} { error "$cell gives $key of $clock [llength $row] values, not one per slew" }
        lappend edges [lindex $row $slew_index]
    }
    lassign $edges clock_rise clock_fall

    # Add one stored-output edge: the clock-to-output arc's energy beyond the clock's own rise, and
    # half the load's C V², since the output charges the load on every other cycle
    set arc ""
    foreach candidate [dict get $result arcs] {
        if {[dict get $candidate related] eq $clock && [dict get $candidate pin] eq $stored} { set arc $candidate }
    }
    if {$arc eq ""} { error "$cell has no arc from $clock to $stored" }
    set loads [dict get $result loads]
    set arc_rise [at_load $loads [lindex [dict get $arc rise_power] $slew_index] $load]
    set arc_fall [at_load $loads [lindex [dict get $arc fall_power] $slew_index] $load]
    set output [expr {($arc_rise + $arc_fall) / 2.0 - $clock_rise + $load * $vdd * $vdd / 2.0}]
    list $clock $static [expr {$clock_rise + $clock_fall + $output}]
}

# Section: standing current in every state, and energy per cycle at the reference clock
proc energy_cycle_section {results period slew_index} {
    set lines [section "Standing current and energy per cycle"]
    lappend lines {*}[split [string trim [string map [list @PERIOD@ [format %.4g [expr {$period * 1e6}]]] {
The standing current of a state is its Liberty leakage over the supply, so it includes the power that
each input's driver gives to the DT bodies. A pseudo-NMOS cell draws a large standing current through
its load whenever its output is low. A flop's state also gives its stored value, as the level of Q.

The energy per cycle is that of one period of the 64 kHz reference clock (@PERIOD@ us) in which the cell's
first input rises and falls once while its other inputs are low, with the output driving four
dt_inv_1 inputs (four times dt_inv_1's charge over the swing at the corner, the mean of its two
edges, which is what the load draws from the supply) and the input edges at the
grid's slew of 9.6 ns. The static part is the mean leakage of the two states that the input visits,
times the period. The switching part is the arc's rise plus fall internal energy at that point plus
the load's C V².

A flop's cycle is one period in which CLK rises and falls once and Q takes one transition, as in a
flop that divides its clock by two, whose D is opposite to Q for nearly the whole period. Its static
part is the mean leakage of the four states with CLK at either level and D opposite to Q, times the
period. Its switching part is CLK's internal rise plus fall energy with D held (the clock pin's
power at the same slew), plus one transition of Q into the same load: the mean of the rising and
falling clock-to-Q arcs' internal energy less the clock's own rise, plus half the load's C V², since
Q charges the load on every other cycle. The energy of the master taking the new D is in no table
of the characteriser's result, so it is left out.
}]] "\n"] ""
    set state_rows {}
    set energy_rows {}
    dict for {corner cells} $results {
        set unit_pin [dict get [dict get $cells dt_inv_1] pins A]
        set unit_load [expr {2.0 * ([dict get $unit_pin charge_rise] + [dict get $unit_pin charge_fall])}]
        dict for {cell result} $cells {
            set vdd [dict get $result vdd]
            foreach state [dict get $result leakage] {
                set when [expr {[dict get $state when] eq "" ? "all" : [dict get $state when]}]
                lappend state_rows [list $cell $corner $when [figure [expr {[dict get $state watts] / $vdd}] 1e9]]
            }
            if {[dict exists $result sequential]} {
                if {[catch {flop_cycle $result $period $slew_index $unit_load} cycle]} { fail $cycle }
                lassign $cycle moving static switching
                lappend energy_rows [list $cell $corner $moving [figure $static 1e15] [figure $switching 1e15] [figure [expr {$static + $switching}] 1e15]]
                continue
            }
            set inputs [lsort [lmap {pin data} [dict get $result pins] { expr {[dict get $data direction] eq "input" ? $pin : [continue]} }]]
            if {[llength $inputs] == 0} { continue }
            set moving [lindex $inputs 0]
            set others [lrange $inputs 1 end]
            set arc ""
            foreach candidate [dict get $result arcs] {
                if {[dict get $candidate related] eq $moving} { set arc $candidate; break }
            }
            if {$arc eq ""} { fail "$cell has no arc from $moving" }
            set low [list $moving 0 {*}[concat {*}[lmap pin $others { list $pin 0 }]]]
            set high [list $moving 1 {*}[concat {*}[lmap pin $others { list $pin 0 }]]]
            if {[catch {expr {([state_watts $result $low] + [state_watts $result $high]) / 2.0 * $period}} static]} { fail $static }
            set loads [dict get $result loads]
            if {[catch {expr {[at_load $loads [lindex [dict get $arc rise_power] $slew_index] $unit_load] \
                + [at_load $loads [lindex [dict get $arc fall_power] $slew_index] $unit_load] + $unit_load * $vdd * $vdd}} switching]} { fail $switching }
            lappend energy_rows [list $cell $corner $moving [figure $static 1e15] [figure $switching 1e15] [figure [expr {$static + $switching}] 1e15]]
        }
    }
    lappend lines {*}[list_table {cell corner state "standing current (nA)"} $state_rows] ""
    lappend lines {*}[list_table {cell corner "toggling input" "static (fJ)" "switching (fJ)" "total (fJ)"} $energy_rows] ""
    return $lines
}

# Counts of a result's edges below zero: {points rises falls sums least}. A flop's rise and fall
# both come on the clock's rising edge, so its sum adds the clock's fall at the same slew twice,
# once for each period in which the output rises or falls.
proc energy_counts {result} {
    set rises 0
    set falls 0
    set sums 0
    set least ""
    set count 0
    set clock_falls {}
    if {[dict exists $result sequential]} {
        set clock [dict get $result sequential clocked_on]
        if {[catch {dict get $result pins $clock power fall_power} clock_falls]} { error "[dict get $result cell] gives its clock $clock no fall_power" }
    }
    foreach arc [dict get $result arcs] {
        set s 0
        foreach rise_row [dict get $arc rise_power] fall_row [dict get $arc fall_power] {
            set returned [expr {[llength $clock_falls] ? 2.0 * [lindex $clock_falls $s] : 0.0}]
            foreach rise $rise_row fall $fall_row {
                incr count
                if {$rise < 0} { incr rises }
                if {$fall < 0} { incr falls }
                set sum [expr {$rise + $fall + $returned}]
                if {$sum < 0} { incr sums }
                if {$least eq "" || $sum < $least} { set least $sum }
            }
            incr s
        }
    }
    list $count $rises $falls $sums $least
}

# Section: single edges of negative internal energy and rise-plus-fall sums below zero
proc energy_section {results} {
    set lines [section "Internal energy"]
    lappend lines {*}[split [string trim {
Internal energy is what the supply gives over an edge beyond its standing current, where the standing
current is the supply's DC current at the level that the moving input has reached, so that the
leakage of the levels between the rails is not counted as switching energy. The rising output's
energy leaves out the load's whole CV², so the rise plus the fall is a cycle's internal energy.
A single edge can still be negative. A rising input pushes charge back into VPWR through the
gate-to-drain and body coupling of the DT devices, and it returns only on the falling input, so the
sign is judged on the rise-plus-fall sum, as signoff does. The table counts, over every arc and grid
point, the edges below zero and the sums below zero, with the least sum.

A flop's rise and fall are those of Q, both on CLK's rising edge, and the charge returns on CLK's
falling edge, so its sum also holds the clock pin's fall energy at the same slew, twice, for the two
periods in which Q rises and falls.

At the hot corners the sum falls below zero at slow edges into heavy loads. There the output lags
the input, so the DC current of the middle levels, which flows through both devices only while the
output is between the rails, is taken out for longer than it flows. This is a known miss of the
definition (tests/energy.test lists it), and signoff's energy check, which is made at fast edges,
is not affected.
}] "\n"] ""
    set rows {}
    dict for {corner cells} $results {
        dict for {cell result} $cells {
            if {[catch {energy_counts $result} counts]} { fail $counts }
            lassign $counts count rises falls sums least
            if {$count == 0} { continue }
            lappend rows [list $cell $corner $count $rises $falls $sums [figure $least 1e15]]
        }
    }
    lappend lines {*}[list_table {cell corner points "rise below 0" "fall below 0" "sum below 0" "least sum (fJ)"} $rows] ""
    return $lines
}

# Section: delay and transition entries that fall as the load grows
proc shape_section {results} {
    set lines [section "Table shape"]
    lappend lines {*}[split [string trim {
Every delay and transition table is checked for shape when Liberty is written. An empty table fails,
and each entry that falls as the load grows at a fixed slew is listed here. Such entries come from
transition tables at slow input edges. An input edge of the library's own shape has a long tail, and a
lightly loaded output follows that tail, so its 20 % to 80 % time can be longer than that of a heavier
output, which switches later on a steeper part of the input.
}] "\n"] ""
    set rows {}
    dict for {corner cells} $results {
        dict for {cell result} $cells {
            if {[catch {liberty::table_shape $cell $result} falling]} { fail $falling }
            set tables [lsort -unique [lmap entry $falling { lindex $entry 0 }]]
            lappend rows [list $cell $corner [llength $falling] [expr {[llength $tables] ? [join $tables ", "] : "none"}]]
        }
    }
    lappend lines {*}[list_table {cell corner "entries that fall" tables} $rows] ""
    return $lines
}

if {[info script] eq $::argv0} {
    if {$argc != 3} { fail "usage: tclsh scripts/report/library_report.tcl OUTPUT RELAXED_SECTION BIPOLAR_SECTION" }
    lassign $argv output relaxed bipolar
    set corners [chosen_corners {}]
    set cells [described_cells]
    set results [read_results $root $corners $cells]

    set lines [list "Library report" [string repeat = 14] "" \
        "This file is written by scripts/report/library_report.tcl (make report) from the relaxed-rule checker, the characteriser's results and the bipolar estimate, and make commit copies it here. Do not edit it by hand." ""]
    lappend lines {*}[split [string trimright [read_text $relaxed]] "\n"] ""
    lappend lines {*}[capacitance_section $results]
    lappend lines {*}[energy_section $results]
    lappend lines {*}[energy_cycle_section $results [expr {1.0 / 64e3}] 2]
    lappend lines {*}[shape_section $results]
    lappend lines {*}[split [string trimright [read_text $bipolar]] "\n"]

    file mkdir [file dirname $output]
    set handle [open $output w]
    puts $handle [join $lines "\n"]
    close $handle
    puts "library_report: wrote $output"
}
