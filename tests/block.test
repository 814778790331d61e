# Tests of the flow libraries and the block's electrical check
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

# Run the flow-library writer into a folder; return {exit-code output}
proc flow_libraries {folder args} {
    run tclsh [file join $::root scripts liberty flow_libraries.tcl] $folder {*}$args
}

# The max_fanout of dt_inv_1's Y in a written flow copy
proc written_limit {path} {
    if {![regexp {max_fanout : (\S+);} [slurp $path] -> limit]} { error "no max_fanout in $path" }
    return $limit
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

test flow-limit-1 {every flow copy carries the smaller max_fanout, in either order} -body {
    set folder [scratch flow-limit]
    set eight [limited_library $folder eight 8]
    set many [limited_library $folder many 64]
    set found {}
    foreach order [list [list $eight $many] [list $many $eight]] {
        set out [file join $folder out[llength $found]]
        lassign [flow_libraries $out {*}$order] status
        lappend found $status [written_limit [file join $out eight.lib]] [written_limit [file join $out many.lib]]
    }
    set found
} -result {0 8 8 0 8 8}

test flow-limit-2 {limits one apart give the smaller, in either order, and nothing else changes} -body {
    set folder [scratch flow-adjacent]
    set eight [limited_library $folder eight 8]
    set seven [limited_library $folder seven 7]
    lassign [flow_libraries [file join $folder a] $eight $seven] status_a
    lassign [flow_libraries [file join $folder b] $seven $eight] status_b
    set copy [lrange [split [slurp [file join $folder a eight.lib]] "\n"] 1 end]
    set original [split [slurp $eight] "\n"]
    set changed [lmap new $copy old $original { expr {$new eq $old ? [continue] : [list $old $new]} }]
    list $status_a $status_b [written_limit [file join $folder b eight.lib]] [llength $changed] [string trim [lindex $changed 0 1]]
} -result {0 0 7 1 {max_fanout : 7;}}

test flow-limit-3 {a library with no max_fanout fails} -body {
    set folder [scratch flow-none]
    set result [liberty::read_result [file join $::root tests cases liberty dt_inv_1.tcl]]
    dict unset result pins Y max_fanout
    set path [file join $folder none.lib]
    spill $path [liberty::write reed_slice__tt_025C_0v50 [list $result]]
    lassign [flow_libraries [file join $folder out] $path] status output
    list $status [string match "*carries a max_fanout*" $output]
} -result {1 1}

test flow-limit-4 {a missing or garbled library fails} -body {
    set folder [scratch flow-garbled]
    spill [file join $folder garbled.lib] "library (x) \{\n  cell (y) \{\n"
    lassign [flow_libraries [file join $folder out] [file join $folder missing.lib]] missing_status
    lassign [flow_libraries [file join $folder out] [file join $folder garbled.lib]] garbled_status garbled
    list $missing_status $garbled_status [string match "flow_libraries: *" $garbled]
} -result {1 1 1}

test flow-limit-5 {a garbled max_fanout fails alone and beside a good library, in either order} -body {
    set folder [scratch flow-word]
    set good [limited_library $folder good 8]
    set word [garbled_library $folder word many]
    lassign [flow_libraries [file join $folder out] $word] alone_status alone
    lassign [flow_libraries [file join $folder out] $good $word] after_status
    lassign [flow_libraries [file join $folder out] $word $good] before_status
    list $alone_status [string match "*word.lib: max_fanout of pin Y of dt_inv_1 is 'many', which is not a positive number*" $alone] \
        $after_status $before_status
} -result {1 1 1 1}

test flow-limit-6 {a max_fanout of zero, below zero or empty fails} -body {
    set folder [scratch flow-zero]
    set statuses {}
    foreach {name text} {zero 0 negative -4 empty {""}} {
        lassign [flow_libraries [file join $folder out] [garbled_library $folder $name $text]] status output
        lappend statuses $status [string match "*not a positive number*" $output]
    }
    set statuses
} -result {1 1 1 1 1 1}

test flow-limit-7 {a missing library or one with no max_fanout fails beside a good library, in either order} -body {
    set folder [scratch flow-beside]
    set good [limited_library $folder good 8]
    set result [liberty::read_result [file join $::root tests cases liberty dt_inv_1.tcl]]
    dict unset result pins Y max_fanout
    set none [file join $folder none.lib]
    spill $none [liberty::write reed_slice__tt_025C_0v50 [list $result]]
    set missing [file join $folder missing.lib]
    set statuses {}
    foreach other [list $none $missing] {
        lassign [flow_libraries [file join $folder out] $good $other] after_status after
        lassign [flow_libraries [file join $folder out] $other $good] before_status before
        lappend statuses $after_status $before_status [string match "flow_libraries: *" $after] [string match "flow_libraries: *" $before]
    }
    set statuses
} -result {1 1 1 1 1 1 1 1}

# Run make in a copy of the Makefile with no cells and two corners' libraries, up to the flow copies
proc block_front {folder libraries} {
    file mkdir [file join $folder flow designs demo] [file join $folder flow-home] [file join $folder libs]
    # The Makefile lists the cells and corners from the configuration, the limits and the descriptions
    file copy -force [file join $::root Makefile] [file join $::root scripts] [file join $::root signoff] [file join $::root cells] $folder
    set paths {}
    foreach corner {tt_025C_0v50 ss_000C_0v45} library $libraries {
        set path [file join $folder libs reed_slice__$corner.lib]
        file copy -force $library $path
        lappend paths $path
    }
    run make -C $folder block CELLS= CORNERS=[list tt_025C_0v50 ss_000C_0v45] FLOW_HOME=[file join $folder flow-home] LIBS=$paths
}

test flow-make-1 {make block writes the flow copies with the smaller max_fanout before it places anything} -body {
    set folder [scratch flow-make-good]
    lassign [block_front $folder [list [limited_library $folder eight 8] [limited_library $folder many 64]]] status output
    list [written_limit [file join $folder build flow_lib reed_slice__tt_025C_0v50.lib]] \
        [written_limit [file join $folder build flow_lib reed_slice__ss_000C_0v45.lib]]
} -result {8 8}

test flow-make-2 {make block stops before the flow when a library is garbled} -body {
    set folder [scratch flow-make-garbled]
    lassign [block_front $folder [list [limited_library $folder eight 8] [garbled_library $folder word many]]] status output
    list [expr {$status != 0}] [string match "*not a positive number*" $output] \
        [file exists [file join $folder build flow_lib reed_slice__tt_025C_0v50.lib]] [file exists [file join $folder build block]]
} -result {1 1 0 0}

# Run the block check on the routed demonstration block with a given SDC
proc check_block {sdc} {
    set results [file join $::root build block results reed_slice demo base]
    set pairs {}
    foreach corner [dict keys [read_corners [file join $::root signoff reed_slice.limits.toml]]] {
        lappend pairs $corner [file join $::root build flow_lib reed_slice__$corner.lib]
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
