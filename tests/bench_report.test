# Tests of the checked report of the sizing and review runs

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

proc case {name} {
    file join $::root tests cases sizing $name.txt
}

# Run the report over a stale one in a scratch folder; return {exit-code output report-exists report}
proc bench_report {name pattern args} {
    set report [file join [scratch bench-report-$name] report.txt]
    spill $report "stale report\n"
    lassign [run tclsh [file join $::root scripts benches bench_report.tcl] $report $pattern {*}$args] status output
    return [list $status $output [file exists $report] $report]
}

test bench-report-1 {every corner's lines come out under its label, in order} -body {
    lassign [bench_report good {^wn = } tt [case tt_025C_0v50] 4 ss [case ss_000C_0v45] 4] status output exists report
    set lines [split [string trim [slurp $report]] "\n"]
    list $status [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {0 8 {tt wn = 0.42 wp = 0.55 high_pct = 0.818331 low_pct = 0.180655} {ss wn = 0.42 wp = 1.0 high_pct = 0.216522 low_pct = 0.160096}}

test bench-report-2 {the review decks' lines come out under their labels} -body {
    lassign [bench_report review {_pct = } ratio_temperature [case ratio_temperature] 6 fanout_level [case fanout_level] 3] status output exists report
    set lines [split [string trim [slurp $report]] "\n"]
    list $status [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {0 9 {ratio_temperature fs 70 C ratio 4 dt_load_low_pct = 87.4165 plain_load_low_pct = 7.34954} {fanout_level fanout 12 low_pct = 11.0791}}

test bench-report-3 {a missing corner's log fails and leaves no report} -body {
    set missing [file join [scratch bench-report-none] run.txt]
    set results {}
    foreach order [list [list tt [case tt_025C_0v50] 4 ss $missing 4] [list ss $missing 4 tt [case tt_025C_0v50] 4]] {
        lassign [bench_report missing {^wn = } {*}$order] status output exists
        lappend results $status $exists [string match "*ss: cannot read*run.txt*" $output]
    }
    set results
} -result {1 0 1 1 0 1}

test bench-report-4 {a log one line short or one line over fails} -body {
    lassign [bench_report short {^wn = } tt [case tt_025C_0v50] 4 short [case short] 4] short_status short
    lassign [bench_report over {^wn = } tt [case tt_025C_0v50] 3] over_status over
    list $short_status [string match "*holds 3 lines that match '^wn = ', not 4*" $short] \
        $over_status [string match "*holds 4 lines that match '^wn = ', not 3*" $over]
} -result {1 1 1 1}

test bench-report-5 {a value that is not a number fails} -body {
    lassign [bench_report nan {^wn = } tt [case tt_025C_0v50] 4 nan [case garbled_value] 4] status output exists
    list $status $exists [string match "*nan: high_pct on line 37 of *garbled_value.txt is 'nan', which is not a finite number*" $output]
} -result {1 0 1}

test bench-report-6 {a line cut short fails} -body {
    lassign [bench_report cut {^wn = } cut [case garbled_line] 4] status output exists
    list $status $exists [string match "*cut: line 27 of *garbled_line.txt names wn, wp, high_pct, not wn, wp, high_pct, low_pct*" $output]
} -result {1 0 1}

test bench-report-7 {a line with a value missing fails} -body {
    lassign [bench_report gap {^wn = } gap [case missing_value] 1] status output
    list $status [string match "*has an = outside a NAME = VALUE pair*" $output]
} -result {1 1}

test bench-report-8 {a bad count or pattern, or a missing argument, fails} -body {
    lassign [bench_report zero {^wn = } tt [case tt_025C_0v50] 0] zero_status
    lassign [bench_report word {^wn = } tt [case tt_025C_0v50] four] word_status
    lassign [bench_report pattern {^wn = (} tt [case tt_025C_0v50] 4] pattern_status
    lassign [bench_report arguments {^wn = } tt [case tt_025C_0v50]] arguments_status
    list $zero_status $word_status $pattern_status $arguments_status
} -result {1 1 1 1}

cleanupTests
