# Liberty writer and reader

namespace eval liberty {
    variable required {cell corner process vdd temp area slews loads pins arcs leakage}
    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
    variable power_tables {rise_power fall_power}
    variable senses {positive_unate negative_unate non_unate}
    variable constraint_tables {rise_constraint fall_constraint}
    variable constraint_types {setup_rising hold_rising}

    # Units of the written library
    variable units {
        time_unit "1ns" voltage_unit "1V" current_unit "1uA"
        pulling_resistance_unit "1kohm" leakage_power_unit "1pW"
    }

    # Multipliers from SI to those units
    variable scale {time 1e9 capacitance 1e12 energy 1e12 power 1e12}

    # Unit prefixes the reader knows
    variable prefixes {"" 1 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Check a finite decimal number
proc liberty::number {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} { return 0 }
    set x [expr {double($value)}]
    return [expr {abs($x) < Inf}]
}

# Check a value, naming what and where on failure
proc liberty::need_number {source what value {least ""} {strict 0}} {
    if {![number $value]} { error "$source: $what is '$value', which is not a finite number" }
    if {$least ne ""} {
        if {$strict && $value <= $least} { error "$source: $what is $value, which is not above $least" }
        if {!$strict && $value < $least} { error "$source: $what is $value, which is negative" }
    }
}

# Check one dict value of a result
proc liberty::need_dict {source what value} {
    if {[catch {llength $value} count] || $count % 2} { error "$source: $what is not a dict" }
}

# Check an ascending index
proc liberty::check_index {source key values least strict} {
    if {[catch {llength $values} count] || $count == 0} { error "$source: $key is empty or not a list" }
    set previous ""
    foreach value $values {
        need_number $source "an entry of $key" $value $least $strict
        if {$previous ne "" && $value <= $previous} { error "$source: $key is not in ascending order ($previous then $value)" }
        set previous $value
    }
}

# Check a table against the slews x loads shape
proc liberty::check_table {source what table rows columns {row_name slew} {column_name load}} {
    if {[catch {llength $table} count]} { error "$source: $what is not a list of rows" }
    if {$count != $rows} { error "$source: $what has $count rows, not $rows (one per $row_name)" }
    set row 0
    foreach line $table {
        incr row
        if {[catch {llength $line} count] || $count != $columns} {
            error "$source: $what row $row has $count values, not $columns (one per $column_name)"
        }
        foreach value $line {
            if {![number $value]} { error "$source: $what row $row holds '$value', which is not a finite number" }
        }
    }
}

# Check a characteriser result dict
proc liberty::check {source result} {
    variable required
    variable delay_tables
    variable power_tables
    variable senses

    # Check keys and scalars
    need_dict $source "the result" $result
    foreach key $required {
        if {![dict exists $result $key]} { error "$source: the required key $key is missing" }
    }
    need_number $source vdd [dict get $result vdd] 0 1
    need_number $source temp [dict get $result temp]
    need_number $source area [dict get $result area] 0 1

    # Check the indices
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    check_index $source slews $slews 0 1
    check_index $source loads $loads 0 0

    # Check the pins
    set pins [dict get $result pins]
    need_dict $source pins $pins
    if {![dict size $pins]} { error "$source: pins is empty" }
    dict for {name pin} $pins {
        need_dict $source "pin $name" $pin
        if {![dict exists $pin direction]} { error "$source: pin $name has no direction" }
        switch -- [dict get $pin direction] {
            input {
                set keys {capacitance rise_capacitance fall_capacitance}
                set optional fanout_load
            }
            output {
                set keys {max_capacitance}
                set optional max_fanout
                if {![dict exists $pin function] || [string trim [dict get $pin function]] eq ""} {
                    error "$source: output pin $name has no function"
                }
            }
            default { error "$source: pin $name has direction [dict get $pin direction], not input or output" }
        }
        foreach key $keys {
            if {![dict exists $pin $key]} { error "$source: pin $name has no $key" }
            need_number $source "$key of pin $name" [dict get $pin $key] 0
        }
        if {[dict exists $pin $optional]} { need_number $source "$optional of pin $name" [dict get $pin $optional] 0 }
    }

    # Check the arcs
    if {[catch {llength [dict get $result arcs]}]} { error "$source: arcs is not a list" }
    foreach arc [dict get $result arcs] {
        need_dict $source "an arc" $arc
        foreach key {pin related sense} {
            if {![dict exists $arc $key]} { error "$source: an arc has no $key" }
        }
        set pin [dict get $arc pin]
        set related [dict get $arc related]
        set label "arc $related to $pin"
        if {![dict exists $pins $pin] || [dict get $pins $pin direction] ne "output"} { error "$source: $label ends on $pin, which is not an output pin" }
        if {![dict exists $pins $related] || [dict get $pins $related direction] ne "input"} { error "$source: $label starts on $related, which is not an input pin" }
        if {[dict get $arc sense] ni $senses} { error "$source: $label has the sense [dict get $arc sense], not one of [join $senses {, }]" }
        if {[dict exists $arc type] && [dict get $arc type] ni {combinational rising_edge}} {
            error "$source: $label has the type [dict get $arc type], not combinational or rising_edge"
        }
        foreach table [concat $delay_tables $power_tables] {
            if {![dict exists $arc $table]} { error "$source: $label has no $table table" }
            check_table $source "$table of $label" [dict get $arc $table] [llength $slews] [llength $loads]
        }
    }

    # Check the flop's keys, which a combinational result must not carry
    if {[dict exists $result sequential]} {
        check_sequential $source $result
    } else {
        foreach key {constraint_slews constraints} {
            if {[dict exists $result $key]} { error "$source: $key is given, but the result has no sequential key" }
        }
        foreach arc [dict get $result arcs] {
            if {[dict exists $arc type] && [dict get $arc type] ne "combinational"} {
                error "$source: arc [dict get $arc related] to [dict get $arc pin] is [dict get $arc type], but the result has no sequential key"
            }
        }
    }

    # Check the driver waveform
    if {[dict exists $result waveform]} { check_waveform $source [dict get $result waveform] $slews }

    # Check the leakage states
    set states [dict get $result leakage]
    if {[catch {llength $states} count] || $count == 0} { error "$source: leakage is empty or not a list" }
    foreach state $states {
        need_dict $source "a leakage state" $state
        foreach key {when watts} {
            if {![dict exists $state $key]} { error "$source: a leakage state has no $key" }
        }
        need_number $source "leakage when [dict get $state when]" [dict get $state watts]
    }
}

# Check the keys of a flop: its ff names, its clock pin, its rising_edge arcs and a setup and a hold
# constraint of each other input
proc liberty::check_sequential {source result} {
    variable constraint_tables
    variable constraint_types
    set pins [dict get $result pins]
    set slews [dict get $result slews]

    # Check the ff names
    set sequential [dict get $result sequential]
    need_dict $source sequential $sequential
    foreach key {clocked_on next_state state state_inverse} {
        if {![dict exists $sequential $key] || [string trim [dict get $sequential $key]] eq ""} { error "$source: sequential has no $key" }
    }
    set clock [dict get $sequential clocked_on]
    if {![dict exists $pins $clock] || [dict get $pins $clock direction] ne "input"} { error "$source: the clock $clock is not an input pin" }
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict get $sequential next_state]] {
        if {![dict exists $pins $name] || [dict get $pins $name direction] ne "input"} { error "$source: next_state names $name, which is not an input pin" }
    }
    set state [dict get $sequential state]
    set inverse [dict get $sequential state_inverse]
    foreach name [list $state $inverse] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { error "$source: the state name '$name' is not a name" }
        if {[dict exists $pins $name]} { error "$source: the state name $name is also a pin" }
    }
    if {$state eq $inverse} { error "$source: state and state_inverse are both $state" }

    # Check the clock pin
    set pin [dict get $pins $clock]
    if {![dict exists $pin clock] || [dict get $pin clock] ne "1"} { error "$source: the clock pin $clock is not marked clock 1" }
    foreach key {min_pulse_width_high min_pulse_width_low} {
        if {![dict exists $pin $key]} { error "$source: the clock pin $clock has no $key" }
        need_number $source "$key of pin $clock" [dict get $pin $key] 0 1
    }
    if {![dict exists $pin power]} { error "$source: the clock pin $clock has no power" }
    need_dict $source "power of pin $clock" [dict get $pin power]
    foreach key {rise_power fall_power} {
        if {![dict exists $pin power $key]} { error "$source: the power of pin $clock has no $key" }
        set row [dict get $pin power $key]
        if {[catch {llength $row} count]} { error "$source: $key of pin $clock is not a list" }
        if {$count != [llength $slews]} { error "$source: $key of pin $clock has $count values, not [llength $slews] (one per slew)" }
        foreach value $row { need_number $source "an entry of $key of pin $clock" $value }
    }

    # Check the arcs, each from the clock's rising edge
    if {![llength [dict get $result arcs]]} { error "$source: a sequential result has no arc" }
    foreach arc [dict get $result arcs] {
        set label "arc [dict get $arc related] to [dict get $arc pin]"
        if {![dict exists $arc type] || [dict get $arc type] ne "rising_edge" || [dict get $arc related] ne $clock} {
            error "$source: $label is not a rising_edge arc from the clock $clock"
        }
    }

    # Check the constraints
    foreach key {constraint_slews constraints} {
        if {![dict exists $result $key]} { error "$source: the required key $key of a sequential result is missing" }
    }
    set constraint_slews [dict get $result constraint_slews]
    check_index $source constraint_slews $constraint_slews 0 1
    set size [llength $constraint_slews]
    if {[catch {llength [dict get $result constraints]}]} { error "$source: constraints is not a list" }
    set found {}
    foreach constraint [dict get $result constraints] {
        need_dict $source "a constraint" $constraint
        foreach key {pin related type} {
            if {![dict exists $constraint $key]} { error "$source: a constraint has no $key" }
        }
        set type [dict get $constraint type]
        set constrained [dict get $constraint pin]
        set label "$type constraint of $constrained"
        if {$type ni $constraint_types} { error "$source: a constraint of $constrained has the type $type, not one of [join $constraint_types {, }]" }
        if {[dict get $constraint related] ne $clock} { error "$source: $label is related to [dict get $constraint related], not the clock $clock" }
        if {![dict exists $pins $constrained] || [dict get $pins $constrained direction] ne "input" || $constrained eq $clock} {
            error "$source: $label is on $constrained, which is not a data input pin"
        }
        if {[dict exists $found $constrained $type]} { error "$source: $label is given twice" }
        dict set found $constrained $type 1
        foreach table $constraint_tables {
            if {![dict exists $constraint $table]} { error "$source: $label has no $table table" }
            check_table $source "$table of $label" [dict get $constraint $table] $size $size "clock slew" "data slew"
        }
    }
    dict for {name pin} $pins {
        if {[dict get $pin direction] ne "input" || $name eq $clock} { continue }
        foreach type $constraint_types {
            if {![dict exists $found $name $type]} { error "$source: input $name has no $type constraint" }
        }
    }
}

