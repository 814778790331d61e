# Tests of the pseudo-NMOS sizing target

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set ::pnor_cases [file join $::root tests cases sizing_pnor]
set ::pnor_points {tt_025C_0v50 ss_000C_0v45 ff_070C_0v55 sf_070C_0v45 fs_070C_0v45 fs_000C_0v45 sf_000C_0v45}

# Write a stand-in for ngspice that prints the case lines of the deck's cell at every point. The
# run named by PNOR_EMPTY prints nothing, the one named by PNOR_FAIL stops with an error, and the one
# named by PNOR_SWAP prints the case file PNOR_SWAP_CASE.
proc stand_in {folder} {
    set bin [file join $folder bin]
    file mkdir $bin
    set path [file join $bin ngspice]
    spill $path [join {
        {#!/bin/sh}
        {cell=$(basename "$2" _sizing.sp)}
        {run=$(basename "$(pwd)")/$cell}
        {[ "$run" = "$PNOR_EMPTY" ] && exit 0}
        {[ "$run" = "$PNOR_FAIL" ] && exit 1}
        {if [ "$run" = "$PNOR_SWAP" ]; then cat "$PNOR_SWAP_CASE"; else cat "$PNOR_CASES/$cell.txt"; fi}
    } "\n"]\n
    file attributes $path -permissions 0755
    return $bin
}

# Run make sizing-pnor in a copy of the Makefile, scripts and limits with the stand-in first on the
# path; return {exit-code output folder}. The Makefile lists the cells from the configuration and
# the descriptions, so those come along.
proc sizing_pnor {name args} {
    set folder [scratch sizing-pnor-$name]
    file copy [file join $::root Makefile] [file join $::root scripts] [file join $::root signoff] [file join $::root cells] $folder
    set bin [stand_in $folder]
    set settings [list PNOR_EMPTY= PNOR_FAIL= PNOR_SWAP= PNOR_SWAP_CASE= {*}$args]
    puts "sizing_pnor: make sizing-pnor in $folder with $args"
    lassign [run env PATH=$bin:$::env(PATH) PNOR_CASES=$::pnor_cases {*}$settings \
        make -C $folder sizing-pnor JOBS=2 LOGIC=dt_inv_1] status output
    return [list $status $output $folder]
}

test sizing-pnor-1 {every deck at every point comes out in the report, in order} -body {
    lassign [sizing_pnor good] status output folder
    set lines [split [string trim [slurp [file join $folder build sizing_pnor report.txt]]] "\n"]
    set labels {}
    foreach line $lines {
        if {[lindex $labels end] ne [lindex $line 0]} { lappend labels [lindex $line 0] }
    }
    set expected {}
    foreach cell {dt_pnor2_1 dt_pnor3_1} {
        foreach point $::pnor_points { lappend expected $cell/$point }
    }
    list $status [llength $lines] [expr {$labels eq $expected}] [lindex $lines 0]
} -result {0 560 1 {dt_pnor2_1/tt_025C_0v50 load_fingers = 5 load_width = 0.84 load_length = 0.17 down_fingers = 13 down_width = 0.84 high_pct = 1.28181 one_low_pct = 8.62542 all_low_pct = 3.87103 fanout_load = 4.93331 driver_high_pct = 1.45239 driven_high_pct = 1.28187 driven_low_pct = 11.1448 rise_ns = 11.521}}

test sizing-pnor-2 {the cold points get the kit's skewed models at 0 C and 0.45 V, one thread a run} -body {
    lassign [sizing_pnor cold] status output folder
    set results [list $status]
    foreach {point process} {fs_000C_0v45 fs sf_000C_0v45 sf} {
        set header [slurp [file join $folder build sizing_pnor $point corner.sp]]
        set models [slurp [file join $folder build models $point.spice]]
        lappend results [regexp "\\.include \"\[^\"\]+/build/models/$point\\.spice\"\n" $header] \
            [string match "*/continuous/parameters_fet_$process.spice*" $models] \
            [regexp {\.temp 0\n} $header] [regexp {\.param supply=0\.45\n} $header]
    }
    foreach point $::pnor_points {
        lappend results [regexp {set num_threads=1\n} [slurp [file join $folder build sizing_pnor $point .spiceinit]]]
    }
    set results
} -result {0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test sizing-pnor-3 {a point that prints no lines fails and leaves no report} -body {
    set results {}
    foreach run {tt_025C_0v50/dt_pnor2_1 sf_000C_0v45/dt_pnor3_1} {
        lassign [sizing_pnor empty PNOR_EMPTY=$run] status output folder
        lassign [split $run /] point cell
        lappend results [expr {$status != 0}] [file exists [file join $folder build sizing_pnor report.txt]] \
            [string match "*$cell/$point: *$point/$cell.log holds 0 lines*" $output]
    }
    set results
} -result {1 0 1 1 0 1}

test sizing-pnor-4 {a run that stops with an error fails and leaves no report} -body {
    lassign [sizing_pnor stopped PNOR_FAIL=fs_000C_0v45/dt_pnor2_1] status output folder
    list [expr {$status != 0}] [file exists [file join $folder build sizing_pnor report.txt]] [string match "*Error 123*" $output]
} -result {1 0 1}

test sizing-pnor-5 {a line cut short fails and is named} -body {
    lassign [sizing_pnor cut PNOR_SWAP=fs_070C_0v45/dt_pnor2_1 PNOR_SWAP_CASE=[file join $::pnor_cases dt_pnor2_1_cut.txt]] status output folder
    list [expr {$status != 0}] [file exists [file join $folder build sizing_pnor report.txt]] \
        [string match "*dt_pnor2_1/fs_070C_0v45: line 6 of *names load_fingers, load_width, load_length, down_fingers, down_width, high_pct, one_low_pct, not *" $output]
} -result {1 0 1}

test sizing-pnor-6 {a value that is no number fails and is named} -body {
    lassign [sizing_pnor nan PNOR_SWAP=sf_070C_0v45/dt_pnor3_1 PNOR_SWAP_CASE=[file join $::pnor_cases dt_pnor3_1_nan.txt]] status output folder
    list [expr {$status != 0}] [file exists [file join $folder build sizing_pnor report.txt]] \
        [string match "*dt_pnor3_1/sf_070C_0v45: high_pct on line 4 of *is 'nan', which is not a finite number*" $output]
} -result {1 0 1}

test sizing-pnor-7 {a stale report is removed before the runs} -body {
    lassign [sizing_pnor stale] status output folder
    set report [file join $folder build sizing_pnor report.txt]
    set before [file exists $report]
    spill $report "stale report\n"
    lassign [run env PATH=[file join $folder bin]:$::env(PATH) PNOR_CASES=$::pnor_cases PNOR_EMPTY=ff_070C_0v55/dt_pnor3_1 \
        PNOR_FAIL= PNOR_SWAP= PNOR_SWAP_CASE= make -C $folder sizing-pnor JOBS=2 LOGIC=dt_inv_1] status output
    list $before [expr {$status != 0}] [file exists $report]
} -result {1 1 0}

cleanupTests
