# Characterisation of a flop at one corner

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] common.tcl]
source [file join $here engine.tcl]
source [file join $here bisect.tcl]
source [file join $here flop.tcl]
set root [file dirname [file dirname $here]]

# A -netlist takes another netlist of the cell, and -results another folder for the result
set usage "usage: tclsh scripts/characterise/sequential.tcl ?-netlist PATH? ?-results FOLDER? CORNER CELL"
set options [dict create -netlist "" -results ""]
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    if {![dict exists $options $option] || $value eq ""} { fail $usage }
    dict set options $option [file normalize $value]
}
if {[llength $argv] != 2} { fail $usage }
lassign $argv corner_name cell
set corner [corner_of $corner_name]
set vdd [dict get $corner vdd]
set models [model_header $corner_name]
set inputs [file join $root build char $corner_name]
set results [expr {[dict get $options -results] eq "" ? $inputs : [dict get $options -results]}]
set folder [file join $results $cell]
file mkdir $folder
set slews $char::slews
set loads [char::loads]
set constraint_slews [lmap index $char::constraint_indices { lindex $slews $index }]

# Description, netlist and ports
set netlist [expr {[dict get $options -netlist] eq "" ? [file join $root build extracted $cell.spice] : [dict get $options -netlist]}]
if {[catch {
    set description [char::read_description [file join $root cells $cell $cell.char]]
    set ports [char::ports $netlist $cell]
} message]} { fail $message }
if {![char::sequential $description]} { fail "$cell is no flop: its description gives no clock" }
set clock [dict get $description clock]
set state_name [dict get $description state]
set data_pins [lsearch -all -inline -not -exact [dict get $description inputs] $clock]
if {[llength $data_pins] != 1} { fail "$cell must have one data input beside its clock, not [llength $data_pins]" }
set data [lindex $data_pins 0]
set outputs [dict get $description outputs]
foreach pin [concat [dict get $description inputs] $outputs VPWR VGND] {
    if {$pin ni $ports} { fail "$cell has no port $pin in $netlist" }
}

# Driver waveforms and dt_inv_1's results of the corner, from the jobs that run first
set path [file join $inputs waveform.tcl]
if {![file readable $path]} { fail "no driver waveforms at $path (run the corner's -waveform job first)" }
set waveform [read_text $path]
if {[catch {dict get $waveform slews} shaped_slews] || $shaped_slews ne $slews} { fail "the driver waveforms at $path are not for the grid's slews" }
set path [file join $inputs dt_inv_1.tcl]
if {![file readable $path]} { fail "no results of dt_inv_1 at $path (characterise dt_inv_1 at this corner first)" }
set unit_result [read_text $path]
set unit_netlist [file join $root build extracted dt_inv_1.spice]
if {[catch {char::ports $unit_netlist dt_inv_1} unit_ports]} { fail $unit_ports }

# Time unit: dt_inv_1's slowest delay at the heaviest point of its tables
set unit_arc [lindex [dict get $unit_result arcs] 0]
set unit_time [expr {max([lindex [dict get $unit_arc cell_rise] end end], [lindex [dict get $unit_arc cell_fall] end end])}]
puts "characterise: $cell at $corner_name, time unit [format %.4g $unit_time] s"
set started [clock milliseconds]
proc progress {message} {
    puts [format "characterise: %s (%.1f s)" $message [expr {([clock milliseconds] - $::started) / 1000.0}]]
}

# Fixture: the flop with a source on each input, a load on each output, and .ic of its nodes in a state
proc fixture {state} {
    global cell ports netlist vdd description outputs loads
    set lines [list ".include \"$netlist\"" "vvpwr vpwr 0 $vdd"]
    foreach pin [dict get $description inputs] {
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 pwl(0 0 1 0)"
    }
    set nodes [lmap port $ports { expr {$port eq "VPWR" ? "vpwr" : ($port eq "VGND" ? 0 : [string tolower $port])} }]
    lappend lines "xflop [join $nodes " "] $cell"
    foreach pin $outputs { lappend lines "c[string tolower $pin] [string tolower $pin] 0 [lindex $loads 0]" }
    lappend lines {*}[initial_lines $state xflop .ic]
    return $lines
}

# Nodes of an instance's ports under a tag: its own supply, ground, and a node for each pin
proc tagged_nodes {tag} {
    global ports
    lmap port $ports {
        switch -- $port {
            VPWR { string cat ${tag}_vpwr }
            VGND { string cat 0 }
            default { string tolower ${tag}_$port }
        }
    }
}

# .ic or .nodeset lines that hold an instance's named nodes and outputs at a state
proc initial_lines {state instance command} {
    global description outputs vdd
    set levels {}
    dict for {node expression} [dict get $description nodes] {
        lappend levels "v($instance.$node)=[expr {[char::function_value $expression $state] * $vdd}]"
    }
    return [list "$command [join $levels " "]"]
}

# Header of a session's deck
proc deck_header {title lines} {
    global models corner
    return [list "* $title" ".include \"$models\"" ".temp [dict get $corner temp]" \
        ".option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15 vntol=1e-7" {*}$lines]
}

