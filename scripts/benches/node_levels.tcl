# Internal node levels
# A pass-gate node is driven through plain pass devices and loaded by DT inputs, whose body current
# flows through those devices. Each node that a cell's description names (the pass-gate node and
# the nets that drive or follow it) must stay within 10 % of the rail its expression gives, in
# every input vector, with every input pin driven by a dt_inv_1 and every output driving four
# dt_inv_1 inputs.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] common.tcl]
source [file join [file dirname $here] characterise engine.tcl]
source [file join $here margins.tcl]
set root [file dirname [file dirname $here]]

namespace eval nodes {
    variable limit 0.1
    variable load_count 4
}

# Deck lines of one corner: for each cell and input vector, the cell with its drivers and loads.
# Returns the lines and the probes, by name: {cell node vector expected instance}.
proc nodes::deck {corner models cells unit_netlist unit_ports} {
    variable load_count
    set lines [list "* Internal node levels, [dict get $corner name]" \
        ".include \"$models\"" ".temp [dict get $corner temp]" \
        "vsupply vpwr 0 [dict get $corner vdd]" ".include \"$unit_netlist\""]
    foreach entry $cells {
        lassign $entry cell netlist
        lappend lines ".include \"$netlist\""
    }
    set probes {}
    foreach entry $cells {
        lassign $entry cell netlist ports description
        set index 0
        foreach vector [char::vectors [dict get $description inputs]] {
            set tag [string tolower "${cell}_$index"]

            # Drive each input from a dt_inv_1 whose own input sits at the other rail
            foreach pair $vector {
                lassign $pair pin level
                set pin_node [string tolower ${tag}_$pin]
                lappend lines "x${pin_node}_driver [join [char::unit_nodes $unit_ports [expr {$level ? 0 : "vpwr"}] $pin_node vpwr] " "] dt_inv_1"
            }
            set nodes [lmap port $ports {
                switch -- $port {
                    VPWR { string cat vpwr }
                    VGND { string cat 0 }
                    default { string tolower ${tag}_$port }
                }
            }]
            lappend lines "x${tag} [join $nodes " "] $cell"
            foreach output [dict get $description outputs] {
                set out_node [string tolower ${tag}_$output]
                for {set k 1} {$k <= $load_count} {incr k} {
                    lappend lines "x${out_node}_l$k [join [char::unit_nodes $unit_ports $out_node ${out_node}_l$k vpwr] " "] dt_inv_1"
                }
            }

            # Probe every named node inside the cell
            dict for {node expression} [dict get $description nodes] {
                set name [string tolower "p_${tag}_$node"]
                dict set probes $name [list $cell $node $vector [char::function_value $expression $vector] x$tag]
            }
            incr index
        }
    }
    lappend lines ".control" "op"
    dict for {name probe} $probes {
        lassign $probe cell node - - instance
        lappend lines "let $name = v($instance.[string tolower $node])" "print $name"
    }
    lappend lines "quit" ".endc" ".end"
    return [list $lines $probes]
}

# Deck lines of one corner for the flops: each flop in each state of CLK, D and its stored value,
# set by a run of its inputs' drivers as the level bench sets it, with every named node read at
# the end of the run. Returns the lines and the probes, as nodes::deck does.
proc nodes::flop_deck {corner models cells unit_netlist unit_ports} {
    set lines [list "* Internal node levels of flops, [dict get $corner name]" \
        ".include \"$models\"" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" $margins::options \
        "vsupply vpwr 0 {vdd}" ".include \"$unit_netlist\""]
    foreach entry $cells {
        lassign $entry cell netlist
        lappend lines ".include \"$netlist\""
    }
    set probes {}
    foreach entry $cells {
        lassign $entry cell netlist ports description
        lassign [margins::flop_levels $cell $ports $description $unit_ports] run -
        # Drive each input from a dt_inv_1 fed with the inverse of the input's own waveform
        set driven {}
        foreach line $run {
            if {[regexp {^b(\S+) (\S+) 0 v = v\((\S+)\) \* \{vdd\}$} $line -> name node unit]} {
                lappend driven "b${name}_inverse ${node}_inverse 0 v = (1 - v($unit)) * {vdd}" \
                    "x${node}_driver [join [char::unit_nodes $unit_ports ${node}_inverse $node vpwr] " "] dt_inv_1"
            } else {
                lappend driven $line
            }
        }
        lappend lines {*}$driven
        set index 0
        foreach state [char::states $description] {
            set instance x[margins::node $cell $index]
            dict for {node expression} [dict get $description nodes] {
                set name [string tolower "p_${cell}_${index}_$node"]
                dict set probes $name [list $cell $node $state [char::function_value $expression $state] $instance]
            }
            incr index
        }
    }
    lappend lines ".control" [format "tran %.6g %.6g" [expr {$margins::level_phase / 200}] [expr {4 * $margins::level_phase}]]
    dict for {name probe} $probes {
        lassign $probe cell node - - instance
        set vector "v($instance.[string tolower $node])"
        lappend lines "let $name = $vector\[length($vector) - 1\]" "print $name"
    }
    lappend lines "quit" ".endc" ".end"
    return [list $lines $probes]
}

