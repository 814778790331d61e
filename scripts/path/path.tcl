# Path bench procedures

set characterise [file join [file dirname [file dirname [file normalize [info script]]]] characterise]
source [file join $characterise engine.tcl]
source [file join $characterise bisect.tcl]
source [file join [file dirname $characterise] liberty library.tcl]
unset characterise

namespace eval pathbench {
    # Cell that drives stage 1, takes each extra fan-out and ends the chain as its last load
    variable load_cell dt_inv_1
    variable load_input A
    variable load_output Y

    # Ramp into the driver, and the transient's samples and window rounds (1 us to 27 us, which the chain
    # through fa_1 needs at ss_000C_0v45)
    variable ramp_start 10e-9
    variable ramp_length 20e-9
    variable first_window 1e-6
    variable samples 20000
    variable rounds 4
    variable growth 3.0

    # Marks of the measurements, as shares of the supply
    variable middle 0.5
    variable low_mark 0.2
    variable high_mark 0.8

    # Corners of the flop-to-flop hold case: the fast corner and the skewed ones
    variable hold_corners {ff_070C_0v55 sf_070C_0v45 fs_070C_0v45}

    # Flop of the hold case and its clock, data and output pins
    variable flop_cell dt_dff_1
    variable flop_clock CLK
    variable flop_data D
    variable flop_output Q

    # Bracket of the hold search beside the data's arrival, and the time a replay runs after its
    # latest capturing edge, in launching clock-to-Q times
    variable hold_reach 2.0
    variable hold_settle 5.0

    # Least samples of a launching clock-to-Q in a replay
    variable hold_steps 200

    # Farthest that the capturing flop's output may end from its rail in the trial that must pass,
    # as a share of the supply
    variable hold_level 0.1
}

# Read a whole file, or raise an error naming it
proc pathbench::read_file {path what} {
    if {![file readable $path]} { error "cannot read the $what $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Stages of a chain file: cell, input pin, output pin, extra fan-out and side-pin ties
proc pathbench::read_chain {path} {
    set stages {}
    set row 0
    foreach line [split [read_file $path chain] "\n"] {
        incr row
        set line [string trim [lindex [split $line "#"] 0]]
        if {$line eq ""} { continue }
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] < 4} { error "$path line $row needs a cell, input pin, output pin and extra fan-out: $line" }
        lassign $fields cell input output fanout
        foreach name [list $cell $input $output] {
            if {![regexp {^[A-Za-z_]\w*$} $name]} { error "$path line $row has $name, which is no cell or pin name" }
        }
        if {![string is integer -strict $fanout] || $fanout < 0} { error "$path line $row has the fan-out $fanout, which is no count" }
        set ties {}
        foreach tie [lrange $fields 4 end] {
            if {![regexp {^([A-Za-z_]\w*)=(0|1|open)$} $tie -> pin level]} {
                error "$path line $row has $tie, which is not PIN=0, PIN=1 or PIN=open"
            }
            dict set ties $pin $level
        }
        lappend stages [dict create cell $cell input $input output $output fanout $fanout ties $ties]
    }
    if {[llength $stages] == 0} { error "$path lists no stage" }
    return $stages
}

# Ports of a cell in its extracted netlist, in order
proc pathbench::subckt_ports {netlist cell} {
    set text [read_file $netlist "extracted netlist"]
    regsub -all {\n\+} $text " " text
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} { error "$netlist holds no subcircuit $cell" }
    return [regexp -inline -all {\S+} $ports]
}

# Nodes of one instance's ports from a pin-to-node map; every signal port must be named
proc pathbench::connect {cell ports pins} {
    set nodes {}
    foreach port $ports {
        if {[dict exists $pins $port]} {
            lappend nodes [dict get $pins $port]
        } elseif {$port eq "VPWR"} {
            lappend nodes vpwr
        } elseif {$port eq "VGND"} {
            lappend nodes 0
        } else {
            error "port $port of $cell is not named in the chain (add $port=0, $port=1 or $port=open)"
        }
    }
    foreach pin [dict keys $pins] {
        if {$pin ni $ports} { error "$cell has no port $pin" }
    }
    return $nodes
}

# Instance lines of the chain for ngspice, given each cell's ports
proc pathbench::circuit {chain ports} {
    variable load_cell
    variable load_input
    variable load_output
    set count [llength $chain]
    set lines {}
    lappend lines "xdrive [connect $load_cell [dict get $ports $load_cell] [dict create $load_input ramp $load_output n0]] $load_cell"
    set k 0
    foreach stage $chain {
        incr k
        set cell [dict get $stage cell]
        set pins [dict create [dict get $stage input] n[expr {$k - 1}] [dict get $stage output] n$k]
        dict for {pin level} [dict get $stage ties] {
            dict set pins $pin [dict get [dict create 0 0 1 vpwr open ${pin}_stage$k] $level]
        }
        lappend lines "xstage$k [connect $cell [dict get $ports $cell] $pins] $cell"
        for {set j 1} {$j <= [dict get $stage fanout]} {incr j} {
            lappend lines "xfanout${k}_$j [connect $load_cell [dict get $ports $load_cell] [dict create $load_input n$k $load_output f${k}_$j]] $load_cell"
        }
    }
    lappend lines "xsink [connect $load_cell [dict get $ports $load_cell] [dict create $load_input n$count $load_output sink]] $load_cell"
    return $lines
}

# Whole deck of one launch: the stage 1 input rises or falls, so the driver's ramp goes the other way
proc pathbench::deck {title header netlists chain ports launch stop wave} {
    variable ramp_start
    variable ramp_length
    variable samples
    if {$launch ni {rise fall}} { error "no launch edge $launch" }
    set step [expr {$stop / $samples}]
    set from [expr {$launch eq "rise" ? "{supply}" : "0"}]
    set to [expr {$launch eq "rise" ? "0" : "{supply}"}]
    set lines [list "* $title" {*}$header \
        ".option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15 vntol=1e-7"]
    foreach netlist $netlists { lappend lines ".include \"$netlist\"" }
    lappend lines "vsupply vpwr 0 {supply}" \
        [format "vramp ramp 0 pwl(0 %s %.6g %s %.6g %s)" $from $ramp_start $from [expr {$ramp_start + $ramp_length}] $to]
    lappend lines {*}[circuit $chain $ports]
    set probes [lmap k [upto [llength $chain]] { format v(n%d) $k }]
    lappend lines ".control" "set wr_vecnames" "set wr_singlescale" "option numdgt=12" \
        [format "tran %.6g %.9g 0 %.6g" $step $stop $step] "wrdata $wave [join $probes " "]" "quit" ".endc" ".end"
    return $lines
}

# Integers from 0 to n
proc pathbench::upto {n} {
    set values {}
    for {set i 0} {$i <= $n} {incr i} { lappend values $i }
    return $values
}

# Read a wrdata file written with wr_vecnames and wr_singlescale: {name {values} ...}
proc pathbench::read_wave {path names} {
    set lines [split [string trim [read_file $path "ngspice waveform"]] "\n"]
    if {[llength $lines] < 3} { error "the waveform $path is empty or truncated" }
    set header [regexp -inline -all {\S+} [lindex $lines 0]]
    set wanted [list time {*}$names]
    if {[string tolower $header] ne [string tolower $wanted]} { error "the waveform $path has columns $header, not $wanted" }
    set columns {}
    foreach name $wanted { dict set columns $name {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] != [llength $wanted]} { error "the waveform $path line $row has [llength $fields] fields, not [llength $wanted]" }
        foreach name $wanted field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "the waveform $path line $row holds $field, which is no number"
            }
            dict lappend columns $name $field
        }
    }
    return $columns
}