# Points of an input edge of the library's shape: {points lead tail}
proc edge {level_from level_to slew middle} {
    global waveform slews
    set index [lsearch -exact -real $slews $slew]
    set kind [expr {$level_to > $level_from ? "rise" : "fall"}]
    if {$index >= 0} {
        return [char::shaped $level_from $level_to $slew $middle [dict get $waveform shares] [lindex [dict get $waveform $kind] $index]]
    }
    error "no driver waveform for a slew of $slew s"
}

# Alter line of a pin's source from a list of points
proc source_line {pin points} {
    return "alter @v[string tolower $pin]\[pwl\] = \[ [join [lmap value $points { format %.12g $value }] " "] \]"
}

# Points of one pin's waveform from a start level and edges {level_from level_to slew middle}, each
# edge added to the level before it, so that edges closer than their own length still give a pulse
# of the right width at half the swing
proc pin_points {start edges} {
    global vdd
    set shapes {}
    set times {0.0}
    foreach one $edges {
        lassign $one from to slew middle
        lassign [edge [expr {$from * $vdd}] [expr {$to * $vdd}] $slew $middle] shape
        lappend shapes [list [expr {$from * $vdd}] [expr {$to * $vdd}] $shape]
        foreach {t v} $shape { lappend times $t }
    }
    set points {}
    foreach t [lsort -real -unique $times] {
        set value [expr {$start * $vdd}]
        foreach entry $shapes {
            lassign $entry from to shape
            set xs {}
            set ys {}
            foreach {x y} $shape {
                if {[llength $xs] && $x <= [lindex $xs end]} { continue }
                lappend xs $x
                lappend ys $y
            }
            set value [expr {$value + [char::interpolate $xs $ys $t] - $from}]
        }
        lappend points $t $value
    }
    return $points
}

