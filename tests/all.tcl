# reed-slice test suite

package require Tcl 8.6

namespace eval runner {
    variable self [file normalize [info script]]
    variable testdir [file dirname $self]
    variable misses {}
    variable waiting {}
    variable running 0
    variable jobs 1
    variable files 0
    variable ended 0
    variable passed 0
    variable failed {}
    variable broken {}
    variable output
    variable began
}

# One file in its own tclsh

# Source a test file at global level, then print how it stopped as the last line
proc runner::run_file {path} {
    variable reached 0
    set ::argv {}
    set ::argc 0
    set tmpdir [file join [file dirname $path] .. build tests [file rootname [file tail $path]]]
    file mkdir $tmpdir
    package require tcltest 2
    tcltest::configure -testdir [file dirname $path] -tmpdir $tmpdir -verbose {start pass error}

    # Note the closing cleanupTests, and turn exit into an error so that the file counts as broken
    proc ::tcltest::cleanupTestsHook {} { set ::runner::reached 1 }
    rename ::exit ::runner::exit
    proc ::exit {{status 0}} { error "the test file called exit $status" }

    # Source the file
    if {[catch {uplevel #0 [list source $path]} message]} {
        puts "Test file error: $message"
        ::runner::exit 1
    }
    if {$::runner::reached} { puts "Test file ran to its end" }
    ::runner::exit 0
}

# Run a single file when the runner starts itself on one
if {$argc == 2 && [lindex $argv 0] eq "-file"} {
    runner::run_file [file normalize [lindex $argv 1]]
}

# Arguments
if {$argc > 1} {
    puts "FAILED: usage: tclsh tests/all.tcl ?TESTDIR?"
    exit 1
}
if {$argc} { set runner::testdir [file normalize [lindex $argv 0]] }
if {![file isdirectory $runner::testdir]} {
    puts "FAILED: no test folder at $runner::testdir"
    exit 1
}

# Known misses

# Read the names of known misses: each runs and is reported, but does not fail the suite
proc runner::read_misses {} {
    variable testdir
    variable misses
    set listing [file join $testdir misses.txt]
    if {![file exists $listing]} { return }
    set handle [open $listing r]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} { lappend misses [lindex $line 0] }
    }
    close $handle
}

# Files and jobs

# List the test files, largest first, so that the long ones do not start last
proc runner::list_files {} {
    variable testdir
    set sized {}
    foreach path [lsort [glob -nocomplain -directory $testdir -types f *.test]] {
        lappend sized [list [file size $path] $path]
    }
    set paths {}
    foreach entry [lsort -integer -decreasing -index 0 $sized] { lappend paths [lindex $entry 1] }
    return $paths
}

# Take the job count from JOBS, else from nproc, else run one file at a time
proc runner::job_count {} {
    global env
    if {[info exists env(JOBS)] && [string is integer -strict $env(JOBS)] && $env(JOBS) > 0} {
        return [expr {$env(JOBS)}]
    }
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} { return $count }
    return 1
}

# Running

# Start waiting files while there are free jobs
proc runner::start {} {
    variable self
    variable waiting
    variable running
    variable jobs
    variable output
    variable began
    while {$running < $jobs && [llength $waiting] > 0} {
        set waiting [lassign $waiting path]
        set channel [open |[list [info nameofexecutable] $self -file $path 2>@1] r]
        fconfigure $channel -blocking 0
        set output($channel) ""
        set began($channel) [clock milliseconds]
        fileevent $channel readable [list runner::collect $channel $path]
        incr running
    }
}

# Gather a file's output; at its end, judge it and start the next file
proc runner::collect {channel path} {
    variable output
    variable began
    variable running
    append output($channel) [read $channel]
    if {![eof $channel]} { return }

    # Close in blocking mode, so that close waits for the tclsh and returns its exit status
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch [lindex $code 0] {
            CHILDSTATUS { set status "exit code [lindex $code 2]" }
            CHILDKILLED { set status "signal [lindex $code 2]" }
            default { set status $message }
        }
    }
    set seconds [expr {([clock milliseconds] - $began($channel)) / 1000.0}]
    judge [file tail $path] $output($channel) $status $seconds
    unset output($channel) began($channel)

    incr running -1
    start
}

# Print a file's output whole with a line of its counts, and keep its failed tests and verdict
proc runner::judge {name text status seconds} {
    variable passed
    variable failed
    variable broken
    variable ended

    # Read the output
    set counts {}
    set error ""
    set reached 0
    foreach line [split $text "\n"] {
        if {[regexp {^==== (\S+) FAILED} $line -> test]} { lappend failed $test }
        regexp {^Test file error: (.*)$} $line -> error
        if {$line eq "Test file ran to its end"} { set reached 1 }
        if {[regexp {^(\S+):\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line -> file total pass skip fail]
                && $file eq $name} {
            set counts [list $total $pass $skip $fail]
        }
    }

    # Print the output and the file's line
    puts -nonewline $text
    if {$text ne "" && [string index $text end] ne "\n"} { puts "" }
    set time [format "%.1f s" $seconds]
    if {[llength $counts]} {
        lassign $counts total pass skip fail
        puts "$name: $pass passed, $skip skipped, $fail failed in $time"
        incr passed $pass
    } else {
        puts "$name: no count in $time"
    }
    flush stdout

    # Keep the verdict
    if {$reached} { incr ended }
    if {$error ne ""} {
        lappend broken $name "stopped with an error: $error"
    } elseif {$status ne ""} {
        lappend broken $name "stopped with $status"
    } elseif {!$reached} {
        lappend broken $name "did not run to its end"
    } elseif {![llength $counts]} {
        lappend broken $name "printed no count"
    } elseif {[lindex $counts 0] == 0} {
        lappend broken $name "ran no test"
    }
}

# Report failed tests, less the known misses, then broken files; return the exit code
proc runner::report {} {
    variable testdir
    variable misses
    variable files
    variable ended
    variable passed
    variable failed
    variable broken

    # Known misses and failed tests
    set failed [lsort -unique $failed]
    set unexpected {}
    foreach name $failed {
        if {$name in $misses} {
            puts "known miss: $name"
        } else {
            lappend unexpected $name
            puts "FAILED: $name"
        }
    }

    # Broken files
    foreach {file reason} $broken { puts "FAILED: $file $reason" }
    if {$files == 0} { puts "FAILED: no test file in $testdir" }
    puts "$ended of $files test files ran to their end"

    puts "$passed passed, [expr {[llength $failed] + [llength $broken] / 2}] failed"
    return [expr {[llength $unexpected] > 0 || [llength $broken] > 0 || $files == 0}]
}

# Stop on an error in the runner's own handlers, which would otherwise leave the wait hanging
proc runner::stop {message options} {
    puts stderr "FAILED: the runner stopped: $message"
    exit 1
}
interp bgerror {} runner::stop

# Run

runner::read_misses
set runner::waiting [runner::list_files]
set runner::files [llength $runner::waiting]
set runner::jobs [runner::job_count]
puts "Running $runner::files test files from $runner::testdir, $runner::jobs at a time"
flush stdout

runner::start
while {$runner::running > 0} { vwait runner::running }
exit [runner::report]
