# Tests of the path bench

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root scripts path path.tcl]

set ::cases [file join $::root tests cases path]
set ::limits [dict create path 10 stage 10]

# Run the bench on stand-in cells, which need no device models
proc bench {name chain cells libs args} {
    set out [scratch $name]
    if {"-misses" ni $args} { lappend args -misses [file join $::cases no_misses.txt] }
    if {"-hold_corners" ni $args} { lappend args -hold_corners {} }
    set result [run tclsh [file join $::root scripts path path_bench.tcl] -chain $chain -cells $cells -libs $libs \
        -models [file join $::cases no_devices.lib] -out $out {*}$args tt_025C_0v50]
    return [list {*}$result $out]
}

# Figures of one launch from a bench report: {stage {sta spice error} ...} and the slew
proc report_rows {text launch} {
    set rows {}
    foreach line [split $text "\n"] {
        set fields [regexp -inline -all {\S+} $line]
        if {[lindex $fields 0] ne "tt_025C_0v50" || [lindex $fields 1] ne $launch} { continue }
        if {[lindex $fields 2] eq "slew"} {
            dict set rows slew [lindex $fields 6]
        } else {
            dict set rows [lindex $fields 2] [lrange $fields 5 7]
        }
    }
    return $rows
}

# Straight edges on n0, n1 and n2 that rise, fall and rise, 1 ns apart at their middles
proc ramps {path} {
    set lines [list "time v(n0) v(n1) v(n2)"]
    foreach t {0 1e-9 2e-9 3e-9 4e-9 5e-9} {
        set n0 [expr {min(0.5, max(0.0, 0.5 * ($t - 1e-9) / 1e-9))}]
        set n1 [expr {0.5 - min(0.5, max(0.0, 0.5 * ($t - 2e-9) / 1e-9))}]
        set n2 [expr {min(0.5, max(0.0, 0.5 * ($t - 3e-9) / 1e-9))}]
        lappend lines "$t $n0 $n1 $n2"
    }
    spill $path [join $lines "\n"]\n
}

# One STA report of the stand-in chain, from the bench's own procedures
proc stand_in_report {name chain_file} {
    set folder [scratch $name]
    set chain [pathbench::read_chain $chain_file]
    set verilog [file join $folder chain.v]
    spill $verilog [pathbench::verilog $chain test]\n
    set liberty [file join $::cases exact reed_slice__tt_025C_0v50.lib]
    return [list $chain [pathbench::run_sta $folder [pathbench::sta_script $liberty $verilog 20 30]]]
}

# A comparison of a two-stage path whose STA figures are given and whose ngspice figures are 100 ns each way
proc compared {sta_delays} {
    set chain [list [dict create cell dt_inv_1 input A output Y fanout 0 ties {}] [dict create cell dt_buf_1 input A output X fanout 0 ties {}]]
    set sta [dict create delays $sta_delays edges {fall fall} path [expr [join $sta_delays +]]]
    set spice [dict create edges {rise fall fall} delays {50e-9 50e-9} path 100e-9 slew 1e-9]
    return [pathbench::compare tt_025C_0v50 rise $chain $sta $spice $::limits]
}

test path-chain-1 {the committed chain has at least six stages, runs through both TG cells and fa_1 with side pins tied, and has extra fan-out} -body {
    set chain [pathbench::read_chain [file join $::root benches path chain.txt]]
    set cells [lsort -unique [lmap stage $chain { dict get $stage cell }]]
    set fanouts [lsort -unique [lmap stage $chain { dict get $stage fanout }]]
    set tied [lmap stage $chain { expr {[dict size [dict get $stage ties]] ? [dict get $stage cell] : [continue]} }]
    list [expr {[llength $chain] >= 6}] $cells [expr {[llength $fanouts] > 1}] $tied
} -result {1 {dt_buf_1 dt_inv_1 fa_1 tg_mux2_1 tg_xor2_1} 1 {tg_mux2_1 tg_xor2_1 fa_1 fa_1}}

test path-chain-2 {a missing chain file fails} -body {
    list [catch { pathbench::read_chain [file join [scratch path-chain-missing] none.txt] } message] [string match "cannot read the chain*" $message]
} -result {1 1}

