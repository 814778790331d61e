# Tests of the carry bench's readers and chooser

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root scripts benches carry_measure.tcl]

proc case {name} {
    file join $::root tests cases carry $name.txt
}

# Windows of the wave cases: the clock rises at 1.1 us and 21.1 us, Q at 2.1 us and 22.1 us
set ::windows {{1e-6 20e-6 rise v(q0) {v(d7)}} {21e-6 20e-6 fall v(q0) {v(d7)}}}
set ::probes {v(clk) v(q0) v(d7) supply}
set ::setup {rise 100e-9 fall 200e-9}

# Measure a wave case; return {status result-or-message}
proc measure {name} {
    puts "measure: [case $name]"
    set status [catch {
        carry::measure [char::read_wave [case $name] $::probes] $::windows 0.45 $::setup
    } result]
    return [list $status $result]
}

# Run the chooser on a report, once as written and once with its lines in reverse order; return
# {exit-code output} for each
proc choose {name} {
    set folder [scratch choose-$name]
    set reversed [file join $folder reversed.txt]
    spill $reversed [join [lreverse [split [string trim [slurp [case $name]]] "\n"]] "\n"]\n
    set results {}
    foreach report [list [case $name] $reversed] {
        puts "choose: $report"
        lappend results {*}[run tclsh [file join $::root scripts benches carry.tcl] -choose $report]
    }
    return $results
}

test carry-1 {the smallest attempt within 80 % of the limit is chosen, in either order} -body {
    lassign [choose report_meeting] first_status first second_status second
    list $first_status $second_status [regexp {choice = beta meets = 1} $first] [regexp {choice = beta meets = 1} $second]
} -result {0 0 1 1}

test carry-2 {with no attempt within the bound the fastest is named, in either order} -body {
    lassign [choose report_none] first_status first second_status second
    list $first_status $second_status [regexp {choice = beta meets = 0} $first] [regexp {choice = beta meets = 0} $second] \
        [string match "*none meets 6240 ns; the fastest is beta*" $first]
} -result {0 0 1 1 1}

test carry-3 {a chosen attempt without a corner's line fails} -body {
    lassign [choose report_missing_corner] first_status first second_status second
    list $first_status $second_status [string match "*no line for the chosen attempt beta at fs_070C_0v45*" $first]
} -result {1 1 1}

test carry-4 {a garbled report line fails} -body {
    lassign [choose report_garbled] first_status first second_status second
    list $first_status $second_status [string match "*garbled at 'delay_ns = 65OO.0'*" $first]
} -result {1 1 1}

test carry-5 {a log's figure line is read, and one with a value that is no number fails} -body {
    set good [carry::figures [case log_good] static_na]
    set status [catch {carry::figures [case log_garbled] static_na} message]
    list [dict get $good static_na] [dict get $good supply_v] $status [string match "*gives static_na as '-nan'*" $message]
} -result {12.3852 0.45 1 1}

test carry-6 {a path adds the setup of its edge to the time from the clock to the endpoint} -body {
    lassign [measure wave_good] status result
    list $status [format %.4g [dict get $result rise]] [format %.4g [dict get $result fall]] \
        [format %.4g [dict get $result delay]] [format %.4g [dict get $result clock_q]] [expr {abs([dict get $result switching]) < 1e-21}]
} -result {0 5.1e-06 4.5e-06 5.1e-06 1e-06 1}

test carry-7 {an endpoint that never crosses half the supply in its window fails, with no delay} -body {
    lassign [measure wave_never] status result
    list $status [string match "v(d7) never rises through half the supply in the window from 2.11e-05 s to 4.1e-05 s" $result]
} -result {1 1}

test carry-8 {an endpoint that crosses half the supply and turns back has not arrived} -body {
    lassign [measure wave_glitch] status result
    list $status [string match "v(d7) never rises through half the supply*" $result]
} -result {1 1}

# Carry-save windows: the launch at 2.1 us and 22.1 us, SUM and COUT endpoints with unequal arrivals
set ::save_probes {v(clk) v(q0) v(ds0) v(dc0) supply}

proc measure_save {name endpoints} {
    puts "measure: [case $name]"
    set windows [list [list 1e-6 20e-6 rise v(q0) $endpoints] [list 21e-6 20e-6 fall v(q0) $endpoints]]
    set status [catch {
        carry::measure [char::read_wave [case $name] $::save_probes] $windows 0.45 $::setup
    } result]
    return [list $status $result]
}

test carry-9 {a carry-save window takes the later of SUM and COUT with its own edge's setup, in either order} -body {
    set figures {}
    foreach endpoints {{v(ds0) v(dc0)} {v(dc0) v(ds0)}} {
        lassign [measure_save wave_save_good $endpoints] status result
        lappend figures $status [format %.4g [dict get $result rise]] [format %.4g [dict get $result fall]]
    }
    set figures
} -result {0 6.1e-06 4.1e-06 0 6.1e-06 4.1e-06}

test carry-10 {a carry-save window whose COUT never switches fails, with no delay} -body {
    lassign [measure_save wave_save_never {v(ds0) v(dc0)}] status result
    list $status [string match "v(dc0) never rises through half the supply*" $result]
} -result {1 1}

test carry-11 {an attempt for comparison only is never chosen, even when it is the smallest within the bound, in either order} -body {
    lassign [choose report_comparison] first_status first second_status second
    list $first_status $second_status [regexp {choice = beta meets = 1} $first] [regexp {choice = beta meets = 1} $second]
} -result {0 0 1 1}

test carry-12 {each carry-save attempt's deck holds four bits, and its tally is the array's eight adders and sixteen flops} -body {
    source [file join $::root scripts benches carry_netlist.tcl]
    set attempts [carry::attempts]
    set rows {}
    foreach name [dict keys $attempts] {
        if {[dict get $attempts $name upper] ne "carry_save"} { continue }
        set deck [carry::deck $name [dict get $attempts $name] 0]
        set tally [dict get $deck tally]
        set adders [llength [lsearch -all [dict keys $tally] fa*]]
        set flops [llength [lsearch -all [dict keys $tally] flop*]]
        set endpoints [llength [lindex [dict get $deck windows] 0 4]]
        lappend rows "$name $adders $flops $endpoints [regexp -all {\nxcapture_} [dict get $deck text]]"
    }
    set rows
} -result {{save_small 8 16 8 8} {save_small_out1 8 16 8 8} {save_small_out2 8 16 8 8} {save_select_inverter 8 16 8 8} {save_dt_pass 8 16 8 8} {save_plain 8 16 8 8} {save_flop_complements 8 16 8 8}}

cleanupTests