# Check a driver waveform: for each slew, times that rise with the shares of the swing
proc liberty::check_waveform {source waveform slews} {
    need_dict $source "the waveform" $waveform
    foreach key {shares slews rise fall} {
        if {![dict exists $waveform $key]} { error "$source: the waveform has no $key" }
    }
    check_index $source "the waveform's shares" [dict get $waveform shares] 0 0
    if {[dict get $waveform slews] ne $slews} { error "$source: the waveform's slews are not the tables' slews" }
    set count [llength [dict get $waveform shares]]
    foreach edge {rise fall} {
        set rows [dict get $waveform $edge]
        if {[llength $rows] != [llength $slews]} { error "$source: the $edge waveform has [llength $rows] rows, not one for each of [llength $slews] slews" }
        foreach row $rows {
            if {[llength $row] != $count} { error "$source: a row of the $edge waveform has [llength $row] times, not $count" }
            set previous ""
            foreach time $row {
                need_number $source "a time of the $edge waveform" $time
                if {$previous ne "" && $time <= $previous} { error "$source: the $edge waveform's times do not rise ($previous then $time)" }
                set previous $time
            }
        }
    }
}

# Shape of every delay and transition table: fail on an empty one, and list each entry that falls
# as the load grows at a fixed slew. A slow input edge with a long tail can give a shorter output
# transition into a heavier load, so such entries are listed for the library report, not refused.
proc liberty::table_shape {source result} {
    variable delay_tables
    set falling {}
    foreach arc [dict get $result arcs] {
        foreach table $delay_tables {
            set rows [dict get $arc $table]
            if {[llength $rows] == 0 || [llength [lindex $rows 0]] == 0} {
                error "$source: $table of arc [dict get $arc related] to [dict get $arc pin] is empty"
            }
            set s 0
            foreach row $rows {
                incr s
                for {set l 1} {$l < [llength $row]} {incr l} {
                    if {[lindex $row $l] < [lindex $row $l-1]} {
                        lappend falling "$table of [dict get $arc related] to [dict get $arc pin] at slew $s falls from load $l to [expr {$l + 1}] ([lindex $row $l-1] then [lindex $row $l])"
                    }
                }
            }
        }
    }
    return $falling
}