test path-chain-3 {a fan-out that is no count fails and its line is named} -body {
    set path [file join [scratch path-chain-garbled] chain.txt]
    spill $path "# cell input output fan-out\ndt_inv_1 A Y 0\ndt_buf_1 A X two\n"
    list [catch { pathbench::read_chain $path } message] [string match "*line 3 has the fan-out two, which is no count" $message]
} -result {1 1}

test path-chain-4 {a side pin that the chain does not tie fails, and ties reach both netlists} -body {
    set chain [list [dict create cell nokit_nor2 input A output Y fanout 0 ties {B 0}]]
    set ports [dict create nokit_nor2 {A B Y VPWR VGND} dt_inv_1 {A Y VPWR VGND}]
    set lines [pathbench::circuit $chain $ports]
    set verilog [pathbench::verilog $chain test]
    set untied [catch { pathbench::circuit [list [dict create cell nokit_nor2 input A output Y fanout 0 ties {}]] $ports } message]
    list [lindex $lines 1] [string match "*nokit_nor2 stage1 (.A(n0), .Y(n1), .B(1'b0));*" $verilog] $untied \
        [string match "port B of nokit_nor2 is not named*" $message]
} -result {{xstage1 n0 0 n1 vpwr 0 nokit_nor2} 1 1 1}

test path-verdict-1 {a whole path 10.01 % slow in STA is beyond the limit} -body {
    set comparison [compared {55.005 55.005}]
    list [format %.2f [dict get $comparison path_error]] [dict get $comparison within]
} -result {10.01 0}

test path-verdict-2 {a whole path 9.99 % slow in STA is within the limit} -body {
    set comparison [compared {54.995 54.995}]
    list [format %.2f [dict get $comparison path_error]] [dict get $comparison within]
} -result {9.99 1}

test path-verdict-3 {a whole path 10.01 % fast in STA is beyond the limit} -body {
    set comparison [compared {44.995 44.995}]
    list [format %.2f [dict get $comparison path_error]] [dict get $comparison within]
} -result {-10.01 0}

test path-miss-1 {a stage just past its limit is a miss while the whole path stays within} -body {
    set comparison [compared {55.005 46.0}]
    list [dict get $comparison within] [lmap row [dict get $comparison misses] { dict get $row stage }] \
        [string match "*miss tt_025C_0v50 rise: stage 1 (dt_inv_1) at +10.01 %*" [pathbench::report [list $comparison] $::limits]]
} -result {1 1 1}

test path-miss-2 {a stage just inside its limit is no miss} -body {
    llength [dict get [compared {54.995 45.005}] misses]
} -result 0

test path-worst-1 {the worst stage is the largest error by size, in either order} -body {
    list [pathbench::worst {5.0 -12.0}] [pathbench::worst {-12.0 5.0}] [pathbench::worst {11.0 -12.0 3.0}] [pathbench::worst {3.0 -12.0 11.0}]
} -result {1 0 1 1}

test path-worst-2 {the comparison names the worst stage in either order} -body {
    list [dict get [compared {60.0 47.0}] worst stage] [dict get [compared {53.0 40.0}] worst stage]
} -result {1 2}

test path-edge-1 {an STA edge that ngspice does not see fails} -body {
    set chain [list [dict create cell dt_inv_1 input A output Y fanout 0 ties {}]]
    set sta [dict create delays {50.0} edges {rise} path 50.0]
    set spice [dict create edges {rise fall} delays {50e-9} path 50e-9 slew 1e-9]
    list [catch { pathbench::compare tt_025C_0v50 rise $chain $sta $spice $::limits } message] [string match "*STA has a rise edge at stage 1 output, ngspice a fall edge" $message]
} -result {1 1}

test path-measure-1 {delays, edges and slew of straight edges} -body {
    set path [file join [scratch path-measure] wave.txt]
    ramps $path
    set measured [pathbench::measure [pathbench::read_wave $path {v(n0) v(n1) v(n2)}] 2 0.5]
    list [dict get $measured edges] [lmap d [dict get $measured delays] { format %.4g $d }] [format %.4g [dict get $measured path]] [format %.4g [dict get $measured slew]]
} -result {{rise fall rise} {1e-09 1e-09} 2e-09 6e-10}

