# Margin bench decks

source [file join [file dirname [file dirname [file normalize [info script]]]] characterise engine.tcl]

namespace eval margins {
    # Inputs of dt_inv_1 that load every output
    variable load_count 4
    # Share of the supply an output may stand from its expected rail
    variable limit 0.1

    # Clock phase of a flop's level run at the corner's supply, and of its lowest-supply runs, which
    # reach supplies where one capture takes hundreds of microseconds at ss_000C_0v45
    variable level_phase 20e-6
    variable supply_phase 2e-3
    # A flop's runs take the characteriser's tolerances, because the default ones let a latch flip
    # at a fast corner's clock edge in a run stepped for the phase
    variable options ".option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15 vntol=1e-7"

    # Halvings of the lowest-supply search, from the corner's supply down to the floor
    variable supply_steps 8
    variable supply_floor 0.05
}

# Port order of a cell's subcircuit in its CDL
proc margins::ports {path cell} {
    if {![file readable $path]} { error "no schematic at $path" }
    set handle [open $path r]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} { error "$path holds no subcircuit $cell" }
    return [regexp -inline -all {\S+} $ports]
}

# Node of a net in the deck
proc margins::node {args} {
    string tolower [join $args _]
}

# Instance lines of one cell in one input vector, each output under four dt_inv_1 inputs. With
# drivers, each input is driven by its driver, whose own input comes from a dt_inv_1 on a rail;
# without, each input is tied to its rail.
proc margins::instances {cell ports description vector index unit_ports {drivers {}}} {
    variable load_count
    foreach port $ports {
        if {$port ni [concat [dict get $description inputs] [dict get $description outputs] VPWR VGND]} {
            error "$cell has the port $port, which its description does not name"
        }
    }
    set text [expr {[llength $vector] ? [join [lmap pair $vector { join $pair = }] " "] : "no inputs"}]
    set lines [list "* $cell, $text"]
    if {[dict size $drivers]} {
        set driven {}
        foreach pair $vector {
            lassign $pair pin level
            set driver [pin_driver $drivers $cell $pin]
            set pin_node [node $cell $index $pin]
            set source [expr {[source_level $driver $level] ? "vpwr" : 0}]
            lappend lines {*}[chain $pin_node $source $driver $unit_ports]
            lappend driven [list $pin $pin_node]
        }
        set nodes [lmap port $ports {
            switch -- $port {
                VPWR { string cat vpwr }
                VGND { string cat 0 }
                default { expr {[dict exists $driven $port] ? [dict get $driven $port] : [node $cell $index $port]} }
            }
        }]
    } else {
        set nodes [char::vector_nodes $ports $vector vpwr [node $cell $index]]
    }
    lappend lines "x[node $cell $index] [join $nodes " "] $cell"
    foreach output [dict get $description outputs] {
        set driven [node $cell $index $output]
        for {set k 1} {$k <= $load_count} {incr k} {
            lappend lines "x${driven}_l$k [join [char::unit_nodes $unit_ports $driven ${driven}_l$k vpwr] " "] dt_inv_1"
        }
    }
    return $lines
}

# A flop run, driven by sources of its own with each output loaded like every output, as lines and
# its outputs' nodes. Its nodes start by .ic with CLK low and D at the stored value. Each pin's
# waveform is a list of {time level} in phases of the run, and the supply parameter scales every
# level, so that a lowest-supply run can change it.
proc margins::flop_run {cell ports description tag stored waves unit_ports supply phase {drivers {}}} {
    variable load_count
    set lines {}
    foreach pin [dict get $description inputs] {
        set node [node $tag $pin]
        set points {}
        foreach {at level} [dict get $waves $pin] {
            if {[llength $points]} { lappend points [format %.6g [expr {$at * $phase}]] [lindex $points end] }
            lappend points [format %.6g [expr {($at + ($at ? 0.01 : 0)) * $phase}]] $level
        }
        lappend lines "v${node}_unit ${node}_unit 0 pwl([join $points " "])"
        if {[dict size $drivers]} {
            # The source feeds the chain at the level that leaves the pin on its waveform
            set driver [pin_driver $drivers $cell $pin]
            set shape [expr {[source_level $driver 1] ? "v(${node}_unit)" : "(1 - v(${node}_unit))"}]
            lappend lines "b${node}_source ${node}_source 0 v = $shape * {$supply}" {*}[chain $node ${node}_source $driver $unit_ports]
        } else {
            lappend lines "b$node $node 0 v = v(${node}_unit) * {$supply}"
        }
    }
    set nodes [lmap port $ports {
        switch -- $port {
            VPWR { string cat vpwr }
            VGND { string cat 0 }
            default { node $tag $port }
        }
    }]
    set initial [list [list [dict get $description clock] 0] [list [dict get $description state] $stored]]
    foreach pin [dict get $description inputs] {
        if {$pin ne [dict get $description clock]} { lappend initial [list $pin $stored] }
    }
    set values {}
    dict for {name expression} [dict get $description nodes] {
        lappend values "v(x$tag.$name)=\{[char::function_value $expression $initial] * $supply\}"
    }
    lappend lines "x$tag [join $nodes " "] $cell" ".ic [join $values " "]"
    set outputs {}
    foreach output [dict get $description outputs] {
        set driven [node $tag $output]
        for {set k 1} {$k <= $load_count} {incr k} {
            lappend lines "x${driven}_l$k [join [char::unit_nodes $unit_ports $driven ${driven}_l$k vpwr] " "] dt_inv_1"
        }
        lappend outputs $driven
    }
    return [list $lines $outputs]
}

