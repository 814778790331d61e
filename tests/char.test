# Tests of the characterisation procedures

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root scripts characterise engine.tcl]

proc description {text} {
    set path [file join [scratch description] cell.char]
    spill $path $text
    return $path
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

test function-1 {Liberty operators evaluate as Boolean logic} -body {
    lmap levels {{{A 0} {B 0}} {{A 0} {B 1}} {{A 1} {B 0}} {{A 1} {B 1}}} {
        list [char::function_value "!(A&B)" $levels] [char::function_value "A|B" $levels] \
            [char::function_value "A^B" $levels] [char::function_value "A*!B + !A*B" $levels]
    }
} -result {{1 0 0 0} {1 1 1 1} {1 1 1 1} {0 1 0 0}}

test function-2 {a function naming an unknown pin fails} -body {
    char::function_value "A&C" {{A 1} {B 0}}
} -returnCodes error -match glob -result "*names C, which is no input*"

test function-3 {a function with a stray character fails} -body {
    char::function_value "A%B" {{A 1} {B 0}}
} -returnCodes error -match glob -result "*holds %*"

test arcs-1 {an inverter has one negative arc with no side input} -body {
    set arcs [char::arcs {inputs A outputs Y functions {Y !A}}]
    list [llength $arcs] [dict get [lindex $arcs 0] sense] [llength [dict get [lindex $arcs 0] states]]
} -result {1 negative_unate 1}

test arcs-2 {a NAND's arc from A is sensitised only with B high} -body {
    set arc [lindex [char::arcs {inputs {A B} outputs Y functions {Y "!(A&B)"}}] 0]
    list [dict get $arc related] [dict get $arc sense] [dict get $arc states]
} -result {A negative_unate {{side {{B 1}} rising_gives fall}}}

test arcs-3 {an XOR's arcs are non-unate, each with two side states} -body {
    set arcs [char::arcs {inputs {A B} outputs X functions {X "A^B"}}]
    lmap arc $arcs { list [dict get $arc related] [dict get $arc sense] [llength [dict get $arc states]] }
} -result {{A non_unate 2} {B non_unate 2}}

test arcs-4 {a multiplexer's select arc is non-unate and sensitised only where the data differ} -body {
    set arcs [char::arcs {inputs {A0 A1 S} outputs X functions {X "(A1&S)|(A0&!S)"}}]
    set select [lindex $arcs 2]
    list [dict get $select related] [dict get $select sense] [lmap state [dict get $select states] { dict get $state side }]
} -result {S non_unate {{{A0 0} {A1 1}} {{A0 1} {A1 0}}}}

test description-1 {a cell description is read} -body {
    char::read_description [description "# a test input\ninputs A B\noutputs Y\nfunction Y !(A & B)\n"]
} -result {inputs {A B} outputs Y functions {Y {!(A & B)}} nodes {}}

test keep-larger-1 {a pin's current at a level is the larger in size of those seen, in either order} -body {
    set first [char::keep_larger [char::keep_larger {} A0 1 1e-12] A0 1 -3e-9]
    set second [char::keep_larger [char::keep_larger {} A0 1 -3e-9] A0 1 1e-12]
    set other [char::keep_larger $first A0 0 2e-10]
    list $first $second $other
} -result {{A0 {1 -3e-9}} {A0 {1 -3e-9}} {A0 {1 -3e-9 0 2e-10}}}

test description-8 {node lines give the level each inner net should hold} -body {
    dict get [char::read_description [description "inputs A S\noutputs X\nfunction X A&S\nnode m A\nnode sb !S\n"]] nodes
} -result {m A sb !S}

test description-9 {a node line without an expression, one that names a pin, or one over no input fails} -body {
    list [catch {char::read_description [description "inputs A\noutputs Y\nfunction Y !A\nnode m\n"]} short] \
        [string match "*line 4 is not: node NAME EXPRESSION" $short] \
        [catch {char::read_description [description "inputs A\noutputs Y\nfunction Y !A\nnode Y !A\n"]} pin] \
        [string match "*names the pin Y as a node*" $pin] \
        [catch {char::read_description [description "inputs A\noutputs Y\nfunction Y !A\nnode m B\n"]} other] \
        [string match "*names B, which is no input*" $other]
} -result {1 1 1 1 1 1}

test description-2 {a missing description fails} -body {
    char::read_description [file join [scratch description-missing] none.char]
} -returnCodes error -match glob -result "no cell description at *"

test description-3 {a garbled line fails and is named} -body {
    char::read_description [description "inputs A\noutputs Y\nfuncton Y !A\n"]
} -returnCodes error -match glob -result "*line 3 is not a description line: funct*"

test description-4 {an output with no function fails} -body {
    char::read_description [description "inputs A\noutputs Y Z\nfunction Y !A\n"]
} -returnCodes error -match glob -result "*gives no function for Z"

test description-5 {a function over a pin that is no input fails} -body {
    char::read_description [description "inputs A\noutputs Y\nfunction Y !B\n"]
} -returnCodes error -match glob -result "*names B, which is no input*"

test ramp-1 {a ramp spends the slew between 20 % and 80 % and is centred on its middle} -body {
    lassign [char::ramp 0 0.5 6e-9 20e-9] t0 v0 t1 v1 t2 v2
    set low [expr {$t1 + 0.2 * ($t2 - $t1)}]
    set high [expr {$t1 + 0.8 * ($t2 - $t1)}]
    list [near [expr {$high - $low}] 6e-9] [near [expr {($t1 + $t2) / 2}] 20e-9] $v1 $v2
} -result {1 1 0 0.5}

test crossing-1 {rising and falling crossings interpolate, and a missing one is empty} -body {
    set times {0 1 2 3}
    list [char::crossing $times {0 0 1 1} 0.25 rise] [char::crossing $times {1 1 0 0} 0.25 fall] \
        [char::crossing $times {0 0 0.2 0.2} 0.25 rise] [char::crossing $times {0 1 0 1} 0.5 rise 1.5]
} -result {1.25 1.75 {} 2.5}

test charge-1 {a current equal to the standing current carries no charge} -body {
    char::charge {0 1 2 3} {2.0 2.0 2.0 2.0} 1.5
} -result 0.0

test charge-2 {the standing current switches at the edge, so each state's own leakage is left out} -body {
    char::charge {0 1 2 3 4} {1.0 1.0 5.0 3.0 3.0} 1.5
} -result 2.0

test read-wave-1 {a waveform is read by column} -body {
    set path [file join [scratch wave-good] w.txt]
    spill $path " time v(y) i(vdd)\n 0.0 0.5 -1e-9\n 1e-9 0.4 -2e-9\n 2e-9 0.1 -1e-9\n"
    set wave [char::read_wave $path {v(y) i(vdd)}]
    list [dict get $wave time] [dict get $wave v(y)]
} -result {{0.0 1e-9 2e-9} {0.5 0.4 0.1}}

test read-wave-2 {a missing waveform fails} -body {
    char::read_wave [file join [scratch wave-missing] w.txt] {v(y)}
} -returnCodes error -match glob -result "ngspice wrote no waveform *"

test read-wave-3 {a truncated waveform fails} -body {
    set path [file join [scratch wave-truncated] w.txt]
    spill $path " time v(y)\n 0.0 0.5\n"
    char::read_wave $path {v(y)}
} -returnCodes error -match glob -result "*empty or truncated"

test read-wave-4 {a row cut short fails and is named} -body {
    set path [file join [scratch wave-short] w.txt]
    spill $path " time v(y) i(vdd)\n 0.0 0.5 1\n 1e-9 0.4\n 2e-9 0.1 1\n"
    char::read_wave $path {v(y) i(vdd)}
} -returnCodes error -match glob -result "*line 3 has 2 fields, not 3"

test read-wave-5 {a field that is no number fails} -body {
    set path [file join [scratch wave-nan] w.txt]
    spill $path " time v(y)\n 0.0 0.5\n 1e-9 nan\n 2e-9 0.1\n"
    char::read_wave $path {v(y)}
} -returnCodes error -match glob -result "*line 3 holds nan, which is no number"

test read-wave-6 {columns other than those asked for fail} -body {
    set path [file join [scratch wave-columns] w.txt]
    spill $path " time v(a)\n 0.0 0.5\n 1e-9 0.4\n 2e-9 0.1\n"
    char::read_wave $path {v(y)}
} -returnCodes error -match glob -result "*has columns time v(a), not time v(y)"

# A falling output edge: 0.5 V until 10 ns, linear to 0 at 20 ns; the supply draws 1 nA over the edge
proc falling_wave {final} {
    set times {0 5e-9 10e-9 20e-9 30e-9}
    dict create time $times output [list 0.5 0.5 0.5 $final $final] \
        supply {0 0 -1e-9 -1e-9 0} input {0 0 0 0 0}
}
set edge {name t1 middle 5e-9 output_edge fall output_probe output supply_probe supply input_probe input
    input_volts input baseline {{0 0.5} {0 0}}}

test measure-1 {delay and transition of a falling edge} -body {
    set measured [char::measure_edge [falling_wave 0.0] $edge 0.5]
    list [dict get $measured settled] [near [dict get $measured delay] 10e-9 1e-6] \
        [near [dict get $measured transition] 6e-9 1e-6] [near [dict get $measured energy] [expr {0.5 * 1e-9 * 15e-9}] 1e-6]
} -result {1 1 1 1}

test measure-2 {an output 1.9 % short of its rail counts as settled} -body {
    dict get [char::measure_edge [falling_wave 0.0095] $edge 0.5] settled
} -result 1

test measure-3 {an output 2.1 % short of its rail has not settled} -body {
    dict get [char::measure_edge [falling_wave 0.0105] $edge 0.5] settled
} -result 0

test measure-4 {an output that moves the wrong way has not settled} -body {
    dict get [char::measure_edge [dict replace [falling_wave 0.0] output {0.0 0.0 0.0 0.5 0.5}] $edge 0.5] settled
} -result 0

test measure-5 {a ratioed output settles at its own DC level, not at the rail} -body {
    # A falling edge that ends at 8 % of the supply, where its end state holds it
    set near_level [dict get [char::measure_edge [falling_wave 0.04] [dict replace $edge final_level 0.0395] 0.5] settled]
    set far_level [dict get [char::measure_edge [falling_wave 0.04] [dict replace $edge final_level 0.0290] 0.5] settled]
    set no_level [dict get [char::measure_edge [falling_wave 0.04] $edge 0.5] settled]
    list $near_level $far_level $no_level
} -result {1 0 0}

test worst-1 {each table takes its own worst side state, in either order} -body {
    # The state with the longer delay has the shorter transition, so one state cannot serve both
    set fast {delay 1e-9 transition 5e-9 energy 2e-15}
    set slow {delay 2e-9 transition 3e-9 energy 1e-15}
    set found {}
    foreach order [list [list $fast $slow] [list $slow $fast]] {
        lappend found [lmap key {delay transition energy} { char::worst $order $key }]
    }
    set found
} -result {{2e-9 5e-9 2e-15} {2e-9 5e-9 2e-15}}

test worst-2 {no measurement fails} -body {
    char::worst {} delay
} -returnCodes error -result "no side state was measured"

test worst-3 {a measurement without the key fails} -body {
    char::worst {{delay 1e-9} {transition 2e-9}} delay
} -returnCodes error -result "a side state's measurement has no delay"

test errors-1 {ngspice error lines are found, and a figure named error is not} -body {
    char::errors "Circuit: x\nError: no such vector v(q)\nerror = 1.5\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\nok"
} -result {{Error: no such vector v(q)} {doAnalyses: TRAN:  Timestep too small; time = 1e-9}}

test largest-current-1 {the larger current wins whatever its sign and order} -body {
    list [char::largest_current {0 -2e-9 1 5e-9}] [char::largest_current {0 5e-9 1 -2e-9}] \
        [char::largest_current {0 -7e-9 1 5e-9}]
} -result {5e-9 5e-9 7e-9}

test largest-current-2 {no state fails} -body {
    char::largest_current {}
} -returnCodes error -result "no input state was measured"

test most-loads-1 {the most loads stop below the first count that failed, in any order given} -body {
    list [char::most_loads {1 2 4 8 16} {16 8}] [char::most_loads {16 8 4 2 1} {8 16}] \
        [char::most_loads {1 2 4} {}] [char::most_loads {1 2 4} {1}] [char::most_loads {1 2 4 8} {4}]
} -result {4 4 4 0 2}

test description-6 {a tie cell has no inputs and constant outputs} -body {
    char::read_description [description "outputs HI LO\nfunction HI 1\nfunction LO 0\n"]
} -result {inputs {} outputs {HI LO} functions {HI 1 LO 0} nodes {}}

test description-7 {a cell with no inputs and an output that is no constant fails} -body {
    char::read_description [description "outputs Y\nfunction Y !A\n"]
} -returnCodes error -match glob -result "*names A, which is no input*"

test function-4 {constants evaluate to themselves} -body {
    list [char::function_value 1 {}] [char::function_value 0 {}] [char::function_value "A|1" {{A 0}}] [char::function_value "A&0" {{A 1}}]
} -result {1 0 1 0}

test arcs-5 {a tie cell has no arcs} -body {
    char::arcs {inputs {} outputs {HI LO} functions {HI 1 LO 0}}
} -result {}

test interpolate-1 {values between points interpolate and beyond the ends hold flat} -body {
    list [char::interpolate {0 1 3} {0 10 30} 2] [char::interpolate {0 1 3} {0 10 30} -1] [char::interpolate {0 1 3} {0 10 30} 5]
} -result {20.0 0.0 30.0}

test interpolate-2 {unequal point and value counts fail} -body {
    char::interpolate {0 1} {0} 0.5
} -returnCodes error -match glob -result "interpolate needs *"

test stretched-1 {shares are stretched to run from 0 to 1, and falling shares fail} -body {
    list [char::stretched {0.1 0.5 0.9}] [catch {char::stretched {0.9 0.1}}]
} -result {{0.0 0.5 1.0} 1}

# A rising edge from 0 to 1 V: a small bump at 1 ns that falls back, then a straight rise from 10 ns to 20 ns
proc bumped_edge {} {
    list {0 1e-9 2e-9 10e-9 20e-9 30e-9} {0 0.03 0 0 1 1}
}

test edge-shape-1 {a bump ahead of the edge does not stretch its shape} -body {
    lassign [bumped_edge] times values
    lmap time [char::edge_shape $times $values {0.02 0.5 0.98}] { format %.4g $time }
} -result {1.02e-08 1.5e-08 1.98e-08}

test edge-shape-2 {a falling edge is shaped by the share of its own swing that it has fallen} -body {
    lassign [bumped_edge] times values
    lmap time [char::edge_shape $times [lmap value $values { expr {1.0 - $value} }] {0.2 0.5 0.8}] { format %.4g $time }
} -result {1.2e-08 1.5e-08 1.8e-08}

test edge-shape-3 {an edge that does not move, or never reaches a share, fails} -body {
    list [catch {char::edge_shape {0 1 2} {0.5 0.5 0.5} {0.5}} one] $one \
        [catch {char::edge_shape {0 1 2} {0 0.5 1} {0.5 1.5}} two] $two
} -result {1 {the edge does not move} 1 {the edge never passes 150.0 % of its swing}}

test shaped-1 {a shaped edge spends the slew between 20 % and 80 % and is centred on its middle} -body {
    # A straight shape from share 0 at 0 s to share 1 at 1 s has a 20 % to 80 % time of 0.6 s, so
    # a 6 ns slew stretches it by 10 ns a second: it runs from 15 ns to 25 ns about its middle at 20 ns.
    lassign [char::shaped 0 0.5 6e-9 20e-9 {0 0.5 1} {0 0.5 1}] points lead tail
    lassign $points t0 v0 t1 v1 t2 v2 t3 v3
    list [format %.4g $t1] [format %.4g $t2] [format %.4g $t3] $v1 $v3 [format %.4g $lead] [format %.4g $tail]
} -result {1.5e-08 2e-08 2.5e-08 0.0 0.5 5e-09 5e-09}

test shaped-2 {a falling edge runs from the first level to the second} -body {
    lassign [char::shaped 0.5 0 6e-9 20e-9 {0 0.5 1} {0 0.5 1}] points
    lmap {time volts} $points { set volts }
} -result {0.5 0.5 0.25 0.0}

test waveform-rows-1 {each slew takes the measured edge of nearest slew by ratio, in either order} -body {
    set fast [list 1e-9 {0 1e-9 2e-9}]
    set slow [list 100e-9 {0 100e-9 200e-9}]
    set found {}
    foreach edges [list [list $fast $slow] [list $slow $fast]] {
        lappend found [lindex [char::waveform_rows {0.5e-9 9e-9 12e-9 1e-6} $edges {0 0.5 1}] 1]
    }
    set found
} -result {{1e-9 1e-9 100e-9 100e-9} {1e-9 1e-9 100e-9 100e-9}}

test waveform-rows-2 {rows are centred on the 50 % point, and no measured edge fails} -body {
    list [lindex [char::waveform_rows {1e-9} [list [list 1e-9 {1e-9 2e-9 4e-9}]] {0 0.5 1}] 0] \
        [catch {char::waveform_rows {1e-9} {} {0 0.5 1}} message] $message
} -result {{{-1e-9 0.0 2e-9}} 1 {no measured edge to shape the driver waveform}}

test charge-beyond-1 {a current that follows the standing current carries no charge} -body {
    # The standing current is 1 nA at 0 V and 3 nA at 0.5 V, and the input ramps across it
    expr {abs([char::charge_beyond {0 1e-9 2e-9} {1e-9 2e-9 3e-9} {0 0.25 0.5} {0 0.5} {1e-9 3e-9}]) < 1e-30}
} -result 1

test charge-beyond-2 {1 nA above the standing current for 10 ns is 10 aC} -body {
    expr {abs([char::charge_beyond {0 10e-9} {2e-9 2e-9} {0.5 0.5} {0 0.5} {1e-9 1e-9}] - 1e-17) < 1e-30}
} -result 1

test equivalent-load-1 {a delay between two grid loads gives the load between them} -body {
    char::equivalent_load {1e-15 4e-15 16e-15} {10e-9 20e-9 60e-9} 30e-9
} -result 7e-15

test equivalent-load-2 {a delay outside the row, or a row that does not rise, fails} -body {
    list [catch {char::equivalent_load {1e-15 4e-15} {10e-9 20e-9} 5e-9} outside] [string match "*lies outside the row*" $outside] \
        [catch {char::equivalent_load {1e-15 4e-15} {20e-9 10e-9} 15e-9} falling] $falling
} -result {1 1 1 {the delay row does not rise with the load}}

test capacitance-raise-1 {a delay-equivalent figure just under the charge floor is raised to the floor, whichever order the states come in} -body {
    # The floor is the least charge over the swing over 1.35, plus 5 %: 10 fF gives 7.7778 fF
    set floor [expr {10e-15 / 1.35 * 1.05}]
    set equivalent [expr {$floor * 0.999}]
    list [near [char::pin_capacitance $equivalent {10e-15 12e-15}] $floor] [near [char::pin_capacitance $equivalent {12e-15 10e-15}] $floor]
} -result {1 1}

test capacitance-inside-1 {a delay-equivalent figure just above the charge floor is kept} -body {
    set equivalent [expr {10e-15 / 1.35 * 1.05 * 1.001}]
    list [near [char::pin_capacitance $equivalent {12e-15 10e-15}] $equivalent] [near [char::pin_capacitance 5.5e-15 {7.44e-15}] 5.787e-15 1e-3]
} -result {1 1}

test capacitance-missing-1 {a missing delay-equivalent figure, no charge, or a garbled charge fails} -body {
    list [catch {char::pin_capacitance "" {10e-15}} missing] $missing \
        [catch {char::pin_capacitance 5e-15 {}} none] $none \
        [catch {char::pin_capacitance 5e-15 {10e-15 nan}} garbled] [string match "*'nan' is no positive number" $garbled]
} -result {1 {no delay-equivalent capacitance (given '')} 1 {no charge over the swing was measured} 1 1}

cleanupTests