test path-measure-2 {a node that never crosses half the supply fails} -body {
    set path [file join [scratch path-crossing] wave.txt]
    spill $path "time v(n0) v(n1)\n0 0 0.5\n1e-9 0.5 0.5\n2e-9 0.5 0.3\n"
    list [catch { pathbench::measure [pathbench::read_wave $path {v(n0) v(n1)}] 1 0.5 } message] $message
} -result {1 {v(n1) has no falling crossing of half the supply}}

test path-measure-3 {a node that starts near neither rail fails} -body {
    set path [file join [scratch path-rail] wave.txt]
    spill $path "time v(n0) v(n1)\n0 0 0.25\n1e-9 0.5 0.0\n2e-9 0.5 0.0\n"
    list [catch { pathbench::measure [pathbench::read_wave $path {v(n0) v(n1)}] 1 0.5 } message] $message
} -result {1 {v(n1) starts at 0.25 V, which is near neither rail}}

test path-wave-1 {a missing ngspice waveform fails} -body {
    list [catch { pathbench::read_wave [file join [scratch path-wave-missing] none.txt] {v(n0)} } message] [string match "cannot read the ngspice waveform*" $message]
} -result {1 1}

test path-wave-2 {a garbled figure in the ngspice waveform fails and its line is named} -body {
    set path [file join [scratch path-wave-garbled] wave.txt]
    ramps $path
    spill $path [regsub {\n(3e-9 \S+) \S+} [slurp $path] "\n\\1 nan"]
    list [catch { pathbench::read_wave $path {v(n0) v(n1) v(n2)} } message] $message
} -result {1 {the waveform */wave.txt line 5 holds nan, which is no number}} -match glob

test path-wave-3 {a waveform without the probed node fails} -body {
    set path [file join [scratch path-wave-column] wave.txt]
    ramps $path
    list [catch { pathbench::read_wave $path {v(n0) v(n1) v(n3)} } message] [string match "*has columns time v(n0) v(n1) v(n2), not time v(n0) v(n1) v(n3)" $message]
} -result {1 1}

test path-sta-1 {each STA stage delay equals the stand-in Liberty table read at its load} -body {
    # The stand-in tables run from 6.93147 ns at no load to 76.2462 ns at 0.1 pF at every slew. Stage 1
    # drives its next input and two extra fan-outs (0.015 pF), and stage 2 drives one input (0.005 pF).
    lassign [stand_in_report path-sta-table [file join $::cases chain.txt]] chain text
    set sta [pathbench::sta_stages [dict get [pathbench::parse_sta $text] rise] $chain]
    set hand [list [expr {6.93147 + (76.2462 - 6.93147) * 0.015 / 0.1}] [expr {6.93147 + (76.2462 - 6.93147) * 0.005 / 0.1}]]
    set delays [dict get $sta delays]
    list [expr {abs([lindex $delays 0] / [lindex $hand 0] - 1) < 1e-4}] [expr {abs([lindex $delays 1] / [lindex $hand 1] - 1) < 1e-4}] \
        [dict get $sta edges]
} -result {1 1 {fall fall rise}}

test path-sta-2 {a garbled STA report line fails and is named} -body {
    lassign [stand_in_report path-sta-garbled [file join $::cases chain.txt]] chain text
    set garbled [regsub {\n\s+\S+\s+(\S+\s+\S+\s+\S+ v stage1/Y)} $text "\n   0.0x25 \\1"]
    list [expr {$garbled ne $text}] [catch { pathbench::parse_sta $garbled } message] [string match "unparsed STA line *stage1/Y*" $message]
} -result {1 1 1}

test path-sta-3 {a warning among the STA report lines fails} -body {
    lassign [stand_in_report path-sta-warning [file join $::cases chain.txt]] chain text
    list [catch { pathbench::parse_sta "Warning: nokit.lib line 1, library not found.\n$text" } message] [string match "unparsed STA line 1: Warning*" $message]
} -result {1 1}

test path-sta-4 {an STA report without the falling launch fails} -body {
    lassign [stand_in_report path-sta-half [file join $::cases chain.txt]] chain text
    set half [string range $text 0 [string first "Startpoint" $text 10]-1]
    list [catch { pathbench::parse_sta $half } message] $message
} -result {1 {STA reports no path launched by a fall edge}}

