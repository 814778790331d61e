# Carry bench attempts and decks

source [file join [file dirname [file normalize [info script]]] islands.tcl]

namespace eval carry {
    variable cells_path [file normalize [file join [file dirname [info script]] .. .. benches carry cells.sp]]
    variable options ".option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15 vntol=1e-7"

    # Stage sizes of the drawn TG cells: input and select inverters, output inverters
    variable input_size {0.42 0.64 1}
    variable output_size {0.64 1.0 1}

    # Pass devices: kind, nfet width and fingers, pfet width and fingers
    variable plain_pass {plain 1.26 1 0.84 3}
    variable wide_pass {plain 1.26 3 0.84 9}
    variable dt_pass {dt 1.26 1 0.84 3}
    variable small_dt_pass {dt 0.64 1 0.84 1}

    # Carry buffers from the multiplexer node: tg_mux2_1's two stages, a dt_inv_4 output, one stage
    variable mux_buffer {{0.42 0.64 1} {0.64 1.0 1}}
    variable inv4_buffer {{0.64 1.0 1} {0.64 1.0 4}}

    # Stimulus timing: the first rising clock edge and the ramp of every source
    variable first_edge 1e-6
    variable ramp 50e-9

    # Operands of the pattern: A = 0x01, the held register bits all ones
    variable operand_a {1 0 0 0 0 0 0 0}

    # Carry-save bit cases: the launched register, then X and the held register's value, each of
    # which switches both SUM and COUT when the launched register switches
    variable save_cases {{s 1 0} {s 0 1} {c 1 0} {c 0 1}}
}

# Every attempt, in the order of the table. Each starts from the plan's adder and changes some of:
# xor_pass and mux_pass (pass devices), buffer (carry buffer stages), operands (the first XOR's
# complements from its own inverters or from the flop and input register), select (the select
# complement from an inverter or from the first XOR's node), sum_data (the carry complement from an
# inverter or from the carry buffer), every (a carry buffer in every bit or every second bit),
# upper (ripple, select or pipeline), split (the first bit of the selected or registered upper
# part) and window (length of each clock window at the slow corner).
proc carry::attempts {} {
    variable plain_pass
    variable wide_pass
    variable dt_pass
    variable small_dt_pass
    variable mux_buffer
    variable inv4_buffer
    set plan [dict create xor_pass $plain_pass mux_pass $plain_pass buffer $mux_buffer operands inverters \
        select inverter sum_data inverter every 1 upper ripple window 48e-6 \
        about "the plan: tg_xor2_1, tg_xor2_1 and tg_mux2_1 as drawn"]
    set fast [dict merge $plan [dict create operands flop select xor sum_data carry \
        about "complements from the flop, the first XOR and the carry buffer"]]
    set dt [dict merge $fast [dict create xor_pass $dt_pass mux_pass $dt_pass window 24e-6 \
        about "DT pass devices, complements shared"]]
    set small [dict merge $dt [dict create xor_pass $small_dt_pass mux_pass $small_dt_pass \
        about "one-finger DT pass devices, complements shared"]]
    set inverting [dict merge $small [dict create buffer {{0.64 1.0 2}} \
        about "one-finger DT pass devices, inverting carry of two dt_inv_1 fingers"]]
    return [list \
        plan $plan \
        wide_pass [dict merge $plan [dict create xor_pass $wide_pass mux_pass $wide_pass \
            about "the plan with pass devices three times as wide"]] \
        inv4_buffer [dict merge $plan [dict create buffer $inv4_buffer \
            about "the plan with a dt_inv_4 carry output"]] \
        fast_stages $fast \
        dt_pass $dt \
        dt_small_pass $small \
        dt_inverting_inv1 [dict merge $small [dict create buffer {{0.64 1.0 1}} \
            about "one-finger DT pass devices, inverting dt_inv_1 carry"]] \
        dt_inverting_inv2 $inverting \
        dt_inverting_inv4 [dict merge $small [dict create buffer {{0.64 1.0 4}} \
            about "one-finger DT pass devices, inverting dt_inv_4 carry"]] \
        dt_every_second [dict merge $small [dict create every 2 \
            about "one-finger DT pass devices, a carry buffer in every second bit"]] \
        dt_select_upper4 [dict merge $inverting [dict create upper select split 4 \
            about "as dt_inverting_inv2, with carry select on bits 4 to 7"]] \
        dt_select_upper3 [dict merge $inverting [dict create upper select split 5 \
            about "as dt_inverting_inv2, with carry select on bits 5 to 7"]] \
        dt_select_upper2 [dict merge $inverting [dict create upper select split 6 \
            about "as dt_inverting_inv2, with carry select on bits 6 and 7"]] \
        dt_pipeline [dict merge $inverting [dict create upper pipeline split 4 \
            about "as dt_inverting_inv2, with a carry register between bits 3 and 4"]] \
        {*}[save_attempts]]
}

