# Characterisation procedures

namespace eval char {
    # Index grid shared by every cell and corner.
    # Loads are multiples of one dt_inv_1 input, 7.44 fF at tt_025C_0v50 (charge over swing; the DT
    # bodies' junctions make up most of it), from a quarter of one input to sixteen inputs, which is
    # four dt_inv_4. Slews are those that the library's own outputs make over those loads: dt_inv_1
    # gives about 1.3 ns at ff_070C_0v55 with a light load and over 1 us at ss_000C_0v45 with
    # four inputs or more, so the index runs from 0.6 ns to 2.4 us in steps of four.
    variable unit_load 7.44e-15
    variable load_multiples {0.25 1 2 4 8 16}
    variable slews {0.6e-9 2.4e-9 9.6e-9 38e-9 150e-9 600e-9 2400e-9}

    # A flop's setup and hold grid takes these slews of the index, for CLK and for D
    variable constraint_indices {1 3 5}

    # Share of the swing that the thresholds mark
    variable low_mark 0.2
    variable middle_mark 0.5
    variable high_mark 0.8

    # An output counts as settled within this share of the swing from its rail
    variable settled 0.02
    # Windows grow by this factor for a trial that has not settled, at most this many times
    variable growth 4
    variable retries 3
    # Samples a window is cut into at the least, and at the most. The most bounds a slow input's
    # trial with a light load, where the output edge is short beside the window; at 2000 the
    # tables of dt_pnor3_1 at tt_025C_0v50 moved by under 0.25 % against no bound.
    variable samples 400
    variable most_samples 2000

    # Shares of its own swing at which a driver waveform gives the time of an edge. The ends stop
    # short of 0 and 1 because a sub-threshold edge nears its rail without end; a reader stretches
    # the shares to run from 0 to 1, as signoff does.
    variable shape_shares {0.005 0.02 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.85 0.9 0.95 0.98 0.995}

    # Input capacitance is the delay-equivalent figure, never below the least charge over the swing
    # divided by the factor that signoff's arcs check allows, with a margin above that floor
    variable charge_factor 1.35
    variable charge_margin 0.05
}

proc char::loads {} {
    variable unit_load
    variable load_multiples
    lmap multiple $load_multiples { expr {$multiple * $unit_load} }
}

# Read a cell description: inputs, outputs, one function line per output, and a node line for each
# net inside the cell whose level is checked, with the expression of the level it should hold. A
# flop adds its clock (rising edge), the expression of its next state and the name of its state,
# which its functions and node expressions may use beside the inputs.
proc char::read_description {path} {
    if {![file readable $path]} { error "no cell description at $path" }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set description [dict create inputs {} outputs {} functions {} nodes {}]
    set row 0
    foreach line $lines {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set words [regexp -inline -all {\S+} $line]
        switch -- [lindex $words 0] {
            inputs - outputs {
                if {[llength $words] < 2} { error "$path line $row names no pin" }
                dict set description [lindex $words 0] [lrange $words 1 end]
            }
            function {
                if {[llength $words] < 3} { error "$path line $row is not: function OUTPUT EXPRESSION" }
                dict set description functions [lindex $words 1] [join [lrange $words 2 end] " "]
            }
            node {
                if {[llength $words] < 3} { error "$path line $row is not: node NAME EXPRESSION" }
                dict set description nodes [lindex $words 1] [join [lrange $words 2 end] " "]
            }
            clock - state {
                if {[llength $words] != 2} { error "$path line $row is not: [lindex $words 0] NAME" }
                dict set description [lindex $words 0] [lindex $words 1]
            }
            next_state {
                if {[llength $words] < 2} { error "$path line $row is not: next_state EXPRESSION" }
                dict set description next_state [join [lrange $words 1 end] " "]
            }
            default { error "$path line $row is not a description line: $line" }
        }
    }
    if {[llength [dict get $description outputs]] == 0} { error "$path names no outputs" }
    set sequential [lmap key {clock next_state state} { dict exists $description $key }]
    if {$sequential ni {{0 0 0} {1 1 1}}} { error "$path must give all of clock, next_state and state, or none" }
    set names [dict get $description inputs]
    if {[sequential $description]} {
        if {[dict get $description clock] ni $names} { error "$path names the clock [dict get $description clock], which is no input" }
        if {[dict get $description state] in [concat $names [dict get $description outputs]]} { error "$path names the state [dict get $description state] as a pin" }
        function_value [dict get $description next_state] [lmap pin $names { list $pin 0 }]
        lappend names [dict get $description state]
    }
    foreach output [dict get $description outputs] {
        if {![dict exists $description functions $output]} { error "$path gives no function for $output" }
        set function [dict get $description functions $output]
        function_value $function [lmap pin $names { list $pin 0 }]
        # Only a tie cell has no inputs, and each of its outputs is a constant
        if {[llength [dict get $description inputs]] == 0 && $function ni {0 1}} {
            error "$path names no inputs, so the function of $output must be 0 or 1"
        }
    }
    dict for {node expression} [dict get $description nodes] {
        if {$node in [concat [dict get $description inputs] [dict get $description outputs]]} {
            error "$path names the pin $node as a node; a node line is for a net inside the cell"
        }
        function_value $expression [lmap pin $names { list $pin 0 }]
    }
    return $description
}