test path-sta-5 {an STA path without a stage's pin fails} -body {
    lassign [stand_in_report path-sta-pin [file join $::cases one_stage.txt]] chain text
    set chain [pathbench::read_chain [file join $::cases chain.txt]]
    list [catch { pathbench::sta_stages [dict get [pathbench::parse_sta $text] rise] $chain } message] $message
} -result {1 {the STA path has no pin stage2/A}}

test path-sta-6 {a missing Liberty fails in sta} -body {
    set folder [scratch path-sta-liberty]
    spill [file join $folder chain.v] [pathbench::verilog [pathbench::read_chain [file join $::cases one_stage.txt]] test]\n
    list [catch { pathbench::run_sta $folder [pathbench::sta_script [file join $folder none.lib] [file join $folder chain.v] 20 30] } message] \
        [string match "sta failed*" $message]
} -result {1 1}

test path-spec-1 {the specification gives both limits and the corners} -body {
    set limits [pathbench::spec_limits [file join $::root doc spec.rst]]
    list [dict get $limits path] [dict get $limits stage] [dict get $limits path_corners]
} -result {10 10 {tt_025C_0v50 ss_000C_0v45}}

test path-spec-2 {a specification without the Path bench section fails} -body {
    set path [file join [scratch path-spec-section] spec.rst]
    spill $path "Corners\n=======\n\nNone.\n"
    list [catch { pathbench::spec_limits $path } message] [string match "*has no Path bench section" $message]
} -result {1 1}

test path-spec-3 {a whole-path limit that is not at most N % fails} -body {
    set path [file join [scratch path-spec-row] spec.rst]
    spill $path "Path bench\n==========\n\n   * - Whole path\n     - ten percent\n     - tt_025C_0v50\n   * - Each stage\n     - at most 10 %\n     - tt_025C_0v50\n"
    list [catch { pathbench::spec_limits $path } message] [string match "the Whole path row * gives ten percent, not at most N %" $message]
} -result {1 1}

test path-bench-1 {stand-in stages agree with R C ln 2 in ngspice and with their Liberty in STA} -body {
    # Each stand-in stage is 1 Mohm into its own 10 fF and 5 fF for each input it drives, and the
    # edge into stage 1 comes from the driver into stage 1's input alone.
    lassign [bench path-bench-exact [file join $::cases chain.txt] $::cases [file join $::cases exact]] status output out
    set rows [report_rows [slurp [file join $out report.txt]] rise]
    set worst 0.0
    foreach stage {1 2 3} femtofarads {25 15 20} {
        set hand [expr {$femtofarads * log(2)}]
        set worst [expr {max($worst, abs([lindex [dict get $rows $stage] 1] / $hand - 1))}]
    }
    set slew [expr {[dict get $rows slew] / (15 * log(4)) - 1}]
    puts "largest ngspice stage error against R C ln 2: [format %.3g [expr {100 * $worst}]] %, slew against R C ln 4: [format %.3g [expr {100 * $slew}]] %"
    list $status [expr {$worst < 0.005}] [expr {abs($slew) < 0.005}] [expr {abs([lindex [dict get $rows path] 2]) < 0.5}] \
        [string match "*every whole path within 10 %*" $output]
} -result {0 1 1 1 1}

test path-bench-2 {a Liberty 25 % slow fails the whole path and lists every stage as a miss} -body {
    lassign [bench path-bench-slow [file join $::cases chain.txt] $::cases [file join $::cases slow]] status output out
    list $status [regexp -all {miss tt_025C_0v50 (rise|fall): stage \d \(\S+\) at \+24\.9\d %} $output] \
        [string match "*whole path beyond 10 % at tt_025C_0v50 rise, tt_025C_0v50 fall*" $output] [file exists [file join $out report.txt]]
} -result {1 6 1 1}

test path-bench-3 {a missing Liberty fails the bench} -body {
    lassign [bench path-bench-liberty [file join $::cases chain.txt] $::cases [file join $::cases nokit]] status output out
    list $status [string match "*cannot read the Liberty*reed_slice__tt_025C_0v50.lib (run make char)*" $output] [file exists [file join $out report.txt]]
} -result {1 1 0}