# Carry-save attempts: a self-contained adder (its own complements of A, B and CIN) between an S and
# a C register, with a non-inverting carry buffer, in several sizings, and one that takes its
# complements from the registers' QN for comparison only
proc carry::save_attempts {} {
    variable plain_pass
    variable dt_pass
    variable small_dt_pass
    variable mux_buffer
    set save [dict create xor_pass $small_dt_pass mux_pass $small_dt_pass buffer $mux_buffer \
        operands inverters select xor sum_data inverter every 1 upper carry_save window 24e-6 \
        output_size {0.64 1.0 1} \
        about "carry-save, self-contained adder with one-finger DT pass devices"]
    return [list \
        save_small $save \
        save_small_out1 [dict merge $save [dict create output_size {0.42 0.64 1} \
            about "save_small with output inverters of 0.42/0.64 um"]] \
        save_small_out2 [dict merge $save [dict create output_size {0.64 1.0 2} \
            about "save_small with output inverters of two dt_inv_1 fingers"]] \
        save_select_inverter [dict merge $save [dict create select inverter \
            about "save_small with select complements from inverters"]] \
        save_dt_pass [dict merge $save [dict create xor_pass $dt_pass mux_pass $dt_pass \
            about "save_small with DT pass devices of tg_mux2_1's size"]] \
        save_plain [dict merge $save [dict create xor_pass $plain_pass mux_pass $plain_pass select inverter \
            about "carry-save on the drawn TG cells' plain pass devices"]] \
        save_flop_complements [dict merge $save [dict create operands flop sum_data carry \
            about "save_small with B and CIN complements from the registers' QN, for comparison"]]]
}

# Start a deck's netlist and its tally of devices for the site estimate
proc carry::begin {} {
    variable lines {}
    variable tally {}
    variable islands {}
}

# Count fingers of a DT gate net of a cell for the island model, {n p supply} by {cell net}; a rail
# or a stimulus source gets none
proc carry::island {cell net n p supply} {
    variable islands
    if {$net in {0 vpwr vstim} || [string match *_source* $net]} { return }
    set key [list $cell $net]
    if {[dict exists $islands $key]} {
        lassign [dict get $islands $key] n0 p0
        set n [expr {$n + $n0}]
        set p [expr {$p + $p0}]
    }
    dict set islands $key [list $n $p $supply]
}

# One dtnet for each DT gate net counted
proc carry::emit_islands {} {
    variable islands
    set k 0
    dict for {key fingers} $islands {
        lassign $key cell net
        lassign $fingers n p supply
        emit "xisland[incr k] $net $supply 0 dtnet n=$n p=$p"
    }
}

proc carry::emit {args} {
    variable lines
    lappend lines {*}$args
}

# Count one device group of a cell: {dt gate n_fingers p_fingers} or {plain {} n_fingers p_fingers}
proc carry::count {cell record} {
    variable tally
    if {$cell eq ""} { return }
    dict lappend tally $cell $record
}

# DT inverter of nf fingers with its wiring; a stand-in outside every cell has islands of its own
proc carry::inverter {cell name in out size {supply vpwr}} {
    lassign $size wn wp nf
    emit {*}[islands::stage_lines $name $in $out $supply 0 $wn $wp $nf]
    count $cell [list dt $in $nf $nf]
    island [expr {$cell eq "" ? "stand_$name" : $cell}] $in $nf $nf $supply
}

# Transmission gate from x to y, on when n is high and p low; a DT gate puts each body on its gate
proc carry::pass {cell name x y n p spec} {
    lassign $spec kind nw nf pw pf
    set nbody [expr {$kind eq "dt" ? $n : "0"}]
    set pbody [expr {$kind eq "dt" ? $p : "vpwr"}]
    for {set f 1} {$f <= $nf} {incr f} { emit "x${name}_n$f $x $y $n $nbody nfinger w=$nw" }
    for {set f 1} {$f <= $pf} {incr f} { emit "x${name}_p$f $x $y $p $pbody pfinger w=$pw" }
    if {$kind eq "dt"} {
        count $cell [list dt $n $nf 0]
        count $cell [list dt $p 0 $pf]
        island $cell $n $nf 0 vpwr
        island $cell $p 0 $pf vpwr
    } else {
        count $cell [list plain {} $nf $pf]
    }
}

# Flop of cells.sp, with the devices of its schematic counted under its own cell name
proc carry::flop {cell name d q qn {supply vpwr}} {
    emit "x$name $d clk $q $qn $supply 0 dff"
    count_flop $cell
}

# Devices of the flop of cells.sp, counted under a cell name
proc carry::count_flop {cell} {
    if {$cell eq ""} { return }
    foreach record {
        {dt clk 1 1} {dt ckb 1 1}
        {dt ckb 1 0} {dt ck 0 1} {dt ck 1 0} {dt ckb 0 1}
        {dt ck 1 0} {dt ckb 0 1} {dt ckb 1 0} {dt ck 0 1}
        {dt ms 1 1} {dt msb 1 1} {dt ss 1 1} {dt ssb 1 1} {dt ss 1 1} {dt ssb 1 1}
    } {
        count $cell $record
    }
}

