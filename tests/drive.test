# Tests of the drive check

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root scripts benches drive_check.tcl]

proc near {a b} { expr {abs($a - $b) < 1e-9} }

test drive-verdict-1 {a level just past 10 % fails while the input may still be wired, and passes once it is barred} -body {
    lassign [drive::verdict 0.4495 1 0.5 16 16] share forbidden passed
    lassign [drive::verdict 0.4495 1 0.5 16.1 16] - barred barred_passed
    list [near $share 0.101] $forbidden $passed $barred $barred_passed
} -result {1 0 0 1 1}

test drive-verdict-2 {a level just inside 10 % passes, judged from the expected rail in either direction} -body {
    lassign [drive::verdict 0.4505 1 0.5 1 64] high_share - high_passed
    lassign [drive::verdict 0.0495 0 0.5 1 64] low_share - low_passed
    lassign [drive::verdict 0.0505 0 0.5 1 64] - - low_failed
    list [near $high_share 0.099] $high_passed [near $low_share 0.099] $low_passed $low_failed
} -result {1 1 1 1 0}

test drive-verdict-3 {an output stuck at the other rail is 100 % away} -body {
    lindex [drive::verdict 0.5 0 0.5 1 64] 0
} -result 1.0

test drive-levels-1 {a level that is no number, or a node that was not printed, fails} -body {
    set probes {a_a_0 {a A 1} b_b_1 {b B 0}}
    list [catch {drive::levels "v(a_a_0) = 0.49\nv(b_b_1) = nan\n" $probes} garbled] [string match "*'nan' for v(b_b_1)*" $garbled] \
        [catch {drive::levels "v(a_a_0) = 0.49\n" $probes} missing] $missing
} -result {1 1 1 {ngspice printed no level of b_b_1}}

test drive-deck-1 {each input gets a dt_inv_1 at each level, wired by port name, with the other inputs low} -body {
    set corner {name tt process tt temp 25 vdd 0.5}
    lassign [drive::deck $corner models.lib [list [list nor2 nor2.spice {A B Y VPWR VGND} {A B}]] {Y A VGND VPWR}] lines probes
    list [lsearch -inline -all $lines {xnor2_b_1_*}] [dict get $probes nor2_a_0]
} -result {{{xnor2_b_1_driver nor2_b_1 vpwr 0 vpwr dt_inv_1} {xnor2_b_1_cell 0 nor2_b_1 nor2_b_1_cell_y vpwr 0 nor2}} {nor2 A 1}}

cleanupTests
