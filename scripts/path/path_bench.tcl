# Path bench
# Without corners it takes those of the specification's Path bench section.

set here [file dirname [file normalize [info script]]]
source [file join $here .. common.tcl]
source [file join $here path.tcl]
set root [file dirname [file dirname $here]]

# Options
set options [dict create -chain [file join $root benches path chain.txt] -misses [file join $root benches path misses.txt] -cells [file join $root build extracted] \
    -libs [file join $root build lib] -models "" -spec [file join $root doc spec.rst] -out [file join $root build path] \
    -hold [file join $root benches path hold.txt] -hold_corners $pathbench::hold_corners -early_libs [file join $root build early_lib] \
    -write_hold "" -block [file join $root build block results reed_slice demo base] -flow_libs [file join $root build flow_lib]]
while {[string match -* [lindex $argv 0]]} {
    set option [lindex $argv 0]
    if {![dict exists $options $option] || [llength $argv] < 2} {
        fail "unknown option or missing value: $option; usage: tclsh scripts/path/path_bench.tcl ?-chain FILE? ?-misses FILE? ?-cells FOLDER? ?-libs FOLDER? ?-models LIBRARY? ?-spec FILE? ?-out FOLDER? ?-hold FILE? ?-hold_corners CORNERS? ?-early_libs FOLDER? ?CORNER...?, or -write_hold FILE ?-block FOLDER? ?-flow_libs FOLDER? ?-early_libs FOLDER?"
    }
    set value [lindex $argv 1]
    dict set options $option [expr {$option eq "-hold_corners" || $value eq "" ? $value : [file normalize $value]}]
    set argv [lrange $argv 2 end]
}
set out [dict get $options -out]

# Write the hold case of the routed block and stop
if {[dict get $options -write_hold] ne ""} {
    set output [dict get $options -write_hold]
    set block [dict get $options -block]
    set libraries {}
    foreach corner [dict get $options -hold_corners] {
        dict set libraries $corner [list [file join [dict get $options -flow_libs] reed_slice__$corner.lib] [file join [dict get $options -early_libs] reed_slice__$corner.lib]]
    }
    set inputs [list [file join $block 6_final.odb] [file join $block 6_final.sdc] [file join $block 6_final.spef] {*}[concat {*}[dict values $libraries]]]
    foreach path $inputs {
        if {![file readable $path]} { fail "cannot read $path (run make block)" }
    }
    set source $block
    if {[string first $root/ $source] == 0} { set source [string range $source [string length $root/] end] }
    file mkdir $out
    set script [file join $out hold_case.tcl]
    set handle [open $script w]
    puts $handle [pathbench::case_script {*}[lrange $inputs 0 2] $libraries $output.partial $source]
    close $handle
    puts "path_bench: writing the hold case of $source at [join [dict keys $libraries] {, }]"
    if {[catch {exec openroad -no_splash -exit $script 2>@1} log]} { fail "openroad failed: [lindex [split $log "\n"] end] (see $script)" }
    if {[catch { pathbench::read_case $output.partial } case]} { fail $case }
    file rename -force $output.partial $output
    puts "path_bench: wrote $output: [dict get $case launch] to [dict get $case capture], [dict size [dict get $case instances]] instances on [dict size [dict get $case nets]] nets"
    exit 0
}

set report_path [file join $out report.txt]
file delete $report_path

if {[catch {
    set limits [pathbench::spec_limits [dict get $options -spec]]
    set chain [pathbench::read_chain [dict get $options -chain]]
    set misses [pathbench::read_misses [dict get $options -misses]]
    set hold_corners [dict get $options -hold_corners]
    if {[llength $hold_corners]} { set case [pathbench::read_case [dict get $options -hold]] }
} message]} { fail $message }
set corners $argv
if {[llength $corners] == 0} { set corners [dict get $limits path_corners] }
set models [dict get $options -models]
if {$models ne "" && ![file readable $models]} { fail "cannot read the model library $models" }
set limits_file [file join $root signoff reed_slice.limits.toml]
set count [llength $chain]
puts "path_bench: [expr {$count == 1 ? "1 stage" : "$count stages"}], corners $corners, whole-path limit [dict get $limits path] %"
if {[llength $hold_corners]} { puts "path_bench: hold case [dict get $case launch] to [dict get $case capture], corners $hold_corners" }