# Read one result file of the characteriser
proc liberty::read_result {path args} {
    set want {-corner "" -cell ""}
    foreach {option value} $args {
        if {![dict exists $want $option]} { error "read_result: unknown option $option" }
        dict set want $option $value
    }
    if {![file isfile $path]} { error "no result file at $path" }
    if {[catch {open $path r} handle]} { error "cannot read $path: $handle" }
    set text [::read $handle]
    close $handle

    # Drop leading comment lines
    set lines [split $text "\n"]
    while {[llength $lines] && [string index [string trimleft [lindex $lines 0]] 0] eq "#"} {
        set lines [lrange $lines 1 end]
    }
    set text [join $lines "\n"]

    # Parse the dict literal
    if {[string trim $text] eq ""} { error "$path is empty" }
    if {![info complete $text]} { error "$path is truncated: its braces or quotes do not balance" }
    if {[catch {llength $text} count]} { error "$path is not one Tcl dict: $count" }
    if {$count % 2} { error "$path is not one Tcl dict: it has an odd number of words ($count)" }
    if {[dict size $text] * 2 != $count} { error "$path is not one Tcl dict: a key appears twice" }

    check $path $text
    set corner [dict get $want -corner]
    set cell [dict get $want -cell]
    if {$corner ne "" && [dict get $text corner] ne $corner} { error "$path is for corner [dict get $text corner], not $corner" }
    if {$cell ne "" && [dict get $text cell] ne $cell} { error "$path holds cell [dict get $text cell], not $cell" }
    return [dict create {*}$text]
}

# Name of the library's driver waveform of one edge
proc liberty::waveform_name {edge} {
    return "reed_slice_dt_inv_1_$edge"
}

# Format one value in library units
proc liberty::value {kind x} {
    variable scale
    return [format %.6g [expr {$x * [dict get $scale $kind]}]]
}

# Format a list of values as one Liberty string
proc liberty::row {kind values} {
    set out {}
    foreach x $values { lappend out [value $kind $x] }
    return "\"[join $out {, }]\""
}

# Append the lines of one table group
proc liberty::table {linesName indent name template kind slews loads rows {load_kind capacitance}} {
    upvar 1 $linesName lines
    lappend lines "$indent$name ($template) \{"
    lappend lines "$indent  index_1 ([row time $slews]);"
    lappend lines "$indent  index_2 ([row $load_kind $loads]);"
    set formatted {}
    foreach values $rows { lappend formatted [row $kind $values] }
    set pad "$indent          "
    lappend lines "$indent  values ([join $formatted ", \\\n$pad"]);"
    lappend lines "$indent\}"
}

