# Tests of the level and lowest-supply benches on a stand-in cell

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root scripts benches margins.tcl]

# Stand-in Liberty of one corner as liberty::read gives it: {cell pin key value ...}
proc library {args} {
    set library [dict create cells {}]
    foreach {cell pin key value} $args { dict set library cells $cell pins $pin $key $value }
    return $library
}

# Stand-in libraries of dt_inv_1 and dt_buf_1 under which dt_inv_1 drives every input
proc unit_libraries {} {
    list [library dt_inv_1 A fanout_load 1 dt_inv_1 Y max_fanout 8 dt_buf_1 A fanout_load 1 dt_buf_1 X max_fanout 8]
}

# Run a generated deck with a stand-in dt_inv_1 whose output is the B-source expression given
proc bench {kind name output_expression {vdd 0.45}} {
    set folder [scratch bench-$name]
    set cells [margins::cells $::root {dt_inv_1 dt_buf_1}]
    set unit [margins::ports [file join $::root cells dt_inv_1 dt_inv_1.cdl] dt_inv_1]
    set drivers [margins::drivers $cells [unit_libraries]]
    set lines [split [margins::deck $kind $cells $unit tests/benches.test $drivers] "\n"]
    set text "stand-in run of the $kind deck\n.param vdd=$vdd\n"
    append text ".subckt dt_inv_1 A Y VPWR VGND\n"
    append text "bout Y VGND V = $output_expression\n"
    append text ".ends\n"
    # A stand-in buffer with ideal levels, so that only dt_inv_1's figures move
    append text ".subckt dt_buf_1 A X VPWR VGND\n"
    append text "bout X VGND V = (V(A,VGND) < V(VPWR,VGND)/2) ? 0 : V(VPWR,VGND)\n"
    append text ".ends\n"
    append text [join [lrange $lines 1 end] "\n"]
    spill [file join $folder run.sp] $text
    lassign [run ngspice -b [file join $folder run.sp]] status output
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} { dict set figures $key $value }
    }
    return [list $status $figures $output]
}

# Output of an inverter whose high level is short by a share and whose low level is lifted by another
proc levels_of {short lifted} {
    return "(V(A,VGND) < V(VPWR,VGND)/2) ? V(VPWR,VGND)*(1-$short) : V(VPWR,VGND)*$lifted"
}

proc near {value expected {tolerance 1e-4}} {
    expr {abs($value - $expected) <= $tolerance}
}

test levels-worst-1 {a high output further from its rail is the worst} -body {
    lassign [bench levels high [levels_of 0.08 0.03]] status figures
    list $status [near [dict get $figures dt_inv_1_pct] 8.0] [near [dict get $figures dt_inv_1_low_pct] 3.0]
} -result {0 1 1}

test levels-worst-2 {a low output further from its rail is the worst} -body {
    lassign [bench levels low [levels_of 0.03 0.08]] status figures
    list $status [near [dict get $figures dt_inv_1_pct] 8.0] [near [dict get $figures dt_inv_1_high_pct] 3.0]
} -result {0 1 1}

test levels-limit-1 {a level just past 10 % reads just past 10 %} -body {
    lassign [bench levels past [levels_of 0.101 0.0]] status figures
    near [dict get $figures dt_inv_1_pct] 10.1
} -result 1

test levels-wrong-rail-1 {an output stuck at the other rail reads 100 %, not 0 %} -body {
    lassign [bench levels stuck "V(VPWR,VGND)"] status figures
    near [dict get $figures dt_inv_1_pct] 100.0
} -result 1

test vddmin-found-1 {a cell whose high level fails below 0.2 V reads 0.2 V} -body {
    lassign [bench vddmin high-fails "(V(VPWR,VGND) < 0.1975) ? [levels_of 0.2 0.0] : [levels_of 0.0 0.0]"] status figures
    list $status [near [dict get $figures dt_inv_1_v] 0.2 1e-6]
} -result {0 1}