test path-bench-4 {a missing extracted netlist fails the bench} -body {
    lassign [bench path-bench-netlist [file join $::cases chain.txt] [file join $::cases stuck] [file join $::cases exact]] status output out
    list $status [string match "*cannot read the extracted netlist*dt_buf_1.spice (run make extract)*" $output]
} -result {1 1}

test path-bench-5 {a stage that never switches fails after the bounded windows} -body {
    lassign [bench path-bench-stuck [file join $::cases one_stage.txt] [file join $::cases stuck] [file join $::cases exact]] status output out
    list $status [regexp -all {ngspice window} $output] [string match "*rise launch: v(n0) has no rising crossing of half the supply*" $output]
} -result {1 4 1}

test path-bench-6 {an ngspice error fails the bench with ngspice's own message} -body {
    lassign [bench path-bench-model [file join $::cases one_stage.txt] [file join $::cases unknown_model] [file join $::cases exact]] status output out
    list $status [string match "*ngspice failed in rise_0: Error: unknown subckt*" $output]
} -result {1 1}

test path-misses-1 {a whole path beyond the limit that the known misses list passes and is printed} -body {
    lassign [bench path-misses-listed [file join $::cases chain.txt] $::cases [file join $::cases slow] -misses [file join $::cases slow_misses.txt]] status output
    list $status [regexp -all {known miss at tt_025C_0v50 (rise|fall): the stand-in Liberty is 25 % slow} $output]
} -result {0 2}

test path-misses-2 {a listed miss whose whole path is now within the limit fails, so the list cannot go stale} -body {
    lassign [bench path-misses-stale [file join $::cases chain.txt] $::cases [file join $::cases exact] -misses [file join $::cases slow_misses.txt]] status output
    list $status [string match "*whole path within 10 % at tt_025C_0v50 rise, tt_025C_0v50 fall, which the known misses still list*" $output]
} -result {1 1}

test path-misses-3 {a garbled or missing list of known misses fails} -body {
    lassign [bench path-misses-garbled [file join $::cases chain.txt] $::cases [file join $::cases exact] -misses [file join $::cases garbled_misses.txt]] garbled_status garbled
    lassign [bench path-misses-missing [file join $::cases chain.txt] $::cases [file join $::cases exact] -misses [file join $::cases nokit.txt]] missing_status missing
    list $garbled_status [string match "*which is not: CORNER rise|fall|hold_rise|hold_fall REASON*" $garbled] $missing_status
} -result {1 1 1}

test path-misses-4 {one path listed and one not: the unlisted one fails the bench} -body {
    set comparisons [list {corner tt launch rise within 0} {corner tt launch fall within 0}]
    pathbench::verdict $comparisons [dict create "tt rise" reason]
} -result {failed {{tt fall}} known {{tt rise}} stale {}}


# Pin directions and senses of the hold case's cells, as pathbench::cell_views gives them
set ::views {
    dt_buf_1 {pins {A input X output} senses {{A X} positive_unate}}
    dt_inv_1 {pins {A input Y output} senses {{A Y} negative_unate}}
    dt_dff_1 {pins {CLK input D input Q output} senses {{CLK Q} non_unate}}
}

# A Liberty of the test inverter, a buffer made from it and the test flop, at tt_025C_0v50
proc hold_library {folder} {
    set inverter [liberty::read_result [file join $::root tests cases liberty dt_inv_1.tcl]]
    set buffer [dict replace $inverter cell dt_buf_1]
    dict set buffer pins [dict create A [dict get $inverter pins A] X [dict replace [dict get $inverter pins Y] function A]]
    dict set buffer arcs [lmap arc [dict get $inverter arcs] { dict replace $arc pin X sense positive_unate }]
    set flop [liberty::read_result [file join $::root tests cases liberty dt_dff_1.tcl]]
    set path [file join $folder hold.lib]
    spill $path [liberty::write reed_slice__tt_025C_0v50 [list $inverter $buffer $flop]]
    return $path
}