# Liberty text of one corner's results
proc liberty::write {name results} {
    variable units
    variable delay_tables
    variable power_tables
    variable constraint_tables

    # Check one corner
    if {![llength $results]} { error "no results to write" }
    set cells {}
    foreach result $results {
        if {[catch {dict get $result cell} cell]} { set cell "a cell" }
        check "result of $cell" $result
        table_shape "result of $cell" $result
        lappend cells [dict get $result cell]
    }
    set first [lindex $results 0]
    foreach result [lrange $results 1 end] {
        foreach {key what} {corner "different corners" vdd "different supplies" temp "different temperatures" process "different processes"} {
            set here [dict get $result $key]
            set there [dict get $first $key]
            if {$key in {vdd temp} ? $here != $there : $here ne $there} {
                error "results of $what: [dict get $first cell] has $key $there, [dict get $result cell] has $key $here"
            }
        }
    }
    if {[llength [lsort -unique $cells]] != [llength $cells]} { error "a cell appears twice among the results" }
    set corner [dict get $first corner]
    set vdd [format %.6g [dict get $first vdd]]
    set temp [format %.6g [dict get $first temp]]

    # Collect templates and the largest slew
    set templates {}
    set largest 0
    foreach result $results {
        set slews [dict get $result slews]
        set loads [dict get $result loads]
        set size [llength $slews]x[llength $loads]
        if {![dict exists $templates $size]} { dict set templates $size [list $slews $loads] }
        set largest [expr {max($largest, [lindex $slews end])}]
    }

    # Write the header
    set lines {}
    lappend lines "/* Generated by scripts/liberty/write_liberty.tcl from the characteriser's results; do not edit by hand */"
    lappend lines "library ($name) \{"
    lappend lines "  technology (cmos);"
    lappend lines "  delay_model : table_lookup;"
    dict for {key unit} $units { lappend lines "  $key : \"$unit\";" }
    lappend lines "  capacitive_load_unit (1, pf);"
    lappend lines "  nom_process : 1;"
    lappend lines "  nom_voltage : $vdd;"
    lappend lines "  nom_temperature : $temp;"
    lappend lines "  operating_conditions ($corner) \{"
    lappend lines "    process : 1;"
    lappend lines "    voltage : $vdd;"
    lappend lines "    temperature : $temp;"
    lappend lines "  \}"
    lappend lines "  default_operating_conditions : $corner;"
    foreach {key percent} {input_threshold_pct 50 output_threshold_pct 50 slew_lower_threshold_pct 20 slew_upper_threshold_pct 80} {
        lappend lines "  ${key}_rise : $percent;" "  ${key}_fall : $percent;"
    }
    lappend lines "  slew_derate_from_library : 1.0;"
    lappend lines "  voltage_map (VPWR, $vdd);"
    lappend lines "  voltage_map (VGND, 0);"
    lappend lines "  default_max_transition : [value time $largest];"

    # Write the templates
    dict for {size indices} $templates {
        lassign $indices slews loads
        # Power templates take input_transition_time, because OpenSTA rejects the axes of
        # a power table on input_net_transition as unsupported when it reports power.
        foreach {group prefix transition} {
            lu_table_template delay_template input_net_transition
            power_lut_template power_template input_transition_time
        } {
            lappend lines "  $group (${prefix}_$size) \{"
            lappend lines "    variable_1 : $transition;"
            lappend lines "    variable_2 : total_output_net_capacitance;"
            lappend lines "    index_1 ([row time $slews]);"
            lappend lines "    index_2 ([row capacitance $loads]);"
            lappend lines "  \}"
        }
    }

    # Write the flops' constraint and clock power templates
    set constraint_templates {}
    set clock_templates {}
    foreach result $results {
        if {![dict exists $result sequential]} { continue }
        set constraint_slews [dict get $result constraint_slews]
        set size [llength $constraint_slews]x[llength $constraint_slews]
        if {![dict exists $constraint_templates $size]} { dict set constraint_templates $size $constraint_slews }
        set slews [dict get $result slews]
        if {![dict exists $clock_templates [llength $slews]]} { dict set clock_templates [llength $slews] $slews }
    }
    dict for {size constraint_slews} $constraint_templates {
        lappend lines "  lu_table_template (constraint_template_$size) \{"
        lappend lines "    variable_1 : related_pin_transition;"
        lappend lines "    variable_2 : constrained_pin_transition;"
        lappend lines "    index_1 ([row time $constraint_slews]);"
        lappend lines "    index_2 ([row time $constraint_slews]);"
        lappend lines "  \}"
    }
    dict for {size slews} $clock_templates {
        lappend lines "  power_lut_template (clock_power_template_$size) \{"
        lappend lines "    variable_1 : input_transition_time;"
        lappend lines "    index_1 ([row time $slews]);"
        lappend lines "  \}"
    }

    # Write the driver waveforms, which every cell's results must share
    set waveform ""
    foreach result $results {
        if {![dict exists $result waveform]} { continue }
        if {$waveform eq ""} {
            set waveform [dict get $result waveform]
        } elseif {[dict get $result waveform] ne $waveform} {
            error "results of different driver waveforms: [dict get $result cell] has its own"
        }
    }
    if {$waveform ne "" && [llength $results] != [llength [lmap result $results { expr {[dict exists $result waveform] ? 1 : [continue]} }]]} {
        error "some results have a driver waveform and some have none"
    }
    if {$waveform ne ""} {
        set size [llength [dict get $waveform slews]]x[llength [dict get $waveform shares]]
        lappend lines "  lu_table_template (driver_waveform_$size) \{"
        lappend lines "    variable_1 : input_net_transition;"
        lappend lines "    variable_2 : normalized_voltage;"
        lappend lines "    index_1 ([row time [dict get $waveform slews]]);"
        lappend lines "    index_2 (\"[join [dict get $waveform shares] {, }]\");"
        lappend lines "  \}"
        foreach edge {rise fall} {
            lappend lines "  normalized_driver_waveform (driver_waveform_$size) \{"
            lappend lines "    driver_waveform_name : \"[waveform_name $edge]\";"
            lappend lines "    index_1 ([row time [dict get $waveform slews]]);"
            lappend lines "    index_2 (\"[join [dict get $waveform shares] {, }]\");"
            # Times start at 0 on each row; the 50 % point is where a reader centres the edge
            set formatted {}
            foreach times [dict get $waveform $edge] {
                set first [lindex $times 0]
                lappend formatted [row time [lmap time $times { expr {$time - $first} }]]
            }
            lappend lines "    values ([join $formatted ", \\\n            "]);"
            lappend lines "  \}"
        }
    }

    # Write each cell
    foreach result $results {
        set slews [dict get $result slews]
        set loads [dict get $result loads]
        set size [llength $slews]x[llength $loads]
        set states [dict get $result leakage]
        set total 0.0
        foreach state $states { set total [expr {$total + [dict get $state watts]}] }

        lappend lines "  cell ([dict get $result cell]) \{"
        lappend lines "    area : [format %.8g [dict get $result area]];"
        lappend lines "    cell_leakage_power : [value power [expr {$total / [llength $states]}]];"
        foreach state $states {
            lappend lines "    leakage_power () \{"
            # A cell with no input has one state and no condition
            if {[dict get $state when] ne ""} { lappend lines "      when : \"[dict get $state when]\";" }
            lappend lines "      value : [value power [dict get $state watts]];"
            lappend lines "      related_pg_pin : VPWR;"
            lappend lines "    \}"
        }
        foreach {pg type} {VPWR primary_power VGND primary_ground} {
            lappend lines "    pg_pin ($pg) \{"
            lappend lines "      voltage_name : $pg;"
            lappend lines "      pg_type : $type;"
            lappend lines "    \}"
        }
        set constraints {}
        if {[dict exists $result sequential]} {
            set sequential [dict get $result sequential]
            lappend lines "    ff ([dict get $sequential state], [dict get $sequential state_inverse]) \{"
            lappend lines "      clocked_on : \"[dict get $sequential clocked_on]\";"
            lappend lines "      next_state : \"[dict get $sequential next_state]\";"
            lappend lines "    \}"
            set constraints [dict get $result constraints]
            set constraint_slews [dict get $result constraint_slews]
            set constraint_size [llength $constraint_slews]x[llength $constraint_slews]
        }

        # Check the pins
        dict for {pin data} [dict get $result pins] {
            set direction [dict get $data direction]
            lappend lines "    pin ($pin) \{"
            lappend lines "      direction : $direction;"
            set clock [expr {[dict exists $data clock] && [dict get $data clock] eq "1"}]
            if {$clock} { lappend lines "      clock : true;" }
            if {$direction eq "input"} {
                foreach key {capacitance rise_capacitance fall_capacitance} {
                    lappend lines "      $key : [value capacitance [dict get $data $key]];"
                }
                if {[dict exists $data fanout_load]} { lappend lines "      fanout_load : [format %.6g [dict get $data fanout_load]];" }
                foreach key {min_pulse_width_high min_pulse_width_low} {
                    if {[dict exists $data $key]} { lappend lines "      $key : [value time [dict get $data $key]];" }
                }
                if {$waveform ne ""} {
                    lappend lines "      driver_waveform_rise : \"[waveform_name rise]\";" "      driver_waveform_fall : \"[waveform_name fall]\";"
                }
            } else {
                lappend lines "      function : \"[dict get $data function]\";"
                lappend lines "      max_capacitance : [value capacitance [dict get $data max_capacitance]];"
                if {[dict exists $data max_fanout]} { lappend lines "      max_fanout : [format %.6g [dict get $data max_fanout]];" }
            }
            lappend lines "      related_power_pin : VPWR;"
            lappend lines "      related_ground_pin : VGND;"

            # Internal energy of a clock edge that switches no output
            if {$clock && [dict exists $data power]} {
                lappend lines "      internal_power () \{"
                foreach key $power_tables {
                    lappend lines "        $key (clock_power_template_[llength $slews]) \{"
                    lappend lines "          index_1 ([row time $slews]);"
                    lappend lines "          values ([row energy [dict get $data power $key]]);"
                    lappend lines "        \}"
                }
                lappend lines "      \}"
            }

            # Setup and hold of this pin
            foreach constraint $constraints {
                if {[dict get $constraint pin] ne $pin} { continue }
                lappend lines "      timing () \{"
                lappend lines "        related_pin : \"[dict get $constraint related]\";"
                lappend lines "        timing_type : [dict get $constraint type];"
                foreach key $constraint_tables {
                    table lines "        " $key constraint_template_$constraint_size time $constraint_slews $constraint_slews [dict get $constraint $key] time
                }
                lappend lines "      \}"
            }

            # Arcs into this pin
            foreach arc [dict get $result arcs] {
                if {[dict get $arc pin] ne $pin} { continue }
                set type [expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}]
                lappend lines "      timing () \{"
                lappend lines "        related_pin : \"[dict get $arc related]\";"
                lappend lines "        timing_sense : [dict get $arc sense];"
                lappend lines "        timing_type : $type;"
                foreach key $delay_tables {
                    table lines "        " $key delay_template_$size time $slews $loads [dict get $arc $key]
                }
                lappend lines "      \}"
            }
            foreach arc [dict get $result arcs] {
                if {[dict get $arc pin] ne $pin} { continue }
                lappend lines "      internal_power () \{"
                lappend lines "        related_pin : \"[dict get $arc related]\";"
                foreach key $power_tables {
                    table lines "        " $key power_template_$size energy $slews $loads [dict get $arc $key]
                }
                lappend lines "      \}"
            }
            lappend lines "    \}"
        }
        lappend lines "  \}"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Split Liberty text into tokens of {kind text offset}
proc liberty::tokens {path text} {
    set pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\]|\\.)*"|\\\r?\n|[^\s(){}:;,"\\/]+|[(){}:;,]|\S}
    set tokens {}
    foreach range [regexp -all -inline -indices $pattern $text] {
        lassign $range from to
        set lexeme [string range $text $from $to]
        set first [string index $lexeme 0]
        if {[string match {/\**} $lexeme]} { continue }
        if {$lexeme eq "/"} { syntax $path $text $from "a comment that is never closed, or a stray /" }
        if {$first eq "\\"} {
            if {[string length $lexeme] == 1} { syntax $path $text $from "a stray backslash" }
            continue
        }
        if {$first eq "\""} {
            if {[string length $lexeme] == 1} { syntax $path $text $from "a string that is never closed (the file may be truncated)" }
            lappend tokens [list string [string range $lexeme 1 end-1] $from]
        } elseif {[string length $lexeme] == 1 && [string first $lexeme "()\{\}:;,"] >= 0} {
            lappend tokens [list $lexeme $lexeme $from]
        } else {
            lappend tokens [list word $lexeme $from]
        }
    }
    return $tokens
}

