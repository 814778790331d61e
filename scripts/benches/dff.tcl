# Sizing bench of dt_dff_1

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] common.tcl]
source [file join [file dirname $here] characterise engine.tcl]
source [file join $here islands.tcl]

namespace eval dff {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cells_path [file join $root benches carry cells.sp]
    variable options ".option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15 vntol=1e-7"

    # Limits and corners of the specification
    variable levels_row [spec_row levels_dt_dff_1]
    variable levels_limit [expr {double([dict get $levels_row max])}]
    variable supply_row [spec_row vddmin_dt_dff_1]
    variable low_supply [expr {double([dict get $supply_row max])}]
    variable low_corner [string trim [dict get $supply_row corners] {[]" }]
    variable corners [chosen_corners {}]

    # Timing corners and their time units
    # Each unit is about one clock-to-Q at its corner, so that one set of stimulus times serves both.
    variable timing_corners {ss_000C_0v45 1e-6 ff_070C_0v55 1e-8}

    # Timing stimulus in units
    variable clock_at 6.0
    variable long_lead 4.0
    variable bracket 2.0
    variable stop 10.0
    variable ramp 0.05
    variable steps 12

    # Lateness that still passes
    variable late_share 0.1

    # Node-level stimulus
    variable node_clock_at 10e-6
    variable node_data_at 30e-6
    variable node_stop 100e-6
    variable node_read 1e-6
    variable node_ramp 50e-9

    # Clock phase at the low supply
    # A clock-to-Q there is about 60 us at ss_000C_0v45, so each phase is long beside it.
    variable capture_phase 500e-6

    # Loads on each output
    variable load_count 4

    # Pool of ngspice runs
    variable limit 3
    variable running 0
    variable waiting {}
    variable prefix ""
}

# Sizings tried
# An inverter stage is {wn wp fingers} and a pass-gate stage {wn nfingers wp pfingers}. Both latches
# take the same sizes. The ckb inverter (clock_bar) takes CLK and drives ckb, and the ck inverter
# (clock) drives ck from ckb.
proc dff::sizings {} {
    set carry {clock_bar {0.64 1.0 1} clock {0.64 1.0 1} input {0.84 1 0.84 1} forward {0.84 1.26 1}
        back {0.64 1.0 1} keeper {0.84 1 0.84 1} output {0.64 1.0 1}}
    set weak [dict merge $carry {back {0.42 0.64 1} keeper {0.42 1 0.42 1}}]
    set clocks {clock_bar {0.64 1.0 2} clock {0.64 1.0 2}}
    set all [dict create \
        inv1 [dict create about "every device at dt_inv_1's size" stages {clock_bar {0.64 1.0 1} clock {0.64 1.0 1}
            input {0.64 1 1.0 1} forward {0.64 1.0 1} back {0.64 1.0 1} keeper {0.64 1 1.0 1} output {0.64 1.0 1}}] \
        carry [dict create about "the carry bench's flop" stages $carry] \
        weak_keeper [dict create about "back inverter and keeper at the least width" stages $weak] \
        wide_input [dict create about "input pass gates of two fingers" stages [dict merge $carry {input {0.84 2 0.84 2}}]] \
        wide_weak [dict create about "wide_input with weak_keeper's loop" stages [dict merge $weak {input {0.84 2 0.84 2}}]] \
        wide_clock [dict create about "clock inverters at the forward inverters' size" \
            stages [dict merge $carry {clock_bar {0.84 1.26 1} clock {0.84 1.26 1}}]] \
        clock_fingers [dict create about "clock inverters of two fingers" stages [dict merge $carry $clocks]] \
        ckb_fingers [dict create about "ckb inverter of two fingers" stages [dict merge $carry {clock_bar {0.64 1.0 2}}]] \
        ck_fingers [dict create about "ck inverter of two fingers" stages [dict merge $carry {clock {0.64 1.0 2}}]] \
        output_fingers [dict create about "output inverters of two fingers" stages [dict merge $carry {output {0.64 1.0 2}}]] \
        wide_output [dict create about "output inverters at the forward inverters' size" stages [dict merge $carry {output {0.84 1.26 1}}]] \
        clock_output [dict create about "clock_fingers with output inverters of two fingers" \
            stages [dict merge $carry $clocks {output {0.64 1.0 2}}]] \
        clock_output_nfet [dict create about "clock_fingers with a 0.84 um output nfet" \
            stages [dict merge $carry $clocks {output {0.84 1.0 1}}]] \
        clock_wide_output [dict create about "clock_fingers with wide_output's output inverters" \
            stages [dict merge $carry $clocks {output {0.84 1.26 1}}]] \
        clock_input [dict create about "clock_fingers with wide_input's input pass gates" \
            stages [dict merge $carry $clocks {input {0.84 2 0.84 2}}]] \
        clock_input_output [dict create about "clock_input with output inverters of two fingers" \
            stages [dict merge $carry $clocks {input {0.84 2 0.84 2} output {0.64 1.0 2}}]] \
        clock_input_pfet [dict create about "clock_input with a 1.26 um output pfet" \
            stages [dict merge $carry $clocks {input {0.84 2 0.84 2} output {0.64 1.26 1}}]]]
    dict for {name sizing} $all { dict set all $name name $name }
    return $all
}

# Devices of a sizing
proc dff::devices {stages} {
    set devices {}
    foreach {stage input output} {clock_bar clk ckb clock ckb ck forward ms msb back msb msf forward ss ssb
            back ssb ssf output ss q output ssb qn} {
        lappend devices [list inverter $input $output {*}[dict get $stages $stage]]
    }
    foreach {stage from to ngate pgate} {input d ms ckb ck keeper msf ms ck ckb input msb ss ck ckb
            keeper ssf ss ckb ck} {
        lappend devices [list pass $from $to $ngate $pgate {*}[dict get $stages $stage]]
    }
    return $devices
}

# Finger counts of each DT gate net, as a dict net -> {nfets pfets}
# An inverter stage of F fingers counts F of each on its input, and a pass device counts its fingers
# on its own gate.
proc dff::gate_nets {stages} {
    set nets {}
    foreach device [devices $stages] {
        set device [lassign $device kind]
        if {$kind eq "inverter"} {
            lassign $device input - - - fingers
            set counts [list [list $input $fingers $fingers]]
        } else {
            lassign $device - - ngate pgate - nfingers - pfingers
            set counts [list [list $ngate $nfingers 0] [list $pgate 0 $pfingers]]
        }
        foreach count $counts {
            lassign $count net n p
            if {![dict exists $nets $net]} { dict set nets $net {0 0} }
            lassign [dict get $nets $net] total_n total_p
            dict set nets $net [list [expr {$total_n + $n}] [expr {$total_p + $p}]]
        }
    }
    return $nets
}

# Flop subcircuit
# Every pass finger is an instance of its own, because ngspice ignores m given by a subcircuit's own
# parameter. Each pass device has its body on its own gate, a local clock, so that clock carries the
# device's island.
proc dff::flop {stages} {
    set lines [list ".subckt flop d clk q qn vpwr vgnd"]
    set index 0
    foreach device [devices $stages] {
        set device [lassign $device kind]
        if {$kind eq "inverter"} {
            lassign $device input output wn wp fingers
            lappend lines {*}[islands::stage_lines i[incr index] $input $output vpwr vgnd $wn $wp $fingers]
            continue
        }
        lassign $device from to ngate pgate wn nfingers wp pfingers
        for {set k 0} {$k < $nfingers} {incr k} {
            lappend lines "xn[incr index] $from $to $ngate $ngate nfinger w=$wn"
        }
        for {set k 0} {$k < $pfingers} {incr k} {
            lappend lines "xp[incr index] $from $to $pgate $pgate pfinger w=$wp"
        }
    }

    # Load each DT gate net with one island column for all its devices
    dict for {net counts} [gate_nets $stages] {
        lassign $counts n p
        lappend lines "xnet_$net $net vpwr vgnd dtnet n=$n p=$p"
    }
    lappend lines ".ends"
    return [join $lines "\n"]
}

# Sites by the carry bench's estimate
# The edges cost 3 sites, each gate net with DT devices 7, and each further finger column on it 1.
proc dff::sites {stages} {
    set sites 3
    dict for {net fingers} [gate_nets $stages] {
        incr sites [expr {7 + max(0, [tcl::mathfunc::max {*}$fingers] - 1)}]
    }
    return $sites
}

# Drawn gate width of every finger
proc dff::gate_width {stages} {
    set total 0.0
    foreach device [devices $stages] {
        set device [lassign $device kind]
        if {$kind eq "inverter"} {
            lassign $device - - wn wp fingers
            set total [expr {$total + $fingers * ($wn + $wp)}]
        } else {
            lassign $device - - - - wn nfingers wp pfingers
            set total [expr {$total + $nfingers * $wn + $pfingers * $wp}]
        }
    }
    return $total
}

# Driver source for an edge list
# The source feeds a dt_inv_1, so it takes the opposite of each level that the driven pin is to take.
proc dff::stimulus {name node edges supply ramp} {
    set points {}
    set previous ""
    foreach edge $edges {
        lassign $edge time level
        set value [expr {$level ? "0" : "{$supply}"}]
        if {$previous eq ""} {
            lappend points 0 $value
        } else {
            lappend points [format %.10g $time] $previous [format %.10g [expr {$time + $ramp}]] $value
        }
        set previous $value
    }
    return "$name $node 0 pwl([join $points " "])"
}

# A drawn dt_inv_1 from input to output, with its own island and wiring
proc dff::cell_inverter {name input output} {
    list {*}[islands::stage_lines $name $input $output vpwr 0 0.64 1.0 1] "x${name}_net $input vpwr 0 dtnet n=1 p=1"
}

# Flop with its drivers and loads
proc dff::fixture {tag data_in clock_in cell_supply} {
    variable load_count
    set lines [list {*}[cell_inverter d_$tag $data_in d_$tag] {*}[cell_inverter c_$tag $clock_in clk_$tag] \
        "xf_$tag d_$tag clk_$tag q_$tag qn_$tag $cell_supply 0 flop"]
    foreach output {q qn} {
        for {set k 1} {$k <= $load_count} {incr k} {
            lappend lines {*}[cell_inverter ${output}${k}_$tag ${output}_$tag ${output}${k}_$tag]
        }
    }
    return $lines
}

# Initial storage nodes
proc dff::initial {tag master stored supply} {
    set high "{$supply}"
    set m [expr {$master ? $high : 0}]
    set mb [expr {$master ? 0 : $high}]
    set s [expr {$stored ? 0 : $high}]
    set sb [expr {$stored ? $high : 0}]
    return ".ic v(xf_$tag.ms)=$m v(xf_$tag.msb)=$mb v(xf_$tag.msf)=$m v(xf_$tag.ss)=$s v(xf_$tag.ssb)=$sb v(xf_$tag.ssf)=$s"
}

# Deck head
proc dff::head {title sizing} {
    variable cells_path
    variable options
    return [list "* dt_dff_1 sizing [dict get $sizing name]: $title" ".include corner.sp" ".include islands.sp" \
        ".include \"$cells_path\"" [flop [dict get $sizing stages]] $options ""]
}

# Deck tail
proc dff::tail {name tran probes} {
    return [list "" ".control" $tran "set wr_vecnames" "set wr_singlescale" "option numdgt=12" \
        "wrdata $name.wave [join $probes " "]" "quit" ".endc" ".end"]
}

# Node-level states
proc dff::node_states {} {
    set states {}
    foreach clock {0 1} {
        foreach d {0 1} {
            foreach q {0 1} { lappend states [list c${clock}d${d}q${q} $clock $d $q] }
        }
    }
    return $states
}

# Node-level probes and held values
proc dff::node_probes {tag} {
    return [list master v(xf_$tag.ms) m master_inverse v(xf_$tag.msb) !m feedback v(xf_$tag.msf) m \
        slave v(xf_$tag.ss) !q slave_inverse v(xf_$tag.ssb) q feedback v(xf_$tag.ssf) !q \
        q v(q_$tag) q qn v(qn_$tag) !q clock v(xf_$tag.ck) c clock v(xf_$tag.ckb) !c]
}

# Node-level deck
# A CLK-high state starts with CLK low and D at the master's value, then raises CLK and moves D.
# Every deck starts with CLK low, and this way the master still holds against the other D.
proc dff::nodes_deck {name sizing} {
    variable node_clock_at
    variable node_data_at
    variable node_stop
    variable node_read
    variable node_ramp
    set lines [head "storage-node levels" $sizing]
    lappend lines "vsupply vpwr 0 {supply}"
    set probes {}
    set ics {}
    foreach state [node_states] {
        lassign $state tag clock d q
        lappend lines "" "* CLK [expr {$clock ? "high" : "low"}], D $d, Q $q" "vcell_$tag cell_$tag 0 {supply}"
        if {$clock} {
            lappend lines [stimulus vc_$tag cs_$tag [list {0 0} [list $node_clock_at 1]] supply $node_ramp]
            lappend lines [stimulus vd_$tag ds_$tag [list [list 0 $q] [list $node_data_at $d]] supply $node_ramp]
            set master $q
        } else {
            lappend lines "vc_$tag cs_$tag 0 {supply}" "vd_$tag ds_$tag 0 [expr {$d ? 0 : "{supply}"}]"
            set master $d
        }
        lappend lines {*}[fixture $tag ds_$tag cs_$tag cell_$tag]
        lappend ics [initial $tag $master $q supply]
        foreach {class probe value} [node_probes $tag] { lappend probes $probe }
        lappend probes cell_$tag
    }
    lappend lines "" {*}$ics
    set currents [lmap state [node_states] { set tag [lindex $state 0]; string cat "let cell_$tag = -i(vcell_$tag)" }]
    set tran [format "tran 100n %.6g %.6g 100n\n%s" $node_stop [expr {$node_stop - $node_read}] [join $currents "\n"]]
    lappend lines {*}[tail $name $tran $probes]
    return [join $lines "\n"]\n
}

# Node levels from a wave
proc dff::node_levels {wave vdd} {
    set worst {}
    set standing 0.0
    foreach state [node_states] {
        lassign $state tag clock d q
        set m [expr {$clock ? $q : $d}]
        foreach {class probe value} [node_probes $tag] {
            set level [expr [string map [list m $m q $q c $clock] $value]]
            if {![dict exists $wave $probe]} { error "the node-level wave has no $probe" }
            set rail [expr {$level ? $vdd : 0.0}]
            foreach v [dict get $wave $probe] {
                set distance [expr {abs($v - $rail) / $vdd * 100.0}]
                if {![dict exists $worst $class] || $distance > [dict get $worst $class]} { dict set worst $class $distance }
            }
        }
        if {![dict exists $wave cell_$tag]} { error "the node-level wave has no cell_$tag" }
        set standing [expr {max($standing, [lindex [dict get $wave cell_$tag] end])}]
    }
    dict set worst standing [expr {$standing * 1e9}]
    return $worst
}

# Capture deck at the low supply
# D returns to the old value while CLK is high, so that the master holds against it and then the
# slave holds while the master follows D.
proc dff::capture_deck {name sizing} {
    variable low_supply
    variable capture_phase
    set phase $capture_phase
    set ramp [expr {$phase / 1000.0}]
    set lines [head "capture at [format %.2f $low_supply] V" $sizing]
    lappend lines ".param low_supply=$low_supply" "vsupply vpwr 0 {low_supply}" \
        [stimulus vc cs [list {0 0} [list $phase 1] [list [expr {2 * $phase}] 0]] low_supply $ramp]
    set probes {}
    set ics {}
    foreach tag {zero one} value {0 1} {
        set old [expr {!$value}]
        lappend lines "" "* Capture of $value" \
            [stimulus vd_$tag ds_$tag [list [list 0 $old] [list [expr {0.5 * $phase}] $value] [list [expr {1.5 * $phase}] $old]] low_supply $ramp] \
            {*}[fixture $tag ds_$tag cs vpwr]
        lappend ics [initial $tag $old $old low_supply]
        lappend probes v(xf_$tag.ms) v(xf_$tag.msb) v(xf_$tag.ss) v(xf_$tag.ssb) v(q_$tag) v(qn_$tag)
    }
    lappend lines "" {*}$ics
    lappend lines {*}[tail $name [format "tran %.6g %.6g 0 %.6g" [expr {$phase / 100.0}] [expr {3 * $phase}] [expr {$phase / 100.0}]] [list v(clk_zero) {*}$probes]]
    return [join $lines "\n"]\n
}

# Capture figures from a wave
proc dff::capture_levels {wave vdd phase} {
    set times [dict get $wave time]
    set found {}
    foreach tag {zero one} value {0 1} {
        set old [expr {!$value}]

        # Name each node's value at the end of each phase
        set expected [list \
            [list [expr {1.98 * $phase}] [list ms $value msb $old ss $old ssb $value q $value qn $old]] \
            [list [expr {3.0 * $phase}] [list ms $old msb $value ss $old ssb $value q $value qn $old]]]
        set worst 0.0
        set held 1
        foreach entry $expected {
            lassign $entry time levels
            dict for {node level} $levels {
                set probe [expr {$node in {q qn} ? "v(${node}_$tag)" : "v(xf_$tag.$node)"}]
                if {![dict exists $wave $probe]} { error "the capture wave has no $probe" }
                set v [char::interpolate $times [dict get $wave $probe] $time]
                set worst [expr {max($worst, abs($v - ($level ? $vdd : 0.0)) / $vdd * 100.0)}]
                if {$node eq "q" && ($v > $vdd / 2.0) != $value} { set held 0 }
            }
        }
        dict set found capture_$tag $held
        dict set found capture_${tag}_pct $worst
    }
    return $found
}

# Timing deck
proc dff::timing_deck {name sizing value edges unit} {
    variable clock_at
    variable stop
    variable ramp
    set scaled [lmap edge $edges { list [expr {[lindex $edge 0] * $unit}] [lindex $edge 1] }]
    set lines [head "capture of $value" $sizing]
    lappend lines "vsupply vpwr 0 {supply}" \
        [stimulus vc cs [list {0 0} [list [expr {$clock_at * $unit}] 1]] supply [expr {$ramp * $unit}]] \
        [stimulus vd ds $scaled supply [expr {$ramp * $unit}]] {*}[fixture t ds cs vpwr] "" \
        [initial t [expr {!$value}] [expr {!$value}] supply]
    set tran [format "tran %.6g %.6g 0 %.6g" [expr {$unit / 100.0}] [expr {$stop * $unit}] [expr {$unit / 100.0}]]
    lappend lines {*}[tail $name $tran {v(clk_t) v(d_t) v(q_t)}]
    return [join $lines "\n"]\n
}

# D edges of a timing trial
proc dff::trial_edges {kind value point} {
    variable clock_at
    variable long_lead
    set old [expr {!$value}]
    set early [expr {$clock_at - $long_lead}]
    switch -- $kind {
        reference { return [list [list 0 $old] [list $early $value]] }
        setup { return [list [list 0 $old] [list [expr {$clock_at - $point}] $value]] }
        hold { return [list [list 0 $old] [list $early $value] [list [expr {$clock_at + $point}] $old]] }
    }
    error "no trial kind $kind"
}

# Capture in a timing wave
# Q arrives at its last crossing of half the supply towards the value, and only if it ends there,
# so that a glitch that turns back is no capture.
proc dff::capture {wave vdd value} {
    foreach probe {v(clk_t) v(d_t) v(q_t)} {
        if {![dict exists $wave $probe]} { error "the timing wave has no $probe" }
    }
    set times [dict get $wave time]
    set q [dict get $wave v(q_t)]
    set half [expr {$vdd / 2.0}]
    set toward [expr {$value ? "rise" : "fall"}]
    set start [lindex $q 0]
    if {abs($start - ($value ? 0.0 : $vdd)) > 0.2 * $vdd} {
        error "Q starts at [format %.4g $start] V, not at the stored [expr {!$value}]"
    }
    set clock [char::crossing $times [dict get $wave v(clk_t)] $half rise]
    if {$clock eq ""} { error "CLK never rises through half the supply" }
    set arrived [char::crossing_before $times $q $half $toward [lindex $times end]]
    set ended [expr {([lindex $q end] > $half) == $value}]
    if {$arrived eq "" || !$ended || $arrived < $clock} { set arrived "" }
    set crossings {}
    foreach direction {rise fall} {
        set time [char::crossing $times [dict get $wave v(d_t)] $half $direction]
        if {$time ne ""} { lappend crossings [list $time $direction] }
    }
    return [dict create clock $clock arrived $arrived \
        delay [expr {$arrived eq "" ? "" : $arrived - $clock}] crossings [lsort -real -index 0 $crossings]]
}

# D crossing in one direction
proc dff::data_edge {capture direction} {
    foreach crossing [dict get $capture crossings] {
        if {[lindex $crossing 1] eq $direction} { return [lindex $crossing 0] }
    }
    error "D never [expr {$direction eq "rise" ? "rises" : "falls"}] through half the supply"
}

# Reference clock-to-Q
proc dff::reference {wave vdd value} {
    set capture [capture $wave $vdd $value]
    if {[dict get $capture arrived] eq ""} {
        error "the flop never captures $value, even with D settled long before CLK"
    }
    return [dict get $capture delay]
}

# Trial verdict and figure
proc dff::judge {wave vdd value kind reference} {
    variable late_share
    set capture [capture $wave $vdd $value]
    set delay [dict get $capture delay]
    set passed [expr {$delay ne "" && $delay <= $reference * (1.0 + $late_share)}]
    set clock [dict get $capture clock]
    if {$kind eq "setup"} {
        set figure [expr {$clock - [data_edge $capture [expr {$value ? "rise" : "fall"}]]}]
    } else {
        set figure [expr {[data_edge $capture [expr {$value ? "fall" : "rise"}]] - $clock}]
    }
    return [list $passed $figure]
}

# Bisection in a fixed number of steps
# Both ends are tried first. A boundary outside the bracket then fails, where the steps alone would
# return the end that they crowd against.
proc dff::bisect {trial pass fail steps} {
    lassign [{*}$trial $pass] passed figure
    if {!$passed} { error "the passing end [format %.6g $pass] of the bracket fails, so the boundary lies outside it" }
    lassign [{*}$trial $fail] passed
    if {$passed} { error "the failing end [format %.6g $fail] of the bracket passes, so the boundary lies outside it" }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($pass + $fail) / 2.0}]
        lassign [{*}$trial $middle] passed middle_figure
        if {$passed} {
            set pass $middle
            set figure $middle_figure
        } else {
            set fail $middle
        }
    }
    return [list $pass $figure]
}

