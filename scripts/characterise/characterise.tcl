# Characterisation of the library at one corner
# A -models library replaces the kit's combined models and must have a section for each process.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] common.tcl]
source [file join $here engine.tcl]
set root [file dirname [file dirname $here]]

set models ""
if {[lindex $argv 0] eq "-models"} {
    set models [file normalize [lindex $argv 1]]
    if {![file readable $models]} { fail "cannot read the model library $models" }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 2} { fail "usage: tclsh scripts/characterise/characterise.tcl ?-models LIBRARY? CORNER -waveform|CELL..." }
set corner_name [lindex $argv 0]
set cells [lrange $argv 1 end]
set shaping [expr {$cells eq "-waveform"}]
if {$shaping} { set cells {} }
set corner [corner_of $corner_name]
set vdd [dict get $corner vdd]
set models [model_header $corner_name "" $models]

# Each job works in a folder of its own, so that jobs of one corner run side by side
set results [file join $root build char $corner_name]
set folder [file join $results [expr {$shaping ? "waveform" : [join $cells _]}]]
file mkdir $folder
set slews $char::slews
set loads [char::loads]

# Node of a cell's pin in the shared fixture
proc node {cell pin} {
    if {$pin eq "VGND"} { return 0 }
    return [string tolower "${cell}_$pin"]
}

# Read every cell and lay out its fixture
set fixture {}
set described {}
foreach cell $cells {
    set netlist [file join $root build extracted $cell.spice]
    if {[catch {
        set description [char::read_description [file join $root cells $cell $cell.char]]
        set ports [char::ports $netlist $cell]
    } message]} { fail $message }
    set known [concat [dict get $description inputs] [dict get $description outputs] VPWR VGND]
    foreach port $ports {
        if {$port ni $known} { fail "$cell has the port $port, which its description does not name" }
    }
    foreach pin $known {
        if {$pin ni $ports} { fail "$cell has no port $pin in $netlist" }
    }
    dict set described $cell [dict create description $description arcs [char::arcs $description] netlist $netlist ports $ports]
    lappend fixture "* $cell" ".include \"$netlist\""
    lappend fixture "v[node $cell VPWR] [node $cell VPWR] 0 $vdd"
    foreach pin [dict get $description inputs] {
        lappend fixture "v[node $cell $pin] [node $cell $pin] 0 pwl(0 0 1 0)"
    }
    lappend fixture "x$cell [join [lmap port $ports { node $cell $port }] " "] $cell"
    foreach pin [dict get $description outputs] {
        lappend fixture "c[node $cell $pin] [node $cell $pin] 0 [lindex $loads 0]"
    }
}

# Header of every session's deck, with the edge fixture unless another is given
proc deck_header {title {lines ""}} {
    global models corner fixture
    if {$lines eq ""} { set lines $fixture }
    return [list "* $title" \
        ".include \"$models\"" \
        ".temp [dict get $corner temp]" \
        ".option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15 vntol=1e-7" \
        {*}$lines]
}

# Points of an input edge at one slew of the grid, and the time it starts before its middle and goes on after
proc edge_points {level_from level_to slew_index middle} {
    global waveform slews
    set edge [expr {$level_to > $level_from ? "rise" : "fall"}]
    char::shaped $level_from $level_to [lindex $slews $slew_index] $middle [dict get $waveform shares] [lindex [dict get $waveform $edge] $slew_index]
}

# PWL of each input of a cell, for a start vector and one moving pin
proc sources {cell description start moving slew_index middle} {
    global vdd
    set lines {}
    foreach {pin level} [concat {*}$start] {
        set volts [expr {$level * $vdd}]
        if {$pin eq $moving} {
            set points [lindex [edge_points $volts [expr {$vdd - $volts}] $slew_index $middle] 0]
        } else {
            set points [list 0 $volts 1 $volts]
        }
        lappend lines "alter @v[node $cell $pin]\[pwl\] = \[ [join [lmap value $points { format %.12g $value }] " "] \]"
    }
    return $lines
}

# Run one ngspice session on a deck in the corner's folder; return its log
proc session {name lines} {
    global folder
    if {[catch {char::simulate $folder $name $lines} log]} { fail $log }
    return $log
}

# Instance line of one dt_inv_1, the unit of load and the driver of the library's edges, wired by its own port order
set unit_netlist [file join $root build extracted dt_inv_1.spice]
if {[catch {char::ports $unit_netlist dt_inv_1} unit_ports]} { fail $unit_ports }
proc unit_line {name input output supply} {
    if {[catch {char::unit_nodes $::unit_ports $input $output $supply} nodes]} { fail $nodes }
    return "x$name [join $nodes " "] dt_inv_1"
}