# Fail at one place of a Liberty file
proc liberty::syntax {path text offset message} {
    set line [expr {[regexp -all "\n" [string range $text 0 $offset-1]] + 1}]
    error "$path is not valid Liberty (line $line): $message"
}

# Parse Liberty text into a tree of groups and attributes
proc liberty::parse {path text} {
    variable input [list $path $text]
    variable stream [tokens $path $text]
    variable at 0
    set tree [statements "" 0]
    if {$at < [llength $stream]} {
        lassign [lindex $stream $at] kind lexeme offset
        syntax $path $text $offset "'$lexeme' closes no group"
    }
    return $tree
}

# Next token, or fail at the end of the file
proc liberty::take {expect context} {
    variable input
    variable stream
    variable at
    lassign $input path text
    if {$at >= [llength $stream]} {
        syntax $path $text [string length $text] "the file ends $context; the braces do not balance or the file is truncated"
    }
    set token [lindex $stream $at]
    incr at
    if {[lindex $token 0] ni $expect} {
        syntax $path $text [lindex $token 2] "found '[lindex $token 1]' $context"
    }
    return $token
}

# Parse statements up to a closing brace
proc liberty::statements {context opened} {
    variable input
    variable stream
    variable at
    lassign $input path text
    set nodes {}
    while {1} {
        if {$at >= [llength $stream]} {
            if {$context eq ""} { return $nodes }
            set line [expr {[regexp -all "\n" [string range $text 0 $opened-1]] + 1}]
            syntax $path $text [string length $text] "group $context from line $line is never closed; the braces do not balance or the file is truncated"
        }
        lassign [lindex $stream $at] kind lexeme offset
        if {$kind eq "\}"} {
            if {$context eq ""} { return $nodes }
            incr at
            return $nodes
        }
        set where [expr {$context eq "" ? "at the top level" : "in group $context"}]
        lassign [take word "where a name is expected $where"] kind name offset
        lassign [take {: (} "after $name"] kind
        if {$kind eq ":"} {
            set value [lindex [take {word string} "as the value of $name"] 1]
            if {$at < [llength $stream] && [lindex $stream $at 0] eq ";"} { incr at }
            lappend nodes [list attribute $name $value]
            continue
        }

        # Arguments of a group or complex attribute
        set arguments {}
        while {1} {
            lassign [take {word string , )} "in the arguments of $name"] kind lexeme
            if {$kind eq ")"} { break }
            if {$kind ne ","} { lappend arguments $lexeme }
        }
        if {$at < [llength $stream] && [lindex $stream $at 0] eq "\{"} {
            incr at
            set body [statements "$name ([join $arguments {, }])" $offset]
            lappend nodes [list group $name $arguments $body]
        } else {
            if {$at < [llength $stream] && [lindex $stream $at 0] eq ";"} { incr at }
            lappend nodes [list complex $name $arguments]
        }
    }
}