# Worse edge of a constraint
proc dff::worst_side {figures name} {
    foreach edge {rise fall} {
        if {![dict exists $figures ${name}_${edge}_ns]} { error "no ${name}_${edge}_ns among the figures" }
    }
    return [expr {max([dict get $figures ${name}_rise_ns], [dict get $figures ${name}_fall_ns])}]
}

# Figure line of a file
proc dff::figures {path names} {
    if {![file isfile $path] || [catch {open $path r} handle]} { error "cannot read $path" }
    set text [read $handle]
    close $handle
    set first [lindex $names 0]
    set found {}
    set row 0
    foreach line [split $text "\n"] {
        incr row
        if {![string match "$first = *" $line]} { continue }
        if {[dict size $found]} { error "$path holds a second line of $first figures (line $row)" }
        set line [string trim $line]
        if {[string first = [regsub -all {(\S+) = (\S+)} $line ""]] >= 0} {
            error "$path line $row has an = outside a NAME = VALUE pair: $line"
        }
        foreach {- name value} [regexp -all -inline {(\S+) = (\S+)} $line] {
            if {![finite_number $value]} { error "$path line $row gives $name as '$value', which is not a finite number" }
            dict set found $name $value
        }
    }
    if {![dict size $found]} { error "$path holds no line of $first figures" }
    foreach name $names {
        if {![dict exists $found $name]} { error "$path gives no $name" }
    }
    return $found
}

