# reed-slice test suite
# Usage: tclsh tests/all.tcl ?TESTDIR?
# Runs every *.test file of TESTDIR (default: this folder) in this interpreter and prints a
# closing count. A test named in misses.txt beside this script is a known miss: it runs and is
# reported, but does not fail the suite. A test file that stops with an error, or that does not
# run to its end, fails the suite.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
if {$argc > 1} {
    puts "FAILED: usage: tclsh tests/all.tcl ?TESTDIR?"
    exit 1
}
set testdir [expr {$argc ? [file normalize [lindex $argv 0]] : $here}]
if {![file isdirectory $testdir]} {
    puts "FAILED: no test folder at $testdir"
    exit 1
}
configure -testdir $testdir -singleproc 1 -verbose {start pass error} -tmpdir [file join $testdir .. build tests]
file mkdir [configure -tmpdir]

# Read the known misses
set misses {}
set listing [file join $here misses.txt]
if {[file exists $listing]} {
    set handle [open $listing r]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} { lappend misses [lindex $line 0] }
    }
    close $handle
}

# List the files that should run
set expected [lsort [lmap path [glob -nocomplain -directory $testdir -types f *.test] {file tail $path}]]

# Record each test file that reaches its closing cleanupTests
set finished {}
proc ::tcltest::cleanupTestsHook {} {
    set script [file tail [info script]]
    if {[string match *.test $script]} { lappend ::finished $script }
}

# Turn a test file's exit into an error, so that the suite goes on and counts the file as broken
rename ::exit ::suite_exit
proc ::exit {{status 0}} { error "the test file called exit $status" }

# Watch stdout for failed tests and file errors while passing everything through
namespace eval watch {
    variable failed {}
    variable errors {}
    variable current ""
    variable pending ""
    proc initialize {handle mode} { return {initialize finalize write} }
    proc finalize {handle} {}
    proc write {handle data} {
        variable pending
        variable failed
        variable errors
        variable current
        append pending $data
        while {[set end [string first "\n" $pending]] >= 0} {
            set line [string range $pending 0 $end-1]
            set pending [string range $pending $end+1 end]
            if {$line in $::expected} { set current $line }
            if {[regexp {^==== (\S+) FAILED} $line -> name]} { lappend failed $name }
            if {[regexp {^Test file error: (.*)$} $line -> message]} { lappend errors $current $message }
            if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)} $line -> ::total ::passed]} {}
        }
        return $data
    }
    namespace export *
    namespace ensemble create
}
chan push stdout watch

runAllTests

chan pop stdout
rename ::exit {}
rename ::suite_exit ::exit

# Failed tests, less the known misses
set failed [lsort -unique $watch::failed]
set unexpected {}
foreach name $failed {
    if {$name in $misses} {
        puts "known miss: $name"
    } else {
        lappend unexpected $name
        puts "FAILED: $name"
    }
}

# Test files that stopped with an error or did not run to their end
set broken {}
foreach {file message} $watch::errors {
    if {$file ni $broken} { lappend broken $file }
    puts "FAILED: $file stopped with an error: $message"
}
foreach file $expected {
    if {$file in $finished || $file in $broken} { continue }
    lappend broken $file
    puts "FAILED: $file did not run to its end"
}
set finished [lsort -unique $finished]
puts "[llength $finished] of [llength $expected] test files ran to their end"

if {![info exists ::total]} {
    puts "FAILED: the suite printed no closing count"
    exit 1
}
puts "$::passed passed, [expr {[llength $failed] + [llength $broken]}] failed"
exit [expr {[llength $unexpected] > 0 || [llength $broken] > 0 || [llength $expected] == 0 || $::total == 0}]
