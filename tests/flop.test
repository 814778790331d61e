# Tests of the flop characteriser's search and measurements

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root scripts common.tcl]
source [file join $::root scripts characterise engine.tcl]
source [file join $::root scripts characterise bisect.tcl]
source [file join $::root scripts characterise flop.tcl]

# Run a search against a rule that passes at and above a boundary; return {status value rounds}
proc search {passing failing boundary} {
    set search [bisect::start $passing $failing]
    set rounds 0
    set status [catch {
        while {![bisect::done $search]} {
            set value [bisect::next $search]
            set search [bisect::record $search [expr {$value >= $boundary}]]
            incr rounds
        }
        bisect::result $search
    } result]
    return [list $status $result $rounds]
}

# A waveform of Q: low until a time, then rising over 10 ns to 0.5 V, and back down at another
# time when given
proc q_wave {rise_at {fall_at ""}} {
    set times {}
    set q {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-9}]
        set v [expr {$rise_at eq "" ? 0.0 : min(max(($t - $rise_at) / 10e-9, 0.0), 1.0) * 0.5}]
        if {$fall_at ne ""} { set v [expr {$v - min(max(($t - $fall_at) / 10e-9, 0.0), 1.0) * 0.5}] }
        lappend times $t
        lappend q $v
    }
    return [dict create time $times q $q]
}

test flop-bisect-1 {a search within its bracket ends at the least passing value, within its resolution} -body {
    lassign [search 1.0 -1.0 0.3] status value rounds
    puts "bisect: $value after $rounds trials"
    list $status [expr {$value >= 0.3 && $value - 0.3 <= 2.0 / 4096}] $rounds
} -result {0 1 14}

test flop-bisect-2 {a boundary beyond the passing end, which no count of steps reaches, fails} -body {
    search 1.0 -1.0 2.0
} -returnCodes ok -match glob -result {1 {the end that must pass, 1, fails*} 0}

test flop-bisect-3 {a boundary beyond the failing end fails, and never returns the last step} -body {
    search 1.0 -1.0 -5.0
} -match glob -result {1 {the end that must fail, -1, passes*} 1}

test flop-bisect-4 {a search asked for its value before its steps are spent fails} -body {
    set search [bisect::record [bisect::start 1.0 -1.0] 1]
    bisect::result $search
} -returnCodes error -result {the search stopped with 12 steps left}

test flop-larger-1 {the clock energy keeps the greater of two stored values at each slew, in either order} -body {
    list [flop::larger {1 5 3} {4 2 6}] [flop::larger {4 2 6} {1 5 3}] [flop::larger {} {4 2 6}]
} -result {{4 5 6} {4 5 6} {4 2 6}}

test flop-larger-2 {rows of different lengths fail} -body {
    flop::larger {1 2} {1 2 3}
} -returnCodes error -result {rows of 2 and 3 values cannot be compared}

test flop-passes-1 {a trial whose Q never takes the new value fails} -body {
    flop::constraint_passes [q_wave ""] 100e-9 200e-9 1 0.5 0.1
} -result 0

test flop-passes-2 {Q just inside and just past the late share of its reference} -body {
    # The clock is at 100 ns and the reference 200 ns, so Q's half-supply mark may come by 320 ns
    list [flop::constraint_passes [q_wave 314e-9] 100e-9 200e-9 1 0.5 0.1] \
        [flop::constraint_passes [q_wave 316e-9] 100e-9 200e-9 1 0.5 0.1]
} -result {1 0}

test flop-passes-3 {Q that takes the new value and loses it again fails} -body {
    flop::constraint_passes [q_wave 200e-9 900e-9] 100e-9 200e-9 1 0.5 0.1
} -result 0

test flop-measure-1 {an output that never switches has not settled, so it gives no delay} -body {
    set wave [dict merge [q_wave ""] [dict create supply [lrepeat 2001 0.0] clk [lrepeat 2001 0.0]]]
    flop::measure_output $wave 100e-9 rise 1e-15 {{0 0.5} {0 0}} {{0 0.5} {0 0}} 0.5
} -result {settled 0}

test flop-dead-1 {a flop whose Q never follows D fails characterisation, with no result} -body {
    set folder [scratch dead]
    lassign [run tclsh [file join $::root scripts characterise sequential.tcl] -netlist [file join $::root tests cases characterise dead_flop.spice] \
        -results $folder tt_025C_0v50 dt_dff_1] status output
    puts [lindex [split $output "\n"] end]
    list $status [string match "*clock-to-Q trials had not settled*" $output] [file exists [file join $folder dt_dff_1.tcl]]
} -result {1 1 0}

cleanupTests
