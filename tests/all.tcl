# reed-slice test suite
# Runs every tests/*.test file in this interpreter and prints a closing count. A test named in
# tests/misses.txt is a known miss: it runs and is reported, but does not fail the suite.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 -verbose {start pass error} -tmpdir [file join $here .. build tests]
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

# Watch stdout for the names of failed tests while passing everything through
namespace eval watch {
    variable failed {}
    variable pending ""
    proc initialize {handle mode} { return {initialize finalize write} }
    proc finalize {handle} {}
    proc write {handle data} {
        variable pending
        variable failed
        append pending $data
        while {[set end [string first "\n" $pending]] >= 0} {
            set line [string range $pending 0 $end-1]
            set pending [string range $pending $end+1 end]
            if {[regexp {^==== (\S+) FAILED} $line -> name]} { lappend failed $name }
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
if {![info exists ::total]} {
    puts "FAILED: the suite printed no closing count"
    exit 1
}
puts "$::passed passed, [llength $failed] failed"
exit [expr {[llength $unexpected] > 0 || $::total == 0}]
