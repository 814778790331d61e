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

cleanupTests
