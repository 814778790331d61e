# Routed block check

source [file join [file dirname [file normalize [info script]]] .. liberty library.tcl]

namespace eval check_block {
    # Largest difference between a load in a path report and the sum of its parts that passes, in
    # pF and as a share of the sum
    variable least_difference 1e-5
    variable share 1e-3
}

proc stop {message} {
    puts stderr "check_block: $message"
    exit 1
}

# Pairs of corner and Liberty path from a setting, as a dict
proc check_block::pairs {name text} {
    if {[catch {llength $text} count] || $count == 0 || $count % 2} { error "$name is not pairs of corner and Liberty" }
    set pairs {}
    foreach {corner path} $text {
        if {[dict exists $pairs $corner]} { error "$name gives the corner $corner twice" }
        dict set pairs $corner $path
    }
    return $pairs
}

# Fail unless both settings name the same corners
proc check_block::same_corners {normal early} {
    foreach corner [dict keys $normal] {
        if {![dict exists $early $corner]} { error "EARLY_LIBS has no early library for the corner $corner" }
    }
    foreach corner [dict keys $early] {
        if {![dict exists $normal $corner]} { error "CORNER_LIBS has no library for the corner $corner of EARLY_LIBS" }
    }
}

# Worst slack of each path group from report_checks -format slack_only: {group slack ...}
proc check_block::slacks {text} {
    set slacks {}
    set header 0
    set row 0
    foreach line [split $text "\n"] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line]} { continue }
        if {[regexp {^Group\s+Slack$} $line]} {
            set header 1
            continue
        }
        if {$header && [regexp {^(\S+)\s+(-?\d+(?:\.\d+)?)$} $line -> group slack]} {
            if {[dict exists $slacks $group]} { error "the slack report gives the group $group twice" }
            dict set slacks $group $slack
            continue
        }
        error "unparsed slack report line $row: $line"
    }
    if {!$header} { error "the slack report has no Group Slack table" }
    return $slacks
}

# The group of least slack: {group slack}; the first one wins a tie
proc check_block::worst {slacks} {
    if {![dict size $slacks]} { error "the slack report lists no path group" }
    set least ""
    dict for {group slack} $slacks {
        if {$least eq "" || $slack < [lindex $least 1]} { set least [list $group $slack] }
    }
    return $least
}

# Fail unless every clock group is timed
proc check_block::timed {slacks clocks what} {
    foreach clock $clocks {
        if {![dict exists $slacks $clock]} { error "$what times no path of the clock $clock" }
    }
}

# Each figure below zero, as "CORNER LIBRARIES CHECK SLACK" lines
proc check_block::negative {figures} {
    set found {}
    foreach figure $figures {
        lassign $figure corner libraries check slack
        if {$slack < 0} { lappend found "$check slack $slack ns at $corner on the $libraries libraries" }
    }
    return $found
}

# Whether a load from a path report agrees with the sum of its parts, both in pF
proc check_block::agrees {found expected} {
    variable least_difference
    variable share
    expr {abs($found - $expected) <= max($least_difference, $share * abs($expected))}
}

# Rise and fall capacitance of every input pin of a Liberty file: {{cell pin} {rise fall} ...}
proc check_block::edge_capacitance {path} {
    set figures {}
    dict for {cell data} [dict get [liberty::read $path] cells] {
        dict for {pin attributes} [dict get $data pins] {
            if {![dict exists $attributes direction] || [dict get $attributes direction] ne "input"} { continue }
            foreach key {rise_capacitance fall_capacitance} {
                if {![dict exists $attributes $key]} { error "$path: input $pin of $cell has no $key" }
            }
            dict set figures [list $cell $pin] [list [dict get $attributes rise_capacitance] [dict get $attributes fall_capacitance]]
        }
    }
    return $figures
}