# Run trials of one state in one session: each trial is {name edges load stop step}, where edges
# is a dict of pin to its start level and edges. Returns the waveforms by name.
proc run_state {stem state trials} {
    global folder outputs
    set lines [deck_header "reed_slice $stem" [fixture $state]]
    lappend lines ".control" "set wr_vecnames" "set wr_singlescale" "option numdgt=12"
    set probes [list v([string tolower [lindex $outputs 0]]) i(vvpwr) v(clk) v(d) i(vclk) i(vd)]
    foreach trial $trials {
        lassign $trial name pins load stop step
        dict for {pin plan} $pins {
            lassign $plan start edges
            lappend lines [source_line $pin [pin_points $start $edges]]
        }
        foreach pin $outputs { lappend lines "alter c[string tolower $pin] = [format %.9g $load]" }
        lappend lines [format "tran %.6g %.9g 0 %.6g" $step $stop $step] "wrdata $name.txt [join $probes " "]" "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    if {[catch {char::simulate $folder $stem $lines} log]} { fail $log }
    set waves {}
    foreach trial $trials {
        set name [lindex $trial 0]
        if {[catch {char::read_wave [file join $folder $name.txt] $probes} wave]} { fail $wave }
        file delete [file join $folder $name.txt]
        dict set waves $name [dict create time [dict get $wave time] q [dict get $wave [lindex $probes 0]] \
            supply [dict get $wave i(vvpwr)] clk [dict get $wave v(clk)] d [dict get $wave v(d)] \
            clk_current [dict get $wave i(vclk)] d_current [dict get $wave i(vd)]]
    }
    return $waves
}

# State as {name level} pairs
proc state_of {clk d stored} {
    global clock data state_name
    return [list [list $clock $clk] [list $data $d] [list $state_name $stored]]
}

# Standing current: the supply's DC current at each level of CLK, with D held and the flop started
# in a state by .nodeset, rising from CLK low for each D and stored value and falling from CLK high
# with D at the stored value. An edge's energy leaves out the current at the level CLK has reached,
# so a slow edge does not count as switching the current that flows while CLK is between the rails.
# A rising sweep that captures a new value may land on either state past the capture, so a capture's
# energy takes it only until CLK's half-supply mark and the falling sweep of the end state after.
set sweep_lines [list ".include \"$netlist\""]
set sweep_control {}
set sweeps {}
foreach {direction d stored} {up 0 0 up 0 1 up 1 0 up 1 1 down 0 0 down 1 1} {
    set tag w[dict size $sweeps]
    set clk_level [expr {$direction eq "up" ? 0 : 1}]
    lappend sweep_lines "v${tag}_vpwr ${tag}_vpwr 0 $vdd" "v${tag}_clk ${tag}_clk 0 [expr {$clk_level * $vdd}]" "v${tag}_d ${tag}_d 0 [expr {$d * $vdd}]"
    set nodes [tagged_nodes $tag]
    lappend sweep_lines "x$tag [join $nodes " "] $cell" {*}[initial_lines [state_of $clk_level $d $stored] x$tag .nodeset]
    foreach output $outputs { lappend sweep_lines "c${tag}_[string tolower $output] ${tag}_[string tolower $output] 0 [lindex $loads 0]" }
    set range [expr {$direction eq "up" ? "0 $vdd [expr {$vdd / 100.0}]" : "$vdd 0 [expr {-$vdd / 100.0}]"}]
    lappend sweep_control "dc v${tag}_clk $range" "wrdata $tag.txt i(v${tag}_vpwr)" "destroy all"
    dict set sweeps [list $direction $d $stored] $tag
}
set lines [deck_header "reed_slice standing current of $cell $corner_name" $sweep_lines]
lappend lines ".control" "set wr_vecnames" "set wr_singlescale" "option numdgt=12" {*}$sweep_control "quit" ".endc" ".end"
if {[catch {char::simulate $folder sweeps $lines} log]} { fail $log }
set standing {}
dict for {key tag} $sweeps {
    if {[catch {char::read_wave [file join $folder $tag.txt] [list i(v${tag}_vpwr)] v-sweep} wave]} { fail $wave }
    file delete [file join $folder $tag.txt]
    set volts [dict get $wave v-sweep]
    set amps [lmap value [dict get $wave i(v${tag}_vpwr)] { expr {-$value} }]
    if {[lindex $key 0] eq "down"} {
        set volts [lreverse $volts]
        set amps [lreverse $amps]
    }
    if {[llength $volts] < 50 || abs([lindex $volts 0]) > 0.01 * $vdd || abs([lindex $volts end] - $vdd) > 0.01 * $vdd} {
        fail "the standing-current sweep [join $key { }] does not run from 0 to $vdd V in 5 mV steps"
    }
    dict set standing $key [list $volts $amps]
}


# Clock-to-Q: the flop holds the old value with D at the new one, and CLK rises at each slew of the
# grid into each load. A probe run at the slowest slew and heaviest load sizes every window.
proc clock_trial {name slew load window} {
    global unit_time
    lassign [edge 0 1 $slew 0] - lead tail
    set middle [expr {$lead + 1e-9}]
    set stop [expr {$middle + $tail + $window}]
    set step [expr {max(min($stop / $char::samples, $slew / 20.0), $stop / $char::most_samples)}]
    return [list $name [dict create CLK [list 0 [list [list 0 1 $slew $middle]]] D [list [expr {[string match *r* $name] ? 1 : 0}] {}]] $load $stop $step $middle]
}




# Clock-to-Q trials in rounds, growing the window of any trial whose output has not settled
proc clock_to_q {points} {
    set measured {}
    set pending $points
    for {set round 0} {$round <= $char::retries && [llength $pending]} {incr round} {
        set groups {rise {} fall {}}
        foreach point $pending {
            lassign $point output_edge s l window
            set name [string index $output_edge 0]_${s}_$l
            dict lappend groups $output_edge [list [clock_trial $name [lindex $::slews $s] [lindex $::loads $l] $window] $point]
        }
        set again {}
        dict for {output_edge group} $groups {
            if {![llength $group]} { continue }
            set new [expr {$output_edge eq "rise"}]
            set waves [run_state q_${output_edge}_$round [state_of 0 $new [expr {!$new}]] [lmap entry $group { lrange [lindex $entry 0] 0 4 }]]
            foreach entry $group {
                lassign $entry trial point
                set name [lindex $trial 0]
                set middle [lindex $trial 5]
                set wave [dict get $waves $name]
                set before [dict get $::standing [list up $new [expr {!$new}]]]
                set after [dict get $::standing [list down $new $new]]
                if {[catch {flop::measure_output $wave $middle $output_edge [lindex $trial 2] $before $after $::vdd} result]} { fail "clock-to-Q $name: $result" }
                if {[dict get $result settled]} {
                    dict set result clock_charge [flop::input_charge $wave clk_current $middle]
                    dict set measured [lrange $point 0 2] $result
                } else {
                    lset point 3 [expr {[lindex $point 3] * $char::growth}]
                    lappend again $point
                }
            }
        }
        set pending $again
    }
    if {[llength $pending]} { fail "[llength $pending] clock-to-Q trials had not settled after [expr {$char::retries + 1}] rounds" }
    return $measured
}

set last_slew [expr {[llength $slews] - 1}]
set last_load [expr {[llength $loads] - 1}]
set probed [clock_to_q [list [list rise $last_slew $last_load [expr {20 * $unit_time}]] [list fall $last_slew $last_load [expr {20 * $unit_time}]]]]
set points {}
foreach output_edge {rise fall} {
    set heaviest [dict get $probed [list $output_edge $last_slew $last_load]]
    set longest [expr {[dict get $heaviest delay] + [dict get $heaviest transition]}]
    for {set s 0} {$s < [llength $slews]} {incr s} {
        for {set l 0} {$l < [llength $loads]} {incr l} {
            set share [expr {([lindex $loads $l] + $char::unit_load) / ([lindex $loads end] + $char::unit_load)}]
            lappend points [list $output_edge $s $l [expr {max(5.0 * $longest * $share, 2.0 * [lindex $slews $s], 2e-9)}]]
        }
    }
}
set clocked [clock_to_q $points]
progress "$cell clock-to-Q over [llength $points] points"

# Reference clock-to-Q of the constraint trials, at one dt_inv_1 input's load
set constraint_load [lindex $loads 1]
set constraint_reference {}
foreach output_edge {rise fall} {
    foreach slew $constraint_slews {
        set s [lsearch -exact -real $slews $slew]
        dict set constraint_reference $output_edge $slew [dict get $clocked [list $output_edge $s 1] delay]
    }
}

# Half the bracket of a constraint search: the whole length of both edges beside the clock-to-Q
proc constraint_span {reference clock_slew data_slew} {
    lassign [edge 0 1 $clock_slew 0] - clock_lead clock_tail
    lassign [edge 0 1 $data_slew 0] - data_lead data_tail
    expr {$bisect::reach * $reference + $clock_lead + $clock_tail + $data_lead + $data_tail}
}

# A constraint trial: D moves from its start at one time and CLK rises at another, 50 % marks; the
# trial passes when Q reaches the captured value no later than its reference by the late share and
# stays there to the end. Setup moves D to the new value before CLK; hold moves it away after.
proc constraint_trial {name kind data_edge clock_slew data_slew offset} {
    global unit_time constraint_load constraint_reference
    set new [expr {$data_edge eq "rise"}]
    set reference [dict get $constraint_reference [expr {$new ? "rise" : "fall"}] $clock_slew]
    lassign [edge 0 1 $clock_slew 0] - clock_lead clock_tail
    lassign [edge 0 1 $data_slew 0] - data_lead data_tail
    set span [constraint_span $reference $clock_slew $data_slew]
    set clock_at [expr {max($clock_lead, $data_lead) + $span + 1e-9}]
    set data_at [expr {$clock_at - $offset}]
    set stop [expr {$clock_at + $clock_tail + 4.0 * $reference + $span}]
    # Q is judged against its reference, so a step of a fiftieth of it serves; the edges' own marks
    # are set by the sources, not measured
    set step [expr {max($reference / 50.0, $stop / $bisect::most_samples)}]
    if {$kind eq "setup"} {
        set plan [list [expr {!$new}] [list [list [expr {!$new}] $new $data_slew $data_at]]]
    } else {
        set plan [list $new [list [list $new [expr {!$new}] $data_slew $data_at]]]
    }
    return [list $name [dict create CLK [list 0 [list [list 0 1 $clock_slew $clock_at]]] D $plan] $constraint_load $stop $step $clock_at $reference $new]
}


# Run one round of constraint trials, one session per start state; returns pass or fail by name
proc constraint_round {stem trials} {
    set groups {}
    foreach trial $trials {
        lassign $trial name - - - - - - new
        set kind [expr {[string match setup* $name] ? "setup" : "hold"}]
        # Setup starts with D at the old value, hold with D at the new one; the flop holds the old
        set start [expr {$kind eq "setup" ? !$new : $new}]
        dict lappend groups [list $start [expr {!$new}]] $trial
    }
    set verdicts {}
    dict for {key group} $groups {
        lassign $key start stored
        set waves [run_state ${stem}_${start}$stored [state_of 0 $start $stored] [lmap trial $group { lrange $trial 0 4 }]]
        foreach trial $group {
            lassign $trial name - - - - clock_at reference new
            dict set verdicts $name [flop::constraint_passes [dict get $waves $name] $clock_at $reference $new $::vdd $bisect::late_share]
        }
    }
    return $verdicts
}

# Setup and hold of every D edge and pair of slews, bisected all at once, one step a round
set searches {}
foreach kind {setup hold} {
    foreach data_edge {rise fall} {
        foreach clock_slew $constraint_slews {
            foreach data_slew $constraint_slews {
                set reference [dict get $constraint_reference $data_edge $clock_slew]
                set span [constraint_span $reference $clock_slew $data_slew]
                # Setup passes with D long before CLK; hold passes with D held long after it
                dict set searches [list $kind $data_edge $clock_slew $data_slew] [bisect::start $span [expr {-$span}]]
            }
        }
    }
}
set round 0
while {1} {
    set trials {}
    dict for {key search} $searches {
        if {[bisect::done $search]} { continue }
        lassign $key kind data_edge clock_slew data_slew
        set offset [bisect::next $search]
        # Hold's offset is the time D stays after CLK; the trial takes the time D moves before CLK
        set before [expr {$kind eq "setup" ? $offset : -$offset}]
        lappend trials [constraint_trial ${kind}_${data_edge}_[lsearch -exact $constraint_slews $clock_slew][lsearch -exact $constraint_slews $data_slew] \
            $kind $data_edge $clock_slew $data_slew $before]
    }
    if {![llength $trials]} { break }
    set verdicts [constraint_round constraint_$round $trials]
    dict for {key search} $searches {
        if {[bisect::done $search]} { continue }
        lassign $key kind data_edge clock_slew data_slew
        set name ${kind}_${data_edge}_[lsearch -exact $constraint_slews $clock_slew][lsearch -exact $constraint_slews $data_slew]
        if {[catch {bisect::record $search [dict get $verdicts $name]} search]} { fail "$name: $search" }
        dict set searches $key $search
    }
    incr round
}
set constraints {}
dict for {key search} $searches {
    if {[catch {bisect::result $search} value]} { fail "[join $key { }]: $value" }
    dict set constraints {*}$key $value
}
progress "$cell setup and hold by bisection in $round rounds"

# Least pulse widths of CLK at the constraint grid's middle slew: high, from a flop that holds the old
# value with D at the new one, so the slave must take it before CLK falls; low, from CLK high with D
# at the new value, so the master must take it before CLK rises again
set pulse_slew [lindex $constraint_slews [expr {[llength $constraint_slews] / 2}]]
set pulse_reference [dict get $constraint_reference rise $pulse_slew]
proc pulse_trial {name level width} {
    global pulse_slew pulse_reference constraint_load
    lassign [edge 0 1 $pulse_slew 0] - lead tail
    set first [expr {$lead + 1e-9}]
    set second [expr {$first + $width}]
    set stop [expr {$second + $tail + 4.0 * $pulse_reference}]
    set step [expr {max(min($stop / $char::samples, $pulse_slew / 20.0, $pulse_reference / 50.0), $stop / $char::most_samples)}]
    set other [expr {!$level}]
    set plan [list $other [list [list $other $level $pulse_slew $first] [list $level $other $pulse_slew $second]]]
    return [list $name [dict create CLK $plan D [list 1 {}]] $constraint_load $stop $step]
}
set pulses {}
foreach level {1 0} {
    set span [expr {$bisect::reach * $pulse_reference + 2 * $pulse_slew}]
    dict set pulses $level [bisect::start $span 0.0]
}
set round 0
while {1} {
    set trials {}
    dict for {level search} $pulses {
        if {![bisect::done $search]} { lappend trials [pulse_trial pulse_$level $level [bisect::next $search]] }
    }
    if {![llength $trials]} { break }
    dict for {level search} $pulses {
        if {[bisect::done $search]} { continue }
        set trial [lsearch -inline -index 0 $trials pulse_$level]
        # A high pulse starts from CLK low, a low pulse from CLK high; both hold the old value 0
        set waves [run_state pulse_${level}_$round [state_of [expr {!$level}] 1 0] [list $trial]]
        set q [dict get $waves pulse_$level q]
        set passed [expr {abs([lindex $q end] - $vdd) <= $char::settled * $vdd}]
        if {[catch {bisect::record $search $passed} search]} { fail "pulse width $level: $search" }
        dict set pulses $level $search
    }
    incr round
}
foreach level {1 0} {
    if {[catch {bisect::result [dict get $pulses $level]} value]} { fail "least pulse width [expr {$level ? "high" : "low"}]: $value" }
    dict set pulse_widths $level $value
}

progress "$cell least pulse widths"

# Clock energy with D held at the stored value, so Q never moves: CLK rises and falls at each slew
set clock_power {rise {} fall {}}
foreach stored {0 1} {
    set trials {}
    for {set s 0} {$s < [llength $slews]} {incr s} {
        set slew [lindex $slews $s]
        lassign [edge 0 1 $slew 0] - lead tail
        set rise_at [expr {$lead + 1e-9}]
        set window [expr {max(5.0 * $pulse_reference, 2.0 * $slew)}]
        set fall_at [expr {$rise_at + $tail + $window}]
        set stop [expr {$fall_at + $tail + $window}]
        set step [expr {max(min($stop / $char::samples, $slew / 20.0), $stop / $char::most_samples)}]
        lappend trials [list held_${stored}_$s [dict create CLK [list 0 [list [list 0 1 $slew $rise_at] [list 1 0 $slew $fall_at]]] D [list $stored {}]] \
            [lindex $loads 0] $stop $step $rise_at $fall_at]
    }
    set waves [run_state held_$stored [state_of 0 $stored $stored] [lmap trial $trials { lrange $trial 0 4 }]]
    set rises {}
    set falls {}
    foreach trial $trials {
        lassign $trial name - - stop - rise_at fall_at
        set wave [dict get $waves $name]
        set middle [expr {($rise_at + $fall_at) / 2.0}]
        lappend rises [flop::energy_beyond $wave 0 $middle [dict get $standing [list up $stored $stored]] $vdd]
        lappend falls [flop::energy_beyond $wave $middle $stop [dict get $standing [list down $stored $stored]] $vdd]
    }
    dict set clock_power rise [flop::larger [dict get $clock_power rise] $rises]
    dict set clock_power fall [flop::larger [dict get $clock_power fall] $falls]
}

# Charge of each input over each edge at the fastest slew, CLK with D held and D with CLK low, in
# both stored values; the least of each edge sets the floor of its capacitance
set charges {}
foreach stored {0 1} {
    set slew [lindex $slews 0]
    lassign [edge 0 1 $slew 0] - lead tail
    set first [expr {$lead + 1e-9}]
    set window [expr {max(5.0 * $pulse_reference, 2.0 * $slew)}]
    set second [expr {$first + $tail + $window}]
    set stop [expr {$second + $tail + $window}]
    set step [expr {max(min($stop / $char::samples, $slew / 20.0), $stop / $char::most_samples)}]
    set other [expr {!$stored}]
    set trials [list \
        [list clock_$stored [dict create CLK [list 0 [list [list 0 1 $slew $first] [list 1 0 $slew $second]]] D [list $stored {}]] [lindex $loads 0] $stop $step] \
        [list data_$stored [dict create CLK [list 0 {}] D [list $stored [list [list $stored $other $slew $first] [list $other $stored $slew $second]]]] [lindex $loads 0] $stop $step]]
    set waves [run_state charge_$stored [state_of 0 $stored $stored] $trials]
    foreach {pin name key} [list $clock clock_$stored clk_current $data data_$stored d_current] {
        set wave [dict get $waves $name]
        set times [dict get $wave time]
        set currents [lmap value [dict get $wave $key] { expr {-$value} }]
        set middle [expr {($first + $second) / 2.0}]
        set before [char::interpolate $times $currents [expr {$first * 0.5}]]
        set between [char::interpolate $times $currents [expr {($middle + $second) / 2.0}]]
        set edges [list [flop::window_charge $times $currents 0 $middle $first $before $between] \
            [flop::window_charge $times $currents $middle $stop $second $between [lindex $currents end]]]
        # The first edge of CLK rises; D's first edge moves away from the stored value
        set kinds [expr {$pin eq $clock || $stored == 0 ? {rise fall} : {fall rise}}]
        foreach kind $kinds charge $edges { dict lappend charges $pin $kind [expr {abs($charge) / $vdd}] }
    }
}

progress "$cell clock energy and input charges"

# DC: leakage and every input's current in each state, the flop held by .nodeset, and the fan-out
# of Q in each stored value, where copies of one dt_inv_1 input hang on Q through a controlled source
set dc_lines [list ".include \"$netlist\"" ".include \"$unit_netlist\""]
set states [char::states $description]
set index 0
foreach state $states {
    set tag s$index
    set levels [dict create {*}[concat {*}$state]]
    lappend dc_lines "v${tag}_vpwr ${tag}_vpwr 0 $vdd"
    set nodes {}
    foreach port $ports {
        if {$port eq "VPWR"} {
            lappend nodes ${tag}_vpwr
        } elseif {$port eq "VGND"} {
            lappend nodes 0
        } elseif {[dict exists $levels $port]} {
            lappend dc_lines "v${tag}_[string tolower $port] ${tag}_[string tolower $port] 0 [expr {[dict get $levels $port] * $vdd}]"
            lappend nodes ${tag}_[string tolower $port]
        } else {
            lappend nodes ${tag}_[string tolower $port]
            lappend dc_lines "c${tag}_[string tolower $port] ${tag}_[string tolower $port] 0 [lindex $loads 0]"
        }
    }
    lappend dc_lines "x$tag [join $nodes " "] $cell" {*}[initial_lines $state x$tag .nodeset]
    incr index
}
set fan_counts {1 2 3 4 5 6 8 10 12 14 16 20 24 32 48 64}
foreach stored {0 1} {
    set tag f$stored
    lappend dc_lines "v${tag}_vpwr ${tag}_vpwr 0 $vdd" "v${tag}_clk ${tag}_clk 0 0" "v${tag}_d ${tag}_d 0 [expr {$stored * $vdd}]"
    set nodes [tagged_nodes $tag]
    set q [string tolower ${tag}_[lindex $outputs 0]]
    lappend dc_lines "x$tag [join $nodes " "] $cell" {*}[initial_lines [state_of 0 $stored $stored] x$tag .nodeset] \
        "v${q}_sense $q ${q}_in 0" "x${q}_load [join [char::unit_nodes $unit_ports ${q}_in ${q}_out ${tag}_vpwr] " "] dt_inv_1" \
        "f${q}_more $q 0 v${q}_sense 0"
}
set control [list "op"]
set index 0
foreach state $states {
    set tag s$index
    lappend control "print -i(v${tag}_vpwr)"
    foreach pin [dict get $description inputs] { lappend control "print -i(v${tag}_[string tolower $pin])" }
    lappend control "print v(${tag}_[string tolower [lindex $outputs 0]])"
    incr index
}
foreach count $fan_counts {
    foreach stored {0 1} {
        set q [string tolower f${stored}_[lindex $outputs 0]]
        lappend control "alter f${q}_more gain = [expr {$count - 1}]"
    }
    lappend control "op"
    foreach stored {0 1} { lappend control "let fan_${stored}_$count = v([string tolower f${stored}_[lindex $outputs 0]])" "print fan_${stored}_$count" }
}
set lines [deck_header "reed_slice DC of $cell $corner_name" $dc_lines]
lappend lines ".control" "option numdgt=12" {*}$control "quit" ".endc" ".end"
if {[catch {char::simulate $folder dc $lines} log]} { fail $log }
set printed {}
foreach line [split $log "\n"] {
    if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
        dict set printed [string tolower $key] $value
    }
}
proc printed {key} {
    global printed
    if {![dict exists $printed $key]} { fail "ngspice printed no $key in the DC session" }
    return [dict get $printed $key]
}