# Ports of every cell in the chain and the hold case
set cells [lmap stage $chain { dict get $stage cell }]
if {[llength $hold_corners]} {
    lappend cells $pathbench::flop_cell {*}[lmap {instance data} [dict get $case instances] { dict get $data cell }]
}
set cells [lsort -unique [concat $pathbench::load_cell $cells]]
set ports {}
set netlists {}
foreach cell $cells {
    set netlist [file join [dict get $options -cells] $cell.spice]
    if {[catch { dict set ports $cell [pathbench::subckt_ports $netlist $cell] } message]} { fail "$message (run make extract)" }
    lappend netlists $netlist
}

# Write the structural netlist for STA
file mkdir $out
set verilog [file join $out chain.v]
set handle [open $verilog w]
set source [dict get $options -chain]
if {[string first $root/ $source] == 0} { set source [string range $source [string length $root/] end] }
puts $handle [pathbench::verilog $chain $source]
close $handle

set comparisons {}
foreach corner_name $corners {
    set corner [corner_of $corner_name $limits_file]
    set vdd [dict get $corner vdd]
    set folder [file join $out $corner_name]
    file delete -force $folder
    set liberty [file join [dict get $options -libs] reed_slice__$corner_name.lib]
    if {![file readable $liberty]} { fail "cannot read the Liberty $liberty (run make char)" }
    set header [list ".include \"[model_header $corner_name $limits_file $models]\"" ".temp [dict get $corner temp]" ".param supply=$vdd"]
    set probes [lmap k [pathbench::upto $count] { format v(n%d) $k }]

    # Simulate each launch, widening the window until the last stage has switched
    set measured {}
    foreach launch {rise fall} {
        set stop $pathbench::first_window
        for {set round 0} {1} {incr round} {
            set name ${launch}_$round
            puts "path_bench: $corner_name $launch launch, ngspice window [format %.3g [expr {$stop * 1e6}]] us"
            if {[catch {
                set lines [pathbench::deck "reed_slice path bench $corner_name $launch launch" $header $netlists $chain $ports $launch $stop $name.txt]
                char::simulate $folder $name $lines
                set wave [pathbench::read_wave [file join $folder $name.txt] $probes]
                set arrived [pathbench::arrived $wave $count $vdd]
            } message]} { fail $message }
            if {$arrived || $round + 1 >= $pathbench::rounds} { break }
            set stop [expr {$stop * $pathbench::growth}]
        }
        if {[catch { dict set measured $launch [pathbench::measure $wave $count $vdd] } message]} {
            fail "$corner_name $launch launch: $message"
        }
    }

    # Time both launches in OpenSTA with the slews that ngspice gave the first stage
    puts "path_bench: $corner_name sta"
    set slews [lmap launch {rise fall} { expr {[dict get $measured $launch slew] * 1e9} }]
    if {[catch {
        set text [pathbench::run_sta $folder [pathbench::sta_script $liberty $verilog {*}$slews]]
        set paths [pathbench::parse_sta $text]
        foreach launch {rise fall} {
            set sta [pathbench::sta_stages [dict get $paths $launch] $chain]
            lappend comparisons [pathbench::compare $corner_name $launch $chain $sta [dict get $measured $launch] $limits]
        }
    } message]} { fail $message }
}

# Columns of a hold run's waveform, one for each node that a probe names
proc hold_columns {probes} {
    set columns {}
    foreach node [dict values $probes] {
        if {"v($node)" ni $columns} { lappend columns v($node) }
    }
    return $columns
}

# Run one hold deck into a corner's folder; return its waveform
proc hold_run {folder name lines probes} {
    char::simulate $folder $name $lines
    pathbench::read_wave [file join $folder $name.txt] [hold_columns $probes]
}

