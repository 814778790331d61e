# Checked report of bench run logs

proc fail {message} {
    puts stderr "bench_report: $message"
    exit 1
}

proc finite {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} { return 0 }
    return [expr {abs(double($value)) < Inf}]
}

if {$argc < 5 || ($argc - 2) % 3} {
    fail "usage: tclsh scripts/benches/bench_report.tcl REPORT PATTERN LABEL LOG COUNT ?LABEL LOG COUNT...?"
}
set argv [lassign $argv report pattern]
if {[catch {regexp -- $pattern ""} message]} { fail "PATTERN '$pattern' is not a regular expression: $message" }

# Drop the old report, so that a failed run leaves none
file delete $report

set lines {}
foreach {label log count} $argv {
    if {![string is integer -strict $count] || $count < 1} { fail "$label: COUNT '$count' is not a whole number above zero" }
    if {![file isfile $log] || [catch {open $log r} handle]} { fail "$label: cannot read $log" }
    set text [read $handle]
    close $handle

    # Check each figure line of this log
    set found 0
    set names ""
    set row 0
    foreach line [split $text "\n"] {
        incr row
        if {![regexp -- $pattern $line]} { continue }
        set line [string trim $line]
        set pairs [regexp -all -inline {(\S+) = (\S+)} $line]
        if {![llength $pairs]} { fail "$label: line $row of $log holds no NAME = VALUE pair: $line" }
        if {[string first = [regsub -all {(\S+) = (\S+)} $line ""]] >= 0} { fail "$label: line $row of $log has an = outside a NAME = VALUE pair: $line" }
        set these {}
        foreach {- name value} $pairs {
            if {![finite $value]} { fail "$label: $name on line $row of $log is '$value', which is not a finite number" }
            lappend these $name
        }
        if {$names eq ""} {
            set names $these
        } elseif {$these ne $names} {
            fail "$label: line $row of $log names [join $these {, }], not [join $names {, }] as the first line does"
        }
        lappend lines "$label $line"
        incr found
    }
    if {$found != $count} { fail "$label: $log holds $found lines that match '$pattern', not $count" }
    puts stderr "bench_report: $label: $found lines from $log"
}

# Write the report
file mkdir [file dirname $report]
set handle [open $report w]
puts $handle [join $lines "\n"]
close $handle
puts [join $lines "\n"]