# One bit's full adder. Operands a and b come with complements an and bn when the attempt takes
# them from outside; cin comes with cinn or "". Returns {sum cout coutn inverted}, where coutn is ""
# when the carry has no strong complement and inverted says the carry leaves inverted.
proc carry::adder {attempt cell prefix a an b bn cin cinn buffered} {
    variable input_size
    variable output_size
    set out_size [expr {[dict exists $attempt output_size] ? [dict get $attempt output_size] : $output_size}]
    set xor_pass [dict get $attempt xor_pass]
    set mux_pass [dict get $attempt mux_pass]

    # First XOR: m1 = b ? a : !a, p = !m1
    if {[dict get $attempt operands] eq "inverters"} {
        inverter $cell ${prefix}ainv $a ${prefix}an $input_size
        inverter $cell ${prefix}binv $b ${prefix}bn $input_size
        set an ${prefix}an
        set bn ${prefix}bn
    }
    pass $cell ${prefix}xa $a ${prefix}m1 $b $bn $xor_pass
    pass $cell ${prefix}xb $an ${prefix}m1 $bn $b $xor_pass
    inverter $cell ${prefix}xo ${prefix}m1 ${prefix}p $out_size
    set p ${prefix}p

    # Select complement, for the multiplexer and the sum XOR
    if {[dict get $attempt select] eq "inverter"} {
        inverter $cell ${prefix}sinv $p ${prefix}ps $input_size
        inverter $cell ${prefix}pinv $p ${prefix}pb $input_size
        set ps ${prefix}ps
        set pb ${prefix}pb
    } else {
        set ps ${prefix}m1
        set pb ${prefix}m1
    }

    # Carry multiplexer: m2 = p ? cin : a
    pass $cell ${prefix}ca $cin ${prefix}m2 $p $ps $mux_pass
    pass $cell ${prefix}cb $a ${prefix}m2 $ps $p $mux_pass

    # Carry buffer
    set node ${prefix}m2
    set previous ""
    set inverted 0
    if {$buffered} {
        set k 0
        foreach size [dict get $attempt buffer] {
            incr k
            set previous $node
            inverter $cell ${prefix}cbuf$k $node ${prefix}c$k $size
            set node ${prefix}c$k
            set inverted [expr {!$inverted}]
        }
        if {$k < 2} { set previous "" }
    }

    # Sum XOR: m3 = p ? cin : !cin, sum = !m3
    if {$cinn eq "" || [dict get $attempt sum_data] eq "inverter"} {
        inverter $cell ${prefix}cinv $cin ${prefix}cn $input_size
        set cinn ${prefix}cn
    }
    pass $cell ${prefix}sa $cin ${prefix}m3 $p $pb $xor_pass
    pass $cell ${prefix}sb $cinn ${prefix}m3 $pb $p $xor_pass
    inverter $cell ${prefix}so ${prefix}m3 ${prefix}sum $out_size
    return [list ${prefix}sum $node $previous $inverted]
}

# Rail net of a logic value at a polarity
proc carry::rail {value inverted} {
    return [expr {$value ^ $inverted ? "vpwr" : "0"}]
}

# Stand-in driver of a held operand: a dt_inv_1 on the stimulus supply, so its current is not counted
proc carry::held {net value} {
    emit "xheld_$net [expr {$value ? "0" : "vstim"}] $net vstim 0 dtinv"
}

# Operand nets of bit i at a carry polarity: {a an}; an inverted bit takes the inverted operands
proc carry::operand_nets {i inverted} {
    return [expr {$inverted ? [list an$i a$i] : [list a$i an$i]}]
}

# A chain of adders over bits from..to; returns {carry carryn inverted sums}, sums as {bit net inverted}
proc carry::chain {attempt tag from to cin cinn inverted registers} {
    set sums {}
    for {set i $from} {$i <= $to} {incr i} {
        lassign [operand_nets $i $inverted] a an
        lassign [dict get $registers $i] q qn
        if {$inverted} { lassign [list $qn $q] q qn }
        set buffered [expr {[dict get $attempt every] == 1 || $i % 2 == 1 || $i == 7}]
        lassign [adder $attempt fa$tag$i ${tag}b${i}_ $a $an $q $qn $cin $cinn $buffered] sum cout coutn flips
        lappend sums [list $i $sum $inverted]
        set cin $cout
        set cinn $coutn
        if {$flips} { set inverted [expr {!$inverted}] }
    }
    return [list $cin $cinn $inverted $sums]
}

# Select multiplexer of bit j: X = s ? one : zero, tg_mux2_1's stages with the attempt's pass devices
proc carry::select_mux {attempt name s sn one zero out} {
    variable mux_buffer
    set cell mux$name
    pass $cell ${name}_one $one ${name}_m $s $sn [dict get $attempt mux_pass]
    pass $cell ${name}_zero $zero ${name}_m $sn $s [dict get $attempt mux_pass]
    lassign $mux_buffer first second
    inverter $cell ${name}_b1 ${name}_m ${name}_mb $first
    inverter $cell ${name}_b2 ${name}_mb $out $second
}