# Loads of every path in a report_checks -format full_clock_expanded -fields cap text, one list a
# path of {section load edge pin cell}, where the section is launch up to the data's arrival and
# capture after it; any other line fails
proc check_block::path_loads {text} {
    set number {-?\d+\.\d+}
    set paths {}
    set rows {}
    set section ""
    set row 0
    foreach line [split $text "\n"] {
        incr row
        set trimmed [string trim $line]
        if {$trimmed eq "" || [regexp {^-+$} $trimmed]} { continue }
        if {[regexp {^Startpoint: } $trimmed]} {
            if {$section ne ""} { error "the path before line $row of the path report has no slack" }
            set section launch
            set rows {}
            continue
        }
        if {$section eq ""} { error "unparsed path report line $row: $line" }
        if {[regexp {^(Endpoint: |Path Group: |Path Type: (min|max)$|(Corner|Scene): \S+$|Cap\s+Delay\s+Time\s+Description$)} $trimmed]} { continue }
        if {[regexp "^((?:$number\\s+){2,3})(\[\\^v\])\\s+(\\S+) \\((\\S+)\\)\$" $trimmed -> numbers mark pin cell]} {
            set numbers [regexp -inline -all {\S+} $numbers]
            if {[llength $numbers] == 3} { lappend rows [list $section [lindex $numbers 0] [expr {$mark eq "^" ? "rise" : "fall"}] $pin $cell] }
            continue
        }
        if {[regexp "^(?:$number\\s+){1,2}(?:\[\\^v\]\\s+)?(.+)\$" $trimmed -> what]} {
            if {[regexp {^(clock \S+ \((rise|fall) edge\)|clock source latency|clock network delay \((ideal|propagated)\)|input external delay|output external delay|clock reconvergence pessimism|clock uncertainty|library (hold|setup) time)$} $what]} { continue }
            if {$what eq "data arrival time"} {
                if {$section eq "launch"} { set section capture }
                continue
            }
            if {$what eq "data required time"} {
                if {$section eq "capture"} { set section summary }
                continue
            }
            if {[regexp {^slack \((MET|VIOLATED)\)$} $what]} {
                if {$section ne "summary"} { error "the path ending at line $row of the path report has no data required time" }
                lappend paths $rows
                set section ""
                continue
            }
        }
        error "unparsed path report line $row: $line"
    }
    if {$section ne ""} { error "the path report ends inside a path" }
    if {![llength $paths]} { error "the path report holds no path" }
    return $paths
}

# Stop here when a test reads the procedures alone
if {[info exists ::check_block::procedures_only]} { return }

# Settings, all checked before anything is read
foreach name {ODB SDC SPEF CORNER_LIBS EARLY_LIBS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { stop "$name is not set" }
}
foreach path [list $::env(ODB) $::env(SDC) $::env(SPEF)] {
    if {![file readable $path]} { stop "cannot read $path" }
}
if {[catch {
    set normal [check_block::pairs CORNER_LIBS $::env(CORNER_LIBS)]
    set early [check_block::pairs EARLY_LIBS $::env(EARLY_LIBS)]
    check_block::same_corners $normal $early
} message]} { stop $message }
foreach path [concat [dict values $normal] [dict values $early]] {
    if {![file readable $path]} { stop "cannot read $path" }
}
set corners [dict keys $normal]

# Each corner twice: hold on the early libraries as its -min libraries, and on the normal ones alone
read_db $::env(ODB)
define_corners {*}$corners {*}[lmap corner $corners { format %s_normal $corner }]
foreach corner $corners {
    read_liberty -corner $corner -max [dict get $normal $corner]
    read_liberty -corner $corner -min [dict get $early $corner]
    read_liberty -corner ${corner}_normal [dict get $normal $corner]
}
read_sdc $::env(SDC)
set_cmd_units -time ns -capacitance pF

# Read the parasitics for each corner: read once for all, they load every corner's nets with the pin
# capacitance of a single corner
foreach scene [concat $corners [lmap corner $corners { format %s_normal $corner }]] {
    read_spef -corner $scene $::env(SPEF)
}

# Propagate every clock that has a source
set clocks {}
foreach clock [all_clocks] {
    if {[llength [$clock sources]]} { lappend clocks [get_name $clock] }
}
if {![llength $clocks]} { stop "the SDC defines no clock on a port or pin" }
set_propagated_clock [get_clocks $clocks]
puts "check_block: propagated clocks [join $clocks {, }]"