if {$shaping} {
    # Driver waveforms: dt_inv_1, itself fed by a dt_inv_1, drives each of the grid's loads as real
    # dt_inv_1 inputs (a capacitor below one input). A DT input's body current draws out the tail of
    # the edge, so the shape changes with the load, and each slew of the grid takes the shape of the
    # edge whose own slew is nearest.
    set shape_common [list ".include \"$unit_netlist\"" "vshape_vpwr shape_vpwr 0 $vdd"]
    set chain_lines {}
    set chains {}
    foreach multiple $char::load_multiples {
        set k [llength $chains]
        set shape_lines {}
        lappend shape_lines "vshape_in_$k shape_in_$k 0 pwl(0 0 1 0)" \
            [unit_line shape_first_$k shape_in_$k shape_middle_$k shape_vpwr] \
            [unit_line shape_second_$k shape_middle_$k shape_out_$k shape_vpwr]
        if {$multiple >= 1 && $multiple == int($multiple)} {
            # Load each load's own output with one input's capacitance, because an unloaded output
            # swings so fast that its coupling back bends the tail of the edge under study
            for {set j 1} {$j <= int($multiple)} {incr j} {
                lappend shape_lines [unit_line shape_load_${k}_$j shape_out_$k shape_out_${k}_$j shape_vpwr] "cshape_${k}_$j shape_out_${k}_$j 0 $char::unit_load"
            }
        } else {
            lappend shape_lines "cshape_$k shape_out_$k 0 [expr {$multiple * $char::unit_load}]"
        }
        dict set chain_lines $k $shape_lines
        lappend chains $multiple
    }
    set first_edge [char::ramp 0 $vdd [lindex $slews 0] 2e-9]
    set ramp [expr {[lindex $first_edge 4] - [lindex $first_edge 2]}]
    set rise_at 2e-9

    # Alter lines that pulse the chosen chains' inputs, high for half a window, and hold the other
    # chains of the deck low
    proc shape_pulse {present pulsed half} {
        global ramp rise_at vdd
        set fall_at [expr {$rise_at + $half}]
        set lines {}
        foreach k $present {
            if {$k in $pulsed} {
                lappend lines [format "alter @vshape_in_$k\[pwl\] = \[ 0 0 %.9g 0 %.9g %.9g %.9g %.9g %.9g 0 \]" \
                    [expr {$rise_at - $ramp / 2}] [expr {$rise_at + $ramp / 2}] $vdd [expr {$fall_at - $ramp / 2}] $vdd [expr {$fall_at + $ramp / 2}]]
            } else {
                lappend lines "alter @vshape_in_$k\[pwl\] = \[ 0 0 1 0 \]"
            }
        }
        return $lines
    }

    # The rising and falling output edges of one chain's pulse, each cut off where the input's next
    # ramp begins, and whether both had settled by then: {settled rise {times values} fall {times values}}
    proc shape_parts {times values half} {
        global ramp rise_at
        set rise_from [expr {$rise_at - $ramp / 2}]
        set fall_from [expr {$rise_at + $half - $ramp / 2}]
        set stop [expr {$rise_at + 2 * $half}]
        set found [dict create settled 1]
        foreach {edge from to} [list rise $rise_from $fall_from fall $fall_from $stop] {
            set part_times {}
            set part_values {}
            foreach t $times v $values {
                if {$t >= $from && $t <= $to} {
                    lappend part_times $t
                    lappend part_values $v
                }
            }
            # An output that has not yet crossed half the supply has not switched, let alone settled
            set swing [expr {abs([lindex $part_values end] - [lindex $part_values 0])}]
            set late [char::interpolate $part_times $part_values [expr {$from + 0.8 * ($to - $from)}]]
            if {$swing < 0.5 * $::vdd || abs([lindex $part_values end] - $late) > 0.002 * $swing} { dict set found settled 0 }
            dict set found $edge [list $part_times $part_values]
        }
        return $found
    }

    # Find each chain's window in coarse rounds: every pending chain pulses in one run
    set pending {}
    for {set k 0} {$k < [llength $chains]} {incr k} { lappend pending $k }
    set half 1e-6
    set windows {}
    for {set round 0} {$round <= $char::retries && [llength $pending]} {incr round} {
        set lines [deck_header "reed_slice driver waveform windows $corner_name round $round" [concat $shape_common {*}[dict values $chain_lines]]]
        lappend lines ".control" "set wr_vecnames" "set wr_singlescale" "option numdgt=12" {*}[shape_pulse [dict keys $chain_lines] $pending $half]
        set step [expr {$half / 2000.0}]
        lappend lines [format "tran %.6g %.9g 0 %.6g" $step [expr {$rise_at + 2 * $half}] $step]
        lappend lines "wrdata shapes.txt [join [lmap k $pending { string cat v(shape_out_$k) }] " "]" "quit" ".endc" ".end"
        session shapes_$round $lines
        if {[catch {char::read_wave [file join $folder shapes.txt] [lmap k $pending { string cat v(shape_out_$k) }]} wave]} { fail $wave }
        file delete [file join $folder shapes.txt]
        set again {}
        foreach k $pending {
            set parts [shape_parts [dict get $wave time] [dict get $wave v(shape_out_$k)] $half]
            if {![dict get $parts settled]} {
                lappend again $k
                continue
            }
            # Leave out a load that holds an output beyond 10 % of its rail, which no block may wire
            lassign [dict get $parts rise] part_times part_values
            set low [lindex $part_values 0]
            set high [lindex $part_values end]
            if {$low > 0.1 * $vdd || $high < 0.9 * $vdd} {
                puts "characterise: the driver waveforms leave out [lindex $chains $k] loads, under which dt_inv_1's output spans only [format %.3g $low] V to [format %.3g $high] V"
                continue
            }
            set fastest Inf
            set slowest 0.0
            foreach edge {rise fall} {
                lassign [dict get $parts $edge] part_times part_values
                if {[catch {char::edge_shape $part_times $part_values $char::shape_shares} shape]} {
                    fail "the driver waveform edge with [lindex $chains $k] loads: $shape"
                }
                lassign [char::shape_marks $char::shape_shares $shape] low - high
                set fastest [expr {min($fastest, $high - $low)}]
                set slowest [expr {max($slowest, $high - $low)}]
            }
            # A sub-threshold edge settles well within a hundred of its slews, so the fine run needs no
            # more of the coarse window, which a fast corner's light loads overshoot by far
            dict set windows $k [list [expr {min($half, 100.0 * $slowest)}] $fastest]
        }
        set pending $again
        set half [expr {$half * $char::growth}]
    }
    if {[llength $pending]} { fail "the driver waveform edges with [join [lmap k $pending { lindex $chains $k }] {, }] loads had not settled after [expr {$char::retries + 1}] rounds" }

    # Shape each chain's edges in a run of its own, stepped finely for its own slew, because a coarse
    # step over a long window bends the tail of a fast edge. Each run's deck holds its own chain alone,
    # since every time step solves the whole circuit.
    dict for {k window} $windows {
        lassign $window half fastest
        set step [expr {max($fastest / 50.0, $half / 100000.0)}]
        set lines [deck_header "reed_slice driver waveform $k $corner_name" [concat $shape_common [dict get $chain_lines $k]]]
        lappend lines ".control" "set wr_vecnames" "set wr_singlescale" "option numdgt=12" \
            {*}[shape_pulse [list $k] [list $k] $half] [format "tran %.6g %.9g 0 %.6g" $step [expr {$rise_at + 2 * $half}] $step] \
            "wrdata shape_$k.txt v(shape_out_$k)" "quit" ".endc" ".end"
        session shape_$k $lines
    }
    set edges {rise {} fall {}}
    dict for {k window} $windows {
        if {[catch {char::read_wave [file join $folder shape_$k.txt] [list v(shape_out_$k)]} wave]} { fail $wave }
        file delete [file join $folder shape_$k.txt]
        set parts [shape_parts [dict get $wave time] [dict get $wave v(shape_out_$k)] [lindex $window 0]]
        if {![dict get $parts settled]} { fail "the driver waveform edge with [lindex $chains $k] loads did not settle when stepped finely" }
        foreach edge {rise fall} {
            lassign [dict get $parts $edge] part_times part_values
            if {[catch {char::edge_shape $part_times $part_values $char::shape_shares} shape]} {
                fail "the driver waveform edge with [lindex $chains $k] loads: $shape"
            }
            lassign [char::shape_marks $char::shape_shares $shape] low - high
            dict lappend edges $edge [list [expr {$high - $low}] $shape]
        }
    }
    if {[llength [dict get $edges rise]] < 2} { fail "fewer than two of the grid's loads leave dt_inv_1's output within 10 % of its rails, so no driver waveform can be shaped" }
    set waveform [dict create shares $char::shape_shares slews $slews]
    foreach edge {rise fall} {
        lassign [char::waveform_rows $slews [dict get $edges $edge] $char::shape_shares] rows chosen
        dict set waveform $edge $rows
        dict set waveform ${edge}_sources $chosen
    }
    puts "characterise: driver waveforms from [llength [dict get $edges rise]] of the grid's [llength $chains] loads"
    set path [file join $results waveform.tcl]
    set handle [open $path w]
    puts $handle $waveform
    close $handle
    puts "characterise: wrote $path"
    exit 0
}