test vddmin-found-2 {a cell whose low level fails below 0.305 V reads 0.305 V, past the limit} -body {
    lassign [bench vddmin low-fails "(V(VPWR,VGND) < 0.3025) ? [levels_of 0.0 0.2] : [levels_of 0.0 0.0]"] status figures
    list $status [near [dict get $figures dt_inv_1_v] 0.305 1e-6]
} -result {0 1}

test vddmin-none-1 {a cell that fails at the corner's own supply prints no figure} -body {
    lassign [bench vddmin fails-at-once [levels_of 0.2 0.0]] status figures
    dict exists $figures dt_inv_1_v
} -result 0

test vddmin-wrong-rail-1 {an output held at the wrong rail is no working supply} -body {
    lassign [bench vddmin stuck "V(VPWR,VGND)"] status figures
    dict exists $figures dt_inv_1_v
} -result 0

# Cells of the driver tests: dt_inv_1, a pseudo-NMOS NOR, a buffer and a wide inverter
proc driver_cells {} {
    list [list dt_inv_1 {inputs A outputs Y functions {Y !A}} {A Y VPWR VGND}] \
        [list dt_pnor2_1 {inputs {A B} outputs Y functions {Y "!(A|B)"}} {A B Y VPWR VGND}] \
        [list dt_buf_1 {inputs A outputs X functions {X A}} {A X VPWR VGND}] \
        [list dt_inv_4 {inputs A outputs Y functions {Y !A}} {A Y VPWR VGND}]
}

# One corner's stand-in Liberty for the driver tests: the NOR's fanout_load and three limits
proc driver_library {nor unit buffer wide} {
    library dt_inv_1 A fanout_load 1 dt_inv_1 Y max_fanout $unit dt_pnor2_1 A fanout_load $nor \
        dt_pnor2_1 B fanout_load 1 dt_pnor2_1 Y max_fanout 4 dt_buf_1 A fanout_load 1 dt_buf_1 X max_fanout $buffer \
        dt_inv_4 A fanout_load 2 dt_inv_4 Y max_fanout $wide
}

# Driver chosen for each pin of the NOR
proc nor_drivers {libraries {cells ""}} {
    if {$cells eq ""} { set cells [driver_cells] }
    set drivers [margins::drivers $cells $libraries]
    list [lindex [dict get $drivers {dt_pnor2_1 A}] 0] [lindex [dict get $drivers {dt_pnor2_1 B}] 0]
}

test deck-vectors-1 {a two-input cell gets one instance for each input vector, judged against its function} -body {
    set description {inputs {A B} outputs Y functions {Y "!(A|B)"}}
    set outputs [margins::outputs dt_pnor2_1 $description]
    set cells [list [list dt_pnor2_1 $description {A B Y VPWR VGND}] [list dt_inv_1 {inputs A outputs Y functions {Y !A}} {A Y VPWR VGND}]]
    set drivers [margins::drivers $cells [list [library dt_inv_1 A fanout_load 1 dt_inv_1 Y max_fanout 8 \
        dt_pnor2_1 A fanout_load 6 dt_pnor2_1 B fanout_load 6 dt_pnor2_1 Y max_fanout 4]]]
    set deck [margins::deck levels [lrange $cells 0 0] {A Y VPWR VGND} test $drivers]
    list $outputs [regexp -all -line {^xdt_pnor2_1_\d } $deck] [regexp -all -line {^xdt_pnor2_1_\d_y_l\d } $deck] \
        [regexp -line {^xdt_pnor2_1_2 dt_pnor2_1_2_a dt_pnor2_1_2_b dt_pnor2_1_2_y vpwr 0 dt_pnor2_1$} $deck]
} -result {{{dt_pnor2_1_0_y 1} {dt_pnor2_1_1_y 0} {dt_pnor2_1_2_y 0} {dt_pnor2_1_3_y 0}} 4 16 1}

