# Tests of the block's fan-out limit and electrical check
# check-block tests read build/block, so make block runs first.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root scripts liberty library.tcl]
source [file join $::root scripts common.tcl]

# A Liberty file of the test inverter, its output limited to a given fan-out
proc limited_library {folder name limit} {
    set result [liberty::read_result [file join $::root tests cases liberty dt_inv_1.tcl]]
    dict set result pins Y max_fanout $limit
    set path [file join $folder $name.lib]
    spill $path [liberty::write reed_slice__tt_025C_0v50 [list $result]]
    return $path
}

proc fanout_limit {args} {
    run tclsh [file join $::root scripts liberty fanout_limit.tcl] {*}$args
}

test fanout-limit-1 {the smaller max_fanout wins, in either order} -body {
    set folder [scratch fanout-limit]
    set eight [limited_library $folder eight 8]
    set many [limited_library $folder many 64]
    list [fanout_limit $eight $many] [fanout_limit $many $eight]
} -result {{0 8} {0 8}}

test fanout-limit-2 {a library with no max_fanout fails} -body {
    set folder [scratch fanout-none]
    set result [liberty::read_result [file join $::root tests cases liberty dt_inv_1.tcl]]
    dict unset result pins Y max_fanout
    set path [file join $folder none.lib]
    spill $path [liberty::write reed_slice__tt_025C_0v50 [list $result]]
    lassign [fanout_limit $path] status output
    list $status [string match "*carries a max_fanout*" $output]
} -result {1 1}

test fanout-limit-3 {a missing or garbled library fails} -body {
    set folder [scratch fanout-garbled]
    spill [file join $folder garbled.lib] "library (x) \{\n  cell (y) \{\n"
    lassign [fanout_limit [file join $folder missing.lib]] missing_status
    lassign [fanout_limit [file join $folder garbled.lib]] garbled_status garbled
    list $missing_status $garbled_status [string match "fanout_limit: *" $garbled]
} -result {1 1 1}

# Run the block check on the routed demonstration block with a given SDC
proc check_block {sdc} {
    set results [file join $::root build block results reed_slice demo base]
    set pairs {}
    foreach corner [dict keys [read_corners [file join $::root signoff reed_slice.limits.toml]]] {
        lappend pairs $corner [file join $::root build lib reed_slice__$corner.lib]
    }
    run env ODB=[file join $results 6_final.odb] SDC=$sdc CORNER_LIBS=$pairs openroad -no_splash -exit [file join $::root scripts block check_block.tcl]
}

test check-block-1 {the routed block keeps every limit at every corner} -body {
    lassign [check_block [file join $::root build block results reed_slice demo base 6_final.sdc]] status output
    list $status [string match "*no net breaks a limit at 5 corners*" $output]
} -result {0 1}

test check-block-2 {the same block under a fan-out limit of one fails} -body {
    set folder [scratch check-block-tight]
    set sdc [file join $folder tight.sdc]
    spill $sdc "[slurp [file join $::root build block results reed_slice demo base 6_final.sdc]]\nset_max_fanout 1 \[current_design\]\n"
    lassign [check_block $sdc] status output
    list $status [regexp {check_block: [1-9][0-9]* nets break max_fanout} $output] [string match "*violations of Liberty's limits*" $output]
} -result {1 1 1}

test check-block-3 {a missing setting or database fails} -body {
    lassign [run env ODB= SDC=x CORNER_LIBS=x openroad -no_splash -exit [file join $::root scripts block check_block.tcl]] unset_status unset
    lassign [run env ODB=[file join [scratch check-block-missing] none.odb] SDC=x CORNER_LIBS=x openroad -no_splash -exit [file join $::root scripts block check_block.tcl]] missing_status missing
    list $unset_status [string match "*ODB is not set*" $unset] $missing_status [string match "*cannot read*none.odb*" $missing]
} -result {1 1 1 1}

cleanupTests
