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
if {[llength $argv] < 2} { fail "usage: tclsh scripts/characterise/characterise.tcl ?-models LIBRARY? CORNER CELL..." }
set corner_name [lindex $argv 0]
set cells [lrange $argv 1 end]
set corner [corner_of $corner_name]
set vdd [dict get $corner vdd]
if {$models eq ""} { set models [model_library] }
set folder [file join $root build char $corner_name]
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
        ".lib \"$models\" [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15 vntol=1e-7" \
        {*}$lines]
}

# PWL of each input of a cell, for a start vector and one moving pin
proc sources {cell description start moving slew middle} {
    global vdd
    set lines {}
    foreach {pin level} [concat {*}$start] {
        set volts [expr {$level * $vdd}]
        if {$pin eq $moving} {
            set points [char::ramp $volts [expr {$vdd - $volts}] $slew $middle]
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
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle [join $lines "\n"]
    close $handle
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $init
    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp 2>@1} log]
    cd $here
    set handle [open [file join $folder $name.log] w]
    puts $handle $log
    close $handle
    set found [char::errors $log]
    if {[llength $found]} { fail "ngspice failed in $name: [lindex $found 0] (see [file join $folder $name.log])" }
    if {$status} { fail "ngspice exited with an error in $name (see [file join $folder $name.log])" }
    return $log
}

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

# Deck lines of one edge trial with a given window and expected span of its output edge
proc trial_lines {trial window span} {
    global described loads
    set cell [dict get $trial cell]
    set description [dict get $described $cell description]
    set slew [dict get $trial slew]
    set length [expr {$slew / ($char::high_mark - $char::low_mark)}]
    set middle [expr {max($length, 1e-10) / 2.0 + 0.05 * $length + 1e-10}]
    set lines [list "* [dict get $trial name]"]
    lappend lines {*}[sources $cell $description [dict get $trial start] [dict get $trial related] $slew $middle]
    foreach pin [dict get $description outputs] {
        set load [expr {$pin eq [dict get $trial pin] ? [dict get $trial load] : [lindex $loads 0]}]
        lappend lines "alter c[node $cell $pin] = [format %.9g $load]"
    }
    set stop [expr {$middle + $length / 2.0 + $window}]
    # Resolve the output edge itself finely, however long the window
    set step [expr {min($stop / $::char::samples, $span / 100.0)}]
    set probes [list v([node $cell [dict get $trial pin]]) i(v[node $cell VPWR]) i(v[node $cell [dict get $trial related]])]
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
            set names [list output_probe supply_probe input_probe]
            if {[catch {
                set wave [char::read_wave [file join $folder $name.txt] $probes]
                set labelled [dict create time [dict get $wave time]]
                foreach label $names probe $probes { dict set labelled $label [dict get $wave $probe] }
                set measured [char::measure_edge $labelled [dict merge $trial [dict create middle $middle \
                    output_probe output_probe supply_probe supply_probe input_probe input_probe]] $vdd]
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
    set span [expr {[dict get $measured delay] + [dict get $measured transition]}]
    if {![dict exists $longest $key] || $span > [dict get $longest $key]} { dict set longest $key $span }
}
set windows {}
set heaviest [lindex $loads end]
foreach trial $trials {
    set key [list [dict get $trial cell] [dict get $trial arc] [dict get $trial output_edge]]
    set share [expr {([dict get $trial load] + $char::unit_load) / ($heaviest + $char::unit_load)}]
    set length [expr {[dict get $trial slew] / ($char::high_mark - $char::low_mark)}]
    set span [expr {max([dict get $longest $key] * $share, 1e-10)}]
    dict set windows [dict get $trial name] [list [expr {max(5.0 * $span, 2.0 * $length, 2e-9)}] $span]
}
set measured [run_trials $trials $windows edges]

# Leakage and input body current in every input vector
set lines [deck_header "reed_slice leakage $corner_name"]
lappend lines ".control"
set leak_names {}
dict for {cell info} $described {
    set description [dict get $info description]
    set index 0
    foreach vector [char::vectors [dict get $description inputs]] {
        foreach {pin level} [concat {*}$vector] {
            set volts [expr {$level * $vdd}]
            lappend lines "alter @v[node $cell $pin]\[pwl\] = \[ 0 $volts 1 $volts \]"
        }
        lappend lines "op"
        set tag [string tolower "${cell}_$index"]
        lappend lines "let ${tag}_supply = -i(v[node $cell VPWR])" "print ${tag}_supply"
        foreach pin [dict get $description inputs] {
            lappend lines "let ${tag}_[string tolower $pin] = -i(v[node $cell $pin])" "print ${tag}_[string tolower $pin]"
        }
        lappend lines "destroy all"
        dict set leak_names $cell $index $vector
        incr index
    }
}
lappend lines "quit" ".endc" ".end"
set log [session leakage $lines]
set printed {}
foreach line [split $log "\n"] {
    if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
        dict set printed [string tolower $key] $value
    }
}

# Look up one printed leakage figure
proc printed {key} {
    global printed
    if {![dict exists $printed $key]} { fail "ngspice printed no $key in the leakage session" }
    return [dict get $printed $key]
}

# Fan-out: each output in each input vector drives copies of one dt_inv_1 input, and the most that
# keep it within 10 % of its expected rail, of the counts tried, is its max_fanout. A DT input
# loads its driver with its body current, which capacitance does not show.
set fan_counts {1 2 3 4 5 6 8 10 12 14 16 20 24 32 48 64}
if {![dict exists $described dt_inv_1]} { fail "dt_inv_1, the unit of fan-out load, must be characterised with the other cells" }
set unit_netlist [dict get $described dt_inv_1 netlist]
set unit_ports [dict get $described dt_inv_1 ports]
set fan_lines [list ".include \"$unit_netlist\"" "vfan_vpwr fan_vpwr 0 $vdd"]
dict for {cell info} $described {
    if {$cell ne "dt_inv_1"} { lappend fan_lines ".include \"[dict get $info netlist]\"" }
}
set fan_nodes {}
dict for {cell info} $described {
    set description [dict get $info description]
    set ports [dict get $info ports]
    set index 0
    foreach vector [char::vectors [dict get $description inputs]] {
        set levels [dict create {*}[concat {*}$vector]]
        foreach count $fan_counts {
            set tag [string tolower "f_${cell}_${index}_$count"]
            set nodes {}
            foreach port $ports {
                if {$port eq "VPWR"} {
                    lappend nodes fan_vpwr
                } elseif {$port eq "VGND"} {
                    lappend nodes 0
                } elseif {[dict exists $levels $port]} {
                    lappend nodes [expr {[dict get $levels $port] ? "fan_vpwr" : 0}]
                } else {
                    lappend nodes [string tolower "${tag}_$port"]
                }
            }
            lappend fan_lines "x$tag [join $nodes " "] $cell"
            foreach output [dict get $description outputs] {
                set node [string tolower "${tag}_$output"]
                for {set k 0} {$k < $count} {incr k} {
                    set load_nodes [lmap port $unit_ports {
                        switch -- $port {
                            A { set node }
                            Y { string cat $node _ $k }
                            VPWR { string cat fan_vpwr }
                            VGND { string cat 0 }
                            default { fail "dt_inv_1 has the port $port, which a fan-out load cannot wire" }
                        }
                    }]
                    lappend fan_lines "x${node}_$k [join $load_nodes " "] dt_inv_1"
                }
                dict set fan_nodes $node [list $cell $output $count [char::function_value [dict get $description functions $output] $vector]]
            }
        }
        incr index
    }
}
set lines [deck_header "reed_slice fan-out $corner_name" $fan_lines]
lappend lines ".control" "op"
foreach node [dict keys $fan_nodes] { lappend lines "print v($node)" }
lappend lines "quit" ".endc" ".end"
set log [session fanout $lines]
set fan_levels {}
foreach line [split $log "\n"] {
    if {[regexp {^\s*v\((\w+)\)\s*=\s*(\S+)\s*$} $line -> node value] && [string is double -strict $value]} {
        dict set fan_levels [string tolower $node] $value
    }
}
set max_fanout {}
set failing {}
dict for {node entry} $fan_nodes {
    lassign $entry cell output count expected
    if {![dict exists $failing [list $cell $output]]} { dict set failing [list $cell $output] {} }
    if {![dict exists $fan_levels $node]} { fail "ngspice printed no level of $node in the fan-out session" }
    set volts [dict get $fan_levels $node]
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
            dict set body $pin $level $amps
            lappend terms [expr {$level ? $pin : "!$pin"}]
        }
        lappend leakage [dict create when [join $terms " & "] watts $watts]
    }
    dict set leakage_of $cell $leakage
    dict set body_of $cell $body
}

