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

# The same library with its max_fanout line replaced by a given text
proc garbled_library {folder name text} {
    set path [limited_library $folder $name 64]
    set lines [split [slurp $path] "\n"]
    set index [lsearch -regexp $lines {^\s*max_fanout : 64;$}]
    if {$index < 0} { error "no max_fanout line in $path" }
    spill $path [join [lreplace $lines $index $index "      max_fanout : $text;"] "\n"]
    return $path
}

test fanout-limit-1 {the smaller max_fanout wins, in either order} -body {
    set folder [scratch fanout-limit]
    set eight [limited_library $folder eight 8]
    set many [limited_library $folder many 64]
    list [fanout_limit $eight $many] [fanout_limit $many $eight]
} -result {{0 8} {0 8}}

test fanout-limit-4 {limits one apart give the smaller, in either order} -body {
    set folder [scratch fanout-adjacent]
    set eight [limited_library $folder eight 8]
    set seven [limited_library $folder seven 7]
    list [fanout_limit $eight $seven] [fanout_limit $seven $eight]
} -result {{0 7} {0 7}}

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

test fanout-limit-5 {a garbled max_fanout fails alone and beside a good library, in either order} -body {
    set folder [scratch fanout-word]
    set good [limited_library $folder good 8]
    set word [garbled_library $folder word many]
    lassign [fanout_limit $word] alone_status alone
    lassign [fanout_limit $good $word] after_status
    lassign [fanout_limit $word $good] before_status
    list $alone_status [string match "*word.lib: max_fanout of pin Y of dt_inv_1 is 'many', which is not a positive number*" $alone] \
        $after_status $before_status
} -result {1 1 1 1}

test fanout-limit-6 {a max_fanout of zero, below zero or empty fails} -body {
    set folder [scratch fanout-zero]
    set statuses {}
    foreach {name text} {zero 0 negative -4 empty {""}} {
        lassign [fanout_limit [garbled_library $folder $name $text]] status output
        lappend statuses $status [string match "*not a positive number*" $output]
    }
    set statuses
} -result {1 1 1 1 1 1}

test fanout-limit-7 {a missing library or one with no max_fanout fails beside a good library, in either order} -body {
    set folder [scratch fanout-beside]
    set good [limited_library $folder good 8]
    set result [liberty::read_result [file join $::root tests cases liberty dt_inv_1.tcl]]
    dict unset result pins Y max_fanout
    set none [file join $folder none.lib]
    spill $none [liberty::write reed_slice__tt_025C_0v50 [list $result]]
    set missing [file join $folder missing.lib]
    set statuses {}
    foreach other [list $none $missing] {
        lassign [fanout_limit $good $other] after_status after
        lassign [fanout_limit $other $good] before_status before
        lappend statuses $after_status $before_status [string match "fanout_limit: *" $after] [string match "fanout_limit: *" $before]
    }
    set statuses
} -result {1 1 1 1 1 1 1 1}

# Run make in a copy of the Makefile with no cells and the given libraries, up to the block's SDC
proc block_front {folder args} {
    file mkdir [file join $folder flow designs demo] [file join $folder flow-home]
    # The Makefile lists the cells and corners from the configuration, the limits and the descriptions
    file copy -force [file join $::root Makefile] [file join $::root scripts] [file join $::root signoff] [file join $::root cells] $folder
    file copy -force [file join $::root flow designs demo constraint.sdc] [file join $folder flow designs demo]
    run make -C $folder block CELLS= FLOW_HOME=[file join $folder flow-home] LIBS=$args
}

test fanout-make-1 {make block writes the smallest max_fanout into the block's SDC} -body {
    set folder [scratch fanout-make-good]
    set libraries [list [limited_library $folder eight 8] [limited_library $folder many 64]]
    lassign [block_front $folder {*}$libraries] status output
    set sdc [slurp [file join $folder build block demo.sdc]]
    list [slurp [file join $folder build fanout_limit.txt]] [regexp {\nset_max_fanout 8 \[current_design\]\n} $sdc]
} -result [list "8\n" 1]

test fanout-make-2 {make block stops before the SDC when a library is garbled} -body {
    set folder [scratch fanout-make-garbled]
    set libraries [list [limited_library $folder eight 8] [garbled_library $folder word many]]
    lassign [block_front $folder {*}$libraries] status output
    list [expr {$status != 0}] [string match "*not a positive number*" $output] \
        [file exists [file join $folder build fanout_limit.txt]] [file exists [file join $folder build block]]
} -result {1 1 0 0}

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
