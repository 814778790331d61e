# Tests of the level and lowest-supply benches on a stand-in cell

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root scripts benches margins.tcl]

# Run a generated deck with a stand-in dt_inv_1 whose output is the B-source expression given
proc bench {kind name output_expression {vdd 0.45}} {
    set folder [scratch bench-$name]
    set cells [margins::cells $::root {dt_inv_1 dt_buf_1}]
    set unit [margins::ports [file join $::root cells dt_inv_1 dt_inv_1.cdl] dt_inv_1]
    set lines [split [margins::deck $kind $cells $unit tests/benches.test] "\n"]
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

test deck-vectors-1 {a two-input cell gets one instance for each input vector, judged against its function} -body {
    set description {inputs {A B} outputs Y functions {Y "!(A|B)"}}
    set outputs [margins::outputs dt_pnor2_1 $description]
    set deck [margins::deck levels [list [list dt_pnor2_1 $description {A B Y VPWR VGND}]] {A Y VPWR VGND} test]
    list $outputs [regexp -all -line {^xdt_pnor2_1_\d } $deck] [regexp -all -line {^xdt_pnor2_1_\d_y_l\d } $deck] \
        [regexp -line {^xdt_pnor2_1_2 vpwr 0 dt_pnor2_1_2_y vpwr 0 dt_pnor2_1$} $deck]
} -result {{{dt_pnor2_1_0_y 1} {dt_pnor2_1_1_y 0} {dt_pnor2_1_2_y 0} {dt_pnor2_1_3_y 0}} 4 16 1}

test deck-ports-1 {a port that the description does not name fails} -body {
    margins::deck levels [list [list dt_inv_1 {inputs A outputs Y functions {Y !A}} {A Y Z VPWR VGND}]] {A Y VPWR VGND} test
} -returnCodes error -result "dt_inv_1 has the port Z, which its description does not name"

test deck-missing-1 {a cell without a schematic fails} -body {
    margins::ports [file join [scratch deck-missing] none.cdl] none
} -returnCodes error -match glob -result "no schematic at *none.cdl"

test deck-kind-1 {an unknown deck kind fails} -body {
    margins::deck speed {} {A Y VPWR VGND} test
} -returnCodes error -result "no deck of the kind speed"

cleanupTests