# Fan-out load of an input: its larger body current over that of a dt_inv_1 input
set unit_current [char::largest_current [dict get $body_of dt_inv_1 A]]

# Measurements of every side state, by cell, arc, output edge and grid point
set by_point {}
foreach trial $trials {
    set key [list [dict get $trial cell] [dict get $trial pin] [dict get $trial related] [dict get $trial output_edge] \
        [dict get $trial slew_index] [dict get $trial load_index]]
    dict lappend by_point $key $trial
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

    # Pins: capacitance is the charge over the swing of the lightest, fastest edges
    set pins {}
    foreach pin [dict get $description inputs] {
        if {![dict exists $charges $pin]} { fail "$cell input $pin has no arc, so no edge measured its capacitance" }
        set rises {}
        set falls {}
        foreach pair [dict get $charges $pin] {
            lassign $pair edge charge
            lappend [expr {$edge eq "rise" ? "rises" : "falls"}] [expr {abs($charge) / $vdd}]
        }
        set rise [expr {[tcl::mathop::+ {*}$rises] / [llength $rises]}]
        set fall [expr {[tcl::mathop::+ {*}$falls] / [llength $falls]}]
        set fanout_load [format %.3g [expr {[char::largest_current [dict get $body_of $cell $pin]] / $unit_current}]]
        dict set pins $pin [dict create direction input capacitance [expr {($rise + $fall) / 2.0}] \
            rise_capacitance $rise fall_capacitance $fall fanout_load $fanout_load]
    }
    foreach pin [dict get $description outputs] {
        dict set pins $pin [dict create direction output function [dict get $description functions $pin] \
            max_capacitance [lindex $loads end] max_fanout [dict get $max_fanout $cell $pin]]
    }
    dict set result pins $pins

    dict set result leakage [dict get $leakage_of $cell]
    dict set result body_current [dict get $body_of $cell]

    set path [file join $folder $cell.tcl]
    set handle [open $path w]
    puts $handle $result
    close $handle
    puts "characterise: wrote $path"
}
