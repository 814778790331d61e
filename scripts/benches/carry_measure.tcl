# Carry bench readers and chooser

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] characterise engine.tcl]

namespace eval carry {
    # Limit of the worst path and its corner, from the specification's row, and the share of the
    # limit that a choice may use
    variable worst_path [spec_row stream_integrator8_worst_path]
    if {[dict get $worst_path unit] ne "ns"} { fail "the row stream_integrator8_worst_path is not in ns" }
    variable limit_ns [expr {double([dict get $worst_path max])}]
    variable slow_corner [string trim [dict get $worst_path corners] {[]" }]
    variable corners [chosen_corners {}]
    variable margin 0.2

    # Reference period, over which static current is counted
    variable period 15.625e-6

    # Attempts timed for comparison only, never chosen
    variable comparison_only {save_flop_complements}

    # Figures every attempt line must carry, in this order
    variable attempt_names {delay_ns rise_ns fall_ns clock_q_ns sites fa_sites fa_islands static_fj static_tt_fj switching_fj energy_fj}
}

# Read a whole file, failing with the file's role in the message
proc carry::slurp {path role} {
    if {![file isfile $path] || [catch {open $path r} handle]} { error "cannot read the $role $path" }
    set text [read $handle]
    close $handle
    return $text
}

# The NAME = VALUE pairs of the one line of a log that starts with first; fail on none, two or a bad value
proc carry::figures {path first} {
    set found {}
    set row 0
    foreach line [split [slurp $path "ngspice log"] "\n"] {
        incr row
        if {![string match "$first = *" $line]} { continue }
        if {[llength $found]} { error "$path holds a second line of $first figures (line $row)" }
        set rest [string trim $line]
        set pairs [regexp -all -inline {(\S+) = (\S+)} $rest]
        if {[string first = [regsub -all {(\S+) = (\S+)} $rest ""]] >= 0} {
            error "$path line $row has an = outside a NAME = VALUE pair: $rest"
        }
        foreach {- name value} $pairs {
            if {![finite_number $value]} { error "$path line $row gives $name as '$value', which is not a finite number" }
            dict set found $name $value
        }
    }
    if {![llength $found]} { error "$path holds no line of $first figures" }
    return $found
}

# Index of the first sample at or after a time
proc carry::index_at {times time} {
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $times $i] >= $time} { return $i }
    }
    return $count
}

# Value of a node at a time, by linear interpolation
proc carry::value_at {times values time} {
    set i [index_at $times $time]
    if {$i == 0} { return [lindex $values 0] }
    if {$i >= [llength $times]} { return [lindex $values end] }
    set t0 [lindex $times $i-1]
    set t1 [lindex $times $i]
    set v0 [lindex $values $i-1]
    set v1 [lindex $values $i]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Times of every crossing of a level inside a window, each as {time direction}
proc carry::crossings {times values level from to} {
    set found {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        if {$t1 < $from} { continue }
        if {$t0 > $to} { break }
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {($v0 < $level) == ($v1 < $level)} { continue }
        set t [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        if {$t < $from || $t > $to} { continue }
        lappend found [list $t [expr {$v1 > $v0 ? "rise" : "fall"}]]
    }
    return $found
}

# Arrival of a node's edge in a window: it must start near a rail, cross half the supply and end on
# the far side. The last such crossing is taken, so that a glitch that turns back is never an arrival.
proc carry::arrival {wave name vdd from to} {
    if {![dict exists $wave $name]} { error "the waveform has no $name" }
    set times [dict get $wave time]
    set values [dict get $wave $name]
    set start [value_at $times $values $from]
    set end [value_at $times $values $to]
    set half [expr {$vdd / 2.0}]
    if {$start <= 0.2 * $vdd} {
        set edge rise
    } elseif {$start >= 0.8 * $vdd} {
        set edge fall
    } else {
        error "$name starts the window at [format %.3g $from] s at [format %.4g $start] V, near neither rail"
    }
    set far [expr {$edge eq "rise" ? $end > $half : $end < $half}]
    set last ""
    foreach crossing [crossings $times $values $half $from $to] {
        lassign $crossing t direction
        if {$direction eq $edge} { set last $t }
    }
    if {$last eq "" || !$far} {
        error "$name never [expr {$edge eq "rise" ? "rises" : "falls"}] through half the supply in the window from [format %.4g $from] s to [format %.4g $to] s"
    }
    return [list $last $edge]
}

# Charge drawn from the supply over a window, by the trapezoid rule on the samples
proc carry::charge {wave name from to} {
    set times [dict get $wave time]
    set values [dict get $wave $name]
    set total 0.0
    set previous_t $from
    set previous_v [value_at $times $values $from]
    set count [llength $times]
    for {set i [index_at $times $from]} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t >= $to} { break }
        set v [lindex $values $i]
        set total [expr {$total + ($t - $previous_t) * ($v + $previous_v) / 2.0}]
        set previous_t $t
        set previous_v $v
    }
    set v [value_at $times $values $to]
    return [expr {$total + ($to - $previous_t) * ($v + $previous_v) / 2.0}]
}

# Mean of a node over a stretch
proc carry::mean {wave name from to} {
    return [expr {[charge $wave $name $from $to] / ($to - $from)}]
}