# Time of the first crossing of a level in one direction, by linear interpolation; "" if none
proc pathbench::crossing {times values level direction} {
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {$direction eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times $i-1]
            set t1 [lindex $times $i]
            return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return ""
}

# Edge of a node from its first sample, which must sit near a rail
proc pathbench::edge_of {name values vdd} {
    variable low_mark
    variable high_mark
    set first [lindex $values 0]
    if {$first <= $low_mark * $vdd} { return rise }
    if {$first >= $high_mark * $vdd} { return fall }
    error "$name starts at [format %.4g $first] V, which is near neither rail"
}

# Whether the last node of a wave has crossed the middle of the supply
proc pathbench::arrived {wave count vdd} {
    variable middle
    set name v(n$count)
    set values [dict get $wave $name]
    set edge [edge_of $name $values $vdd]
    return [expr {[crossing [dict get $wave time] $values [expr {$middle * $vdd}] $edge] ne ""}]
}

# Edges, middle crossings, stage delays, path delay and the entering slew of one launch, in seconds
proc pathbench::measure {wave count vdd} {
    variable middle
    variable low_mark
    variable high_mark
    set times [dict get $wave time]
    set edges {}
    set crossings {}
    for {set k 0} {$k <= $count} {incr k} {
        set name v(n$k)
        if {![dict exists $wave $name]} { error "the waveform has no $name" }
        set values [dict get $wave $name]
        set edge [edge_of $name $values $vdd]
        set t [crossing $times $values [expr {$middle * $vdd}] $edge]
        if {$t eq ""} { error "$name has no [expr {$edge eq "rise" ? "rising" : "falling"}] crossing of half the supply" }
        lappend edges $edge
        lappend crossings $t
    }
    set values [dict get $wave v(n0)]
    set edge [lindex $edges 0]
    set low [crossing $times $values [expr {$low_mark * $vdd}] $edge]
    set high [crossing $times $values [expr {$high_mark * $vdd}] $edge]
    if {$low eq "" || $high eq ""} { error "v(n0) has no full [expr {$edge eq "rise" ? "rising" : "falling"}] edge from 20 % to 80 %" }
    set slew [expr {abs($high - $low)}]
    set delays {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend delays [expr {[lindex $crossings $k] - [lindex $crossings $k-1]}]
    }
    return [dict create edges $edges crossings $crossings delays $delays \
        path [expr {[lindex $crossings end] - [lindex $crossings 0]}] slew $slew]
}

# Structural Verilog of the chain, with the same instances as the ngspice circuit
proc pathbench::verilog {chain source} {
    variable load_cell
    variable load_input
    variable load_output
    set count [llength $chain]
    set lines [list "// Path bench chain, generated by scripts/path/path_bench.tcl from $source; do not edit by hand" \
        "module path_chain (n0, sink);" "  input n0;" "  output sink;"]
    set wires [lmap k [lrange [upto $count] 1 end] { format n%d $k }]
    lappend lines "  wire [join $wires ", "];"
    set k 0
    foreach stage $chain {
        incr k
        set pins [list ".[dict get $stage input](n[expr {$k - 1}])" ".[dict get $stage output](n$k)"]
        dict for {pin level} [dict get $stage ties] {
            lappend pins ".$pin\([dict get {0 1'b0 1 1'b1 open {}} $level]\)"
        }
        lappend lines "  [dict get $stage cell] stage$k ([join $pins ", "]);"
        for {set j 1} {$j <= [dict get $stage fanout]} {incr j} {
            lappend lines "  $load_cell fanout${k}_$j (.$load_input\(n$k\), .$load_output\(\));"
        }
    }
    lappend lines "  $load_cell sink_load (.$load_input\(n$count\), .$load_output\(sink\));" "endmodule"
    return [join $lines "\n"]
}

# OpenSTA script for both launches, with each launch's entering slew in ns
proc pathbench::sta_script {liberty verilog rise_slew fall_slew} {
    set report "-unconstrained -to \[get_ports sink\] -fields {slew cap input_pins} -digits 4"
    return [join [list \
        "set_cmd_units -time ns -capacitance pF" \
        "read_liberty \"$liberty\"" \
        "read_verilog \"$verilog\"" \
        "link_design path_chain" \
        [format "set_input_transition -rise %.6g \[get_ports n0\]" $rise_slew] \
        [format "set_input_transition -fall %.6g \[get_ports n0\]" $fall_slew] \
        "report_checks -rise_from \[get_ports n0\] $report" \
        "report_checks -fall_from \[get_ports n0\] $report"] "\n"]
}

# Run OpenSTA on a script in a folder; return its report
proc pathbench::run_sta {folder script} {
    file mkdir $folder
    set path [file join $folder sta.tcl]
    set handle [open $path w]
    puts $handle $script
    close $handle
    set status [catch {exec sta -no_splash -exit $path 2>@1} report]
    set handle [open [file join $folder sta.log] w]
    puts $handle $report
    close $handle
    if {$status} { error "sta failed: [lindex [split $report "\n"] end] (see [file join $folder sta.log])" }
    return $report
}

# Paths of an OpenSTA report_checks text: {launch {pin {edge time} ...} ...}; any other line fails
proc pathbench::parse_sta {text} {
    set paths {}
    set rows {}
    set launch ""
    set row 0
    set number {-?\d+\.\d+}
    foreach line [split $text "\n"] {
        incr row
        set trimmed [string trim $line]
        if {$trimmed eq "" || [regexp {^-+$} $trimmed]} { continue }
        if {[regexp {^Startpoint: (\S+) \(input port\)$} $trimmed]} {
            set rows {}
            set launch ""
            continue
        }
        if {[regexp {^Endpoint: \S+ \(output port\)$|^Path Group: \S+$|^Path Type: max$|^\(Path is unconstrained\)$} $trimmed]} { continue }
        if {[regexp {^Cap\s+Slew\s+Delay\s+Time\s+Description$} $trimmed]} { continue }
        if {[regexp "^((?:$number\\s+){2,4})(\[\\^v\])\\s+(.+)\$" $trimmed -> numbers mark description]} {
            set edge [expr {$mark eq "^" ? "rise" : "fall"}]
            set time [lindex $numbers end]
            if {$description eq "input external delay"} {
                set launch $edge
                continue
            }
            if {![regexp {^(\S+) \((\S+)\)$} $description -> pin]} { error "unparsed STA line $row: $line" }
            dict set rows $pin [list $edge $time]
            continue
        }
        if {[regexp "^($number)\\s+data arrival time\$" $trimmed -> arrival]} {
            if {$launch eq ""} { error "STA path ending at line $row has no launch edge" }
            if {[dict exists $paths $launch]} { error "STA reports two paths launched by a $launch edge" }
            dict set paths $launch $rows
            continue
        }
        error "unparsed STA line $row: $line"
    }
    foreach launch {rise fall} {
        if {![dict exists $paths $launch]} { error "STA reports no path launched by a $launch edge" }
    }
    return $paths
}

# Stage delays, output edges and path delay of one STA path, in ns
proc pathbench::sta_stages {rows chain} {
    set delays {}
    set edges {}
    set k 0
    if {![dict exists $rows n0]} { error "the STA path has no pin n0" }
    foreach stage $chain {
        incr k
        set from stage$k/[dict get $stage input]
        set to stage$k/[dict get $stage output]
        foreach pin [list $from $to] {
            if {![dict exists $rows $pin]} { error "the STA path has no pin $pin" }
        }
        lappend delays [expr {[lindex [dict get $rows $to] 1] - [lindex [dict get $rows $from] 1]}]
        lappend edges [lindex [dict get $rows $to] 0]
    }
    set path [expr {[lindex [dict get $rows $to] 1] - [lindex [dict get $rows n0] 1]}]
    return [dict create delays $delays edges $edges path $path]
}

