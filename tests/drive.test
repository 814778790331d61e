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

set cases [file join $::root tests cases drive]

test drive-deck-1 {each input gets a dt_inv_1 at each level, wired by port name, with the other inputs low} -body {
    set corner {name tt process tt temp 25 vdd 0.5}
    set description [char::read_description [file join $cases nor2.char]]
    lassign [drive::deck $corner models.lib [list [list nor2 nor2.spice {A B Y VPWR VGND} $description]] {Y A VGND VPWR}] lines probes
    list [lsearch -inline -all $lines {xnor2_b_1_*}] [dict get $probes nor2_a_0] [llength [lsearch -all $lines .nodeset*]]
} -result {{{xnor2_b_1_driver nor2_b_1 vpwr 0 vpwr dt_inv_1} {xnor2_b_1_cell 0 nor2_b_1 nor2_b_1_cell_y vpwr 0 nor2}} {nor2 A 1} 0}

test drive-deck-2 {a flop's instances are held by .nodeset with the stored value 0, the driven input at its level and the other low} -body {
    set corner {name tt process tt temp 25 vdd 0.5}
    set description [char::read_description [file join $cases probe_flop.char]]
    lassign [drive::deck $corner models.lib [list [list probe_flop flop.spice {CLK D Q VPWR VGND} $description]] {Y A VGND VPWR}] lines probes
    set nodesets [lsearch -all -inline $lines .nodeset*]
    puts "flop drive deck: [llength $nodesets] .nodeset lines for [dict size $probes] probes"
    list [llength $nodesets] [lsearch -inline $lines {xprobe_flop_d_0_cell *}] [lsearch -inline $lines {.nodeset v(xprobe_flop_d_0_cell.*}] \
        [lsearch -inline $lines {.nodeset v(xprobe_flop_clk_0_cell.*}] [dict get $probes probe_flop_d_0]
} -result {4 {xprobe_flop_d_0_cell 0 probe_flop_d_0 probe_flop_d_0_cell_q vpwr 0 probe_flop} {.nodeset v(xprobe_flop_d_0_cell.ckb)=0.5 v(xprobe_flop_d_0_cell.ck)=0.0 v(xprobe_flop_d_0_cell.ms)=0.5 v(xprobe_flop_d_0_cell.msb)=0.0 v(xprobe_flop_d_0_cell.msf)=0.5 v(xprobe_flop_d_0_cell.ss)=0.5 v(xprobe_flop_d_0_cell.ssb)=0.0 v(xprobe_flop_d_0_cell.ssf)=0.5} {.nodeset v(xprobe_flop_clk_0_cell.ckb)=0.0 v(xprobe_flop_clk_0_cell.ck)=0.5 v(xprobe_flop_clk_0_cell.ms)=0.0 v(xprobe_flop_clk_0_cell.msb)=0.5 v(xprobe_flop_clk_0_cell.msf)=0.0 v(xprobe_flop_clk_0_cell.ss)=0.5 v(xprobe_flop_clk_0_cell.ssb)=0.0 v(xprobe_flop_clk_0_cell.ssf)=0.5} {probe_flop D 1}}

test drive-deck-3 {a flop whose description gives no node lines fails} -body {
    set description [char::read_description [file join $cases no_nodes.char]]
    drive::deck {name tt process tt temp 25 vdd 0.5} models.lib [list [list probe_flop flop.spice {CLK D Q VPWR VGND} $description]] {Y A VGND VPWR}
} -returnCodes error -result "probe_flop: the flop's description gives no node lines, so nothing holds it in a state"

cleanupTests