# Size of a unit string such as 1ns or 1pW
proc liberty::unit {path text suffix} {
    variable prefixes
    if {![regexp "^(\[0-9.]+)(\[a-zA-Z]?)${suffix}\$" $text -> count prefix]} { error "$path has a unit '$text' that is not in $suffix" }
    set prefix [string map {K k M m U u N n P p F f} $prefix]
    if {![dict exists $prefixes $prefix]} { error "$path has a unit '$text' with an unknown prefix" }
    return [expr {$count * [dict get $prefixes $prefix]}]
}

# Simple attributes of a group body
proc liberty::simple {body} {
    set out {}
    foreach node $body {
        if {[lindex $node 0] eq "attribute"} { dict set out [lindex $node 1] [lindex $node 2] }
    }
    return $out
}

# Split a Liberty number list into numbers
proc liberty::numbers {path what text} {
    set out {}
    foreach item [split [string map {\\ " "} $text] ", \t\n"] {
        if {$item eq ""} { continue }
        if {![number $item]} { error "$path: $what holds '$item', which is not a finite number" }
        lappend out $item
    }
    return $out
}

# One table group in SI units
proc liberty::read_table {path what node templates sizes kind} {
    lassign $node type name arguments body
    set template [lindex $arguments 0]
    set data {}
    if {[dict exists $templates $template]} { set data [dict get $templates $template] }
    set rows {}
    foreach item $body {
        lassign $item type key values
        if {$type ne "complex"} { continue }
        switch -- $key {
            index_1 - index_2 - index_3 { dict set data $key [numbers $path "$key of $what" [lindex $values 0]] }
            values { foreach value $values { lappend rows [numbers $path "values of $what" $value] } }
        }
    }

    # Convert each index by its variable
    set table [dict create variables {}]
    foreach n {1 2 3} {
        if {![dict exists $data index_$n]} { continue }
        set variable [expr {[dict exists $data variable_$n] ? [dict get $data variable_$n] : [lindex {input_net_transition total_output_net_capacitance} $n-1]}]
        switch -glob -- $variable {
            *transition* { set factor [dict get $sizes time] }
            *capacitance { set factor [dict get $sizes capacitance] }
            default { error "$path: $what has an index of $variable, which this reader does not convert" }
        }
        dict lappend table variables $variable
        set index {}
        foreach x [dict get $data index_$n] { lappend index [expr {$x * $factor}] }
        dict set table index_$n $index
    }
    set factor [dict get $sizes $kind]
    set values {}
    foreach row $rows {
        set converted {}
        foreach x $row { lappend converted [expr {$x * $factor}] }
        lappend values $converted
    }
    dict set table values $values
    return $table
}