# Error of the STA delay against the ngspice delay, in percent
proc pathbench::error_pct {sta spice} {
    if {![string is double -strict $sta] || ![string is double -strict $spice]} { error "delay $sta or $spice is no number" }
    if {$spice <= 0} { error "ngspice gives a delay of $spice, which is not positive" }
    return [expr {100.0 * ($sta - $spice) / $spice}]
}

# Index of the largest error by size; the first one wins a tie
proc pathbench::worst {errors} {
    if {[llength $errors] == 0} { error "no stage errors to compare" }
    set index 0
    for {set i 1} {$i < [llength $errors]} {incr i} {
        if {abs([lindex $errors $i]) > abs([lindex $errors $index])} { set index $i }
    }
    return $index
}

# Whether an error is within a limit in percent
proc pathbench::within {error limit} {
    return [expr {abs($error) <= $limit}]
}

# Comparison of one corner and launch: rows of stage figures, the path and its verdict
proc pathbench::compare {corner launch chain sta spice limits} {
    set edges [dict get $spice edges]
    set rows {}
    set errors {}
    set k 0
    foreach stage $chain sta_delay [dict get $sta delays] sta_edge [dict get $sta edges] spice_delay [dict get $spice delays] {
        incr k
        if {$sta_edge ne [lindex $edges $k]} {
            error "$corner $launch: STA has a $sta_edge edge at stage $k output, ngspice a [lindex $edges $k] edge"
        }
        set spice_ns [expr {$spice_delay * 1e9}]
        set error [error_pct $sta_delay $spice_ns]
        lappend errors $error
        lappend rows [dict create stage $k cell [dict get $stage cell] edge $sta_edge sta $sta_delay spice $spice_ns error $error]
    }
    set spice_path [expr {[dict get $spice path] * 1e9}]
    set path_error [error_pct [dict get $sta path] $spice_path]
    set misses {}
    foreach row $rows {
        if {![within [dict get $row error] [dict get $limits stage]]} { lappend misses $row }
    }
    return [dict create corner $corner launch $launch rows $rows slew [expr {[dict get $spice slew] * 1e9}] \
        sta_path [dict get $sta path] spice_path $spice_path path_error $path_error \
        within [within $path_error [dict get $limits path]] worst [lindex $rows [worst $errors]] misses $misses]
}

# Known misses: {"CORNER CASE" reason ...} from a file of one line each, where CASE is the launch
# edge of the whole path or hold_rise or hold_fall, the edge of D of the hold case
proc pathbench::read_misses {path} {
    set misses {}
    foreach line [split [read_file $path "known misses"] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s+(rise|fall|hold_rise|hold_fall)\s+(\S.*)$} $line -> corner launch reason]} {
            error "$path holds '$line', which is not: CORNER rise|fall|hold_rise|hold_fall REASON"
        }
        dict set misses "$corner $launch" $reason
    }
    return $misses
}

# Verdict on the whole paths against the known misses: {failed {...} known {...} stale {...}}
proc pathbench::verdict {comparisons misses} {
    set found [dict create failed {} known {} stale {}]
    set judged {}
    foreach comparison $comparisons {
        set key "[dict get $comparison corner] [dict get $comparison launch]"
        lappend judged $key
        if {[dict get $comparison within]} {
            if {[dict exists $misses $key]} { dict lappend found stale $key }
        } elseif {[dict exists $misses $key]} {
            dict lappend found known $key
        } else {
            dict lappend found failed $key
        }
    }
    return $found
}

# Report table and verdict lines of every comparison
proc pathbench::report {comparisons limits} {
    set lines [list [format "%-14s %-6s %-6s %-10s %-5s %10s %12s %9s" corner launch stage cell edge "sta (ns)" "ngspice (ns)" "error (%)"]]
    foreach comparison $comparisons {
        set corner [dict get $comparison corner]
        set launch [dict get $comparison launch]
        lappend lines [format "%-14s %-6s %-6s %-10s %-5s %10s %12.4f %9s" $corner $launch slew - $launch - [dict get $comparison slew] -]
        foreach row [dict get $comparison rows] {
            lappend lines [format "%-14s %-6s %-6s %-10s %-5s %10.4f %12.4f %+9.2f" $corner $launch [dict get $row stage] \
                [dict get $row cell] [dict get $row edge] [dict get $row sta] [dict get $row spice] [dict get $row error]]
        }
        lappend lines [format "%-14s %-6s %-6s %-10s %-5s %10.4f %12.4f %+9.2f" $corner $launch path - - \
            [dict get $comparison sta_path] [dict get $comparison spice_path] [dict get $comparison path_error]]
    }
    lappend lines ""
    foreach comparison $comparisons {
        set name "[dict get $comparison corner] [dict get $comparison launch]"
        set worst [dict get $comparison worst]
        lappend lines [format "worst stage %s: stage %d (%s) at %+.2f %%" $name [dict get $worst stage] [dict get $worst cell] [dict get $worst error]]
    }
    foreach comparison $comparisons {
        set name "[dict get $comparison corner] [dict get $comparison launch]"
        foreach row [dict get $comparison misses] {
            lappend lines [format "miss %s: stage %d (%s) at %+.2f %%, beyond the stage limit of %g %%" $name [dict get $row stage] \
                [dict get $row cell] [dict get $row error] [dict get $limits stage]]
        }
    }
    foreach comparison $comparisons {
        set name "[dict get $comparison corner] [dict get $comparison launch]"
        set verdict [expr {[dict get $comparison within] ? "within" : "beyond"}]
        lappend lines [format "path %s: %+.2f %%, %s the limit of %g %%" $name [dict get $comparison path_error] $verdict [dict get $limits path]]
    }
    return [join $lines "\n"]
}

# Limits and corners of the Path bench section of the specification
proc pathbench::spec_limits {path} {
    set lines [split [read_file $path specification] "\n"]
    set start -1
    for {set i 0} {$i < [llength $lines] - 1} {incr i} {
        if {[string trim [lindex $lines $i]] eq "Path bench" && [regexp {^=+$} [lindex $lines $i+1]]} { set start [expr {$i + 2}] }
    }
    if {$start < 0} { error "$path has no Path bench section" }

    # Gather the rows of its tables until the next heading
    set rows {}
    set current {}
    for {set i $start} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^=+$} [lindex $lines $i+1]] && [string trim $line] ne ""} { break }
        if {[regexp {^\s*\* - (.*)$} $line -> cell]} {
            if {[llength $current]} { lappend rows $current }
            set current [list [string trim $cell]]
        } elseif {[llength $current] && [regexp {^\s+- (.*)$} $line -> cell]} {
            lappend current [string trim $cell]
        }
    }
    if {[llength $current]} { lappend rows $current }

    set limits {}
    foreach {label key} {{Whole path} path {Each stage} stage} {
        set found [lsearch -inline -index 0 $rows $label]
        if {$found eq ""} { error "the Path bench section of $path has no row $label" }
        if {![regexp {^at most (\d+(?:\.\d+)?) %$} [lindex $found 1] -> value]} {
            error "the $label row of $path gives [lindex $found 1], not at most N %"
        }
        dict set limits $key $value
        set corners [regexp -inline -all {\m[a-z]{2}_\d{3}C_\dv\d{2}\M} [lindex $found 2]]
        if {[llength $corners] == 0} { error "the $label row of $path names no corner" }
        dict set limits ${key}_corners $corners
    }
    return $limits
}

