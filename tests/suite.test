# Tests of the suite runner
# Each runs tests/all.tcl on a small copy of the project that holds two test files.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Copy liberty.test and corner_header.test with what they read, then plant an optional fault
proc suite_copy {name {fault ""}} {
    set folder [scratch $name]
    file mkdir [file join $folder tests cases] [file join $folder cells dt_inv_1]
    foreach file {helpers.tcl liberty.test corner_header.test} {
        file copy [file join $::root tests $file] [file join $folder tests $file]
    }
    file copy [file join $::root tests cases liberty] [file join $folder tests cases liberty]
    file copy [file join $::root cells dt_inv_1 dt_inv_1.v] [file join $folder cells dt_inv_1]
    file copy [file join $::root scripts] [file join $::root signoff] $folder
    if {$fault ne ""} {
        lassign [run patch -p1 -d $folder -i [file join $::root tests cases suite $fault]] status output
        if {$status} { error "cannot apply $fault: $output" }
    }
    return $folder
}

# Run the suite on a copy; return {exit-code output last-line}, where the last line must be the closing count
proc suite_run {folder args} {
    lassign [run {*}$args tclsh [file join $::root tests all.tcl] [file join $folder tests]] status output

    # Take off the line that exec adds when the suite fails
    regsub {\nchild process exited abnormally$} $output "" output
    set closing [lindex [split [string trimright $output "\n"] "\n"] end]
    return [list $status $output $closing]
}

# Tests in each of the two files, so that the expected counts follow the files
proc test_count {name} { regexp -all -line {^test } [slurp [file join $::root tests $name]] }
set ::liberty_tests [test_count liberty.test]
set ::all_tests [expr {$::liberty_tests + [test_count corner_header.test]}]

test suite-good-1 {the copy without a fault passes with both files run, and the closing count sums theirs} -body {
    lassign [suite_run [suite_copy suite-good]] status output closing
    list $status $closing [string match "*2 of 2 test files ran to their end*" $output] \
        [regexp -line "^liberty.test: $::liberty_tests passed, 0 skipped, 0 failed in \\S+ s$" $output] \
        [regexp -line "^corner_header.test: [expr {$::all_tests - $::liberty_tests}] passed, 0 skipped, 0 failed in \\S+ s$" $output]
} -result [list 0 "$::all_tests passed, 0 failed" 1 1 1]

test suite-crash-1 {a test file that stops with an error fails the suite} -body {
    lassign [suite_run [suite_copy suite-crash liberty_proc_unclosed.patch]] status output closing
    list $status $closing [string match "*FAILED: liberty.test stopped with an error: *" $output]
} -result [list 1 "[expr {$::all_tests - $::liberty_tests}] passed, 1 failed" 1]

test suite-kit-1 {the suite fails when PDK_ROOT is not set} -body {
    lassign [suite_run [suite_copy suite-kit] env -u PDK_ROOT] status output closing
    list $status $closing [string match "*FAILED: corner_header.test stopped with an error: PDK_ROOT is not set*" $output] \
        [string match "*FAILED: liberty.test stopped with an error: PDK_ROOT is not set*" $output]
} -result {1 {0 passed, 2 failed} 1 1}

test suite-missing-1 {a test file that does not run to its end fails the suite} -body {
    lassign [suite_run [suite_copy suite-missing corner_header_returns_early.patch]] status output closing
    list $status $closing [string match "*FAILED: corner_header.test did not run to its end*" $output] \
        [string match "*1 of 2 test files ran to their end*" $output]
} -result [list 1 "$::liberty_tests passed, 1 failed" 1 1]

test suite-exit-1 {a test file that calls exit fails the suite, and the other file still runs} -body {
    lassign [suite_run [suite_copy suite-exit corner_header_exits.patch]] status output closing
    list $status $closing [string match "*FAILED: corner_header.test stopped with an error: the test file called exit 0*" $output]
} -result [list 1 "$::liberty_tests passed, 1 failed" 1]

test suite-miss-1 {a failing test listed in misses.txt is reported and passes; unlisted, it fails} -body {
    lassign [suite_run [suite_copy suite-miss corner_header_known_miss.patch]] listed_status listed listed_closing
    set folder [suite_copy suite-miss-unlisted corner_header_known_miss.patch]
    file delete [file join $folder tests misses.txt]
    lassign [suite_run $folder] unlisted_status unlisted unlisted_closing
    list $listed_status $listed_closing [string match "*known miss: corner-good-1*" $listed] \
        $unlisted_status $unlisted_closing [string match "*FAILED: corner-good-1*" $unlisted]
} -result [list 0 "[expr {$::all_tests - 1}] passed, 1 failed" 1 1 "[expr {$::all_tests - 1}] passed, 1 failed" 1]

test suite-globals-1 {a test file's global variables do not upset the count} -body {
    lassign [suite_run [suite_copy suite-globals corner_header_globals.patch]] status output closing
    list $status $closing [string match "*2 of 2 test files ran to their end*" $output]
} -result [list 0 "$::all_tests passed, 0 failed" 1]

test suite-separate-1 {each test file runs in its own interpreter, with its own scratch folders} -body {
    lassign [suite_run [suite_copy suite-separate separate_interpreters.patch]] status output closing
    list $status $closing [string match "*2 of 2 test files ran to their end*" $output]
} -result [list 0 "[expr {$::all_tests + 2}] passed, 0 failed" 1]

test suite-empty-1 {a folder with no test file fails} -body {
    set folder [scratch suite-empty]
    file mkdir [file join $folder tests]
    lassign [suite_run $folder] status output
    list $status [string match "*0 of 0 test files*" $output]
} -result {1 1}

cleanupTests
