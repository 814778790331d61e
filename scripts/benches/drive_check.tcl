# Drive check: dt_inv_1 driving one input of every cell
# A DT input draws body current from its driver. Each input must either leave a dt_inv_1 driving it
# alone within 10 % of its expected rail, or carry a fanout_load above dt_inv_1's max_fanout at that
# corner, so that no block may wire it from dt_inv_1.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] common.tcl]
source [file join [file dirname $here] liberty library.tcl]
source [file join [file dirname $here] characterise engine.tcl]
set root [file dirname [file dirname $here]]

namespace eval drive {
    variable limit 0.1
}

# A .nodeset line that holds a flop instance's nodes at a state, for a latch's DC may land on
# either value or between them
proc drive::nodeset {description state instance vdd} {
    if {[dict size [dict get $description nodes]] == 0} { error "the flop's description gives no node lines, so nothing holds it in a state" }
    set levels {}
    dict for {node expression} [dict get $description nodes] {
        lappend levels "v($instance.$node)=[expr {[char::function_value $expression $state] * $vdd}]"
    }
    return ".nodeset [join $levels " "]"
}

# Deck lines: for each cell input and each level of dt_inv_1's input, a dt_inv_1 driving that input.
# A flop is held by .nodeset at the state with the driven input at its expected level, the other
# inputs low and the stored value 0; with CLK low, D drives the master while it is transparent.
proc drive::deck {corner models cells unit_ports} {
    set lines [list "* dt_inv_1 driving one input of each cell, [dict get $corner name]" \
        ".include \"$models\"" ".temp [dict get $corner temp]" \
        "vsupply vpwr 0 [dict get $corner vdd]"]
    set probes {}
    foreach entry $cells {
        lassign $entry cell netlist ports description
        lappend lines ".include \"$netlist\""
    }
    foreach entry $cells {
        lassign $entry cell netlist ports description
        set inputs [dict get $description inputs]
        foreach pin $inputs {
            foreach level {0 1} {
                set tag [string tolower "${cell}_${pin}_$level"]
                lappend lines "x${tag}_driver [join [char::unit_nodes $unit_ports [expr {$level ? "vpwr" : 0}] $tag vpwr] " "] dt_inv_1"
                set others [lmap other $inputs { expr {$other eq $pin ? [continue] : [list $other 0]} }]
                set nodes [char::vector_nodes $ports $others vpwr ${tag}_cell]
                set nodes [lmap port $ports node $nodes { expr {$port eq $pin ? $tag : $node} }]
                lappend lines "x${tag}_cell [join $nodes " "] $cell"
                if {[char::sequential $description]} {
                    set state [concat [list [list $pin [expr {1 - $level}]]] $others [list [list [dict get $description state] 0]]]
                    if {[catch {drive::nodeset $description $state x${tag}_cell [dict get $corner vdd]} line]} { error "$cell: $line" }
                    lappend lines $line
                }
                # The driver's output should sit at the other rail from its own input
                dict set probes $tag [list $cell $pin [expr {1 - $level}]]
            }
        }
    }
    lappend lines ".control" "op" {*}[lmap tag [dict keys $probes] { string cat "print v($tag)" }] "quit" ".endc" ".end"
    return [list $lines $probes]
}

# Levels printed by ngspice, by node
proc drive::levels {log probes} {
    set found {}
    foreach line [split $log "\n"] {
        if {[regexp {^\s*v\((\w+)\)\s*=\s*(\S+)\s*$} $line -> node value]} {
            if {![liberty::number $value]} { error "ngspice printed '$value' for v($node), which is no number" }
            dict set found [string tolower $node] $value
        }
    }
    foreach tag [dict keys $probes] {
        if {![dict exists $found $tag]} { error "ngspice printed no level of $tag" }
    }
    return $found
}

# Verdict of one input: {share allowed wiring-forbidden passed}
proc drive::verdict {volts expected vdd fanout_load max_fanout} {
    variable limit
    set share [expr {$expected ? ($vdd - $volts) / $vdd : $volts / $vdd}]
    set forbidden [expr {$fanout_load > $max_fanout}]
    list $share $forbidden [expr {$share <= $limit || $forbidden}]
}

if {[info script] eq $::argv0} {
    if {$argc < 1} { fail "usage: tclsh scripts/benches/drive_check.tcl OUTPUT ?CORNER...?" }
    set output [lindex $argv 0]
    set corners [chosen_corners [lrange $argv 1 end]]
    set names [described_cells]
    set rows {}
    set failed {}
    foreach corner_name $corners {
        set corner [dict merge [corner_of $corner_name] [dict create name $corner_name]]
        set vdd [dict get $corner vdd]
        set liberty_path [file join $root build lib reed_slice__$corner_name.lib]
        if {[catch {liberty::read $liberty_path} library]} { fail $library }
        if {![dict exists $library cells dt_inv_1 pins Y max_fanout]} { fail "$liberty_path gives dt_inv_1 no max_fanout" }
        set max_fanout [dict get $library cells dt_inv_1 pins Y max_fanout]
        set cells {}
        foreach cell $names {
            set netlist [file join $root build extracted $cell.spice]
            if {[catch {char::ports $netlist $cell} ports]} { fail $ports }
            if {[catch {char::read_description [file join $root cells $cell $cell.char]} description]} { fail $description }
            lappend cells [list $cell $netlist $ports $description]
        }
        set unit_ports [lindex [lsearch -index 0 -inline $cells dt_inv_1] 2]
        if {$unit_ports eq ""} { fail "dt_inv_1 is not in the cell list" }
        if {[catch {drive::deck $corner [model_header $corner_name] $cells $unit_ports} deck]} { fail "$corner_name: $deck" }
        lassign $deck lines probes
        if {[catch {char::simulate [file join $root build drive $corner_name] drive $lines} log]} { fail "$corner_name: $log" }
        if {[catch {drive::levels $log $probes} levels]} { fail "$corner_name: $levels" }
        dict for {tag probe} $probes {
            lassign $probe cell pin expected
            if {![dict exists $library cells $cell pins $pin fanout_load]} { fail "$liberty_path gives $cell pin $pin no fanout_load" }
            set fanout_load [dict get $library cells $cell pins $pin fanout_load]
            lassign [drive::verdict [dict get $levels $tag] $expected $vdd $fanout_load $max_fanout] share forbidden passed
            set verdict [expr {$share <= $drive::limit ? "within" : ($forbidden ? "forbidden" : "FAILED")}]
            lappend rows [format "%-14s %-12s %-4s %-5s %8.2f %12s %11s  %s" $corner_name $cell $pin [expr {$expected ? "high" : "low"}] \
                [expr {100 * $share}] $fanout_load $max_fanout $verdict]
            if {!$passed} { lappend failed "$cell $pin at $corner_name ([format %.2f [expr {100 * $share}]] %)" }
        }
    }
    write_text $output "Drive check, generated by scripts/benches/drive_check.tcl\n\n[format "%-14s %-12s %-4s %-5s %8s %12s %11s  %s" corner cell pin level "away (%)" fanout_load max_fanout verdict]\n[join $rows "\n"]\n"
    puts [join $rows "\n"]
    if {[llength $failed]} { fail "dt_inv_1 driving one input leaves 10 % of its rail and may still be wired: [join $failed {, }]" }
    puts "drive_check: every input holds a lone dt_inv_1 within 10 % or is barred from it, wrote $output"
}