# Whole datapath of an attempt, with its windows: {lines windows probes tally stop nodes}.
# nodes lists each flop instance with the value that its slave starts at, for .ic.
proc carry::datapath {attempt} {
    variable first_edge
    variable ramp
    variable operand_a
    begin
    set upper [dict get $attempt upper]
    set window [dict get $attempt window]
    set split [expr {[dict exists $attempt split] ? [dict get $attempt split] : 4}]
    set top [expr {$split - 1}]
    set launched [expr {$upper eq "ripple" ? {0} : [list 0 $split]}]

    # Launch patterns: the value each launch flop takes at each window's edge, and what each window times
    if {$upper eq "ripple"} {
        set start {0 0}
        set patterns {0 {1 0}}
        set windows {{rise q0 {d7}} {fall q0 {d7}}}
    } else {
        set start [list 0 1 $split 1]
        set patterns [list 0 {1 1 0 1} $split {0 1 1 1}]
        if {$upper eq "select"} {
            set windows [list [list fall q$split {d7}] [list rise q$split {d7}] {fall q0 {d7}} {rise q0 {d7}}]
        } else {
            set windows [list [list fall q$split {d7}] [list rise q$split {d7}] {fall q0 {dcarry}} {rise q0 {dcarry d7}}]
        }
    }
    set count [llength $windows]

    # Held operands: A and its complement for every bit, the register bits that are not launched
    for {set i 0} {$i < 8} {incr i} {
        held a$i [lindex $operand_a $i]
        held an$i [expr {![lindex $operand_a $i]}]
        if {$i ni $launched} {
            held q$i 1
            held qn$i 0
        }
        dict set registers $i [list q$i qn$i]
    }

    # Clock
    set stop [clock_tree $count $window]

    # Launch flops, each D from a dt_inv_1 on the stimulus supply, each Q also driving the next stage
    set nodes {}
    foreach {i values} $patterns {
        set points {}
        set level [lindex $values 0]
        lappend points 0 [expr {$level ? 0 : "{supply}"}]
        for {set k 1} {$k < $count} {incr k} {
            set change [expr {$first_edge + ($k - 0.5) * $window}]
            set next [lindex $values $k]
            lappend points $change [expr {$level ? 0 : "{supply}"}] [expr {$change + $ramp}] [expr {$next ? 0 : "{supply}"}]
            set level $next
        }
        emit "vdata$i data_source$i 0 pwl([join $points " "])"
        inverter "" data$i data_source$i d$i {0.64 1.0 1} vstim
        flop flop$i launch$i d$i q$i qn$i
        inverter "" port$i q$i port$i {0.64 1.0 1} vstim
        lappend nodes xlaunch$i [dict get $start $i]
    }

    # Adders
    set inverted 0
    set carries {}
    switch -- $upper {
        ripple {
            lassign [chain $attempt "" 0 7 0 vpwr 0 $registers] - - - sums
        }
        select {
            lassign [chain $attempt "" 0 $top 0 vpwr 0 $registers] carry carryn inverted lower
            lassign [chain $attempt u0 $split 7 [rail 0 $inverted] [rail 1 $inverted] $inverted $registers] - - - zero
            lassign [chain $attempt u1 $split 7 [rail 1 $inverted] [rail 0 $inverted] $inverted $registers] - - - one
            set sums $lower

            # One select complement for the multiplexers, when the carry buffer gives none
            if {$carryn eq ""} {
                inverter select_driver select_inverter $carry carryn {0.64 1.0 2}
                set carryn carryn
            }
            foreach z $zero o $one {
                lassign $z j zero_sum sum_inverted
                lassign $o - one_sum
                if {$inverted} { lassign [list $zero_sum $one_sum] one_sum zero_sum }
                select_mux $attempt sel$j $carry $carryn $one_sum $zero_sum sel${j}_x
                lappend sums [list $j sel${j}_x $sum_inverted]
            }
        }
        pipeline {
            lassign [chain $attempt "" 0 $top 0 vpwr 0 $registers] carry - inverted lower
            emit "vdcarry $carry dcarry 0"
            lassign [expr {$inverted ? {carry_qn carry_q} : {carry_q carry_qn}}] cin cinn
            flop carry_flop carry $carry carry_q carry_qn
            lappend nodes xcarry [expr {1 ^ $inverted}]
            lassign [chain $attempt "" $split 7 $cin $cinn 0 $registers] - - - upper_sums
            set sums [concat $lower $upper_sums]

            # Delay the upper operand one cycle and the lower result one cycle, so both halves align
            for {set j $split} {$j < 8} {incr j} {
                flop delay_flop$j delay$j a$j delay_q$j delay_qn$j
                lappend nodes xdelay$j [lindex $operand_a $j]
            }
            for {set j 0} {$j < $split} {incr j} {
                flop deskew_flop$j deskew$j q$j deskew_q$j deskew_qn$j
                lappend nodes xdeskew$j 1
            }
        }
    }

    # Registers: each sum into its flop; a launched bit's sum into a load flop on the stimulus supply
    foreach entry $sums {
        lassign $entry j net
        if {$j == 7} { emit "* D of bit 7" "vd7 $net d7 0" }
        if {$j in $launched} {
            flop "" load$j $net load_q$j load_qn$j vstim
            lappend nodes xload$j 1
        } else {
            flop flop$j register$j $net register_q$j register_qn$j
            lappend nodes xregister$j 1
        }
    }

    # Windows as {start length edge launch endpoints}
    set timed {}
    set k 0
    foreach entry $windows {
        lassign $entry edge launch endpoints
        lappend timed [list [expr {$first_edge + $k * $window}] $window $edge v($launch) [lmap e $endpoints { format v(%s) $e }]]
        incr k
    }
    set probes [list v(clk) v(q0) v(q$split) v(d7)]
    if {$upper eq "pipeline"} { lappend probes v(dcarry) }
    emit_islands
    variable lines
    variable tally
    return [dict create lines $lines windows $timed probes $probes tally $tally stop $stop nodes $nodes]
}