# Levels that ngspice printed, by probe name; every probe must be there and be a number
proc nodes::levels {log probes} {
    set found {}
    foreach line [split $log "\n"] {
        if {[regexp {^\s*(p_\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf}} {
                error "ngspice printed '$value' for $name, which is no number"
            }
            dict set found [string tolower $name] $value
        }
    }
    foreach name [dict keys $probes] {
        if {![dict exists $found $name]} { error "ngspice printed no level of $name" }
    }
    return $found
}

# Share of the supply by which a level stands from its expected rail
proc nodes::away {volts expected vdd} {
    expr {$expected ? ($vdd - $volts) / $vdd : abs($volts) / $vdd}
}

# The worst row of each cell and node: rows are {cell node corner vector share}
proc nodes::worst {rows} {
    set worst {}
    foreach row $rows {
        lassign $row cell node
        set key [list $cell $node]
        if {![dict exists $worst $key] || [lindex $row 4] > [lindex [dict get $worst $key] 4]} {
            dict set worst $key $row
        }
    }
    return [dict values $worst]
}

# Rows that stand more than the limit from their rails
proc nodes::failed {rows} {
    variable limit
    lmap row $rows { expr {[lindex $row 4] > $limit ? $row : [continue]} }
}

# Text of a vector, as A=0 B=1
proc nodes::vector_text {vector} {
    join [lmap pair $vector { join $pair = }] " "
}

if {[info script] eq $::argv0} {
    if {$argc < 1} { fail "usage: tclsh scripts/benches/node_levels.tcl OUTPUT ?CORNER...?" }
    set output [lindex $argv 0]
    set corners [chosen_corners [lrange $argv 1 end]]

    # Cells of the list whose descriptions name internal nodes, flops apart
    set cells {}
    set flops {}
    foreach cell [described_cells] {
        if {[catch {char::read_description [file join $root cells $cell $cell.char]} description]} { fail $description }
        if {[dict size [dict get $description nodes]] == 0} { continue }
        set netlist [file join $root build extracted $cell.spice]
        if {[catch {char::ports $netlist $cell} ports]} { fail $ports }
        if {[char::sequential $description]} {
            lappend flops [list $cell $netlist $ports $description]
        } else {
            lappend cells [list $cell $netlist $ports $description]
        }
    }
    if {[llength $cells] + [llength $flops] == 0} { fail "no cell of the list names an internal node in its description" }
    set unit_netlist [file join $root build extracted dt_inv_1.spice]
    if {[catch {char::ports $unit_netlist dt_inv_1} unit_ports]} { fail $unit_ports }

    set rows {}
    foreach corner_name $corners {
        set corner [dict merge [corner_of $corner_name] [dict create name $corner_name]]
        set vdd [dict get $corner vdd]
        set runs {}
        if {[llength $cells]} { lappend runs nodes [nodes::deck $corner [model_header $corner_name] $cells $unit_netlist $unit_ports] }
        if {[llength $flops]} { lappend runs flops [nodes::flop_deck $corner [model_header $corner_name] $flops $unit_netlist $unit_ports] }
        foreach {stem run} $runs {
            lassign $run lines probes
            if {[catch {char::simulate [file join $root build nodes $corner_name] $stem $lines} log]} { fail "$corner_name: $log" }
            if {[catch {nodes::levels $log $probes} levels]} { fail "$corner_name: $levels" }
            dict for {name probe} $probes {
                lassign $probe cell node vector expected
                lappend rows [list $cell $node $corner_name $vector [nodes::away [dict get $levels $name] $expected $vdd]]
            }
        }
    }

    # Report each cell and node at each corner, worst vector first
    set lines [list "Internal node levels, generated by scripts/benches/node_levels.tcl" "" \
        [format "%-10s %-5s %-14s %-18s %8s" cell node corner "worst vector" "away (%)"]]
    set failed {}
    foreach corner_name $corners {
        foreach row [nodes::worst [lsearch -all -inline -index 2 $rows $corner_name]] {
            lassign $row cell node - vector share
            lappend lines [format "%-10s %-5s %-14s %-18s %8.2f" $cell $node $corner_name [nodes::vector_text $vector] [expr {100 * $share}]]
        }
    }
    foreach row [nodes::failed $rows] {
        lassign $row cell node corner_name vector share
        lappend failed "$cell $node at $corner_name, [nodes::vector_text $vector] ([format %.2f [expr {100 * $share}]] %)"
    }
    write_text $output "[join $lines "\n"]\n"
    puts [join $lines "\n"]
    if {[llength $failed]} { fail "internal nodes stand more than 10 % from their rails: [join $failed {, }]" }
    puts "node_levels: every internal node is within 10 % of its rail, wrote $output"
}