# Whether a description is of a flop
proc char::sequential {description} {
    dict exists $description clock
}

# Every state of a cell, as lists of {name level} pairs: the input vectors, and for a flop each of
# them with each stored value
proc char::states {description} {
    set names [dict get $description inputs]
    if {[sequential $description]} { lappend names [dict get $description state] }
    vectors $names
}

# Evaluate a Liberty function on 0 and 1 levels given as a list of {pin level} pairs
proc char::function_value {expression levels} {
    set values [dict create {*}[concat {*}$levels]]
    set tokens [regexp -inline -all {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()*+']|\S} $expression]
    set tcl ""
    foreach token $tokens {
        switch -regexp -- $token {
            {^[01]$} { append tcl $token }
            {^[A-Za-z_]} {
                if {![dict exists $values $token]} { error "the function $expression names $token, which is no input" }
                append tcl [dict get $values $token]
            }
            {^!$} { append tcl "!" }
            {^[&*]$} { append tcl "&&" }
            {^[|+]$} { append tcl "||" }
            {^\^$} { append tcl "^" }
            {^[()]$} { append tcl $token }
            default { error "the function $expression holds $token, which is not read here" }
        }
        append tcl " "
    }
    if {[catch {expr $tcl} value]} { error "the function $expression does not parse" }
    return [expr {$value ? 1 : 0}]
}

# Every input vector of the inputs, as lists of {pin level} pairs
proc char::vectors {inputs} {
    set vectors [list {}]
    foreach pin $inputs {
        set grown {}
        foreach vector $vectors {
            lappend grown [concat $vector [list [list $pin 0]]] [concat $vector [list [list $pin 1]]]
        }
        set vectors $grown
    }
    return $vectors
}

# Nodes of a cell's ports in one input vector: the rails, each input tied to the supply or ground
# by its level, and every other port on a node of the prefix and its own name
proc char::vector_nodes {ports vector supply prefix} {
    set levels [dict create {*}[concat {*}$vector]]
    lmap port $ports {
        if {$port eq "VPWR"} {
            set supply
        } elseif {$port eq "VGND"} {
            string cat 0
        } elseif {[dict exists $levels $port]} {
            expr {[dict get $levels $port] ? $supply : 0}
        } else {
            string tolower ${prefix}_$port
        }
    }
}

# Nodes of a dt_inv_1 used as a load or a driver, wired by its own port order
proc char::unit_nodes {ports input output supply} {
    lmap port $ports {
        switch -- $port {
            A { set input }
            Y { set output }
            VPWR { set supply }
            VGND { string cat 0 }
            default { error "dt_inv_1 has the port $port, which a load or driver cannot wire" }
        }
    }
}

# The timing arcs of a combinational cell: for each output and input, the side states that let
# the input move the output, each with the output edge that a rising input gives
proc char::arcs {description} {
    set arcs {}
    set inputs [dict get $description inputs]
    foreach output [dict get $description outputs] {
        set function [dict get $description functions $output]
        foreach pin $inputs {
            set others [lsearch -all -inline -not -exact $inputs $pin]
            set states {}
            set senses {}
            foreach side [vectors $others] {
                set low [function_value $function [concat $side [list [list $pin 0]]]]
                set high [function_value $function [concat $side [list [list $pin 1]]]]
                if {$low == $high} { continue }
                lappend states [list side $side rising_gives [expr {$high ? "rise" : "fall"}]]
                lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
            }
            if {[llength $states] == 0} { continue }
            set senses [lsort -unique $senses]
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            lappend arcs [dict create pin $output related $pin sense $sense states $states]
        }
    }
    return $arcs
}

# Port order of a cell's subcircuit in a netlist
proc char::ports {netlist cell} {
    if {![file readable $netlist]} { error "no extracted netlist at $netlist (run make extract)" }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$netlist holds no subcircuit $cell"
    }
    return [regexp -inline -all {\S+} $ports]
}

# Points of a straight-ramp input edge: the share of the swing from low_mark to high_mark takes
# the slew, and the middle of the edge falls at the given time
proc char::ramp {level_from level_to slew middle} {
    variable low_mark
    variable high_mark
    set length [expr {$slew / ($high_mark - $low_mark)}]
    set begin [expr {$middle - $length / 2.0}]
    return [list 0 $level_from $begin $level_from [expr {$begin + $length}] $level_to]
}

# Time of the first crossing of a level in one direction, by linear interpolation; "" if none
proc char::crossing {times values level direction {after -1e99}} {
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $after} { continue }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$direction eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times [expr {$i - 1}]]
            return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return ""
}