# Clock of a deck: low at the start, rising at each window's edge and falling half a window later,
# from a buffer of four dt_inv_1 fingers; returns the stop time
proc carry::clock_tree {count window} {
    variable first_edge
    variable ramp
    set points [list 0 {{supply}}]
    for {set k 0} {$k < $count} {incr k} {
        set edge [expr {$first_edge + $k * $window}]
        set middle [expr {$edge + $window / 2.0}]
        lappend points $edge {{supply}} [expr {$edge + $ramp}] 0 $middle 0 [expr {$middle + $ramp}] {{supply}}
    }
    emit "vclock clock_source 0 pwl([join $points " "])"
    inverter "" clock clock_source clk {0.64 1.0 4}
    return [expr {$first_edge + $count * $window}]
}

# Carry-save datapath of an attempt: one bit for each case of save_cases, each an adder between a
# launching register and a held one, its SUM and COUT into capturing flops. Every launching register
# takes 1 at the first edge and 0 at the second. Its tally is the array's: eight adders, sixteen flops.
proc carry::save_datapath {attempt} {
    variable first_edge
    variable ramp
    variable save_cases
    begin
    set window [dict get $attempt window]
    set stop [clock_tree 2 $window]
    set nodes {}
    set endpoints {}
    set k 0
    foreach case $save_cases {
        lassign $case launch x other
        held x$k $x
        held xn$k [expr {!$x}]

        # Launching register, its D from a dt_inv_1 on the stimulus supply, and a port load on Q
        set change [expr {$first_edge + 0.5 * $window}]
        emit [format "vdata$k data_source$k 0 pwl(0 0 %.6g 0 %.6g {supply})" $change [expr {$change + $ramp}]]
        inverter "" data$k data_source$k d$k {0.64 1.0 1} vstim
        flop "" launch$k d$k q$k qn$k
        inverter "" port$k q$k port$k {0.64 1.0 1} vstim
        lappend nodes xlaunch$k 0

        # Held register of the other operand
        held held$k $other
        held heldn$k [expr {!$other}]
        if {$launch eq "s"} {
            lassign [list q$k qn$k held$k heldn$k] b bn cin cinn
        } else {
            lassign [list held$k heldn$k q$k qn$k] b bn cin cinn
        }
        lassign [adder $attempt fa$k b${k}_ x$k xn$k $b $bn $cin $cinn 1] sum cout - inverted
        if {$inverted} { error "a carry-save attempt needs a non-inverting carry buffer" }

        # Capturing registers
        emit "vds$k $sum ds$k 0" "vdc$k $cout dc$k 0"
        flop "" capture_s$k ds$k capture_sq$k capture_sqn$k
        flop "" capture_c$k dc$k capture_cq$k capture_cqn$k
        lappend nodes xcapture_s$k 1 xcapture_c$k 1
        lappend endpoints v(ds$k) v(dc$k)
        incr k
    }

    # Tally of the array
    variable tally
    set adder [dict get $tally fa0]
    set tally {}
    for {set i 0} {$i < 8} {incr i} { dict set tally fa$i $adder }
    for {set i 0} {$i < 16} {incr i} { count_flop flop$i }
    emit_islands
    variable lines
    set timed [list [list $first_edge $window rise v(q0) $endpoints] [list [expr {$first_edge + $window}] $window fall v(q0) $endpoints]]
    return [dict create lines $lines windows $timed probes [list v(clk) v(q0) {*}$endpoints] tally $tally stop $stop nodes $nodes]
}