# Parse a Liberty file back into a dict in SI units
proc liberty::read {path} {
    if {![file isfile $path]} { error "no Liberty file at $path" }
    if {[catch {open $path r} handle]} { error "cannot read $path: $handle" }
    set text [::read $handle]
    close $handle
    if {[string trim $text] eq ""} { error "$path is empty" }

    # One library group
    set tree [parse $path $text]
    if {[llength $tree] != 1 || [lindex $tree 0 0] ne "group" || [lindex $tree 0 1] ne "library"} {
        error "$path is not a Liberty file: it does not hold exactly one library group"
    }
    lassign [lindex $tree 0] type group arguments body
    set attributes [simple $body]
    set library [dict create name [lindex $arguments 0]]

    # Read the units
    foreach key {time_unit voltage_unit leakage_power_unit} {
        if {![dict exists $attributes $key]} { error "$path has no $key" }
    }
    set units {}
    foreach key {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        if {[dict exists $attributes $key]} { dict set units $key [dict get $attributes $key] }
    }
    set capacitive ""
    foreach node $body {
        if {[lrange $node 0 1] eq {complex capacitive_load_unit}} { set capacitive [lindex $node 2] }
    }
    if {[llength $capacitive] != 2} { error "$path has no capacitive_load_unit" }
    dict set units capacitive_load_unit $capacitive
    dict set library units $units
    set sizes [dict create \
        time [unit $path [dict get $attributes time_unit] s] \
        voltage [unit $path [dict get $attributes voltage_unit] V] \
        power [unit $path [dict get $attributes leakage_power_unit] W] \
        capacitance [expr {[lindex $capacitive 0] * [unit $path 1[lindex $capacitive 1] f]}]]
    dict set sizes energy [expr {[dict get $sizes voltage] ** 2 * [dict get $sizes capacitance]}]
    foreach key {nom_process nom_voltage nom_temperature default_operating_conditions default_max_transition} {
        if {[dict exists $attributes $key]} { dict set library $key [dict get $attributes $key] }
    }
    if {[dict exists $library default_max_transition]} {
        dict set library default_max_transition [expr {[dict get $library default_max_transition] * [dict get $sizes time]}]
    }

    # Read the library groups
    set templates {}
    set conditions {}
    set maps {}
    set cells {}
    foreach node $body {
        lassign $node type name arguments inner
        if {$type eq "complex" && $name eq "voltage_map"} { dict set maps [lindex $arguments 0] [lindex $arguments 1] }
        if {$type ne "group"} { continue }
        switch -- $name {
            operating_conditions { dict set conditions [lindex $arguments 0] [simple $inner] }
            lu_table_template - power_lut_template {
                set template [simple $inner]
                foreach item $inner {
                    if {[lindex $item 0] eq "complex" && [string match index_? [lindex $item 1]]} {
                        dict set template [lindex $item 1] [numbers $path "[lindex $item 1] of template [lindex $arguments 0]" [lindex $item 2 0]]
                    }
                }
                dict set templates [lindex $arguments 0] $template
            }
            cell { dict set cells [lindex $arguments 0] [read_cell $path [lindex $arguments 0] $inner $templates $sizes] }
        }
    }
    dict set library operating_conditions $conditions
    dict set library voltage_map $maps
    dict set library templates $templates
    dict set library cells $cells
    return $library
}