# The corner's driver waveforms, shaped by its own job first
set path [file join $results waveform.tcl]
if {![file readable $path]} { fail "no driver waveforms at $path (run the corner's -waveform job first)" }
set waveform [read_text $path]
foreach key {shares slews rise fall} {
    if {[catch {dict get $waveform $key}]} { fail "the driver waveforms at $path have no $key" }
}
if {[dict get $waveform slews] ne $slews} { fail "the driver waveforms at $path are for other slews" }

# Edge trials of every arc, state, edge, slew and load
set trials {}
set count 0
dict for {cell info} $described {
    set description [dict get $info description]
    foreach arc [dict get $info arcs] {
        foreach state [dict get $arc states] {
            foreach input_edge {rise fall} {
                set output_edge [dict get $state rising_gives]
                if {$input_edge eq "fall"} { set output_edge [expr {$output_edge eq "rise" ? "fall" : "rise"}] }
                set start [concat [dict get $state side] [list [list [dict get $arc related] [expr {$input_edge eq "rise" ? 0 : 1}]]]]
                for {set s 0} {$s < [llength $slews]} {incr s} {
                    for {set l 0} {$l < [llength $loads]} {incr l} {
                        lappend trials [dict create name t[incr count] cell $cell arc [dict get $arc pin]/[dict get $arc related] \
                            pin [dict get $arc pin] related [dict get $arc related] side [dict get $state side] \
                            start $start input_edge $input_edge output_edge $output_edge \
                            slew_index $s load_index $l slew [lindex $slews $s] load [lindex $loads $l]]
                    }
                }
            }
        }
    }
}
puts "characterise: $corner_name, [llength $cells] cells, [llength $trials] edge trials"