# Figure line in order
proc dff::line {figures names format} {
    join [lmap name $names { format "%s = $format" $name [dict get $figures $name] }] " "
}

# Progress line
proc dff::say {message} {
    puts "dff: $message"
    flush stdout
}

# One ngspice run inside a task
proc dff::simulate {folder name text} {
    variable limit
    variable running
    variable waiting
    variable prefix
    write_text [file join $folder $name.sp] $text
    while {$running >= $limit} {
        lappend waiting [info coroutine]
        yield
    }
    incr running
    set command "cd [list $folder] && SPICE_USERINIT_DIR=. exec ${prefix}ngspice -b [list $name.sp] > [list $name.log] 2>&1"
    set pipe [open |[list sh -c $command] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list [info coroutine]]
    while {1} {
        yield
        read $pipe
        if {[eof $pipe]} { break }
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    incr running -1
    if {[llength $waiting]} {
        set waiting [lassign $waiting next]
        after 0 [list $next]
    }
    set handle [open [file join $folder $name.log] r]
    set found [char::errors [read $handle]]
    close $handle
    if {[llength $found]} { error "ngspice failed in $folder/$name: [lindex $found 0]" }
    if {$status} { error "ngspice exited with an error in $folder/$name" }
}

# Node-level task
proc dff::nodes_task {folder name sizing vdd} {
    variable levels_limit
    simulate $folder ${name}_nodes [nodes_deck ${name}_nodes $sizing]
    set probes {}
    foreach state [node_states] {
        foreach {class probe value} [node_probes [lindex $state 0]] { lappend probes $probe }
        lappend probes cell_[lindex $state 0]
    }
    set levels [node_levels [char::read_wave [file join $folder ${name}_nodes.wave] $probes] $vdd]
    set names {master_pct master_inverse_pct slave_pct slave_inverse_pct feedback_pct q_pct qn_pct clock_pct standing_na}
    set figures {}
    foreach class {master master_inverse slave slave_inverse feedback q qn clock standing} figure $names {
        dict set figures $figure [dict get $levels $class]
    }
    write_text [file join $folder ${name}_nodes.txt] [line $figures $names %.4f]\n
    set worst [tcl::mathfunc::max {*}[lmap class {master master_inverse slave slave_inverse} { dict get $levels $class }]]
    set verdict [expr {$worst <= $levels_limit ? "within" : "beyond"}]
    say "[file tail $folder]/$name: worst storage node [format %.2f $worst] % of the supply, $verdict the limit of [format %g $levels_limit] %"
}

# Capture task
proc dff::capture_task {folder name sizing} {
    variable low_supply
    variable capture_phase
    simulate $folder ${name}_capture [capture_deck ${name}_capture $sizing]
    set probes {v(clk_zero)}
    foreach tag {zero one} {
        foreach node {ms msb ss ssb} { lappend probes v(xf_$tag.$node) }
        lappend probes v(q_$tag) v(qn_$tag)
    }
    set wave [char::read_wave [file join $folder ${name}_capture.wave] $probes]
    set found [capture_levels $wave $low_supply $capture_phase]
    set names {capture_zero capture_zero_pct capture_one capture_one_pct}
    write_text [file join $folder ${name}_capture.txt] [line $found $names %.4g]\n
    say "[file tail $folder]/$name at [format %.2f $low_supply] V: [line $found $names %.4g]"
}

# One timing trial
proc dff::trial {folder name sizing value kind unit vdd reference point} {
    set run ${name}_[expr {$value ? "rise" : "fall"}]_$kind
    simulate $folder $run [timing_deck $run $sizing $value [trial_edges $kind $value $point] $unit]
    return [judge [char::read_wave [file join $folder $run.wave] {v(clk_t) v(d_t) v(q_t)}] $vdd $value $kind $reference]
}

# Timing task of one captured value
proc dff::timing_task {folder name sizing value unit vdd} {
    variable bracket
    variable steps

    # Time the reference with D settled long before CLK
    set run ${name}_[expr {$value ? "rise" : "fall"}]_reference
    simulate $folder $run [timing_deck $run $sizing $value [trial_edges reference $value 0] $unit]
    set wave [char::read_wave [file join $folder $run.wave] {v(clk_t) v(d_t) v(q_t)}]
    set reference [reference $wave $vdd $value]
    set label "[file tail $folder]/$name Q [expr {$value ? "rising" : "falling"}]"
    say "$label: clock to Q [format %.2f [expr {$reference * 1e9}]] ns"
    set figures [dict create clock_q_ns [expr {$reference * 1e9}]]

    # Search setup and hold against it
    foreach kind {setup hold} {
        set trial [list dff::trial $folder $name $sizing $value $kind $unit $vdd $reference]
        if {[catch {bisect $trial $bracket [expr {-$bracket}] $steps} result]} { error "$kind: $result" }
        dict set figures ${kind}_ns [expr {[lindex $result 1] * 1e9}]
        say "$label: $kind [format %.2f [dict get $figures ${kind}_ns]] ns after $steps steps"
    }
    write_text [file join $folder ${name}_[expr {$value ? "rise" : "fall"}].txt] [line $figures {clock_q_ns setup_ns hold_ns} %.4f]\n
}

# Summary line of a sizing and corner
# Setup and hold are named by the edge of D. A rising Q gives setup for D rising and hold for D
# falling.
proc dff::summary {folder corner name} {
    variable timing_corners
    variable low_corner
    set run [file join $folder $corner]
    set figures [figures [file join $run ${name}_nodes.txt] \
        {master_pct master_inverse_pct slave_pct slave_inverse_pct feedback_pct q_pct qn_pct clock_pct standing_na}]
    set names [dict keys $figures]
    set pairs [lmap figure $names { list $figure [format %.3f [dict get $figures $figure]] }]
    if {[dict exists $timing_corners $corner]} {
        set rise [figures [file join $run ${name}_rise.txt] {clock_q_ns setup_ns hold_ns}]
        set fall [figures [file join $run ${name}_fall.txt] {clock_q_ns setup_ns hold_ns}]
        set timing [dict create clock_q_rise_ns [dict get $rise clock_q_ns] clock_q_fall_ns [dict get $fall clock_q_ns] \
            setup_rise_ns [dict get $rise setup_ns] setup_fall_ns [dict get $fall setup_ns] \
            hold_rise_ns [dict get $fall hold_ns] hold_fall_ns [dict get $rise hold_ns]]
        dict set timing setup_ns [worst_side $timing setup]
        dict set timing hold_ns [worst_side $timing hold]

        # Pair each clock-to-Q with the setup of the D edge that it captures
        dict set timing clock_q_setup_ns [expr {max([dict get $rise clock_q_ns] + [dict get $rise setup_ns],
            [dict get $fall clock_q_ns] + [dict get $fall setup_ns])}]
        foreach figure {clock_q_rise_ns clock_q_fall_ns setup_rise_ns setup_fall_ns setup_ns hold_rise_ns hold_fall_ns hold_ns
                clock_q_setup_ns} {
            lappend pairs [list $figure [format %.2f [dict get $timing $figure]]]
        }
    }
    if {$corner eq $low_corner} {
        set capture [figures [file join $run ${name}_capture.txt] {capture_zero capture_zero_pct capture_one capture_one_pct}]
        dict for {figure value} $capture { lappend pairs [list $figure [format %.4g $value]] }
    }
    set stages [dict get [sizings] $name stages]
    lappend pairs [list sites [sites $stages]] [list gate_width_um [format %.2f [gate_width $stages]]]
    return [join [lmap pair $pairs { format "%s = %s" {*}$pair }] " "]
}

# Task pool
proc dff::run_tasks {tasks} {
    variable outstanding [expr {[llength $tasks] / 2}]
    variable failures {}
    set index 0
    foreach {label command} $tasks {
        coroutine ::dff::task[incr index] ::dff::task_body $label $command
    }
    while {$outstanding} { vwait ::dff::outstanding }
    return $failures
}

# One task, its failure kept
proc dff::task_body {label command} {
    variable outstanding
    variable failures
    if {[catch {{*}$command} message]} {
        dict set failures $label $message
        say "$label failed: $message"
    }
    incr outstanding -1
}

# Run folder of one corner, with its header, the island model and one ngspice thread
# The island model reads the kit's technology file unless another is given.
proc dff::prepare {run corner {tech ""}} {
    variable root
    file mkdir $run
    if {[catch {exec tclsh [file join $root scripts corner_header.tcl] $corner [file join $run corner.sp]} message]} {
        error "cannot write the corner header of $corner: $message"
    }
    if {[catch {islands::write [file join $run islands.sp] $tech} message]} {
        error "cannot write the island model of $corner: $message"
    }
    write_text [file join $run .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
}

# Bench run
proc dff::main {argv} {
    variable limit
    variable prefix
    variable corners
    variable timing_corners
    variable low_corner
    global env
    if {[llength $argv] != 1} { fail "usage: tclsh scripts/benches/dff.tcl FOLDER" }
    set folder [file normalize [lindex $argv 0]]
    if {[info exists env(JOBS)] && $env(JOBS) ne ""} {
        if {![string is integer -strict $env(JOBS)] || $env(JOBS) < 1} { fail "JOBS '$env(JOBS)' is not a whole number above zero" }
        set limit $env(JOBS)
    }
    if {[info exists env(DFF_CORES)] && $env(DFF_CORES) ne ""} { set prefix "taskset -c $env(DFF_CORES) " }
    set started [clock seconds]

    # Write each corner's folder
    set supplies {}
    foreach corner $corners {
        if {[catch {prepare [file join $folder $corner] $corner} message]} { fail $message }
        dict set supplies $corner [dict get [corner_of $corner] vdd]
    }

    # List the tasks, the long ones first
    set sizings [sizings]
    set tasks {}
    dict for {corner unit} $timing_corners {
        dict for {name sizing} $sizings {
            foreach value {1 0} edge {rise fall} {
                lappend tasks $corner/$name/$edge [list dff::timing_task [file join $folder $corner] $name $sizing $value $unit [dict get $supplies $corner]]
            }
        }
    }
    dict for {name sizing} $sizings {
        lappend tasks $low_corner/$name/capture [list dff::capture_task [file join $folder $low_corner] $name $sizing]
        foreach corner $corners {
            lappend tasks $corner/$name/nodes [list dff::nodes_task [file join $folder $corner] $name $sizing [dict get $supplies $corner]]
        }
    }
    say "[expr {[llength $tasks] / 2}] tasks over [dict size $sizings] sizings, $limit ngspice runs at once[expr {$prefix eq "" ? "" : " on cores $env(DFF_CORES)"}]"
    set failures [run_tasks $tasks]

    # Write the summaries and their list
    set logs {}
    set lines {}
    foreach corner $corners {
        dict for {name sizing} $sizings {
            if {[catch {summary $folder $corner $name} line]} {
                dict set failures $corner/$name $line
                continue
            }
            set path [file join $folder $corner $name.txt]
            write_text $path $line\n
            lappend logs "$corner/$name $path 1"
            lappend lines "$corner/$name $line"
        }
    }
    write_text [file join $folder logs.txt] [join $logs "\n"]\n
    foreach line $lines { puts $line }
    say "wall time [expr {[clock seconds] - $started}] s"
    if {[dict size $failures]} {
        dict for {label message} $failures { puts stderr "dff: $label: $message" }
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    dff::main $argv
}