# OpenSTA's hold report of the stand-in case on the stand-in Liberty
proc hold_report_text {name} {
    set folder [scratch $name]
    set case [pathbench::read_case [file join $::cases hold_case.txt]]
    set liberty [hold_library $folder]
    lassign [pathbench::case_verilog $case [pathbench::cell_views [liberty::read $liberty]]] text names identifiers
    spill [file join $folder hold_case.v] $text\n
    set script [pathbench::hold_sta_script $liberty "" [file join $folder hold_case.v] $case $names $identifiers 2.0]
    return [list [pathbench::run_sta $folder $script] $names]
}

# A hold case file of the stand-in case with one line replaced, or removed when the text is empty
proc edited_case {name pattern text} {
    set lines [split [slurp [file join $::cases hold_case.txt]] "\n"]
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} { error "no line matches $pattern" }
    set lines [expr {$text eq "" ? [lreplace $lines $index $index] : [lreplace $lines $index $index $text]}]
    set path [file join [scratch $name] hold_case.txt]
    spill $path [join $lines "\n"]
    return $path
}

# Cells of each path of a case
proc path_cells {paths} {
    lmap role {launch capture data} { lmap stage [dict get $paths $role] { dict get $stage cell } }
}

test path-hold-read-1 {the committed hold case runs between two dt_dff_1, each clocked through dt_buf_1 alone, at the three hold corners} -body {
    set case [pathbench::read_case [file join $::root benches path hold.txt]]
    set paths [pathbench::case_paths $case $::views 0]
    set buffers [lsort -unique [concat {*}[lrange [path_cells $paths] 0 1]]]
    list [dict get $case instances [dict get $case launch] cell] [dict get $case instances [dict get $case capture] cell] $buffers \
        [expr {[llength [lindex [path_cells $paths] 0]] > 0}] [dict keys [dict get $case routed]]
} -result {dt_dff_1 dt_dff_1 dt_buf_1 1 {ff_070C_0v55 sf_070C_0v45 fs_070C_0v45}}

test path-hold-read-2 {a missing hold case fails} -body {
    list [catch { pathbench::read_case [file join [scratch path-hold-missing] none.txt] } message] [string match "cannot read the hold case*" $message]
} -result {1 1}

test path-hold-read-3 {a garbled line fails and is named} -body {
    set found {}
    foreach {pattern text} {
        {^net clock_root} {net clock_root two}
        {^net clock_leaf} {net clock_leaf -3.0}
        {^instance between} {instance between dt_inv_1 A:q_first Y=d_second}
        {^port out} {port out q_second}
        {^routed} {routed ff_070C_0v55 7.5}
        {^launch} {launch first second}
        {^clock} {clocks clk}
    } {
        catch { pathbench::read_case [edited_case path-hold-garbled $pattern $text] } message
        lappend found [regexp {line \d+ is not|line \d+ has A:q_first, which is not PIN=NET} $message]
    }
    set found
} -result {1 1 1 1 1 1 1}