# Delays, clock-to-Q and switching energy of one attempt's run from its waveform and windows.
# Each window is {start length edge launch endpoints}; the clock rises in its first half and falls
# in its second. Each delay runs from the clock's rising edge to an endpoint's arrival, plus the
# flop's setup for that edge.
proc carry::measure {wave windows vdd setup} {
    set delays {rise {} fall {}}
    set clock_q {}
    set switching {}
    foreach window $windows {
        lassign $window start length edge launch endpoints
        set to [expr {$start + $length}]
        lassign [arrival $wave v(clk) $vdd $start [expr {$start + $length / 2.0}]] clock clock_edge
        if {$clock_edge ne "rise"} { error "the clock falls at the start of the window at [format %.4g $start] s" }
        lassign [arrival $wave $launch $vdd $clock $to] launched
        lappend clock_q [expr {$launched - $clock}]
        set worst ""
        foreach endpoint $endpoints {
            lassign [arrival $wave $endpoint $vdd $clock $to] arrived endpoint_edge
            set delay [expr {$arrived - $clock + [dict get $setup $endpoint_edge]}]
            if {$worst eq "" || $delay > $worst} { set worst $delay }
        }
        dict lappend delays $edge $worst

        # Take the charge above the standing current, the mean of the quiet stretches at each end
        set quiet [expr {min(1e-6, 0.05 * $length)}]
        set before [mean $wave supply [expr {$start - $quiet}] $start]
        set after [mean $wave supply [expr {$to - $quiet}] $to]
        set drawn [charge $wave supply $start $to]
        lappend switching [expr {$vdd * ($drawn - ($before + $after) / 2.0 * $length)}]
    }
    foreach edge {rise fall} {
        if {![llength [dict get $delays $edge]]} { error "no window launches a $edge edge" }
    }
    set rise [tcl::mathfunc::max {*}[dict get $delays rise]]
    set fall [tcl::mathfunc::max {*}[dict get $delays fall]]
    return [dict create delay [expr {max($rise, $fall)}] rise $rise fall $fall \
        clock_q [tcl::mathfunc::max {*}$clock_q] \
        switching [average $switching]]
}

# Mean of a list
proc carry::average {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Lines of a checked report: {label {name value ...} ...}; any line that is not LABEL NAME = VALUE... fails
proc carry::read_report {path} {
    set rows {}
    set row 0
    foreach line [split [slurp $path "bench report"] "\n"] {
        incr row
        if {[string trim $line] eq ""} { continue }
        set fields [regexp -inline -all {\S+} $line]
        set label [lindex $fields 0]
        set rest [lrange $fields 1 end]
        if {[llength $rest] == 0 || [llength $rest] % 3} { error "$path line $row is not LABEL NAME = VALUE ...: $line" }
        set figures {}
        foreach {name equals value} $rest {
            if {$equals ne "=" || ![regexp {^[a-z_]+$} $name] || ![finite_number $value]} {
                error "$path line $row is garbled at '$name $equals $value': $line"
            }
            dict set figures $name $value
        }
        if {[dict exists $rows $label]} { error "$path gives $label twice (line $row)" }
        dict set rows $label $figures
    }
    if {![dict size $rows]} { error "$path holds no lines" }
    return $rows
}

# Attempts of the slow corner in a report: {name figures ...}, each with every attempt figure
proc carry::slow_attempts {rows} {
    variable slow_corner
    variable attempt_names
    set found {}
    dict for {label figures} $rows {
        if {![regexp {^([^/]+)/(.+)$} $label - corner name] || ![dict exists $figures delay_ns]} { continue }
        foreach figure $attempt_names {
            if {![dict exists $figures $figure]} { error "$label has no $figure" }
        }
        if {$corner eq $slow_corner} { dict set found $name $figures }
    }
    if {![dict size $found]} { error "the report holds no attempt at $slow_corner" }
    return $found
}

# Choice among attempts: the smallest that meets the limit with its margin, the faster of two of
# one size, the first name of two alike; when none meets it, the fastest. An attempt for comparison
# only is never chosen. Returns {name meets}.
proc carry::choose {attempts} {
    variable limit_ns
    variable margin
    variable comparison_only
    set bound [expr {$limit_ns * (1.0 - $margin)}]
    set meeting {}
    set all {}
    dict for {name figures} $attempts {
        if {$name in $comparison_only} { continue }
        set entry [list $name [dict get $figures sites] [dict get $figures delay_ns]]
        lappend all $entry
        if {[dict get $figures delay_ns] <= $bound} { lappend meeting $entry }
    }
    if {[llength $meeting]} {
        set ranked [lsort -index 0 $meeting]
        set ranked [lsort -real -index 2 $ranked]
        set ranked [lsort -real -index 1 $ranked]
        return [list [lindex $ranked 0 0] 1]
    }
    set ranked [lsort -index 0 $all]
    set ranked [lsort -real -index 1 $ranked]
    set ranked [lsort -real -index 2 $ranked]
    return [list [lindex $ranked 0 0] 0]
}

# Figures of the chosen attempt at every corner; a corner without its line fails
proc carry::chosen_corners {rows name} {
    variable corners
    set found {}
    foreach corner $corners {
        if {![dict exists $rows $corner/$name]} { error "the report has no line for the chosen attempt $name at $corner" }
        dict set found $corner [dict get $rows $corner/$name]
    }
    return $found
}