# Charge a source delivered beyond its standing current: the standing current is the first sample's
# until the given time and the last sample's after it, or the DC currents given, so that each state's
# own leakage is left out
proc char::charge {times currents switch_time {first ""} {last ""}} {
    if {$first eq ""} { set first [lindex $currents 0] }
    if {$last eq ""} { set last [lindex $currents end] }
    set total 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set c0 [lindex $currents [expr {$i - 1}]]
        set c1 [lindex $currents $i]
        # Split the step that holds the switch, so that each part keeps its own standing current
        if {$t0 < $switch_time && $switch_time < $t1} {
            set cs [expr {$c0 + ($c1 - $c0) * ($switch_time - $t0) / ($t1 - $t0)}]
            set total [expr {$total + (($c0 + $cs) / 2.0 - $first) * ($switch_time - $t0)}]
            set total [expr {$total + (($cs + $c1) / 2.0 - $last) * ($t1 - $switch_time)}]
            continue
        }
        set base [expr {$t1 <= $switch_time ? $first : $last}]
        set total [expr {$total + (($c0 + $c1) / 2.0 - $base) * ($t1 - $t0)}]
    }
    return $total
}

# Read a wrdata file written with wr_vecnames and wr_singlescale: {name {values} ...}
proc char::read_wave {path names {scale time}} {
    if {![file readable $path]} { error "ngspice wrote no waveform $path" }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} { error "the waveform $path is empty or truncated" }
    set header [regexp -inline -all {\S+} [lindex $lines 0]]
    set wanted [list $scale {*}$names]
    # ngspice heads a node's column v(node) or node alone, so both forms match
    set bare [lmap name [concat $header [list |] $wanted] { regsub {^v\((.*)\)$} [string tolower $name] {\1} }]
    set middle [lsearch -exact $bare |]
    if {[lrange $bare 0 $middle-1] ne [lrange $bare $middle+1 end]} {
        error "the waveform $path has columns $header, not $wanted"
    }
    set columns [dict create]
    foreach name $wanted { dict set columns $name {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] != [llength $wanted]} { error "the waveform $path line $row has [llength $fields] fields, not [llength $wanted]" }
        foreach name $wanted field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "the waveform $path line $row holds $field, which is no number"
            }
            dict lappend columns $name $field
        }
    }
    return $columns
}