test deck-driven-1 {a high input is driven by a dt_inv_1 whose own input comes from a dt_inv_1 on VPWR} -body {
    set cells [lrange [driver_cells] 0 1]
    set drivers [margins::drivers $cells [list [driver_library 6 8 8 32]]]
    set deck [margins::deck levels [lrange $cells 1 1] {A Y VPWR VGND} test $drivers]
    list [regexp -line {^xdt_pnor2_1_2_a_first vpwr dt_pnor2_1_2_a_first vpwr 0 dt_inv_1$} $deck] \
        [regexp -line {^xdt_pnor2_1_2_a_driver dt_pnor2_1_2_a_first dt_pnor2_1_2_a vpwr 0 dt_inv_1$} $deck] \
        [regexp -line {^xdt_pnor2_1_2_b_first 0 dt_pnor2_1_2_b_first vpwr 0 dt_inv_1$} $deck]
} -result {1 1 1}

test deck-driven-2 {a buffer that drives a high input takes its first stage's input from VGND} -body {
    set cells [driver_cells]
    set drivers [margins::drivers $cells [list [driver_library 9 8 16 32]]]
    set deck [margins::deck levels [lrange $cells 1 1] {A Y VPWR VGND} test $drivers]
    list [regexp -line {^xdt_pnor2_1_2_a_first 0 dt_pnor2_1_2_a_first vpwr 0 dt_inv_1$} $deck] \
        [regexp -line {^xdt_pnor2_1_2_a_driver dt_pnor2_1_2_a_first dt_pnor2_1_2_a vpwr 0 dt_buf_1$} $deck] \
        [regexp -line {^\* Driven by a stronger cell: dt_pnor2_1 A from dt_buf_1\.$} $deck]
} -result {1 1 1}

test deck-driven-3 {a flop input behind a buffer takes the inverse of its waveform} -body {
    set description {inputs {CLK D} outputs Q functions {Q IQ} clock CLK next_state D state IQ nodes {}}
    set unit [list dt_inv_1 {A Y VPWR VGND} {inputs A outputs Y functions {Y !A}} 1]
    set buffer [list dt_buf_1 {A X VPWR VGND} {inputs A outputs X functions {X A}} 0]
    set drivers [dict create {flop CLK} $unit {flop D} $buffer]
    lassign [margins::flop_run flop {CLK D Q VPWR VGND} $description run 0 {CLK {0 0} D {0 1}} {A Y VPWR VGND} vdd 1e-6 $drivers] lines
    set text [join $lines "\n"]
    list [regexp -line {^brun_clk_source run_clk_source 0 v = v\(run_clk_unit\) \* \{vdd\}$} $text] \
        [regexp -line {^brun_d_source run_d_source 0 v = \(1 - v\(run_d_unit\)\) \* \{vdd\}$} $text] \
        [regexp -line {^xrun_d_driver run_d_first run_d vpwr 0 dt_buf_1$} $text]
} -result {1 1 1}

test deck-driven-4 {a levels deck without drivers fails} -body {
    margins::deck levels [lrange [driver_cells] 1 1] {A Y VPWR VGND} test
} -returnCodes error -result "the levels deck needs a driver for every input"

test deck-driven-5 {an input missing from the drivers fails} -body {
    margins::deck levels [lrange [driver_cells] 1 1] {A Y VPWR VGND} test [dict create {dt_pnor2_1 A} [lindex [margins::driver_cells [driver_cells]] 0]]
} -returnCodes error -result "no driver for dt_pnor2_1 pin B"

test drivers-unit-1 {an input at exactly dt_inv_1's max_fanout is driven by dt_inv_1} -body {
    nor_drivers [list [driver_library 8 8 16 32]]
} -result {dt_inv_1 dt_inv_1}

test drivers-limit-1 {an input just past dt_inv_1's max_fanout is driven by the weakest cell that may drive it} -body {
    nor_drivers [list [driver_library 8.01 8 16 32]]
} -result {dt_buf_1 dt_inv_1}