# Time the hold case at each of its corners: a run of the case as routed for each edge of the
# launching flop's output, then the capturing flop's clock replayed later or earlier by a bisection
# of fixed steps, to the largest delay at which it still takes the old data
set hold_rows {}
set margins {}
if {[llength $hold_corners]} {
    if {[catch { set description [char::read_description [file join $root cells $pathbench::flop_cell $pathbench::flop_cell.char]] } message]} { fail $message }
}
foreach corner_name $hold_corners {
    set corner [corner_of $corner_name $limits_file]
    set vdd [dict get $corner vdd]
    set folder [file join $out hold_$corner_name]
    file delete -force $folder
    set liberty [file join [dict get $options -libs] reed_slice__$corner_name.lib]
    set early [file join [dict get $options -early_libs] reed_slice__$corner_name.lib]
    foreach path [list $liberty $early] {
        if {![file readable $path]} { fail "cannot read the Liberty $path (run make char)" }
    }
    if {[catch { set views [pathbench::cell_views [liberty::read $liberty]] } message]} { fail $message }
    set header [list ".include \"[model_header $corner_name $limits_file $models]\"" ".temp [dict get $corner temp]" ".param supply=$vdd"]
    set measured {}
    foreach q_edge {rise fall} {
        set launch_stored [expr {$q_edge eq "rise" ? 0 : 1}]
        if {[catch {
            set paths [pathbench::case_paths $case $views $launch_stored]
            lassign [pathbench::case_circuit $case $ports $views 0] circuit nodes
            set probes [pathbench::hold_probes $case $nodes 0]
            set initial [pathbench::case_initial $case $nodes $description [dict get $paths levels] [expr {!$launch_stored}] $launch_stored [dict get $paths capture_stored] $vdd]
        } message]} { fail "$corner_name: $message" }
        set old_d [dict get $paths old_d]

        # Run the case as routed, widening the window until the capturing flop's D has changed
        set stop $pathbench::first_window
        for {set round 0} {1} {incr round} {
            set name routed_${q_edge}_$round
            puts "path_bench: $corner_name hold, launching Q $q_edge, ngspice window [format %.3g [expr {$stop * 1e6}]] us"
            if {[catch {
                set step [expr {$stop / $pathbench::samples}]
                set lines [pathbench::hold_deck "reed_slice hold case $corner_name" $header $netlists $circuit $initial $pathbench::ramp_start \
                    [expr {!$launch_stored}] {} $stop $step [hold_columns $probes] $name.txt]
                set wave [hold_run $folder $name $lines $probes]
                set figures [pathbench::hold_measure $wave $probes $vdd $q_edge]
            } message]} {
                if {$round + 1 >= $pathbench::rounds} { fail "$corner_name hold: $message" }
                set stop [expr {$stop * $pathbench::growth}]
                continue
            }
            break
        }
        set d_edge [dict get $figures d_edge]
        if {$d_edge ne [expr {$old_d ? "fall" : "rise"}]} { fail "$corner_name hold: the capturing flop's D ${d_edge}s, where the path's senses give the other edge" }

        # Bracket the capturing clock's delay around the data's arrival
        set launch_delay [expr {[dict get $figures launch_q] - [dict get $figures launch_clock]}]
        set span [expr {$pathbench::hold_reach * $launch_delay + 2.0 * ([dict get $figures d_slew] + [dict get $figures slew]) / ($pathbench::high_mark - $pathbench::low_mark)}]
        set base [expr {[dict get $figures capture_d] - [dict get $figures capture_clock]}]
        set search [bisect::start [expr {$base - $span}] [expr {$base + $span}]]
        set shift [expr {max(0.0, $span - $base)}]
        set times [dict get $wave time]
        set clock_values [dict get $wave v([dict get $probes capture_clock])]
        lassign [pathbench::case_circuit $case $ports $views 1] replay_circuit replay_nodes
        set replay_probes [pathbench::hold_probes $case $replay_nodes 1]
        set replay_initial [pathbench::case_initial $case $replay_nodes $description [dict get $paths levels] [expr {!$launch_stored}] $launch_stored [dict get $paths capture_stored] $vdd]
        set clock_at_zero [expr {[dict get $figures port] + [dict get $figures capture_clock] + $shift}]

        # End each replay a few clock-to-Q times after its latest capturing edge, in steps of the
        # routed run's or finer ones by the clock-to-Q
        set trial_stop [expr {$clock_at_zero + $base + $span + $pathbench::hold_settle * $launch_delay}]
        set trial_step [expr {max($step, $launch_delay / $pathbench::hold_steps)}]
        set reference ""
        set trial 0
        while {![bisect::done $search]} {
            set delay [bisect::next $search]
            set name replay_${q_edge}_$trial
            if {[catch {
                set points [pathbench::replay_points $times $clock_values [expr {$shift + $delay}] $vdd]
                set lines [pathbench::hold_deck "reed_slice hold case $corner_name, capturing clock [format %+.4g $delay] s" $header $netlists $replay_circuit $replay_initial \
                    [expr {$pathbench::ramp_start + $shift}] [expr {!$launch_stored}] $points $trial_stop $trial_step [hold_columns $replay_probes] $name.txt]
                set replay [hold_run $folder $name $lines $replay_probes]
                set q [dict create time [dict get $replay time] q [dict get $replay v([dict get $replay_probes capture_q])]]
                set clock_at [expr {$clock_at_zero + $delay}]
                # Take the reference clock-to-Q and output level from the trial that must pass
                if {$reference eq ""} {
                    set crossed [char::crossing [dict get $q time] [dict get $q q] [expr {$vdd / 2.0}] [expr {$old_d ? "rise" : "fall"}] $clock_at]
                    if {$crossed eq ""} { error "the capturing flop does not take the old D with its clock [format %.4g [expr {-$delay}]] s early" }
                    set reference [expr {$crossed - $clock_at}]
                    set level [lindex [dict get $q q] end]
                    if {abs($level - $old_d * $vdd) > $pathbench::hold_level * $vdd} {
                        error "the capturing flop's output ends at [format %.4g $level] V with its clock [format %.4g [expr {-$delay}]] s early, beyond [expr {100 * $pathbench::hold_level}] % of its rail"
                    }
                }
                set passed [pathbench::hold_passes $q $clock_at $reference $old_d $level $vdd $bisect::late_share]
                set search [bisect::record $search $passed]
            } message]} { fail "$corner_name hold, launching Q $q_edge: $message" }
            puts "path_bench: $corner_name hold, launching Q $q_edge, capturing clock [format %+.4f [expr {$delay * 1e9}]] ns later: [expr {$passed ? "holds" : "fails"}]"
            incr trial
        }
        set margin [bisect::result $search]
        puts "path_bench: $corner_name hold margin at a [expr {$d_edge eq "rise" ? "rising" : "falling"}] D: [format %.4f [expr {$margin * 1e9}]] ns after $trial runs"
        dict set measured $d_edge [dict merge $figures [dict create margin $margin q_edge $q_edge]]
    }

    # Time the same case in OpenSTA on the normal library and with the early one for min paths
    puts "path_bench: $corner_name hold sta"
    if {[catch {
        lassign [pathbench::case_verilog $case $views] text names identifiers
        set case_verilog [file join $folder hold_case.v]
        set handle [open $case_verilog w]
        puts $handle $text
        close $handle
        set slew [expr {[dict get $measured rise slew] * 1e9}]
        set reports {}
        foreach {label library} [list sta "" early $early] {
            set text [pathbench::run_sta [file join $folder $label] [pathbench::hold_sta_script $liberty $library $case_verilog $case $names $identifiers $slew]]
            dict set reports $label [pathbench::parse_hold $text]
        }
        foreach edge {rise fall} {
            set row [dict create corner $corner_name edge $edge margin [dict get $measured $edge margin]]
            foreach label {sta early} {
                set figures [pathbench::hold_figures [dict get $reports $label $edge] [dict get $names [dict get $case launch]] [dict get $names [dict get $case capture]]]
                if {[dict get $figures q_edge] ne [dict get $measured $edge q_edge]} {
                    error "OpenSTA launches a $edge D with a [dict get $figures q_edge] Q, ngspice with a [dict get $measured $edge q_edge] Q"
                }
                dict set figures skew [expr {[dict get $figures capture_clock] - [dict get $figures launch_clock]}]
                dict set row $label $figures
            }
            set spice [dict get $measured $edge]
            dict set spice skew [expr {[dict get $spice capture_clock] - [dict get $spice launch_clock]}]
            dict set row spice $spice
            lappend hold_rows $row
            dict set margins [list $corner_name $edge] [dict get $measured $edge margin]
        }
    } message]} { fail "$corner_name hold: $message" }
}