# Violations of each limit, over every corner
# Report them first: counting before any report stops openroad with a segmentation fault.
report_check_types -max_fanout -max_capacitance -max_slew -violators
set counts [dict create \
    max_fanout [sta::max_fanout_violation_count] \
    max_capacitance [sta::max_capacitance_violation_count] \
    max_transition [sta::max_slew_violation_count]]
set total 0
dict for {limit count} $counts {
    puts "check_block: $count nets break $limit"
    incr total $count
}
if {$total > 0} { stop "$total violations of Liberty's limits" }
puts "check_block: no net breaks a limit at [llength $corners] corners"

# Check the loads that OpenSTA's delay calculation gives each net of every worst hold path: its wire
# and the pin capacitance of the early library up to the data's arrival, of the normal one after it
foreach corner $corners {
    if {[catch {
        set figures [dict create min [check_block::edge_capacitance [dict get $early $corner]] max [check_block::edge_capacitance [dict get $normal $corner]]]
    } message]} { stop $message }
    set scene [sta::find_scene $corner]
    sta::redirect_string_begin
    report_checks -path_delay min -corner $corner -format full_clock_expanded -fields cap -digits 6
    set text [sta::redirect_string_end]
    if {[catch { check_block::path_loads $text } paths]} { stop "$paths\n$text" }
    set nets 0
    set lower 0
    foreach rows $paths {
        foreach row $rows {
            lassign $row section load edge name cell
            set side [expr {$section eq "launch" ? "min" : "max"}]
            if {$cell eq "in"} {
                set net [get_nets [[[[ord::get_db_block] findBTerm $name] getNet] getName]]
            } else {
                set net [get_nets -of_objects [get_pins $name]]
            }
            set expected [expr {[$net wire_capacitance $scene $side] * 1e12}]
            foreach pin [get_pins -quiet -of_objects $net -filter "direction == input"] {
                set key [list [get_property [get_cells -of_objects $pin] ref_name] [get_property $pin lib_pin_name]]
                set index [expr {$edge eq "rise" ? 0 : 1}]
                foreach library {min max} {
                    if {![dict exists $figures $library $key]} { stop "the $library library of $corner has no input [join $key /]" }
                }
                set expected [expr {$expected + [lindex [dict get $figures $side $key] $index] * 1e12}]
                if {$side eq "min" && [lindex [dict get $figures min $key] $index] < [lindex [dict get $figures max $key] $index]} { incr lower }
            }
            foreach port [get_ports -quiet -of_objects $net -filter "direction == output"] {
                set expected [expr {$expected + [sta::port_ext_pin_cap $port $side] * 1e12}]
            }
            if {![check_block::agrees $load $expected]} {
                stop "$corner: the $side path through $name loads it with $load pF, where its wire and the $side library's pins give [format %.6f $expected] pF"
            }
            incr nets
        }
    }
    if {!$lower} { stop "$corner: no min path of the hold report has a pin below its normal capacitance, so the early library is not shown in use" }
    puts "check_block: $corner hold paths load $nets nets with their wire and each library's pins, $lower pins on min paths below the normal figure"
}

# Worst setup and hold slack of each corner, on the early and on the normal libraries
set figures {}
foreach corner $corners {
    foreach {libraries scene} [list early $corner normal ${corner}_normal] {
        set line {}
        foreach {check delay} {setup max hold min} {
            sta::redirect_string_begin
            report_checks -path_delay $delay -corner $scene -format slack_only -digits 4
            set text [sta::redirect_string_end]
            if {[catch {
                set slacks [check_block::slacks $text]
                check_block::timed $slacks $clocks "$check at $corner on the $libraries libraries"
                lassign [check_block::worst $slacks] group slack
            } message]} { stop "$message\n$text" }
            lappend figures [list $corner $libraries $check $slack]
            lappend line "worst $check slack $slack ns ($group)"
        }
        puts "check_block: $corner [join $line {, }] on the $libraries libraries"
    }
}
set negative [check_block::negative $figures]
if {[llength $negative]} { stop "negative slack: [join $negative {; }]" }
puts "check_block: no negative setup or hold slack at [llength $corners] corners"
