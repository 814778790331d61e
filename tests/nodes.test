# Tests of the internal node level bench

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root scripts benches node_levels.tcl]

set probes {p_mux_0_m {mux m {{A 0} {S 0}} 0 xmux_0} p_mux_0_sb {mux sb {{A 0} {S 0}} 1 xmux_0}}

test nodes-levels-1 {the printed levels of a sound log are read} -body {
    nodes::levels "Circuit: x\np_mux_0_m = 1.250000e-02\np_mux_0_sb = 4.950000e-01\n" $probes
} -result {p_mux_0_m 1.250000e-02 p_mux_0_sb 4.950000e-01}

test nodes-levels-2 {a node that ngspice did not print fails} -body {
    list [catch {nodes::levels "p_mux_0_m = 1.25e-02\n" $probes} message] $message
} -result {1 {ngspice printed no level of p_mux_0_sb}}

test nodes-levels-3 {a garbled level fails} -body {
    list [catch {nodes::levels "p_mux_0_m = 1.25e-02\np_mux_0_sb = nan\n" $probes} message] $message
} -result {1 {ngspice printed 'nan' for p_mux_0_sb, which is no number}}

test nodes-away-1 {a node is judged from the rail its expression gives, in either direction} -body {
    list [nodes::away 0.45 1 0.5] [nodes::away 0.05 0 0.5] [nodes::away 0.5 0 0.5]
} -result {0.09999999999999998 0.1 1.0}

test nodes-failed-1 {a level just past 10 % fails and one just inside passes} -body {
    nodes::failed {{mux m tt {} 0.1001} {mux sb tt {} 0.0999} {xor m ss {} 0.1}}
} -result {{mux m tt {} 0.1001}}

test nodes-worst-1 {the worst row of each node is kept, whichever order the rows come in} -body {
    set rows {{mux m tt {{A 0}} 0.02} {mux m fs {{A 1}} 0.08} {mux sb tt {} 0.01}}
    list [nodes::worst $rows] [nodes::worst [lreverse $rows]]
} -result {{{mux m fs {{A 1}} 0.08} {mux sb tt {} 0.01}} {{mux sb tt {} 0.01} {mux m fs {{A 1}} 0.08}}}

test nodes-deck-1 {each input is driven from the other rail by a dt_inv_1, each output loaded four times, each node probed} -body {
    set description [dict create inputs {A} outputs {Y} functions {Y !A} nodes {m A}]
    set corner {name tt process tt temp 25 vdd 0.5}
    lassign [nodes::deck $corner models.lib [list [list cell cell.spice {A Y VPWR VGND} $description]] unit.spice {A Y VPWR VGND}] lines probes
    list [lsearch -inline -all $lines {.include*}] [lsearch -inline -all $lines {xcell_1*}] [lsearch -inline -all $lines {let *}] $probes
} -result {{{.include "models.lib"} {.include "unit.spice"} {.include "cell.spice"}} {{xcell_1_a_driver 0 cell_1_a vpwr 0 dt_inv_1} {xcell_1 cell_1_a cell_1_y vpwr 0 cell} {xcell_1_y_l1 cell_1_y cell_1_y_l1 vpwr 0 dt_inv_1} {xcell_1_y_l2 cell_1_y cell_1_y_l2 vpwr 0 dt_inv_1} {xcell_1_y_l3 cell_1_y cell_1_y_l3 vpwr 0 dt_inv_1} {xcell_1_y_l4 cell_1_y cell_1_y_l4 vpwr 0 dt_inv_1}} {{let p_cell_0_m = v(xcell_0.m)} {let p_cell_1_m = v(xcell_1.m)}} {p_cell_0_m {cell m {{A 0}} 0 xcell_0} p_cell_1_m {cell m {{A 1}} 1 xcell_1}}}

cleanupTests