# Leakage of each state, with the inputs' drivers, and each input's current at each level
set leakage {}
set body {}
set index 0
foreach state $states {
    set tag s$index
    set levels [dict create {*}[concat {*}$state]]
    set watts [expr {$vdd * [printed "-i(v${tag}_vpwr)"]}]
    set terms {}
    foreach pin [dict get $description inputs] {
        set level [dict get $levels $pin]
        set amps [printed "-i(v${tag}_[string tolower $pin])"]
        set watts [expr {$watts + $level * $vdd * $amps}]
        set body [char::keep_larger $body $pin $level $amps]
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    set stored [dict get $levels $state_name]
    set q [printed "v(${tag}_[string tolower [lindex $outputs 0]])"]
    if {abs($q - $stored * $vdd) > 0.1 * $vdd} { fail "the DC state [join $terms { & }] with $state_name = $stored settled with Q at $q V" }
    lappend terms [expr {$stored ? [lindex $outputs 0] : "![lindex $outputs 0]"}]
    lappend leakage [dict create when [join $terms " & "] watts $watts]
    incr index
}
set failed {}
foreach count $fan_counts {
    foreach stored {0 1} {
        set volts [printed fan_${stored}_$count]
        set away [expr {$stored ? ($vdd - $volts) / $vdd : $volts / $vdd}]
        if {$away > 0.1} { lappend failed $count }
    }
}
set max_fanout [char::most_loads $fan_counts [lsort -unique $failed]]
if {$max_fanout == 0} { fail "$cell output [lindex $outputs 0] leaves 10 % of its rail with one dt_inv_1 input" }
set unit_current [char::largest_current [dict get $unit_result body_current A]]

# Delay-equivalent capacitance of each input, driven by a dt_inv_1 whose delay into its own tables'
# loads gives the load that the input stands for; the other input holds the flop still
set reference [lindex [dict get $unit_arc fall_transition] 2 1]
set equivalent_slew 0
for {set s 1} {$s < [llength $slews]} {incr s} {
    if {abs(log([lindex $slews $s] / $reference)) < abs(log([lindex $slews $equivalent_slew] / $reference))} { set equivalent_slew $s }
}
set slew [lindex $slews $equivalent_slew]
set span 0.0
foreach kind {rise fall} {
    set span [expr {$span + [lindex [dict get $unit_arc cell_$kind] $equivalent_slew end] + [lindex [dict get $unit_arc ${kind}_transition] $equivalent_slew end]}]
}
lassign [edge 0 1 $slew 0] - lead tail
set rise_at [expr {$lead + 1e-9}]
set fall_at [expr {$rise_at + $tail + 5.0 * $span}]
set stop [expr {$fall_at + $tail + 5.0 * $span}]
set pulse [pin_points 0 [list [list 0 1 $slew $rise_at] [list 1 0 $slew $fall_at]]]
set eq_lines [list ".include \"$netlist\"" ".include \"$unit_netlist\"" "veq_vpwr eq_vpwr 0 $vdd"]
foreach pin [dict get $description inputs] {
    set tag [string tolower eq_$pin]
    lappend eq_lines "v${tag}_in ${tag}_in 0 pwl([join [lmap value $pulse { format %.12g $value }] " "])" \
        "x${tag}_driver [join [char::unit_nodes $unit_ports ${tag}_in ${tag}_pin eq_vpwr] " "] dt_inv_1"
    set nodes [lmap port $ports {
        if {$port eq "VPWR"} { string cat eq_vpwr } elseif {$port eq "VGND" || $port in [dict get $description inputs]} {
            expr {$port eq $pin ? "${tag}_pin" : 0}
        } else { string tolower ${tag}_$port }
    }]
    # The driver's output starts high, so the flop starts with this pin high and the other low
    set start [expr {$pin eq $clock ? [state_of 1 0 0] : [state_of 0 1 0]}]
    lappend eq_lines "x$tag [join $nodes " "] $cell" {*}[initial_lines $start x$tag .ic]
    foreach output $outputs { lappend eq_lines "c${tag}_[string tolower $output] ${tag}_[string tolower $output] 0 [lindex $loads 1]" }
}
set step [expr {max(min($stop / 5000.0, $slew / 20.0), $stop / 20000.0)}]
set probes [concat {*}[lmap pin [dict get $description inputs] { list v([string tolower eq_$pin]_in) v([string tolower eq_$pin]_pin) }]]
set lines [deck_header "reed_slice delay-equivalent capacitance of $cell $corner_name" $eq_lines]
lappend lines ".control" "set wr_vecnames" "set wr_singlescale" "option numdgt=12" [format "tran %.6g %.9g 0 %.6g" $step $stop $step] \
    "wrdata equivalent.txt [join $probes " "]" "quit" ".endc" ".end"
if {[catch {char::simulate $folder equivalent $lines} log]} { fail $log }
if {[catch {char::read_wave [file join $folder equivalent.txt] $probes} wave]} { fail $wave }
file delete [file join $folder equivalent.txt]
set equivalents {}
foreach pin [dict get $description inputs] {
    set tag [string tolower eq_$pin]
    set times [dict get $wave time]
    foreach {input_edge pin_edge from} [list rise fall $rise_at fall rise $fall_at] {
        set start [char::crossing $times [dict get $wave v(${tag}_in)] [expr {$vdd / 2.0}] $input_edge [expr {$from - $lead - 1e-12}]]
        set end [char::crossing $times [dict get $wave v(${tag}_pin)] [expr {$vdd / 2.0}] $pin_edge $from]
        if {$start eq "" || $end eq ""} { fail "dt_inv_1 driving $cell input $pin does not switch its $pin_edge edge" }
        set row [lindex [dict get $unit_arc cell_$pin_edge] $equivalent_slew]
        if {[catch {char::equivalent_load $loads $row [expr {$end - $start}]} load]} { fail "$cell input $pin, $pin_edge: $load" }
        dict set equivalents $pin $pin_edge $load
    }
}

progress "$cell DC states, fan-out and delay-equivalent capacitance"

# Assemble the result
set lef [file join $root build lef $cell.lef]
if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [read_text $lef] -> width height]} { fail "$lef gives no SIZE" }
set result [dict create cell $cell corner $corner_name process [dict get $corner process] vdd $vdd \
    temp [dict get $corner temp] area [format %.4f [expr {$width * $height}]] slews $slews loads $loads]
