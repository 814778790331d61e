# Tests of the flow and early libraries and the block check
# check-block tests read build/block, so make block runs first.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root scripts liberty library.tcl]
source [file join $::root scripts common.tcl]
namespace eval check_block { variable procedures_only 1 }
source [file join $::root scripts block check_block.tcl]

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

# A result file of a test cell whose inputs carry given delay-equivalent figures: {pin {rise fall} ...}
proc equivalent_result {folder case figures} {
    set result [liberty::read_result [file join $::root tests cases liberty $case.tcl]]
    dict for {pin edges} $figures {
        lassign $edges rise fall
        if {$rise ne ""} { dict set result pins $pin equivalent_rise $rise }
        if {$fall ne ""} { dict set result pins $pin equivalent_fall $fall }
    }
    set path [file join $folder $case.tcl]
    spill $path "# Test input with made-up values\n[join [lmap {key value} $result { list $key $value }] \n]\n"
    return $path
}

# Run the early-library writer; return {exit-code output}
proc early_libraries {output args} {
    run tclsh [file join $::root scripts liberty early_libraries.tcl] tt_025C_0v50 $output {*}$args
}

# Capacitances of every input of a written library, in fF: {cell/pin {capacitance rise fall} ...}
proc input_figures {path} {
    set figures {}
    dict for {cell data} [dict get [liberty::read $path] cells] {
        dict for {pin attributes} [dict get $data pins] {
            if {[dict get $attributes direction] ne "input"} { continue }
            dict set figures $cell/$pin [lmap key {capacitance rise_capacitance fall_capacitance} {
                format %.4g [expr {[dict get $attributes $key] * 1e15}]
            }]
        }
    }
    return $figures
}

test early-1 {a result without a delay-equivalent figure fails and writes nothing} -body {
    set folder [scratch early-missing]
    set output [file join $folder early.lib]
    set only_rise [equivalent_result $folder dt_inv_1 {A {5.5e-15 ""}}]
    lassign [early_libraries $output [file join $::root tests cases liberty dt_inv_1.tcl]] none_status none
    lassign [early_libraries $output $only_rise] rise_status rise
    list $none_status [string match "*input A has no equivalent_rise*" $none] $rise_status [string match "*input A has no equivalent_fall*" $rise] \
        [file exists $output]
} -result {1 1 1 1 0}

test early-2 {a garbled, zero or missing result fails} -body {
    set folder [scratch early-garbled]
    set statuses {}
    foreach figure {many 0 -1e-15} {
        lassign [early_libraries [file join $folder early.lib] [equivalent_result $folder dt_inv_1 [list A [list $figure 5e-15]]]] status output
        lappend statuses $status [string match "*equivalent_rise of input A is '$figure', which is not a positive number*" $output]
    }
    lassign [early_libraries [file join $folder early.lib] [file join $folder none.tcl]] missing_status
    lappend statuses $missing_status
} -result {1 1 1 1 1 1 1}

test early-3 {every input carries its delay-equivalent figures, and capacitance the larger, in either order} -body {
    set folder [scratch early-figures]
    set inverter [equivalent_result $folder dt_inv_1 {A {5.5e-15 4.5e-15}}]
    set flop [equivalent_result $folder dt_dff_1 {CLK {2.1e-15 2.2e-15} D {0.9e-15 0.7e-15}}]
    set output [file join $folder early.lib]
    lassign [early_libraries $output $inverter $flop] status
    list $status [input_figures $output]
} -result {0 {dt_inv_1/A {5.5 5.5 4.5} dt_dff_1/CLK {2.2 2.1 2.2} dt_dff_1/D {0.9 0.9 0.7}}}

