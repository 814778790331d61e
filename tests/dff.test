# Tests of the flop's sizing bench

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root scripts benches dff.tcl]

proc case {name} {
    file join $::root tests cases dff $name.txt
}

# Made-up flop with a boundary
proc boundary_trial {boundary point} {
    incr ::trials
    return [list [expr {$point >= $boundary}] [expr {$point * 10.0}]]
}

# Bisection of the made-up flop
proc bisect_with {boundary pass fail steps} {
    set ::trials 0
    puts "bisect: boundary $boundary, bracket $pass to $fail, $steps steps"
    set status [catch {dff::bisect [list boundary_trial $boundary] $pass $fail $steps} result]
    return [list $status $result $::trials]
}

# Setup verdict on a wave case
proc judge_case {name reference} {
    puts "judge: [case $name], reference [format %.3g $reference] s"
    set wave [char::read_wave [case $name] {v(clk_t) v(d_t) v(q_t)}]
    list [catch {dff::judge $wave 0.45 1 setup $reference} result] $result
}

# Summary from figure cases
proc summary_of {name rise fall} {
    set folder [scratch summary-$name]
    set run [file join $folder ff_070C_0v55]
    file mkdir $run
    file copy [case nodes] [file join $run carry_nodes.txt]
    file copy [case $rise] [file join $run carry_rise.txt]
    file copy [case $fall] [file join $run carry_fall.txt]
    puts "summary: Q rising from $rise, Q falling from $fall"
    list [catch {dff::summary $folder ff_070C_0v55 carry} line] $line
}

# One figure of a line
proc field {line name} {
    if {![regexp "(^| )$name = (\\S+)" $line - - value]} { return "" }
    return $value
}

test dff-1 {a boundary inside the bracket is found in the fixed number of steps} -body {
    lassign [bisect_with 0.3 2.0 -2.0 12] status result trials
    lassign $result point figure
    list $status $trials [expr {$point >= 0.3 && $point - 0.3 < 4.0 / 4096}] [expr {$figure == $point * 10.0}]
} -result {0 14 1 1}

test dff-2 {a boundary beyond the passing end fails rather than return the last step} -body {
    lassign [bisect_with 2.5 2.0 -2.0 12] status result trials
    list $status $trials [string match "*passing end 2 of the bracket fails*" $result]
} -result {1 1 1}

test dff-3 {a boundary beyond the failing end fails rather than return the last step} -body {
    lassign [bisect_with -2.5 2.0 -2.0 12] status result trials
    list $status $trials [string match "*failing end -2 of the bracket passes*" $result]
} -result {1 2 1}

test dff-4 {Q arriving one clock-to-Q after CLK passes against that reference and fails 10 % later} -body {
    lassign [judge_case capture_good 1.0e-6] status result
    lassign [judge_case capture_good 0.9e-6] late_status late
    list $status [lindex $result 0] [format %.4g [lindex $result 1]] $late_status [lindex $late 0]
} -result {0 1 6e-07 0 0}

test dff-5 {a flop that never captures fails its reference} -body {
    set results {}
    foreach name {capture_never capture_glitch} {
        puts "reference: [case $name]"
        set wave [char::read_wave [case $name] {v(clk_t) v(d_t) v(q_t)}]
        lappend results [catch {dff::reference $wave 0.45 1} message] [string match "*never captures 1*" $message]
    }
    set results
} -result {1 1 1 1}

test dff-6 {a flop that never captures fails every trial} -body {
    lassign [judge_case capture_never 1.0e-6] status result
    list $status [lindex $result 0]
} -result {0 0}

test dff-7 {the worse setup and hold over D rising and falling are taken in either order} -body {
    lassign [summary_of ab timing_a timing_b] first_status first
    lassign [summary_of ba timing_b timing_a] second_status second
    list $first_status $second_status \
        [field $first setup_rise_ns] [field $first setup_fall_ns] [field $first setup_ns] [field $first hold_ns] \
        [field $second setup_rise_ns] [field $second setup_fall_ns] [field $second setup_ns] [field $second hold_ns]
} -result {0 0 6.70 -12.50 6.70 1.25 -12.50 6.70 6.70 1.25}

test dff-8 {the worse of two negative figures is the one nearer zero} -body {
    list [dff::worst_side {setup_rise_ns -40.0 setup_fall_ns -2.25} setup] \
        [dff::worst_side {setup_fall_ns -2.25 setup_rise_ns -40.0} setup]
} -result {-2.25 -2.25}

test dff-9 {a garbled, short or missing figure line fails} -body {
    set results {}
    foreach name {timing_garbled timing_short timing_missing} pattern {
        {*gives setup_ns as '6.7O00', which is not a finite number*} {*gives no hold_ns*} {*holds no line of clock_q_ns figures*}
    } {
        lassign [summary_of $name $name timing_b] status message
        lappend results $status [string match $pattern $message]
    }
    lappend results [catch {dff::figures [file join [scratch none] absent.txt] {clock_q_ns}} message] \
        [string match "cannot read *absent.txt" $message]
} -result {1 1 1 1 1 1 1 1}