# Write the report and judge the whole paths and the hold margins
set text [pathbench::report $comparisons $limits]
if {[llength $hold_rows]} { append text "\n\n[pathbench::hold_report $case $hold_rows]" }
set handle [open $report_path w]
puts $handle "Path bench report, generated by scripts/path/path_bench.tcl\n"
puts $handle $text
close $handle
puts $text
set verdict [pathbench::verdict $comparisons $misses]
foreach key [dict get $verdict known] { puts "path_bench: known miss at $key: [dict get $misses $key]" }
if {[llength [dict get $verdict stale]]} { fail "whole path within [dict get $limits path] % at [join [dict get $verdict stale] ", "], which the known misses still list" }
if {[llength [dict get $verdict failed]]} { fail "whole path beyond [dict get $limits path] % at [join [dict get $verdict failed] ", "]" }
set verdict [pathbench::verdict [pathbench::hold_comparisons $margins] $misses]
foreach key [dict get $verdict known] { puts "path_bench: known miss at $key: [dict get $misses $key]" }
if {[llength [dict get $verdict stale]]} { fail "hold margin at or above zero in ngspice at [join [dict get $verdict stale] ", "], which the known misses still list" }
if {[llength [dict get $verdict failed]]} { fail "hold margin below zero in ngspice at [join [dict get $verdict failed] ", "]" }
puts "path_bench: every whole path within [dict get $limits path] % or a listed miss[expr {[llength $hold_rows] ? ", every hold margin at or above zero or a listed miss" : ""}], wrote $report_path"