test path-hold-read-4 {a case whose lines do not join up fails} -body {
    set found {}
    foreach {pattern text expected} {
        {^instance between} {instance between dt_inv_1 A=q_first Y=d_elsewhere} {*connects between/Y to d_elsewhere, which has no net line}
        {^port out} {port out q_nowhere 10} {*puts the port out on q_nowhere, which has no net line}
        {^net q_second} "net q_second 0\nnet spare 1.0" {*lists the net spare, which nothing connects}
        {^capture} {capture first} {*launches and captures at the same flop}
        {^launch} {} {*names no launch}
        {^instance second} {instance second dt_dff_1 CLK=clock_leaf Q=q_second} {*leaves D of the capture flop second unconnected}
        {^launch} {launch elsewhere} {*has no instance line for the launch flop elsewhere}
    } {
        lappend found [catch { pathbench::read_case [edited_case path-hold-joined $pattern $text] } message] [string match $expected $message]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test path-hold-paths-1 {the paths of the stand-in case, and the levels that an inverter between the flops gives, from either stored value} -body {
    set case [pathbench::read_case [file join $::cases hold_case.txt]]
    set found {}
    foreach stored {0 1} {
        set paths [pathbench::case_paths $case $::views $stored]
        lappend found [path_cells $paths] [dict get $paths old_d] [dict get $paths capture_stored] \
            [lmap net {clk clock_root clock_leaf q_first d_second q_second} { dict get $paths levels $net }]
    }
    set found
} -result {{{dt_buf_1 dt_buf_1} {dt_buf_1 dt_buf_1} dt_inv_1} 1 0 {0 0 0 0 1 0} {{dt_buf_1 dt_buf_1} {dt_buf_1 dt_buf_1} dt_inv_1} 0 1 {0 0 0 1 0 1}}

test path-hold-paths-2 {two drivers on a net, an inverting clock path or a cell of two inputs on a path fails} -body {
    set found {}
    set case [pathbench::read_case [edited_case path-hold-drivers {^instance load} "instance load dt_dff_1 CLK=clock_root Q=q_first"]]
    lappend found [catch { pathbench::case_paths $case $::views 0 } message] [string match "the net q_first has two drivers*" $message]
    set case [pathbench::read_case [edited_case path-hold-inverting {^instance tree_leaf} "instance tree_leaf dt_inv_1 A=clock_root Y=clock_leaf"]]
    lappend found [catch { pathbench::case_paths $case $::views 0 } message] [string match "the clock path to the launch flop inverts at tree_leaf" $message]
    set views [dict replace $::views dt_inv_1 {pins {A input B input Y output} senses {{A Y} negative_unate {B Y} negative_unate}}]
    set case [pathbench::read_case [edited_case path-hold-inputs {^instance between} "instance between dt_inv_1 A=q_first B=clock_root Y=d_second"]]
    lappend found [catch { pathbench::case_paths $case $views 0 } message] [string match "between (dt_inv_1) on the path to d_second has 2 inputs*" $message]
} -result {1 1 1 1 1 1}

test path-hold-sta-1 {the stand-in case's hold paths in OpenSTA give both D edges, their clocks and slack} -body {
    lassign [hold_report_text path-hold-sta] text names
    set paths [pathbench::parse_hold $text]
    set found {}
    foreach edge {rise fall} {
        set figures [pathbench::hold_figures [dict get $paths $edge] [dict get $names first] [dict get $names second]]
        set path [dict get $paths $edge]
        lappend found [dict get $figures q_edge] [expr {abs([dict get $path arrival] - [dict get $path required] - [dict get $figures slack]) < 2e-4}] \
            [expr {[dict get $figures capture_clock] == [dict get $figures launch_clock]}] [expr {[dict get $figures capture_d] > [dict get $figures launch_q]}]
    }
    set found
} -result {fall 1 1 1 rise 1 1 1}

test path-hold-sta-2 {a garbled line, a warning, a missing edge or a missing hold time fails} -body {
    lassign [hold_report_text path-hold-sta-garbled] text names
    set found {}
    set garbled [regsub {\n(\s+\S+\s+\S+\s+)v (\S+/Q)} $text "\n\\1x \\2"]
    lappend found [expr {$garbled ne $text}] [catch { pathbench::parse_hold $garbled } message] [string match "unparsed STA line *" $message]
    lappend found [catch { pathbench::parse_hold "Warning: nokit.lib line 1, library not found.\n$text" } message] [string match "unparsed STA line 1: Warning*" $message]
    set half [string range $text 0 [string first "Startpoint" $text 10]-1]
    lappend found [catch { pathbench::parse_hold $half } message] [expr {[string match "STA reports no hold path to a rising D" $message] || [string match "STA reports no hold path to a falling D" $message]}]
    set holdless [regsub -all {\n[^\n]*library hold time} $text ""]
    lappend found [catch { pathbench::parse_hold $holdless } message] [string match "*has no library hold time" $message]
    lappend found [catch { pathbench::hold_figures [dict get [pathbench::parse_hold $text] rise] [dict get $names first] nowhere } message] $message
} -result {1 1 1 1 1 1 1 1 1 1 {the STA hold path has no pin nowhere/D}}

test path-hold-replay-1 {a replayed waveform moves later, holds its first value from zero, keeps every step of its edge and drops its flat tail} -body {
    set points [pathbench::replay_points {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9} {0 0 0 0.25 0.5 0.5 0.5} 1e-9 0.5]
    lmap value $points { format %.3g $value }
} -result {0 0 3e-09 0 4e-09 0.25 5e-09 0.5}

test path-hold-measure-1 {clock arrivals, the launching output and D after the port's edge, and a flat D fails} -body {
    set path [file join [scratch path-hold-measure] wave.txt]
    set lines [list "time v(n1) v(n2) v(n3) v(n4)"]
    foreach t {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9} {
        set port [expr {min(0.5, max(0.0, 0.5 * ($t - 1e-9) / 1e-9))}]
        set clock [expr {min(0.5, max(0.0, 0.5 * ($t - 2e-9) / 1e-9))}]
        set q [expr {min(0.5, max(0.0, 0.5 * ($t - 4e-9) / 1e-9))}]
        lappend lines "$t $port $clock $q 0.5"
    }
    spill $path [join $lines "\n"]\n
    set wave [pathbench::read_wave $path {v(n1) v(n2) v(n3) v(n4)}]
    set probes [dict create clock n1 launch_clock n2 capture_clock n2 launch_q n3 capture_d n3 capture_q n4]
    set figures [pathbench::hold_measure $wave $probes 0.5 rise]
    set flat [dict replace $probes capture_d n4]
    list [lmap key {port slew launch_clock capture_clock launch_q capture_d d_slew} { format %.3g [dict get $figures $key] }] [dict get $figures d_edge] \
        [catch { pathbench::hold_measure $wave $flat 0.5 rise } message] $message
} -result {{1.5e-09 6e-10 1e-09 1e-09 3e-09 3e-09 6e-10} rise 1 {the capturing flop's D does not change after the clock}}

test path-hold-passes-1 {a hold trial passes when the output reaches the reference trial's level in time, and fails late, short, crossing back or never crossing} -body {
    # The output falls from 0.5 V through 0.25 V at 2 ns and settles at 0.02 V; the clock is at 1 ns
    set q [dict create time {0 1e-9 2e-9 3e-9 4e-9} q {0.5 0.5 0.25 0.02 0.02}]
    set back [dict create time {0 1e-9 2e-9 3e-9 4e-9} q {0.5 0.5 0.25 0.02 0.3}]
    set never [dict create time {0 1e-9 2e-9 3e-9 4e-9} q {0.5 0.5 0.4 0.3 0.3}]
    set found [list [pathbench::hold_passes $q 1e-9 1e-9 0 0.02 0.5 0.1] [pathbench::hold_passes $q 1e-9 0.9e-9 0 0.02 0.5 0.1]]
    foreach level {0.011 0.029 0.0085 0.0315} { lappend found [pathbench::hold_passes $q 1e-9 1e-9 0 $level 0.5 0.1] }
    lappend found [pathbench::hold_passes $back 1e-9 1e-9 0 0.3 0.5 0.1] [pathbench::hold_passes $never 1e-9 1e-9 0 0.3 0.5 0.1]
} -result {1 0 1 1 0 0 0 0}

test path-hold-verdict-1 {a hold margin below zero fails unless listed, a listed one at or above zero is stale, and zero passes} -body {
    set margins [dict create {ff rise} -1e-12 {ff fall} 0.0 {sf rise} 2e-9 {sf fall} -3e-9]
    pathbench::verdict [pathbench::hold_comparisons $margins] [dict create "sf hold_fall" reason "sf hold_rise" reason]
} -result {failed {{ff hold_rise}} known {{sf hold_fall}} stale {{sf hold_rise}}}

test path-misses-5 {the known misses take hold_rise and hold_fall, and no other case} -body {
    set folder [scratch path-misses-hold]
    spill [file join $folder good.txt] "# known misses\nff_070C_0v55 hold_rise D races the pass gate\nff_070C_0v55 hold_fall the same\n"
    spill [file join $folder bad.txt] "ff_070C_0v55 hold_up no such case\n"
    list [pathbench::read_misses [file join $folder good.txt]] [catch { pathbench::read_misses [file join $folder bad.txt] } message] \
        [string match "*which is not: CORNER rise|fall|hold_rise|hold_fall REASON" $message]
} -result {{{ff_070C_0v55 hold_rise} {D races the pass gate} {ff_070C_0v55 hold_fall} {the same}} 1 1}

cleanupTests