# Value at x of a piecewise-linear function given by ascending xs, held flat beyond its ends
proc char::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count == 0 || $count != [llength $ys]} { error "interpolate needs as many values as points, and at least one" }
    if {$x <= [lindex $xs 0]} { return [expr {double([lindex $ys 0])}] }
    if {$x >= [lindex $xs end]} { return [expr {double([lindex $ys end])}] }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} { set low $middle } else { set high $middle }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    return [expr {double($y0) + ([lindex $ys $high] - $y0) * double($x - $x0) / ($x1 - $x0)}]
}

# Shares stretched to run from 0 to 1
proc char::stretched {shares} {
    set first [lindex $shares 0]
    set span [expr {[lindex $shares end] - $first}]
    if {$span <= 0} { error "the shares of a waveform must rise from first to last" }
    lmap share $shares { expr {($share - $first) / $span} }
}

# Last crossing of a level in one direction before a time, by linear interpolation; "" if none
proc char::crossing_before {times values level direction before} {
    set found ""
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        if {$t0 > $before} { break }
        set t1 [lindex $times $i]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$direction eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)} {
            set crossed [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
            if {$crossed <= $before} { set found $crossed }
        }
    }
    return $found
}

# Times at which an edge passes each share of its own swing, from its first to its last sample.
# Below half the swing each share takes its last crossing before the middle, and above it its first
# crossing after, so that a coupling bump ahead of the edge or behind it does not stretch the shape.
proc char::edge_shape {times values shares} {
    set from [lindex $values 0]
    set to [lindex $values end]
    if {$from == $to} { error "the edge does not move" }
    set direction [expr {$to > $from ? "rise" : "fall"}]
    set middle [crossing $times $values [expr {($from + $to) / 2.0}] $direction]
    if {$middle eq ""} { error "the edge never passes 50 % of its swing" }
    set found {}
    foreach share $shares {
        set level [expr {$from + $share * ($to - $from)}]
        if {$share < 0.5} {
            set crossed [crossing_before $times $values $level $direction $middle]
        } elseif {$share == 0.5} {
            set crossed $middle
        } else {
            set crossed [crossing $times $values $level $direction $middle]
        }
        if {$crossed eq ""} { error "the edge never passes [expr {100 * $share}] % of its swing" }
        lappend found $crossed
    }
    return $found
}

# Times of the 20 %, 50 % and 80 % marks of a shape
proc char::shape_marks {shares times} {
    variable low_mark
    variable middle_mark
    variable high_mark
    set stretched [stretched $shares]
    lmap mark [list $low_mark $middle_mark $high_mark] { interpolate $stretched $times $mark }
}

# Points of an input edge of a given shape, stretched so that its 20 % to 80 % time is the slew and
# its 50 % point falls at middle; returns {points lead tail}, the time it starts before middle and
# the time it goes on after it
proc char::shaped {level_from level_to slew middle shares times} {
    lassign [shape_marks $shares $times] low half high
    if {$high <= $low} { error "a waveform's times must rise with its shares" }
    set scale [expr {$slew / ($high - $low)}]
    set points {}
    foreach share [stretched $shares] time $times {
        lappend points [expr {$middle + ($time - $half) * $scale}] [expr {$level_from + $share * ($level_to - $level_from)}]
    }
    set lead [expr {($half - [lindex $times 0]) * $scale}]
    set tail [expr {([lindex $times end] - $half) * $scale}]
    if {[lindex $points 0] > 0} { set points [list 0 $level_from {*}$points] }
    return [list $points $lead $tail]
}