# Hold case file: the clock port's net, the launching and capturing flops, each net's wire
# capacitance in fF, each output port's load in fF, each instance's connections, and the routed
# block's own hold slack and skew of the pair at each corner
proc pathbench::read_case {path} {
    variable flop_clock
    variable flop_data
    variable flop_output
    set case [dict create clock "" launch "" capture "" nets {} ports {} instances {} routed {}]
    set name {^[^\s=]+$}
    set row 0
    foreach line [split [read_file $path "hold case"] "\n"] {
        incr row
        set line [string trim [lindex [split $line "#"] 0]]
        if {$line eq ""} { continue }
        set fields [regexp -inline -all {\S+} $line]
        set keyword [lindex $fields 0]
        set count [expr {[llength $fields] - 1}]
        set where "$path line $row"
        switch -- $keyword {
            clock - launch - capture {
                if {$count != 1 || ![regexp $name [lindex $fields 1]]} { error "$where is not: $keyword NAME" }
                if {[dict get $case $keyword] ne ""} { error "$where gives the $keyword a second time" }
                dict set case $keyword [lindex $fields 1]
            }
            net {
                lassign $fields - net wire
                if {$count != 2 || ![regexp $name $net] || ![liberty::number $wire] || $wire < 0} { error "$where is not: net NAME WIRE_FF" }
                if {[dict exists $case nets $net]} { error "$where gives the net $net a second time" }
                dict set case nets $net $wire
            }
            port {
                lassign $fields - port net load
                if {$count != 3 || ![regexp $name $port] || ![regexp $name $net] || ![liberty::number $load] || $load < 0} {
                    error "$where is not: port NAME NET LOAD_FF"
                }
                if {[dict exists $case ports $port]} { error "$where gives the port $port a second time" }
                dict set case ports $port [dict create net $net load $load]
            }
            instance {
                lassign $fields - instance cell
                if {$count < 3 || ![regexp $name $instance] || ![regexp {^[A-Za-z_]\w*$} $cell]} { error "$where is not: instance NAME CELL PIN=NET..." }
                if {[dict exists $case instances $instance]} { error "$where gives the instance $instance a second time" }
                set pins {}
                foreach connection [lrange $fields 3 end] {
                    if {![regexp {^([A-Za-z_]\w*)=([^\s=]+)$} $connection -> pin net]} { error "$where has $connection, which is not PIN=NET" }
                    if {[dict exists $pins $pin]} { error "$where connects the pin $pin twice" }
                    dict set pins $pin $net
                }
                dict set case instances $instance [dict create cell $cell pins $pins]
            }
            routed {
                lassign $fields - corner slack skew
                if {$count != 3 || ![regexp {^\w+$} $corner] || ![liberty::number $slack] || ![liberty::number $skew]} {
                    error "$where is not: routed CORNER HOLD_SLACK_NS SKEW_NS"
                }
                dict set case routed $corner [dict create slack $slack skew $skew]
            }
            default { error "$where is not a hold case line: $line" }
        }
    }

    # Check that the lines make one case
    foreach key {clock launch capture} {
        if {[dict get $case $key] eq ""} { error "$path names no $key" }
    }
    if {[dict get $case launch] eq [dict get $case capture]} { error "$path launches and captures at the same flop" }
    if {![dict exists $case nets [dict get $case clock]]} { error "$path gives no net line for the clock [dict get $case clock]" }
    set used {}
    dict for {instance data} [dict get $case instances] {
        dict for {pin net} [dict get $data pins] {
            if {![dict exists $case nets $net]} { error "$path connects $instance/$pin to $net, which has no net line" }
            dict set used $net 1
        }
    }
    dict for {port data} [dict get $case ports] {
        if {![dict exists $case nets [dict get $data net]]} { error "$path puts the port $port on [dict get $data net], which has no net line" }
        dict set used [dict get $data net] 1
    }
    foreach net [dict keys [dict get $case nets]] {
        if {![dict exists $used $net] && $net ne [dict get $case clock]} { error "$path lists the net $net, which nothing connects" }
    }
    foreach {role pins} [list launch [list $flop_clock $flop_output] capture [list $flop_clock $flop_data $flop_output]] {
        set instance [dict get $case $role]
        if {![dict exists $case instances $instance]} { error "$path has no instance line for the $role flop $instance" }
        foreach pin $pins {
            if {![dict exists $case instances $instance pins $pin]} { error "$path leaves $pin of the $role flop $instance unconnected" }
        }
    }
    return $case
}

# Pin directions and arc senses of a library read by liberty::read: {cell {pins {PIN direction ...} senses {{IN OUT} sense ...}}}
proc pathbench::cell_views {library} {
    set views {}
    dict for {cell data} [dict get $library cells] {
        set pins {}
        dict for {pin attributes} [dict get $data pins] {
            if {[dict exists $attributes direction]} { dict set pins $pin [dict get $attributes direction] }
        }
        set senses {}
        foreach arc [dict get $data arcs] {
            if {[dict exists $arc sense]} { dict set senses [list [dict get $arc related] [dict get $arc pin]] [dict get $arc sense] }
        }
        dict set views $cell [dict create pins $pins senses $senses]
    }
    return $views
}

# Driver of every net of a case, {instance pin}, with the clock net driven by its port; each other
# net needs exactly one instance output
proc pathbench::drivers {case views} {
    set drivers [dict create [dict get $case clock] {}]
    dict for {instance data} [dict get $case instances] {
        set cell [dict get $data cell]
        if {![dict exists $views $cell]} { error "the library has no cell $cell of $instance" }
        dict for {pin net} [dict get $data pins] {
            if {![dict exists $views $cell pins $pin]} { error "$cell of $instance has no pin $pin" }
            if {[dict get $views $cell pins $pin] ne "output"} { continue }
            if {[dict exists $drivers $net]} {
                error "the net $net has two drivers: [expr {$net eq [dict get $case clock] ? "the clock port" : [join [dict get $drivers $net] /]}] and $instance/$pin"
            }
            dict set drivers $net [list $instance $pin]
        }
    }
    foreach net [dict keys [dict get $case nets]] {
        if {![dict exists $drivers $net]} { error "the net $net has no driver" }
    }
    return $drivers
}

# Stages from one net back to another, each {instance cell input output sense}, first stage first;
# each stage's cell must have one input on the case's nets
proc pathbench::trace_back {case views drivers from to} {
    set stages {}
    set net $from
    while {$net ne $to} {
        if {[llength $stages] > [dict size [dict get $case nets]]} { error "the nets from $to to $from form a loop" }
        set driver [dict get $drivers $net]
        if {$driver eq ""} { error "the path to $from reaches the clock port before $to" }
        lassign $driver instance output
        set cell [dict get $case instances $instance cell]
        set inputs {}
        dict for {pin other} [dict get $case instances $instance pins] {
            if {[dict get $views $cell pins $pin] eq "input"} { lappend inputs $pin $other }
        }
        if {[llength $inputs] != 2} { error "$instance ($cell) on the path to $from has [expr {[llength $inputs] / 2}] inputs on the case's nets, not one" }
        lassign $inputs input previous
        if {![dict exists $views $cell senses [list $input $output]]} { error "$cell has no arc from $input to $output" }
        set sense [dict get $views $cell senses [list $input $output]]
        if {$sense ni {positive_unate negative_unate}} { error "$cell from $input to $output is $sense, so the edge through it is not known" }
        set stages [linsert $stages 0 [dict create instance $instance cell $cell input $input output $output sense $sense]]
        set net $previous
    }
    return $stages
}