set arc [dict create pin [lindex $outputs 0] related $clock sense non_unate type rising_edge]
foreach output_edge {rise fall} {
    foreach {table key} [list cell_$output_edge delay ${output_edge}_transition transition ${output_edge}_power energy] {
        set rows {}
        for {set s 0} {$s < [llength $slews]} {incr s} {
            set row {}
            for {set l 0} {$l < [llength $loads]} {incr l} { lappend row [dict get $clocked [list $output_edge $s $l] $key] }
            lappend rows $row
        }
        dict set arc $table $rows
    }
}
dict set result arcs [list $arc]
dict set result sequential [dict create clocked_on $clock next_state [dict get $description next_state] state $state_name state_inverse ${state_name}N]
dict set result constraint_slews $constraint_slews
# A search's data edge is the value D brings for capture. Setup's rise_constraint is that of D rising
# before CLK, which brings 1; hold's is that of D rising after CLK, which leaves the 0 captured.
set tables {}
foreach kind {setup hold} {
    set entry [dict create pin $data related $clock type ${kind}_rising]
    foreach constraint_edge {rise fall} {
        set data_edge [expr {$kind eq "setup" ? $constraint_edge : ($constraint_edge eq "rise" ? "fall" : "rise")}]
        set rows {}
        foreach clock_slew $constraint_slews {
            lappend rows [lmap data_slew $constraint_slews { dict get $constraints $kind $data_edge $clock_slew $data_slew }]
        }
        dict set entry ${constraint_edge}_constraint $rows
    }
    lappend tables $entry
}
dict set result constraints $tables
set pins {}
foreach pin [dict get $description inputs] {
    set entry [dict create direction input]
    foreach kind {rise fall} {
        set equivalent [dict get $equivalents $pin $kind]
        if {[catch {char::pin_capacitance $equivalent [dict get $charges $pin $kind]} capacitance]} { fail "$cell input $pin, $kind: $capacitance" }
        dict set entry ${kind}_capacitance $capacitance
        dict set entry equivalent_$kind $equivalent
        dict set entry charge_$kind [tcl::mathfunc::min {*}[dict get $charges $pin $kind]]
    }
    dict set entry capacitance [expr {max([dict get $entry rise_capacitance], [dict get $entry fall_capacitance])}]
    dict set entry fanout_load [format %.3g [expr {[char::largest_current [dict get $body $pin]] / $unit_current}]]
    dict set entry equivalent_slew $slew
    if {$pin eq $clock} {
        dict set entry clock 1
        dict set entry min_pulse_width_high [dict get $pulse_widths 1]
        dict set entry min_pulse_width_low [dict get $pulse_widths 0]
        dict set entry power [dict create rise_power [dict get $clock_power rise] fall_power [dict get $clock_power fall]]
    }
    dict set pins $pin $entry
}
foreach pin $outputs {
    dict set pins $pin [dict create direction output function [dict get $description functions $pin] \
        max_capacitance [lindex $loads end] max_fanout $max_fanout]
}
dict set result pins $pins
dict set result leakage $leakage
dict set result body_current $body
dict set result waveform $waveform

set path [file join $results $cell.tcl]
set handle [open $path w]
puts $handle $result
close $handle
puts "characterise: wrote $path"