# Time an input edge of the grid starts before its middle and goes on after it
proc edge_extent {input_edge slew_index} {
    global vdd
    lassign [expr {$input_edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
    lrange [edge_points $from $to $slew_index 0] 1 2
}

# Deck lines of one edge trial with a given window and expected span of its output edge
proc trial_lines {trial window span} {
    global described loads
    set cell [dict get $trial cell]
    set description [dict get $described $cell description]
    lassign [edge_extent [dict get $trial input_edge] [dict get $trial slew_index]] lead tail
    set middle [expr {$lead + 0.05 * ($lead + $tail) + 1e-10}]
    set lines [list "* [dict get $trial name]"]
    lappend lines {*}[sources $cell $description [dict get $trial start] [dict get $trial related] [dict get $trial slew_index] $middle]
    foreach pin [dict get $description outputs] {
        set load [expr {$pin eq [dict get $trial pin] ? [dict get $trial load] : [lindex $loads 0]}]
        lappend lines "alter c[node $cell $pin] = [format %.9g $load]"
    }
    set stop [expr {$middle + $tail + $window}]
    # Resolve the output edge itself finely, however long the window, within a most number of samples
    set step [expr {max(min($stop / $::char::samples, $span / 100.0), $stop / $::char::most_samples)}]
    set related [dict get $trial related]
    set probes [list v([node $cell [dict get $trial pin]]) i(v[node $cell VPWR]) i(v[node $cell $related]) v([node $cell $related])]
    lappend lines [format "tran %.6g %.9g 0 %.6g" $step $stop $step]
    lappend lines "wrdata [dict get $trial name].txt [join $probes " "]" "destroy all"
    return [list $lines $middle $probes]
}

# Run edge trials in rounds, growing the window of any trial that has not settled
proc run_trials {trials windows round_stem} {
    global folder vdd
    set results {}
    if {[llength $trials] == 0} { return $results }
    set pending $trials
    for {set round 0} {$round <= $char::retries && [llength $pending]} {incr round} {
        set lines [deck_header "reed_slice characterisation $round_stem round $round"]
        lappend lines ".control" "set wr_vecnames" "set wr_singlescale" "option numdgt=12"
        set plans {}
        foreach trial $pending {
            set name [dict get $trial name]
            lassign [trial_lines $trial {*}[dict get $windows $name]] trial_deck middle probes
            lappend lines {*}$trial_deck
            dict set plans $name [list $middle $probes]
        }
        lappend lines "quit" ".endc" ".end"
        session ${round_stem}_$round $lines
        set again {}
        foreach trial $pending {
            set name [dict get $trial name]
            lassign [dict get $plans $name] middle probes
            set names [list output_probe supply_probe input_probe input_volts]
            if {[catch {
                set wave [char::read_wave [file join $folder $name.txt] $probes]
                set labelled [dict create time [dict get $wave time]]
                foreach label $names probe $probes { dict set labelled $label [dict get $wave $probe] }
                set baseline [dict get $::standing [list [dict get $trial cell] [dict get $trial related] [dict get $trial side]]]
                set after [concat [dict get $trial side] [list [list [dict get $trial related] [expr {[dict get $trial input_edge] eq "rise"}]]]]
                set final_level [dict get $::dc_levels [list [dict get $trial cell] [dict get $trial pin] [lsort -index 0 $after]]]
                # The moving input's DC current before and after the edge, from the leakage session, because
                # a DT input's large body current makes the last sample of a long window a poor baseline
                set input_dc [list [dict get $::dc_inputs [list [dict get $trial cell] [dict get $trial related] [lsort -index 0 [dict get $trial start]]]] \
                    [dict get $::dc_inputs [list [dict get $trial cell] [dict get $trial related] [lsort -index 0 $after]]]]
                set measured [char::measure_edge $labelled [dict merge $trial [dict create middle $middle baseline $baseline final_level $final_level input_dc $input_dc \
                    output_probe output_probe supply_probe supply_probe input_probe input_probe input_volts input_volts]] $vdd]
            } message]} { fail $message }
            file delete [file join $folder $name.txt]
            if {[dict get $measured settled]} {
                dict set results $name $measured
            } else {
                lassign [dict get $windows $name] window span
                dict set windows $name [list [expr {$window * $char::growth}] $span]
                lappend again $trial
            }
        }
        set pending $again
    }
    if {[llength $pending]} {
        fail "[llength $pending] trials had not settled after [expr {$char::retries + 1}] rounds, first [dict get [lindex $pending 0] name] of [dict get [lindex $pending 0] cell]"
    }
    return $results
}

# Standing current: the supply's DC current at each level of the moving input, for every arc and side
# state. An edge's energy leaves this out as the input passes through it, so a slow edge does not
# count the leakage of the levels between the rails as switching energy.
set standing_lines {}
set sweeps {}
dict for {cell info} $described {
    foreach arc [dict get $info arcs] {
        foreach state [dict get $arc states] {
            set key [list $cell [dict get $arc related] [dict get $state side]]
            if {[dict exists $sweeps $key]} { continue }
            set name sweep[dict size $sweeps]
            dict set sweeps $key $name
            foreach {pin level} [concat {*}[dict get $state side]] {
                lappend standing_lines "alter @v[node $cell $pin]\[pwl\] = \[ 0 [expr {$level * $vdd}] 1 [expr {$level * $vdd}] \]"
            }
            lappend standing_lines "dc v[node $cell [dict get $arc related]] 0 $vdd [expr {$vdd / 100.0}]" \
                "wrdata $name.txt i(v[node $cell VPWR])" "destroy all"
        }
    }
}

# Leakage and input body current in every input vector
set leakage_lines {}
set leak_names {}
dict for {cell info} $described {
    set description [dict get $info description]
    set index 0
    foreach vector [char::vectors [dict get $description inputs]] {
        foreach {pin level} [concat {*}$vector] {
            set volts [expr {$level * $vdd}]
            lappend leakage_lines "alter @v[node $cell $pin]\[pwl\] = \[ 0 $volts 1 $volts \]"
        }
        lappend leakage_lines "op"
        set tag [string tolower "${cell}_$index"]
        lappend leakage_lines "let ${tag}_supply = -i(v[node $cell VPWR])" "print ${tag}_supply"
        foreach pin [dict get $description inputs] {
            lappend leakage_lines "let ${tag}_[string tolower $pin] = -i(v[node $cell $pin])" "print ${tag}_[string tolower $pin]"
        }
        foreach pin [dict get $description outputs] {
            lappend leakage_lines "let ${tag}_out_[string tolower $pin] = v([node $cell $pin])" "print ${tag}_out_[string tolower $pin]"
        }
        lappend leakage_lines "destroy all"
        dict set leak_names $cell $index $vector
        incr index
    }
}

# Fan-out: each output in each input vector drives copies of one dt_inv_1 input, and the most that
# keep it within 10 % of its expected rail, of the counts tried, is its max_fanout. A DT input
# loads its driver with its body current, which capacitance does not show. One real input stands
# for the copies: a current-controlled source draws its DC current again for each further copy,
# which in DC is exactly what the copies draw, at a small part of the cost of drawing them all.
# Each input is driven by a dt_inv_1 whose own input comes from a dt_inv_1 on a rail, as in the
# level bench, because a DT input's body current pulls its driver off the rail, and a ratioed
# output follows the driven level.
set fan_counts {1 2 3 4 5 6 8 10 12 14 16 20 24 32 48 64}
set fan_lines [list "vfan_vpwr fan_vpwr 0 $vdd"]
if {![dict exists $described dt_inv_1]} { lappend fan_lines ".include \"$unit_netlist\"" }
set fan_outputs {}
set fan_nodes {}
dict for {cell info} $described {
    set description [dict get $info description]
    set ports [dict get $info ports]
    set index 0
    foreach vector [char::vectors [dict get $description inputs]] {
        set tag [string tolower "f_${cell}_$index"]
        set nodes [char::vector_nodes $ports $vector fan_vpwr $tag]
        foreach pair $vector {
            lassign $pair pin level
            set pin_node [string tolower "${tag}_in_$pin"]
            set source [expr {$level ? "fan_vpwr" : 0}]
            lappend fan_lines [unit_line ${pin_node}_first $source ${pin_node}_first fan_vpwr] \
                [unit_line ${pin_node}_driver ${pin_node}_first $pin_node fan_vpwr]
            set nodes [lmap port $ports node $nodes { expr {$port eq $pin ? $pin_node : $node} }]
        }
        lappend fan_lines "x$tag [join $nodes " "] $cell"
        foreach output [dict get $description outputs] {
            set node [string tolower "${tag}_$output"]
            lappend fan_lines "v${node}_sense $node ${node}_in 0" [unit_line ${node}_load ${node}_in ${node}_out fan_vpwr] \
                "f${node}_more $node 0 v${node}_sense 0"
            lappend fan_outputs $node
            foreach count $fan_counts {
                dict set fan_nodes ${node}_$count [list $cell $output $count [char::function_value [dict get $description functions $output] $vector]]
            }
        }
        incr index
    }
}
set fan_control {}
foreach count $fan_counts {
    foreach node $fan_outputs { lappend fan_control "alter f${node}_more gain = [expr {$count - 1}]" }
    lappend fan_control "op"
    foreach node $fan_outputs { lappend fan_control "let ${node}_$count = v($node)" "print ${node}_$count" }
}

# The standing current and the leakage in one DC session on the edge fixture alone, and the fan-out
# in a second, since every point of a sweep solves the whole circuit
set lines [deck_header "reed_slice DC $corner_name"]
lappend lines ".control" "set wr_vecnames" "set wr_singlescale" "option numdgt=12" \
    {*}$standing_lines {*}$leakage_lines "quit" ".endc" ".end"
set dc_log [session dc $lines]
set lines [deck_header "reed_slice fan-out $corner_name" [concat $fixture $fan_lines]]
lappend lines ".control" "option numdgt=12" {*}$fan_control "quit" ".endc" ".end"
append dc_log "\n" [session fanout $lines]

# Standing current of each sweep, from its own file
set standing {}
if {[dict size $sweeps]} {
    dict for {key name} $sweeps {
        if {[catch {char::read_wave [file join $folder $name.txt] [list i(v[node [lindex $key 0] VPWR])] v-sweep} wave]} { fail $wave }
        set volts [dict get $wave v-sweep]
        set amps [lmap value [dict get $wave i(v[node [lindex $key 0] VPWR])] { expr {-$value} }]
        if {[llength $volts] < 50 || abs([lindex $volts 0]) > 0.01 * $vdd || abs([lindex $volts end] - $vdd) > 0.01 * $vdd} {
            fail "the standing-current sweep of [join $key { }] does not run from 0 to $vdd V in 5 mV steps"
        }
        dict set standing $key [list $volts $amps]
        file delete [file join $folder $name.txt]
    }
}

# Figures that the DC session printed, by name
set printed {}
foreach line [split $dc_log "\n"] {
    if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
        dict set printed [string tolower $key] $value
    }
}

# Look up one printed figure
proc printed {key} {
    global printed
    if {![dict exists $printed $key]} { fail "ngspice printed no $key in the DC session" }
    return [dict get $printed $key]
}

# DC level of each output in each input vector, which an edge must settle at: a ratioed output
# stands some way from its rail by design
set dc_levels {}
set dc_inputs {}
dict for {cell vectors} $leak_names {
    dict for {index vector} $vectors {
        foreach pin [dict get $described $cell description outputs] {
            dict set dc_levels [list $cell $pin [lsort -index 0 $vector]] [printed [string tolower "${cell}_${index}_out_$pin"]]
        }
        foreach pin [dict get $described $cell description inputs] {
            dict set dc_inputs [list $cell $pin [lsort -index 0 $vector]] [printed [string tolower "${cell}_${index}_$pin"]]
        }
    }
}

# Probe round: the heaviest point of each arc and edge, in a long window, sizes every window
set probes {}
set probe_windows {}
foreach trial $trials {
    if {[dict get $trial slew_index] == [llength $slews] - 1 && [dict get $trial load_index] == [llength $loads] - 1} {
        lappend probes $trial
        dict set probe_windows [dict get $trial name] {20e-6 20e-6}
    }
}
set probed [run_trials $probes $probe_windows probe]
set longest {}
foreach trial $probes {
    set key [list [dict get $trial cell] [dict get $trial arc] [dict get $trial output_edge]]
    set measured [dict get $probed [dict get $trial name]]
    # A ratioed output can cross half the supply before a slow input does, so the delay's size counts
    set span [expr {abs([dict get $measured delay]) + [dict get $measured transition]}]
    if {![dict exists $longest $key] || $span > [dict get $longest $key]} { dict set longest $key $span }
}
set windows {}
set heaviest [lindex $loads end]
foreach trial $trials {
    set key [list [dict get $trial cell] [dict get $trial arc] [dict get $trial output_edge]]
    set share [expr {([dict get $trial load] + $char::unit_load) / ($heaviest + $char::unit_load)}]
    set length [tcl::mathop::+ {*}[edge_extent [dict get $trial input_edge] [dict get $trial slew_index]]]
    set span [expr {max([dict get $longest $key] * $share, 1e-10)}]
    dict set windows [dict get $trial name] [list [expr {max(5.0 * $span, 2.0 * $length, 2e-9)}] $span]
}
set measured [run_trials $trials $windows edges]

# Most copies of a dt_inv_1 input that keep each output within 10 % of its rail
set max_fanout {}
set failing {}
dict for {node entry} $fan_nodes {
    lassign $entry cell output count expected
    if {![dict exists $failing [list $cell $output]]} { dict set failing [list $cell $output] {} }
    if {![dict exists $printed $node]} { fail "ngspice printed no level of $node in the DC session" }
    set volts [dict get $printed $node]
    set away [expr {$expected ? ($vdd - $volts) / $vdd : $volts / $vdd}]
    if {$away > 0.1} { dict lappend failing [list $cell $output] $count }
}
dict for {cell info} $described {
    foreach output [dict get $info description outputs] {
        set most [char::most_loads $fan_counts [dict get $failing [list $cell $output]]]
        if {$most == 0} { fail "$cell output $output leaves 10 % of its rail with one dt_inv_1 input" }
        dict set max_fanout $cell $output $most
    }
}

# Leakage counts every source: the supply, and each input's driver, which feeds the DT bodies.
# A high input forward-biases its DT nfet's body junction, so current flows from the driver
# through the p-well into VGND; a low input lets current flow from VPWR through the DT pfet's
# source junction and nwell island out of the pin into the driver, which the supply pays for.
# A pass-gate input draws the body current of the gates behind it only while its pass gate is on,
# so each pin's current at a level is the largest over the other inputs' states.
set leakage_of {}
set body_of {}
dict for {cell info} $described {
    set leakage {}
    set body {}
    dict for {index vector} [dict get $leak_names $cell] {
        set tag [string tolower "${cell}_$index"]
        set watts [expr {$vdd * [printed ${tag}_supply]}]
        set terms {}
        foreach {pin level} [concat {*}$vector] {
            set amps [printed ${tag}_[string tolower $pin]]
            set watts [expr {$watts + $level * $vdd * $amps}]
            set body [char::keep_larger $body $pin $level $amps]
            lappend terms [expr {$level ? $pin : "!$pin"}]
        }
        lappend leakage [dict create when [join $terms " & "] watts $watts]
    }
    dict set leakage_of $cell $leakage
    dict set body_of $cell $body
}

# dt_inv_1's own results, from this job or from the corner's dt_inv_1 job, which runs first
if {[dict exists $described dt_inv_1]} {
    set unit_result {}
} else {
    set path [file join $results dt_inv_1.tcl]
    if {![file readable $path]} { fail "no results of dt_inv_1 at $path (characterise dt_inv_1 at this corner first)" }
    set unit_result [read_text $path]
}

# Fan-out load of an input: its larger body current over that of a dt_inv_1 input
if {[dict exists $described dt_inv_1]} {
    set unit_current [char::largest_current [dict get $body_of dt_inv_1 A]]
} else {
    set unit_current [char::largest_current [dict get $unit_result body_current A]]
}

# Measurements of every side state, by cell, arc, output edge and grid point
set by_point {}
foreach trial $trials {
    set key [list [dict get $trial cell] [dict get $trial pin] [dict get $trial related] [dict get $trial output_edge] \
        [dict get $trial slew_index] [dict get $trial load_index]]
    dict lappend by_point $key $trial
}

# One row of a table over the loads: the worst side state at each load
proc table_row {cell pin related output_edge key slew_index} {
    global by_point measured loads
    set row {}
    for {set l 0} {$l < [llength $loads]} {incr l} {
        set found [lmap trial [dict get $by_point [list $cell $pin $related $output_edge $slew_index $l]] { dict get $measured [dict get $trial name] }]
        lappend row [char::worst $found $key]
    }
    return $row
}

# One row of dt_inv_1's own table: delay or transition of an output edge at one slew
proc unit_row {output_edge key slew_index} {
    global described unit_result
    if {[dict exists $described dt_inv_1]} {
        set arc [lindex [dict get $described dt_inv_1 arcs] 0]
        return [table_row dt_inv_1 [dict get $arc pin] [dict get $arc related] $output_edge $key $slew_index]
    }
    set table [expr {$key eq "delay" ? "cell_$output_edge" : "${output_edge}_transition"}]
    return [lindex [dict get [lindex [dict get $unit_result arcs] 0] $table] $slew_index]
}

# Delay-equivalent capacitance: dt_inv_1 drives each input of each cell, and the load at which its
# own delay table gives the same delay is the input's capacitance as a driver sees it. A DT input's
# charge is not all drawn through the edge, so this differs from the charge over the swing.
set reference [lindex [unit_row fall transition 2] 1]
set equivalent_slew 0
for {set s 1} {$s < [llength $slews]} {incr s} {
    if {abs(log([lindex $slews $s] / $reference)) < abs(log([lindex $slews $equivalent_slew] / $reference))} { set equivalent_slew $s }
}
set span 0.0
foreach output_edge {rise fall} {
    set span [expr {$span + [lindex [unit_row $output_edge delay $equivalent_slew] end] + [lindex [unit_row $output_edge transition $equivalent_slew] end]}]
}
set half [expr {5.0 * $span}]
lassign [edge_extent rise $equivalent_slew] lead tail
set rise_at [expr {$lead + 1e-9}]
set fall_at [expr {$rise_at + $tail + $half}]
set stop [expr {$fall_at + $tail + $half}]
set equivalent_lines [list ".include \"$unit_netlist\"" "veq_vpwr eq_vpwr 0 $vdd"]
dict for {cell info} $described {
    if {$cell ne "dt_inv_1"} { lappend equivalent_lines ".include \"[dict get $info netlist]\"" }
}
lassign [edge_points 0 $vdd $equivalent_slew $rise_at] rising
lassign [edge_points $vdd 0 $equivalent_slew $fall_at] falling
set pulse [list {*}[lrange $rising 0 end-2] {*}[lrange $falling 2 end]]
set probes {}
dict for {cell info} $described {
    set description [dict get $info description]
    foreach pin [dict get $description inputs] {
        set tag [string tolower "eq_${cell}_$pin"]
        # Hold the other inputs in the first side state that lets this one move an output
        set side {}
        foreach arc [dict get $info arcs] {
            if {[dict get $arc related] eq $pin} {
                set side [dict get [lindex [dict get $arc states] 0] side]
                break
            }
        }
        set levels [dict create {*}[concat {*}$side]]
        lappend equivalent_lines "v${tag}_in ${tag}_in 0 pwl([join [lmap value $pulse { format %.12g $value }] " "])" \
            [unit_line ${tag}_driver ${tag}_in ${tag}_pin eq_vpwr]
        set nodes {}
        foreach port [dict get $info ports] {
            if {$port eq "VPWR"} {
                lappend nodes eq_vpwr
            } elseif {$port eq "VGND"} {
                lappend nodes 0
            } elseif {$port eq $pin} {
                lappend nodes ${tag}_pin
            } elseif {[dict exists $levels $port]} {
                lappend nodes [expr {[dict get $levels $port] ? "eq_vpwr" : 0}]
            } elseif {$port in [dict get $description inputs]} {
                lappend nodes 0
            } else {
                lappend nodes [string tolower ${tag}_$port]
                lappend equivalent_lines "c[string tolower ${tag}_$port] [string tolower ${tag}_$port] 0 $char::unit_load"
            }
        }
        lappend equivalent_lines "x$tag [join $nodes " "] $cell"
        dict set probes [list $cell $pin] [list v(${tag}_in) v(${tag}_pin)]
    }
}
set equivalents {}
if {[dict size $probes]} {
    set lines [deck_header "reed_slice delay-equivalent capacitance $corner_name" $equivalent_lines]
    # Step at a twentieth of the input's slew, or finer where the window is short, in 5,000 to
    # 20,000 steps; a long window with a fast edge (sf_070C_0v45) took over 40,000 before
    set step [expr {max(min($stop / 5000.0, [lindex $slews $equivalent_slew] / 20.0), $stop / 20000.0)}]
    lappend lines ".control" "set wr_vecnames" "set wr_singlescale" "option numdgt=12" [format "tran %.6g %.9g 0 %.6g" $step $stop $step] \
        "wrdata equivalent.txt [join [concat {*}[dict values $probes]] " "]" "quit" ".endc" ".end"
    session equivalent $lines
    if {[catch {char::read_wave [file join $folder equivalent.txt] [concat {*}[dict values $probes]]} wave]} { fail $wave }
    file delete [file join $folder equivalent.txt]
    set times [dict get $wave time]
}
dict for {key pair} $probes {
    lassign $pair input_probe pin_probe
    set input [dict get $wave $input_probe]
    set output [dict get $wave $pin_probe]
    set half_supply [expr {$vdd / 2.0}]
    set found [dict create]
    foreach {input_edge pin_edge from} [list rise fall $rise_at fall rise $fall_at] {
        set start [char::crossing $times $input $half_supply $input_edge [expr {$from - $lead - 1e-12}]]
        set end [char::crossing $times $output $half_supply $pin_edge $from]
        if {$start eq "" || $end eq ""} { fail "dt_inv_1 driving [join $key { input }] does not switch its $pin_edge edge" }
        set row [unit_row $pin_edge delay $equivalent_slew]
        if {[catch {char::equivalent_load $loads $row [expr {$end - $start}]} load]} { fail "[join $key { input }], $pin_edge: $load" }
        dict set found $pin_edge $load
    }
    dict set equivalents {*}$key $found
}

# Assemble and write each cell's results
dict for {cell info} $described {
    set description [dict get $info description]
    set lef [file join $root build lef $cell.lef]
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [read_text $lef] -> width height]} { fail "$lef gives no SIZE" }
    set result [dict create cell $cell corner $corner_name process [dict get $corner process] vdd $vdd \
        temp [dict get $corner temp] area [format %.4f [expr {$width * $height}]] slews $slews loads $loads]

    # Arcs: each table takes its own worst side state at each point
    set arcs {}
    set charges {}
    foreach arc [dict get $info arcs] {
        set entry [dict create pin [dict get $arc pin] related [dict get $arc related] sense [dict get $arc sense]]
        foreach output_edge {rise fall} {
            set delay_rows {}
            set transition_rows {}
            set energy_rows {}
            for {set s 0} {$s < [llength $slews]} {incr s} {
                set delay_row {}
                set transition_row {}
                set energy_row {}
                for {set l 0} {$l < [llength $loads]} {incr l} {
                    set found {}
                    foreach trial [dict get $by_point [list $cell [dict get $arc pin] [dict get $arc related] $output_edge $s $l]] {
                        lappend found [dict get $measured [dict get $trial name]]
                        if {$s == 0 && $l == 0} {
                            dict lappend charges [dict get $arc related] [list [dict get $trial input_edge] [dict get $measured [dict get $trial name] input_charge]]
                        }
                    }
                    lappend delay_row [char::worst $found delay]
                    lappend transition_row [char::worst $found transition]
                    # The rising output carries the load's whole CV^2, so that rise plus fall is the internal energy
                    set energy [char::worst $found energy]
                    if {$output_edge eq "rise"} { set energy [expr {$energy - [lindex $loads $l] * $vdd * $vdd}] }
                    lappend energy_row $energy
                }
                lappend delay_rows $delay_row
                lappend transition_rows $transition_row
                lappend energy_rows $energy_row
            }
            dict set entry cell_$output_edge $delay_rows
            dict set entry ${output_edge}_transition $transition_rows
            dict set entry ${output_edge}_power $energy_rows
        }
        lappend arcs $entry
    }
    dict set result arcs $arcs

    # Pins: each edge's capacitance is the one a driver's delay sees, kept above the floor that the
    # charge over the swing of the lightest, fastest edges sets
    set pins {}
    foreach pin [dict get $description inputs] {
        if {![dict exists $charges $pin]} { fail "$cell input $pin has no arc, so no edge measured its capacitance" }
        set charge {rise {} fall {}}
        foreach pair [dict get $charges $pin] {
            lassign $pair edge value
            dict lappend charge $edge [expr {abs($value) / $vdd}]
        }
        set entry [dict create direction input]
        foreach edge {rise fall} {
            if {![dict exists $equivalents $cell $pin $edge]} { fail "$cell input $pin has no delay-equivalent capacitance for its $edge" }
            set equivalent [dict get $equivalents $cell $pin $edge]
            if {[catch {char::pin_capacitance $equivalent [dict get $charge $edge]} capacitance]} { fail "$cell input $pin, $edge: $capacitance" }
            dict set entry ${edge}_capacitance $capacitance
            dict set entry equivalent_$edge $equivalent
            dict set entry charge_$edge [tcl::mathfunc::min {*}[dict get $charge $edge]]
        }
        dict set entry capacitance [expr {max([dict get $entry rise_capacitance], [dict get $entry fall_capacitance])}]
        dict set entry fanout_load [format %.3g [expr {[char::largest_current [dict get $body_of $cell $pin]] / $unit_current}]]
        dict set entry equivalent_slew [lindex $slews $equivalent_slew]
        dict set pins $pin $entry
    }
    foreach pin [dict get $description outputs] {
        dict set pins $pin [dict create direction output function [dict get $description functions $pin] \
            max_capacitance [lindex $loads end] max_fanout [dict get $max_fanout $cell $pin]]
    }
    dict set result pins $pins

    dict set result leakage [dict get $leakage_of $cell]
    dict set result body_current [dict get $body_of $cell]
    dict set result waveform $waveform

    set path [file join $results $cell.tcl]
    set handle [open $path w]
    puts $handle $result
    close $handle
    puts "characterise: wrote $path"
}