# Paths of a case: the clock path of each flop from the port, the data path from the launching
# flop's output to the capturing flop's input, the capturing flop's D before the clock edge (old_d)
# and the value it stores (capture_stored, the other one, so that taking D shows), and each net's
# level before the edge, given the launching flop's stored value
proc pathbench::case_paths {case views launch_stored} {
    variable flop_clock
    variable flop_data
    variable flop_output
    set drivers [drivers $case $views]
    set clock [dict get $case clock]
    set launch [dict get $case launch]
    set capture [dict get $case capture]
    set launch_q [dict get $case instances $launch pins $flop_output]
    set capture_d [dict get $case instances $capture pins $flop_data]
    if {[dict get $drivers $launch_q] ne [list $launch $flop_output]} { error "the launching flop's $flop_output does not drive its net $launch_q" }

    # Levels: every clock net low, the data nets from the launching flop, and the capturing flop's output
    set levels [dict create $clock 0]
    set paths {}
    foreach role {launch capture} {
        set net [dict get $case instances [dict get $case $role] pins $flop_clock]
        set stages [trace_back $case $views $drivers $net $clock]
        foreach stage $stages {
            if {[dict get $stage sense] ne "positive_unate"} { error "the clock path to the $role flop inverts at [dict get $stage instance]" }
            dict set levels [dict get $case instances [dict get $stage instance] pins [dict get $stage output]] 0
        }
        dict set paths $role $stages
    }
    set stages [trace_back $case $views $drivers $capture_d $launch_q]
    dict set paths data $stages
    set level $launch_stored
    dict set levels $launch_q $level
    foreach stage $stages {
        if {[dict get $stage sense] eq "negative_unate"} { set level [expr {!$level}] }
        dict set levels [dict get $case instances [dict get $stage instance] pins [dict get $stage output]] $level
    }
    dict set levels [dict get $case instances $capture pins $flop_output] [expr {!$level}]
    dict set paths old_d $level
    dict set paths capture_stored [expr {!$level}]
    foreach net [dict keys [dict get $case nets]] {
        if {![dict exists $levels $net]} { error "the net $net is on neither clock path, the data path nor the capturing flop's output" }
    }
    dict set paths levels $levels
    return $paths
}

# Instance lines of a hold case for ngspice: every net of the case a node, every other input tied low
# and every other output left open. The launching flop's D comes from the node launch_d. In a replay
# the capturing flop's clock comes from the node capture_clock, and a flop with D low takes its place
# on the clock net. Returns {lines nodes}: nodes maps each net, and the probes' roles, to a node.
proc pathbench::case_circuit {case ports views replay} {
    variable load_cell
    variable load_input
    variable load_output
    variable flop_cell
    variable flop_clock
    variable flop_data
    variable flop_output
    set nodes {}
    set k 0
    foreach net [dict keys [dict get $case nets]] { dict set nodes $net n[incr k] }
    set clock_node [dict get $nodes [dict get $case clock]]
    set lines [list "xdriver [connect $load_cell [dict get $ports $load_cell] [dict create $load_input ramp $load_output $clock_node]] $load_cell"]
    set k 0
    dict for {instance data} [dict get $case instances] {
        incr k
        set cell [dict get $data cell]
        if {![dict exists $ports $cell]} { error "no extracted netlist was read for $cell of $instance" }
        set pins {}
        foreach port [dict get $ports $cell] {
            if {$port in {VPWR VGND}} { continue }
            if {![dict exists $views $cell pins $port]} { error "$cell has the port $port, which its Liberty lacks" }
            if {[dict exists $data pins $port]} {
                dict set pins $port [dict get $nodes [dict get $data pins $port]]
            } elseif {[dict get $views $cell pins $port] eq "input"} {
                dict set pins $port 0
            } else {
                dict set pins $port open_${k}_[string tolower $port]
            }
        }
        if {$instance eq [dict get $case launch]} { dict set pins $flop_data launch_d }
        if {$instance eq [dict get $case capture] && $replay} {
            set leaf [dict get $pins $flop_clock]
            dict set pins $flop_clock capture_clock
            lappend lines "xstand_in [connect $flop_cell [dict get $ports $flop_cell] [dict create $flop_clock $leaf $flop_data 0 $flop_output open_stand_in]] $flop_cell"
        }
        dict set nodes instance:$instance x$k
        lappend lines "x$k [connect $cell [dict get $ports $cell] $pins] $cell"
    }
    set k 0
    dict for {net wire} [dict get $case nets] {
        if {$wire > 0} { lappend lines [format "cwire%d %s 0 %.6gf" [incr k] [dict get $nodes $net] $wire] }
    }
    set k 0
    dict for {port data} [dict get $case ports] {
        if {[dict get $data load] > 0} { lappend lines [format "cport%d %s 0 %.6gf" [incr k] [dict get $nodes [dict get $data net]] [dict get $data load]] }
    }
    return [list $lines $nodes]
}

# .ic line of every flop of a case: CLK low, D at its net's level, and the stored values given for
# the launching and capturing flops; every other flop stores its D
proc pathbench::case_initial {case nodes description levels launch_d launch_stored capture_stored vdd} {
    variable flop_cell
    variable flop_clock
    variable flop_data
    set values {}
    dict for {instance data} [dict get $case instances] {
        if {[dict get $data cell] ne $flop_cell} { continue }
        if {$instance eq [dict get $case launch]} {
            set d $launch_d
            set stored $launch_stored
        } else {
            set d [expr {[dict exists $data pins $flop_data] ? [dict get $levels [dict get $data pins $flop_data]] : 0}]
            set stored [expr {$instance eq [dict get $case capture] ? $capture_stored : $d}]
        }
        set state [list [list $flop_clock 0] [list $flop_data $d] [list [dict get $description state] $stored]]
        set node [dict get $nodes instance:$instance]
        dict for {name expression} [dict get $description nodes] {
            lappend values [format "v(%s.%s)=%.6g" $node $name [expr {[char::function_value $expression $state] * $vdd}]]
        }
    }
    return ".ic [join $values " "]"
}

# Whole hold deck: the clock port rises once through the driver at a time, the launching flop's D
# sits at a level, and in a replay the capturing flop's clock takes a waveform of points
proc pathbench::hold_deck {title header netlists circuit initial start launch_d replay_points stop step probes wave} {
    variable ramp_length
    if {$stop <= $step || $step <= 0} { error "the hold window [format %.4g $stop] s is not longer than its step [format %.4g $step] s" }
    set lines [list "* $title" {*}$header ".option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15 vntol=1e-7"]
    foreach netlist $netlists { lappend lines ".include \"$netlist\"" }
    lappend lines "vsupply vpwr 0 {supply}" \
        [format "vramp ramp 0 pwl(0 {supply} %.9g {supply} %.9g 0)" $start [expr {$start + $ramp_length}]] \
        "vlaunch launch_d 0 [expr {$launch_d ? "{supply}" : "0"}]"
    if {[llength $replay_points]} {
        lappend lines "vcapture capture_clock 0 pwl([join [lmap value $replay_points { format %.12g $value }] " "])"
    }
    lappend lines {*}$circuit $initial ".control" "set wr_vecnames" "set wr_singlescale" "option numdgt=12" \
        [format "tran %.6g %.9g 0 %.6g" $step $stop $step] "wrdata $wave [join $probes " "]" "quit" ".endc" ".end"
    return $lines
}