test drivers-limit-2 {an input past the buffer's max_fanout too is driven by the wide inverter} -body {
    nor_drivers [list [driver_library 16.01 8 16 32]]
} -result {dt_inv_4 dt_inv_1}

test drivers-weakest-1 {the stronger cell with the smaller max_fanout is chosen, the wide inverter listed first} -body {
    set cells [driver_cells]
    nor_drivers [list [driver_library 9 8 16 32]] [list {*}[lrange $cells 0 1] [lindex $cells 3] [lindex $cells 2]]
} -result {dt_buf_1 dt_inv_1}

test drivers-weakest-2 {the stronger cell with the smaller max_fanout is chosen, the buffer now the stronger} -body {
    nor_drivers [list [driver_library 9 8 32 16]]
} -result {dt_inv_4 dt_inv_1}

test drivers-corner-1 {dt_inv_1's smallest max_fanout over the corners counts, the small one first} -body {
    nor_drivers [list [driver_library 9 8 16 32] [driver_library 6 12 16 32]]
} -result {dt_buf_1 dt_inv_1}

test drivers-corner-2 {dt_inv_1's smallest max_fanout over the corners counts, the small one last} -body {
    nor_drivers [list [driver_library 6 12 16 32] [driver_library 9 8 16 32]]
} -result {dt_buf_1 dt_inv_1}

test drivers-corner-3 {the input's greatest fanout_load over the corners counts, in either order} -body {
    list [nor_drivers [list [driver_library 9 10 16 32] [driver_library 6 10 16 32]]] \
        [nor_drivers [list [driver_library 6 10 16 32] [driver_library 10.5 10 16 32]]]
} -result {{dt_inv_1 dt_inv_1} {dt_buf_1 dt_inv_1}}

test drivers-none-1 {an input that no cell may drive fails} -body {
    nor_drivers [list [driver_library 40 8 16 32]]
} -returnCodes error -result "no cell may drive dt_pnor2_1 pin A, whose fanout_load reaches 40"

test drivers-missing-1 {an input without a fanout_load fails} -body {
    set library [driver_library 6 8 16 32]
    dict unset library cells dt_pnor2_1 pins B fanout_load
    nor_drivers [list $library]
} -returnCodes error -result "Liberty gives dt_pnor2_1 pin B no fanout_load"

test drivers-garbled-1 {a fanout_load that is no number fails} -body {
    nor_drivers [list [driver_library six 8 16 32]]
} -returnCodes error -result "Liberty gives dt_pnor2_1 pin A the fanout_load 'six'"

test drivers-garbled-2 {a max_fanout of 0 fails} -body {
    nor_drivers [list [driver_library 6 0 16 32]]
} -returnCodes error -result "Liberty gives dt_inv_1 pin Y the max_fanout '0'"

test drivers-empty-1 {no Liberty at all fails} -body {
    nor_drivers {}
} -returnCodes error -result "no Liberty library to read fanout_load and max_fanout from"

test deck-ports-1 {a port that the description does not name fails} -body {
    set cells [list [list dt_inv_1 {inputs A outputs Y functions {Y !A}} {A Y Z VPWR VGND}]]
    margins::deck levels $cells {A Y VPWR VGND} test [dict create {dt_inv_1 A} [list dt_inv_1 {A Y VPWR VGND} {inputs A outputs Y functions {Y !A}} 1]]
} -returnCodes error -result "dt_inv_1 has the port Z, which its description does not name"

test deck-missing-1 {a cell without a schematic fails} -body {
    margins::ports [file join [scratch deck-missing] none.cdl] none
} -returnCodes error -match glob -result "no schematic at *none.cdl"

test deck-kind-1 {an unknown deck kind fails} -body {
    margins::deck speed {} {A Y VPWR VGND} test
} -returnCodes error -result "no deck of the kind speed"

cleanupTests