# Deck of the chosen carry-save form on the extracted cells: the four bits of save_datapath, each
# adder a fa_1, each register a dt_dff_1 (Q only), every stand-in a dt_inv_1 and the clock buffer
# a dt_inv_4. Each flop's slave starts at its value by .ic and its master follows D.
proc carry::extracted_deck {extracted window} {
    variable options
    variable first_edge
    variable ramp
    variable save_cases
    set lines [list "* Carry bench: the chosen carry-save form on the extracted cells" \
        "* corner.sp, written into the run folder by scripts/benches/carry.tcl, loads the models at one corner." \
        ".include corner.sp"]
    foreach cell {dt_inv_1 dt_inv_4 dt_dff_1 fa_1} { lappend lines ".include \"[file join $extracted $cell.spice]\"" }
    lappend lines $options "" "vsupply vpwr 0 {supply}" "vstim vstim 0 {supply}"
    set points [list 0 {{supply}}]
    foreach k {0 1} {
        set edge [expr {$first_edge + $k * $window}]
        set middle [expr {$edge + $window / 2.0}]
        lappend points $edge {{supply}} [expr {$edge + $ramp}] 0 $middle 0 [expr {$middle + $ramp}] {{supply}}
    }
    lappend lines "vclock clock_source 0 pwl([join $points " "])" "xclock clock_source clk vpwr 0 dt_inv_4"
    set slaves {}
    set endpoints {}
    set k 0
    foreach case $save_cases {
        lassign $case launch x other
        set change [expr {$first_edge + 0.5 * $window}]
        lappend lines "* bit $k: $launch launched, X = $x, the other register $other" \
            "xheld_x$k [expr {$x ? 0 : "vstim"}] x$k vstim 0 dt_inv_1" \
            "xheld_other$k [expr {$other ? 0 : "vstim"}] other$k vstim 0 dt_inv_1" \
            [format "vdata$k data_source$k 0 pwl(0 0 %.6g 0 %.6g {supply})" $change [expr {$change + $ramp}]] \
            "xdata$k data_source$k d$k vstim 0 dt_inv_1" "xlaunch$k clk d$k q$k vpwr 0 dt_dff_1" "xport$k q$k port$k vstim 0 dt_inv_1"
        lassign [expr {$launch eq "s" ? [list q$k other$k] : [list other$k q$k]}] b cin
        lappend lines "xfa$k x$k $b $cin cout$k sum$k vpwr 0 fa_1" "vds$k sum$k ds$k 0" "vdc$k cout$k dc$k 0" \
            "xcapture_s$k clk ds$k capture_sq$k vpwr 0 dt_dff_1" "xcapture_c$k clk dc$k capture_cq$k vpwr 0 dt_dff_1"
        lappend slaves xlaunch$k 0 xcapture_s$k 1 xcapture_c$k 1
        lappend endpoints v(ds$k) v(dc$k)
        incr k
    }
    foreach {instance value} $slaves {
        set high [expr {$value ? "{supply}" : 0}]
        set low [expr {$value ? 0 : "{supply}"}]
        lappend lines ".ic v($instance.ss)=$low v($instance.ssb)=$high v($instance.ssf)=$low"
    }
    set stop [expr {$first_edge + 2 * $window}]
    set probes [list v(clk) v(q0) {*}$endpoints]
    lappend lines "" ".control" [format "tran 10n %.6g 0 200n" $stop] "let vdd = v(vpwr)\[0\]" \
        "let static_na = -i(vsupply)\[0\] * 1e9" {echo "static_na = $&static_na supply_v = $&vdd"} \
        "let supply = -i(vsupply)" "set wr_vecnames" "set wr_singlescale" "option numdgt=12" \
        "wrdata extracted.wave [join $probes " "] supply" "quit" ".endc" ".end"
    set windows [list [list $first_edge $window rise v(q0) $endpoints] [list [expr {$first_edge + $window}] $window fall v(q0) $endpoints]]
    return [dict create text [join $lines "\n"]\n windows $windows probes [list {*}$probes supply]]
}

# The flop's setup deck with the extracted dt_dff_1 in place of the schematic flop, its clock buffer
# a dt_inv_4 and its data driver and loads dt_inv_1
proc carry::extracted_setup_deck {text extracted} {
    set includes [join [lmap cell {dt_inv_1 dt_inv_4 dt_dff_1} { format ".include \"%s\"" [file join $extracted $cell.spice] }] "\n"]
    set text [regsub -line {^\.include islands\.sp\n\.include cells\.sp$} $text $includes]
    set text [regsub -all -line {^xclock[1-4] clock_source clk vpwr 0 dtinv$} $text ""]
    set text [regsub -line {^xclock_wire .*$} $text "xclock clock_source clk vpwr 0 dt_inv_4"]
    set text [regsub -all -line {^(xidle\d) (\S+) clk (\S+) \S+ vpwr 0 dff$} $text {\1 clk \2 \3 vpwr 0 dt_dff_1}]
    set text [regsub -line {^xflop d clk q qn vpwr 0 dff$} $text {xflop clk d q vpwr 0 dt_dff_1}]
    set text [regsub -line {^xdata data_source d vpwr 0 dtinv$} $text {xdata data_source d vpwr 0 dt_inv_1}]
    set text [regsub -all -line {^(xload\d) q (\S+) vpwr 0 dtinv$} $text {\1 q \2 vpwr 0 dt_inv_1}]
    set text [regsub -all -line {^x\S+_(wire|net) .*$} $text ""]
    foreach pattern {dtinv dtwire dtnet { dff$}} {
        if {[regexp -line "^x.*$pattern" $text]} { error "the setup deck still names the schematic cell matching '$pattern'" }
    }
    return $text
}