# A flop's level runs: one for each state of CLK, D and the stored value. CLK rises at one phase to
# store the value and, for a state with CLK low, falls at two; D moves to its own level at two and a
# half; the outputs are read at four. Returns the lines and each output with its expected rail.
proc margins::flop_levels {cell ports description unit_ports {drivers {}}} {
    variable level_phase
    set clock [dict get $description clock]
    set lines {}
    set expected {}
    set index 0
    foreach state [char::states $description] {
        set levels [dict create {*}[concat {*}$state]]
        set stored [dict get $levels [dict get $description state]]
        set waves [dict create $clock [expr {[dict get $levels $clock] ? {0 0 1 1} : {0 0 1 1 2 0}}]]
        foreach pin [dict get $description inputs] {
            if {$pin ne $clock} { dict set waves $pin [list 0 $stored 2.5 [dict get $levels $pin]] }
        }
        lassign [flop_run $cell $ports $description [node $cell $index] $stored $waves $unit_ports vdd $level_phase $drivers] run outputs
        lappend lines "" "* $cell, [join [lmap pair $state { join $pair = }] " "]" {*}$run
        foreach output [dict get $description outputs] node $outputs {
            lappend expected [list $node [char::function_value [dict get $description functions $output] $state]]
        }
        incr index
    }
    return [list $lines $expected]
}

# A flop's lowest-supply runs: it captures each value from the other one, holds it with D moved
# back while CLK is high and again while CLK is low, and its outputs are read at the end of each
# phase. Returns the lines and each output with its expected rail and the times it is read.
proc margins::flop_captures {cell ports description unit_ports} {
    variable supply_phase
    set clock [dict get $description clock]
    set lines {}
    set expected {}
    foreach value {0 1} {
        set other [expr {!$value}]
        set waves [dict create $clock {0 0 1 1 2 0}]
        foreach pin [dict get $description inputs] {
            if {$pin ne $clock} { dict set waves $pin [list 0 $other 0.5 $value 1.5 $other] }
        }
        set tag [node $cell capture $value]
        lassign [flop_run $cell $ports $description $tag $other $waves $unit_ports trial $supply_phase] run outputs
        lappend lines "" "* $cell, capturing $value" {*}$run
        set state [list [list [dict get $description state] $value]]
        foreach pin [dict get $description inputs] { lappend state [list $pin 0] }
        foreach output [dict get $description outputs] node $outputs {
            set rail [char::function_value [dict get $description functions $output] $state]
            lappend expected [list $node $rail [expr {1.95 * $supply_phase}] [expr {2.95 * $supply_phase}]]
        }
    }
    return [list $lines $expected]
}

# A dict's pairs as a list of {name value} pairs
proc margins::dict_pairs {values} {
    set pairs {}
    dict for {name value} $values { lappend pairs [list $name $value] }
    return $pairs
}

# Each output of a cell in each vector, with the rail it should reach: {node expected}
proc margins::outputs {cell description} {
    set found {}
    set index 0
    foreach vector [char::vectors [dict get $description inputs]] {
        foreach output [dict get $description outputs] {
            lappend found [list [node $cell $index $output] [char::function_value [dict get $description functions $output] $vector]]
        }
        incr index
    }
    return $found
}