# Probes of a hold run: the clock port, both flops' clocks and outputs, and the capturing flop's D
proc pathbench::hold_probes {case nodes replay} {
    variable flop_clock
    variable flop_data
    variable flop_output
    set instances [dict get $case instances]
    set launch [dict get $case launch]
    set capture [dict get $case capture]
    set probes [dict create \
        clock [dict get $nodes [dict get $case clock]] \
        launch_clock [dict get $nodes [dict get $instances $launch pins $flop_clock]] \
        capture_clock [expr {$replay ? "capture_clock" : [dict get $nodes [dict get $instances $capture pins $flop_clock]]}] \
        launch_q [dict get $nodes [dict get $instances $launch pins $flop_output]] \
        capture_d [dict get $nodes [dict get $instances $capture pins $flop_data]] \
        capture_q [dict get $nodes [dict get $instances $capture pins $flop_output]]]
    return $probes
}

# Figures of a hold run in seconds: the clock port's middle and slew, each clock's arrival, the
# launching flop's output and the capturing flop's D after the port's edge, and their edges
proc pathbench::hold_measure {wave probes vdd q_edge} {
    variable middle
    variable low_mark
    variable high_mark
    set times [dict get $wave time]
    set half [expr {$middle * $vdd}]
    set figures {}
    set port [dict get $wave v([dict get $probes clock])]
    set zero [char::crossing $times $port $half rise]
    set low [char::crossing $times $port [expr {$low_mark * $vdd}] rise]
    set high [char::crossing $times $port [expr {$high_mark * $vdd}] rise]
    if {$zero eq "" || $low eq "" || $high eq ""} { error "the clock port has no full rising edge" }
    dict set figures port $zero
    dict set figures slew [expr {$high - $low}]
    foreach role {launch_clock capture_clock} {
        set t [char::crossing $times [dict get $wave v([dict get $probes $role])] $half rise $zero]
        if {$t eq ""} { error "the [string map {_ " "} $role] does not rise after the clock port" }
        dict set figures $role [expr {$t - $zero}]
    }
    set t [char::crossing $times [dict get $wave v([dict get $probes launch_q])] $half $q_edge $zero]
    if {$t eq ""} { error "the launching flop's output has no [expr {$q_edge eq "rise" ? "rising" : "falling"}] edge after the clock" }
    dict set figures launch_q [expr {$t - $zero}]
    set d [dict get $wave v([dict get $probes capture_d])]
    set d_edge [edge_of "the capturing flop's D" $d $vdd]
    set t [char::crossing $times $d $half $d_edge $zero]
    if {$t eq ""} { error "the capturing flop's D does not change after the clock" }
    dict set figures capture_d [expr {$t - $zero}]
    dict set figures d_edge $d_edge
    set low [char::crossing $times $d [expr {($d_edge eq "rise" ? $low_mark : $high_mark) * $vdd}] $d_edge $zero]
    set high [char::crossing $times $d [expr {($d_edge eq "rise" ? $high_mark : $low_mark) * $vdd}] $d_edge $zero]
    if {$low eq "" || $high eq ""} { error "the capturing flop's D has no full edge" }
    dict set figures d_slew [expr {$high - $low}]
    return $figures
}

# Points of a waveform moved later by a time, held at its first value from zero, and thinned to the
# samples that move, or come just before a move, by more than a thousandth of the supply from the
# last one kept. A point on the flat tail after the edge stops ngspice with too small a time step,
# so the source holds the last move's value instead.
proc pathbench::replay_points {times values shift vdd} {
    set points [list 0 [lindex $values 0]]
    set kept [lindex $values 0]
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {[lindex $times $i] + $shift}]
        if {$t <= [lindex $points end-1]} { continue }
        set v [lindex $values $i]
        set next [lindex $values [expr {min($i + 1, $count - 1)}]]
        if {abs($v - $kept) < 1e-3 * $vdd && abs($next - $kept) < 1e-3 * $vdd} { continue }
        lappend points $t $v
        set kept $v
    }
    return $points
}

# Structural Verilog of a hold case for OpenSTA, each net wNUMBER and each instance iNUMBER, with
# every unconnected input tied low; returns {text names}, names mapping each instance to its name
proc pathbench::case_verilog {case views} {
    variable flop_data
    set identifiers {}
    set k 0
    foreach net [dict keys [dict get $case nets]] { dict set identifiers $net w[incr k] }
    set outputs {}
    dict for {port data} [dict get $case ports] {
        set identifier [dict get $identifiers [dict get $data net]]
        if {[dict get $data net] eq [dict get $case clock]} { error "the port $port sits on the clock net" }
        if {$identifier in $outputs} { error "two ports sit on the net [dict get $data net]" }
        lappend outputs $identifier
    }
    set clock [dict get $identifiers [dict get $case clock]]
    set wires [lmap identifier [dict values $identifiers] { expr {$identifier eq $clock || $identifier in $outputs ? [continue] : $identifier} }]
    set lines [list "module hold_case ([join [concat $clock $outputs] ", "]);" "  input $clock;"]
    foreach identifier $outputs { lappend lines "  output $identifier;" }
    if {[llength $wires]} { lappend lines "  wire [join $wires ", "];" }
    set names {}
    set k 0
    dict for {instance data} [dict get $case instances] {
        set cell [dict get $data cell]
        set connections {}
        dict for {pin direction} [dict get $views $cell pins] {
            if {[dict exists $data pins $pin] && !($instance eq [dict get $case launch] && $pin eq $flop_data)} {
                lappend connections ".$pin\([dict get $identifiers [dict get $data pins $pin]]\)"
            } elseif {$direction eq "input"} {
                lappend connections ".$pin\(1'b0\)"
            }
        }
        dict set names $instance i[incr k]
        lappend lines "  $cell i$k ([join $connections ", "]);"
    }
    lappend lines "endmodule"
    return [list [join $lines "\n"] $names $identifiers]
}

# OpenSTA script of the hold case: the clock on its port with the given rising slew in ns, each
# net's wire and each port's load, and the hold path to a rising and to a falling D. With an early
# library it is read as the -min library beside the normal one.
proc pathbench::hold_sta_script {liberty early verilog case names identifiers slew} {
    variable flop_clock
    variable flop_data
    set lines [list "set_cmd_units -time ns -capacitance pF"]
    if {$early eq ""} {
        lappend lines "read_liberty \"$liberty\""
    } else {
        lappend lines "define_corners early" "read_liberty -corner early -max \"$liberty\"" "read_liberty -corner early -min \"$early\""
    }
    set clock [dict get $identifiers [dict get $case clock]]
    lappend lines "read_verilog \"$verilog\"" "link_design hold_case" \
        "create_clock -name clk -period 15625 \[get_ports $clock\]" "set_propagated_clock \[get_clocks clk\]" \
        [format "set_input_transition -rise %.6g \[get_ports %s\]" $slew $clock]
    dict for {net wire} [dict get $case nets] {
        if {$wire > 0} { lappend lines [format "set_load %.6g \[get_nets %s\]" [expr {$wire * 1e-3}] [dict get $identifiers $net]] }
    }
    dict for {port data} [dict get $case ports] {
        lappend lines [format "set_load %.6g \[get_ports %s\]" [expr {[dict get $data load] * 1e-3}] [dict get $identifiers [dict get $data net]]]
    }
    set from "\[get_pins [dict get $names [dict get $case launch]]/$flop_clock\]"
    set to "\[get_pins [dict get $names [dict get $case capture]]/$flop_data\]"
    foreach edge {rise fall} {
        lappend lines "report_checks -path_delay min -from $from -${edge}_to $to -format full_clock_expanded -digits 4"
    }
    return [join $lines "\n"]
}