# Sites of one cell from its devices: 3 for the cell's edges, 7 for each gate net with DT devices
# (a p-well island and an nwell island in one column), 1 for each finger column past the first on
# that net, and a quarter for each plain pass-device finger, which sits in a band the DT columns
# leave free. This gives the drawn dt_inv_1, dt_inv_4, dt_buf_1 and tg_xor2_1 exactly, tg_mux2_1
# and dt_pnor2_1 one site over and dt_pnor3_1 five sites over.
proc carry::cell_sites {records} {
    set nets {}
    set plain 0
    foreach record $records {
        lassign $record kind net n p
        if {$kind eq "plain"} {
            incr plain [expr {$n + $p}]
            continue
        }
        if {![dict exists $nets $net]} { dict set nets $net {0 0} }
        lassign [dict get $nets $net] total_n total_p
        dict set nets $net [list [expr {$total_n + $n}] [expr {$total_p + $p}]]
    }
    set sites 3.0
    set wells 0
    set islands 0
    dict for {net fingers} $nets {
        lassign $fingers n p
        set sites [expr {$sites + 7 + max($n, $p) - 1}]
        if {$n > 0} { incr wells }
        if {$p > 0} { incr islands }
    }
    return [list [expr {$sites + 0.25 * $plain}] $wells $islands]
}

# Sites of a whole datapath tally, rounded up cell by cell
proc carry::sites {tally} {
    set total 0
    dict for {cell records} $tally {
        lassign [cell_sites $records] sites
        incr total [expr {int(ceil($sites))}]
    }
    return $total
}

# Deck of one attempt. The static form runs only to the first clock edge.
proc carry::deck {name attempt static} {
    variable cells_path
    variable options
    variable first_edge
    set data [expr {[dict get $attempt upper] eq "carry_save" ? [save_datapath $attempt] : [datapath $attempt]}]
    set lines [list "* Carry bench attempt $name: [dict get $attempt about]" \
        "* corner.sp and islands.sp, written into the run folder by scripts/benches/carry.tcl, load the models" \
        "* at one corner and the island model." \
        ".include corner.sp" ".include islands.sp" ".include \"$cells_path\"" $options "" \
        "vsupply vpwr 0 {supply}" "vstim vstim 0 {supply}" "" {*}[dict get $data lines] ""]

    # Start every slave in its state
    foreach {instance value} [dict get $data nodes] {
        set high [expr {$value ? "{supply}" : "0"}]
        set low [expr {$value ? "0" : "{supply}"}]
        lappend lines ".ic v($instance.ss)=$low v($instance.ssb)=$high v($instance.ssf)=$low"
    }

    # The standing current is the supply current at the operating point where the transient starts,
    # with every slave held by .ic. An .op with .nodeset may land a latch in its other state. The
    # static form runs to the first clock edge and shows that every slave still holds its state.
    lappend lines "" ".control"
    if {$static} {
        lappend lines [format "tran 10n %.6g 0 200n" $first_edge] "let vdd = v(vpwr)\[0\]" "let worst = 0"
        foreach {instance value} [dict get $data nodes] {
            set node "v($instance.ss)\[length(v($instance.ss)) - 1\]"
            set distance [expr {$value ? "abs($node)" : "vdd - $node"}]
            lappend lines "let away = $distance" "let worst = (worst + away + abs(worst - away)) / 2"
        }
        lappend lines "let static_na = -i(vsupply)\[0\] * 1e9" "let state_pct = worst / vdd * 100" \
            {echo "static_na = $&static_na supply_v = $&vdd state_pct = $&state_pct"}
    } else {
        lappend lines [format "tran 10n %.6g 0 200n" [dict get $data stop]] "let vdd = v(vpwr)\[0\]" \
            "let static_na = -i(vsupply)\[0\] * 1e9" {echo "static_na = $&static_na supply_v = $&vdd"} \
            "let supply = -i(vsupply)" "set wr_vecnames" "set wr_singlescale" "option numdgt=12" \
            "wrdata $name.wave [join [dict get $data probes] " "] supply"
    }
    lappend lines "quit" ".endc" ".end"
    return [dict create text [join $lines "\n"]\n windows [dict get $data windows] \
        probes [list {*}[dict get $data probes] supply] sites [sites [dict get $data tally]] tally [dict get $data tally]]
}

