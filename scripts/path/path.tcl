# Path bench procedures

source [file join [file dirname [file dirname [file normalize [info script]]]] characterise engine.tcl]

namespace eval pathbench {
    # Cell that drives stage 1, takes each extra fan-out and ends the chain as its last load
    variable load_cell dt_inv_1
    variable load_input A
    variable load_output Y

    # Ramp into the driver, and the transient's samples and window rounds
    variable ramp_start 10e-9
    variable ramp_length 20e-9
    variable first_window 1e-6
    variable samples 20000
    variable rounds 3
    variable growth 3.0

    # Marks of the measurements, as shares of the supply
    variable middle 0.5
    variable low_mark 0.2
    variable high_mark 0.8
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

# Report table and verdict lines of every comparison
# Known misses of the whole path: {"CORNER LAUNCH" reason ...} from a file of one line each
proc pathbench::read_misses {path} {
    set misses {}
    foreach line [split [read_file $path "known misses"] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s+(rise|fall)\s+(\S.*)$} $line -> corner launch reason]} {
            error "$path holds '$line', which is not: CORNER rise|fall REASON"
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
