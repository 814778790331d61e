# Flop measurements

namespace eval flop {}

# Energy a stretch of a trial drew from the supply beyond the standing current at CLK's level
proc flop::energy_beyond {wave from to baseline vdd} {
    set times {}
    set supply {}
    set clk {}
    foreach t [dict get $wave time] i [dict get $wave supply] v [dict get $wave clk] {
        if {$t < $from || $t > $to} { continue }
        lappend times $t
        lappend supply [expr {-$i}]
        lappend clk $v
    }
    lassign $baseline volts amps
    expr {$vdd * [char::charge_beyond $times $supply $clk $volts $amps]}
}

# Measure an output edge after a time: {delay transition energy final settled}. The standing current
# is the start state's before the time and the end state's after it, each at the level CLK has
# reached, because a DC sweep of CLK through the capture may land on either state.
proc flop::measure_output {wave after output_edge load before after_table vdd} {
    set times [dict get $wave time]
    set q [dict get $wave q]
    set final [lindex $q end]
    set target [expr {$output_edge eq "rise" ? $vdd : 0.0}]
    if {abs($final - $target) > $char::settled * $vdd} { return [dict create settled 0] }
    set half [expr {$vdd / 2.0}]
    set crossed [char::crossing $times $q $half $output_edge $after]
    if {$crossed eq ""} { return [dict create settled 0] }
    lassign [expr {$output_edge eq "rise" ? [list 0.2 0.8] : [list 0.8 0.2]}] first_mark second_mark
    set first [char::crossing $times $q [expr {$first_mark * $vdd}] $output_edge $after]
    set second [char::crossing $times $q [expr {$second_mark * $vdd}] $output_edge $first]
    if {$first eq "" || $second eq ""} { error "the output does not pass both slew thresholds" }
    set energy [expr {[energy_beyond $wave 0 $after $before $vdd] + [energy_beyond $wave $after [lindex $times end] $after_table $vdd]}]
    if {$output_edge eq "rise"} { set energy [expr {$energy - $load * $vdd * $vdd}] }
    return [dict create settled 1 delay [expr {$crossed - $after}] transition [expr {abs($second - $first)}] energy $energy]
}

# Charge beyond the standing currents over a stretch of a waveform, switching baseline at a time
proc flop::window_charge {times currents from to switch_time before after} {
    set part_times [list $from]
    set part_currents [list [char::interpolate $times $currents $from]]
    foreach t $times c $currents {
        if {$t > $from && $t < $to} {
            lappend part_times $t
            lappend part_currents $c
        }
    }
    lappend part_times $to
    lappend part_currents [char::interpolate $times $currents $to]
    char::charge $part_times $part_currents $switch_time $before $after
}

# Charge an input's source gave over its edge beyond its DC currents before and after
proc flop::input_charge {wave key switch_time} {
    set times [dict get $wave time]
    set currents [lmap value [dict get $wave $key] { expr {-$value} }]
    set before [char::interpolate $times $currents [expr {$switch_time * 0.5}]]
    return [char::charge $times $currents $switch_time $before [lindex $currents end]]
}

# Judge a constraint trial: 1 when Q reached the new value in time and stayed
proc flop::constraint_passes {wave clock_at reference new vdd late_share} {
    set times [dict get $wave time]
    set q [dict get $wave q]
    set target [expr {$new ? $vdd : 0.0}]
    if {abs([lindex $q end] - $target) > $char::settled * $vdd} { return 0 }
    set edge [expr {$new ? "rise" : "fall"}]
    set crossed [char::crossing $times $q [expr {$vdd / 2.0}] $edge $clock_at]
    if {$crossed eq ""} { return 0 }
    set back [char::crossing $times $q [expr {$vdd / 2.0}] [expr {$new ? "fall" : "rise"}] $crossed]
    if {$back ne ""} { return 0 }
    expr {$crossed - $clock_at <= (1.0 + $late_share) * $reference}
}

# The element-wise greater of two rows, or the row alone when the first is empty
proc flop::larger {first second} {
    if {![llength $first]} { return $second }
    if {[llength $first] != [llength $second]} { error "rows of [llength $first] and [llength $second] values cannot be compared" }
    lmap a $first b $second { expr {max($a, $b)} }
}