test dff-10 {a device of several fingers is written out as fingers in parallel} -body {
    set netlist [dff::flop [dict get [dff::sizings] wide_input stages]]
    list [regexp -all -line {^xn\d+ d ms ckb ckb nfinger w=0.84$} $netlist] \
        [regexp -all -line {^xp\d+ d ms ck ck pfinger w=0.84$} $netlist] [string match "*m=*" $netlist]
} -result {2 2 0}

test dff-11 {each DT gate net of the carry sizing carries one island load with its nfet and pfet fingers} -body {
    set netlist [dff::flop [dict get [dff::sizings] carry stages]]
    set nets {}
    foreach {- net n p} [regexp -all -line -inline {^xnet_\S+ (\S+) vpwr vgnd dtnet n=(\d+) p=(\d+)$} $netlist] {
        dict set nets $net [list $n $p]
    }
    lmap net {clk ckb ck ms msb ss ssb} { dict get $nets $net }
} -result {{1 1} {3 3} {2 2} {1 1} {1 1} {2 2} {2 2}}

test dff-12 {a two-finger inverter stage shares its drain column, has one wiring load and counts both fingers on its input} -body {
    set stages [dict merge [dict get [dff::sizings] carry stages] {clock_bar {0.64 1.0 2}}]
    set netlist [dff::flop $stages]
    list [regexp -all -line {^xi1_[01] clk ckb vpwr vgnd dtfinger wn=0.64 wp=1.0 } $netlist] \
        [regexp -all -line {^xi1_[01] clk ckb vpwr vgnd dtfinger .* s=0.305 d=0.16 so=1 do=0$} $netlist] \
        [regexp -all -line {^xi1_wire clk ckb vpwr vgnd dtwire f=2$} $netlist] \
        [regexp -all -line {^xnet_clk clk vpwr vgnd dtnet n=2 p=2$} $netlist] \
        [regexp -all -line {^xnet_ckb ckb vpwr vgnd dtnet n=3 p=3$} $netlist] [regexp -all {dtinv} $netlist]
} -result {2 2 1 1 1 7}

test dff-13 {every deck includes the island model before the cells, and each driver and load has its own island and wiring} -body {
    set sizing [dict get [dff::sizings] carry]
    set results {}
    foreach text [list [dff::nodes_deck n $sizing] [dff::capture_deck c $sizing] \
            [dff::timing_deck t $sizing 1 [dff::trial_edges reference 1 0] 1e-6]] {
        set islands [lsearch -exact [split $text "\n"] ".include islands.sp"]
        set cells [lsearch -glob [split $text "\n"] "*.include*cells.sp*"]
        lappend results [expr {$islands >= 0 && $islands < $cells}]
    }
    set fixture [join [dff::fixture t ds cs vpwr] "\n"]
    lappend results [regexp -all -line {^x(d|c|qn?\d)_t_net (\S+) vpwr 0 dtnet n=1 p=1$} $fixture] \
        [regexp -all -line {^x(d|c|qn?\d)_t_wire \S+ \S+ vpwr 0 dtwire f=1$} $fixture] \
        [regexp -all -line {^xq\d_t_net q_t } $fixture]
} -result {1 1 1 10 10 4}

test dff-14 {a corner folder holds its header, the island model and one ngspice thread} -body {
    set run [scratch prepare]
    puts "prepare: $run"
    dff::prepare $run ss_000C_0v45
    set islands [slurp [file join $run islands.sp]]
    list [file isfile [file join $run corner.sp]] [regexp -line {^\.subckt dtnet g vpwr vgnd } $islands] \
        [regexp -line {^\.subckt dtwire a y vpwr vgnd } $islands] [string match "set num_threads=1*" [slurp [file join $run .spiceinit]]]
} -result {1 1 1 1}

test dff-15 {a garbled or missing technology file fails the corner folder and writes no island model} -body {
    set results {}
    foreach tech [list [file join $::root tests cases dff islands_garbled.tech] [file join [scratch absent] absent.tech]] \
            pattern {{*island model of ss_000C_0v45*12O*} {*island model of ss_000C_0v45*cannot read the technology file*}} {
        set run [scratch prepare-bad]
        puts "prepare: $run from [file tail $tech]"
        lappend results [catch {dff::prepare $run ss_000C_0v45 $tech} message] [string match $pattern $message] \
            [file exists [file join $run islands.sp]]
    }
    set results
} -result {1 1 0 1 1 0}

test dff-16 {clock-to-Q plus setup pairs each clock-to-Q with the setup of its own D edge and takes the worse} -body {
    lassign [summary_of pair_ab timing_a timing_b] first_status first
    lassign [summary_of pair_ba timing_b timing_a] second_status second
    list $first_status $second_status [field $first clock_q_setup_ns] [field $second clock_q_setup_ns]
} -result {0 0 16.80 16.80}

cleanupTests