# Control lines that set name to the element-wise greatest share of the supply by which
# the outputs expected at one rail stand from it
proc margins::greatest {name outputs rail} {
    set lines [list "let $name = 0 * supply"]
    foreach pair $outputs {
        lassign $pair node expected
        if {$expected != $rail} { continue }
        set away [expr {$rail ? "(supply - v($node)) / supply" : "abs(v($node)) / supply"}]
        lappend lines "let away = $away" "let $name = ($name + away + abs($name - away)) / 2"
    }
    return $lines
}

# Text of one deck: levels or vddmin, over the cells given as {cell description ports}. The levels
# deck drives every input by its driver in drivers (see margins::drivers).
proc margins::deck {kind cells unit_ports generator {drivers {}}} {
    variable options
    variable limit
    variable level_phase
    variable supply_phase
    variable supply_steps
    variable supply_floor
    set titles {
        levels "Output levels under a load of four dt_inv_1 inputs"
        vddmin "Lowest working supply under a load of four dt_inv_1 inputs"
    }
    if {![dict exists $titles $kind]} { error "no deck of the kind $kind" }
    if {$kind eq "levels" && ![dict size $drivers]} { error "the levels deck needs a driver for every input" }
    if {$kind ne "levels"} { set drivers {} }
    set combinational [lmap entry $cells { expr {[char::sequential [lindex $entry 1]] ? [continue] : $entry} }]
    set flops [lmap entry $cells { expr {[char::sequential [lindex $entry 1]] ? $entry : [continue]} }]
    set lines [list "* [dict get $titles $kind]" \
        "* Generated by $generator from the cell list and each cell's description and schematic; do not edit by hand." \
        "* Each output is judged against the rail that its input vector should give, never the nearer one."]
    if {$kind eq "levels"} {
        lappend lines "* Each input is driven by a dt_inv_1, or by the weakest cell that Liberty lets drive it where it" \
            "* bars a dt_inv_1, and that driver's own input comes from a dt_inv_1 on a rail."
        set stronger [lsort -unique [lmap {key driver} $drivers { expr {[lindex $driver 0] eq "dt_inv_1" ? [continue] : "[join $key " "] from [lindex $driver 0]"} }]]
        if {[llength $stronger]} { lappend lines "* Driven by a stronger cell: [join $stronger ", "]." }
    }
    if {$kind eq "vddmin"} {
        lappend lines "* The supply is swept down from the corner's value in 5 mV steps. A cell's figure is the last" \
            "* supply before the first at which any of its outputs leaves [expr {round($limit * 100)}] % of its expected rail. No line is" \
            "* printed for a cell that already fails at the corner's own supply, so its row fails."
        if {[llength $flops]} {
            lappend lines "* A flop captures 0 and 1, each from the other, and holds each through both clock phases. Its" \
                "* supply is halved $supply_steps times between [format %g $supply_floor] V and the corner's, from runs at the corner's own." \
                "* Its figure is the lowest supply that passed, and none is printed when the corner's own fails."
        }
    } elseif {[llength $flops]} {
        lappend lines "* A flop is set in each state of CLK, D and its stored value by a transient run, and its outputs" \
            "* are read at the end of the run."
    }
    if {[llength $flops]} { lappend lines "" $options }
    if {[llength $flops] && $kind eq "vddmin"} {
        lappend lines "" ".param trial={vdd}" "vsupply vpwr 0 {trial}"
    } else {
        lappend lines "" "vsupply vpwr 0 {vdd}"
    }
    foreach entry $combinational {
        lassign $entry cell description ports
        set index 0
        foreach vector [char::vectors [dict get $description inputs]] {
            lappend lines "" {*}[instances $cell $ports $description $vector $index $unit_ports $drivers]
            incr index
        }
    }
    set flop_outputs {}
    foreach entry $flops {
        lassign $entry cell description ports
        lassign [expr {$kind eq "levels" ? [flop_levels $cell $ports $description $unit_ports $drivers] : [flop_captures $cell $ports $description $unit_ports]}] run expected
        lappend lines {*}$run
        dict set flop_outputs $cell $expected
    }
    lappend lines "" ".control" "op"
    if {$kind eq "levels"} {
        lappend lines "let supply = v(vpwr)"
    } else {
        lappend lines "let start = v(vpwr)" "dc vsupply \$&start 0.05 -0.005" "let supply = v(vpwr)" "let count = length(supply)"
    }
    foreach entry $combinational {
        lassign $entry cell description ports
        set outputs [outputs $cell $description]
        lappend lines "" "* $cell" {*}[greatest high $outputs 1] {*}[greatest low $outputs 0]
        if {$kind eq "levels"} {
            lappend lines "let worst = (high + low + abs(high - low)) / 2 * 100" "let high = high * 100" "let low = low * 100" \
                "echo \"${cell}_high_pct = \$&high\"" "echo \"${cell}_low_pct = \$&low\"" "echo \"${cell}_pct = \$&worst\""
        } else {
            lappend lines "let worst = (high + low + abs(high - low)) / 2" "let index = 0" "let working = 0" \
                "while index < count" "  if worst\[index\] > $limit" "    break" "  end" \
                "  let lowest = supply\[index\]" "  let working = 1" "  let index = index + 1" "end" \
                "if working > 0" "  echo \"${cell}_v = \$&lowest\"" "end"
        }
    }
    if {[llength $flops] && $kind eq "levels"} {
        lappend lines "" "* Flops" [format "tran %.6g %.6g" [expr {$level_phase / 200}] [expr {4 * $level_phase}]] "let fsupply = v(vpwr)\[0\]"
        dict for {cell expected} $flop_outputs {
            set finals [lmap pair $expected { list "v([lindex $pair 0])\[length(v([lindex $pair 0])) - 1\]" [lindex $pair 1] }]
            lappend lines "" "* $cell" {*}[flop_greatest high $finals 1 fsupply] {*}[flop_greatest low $finals 0 fsupply] \
                "let worst = (high + low + abs(high - low)) / 2 * 100" "let high = high * 100" "let low = low * 100" \
                "echo \"${cell}_high_pct = \$&high\"" "echo \"${cell}_low_pct = \$&low\"" "echo \"${cell}_pct = \$&worst\""
        }
    }
    if {[llength $flops] && $kind eq "vddmin"} {
        # Keep the search in control variables, because each run starts a plot of its own, where the
        # vectors of the plots before are out of reach
        lappend lines "" "* Flops" "let first = v(vpwr)\[0\]" "set corner_supply = \"\$&first\""
        dict for {cell expected} $flop_outputs {
            lappend lines "" "* $cell: a run at the corner's supply, then halvings" \
                "set passing = \"\$corner_supply\"" "set failing = $supply_floor" "set step = -1" "set working = 0" \
                "while \$step < $supply_steps" \
                "  if \$step < 0" "    set trying = \"\$passing\"" "  else" "    let middle = (\$passing + \$failing) / 2" \
                "    set trying = \"\$&middle\"" "  end" \
                "  alterparam trial = \$trying" "  reset" \
                "  [format "tran %.6g %.6g" [expr {$supply_phase / 200}] [expr {3 * $supply_phase}]]" \
                "  let worst = 0"
            set k 0
            foreach entry $expected {
                lassign $entry node rail first second
                foreach at [list $first $second] {
                    incr k
                    set away [expr {$rail ? "(\$trying - level$k) / \$trying" : "abs(level$k) / \$trying"}]
                    lappend lines "  meas tran level$k find v($node) at=[format %.6g $at]" "  let away = $away" \
                        "  let worst = (worst + away + abs(worst - away)) / 2"
                }
            }
            lappend lines "  if worst > $limit" "    if \$step < 0" "      break" "    end" "    set failing = \"\$trying\"" "  else" \
                "    set passing = \"\$trying\"" "    set working = 1" "  end" "  let next = \$step + 1" "  set step = \"\$&next\"" "end" \
                "if \$working > 0" "  echo \"${cell}_v = \$passing\"" "end"
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines "\n"]\n"
}

# Control lines that set name to the greatest share of the supply by which a flop's final output
# levels expected at one rail stand from it; finals are {expression expected}
proc margins::flop_greatest {name finals rail supply} {
    set lines [list "let $name = 0"]
    foreach pair $finals {
        lassign $pair value expected
        if {$expected != $rail} { continue }
        set away [expr {$rail ? "($supply - $value) / $supply" : "abs($value) / $supply"}]
        lappend lines "let away = $away" "let $name = ($name + away + abs($name - away)) / 2"
    }
    return $lines
}

# Read the cells of the project: {cell description ports} for each cell with a description
proc margins::cells {root names} {
    set cells {}
    foreach cell $names {
        set description [char::read_description [file join $root cells $cell $cell.char]]
        lappend cells [list $cell $description [ports [file join $root cells $cell $cell.cdl] $cell]]
    }
    return $cells
}

# Cells that can drive one input: one input, one output that follows it or its complement, no
# state. Returns {cell ports description inverting} for each, in the order given.
proc margins::driver_cells {cells} {
    set found {}
    foreach entry $cells {
        lassign $entry cell description ports
        if {[char::sequential $description]} { continue }
        if {[llength [dict get $description inputs]] != 1 || [llength [dict get $description outputs]] != 1} { continue }
        set input [dict get $description inputs]
        set function [dict get $description functions [dict get $description outputs]]
        set low [char::function_value $function [list [list $input 0]]]
        set high [char::function_value $function [list [list $input 1]]]
        if {$low == $high} { continue }
        lappend found [list $cell $ports $description $low]
    }
    return $found
}

# Figure of one pin in each Liberty library read by liberty::read
proc margins::pin_figures {libraries cell pin key} {
    set figures {}
    foreach library $libraries {
        if {![dict exists $library cells $cell pins $pin $key]} { error "Liberty gives $cell pin $pin no $key" }
        set value [dict get $library cells $cell pins $pin $key]
        # A body-tied input draws no body current, so its fanout_load may be 0, but no limit may
        if {![string is double -strict $value] || $value < 0 || ($value == 0 && $key eq "max_fanout")} {
            error "Liberty gives $cell pin $pin the $key '$value'"
        }
        lappend figures $value
    }
    return $figures
}

# Driver of every input of every cell: {cell pin} -> {driver ports description inverting}. A
# dt_inv_1 drives each input unless the input's fanout_load at some corner passes dt_inv_1's
# smallest max_fanout over the corners, as in the flow libraries; then the driver cell with the
# smallest such max_fanout that holds it drives it, the earlier in the cell list on a tie.
proc margins::drivers {cells libraries} {
    if {![llength $libraries]} { error "no Liberty library to read fanout_load and max_fanout from" }
    set candidates {}
    foreach candidate [driver_cells $cells] {
        lassign $candidate driver - description
        set limit [tcl::mathfunc::min {*}[pin_figures $libraries $driver [dict get $description outputs] max_fanout]]
        lappend candidates [list $limit $candidate]
    }
    set unit [lsearch -inline -index {1 0} $candidates dt_inv_1]
    if {$unit eq ""} { error "dt_inv_1 is not among the cells, so no input has its driver" }
    set ordered [lsort -real -index 0 $candidates]
    set drivers {}
    foreach entry $cells {
        lassign $entry cell description
        foreach pin [dict get $description inputs] {
            set load [tcl::mathfunc::max {*}[pin_figures $libraries $cell $pin fanout_load]]
            set chosen [expr {$load <= [lindex $unit 0] ? $unit : ""}]
            if {$chosen eq ""} {
                foreach candidate $ordered {
                    if {$load <= [lindex $candidate 0]} { set chosen $candidate; break }
                }
            }
            if {$chosen eq ""} { error "no cell may drive $cell pin $pin, whose fanout_load reaches $load" }
            dict set drivers [list $cell $pin] [lindex $chosen 1]
        }
    }
    return $drivers
}

# Driver of one pin from the drivers dict
proc margins::pin_driver {drivers cell pin} {
    if {![dict exists $drivers [list $cell $pin]]} { error "no driver for $cell pin $pin" }
    dict get $drivers [list $cell $pin]
}

# Level of the rail that feeds a driver's first dt_inv_1 so that the pin sits at level
proc margins::source_level {driver level} {
    expr {!($level ^ [lindex $driver 3])}
}

# Lines of one driven pin: a dt_inv_1 from the source node, then the driver onto the pin's node
proc margins::chain {node source driver unit_ports} {
    lassign $driver cell ports description
    set input [dict get $description inputs]
    set output [dict get $description outputs]
    set nodes [lmap port $ports {
        switch -- $port {
            VPWR { string cat vpwr }
            VGND { string cat 0 }
            default {
                if {$port eq $input} {
                    string cat ${node}_first
                } elseif {$port eq $output} {
                    set node
                } else {
                    error "$cell has the port $port, which a driver cannot wire"
                }
            }
        }
    }]
    list "x${node}_first [join [char::unit_nodes $unit_ports $source ${node}_first vpwr] " "] dt_inv_1" \
        "x${node}_driver [join $nodes " "] $cell"
}