# Hold paths of an OpenSTA full_clock_expanded report, by the edge at the endpoint:
# {edge {launch {{pin edge time} ...} capture {{pin edge time} ...} arrival A pessimism P hold H required R slack S}}
# Any line that is not part of such a path fails.
proc pathbench::parse_hold {text} {
    set paths {}
    set number {-?\d+\.\d+}
    set section ""
    set path {}
    set row 0
    foreach line [split $text "\n"] {
        incr row
        set trimmed [string trim $line]
        if {$trimmed eq "" || [regexp {^-+$} $trimmed]} { continue }
        if {[regexp {^Startpoint: \S+ \(rising edge-triggered flip-flop clocked by \S+\)$} $trimmed]} {
            if {$section ne ""} { error "STA hold path before line $row has no slack" }
            set section launch
            set path [dict create launch {} capture {}]
            continue
        }
        if {$section eq ""} { error "unparsed STA line $row: $line" }
        if {[regexp {^Endpoint: \S+ \(rising edge-triggered flip-flop clocked by \S+\)$|^Path Group: \S+$|^Path Type: min$|^(Corner|Scene): \S+$|^Delay\s+Time\s+Description$} $trimmed]} { continue }
        if {[regexp "^($number)\\s+($number)\\s+clock \\S+ \\(rise edge\\)\$|^($number)\\s+($number)\\s+clock source latency\$" $trimmed]} { continue }
        if {[regexp "^($number)\\s+($number)\\s+(\[\\^v\])\\s+(\\S+) \\((\\S+)\\)\$" $trimmed -> delay time mark pin cell]} {
            if {$section ni {launch capture}} { error "unparsed STA line $row: $line" }
            dict lappend path $section [list $pin [expr {$mark eq "^" ? "rise" : "fall"}] $time]
            continue
        }
        if {[regexp "^($number)\\s+data arrival time\$" $trimmed -> time]} {
            if {$section eq "launch"} {
                dict set path arrival $time
                set section capture
            } elseif {$section ne "summary"} {
                error "unparsed STA line $row: $line"
            }
            continue
        }
        if {[regexp "^($number)\\s+($number)\\s+(clock reconvergence pessimism|library hold time)\$" $trimmed -> delay time what]} {
            if {$section ne "capture"} { error "unparsed STA line $row: $line" }
            dict set path [expr {$what eq "library hold time" ? "hold" : "pessimism"}] $delay
            continue
        }
        if {[regexp "^($number)\\s+data required time\$" $trimmed -> time]} {
            if {$section eq "capture"} {
                dict set path required $time
                set section summary
            } elseif {$section ne "summary"} {
                error "unparsed STA line $row: $line"
            }
            continue
        }
        if {[regexp "^($number)\\s+slack \\((MET|VIOLATED)\\)\$" $trimmed -> slack]} {
            if {$section ne "summary"} { error "unparsed STA line $row: $line" }
            foreach key {arrival hold required} {
                if {![dict exists $path $key]} { error "the STA hold path ending at line $row has no [string map {arrival "data arrival time" hold "library hold time" required "data required time"} $key]" }
            }
            if {![dict exists $path pessimism]} { dict set path pessimism 0.0 }
            dict set path slack $slack
            set last [lindex [dict get $path launch] end]
            if {$last eq ""} { error "the STA hold path ending at line $row has no launch pins" }
            set edge [lindex $last 1]
            if {[dict exists $paths $edge]} { error "STA reports two hold paths to a [expr {$edge eq "rise" ? "rising" : "falling"}] D" }
            dict set paths $edge $path
            set section ""
            continue
        }
        error "unparsed STA line $row: $line"
    }
    if {$section ne ""} { error "the STA report ends inside a hold path" }
    foreach edge {rise fall} {
        if {![dict exists $paths $edge]} { error "STA reports no hold path to a [expr {$edge eq "rise" ? "rising" : "falling"}] D" }
    }
    return $paths
}

# Figures of one STA hold path in ns: each clock's arrival, the launching flop's output, the data
# at D, the hold time, the pessimism removed and the slack
proc pathbench::hold_figures {path launch capture} {
    variable flop_clock
    variable flop_output
    variable flop_data
    set figures {}
    foreach {key section pin} [list launch_clock launch $launch/$flop_clock launch_q launch $launch/$flop_output \
        capture_d launch $capture/$flop_data capture_clock capture $capture/$flop_clock] {
        set found [lsearch -inline -index 0 -exact [dict get $path $section] $pin]
        if {$found eq ""} { error "the STA hold path has no pin $pin" }
        dict set figures $key [lindex $found 2]
        if {$key eq "launch_q"} { dict set figures q_edge [lindex $found 1] }
    }
    foreach key {hold pessimism slack} { dict set figures $key [dict get $path $key] }
    return $figures
}

# Judge a hold trial: 1 when the capturing flop's output crosses half the supply toward the old data
# after its clock, no later than its reference by the late share, never crosses back, and ends
# within the settled share of the supply of a level. The level is where the output ended in the
# trial that must pass, because a flop's output that drives DT inputs settles short of its rail.
proc pathbench::hold_passes {q clock_at reference old level vdd late_share} {
    set times [dict get $q time]
    set values [dict get $q q]
    if {abs([lindex $values end] - $level) > $char::settled * $vdd} { return 0 }
    set half [expr {$vdd / 2.0}]
    set crossed [char::crossing $times $values $half [expr {$old ? "rise" : "fall"}] $clock_at]
    if {$crossed eq ""} { return 0 }
    if {[char::crossing $times $values $half [expr {$old ? "fall" : "rise"}] $crossed] ne ""} { return 0 }
    expr {$crossed - $clock_at <= (1.0 + $late_share) * $reference}
}

# Verdict on the hold margins, as comparisons for pathbench::verdict: the case is hold_EDGE, and a
# margin below zero is beyond its limit
proc pathbench::hold_comparisons {margins} {
    set comparisons {}
    dict for {key margin} $margins {
        lassign $key corner edge
        lappend comparisons [dict create corner $corner launch hold_$edge within [expr {$margin >= 0}]]
    }
    return $comparisons
}

# Report lines of the hold case: for each corner and edge of D the clocks, the launching flop's
# output, the data at D, the hold time and the margin or slack in both tools
proc pathbench::hold_report {case rows} {
    set lines [list "Flop-to-flop hold from [dict get $case launch] to [dict get $case capture]" \
        [format "%-14s %-4s %-16s %10s %10s %12s" corner D figure "sta (ns)" "early (ns)" "ngspice (ns)"]]
    foreach row $rows {
        set sta [dict get $row sta]
        set early [dict get $row early]
        set spice [dict get $row spice]
        foreach {label key} {"launch clock" launch_clock "capture clock" capture_clock skew skew "launching Q" launch_q "data at D" capture_d} {
            lappend lines [format "%-14s %-4s %-16s %10.4f %10.4f %12.4f" [dict get $row corner] [dict get $row edge] $label \
                [dict get $sta $key] [dict get $early $key] [expr {[dict get $spice $key] * 1e9}]]
        }
        lappend lines [format "%-14s %-4s %-16s %10.4f %10.4f %12s" [dict get $row corner] [dict get $row edge] "hold time" [dict get $sta hold] [dict get $early hold] -]
        lappend lines [format "%-14s %-4s %-16s %10.4f %10.4f %12.4f" [dict get $row corner] [dict get $row edge] "hold margin" \
            [dict get $sta slack] [dict get $early slack] [expr {[dict get $row margin] * 1e9}]]
    }
    lappend lines ""
    foreach row $rows {
        set margin [expr {[dict get $row margin] * 1e9}]
        set sta [dict get $row sta slack]
        set early [dict get $row early slack]
        lappend lines [format "hold %s %s: ngspice %+.4f ns, OpenSTA %+.4f ns (%+.4f ns from ngspice), early libraries %+.4f ns (%+.4f ns)" \
            [dict get $row corner] [dict get $row edge] $margin $sta [expr {$sta - $margin}] $early [expr {$early - $margin}]]
    }
    dict for {corner figures} [dict get $case routed] {
        lappend lines [format "routed block %s: hold slack %+.4f ns on the early libraries, skew %+.4f ns" $corner [dict get $figures slack] [dict get $figures skew]]
    }
    return [join $lines "\n"]
}