# Waveform rows for a slew index: for each slew, the times of the measured edge whose own
# 20 % to 80 % time is nearest by ratio; edges are {slew times} pairs
proc char::waveform_rows {slews edges shares} {
    if {[llength $edges] == 0} { error "no measured edge to shape the driver waveform" }
    set rows {}
    set chosen {}
    foreach slew $slews {
        set best ""
        foreach edge $edges {
            lassign $edge measured times
            set distance [expr {abs(log($measured / $slew))}]
            if {$best eq "" || $distance < $best} {
                set best $distance
                set pick $edge
            }
        }
        lassign $pick measured times
        set half [lindex [shape_marks $shares $times] 1]
        lappend rows [lmap time $times { expr {$time - $half} }]
        lappend chosen $measured
    }
    return [list $rows $chosen]
}

# Charge a source delivered beyond a standing current that follows the input voltage, from a
# table of the DC current at each input voltage
proc char::charge_beyond {times currents inputs volts amps} {
    set total 0.0
    set previous ""
    foreach t $times current $currents input $inputs {
        set excess [expr {$current - [interpolate $volts $amps $input]}]
        if {$previous ne ""} {
            lassign $previous t0 e0
            set total [expr {$total + ($e0 + $excess) / 2.0 * ($t - $t0)}]
        }
        set previous [list $t $excess]
    }
    return $total
}

# Load at which a row of delays over the loads reaches a delay, by linear interpolation
proc char::equivalent_load {loads row delay} {
    if {[llength $loads] != [llength $row] || [llength $loads] < 2} { error "a delay row needs one delay for each of two or more loads" }
    for {set i 1} {$i < [llength $loads]} {incr i} {
        set d0 [lindex $row $i-1]
        set d1 [lindex $row $i]
        if {$d1 <= $d0} { error "the delay row does not rise with the load" }
        if {$delay >= $d0 && $delay <= $d1} {
            set l0 [lindex $loads $i-1]
            return [expr {$l0 + ([lindex $loads $i] - $l0) * ($delay - $d0) / ($d1 - $d0)}]
        }
    }
    error "the delay [format %.4g $delay] s lies outside the row, from [format %.4g [lindex $row 0]] s to [format %.4g [lindex $row end]] s"
}

# Whether a value is a positive number; NaN is not, and Tcl raises an error when comparing it
proc char::positive {value} {
    expr {[string is double -strict $value] && ![catch {expr {$value > 0}} above] && $above}
}

# Liberty's capacitance of one input edge: the delay-equivalent figure, raised where needed to the
# least charge over the swing of every state of the other inputs, over the factor, plus the margin
proc char::pin_capacitance {equivalent charges} {
    variable charge_factor
    variable charge_margin
    if {![char::positive $equivalent]} { error "no delay-equivalent capacitance (given '$equivalent')" }
    if {[llength $charges] == 0} { error "no charge over the swing was measured" }
    foreach charge $charges {
        if {![char::positive $charge]} { error "a charge over the swing of '$charge' is no positive number" }
    }
    set floor [expr {[tcl::mathfunc::min {*}$charges] / $charge_factor * (1.0 + $charge_margin)}]
    return [expr {max($equivalent, $floor)}]
}