# Deck of the review's stand-ins: the extracted tg_xor2_1 and tg_mux2_1 in a ripple of eight bits,
# Q of bit 0 from a dt_inv_1 of its own in each copy, each carry loading a multiplexer and a sum
# XOR's A input, each sum a dt_inv_1 input. Three copies: Q on the first XOR's B input, Q on its A
# input, and the first again with the cells' schematics, which shows what extraction adds.
proc carry::review_deck {extracted window} {
    variable options
    variable operand_a
    variable first_edge
    variable ramp
    variable cells_path
    set lines [list "* Carry bench: the review's stand-ins from the extracted cells" \
        "* corner.sp and islands.sp, written into the run folder by scripts/benches/carry.tcl, load the models" \
        "* at one corner and the island model of the schematic copy." \
        ".include corner.sp" ".include islands.sp" ".include \"$cells_path\""]
    foreach cell {dt_inv_1 tg_xor2_1 tg_mux2_1} { lappend lines ".include \"[file join $extracted $cell.spice]\"" }
    lappend lines $options "" "vsupply vpwr 0 {supply}"
    set fall [expr {$first_edge + $window}]
    lappend lines [format "vq q_source 0 pwl(0 {supply} %.6g {supply} %.6g 0 %.6g 0 %.6g {supply})" \
        $first_edge [expr {$first_edge + $ramp}] $fall [expr {$fall + $ramp}]]
    for {set i 0} {$i < 8} {incr i} {
        set value [lindex $operand_a $i]
        lappend lines "xa$i [expr {$value ? 0 : "vpwr"}] a$i vpwr 0 dt_inv_1"
        if {$i > 0} { lappend lines "xb$i 0 b$i vpwr 0 dt_inv_1" }
    }
    foreach copy {b a s} {
        set cin 0
        lassign [expr {$copy eq "s" ? {xor2 mux2 dtinv} : {tg_xor2_1 tg_mux2_1 dt_inv_1}}] xor mux load
        lappend lines "x${copy}q q_source ${copy}q0 vpwr 0 $load"
        for {set i 0} {$i < 8} {incr i} {
            set b [expr {$i ? "b$i" : "${copy}q0"}]
            set pins [expr {$copy eq "a" ? "$b a$i" : "a$i $b"}]
            lappend lines "x${copy}p$i $pins ${copy}p$i vpwr 0 $xor" \
                "x${copy}c$i a$i $cin ${copy}p$i ${copy}c$i vpwr 0 $mux" \
                "x${copy}s$i $cin ${copy}p$i ${copy}s$i vpwr 0 $xor" \
                "x${copy}l$i ${copy}s$i ${copy}l$i vpwr 0 $load"
            set cin ${copy}c$i
        }
    }
    set stop [expr {$first_edge + 2 * $window}]
    set probes {v(bq0) v(bc0) v(bc6) v(bs7) v(aq0) v(ac0) v(ac6) v(as7) v(sq0) v(sc0) v(sc6) v(ss7)}
    lappend lines "" ".control" [format "tran 10n %.6g 0 200n" $stop] "let vdd = v(vpwr)\[0\]" \
        {echo "supply_v = $&vdd"} "set wr_vecnames" "set wr_singlescale" "option numdgt=12" \
        "wrdata review.wave [join $probes " "]" "quit" ".endc" ".end"
    return [dict create text [join $lines "\n"]\n probes $probes \
        windows [list [list $first_edge $window rise] [list $fall $window fall]]]
}

# Deck of the body current that DT pass devices put on the select line p and on the register's Q,
# beside a dt_inv_1 input. Each line is driven by an ideal source and every data node sits at the
# rail that forward-biases the bodies: low while the line is high, high while it is low.
proc carry::select_deck {specs} {
    variable options
    set lines [list "* Carry bench: body current of DT pass devices on their gate lines" \
        "* corner.sp and islands.sp, written into the run folder by scripts/benches/carry.tcl, load the models" \
        "* at one corner and the island model." \
        ".include corner.sp" ".include islands.sp" ".include \"[set carry::cells_path]\"" $options ".param level=1" "" \
        "vsupply vpwr 0 {supply}" "vdata data 0 {supply*(1-level)}"]
    begin
    foreach {name spec} $specs {
        emit "* $name: the multiplexer's and the sum XOR's gates on p and pn, the first XOR's on q and qn" \
            "vp_$name p_$name 0 {supply*level}" "vpn_$name pn_$name 0 {supply*(1-level)}" \
            "vq_$name q_$name 0 {supply*level}" "vqn_$name qn_$name 0 {supply*(1-level)}"
        pass "" ca_$name data data p_$name pn_$name $spec
        pass "" cb_$name data data pn_$name p_$name $spec
        pass "" sa_$name data data p_$name pn_$name $spec
        pass "" sb_$name data data pn_$name p_$name $spec
        pass "" xa_$name data data q_$name qn_$name $spec
        pass "" xb_$name data data qn_$name q_$name $spec
    }
    lappend lines {*}[set carry::lines]
    lappend lines "* A dt_inv_1 input on a line of its own" "vin in 0 {supply*level}" "xinv in out vpwr 0 dtinv" ""
    lappend lines ".control"
    foreach {name spec} $specs { lappend lines "let ${name}_select = 0" "let ${name}_operand = 0" }
    lappend lines "let inverter = 0"
    foreach level {1 0} {
        lappend lines "alterparam level = $level" "reset" "op"
        foreach {name spec} $specs {
            lappend lines "let line = abs(i(vp_$name)) * 1e9" "let ${name}_select = (${name}_select + line + abs(${name}_select - line)) / 2" \
                "let line = abs(i(vq_$name)) * 1e9" "let ${name}_operand = (${name}_operand + line + abs(${name}_operand - line)) / 2"
        }
        lappend lines "let line = abs(i(vin)) * 1e9" "let inverter = (inverter + line + abs(inverter - line)) / 2"
    }
    set figures {}
    foreach {name spec} $specs { lappend figures "${name}_select_na = \$&${name}_select ${name}_operand_na = \$&${name}_operand" }
    lappend lines "echo \"inverter_na = \$&inverter [join $figures " "]\"" "quit" ".endc" ".end"
    return [join $lines "\n"]\n
}