# OpenROAD script that writes the hold case of a routed block: of the paths between two flops, the
# one of least hold slack over the corners with each corner's early library for min paths, both
# clock paths from the port, the data path, the capturing flop's output net, every pin and port on
# those nets, each net's wire capacitance from the parasitics, and the pair's slack and skew at each
# corner. libraries maps each corner to its normal and early Liberty.
proc pathbench::case_script {odb sdc spef libraries output source} {
    variable flop_cell
    variable flop_clock
    variable flop_data
    variable flop_output
    set template {
        set libraries {@LIBRARIES@}
        set flop {@FLOP@}
        read_db {@ODB@}
        define_corners {*}[dict keys $libraries]
        dict for {corner pair} $libraries {
            read_liberty -corner $corner -max [lindex $pair 0]
            read_liberty -corner $corner -min [lindex $pair 1]
        }
        read_sdc {@SDC@}
        foreach corner [dict keys $libraries] { read_spef -corner $corner {@SPEF@} }
        set_cmd_units -time ns -capacitance pF
        set clocks [lmap clock [all_clocks] { expr {[llength [$clock sources]] ? $clock : [continue]} }]
        if {[llength $clocks] != 1} { error "the block has [llength $clocks] clocks on a port or pin, not one" }
        set_propagated_clock $clocks

        # Whether a pin is a given pin of the flop
        proc flop_pin {pin name} {
            expr {[get_property [get_cells -of_objects $pin] ref_name] eq $::flop && [get_property $pin lib_pin_name] eq $name}
        }

        # The pair of least hold slack over the corners
        set least ""
        foreach corner [dict keys $libraries] {
            foreach end [find_timing_paths -path_delay min -corner $corner -group_path_count 100000 -endpoint_path_count 1] {
                set start [get_property $end startpoint]
                set finish [get_property $end endpoint]
                if {![flop_pin $start {@OUTPUT@}] || ![flop_pin $finish {@DATA@}]} { continue }
                set slack [get_property $end slack]
                if {$least eq "" || $slack < [lindex $least 0]} { set least [list $slack $start $finish] }
            }
        }
        if {$least eq ""} { error "the block has no hold path between two flops" }
        lassign $least - launch_q finish
        set launch [get_cells -of_objects $launch_q]
        set capture [get_cells -of_objects $finish]
        set start [get_pins -of_objects $launch -filter "lib_pin_name == @CLOCK@"]

        # Nets from a pin back to a net, each driven by a cell of one input, or to the port
        proc trace_back {pin until} {
            set nets {}
            while {1} {
                set net [get_nets -of_objects $pin]
                lappend nets $net
                if {$until ne "" && [get_full_name $net] eq $until} { return $nets }
                set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
                if {[llength $drivers] == 0} {
                    if {$until ne ""} { error "the path back from [get_full_name $pin] reaches a port before $until" }
                    return $nets
                }
                if {[llength $drivers] != 1} { error "the net [get_full_name $net] has [llength $drivers] drivers" }
                set inputs [get_pins -of_objects [get_cells -of_objects $drivers] -filter "direction == input"]
                if {[llength $inputs] != 1} { error "[get_full_name $drivers] has [llength $inputs] inputs, not one" }
                set pin $inputs
            }
        }
        set capture_q [get_pins -of_objects $capture -filter "lib_pin_name == @OUTPUT@"]
        set nets {}
        foreach net [concat [trace_back $start ""] [trace_back [get_pins -of_objects $capture -filter "lib_pin_name == @CLOCK@"] ""] \
            [trace_back $finish [get_full_name [get_nets -of_objects $launch_q]]] [get_nets -of_objects $capture_q]] {
            set name [get_full_name $net]
            if {![dict exists $nets $name]} { dict set nets $name $net }
        }
        set clock_net [lindex [trace_back $start ""] end]

        # Write the case
        set scene [lindex [dict keys $libraries] 0]
        set lines [list "# Flop-to-flop hold case of the routed block @SOURCE@, written by tclsh scripts/path/path_bench.tcl -write_hold; do not edit by hand" \
            "clock [get_full_name $clock_net]" "launch [get_full_name $launch]" "capture [get_full_name $capture]"]
        set instances {}
        dict for {name net} $nets {
            lappend lines [format "net %s %.6g" $name [expr {[$net wire_capacitance [sta::find_scene $scene] max] * 1e15}]]
            foreach port [get_ports -quiet -of_objects $net] {
                if {[get_property $port direction] ne "output"} { continue }
                lappend lines [format "port %s %s %.6g" [get_full_name $port] $name [expr {[sta::port_ext_pin_cap $port max] * 1e15}]]
            }
            foreach pin [get_pins -quiet -of_objects $net] { dict set instances [get_full_name [get_cells -of_objects $pin]] 1 }
        }
        foreach name [dict keys $instances] {
            set instance [get_cells $name]
            set connections {}
            foreach pin [get_pins -of_objects $instance] {
                set net [get_nets -quiet -of_objects $pin]
                if {$net ne "" && [dict exists $nets [get_full_name $net]]} { lappend connections "[get_property $pin lib_pin_name]=[get_full_name $net]" }
            }
            lappend lines "instance $name [get_property $instance ref_name] [join $connections " "]"
        }
        # Slack of the pair and each clock's arrival, read from the report's lines of the two clock pins
        foreach corner [dict keys $libraries] {
            # Take the slack first: a report frees the path ends found before it
            set slack [get_property [find_timing_paths -path_delay min -corner $corner -from $start -to $finish] slack]
            sta::redirect_string_begin
            report_checks -path_delay min -corner $corner -from $start -to $finish -format full_clock_expanded -digits 4
            set text [sta::redirect_string_end]
            set arrivals {}
            foreach line [split $text "\n"] {
                set fields [regexp -inline -all {\S+} $line]
                foreach role {launch capture} {
                    if {[lindex $fields 2] eq "^" && [lindex $fields 3] eq "[get_full_name [set $role]]/@CLOCK@" && ![dict exists $arrivals $role]} {
                        dict set arrivals $role [lindex $fields 1]
                    }
                }
            }
            if {[dict size $arrivals] != 2} { error "the hold report at $corner does not give both clock pins:\n$text" }
            lappend lines [format "routed %s %.4f %.4f" $corner $slack [expr {[dict get $arrivals capture] - [dict get $arrivals launch]}]]
        }
        set handle [open {@OUTPUT_FILE@} w]
        puts $handle [join $lines "\n"]
        close $handle
    }
    return [string map [list @LIBRARIES@ $libraries @FLOP@ $flop_cell @ODB@ $odb @SDC@ $sdc @SPEF@ $spef @CLOCK@ $flop_clock \
        @DATA@ $flop_data @OUTPUT@ $flop_output @SOURCE@ $source @OUTPUT_FILE@ $output] $template]
}
