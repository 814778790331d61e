# reed-slice test suite
# A test named in the test folder's misses.txt is a known miss: it runs and is reported, but does
# not fail the suite.

package require tcltest 2
namespace import ::tcltest::*

# Keep the suite's own state in a namespace, because the test files are sourced at global level
namespace eval suite {
    variable here [file dirname [file normalize [info script]]]
    variable testdir $here
    variable misses {}
    variable expected {}
    variable finished {}
}

if {$argc > 1} {
    puts "FAILED: usage: tclsh tests/all.tcl ?TESTDIR?"
    exit 1
}
if {$argc} { set suite::testdir [file normalize [lindex $argv 0]] }
if {![file isdirectory $suite::testdir]} {
    puts "FAILED: no test folder at $suite::testdir"
    exit 1
}
configure -testdir $suite::testdir -singleproc 1 -verbose {start pass error} -tmpdir [file join $suite::testdir .. build tests]
file mkdir [configure -tmpdir]

# Read the known misses
set suite::listing [file join $suite::testdir misses.txt]
if {[file exists $suite::listing]} {
    set suite::handle [open $suite::listing r]
    foreach suite::line [split [read $suite::handle] "\n"] {
        set suite::line [string trim $suite::line]
        if {$suite::line ne "" && [string index $suite::line 0] ne "#"} { lappend suite::misses [lindex $suite::line 0] }
    }
    close $suite::handle
}

# List the files that should run
foreach suite::path [lsort [glob -nocomplain -directory $suite::testdir -types f *.test]] {
    lappend suite::expected [file tail $suite::path]
}

# Record each test file that reaches its closing cleanupTests
proc ::tcltest::cleanupTestsHook {} {
    set script [file tail [info script]]
    if {[string match *.test $script]} { lappend ::suite::finished $script }
}

# Turn a test file's exit into an error, so that the suite goes on and counts the file as broken
rename ::exit ::suite::exit
proc ::exit {{status 0}} { error "the test file called exit $status" }

# Watch stdout for failed tests and file errors while passing everything through
namespace eval watch {
    variable failed {}
    variable errors {}
    variable current ""
    variable pending ""
    variable total ""
    variable passed ""
    proc initialize {handle mode} { return {initialize finalize write} }
    proc finalize {handle} {}
    proc write {handle data} {
        variable pending
        variable failed
        variable errors
        variable current
        variable total
        variable passed
        append pending $data
        while {[set end [string first "\n" $pending]] >= 0} {
            set line [string range $pending 0 $end-1]
            set pending [string range $pending $end+1 end]
            if {$line in $::suite::expected} { set current $line }
            if {[regexp {^==== (\S+) FAILED} $line -> name]} { lappend failed $name }
            if {[regexp {^Test file error: (.*)$} $line -> message]} { lappend errors $current $message }
            regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)} $line -> total passed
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
rename ::suite::exit ::exit

# Report failed tests, less the known misses, then test files that broke; return the exit code
proc suite::report {} {
    variable misses
    variable expected
    variable finished
    set failed [lsort -unique $::watch::failed]
    set unexpected {}
    foreach name $failed {
        if {$name in $misses} {
            puts "known miss: $name"
        } else {
            lappend unexpected $name
            puts "FAILED: $name"
        }
    }

    # Name each file that stopped with an error or did not run to its end
    set broken {}
    foreach {file message} $::watch::errors {
        if {$file ni $broken} { lappend broken $file }
        puts "FAILED: $file stopped with an error: $message"
    }
    set finished [lsort -unique $finished]
    foreach file $expected {
        if {$file in $finished || $file in $broken} { continue }
        lappend broken $file
        puts "FAILED: $file did not run to its end"
    }
    puts "[llength $finished] of [llength $expected] test files ran to their end"

    if {$::watch::total eq ""} {
        puts "FAILED: the suite printed no closing count"
        return 1
    }
    puts "$::watch::passed passed, [expr {[llength $failed] + [llength $broken]}] failed"
    return [expr {[llength $unexpected] > 0 || [llength $broken] > 0 || [llength $expected] == 0 || $::watch::total == 0}]
}
exit [suite::report]
