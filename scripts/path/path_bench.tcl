# Path bench
# Without corners it takes those of the specification's Path bench section.

set here [file dirname [file normalize [info script]]]
source [file join $here .. common.tcl]
source [file join $here path.tcl]
set root [file dirname [file dirname $here]]

# Options
set options [dict create -chain [file join $root benches path chain.txt] -misses [file join $root benches path misses.txt] -cells [file join $root build extracted] \
    -libs [file join $root build lib] -models "" -spec [file join $root doc spec.rst] -out [file join $root build path]]
while {[string match -* [lindex $argv 0]]} {
    set option [lindex $argv 0]
    if {![dict exists $options $option] || [llength $argv] < 2} {
        fail "unknown option or missing value: $option; usage: tclsh scripts/path/path_bench.tcl ?-chain FILE? ?-misses FILE? ?-cells FOLDER? ?-libs FOLDER? ?-models LIBRARY? ?-spec FILE? ?-out FOLDER? ?CORNER...?"
    }
    dict set options $option [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
set out [dict get $options -out]
set report_path [file join $out report.txt]
file delete $report_path

if {[catch {
    set limits [pathbench::spec_limits [dict get $options -spec]]
    set chain [pathbench::read_chain [dict get $options -chain]]
    set misses [pathbench::read_misses [dict get $options -misses]]
} message]} { fail $message }
set corners $argv
if {[llength $corners] == 0} { set corners [dict get $limits path_corners] }
set models [dict get $options -models]
if {$models ne "" && ![file readable $models]} { fail "cannot read the model library $models" }
set limits_file [file join $root signoff reed_slice.limits.toml]
set count [llength $chain]
puts "path_bench: [expr {$count == 1 ? "1 stage" : "$count stages"}], corners $corners, whole-path limit [dict get $limits path] %"

# Ports of every cell in the chain
set cells [lsort -unique [concat $pathbench::load_cell [lmap stage $chain { dict get $stage cell }]]]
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

# Write the report and judge the whole paths
set text [pathbench::report $comparisons $limits]
set handle [open $report_path w]
puts $handle "Path bench report, generated by scripts/path/path_bench.tcl\n"
puts $handle $text
close $handle
puts $text
set verdict [pathbench::verdict $comparisons $misses]
foreach key [dict get $verdict known] { puts "path_bench: known miss at $key: [dict get $misses $key]" }
if {[llength [dict get $verdict stale]]} { fail "whole path within [dict get $limits path] % at [join [dict get $verdict stale] ", "], which the known misses still list" }
if {[llength [dict get $verdict failed]]} { fail "whole path beyond [dict get $limits path] % at [join [dict get $verdict failed] ", "]" }
puts "path_bench: every whole path within [dict get $limits path] % or a listed miss, wrote $report_path"