# One cell group in SI units
proc liberty::read_cell {path name body templates sizes} {
    variable delay_tables
    variable power_tables
    variable constraint_tables
    set attributes [simple $body]
    set cell [dict create area "" leakage_power "" leakage {} pg_pins {} pins {} arcs {} sequential {} constraints {}]
    if {[dict exists $attributes area]} { dict set cell area [dict get $attributes area] }
    if {[dict exists $attributes cell_leakage_power]} {
        dict set cell leakage_power [expr {[dict get $attributes cell_leakage_power] * [dict get $sizes power]}]
    }
    set arcs {}
    foreach node $body {
        lassign $node type group arguments inner
        if {$type ne "group"} { continue }
        switch -- $group {
            leakage_power {
                set state [simple $inner]
                set when [expr {[dict exists $state when] ? [dict get $state when] : ""}]
                dict lappend cell leakage [dict create when $when watts [expr {[dict get $state value] * [dict get $sizes power]}]]
            }
            pg_pin { dict set cell pg_pins [lindex $arguments 0] [simple $inner] }
            ff - latch - ff_bank - latch_bank - statetable {
                dict lappend cell sequential [dict create group $group names $arguments {*}[simple $inner]]
            }
            pin {
                foreach pin $arguments {
                    dict set cell pins $pin [read_pin $path $name $pin $inner $sizes]
                    foreach item $inner {
                        lassign $item kind child - detail
                        if {$kind ne "group" || $child ni {timing internal_power}} { continue }
                        set fields [simple $detail]
                        set relateds [expr {[dict exists $fields related_pin] ? [dict get $fields related_pin] : ""}]

                        # Keep a setup, hold or other check apart from the arcs
                        set type [expr {[dict exists $fields timing_type] ? [dict get $fields timing_type] : "combinational"}]
                        if {$child eq "timing" && [constraint_type $type]} {
                            foreach related $relateds {
                                set constraint [dict create pin $pin related $related type $type]
                                foreach table $detail {
                                    if {[lindex $table 0] eq "group" && [lindex $table 1] in $constraint_tables} {
                                        dict set constraint [lindex $table 1] [read_table $path "[lindex $table 1] of $name $type $related to $pin" $table $templates $sizes time]
                                    }
                                }
                                dict lappend cell constraints $constraint
                            }
                            continue
                        }

                        # Keep the power of a pin that has no related pin with the pin
                        if {$relateds eq "" && $child eq "internal_power"} {
                            set power {}
                            foreach table $detail {
                                if {[lindex $table 0] eq "group" && [lindex $table 1] in $power_tables} {
                                    dict set power [lindex $table 1] [read_table $path "[lindex $table 1] of $name $pin" $table $templates $sizes energy]
                                }
                            }
                            dict set cell pins $pin internal_power $power
                            continue
                        }
                        foreach related [expr {$relateds eq "" ? [list ""] : $relateds}] {
                            set key [list $pin $related]
                            if {![dict exists $arcs $key]} { dict set arcs $key [dict create pin $pin related $related] }
                            set arc [dict get $arcs $key]
                            if {$child eq "timing"} {
                                dict set arc sense [expr {[dict exists $fields timing_sense] ? [dict get $fields timing_sense] : "non_unate"}]
                                dict set arc type $type
                                set wanted $delay_tables
                                set kind time
                            } else {
                                set wanted $power_tables
                                set kind energy
                            }
                            foreach table $detail {
                                if {[lindex $table 0] eq "group" && [lindex $table 1] in $wanted} {
                                    dict set arc [lindex $table 1] [read_table $path "[lindex $table 1] of $name $related to $pin" $table $templates $sizes $kind]
                                }
                            }
                            dict set arcs $key $arc
                        }
                    }
                }
            }
        }
    }
    dict set cell arcs [dict values $arcs]
    return $cell
}

# One pin group's attributes, capacitances in farads
proc liberty::read_pin {path cell pin body sizes} {
    set data [simple $body]
    foreach key {capacitance rise_capacitance fall_capacitance max_capacitance min_capacitance} {
        if {![dict exists $data $key]} { continue }
        set x [dict get $data $key]
        if {![number $x]} { error "$path: $key of pin $pin of $cell is '$x', which is not a finite number" }
        dict set data $key [expr {$x * [dict get $sizes capacitance]}]
    }
    foreach key {max_transition min_pulse_width_high min_pulse_width_low} {
        if {![dict exists $data $key]} { continue }
        set x [dict get $data $key]
        if {![number $x]} { error "$path: $key of pin $pin of $cell is '$x', which is not a finite number" }
        dict set data $key [expr {$x * [dict get $sizes time]}]
    }
    return $data
}

# Whether a timing type is a check between two pins rather than an arc
proc liberty::constraint_type {type} {
    foreach pattern {setup_* hold_* recovery_* removal_* skew_* non_seq_* nochange_*} {
        if {[string match $pattern $type]} { return 1 }
    }
    return 0
}