test early-4 {the early library differs from the normal one only in its title, name and input capacitance} -body {
    set folder [scratch early-normal]
    set inverter [equivalent_result $folder dt_inv_1 {A {5.5e-15 4.5e-15}}]
    set flop [equivalent_result $folder dt_dff_1 {CLK {2.1e-15 2.2e-15} D {0.9e-15 0.7e-15}}]
    set normal [file join $folder normal.lib]
    lassign [run tclsh [file join $::root scripts liberty write_liberty.tcl] tt_025C_0v50 $normal $inverter $flop] normal_status
    set before [slurp $normal]
    lassign [early_libraries [file join $folder early.lib] $inverter $flop] early_status
    set changed {}
    foreach old [split $before "\n"] new [split [slurp [file join $folder early.lib]] "\n"] {
        if {$old ne $new} { lappend changed [lindex [regexp -inline {^\s*(/\*|\w+)} $new] 1] }
    }
    list $normal_status $early_status [expr {[slurp $normal] eq $before}] [lsort -unique $changed] \
        [input_figures $normal]
} -result {0 0 1 {/* capacitance fall_capacitance library rise_capacitance} {dt_inv_1/A {2 1.9 2.1} dt_dff_1/CLK {2.4 2.3 2.4} dt_dff_1/D {1.7 1.6 1.7}}}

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
    run make -C $folder block CELLS= CORNERS=[list tt_025C_0v50 ss_000C_0v45] FLOW_HOME=[file join $folder flow-home] LIBS=$paths EARLY_LIBS=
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

# A slack report as report_checks -format slack_only prints it, from {group slack ...}
proc slack_report {slacks} {
    set lines [list [format "%-40s %s" Group Slack] [string repeat - 46]]
    foreach {group slack} $slacks { lappend lines [format "%-30s %15s" $group $slack] }
    return "[join $lines \n]\n\n"
}

test check-slacks-1 {the slack report gives each group's slack} -body {
    check_block::slacks [slack_report {clk 12.3456 reference -0.0012}]
} -result {clk 12.3456 reference -0.0012}

test check-slacks-2 {a garbled line, a warning, no table or no group fails} -body {
    set found {}
    foreach text [list [slack_report {clk 12.x}] "Warning: no parasitics\n[slack_report {clk 1.0}]" "No paths found.\n" [slack_report {}]] {
        lappend found [catch { check_block::worst [check_block::slacks $text] } message] $message
    }
    set found
} -match glob -result {1 {unparsed slack report line 3: clk *12.x} 1 {unparsed slack report line 1: Warning: no parasitics} 1 {unparsed slack report line 1: No paths found.} 1 {the slack report lists no path group}}

test check-slacks-3 {a group given twice fails} -body {
    list [catch { check_block::slacks [slack_report {clk 1.0 clk 2.0}] } message] $message
} -result {1 {the slack report gives the group clk twice}}

test check-worst-1 {the worst group is the least slack, in either order} -body {
    list [check_block::worst {clk 3.5 reference 2.25}] [check_block::worst {reference 2.25 clk 3.5}] \
        [check_block::worst {clk -0.5 reference 0.0}] [check_block::worst {reference 0.0 clk -0.5}]
} -result {{reference 2.25} {reference 2.25} {clk -0.5} {clk -0.5}}

test check-timed-1 {a report that times no path of a clock fails} -body {
    list [catch { check_block::timed {reference 1.0} {clk} "hold at tt_025C_0v50" } message] $message
} -result {1 {hold at tt_025C_0v50 times no path of the clock clk}}

test check-negative-1 {a slack below zero at one corner is found, and zero passes} -body {
    list [check_block::negative {{tt early setup 10.0} {ff early hold -0.0001} {ff normal hold 0.0}}] \
        [check_block::negative {{tt early setup 0.0} {ff early hold 0.0}}]
} -result {{{hold slack -0.0001 ns at ff on the early libraries}} {}}

test check-loads-1 {the loads of each hold path's nets, up to the data's arrival and after it} -body {
    set paths [check_block::path_loads [slurp [file join $::root tests cases block hold_paths.txt]]]
    list [llength $paths] [lmap row [lindex $paths 0] { lmap index {0 1 2 3} { lindex $row $index } }]
} -result {2 {{launch 0.009766 rise clk} {launch 0.019128 rise clkbuf_0_clk/X} {launch 0.013244 rise clkbuf_1_0_0_clk/X} {launch 0.012155 rise {stage[1].flop/Q}} {capture 0.009959 rise clk} {capture 0.019514 rise clkbuf_0_clk/X} {capture 0.015565 rise clkbuf_1_1_0_clk/X}}}

test check-loads-2 {a garbled line, a path cut before its slack or an empty report fails} -body {
    set text [slurp [file join $::root tests cases block hold_paths.txt]]
    set found {}
    set garbled [regsub {\n(\s+0\.012155\s+\S+\s+\S+) \^} $text "\n\\1 ~"]
    lappend found [expr {$garbled ne $text}] [catch { check_block::path_loads $garbled } message] [string match "unparsed path report line 14: *~ stage\\\[1\\\].flop/Q*" $message]
    set cut [string range $text 0 [string last "\n" $text [string first "data required time" $text]]]
    lappend found [catch { check_block::path_loads $cut } message] $message
    lappend found [catch { check_block::path_loads "No paths found.\n" } message] $message
    lappend found [catch { check_block::path_loads "" } message] $message
} -result {1 1 1 1 {the path report ends inside a path} 1 {unparsed path report line 1: No paths found.} 1 {the path report holds no path}}

test check-loads-3 {a load agrees with its sum within 1e-5 pF or a thousandth, above or below it} -body {
    list [check_block::agrees 0.012012 0.012] [check_block::agrees 0.011988 0.012] [check_block::agrees 0.012013 0.012] [check_block::agrees 0.011987 0.012] \
        [check_block::agrees 0.000109 0.0001] [check_block::agrees 0.000089 0.0001] [check_block::agrees 0.000111 0.0001]
} -result {1 1 0 0 1 0 0}

# Run the block check with given settings; every other one names a readable stand-in
proc check_settings {args} {
    set folder [scratch check-settings]
    set stand_in [file join $folder stand_in.txt]
    spill $stand_in "stand-in\n"
    set settings [dict create ODB $stand_in SDC $stand_in SPEF $stand_in CORNER_LIBS [list tt $stand_in ss $stand_in] EARLY_LIBS [list tt $stand_in ss $stand_in]]
    foreach {name value} $args { dict set settings $name $value }
    run env {*}[lmap {name value} $settings { format %s=%s $name $value }] openroad -no_splash -exit [file join $::root scripts block check_block.tcl]
}

test check-corners-1 {a corner without its early library, or an early library of no corner, fails before anything is read} -body {
    set folder [scratch check-corners]
    lassign [check_settings EARLY_LIBS [list tt [file join $folder early.lib]]] short_status short
    lassign [check_settings EARLY_LIBS [list tt [file join $folder early.lib] ss [file join $folder early.lib] ff [file join $folder early.lib]]] extra_status extra
    list $short_status [string match "*EARLY_LIBS has no early library for the corner ss*" $short] \
        $extra_status [string match "*CORNER_LIBS has no library for the corner ff of EARLY_LIBS*" $extra]
} -result {1 1 1 1}

test check-corners-2 {a missing corner library, a missing parasitics file or odd pairs fail} -body {
    set folder [scratch check-missing]
    lassign [check_settings CORNER_LIBS [list tt [file join $folder none.lib] ss [file join $folder none.lib]]] library_status library
    lassign [check_settings SPEF [file join $folder none.spef]] spef_status spef
    lassign [check_settings EARLY_LIBS tt] odd_status odd
    lassign [check_settings SPEF ""] unset_status unset
    list $library_status [string match "*cannot read*none.lib*" $library] $spef_status [string match "*cannot read*none.spef*" $spef] \
        $odd_status [string match "*EARLY_LIBS is not pairs of corner and Liberty*" $odd] $unset_status [string match "*SPEF is not set*" $unset]
} -result {1 1 1 1 1 1 1 1}

# Run the block check on the routed demonstration block with a given SDC
proc check_block {sdc} {
    set results [file join $::root build block results reed_slice demo base]
    set pairs {}
    set early {}
    foreach corner [dict keys [read_corners [file join $::root signoff reed_slice.limits.toml]]] {
        lappend pairs $corner [file join $::root build flow_lib reed_slice__$corner.lib]
        lappend early $corner [file join $::root build early_lib reed_slice__$corner.lib]
    }
    run env ODB=[file join $results 6_final.odb] SDC=$sdc SPEF=[file join $results 6_final.spef] CORNER_LIBS=$pairs EARLY_LIBS=$early \
        openroad -no_splash -exit [file join $::root scripts block check_block.tcl]
}

# The routed block's SDC with lines added
proc routed_sdc {name lines} {
    set sdc [file join [scratch $name] block.sdc]
    spill $sdc "[slurp [file join $::root build block results reed_slice demo base 6_final.sdc]]\n[join $lines \n]\n"
    return $sdc
}

test check-block-1 {the routed block keeps every limit and has no negative slack at every corner} -body {
    lassign [check_block [file join $::root build block results reed_slice demo base 6_final.sdc]] status output
    puts [join [lsearch -all -inline -regexp [split $output \n] {^check_block: .* slack}] \n]
    list $status [string match "*no net breaks a limit at 5 corners*" $output] [regexp -all {check_block: \S+ worst setup slack \S+ ns \(\S+\), worst hold slack \S+ ns \(\S+\) on the (early|normal) libraries} $output] \
        [string match "*no negative setup or hold slack at 5 corners*" $output]
} -result {0 1 10 1}

test check-block-2 {the same block under a fan-out limit of one fails} -body {
    lassign [check_block [routed_sdc check-block-tight {{set_max_fanout 1 [current_design]}}]] status output
    list $status [regexp {check_block: [1-9][0-9]* nets break max_fanout} $output] [string match "*violations of Liberty's limits*" $output]
} -result {1 1 1}

test check-block-4 {the worst hold paths see their wire and the early pins on min paths, some below the normal figure, at every corner} -body {
    lassign [check_block [file join $::root build block results reed_slice demo base 6_final.sdc]] status output
    regexp -all {check_block: \S+ hold paths load [1-9]\d* nets with their wire and each library's pins, [1-9]\d* pins on min paths below the normal figure} $output
} -result 5

test check-block-5 {a clock period shorter than the flops' paths fails on negative setup slack} -body {
    lassign [check_block [routed_sdc check-block-setup {{create_clock -name clk -period 1 [get_ports clk]} {set_propagated_clock [get_clocks clk]}}]] status output
    list $status [regexp {negative slack: setup slack -\d} $output]
} -result {1 1}

test check-block-6 {a hold margin wider than any flop-to-flop path fails on negative hold slack} -body {
    lassign [check_block [routed_sdc check-block-hold {{set_clock_uncertainty -hold 5000 [get_clocks clk]}}]] status output
    list $status [regexp {negative slack: hold slack -\d} $output]
} -result {1 1}

test check-block-3 {a missing setting or database fails} -body {
    lassign [run env ODB= SDC=x SPEF=x CORNER_LIBS=x EARLY_LIBS=x openroad -no_splash -exit [file join $::root scripts block check_block.tcl]] unset_status unset
    lassign [run env ODB=[file join [scratch check-block-missing] none.odb] SDC=x SPEF=x CORNER_LIBS=x EARLY_LIBS=x openroad -no_splash -exit [file join $::root scripts block check_block.tcl]] missing_status missing
    list $unset_status [string match "*ODB is not set*" $unset] $missing_status [string match "*cannot read*none.odb*" $missing]
} -result {1 1 1 1}

test hold-case-1 {the committed hold case of the path bench is the one that the routed block gives} -body {
    set folder [scratch hold-case]
    lassign [run tclsh [file join $::root scripts path path_bench.tcl] -out $folder -write_hold [file join $folder hold.txt]] status output
    list $status [expr {$status == 0 && [slurp [file join $folder hold.txt]] eq [slurp [file join $::root benches path hold.txt]]}]
} -result {0 1}

cleanupTests