# Measure one edge trial: delay and transition of the output, the supply's energy and the input's charge.
# The output has settled within a share of the supply of the trial's final_level, its DC level in the
# end state, or of its rail where no level is given.
proc char::measure_edge {wave trial vdd} {
    variable low_mark
    variable middle_mark
    variable high_mark
    variable settled
    set times [dict get $wave time]
    set output [dict get $wave [dict get $trial output_probe]]
    set edge [dict get $trial output_edge]
    set final [lindex $output end]
    set target [expr {[dict exists $trial final_level] ? [dict get $trial final_level] : ($edge eq "rise" ? $vdd : 0.0)}]
    if {abs($final - $target) > $settled * $vdd} {
        return [dict create settled 0 final $final]
    }
    set middle [dict get $trial middle]
    set marks [lmap mark [list $low_mark $middle_mark $high_mark] { expr {$mark * $vdd} }]
    lassign $marks low half high
    set crossed [crossing $times $output $half $edge $middle]
    if {$crossed eq ""} { set crossed [crossing $times $output $half $edge] }
    if {$crossed eq ""} { error "trial [dict get $trial name]: the output never crosses half the supply" }
    if {$edge eq "rise"} {
        set first [crossing $times $output $low rise]
        set second [crossing $times $output $high rise $first]
    } else {
        set first [crossing $times $output $high fall]
        set second [crossing $times $output $low fall $first]
    }
    if {$first eq "" || $second eq ""} { error "trial [dict get $trial name]: the output does not pass both slew thresholds" }
    set supply [lmap value [dict get $wave [dict get $trial supply_probe]] { expr {-$value} }]
    set input [lmap value [dict get $wave [dict get $trial input_probe]] { expr {-$value} }]
    lassign [dict get $trial baseline] volts amps
    set beyond [charge_beyond $times $supply [dict get $wave [dict get $trial input_volts]] $volts $amps]
    return [dict create settled 1 \
        delay [expr {$crossed - $middle}] \
        transition [expr {abs($second - $first)}] \
        energy [expr {$vdd * $beyond}] \
        input_charge [charge $times $input $middle {*}[expr {[dict exists $trial input_dc] ? [dict get $trial input_dc] : ""}]]]
}

# The worst of several side states' measurements for one table: the greatest value of its key
proc char::worst {measurements key} {
    if {[llength $measurements] == 0} { error "no side state was measured" }
    set most ""
    foreach one $measurements {
        if {![dict exists $one $key]} { error "a side state's measurement has no $key" }
        set value [dict get $one $key]
        if {$most eq "" || $value > $most} { set most $value }
    }
    return $most
}

# The largest size of current over an input's states, given as a dict of level and amperes
proc char::largest_current {states} {
    if {[dict size $states] == 0} { error "no input state was measured" }
    set most 0.0
    dict for {level amps} $states { set most [expr {max($most, abs($amps))}] }
    return $most
}

# A dict of input currents by pin and level, keeping at each the current of larger size
proc char::keep_larger {currents pin level amps} {
    if {![dict exists $currents $pin $level] || abs($amps) > abs([dict get $currents $pin $level])} {
        dict set currents $pin $level $amps
    }
    return $currents
}

# The most loads, of the ascending counts tried, below the first count that failed; 0 if the first did
proc char::most_loads {counts failed} {
    set most 0
    foreach count [lsort -integer $counts] {
        if {$count in $failed} { break }
        set most $count
    }
    return $most
}

# Lines of an ngspice error, as signoff and the kit's users meet them
proc char::errors {log} {
    set found {}
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\M(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|is not a valid .* line|unable to open|could not find a valid modelname|^undefined parameter} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Run one ngspice deck in a folder on one thread, keeping the deck and its log there; return the log.
# A run that prints an error or exits with one fails.
proc char::simulate {folder name lines} {
    file mkdir $folder
    set handle [open [file join $folder $name.sp] w]
    puts $handle [join $lines "\n"]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec env SPICE_USERINIT_DIR=[file normalize .] ngspice -b $name.sp 2>@1} log]
    cd $here
    set handle [open [file join $folder $name.log] w]
    puts $handle $log
    close $handle
    set found [errors $log]
    if {[llength $found]} { error "ngspice failed in $name: [lindex $found 0] (see [file join $folder $name.log])" }
    if {$status} { error "ngspice exited with an error in $name (see [file join $folder $name.log])" }
    return $log
}
