# Relaxed-rule checker
# A fill cell is legal only merged with its neighbours, so each -fill layout is checked in a row
# between two copies of the -neighbour. Exit 1 means a listing, exit 2 an input that cannot be read.

set here [file dirname [file normalize [info script]]]
source [file join $here rules.tcl]

proc stop {message} {
    puts stderr "check_relaxed: $message"
    exit 2
}

set spec_path [file join [file dirname [file dirname $here]] doc spec.rst]
set report ""
set neighbour ""
set layouts {}
set fills {}
for {set i 0} {$i < $argc} {incr i} {
    set word [lindex $argv $i]
    switch -- $word {
        -spec { set spec_path [lindex $argv [incr i]] }
        -report { set report [lindex $argv [incr i]] }
        -neighbour { set neighbour [lindex $argv [incr i]] }
        -fill { lappend fills [lindex $argv [incr i]] }
        default { lappend layouts $word }
    }
}
if {[llength $layouts] + [llength $fills] == 0} { stop "usage: tclsh scripts/relaxed/check_relaxed.tcl ?-spec PATH? ?-report PATH? ?-neighbour MAG -fill MAG ...? MAG..." }
if {[llength $fills] && $neighbour eq ""} { stop "a -fill layout needs a -neighbour to stand between" }
if {[catch {relaxed::read_spec $spec_path} spec]} { stop $spec }

# Each layout to check, by the name it is reported under
set checks {}
foreach path $layouts { lappend checks [file rootname [file tail $path]] [list $path] }
foreach path $fills {
    lappend checks "[file rootname [file tail $path]] (between two [file rootname [file tail $neighbour]])" [list $neighbour $path $neighbour]
}

set kinds {width spacing enclosure single_contact}
set counts {}
foreach {cell paths} $checks {
    if {[catch {relaxed::check $spec [expr {[llength $paths] == 1 ? [relaxed::read_mag [lindex $paths 0]] : [relaxed::row $paths]}]} listings]} {
        stop $listings
    }
    set count [dict create]
    foreach kind $kinds { dict set count $kind 0 }
    foreach listing [lsort -index 0 $listings] {
        puts [relaxed::line $cell $listing]
        dict incr count [lindex $listing 0]
    }
    puts "$cell: [llength $listings] listed ([join [lmap kind $kinds { list $kind [dict get $count $kind] }] ", "])"
    dict set counts $cell $count
}

# Section of the library report: a table of counts
if {$report ne ""} {
    set rows [list [list cell {*}$kinds]]
    dict for {cell count} $counts { lappend rows [list $cell {*}[lmap kind $kinds { dict get $count $kind }]] }
    set widths {}
    foreach column [lindex $rows 0] { lappend widths [string length $column] }
    foreach row $rows {
        set k 0
        foreach cell $row {
            lset widths $k [expr {max([lindex $widths $k], [string length $cell])}]
            incr k
        }
    }
    set rule [join [lmap width $widths { string repeat = $width }] " "]
    set title "Relaxed drawing rules"
    set lines [list $title [string repeat - [string length $title]] "" \
        "The relaxed-rule checker (scripts/relaxed/check_relaxed.tcl, make relaxed) lists, by kind, every shape of a drawn cell below its relaxed width, spacing or enclosure and every single contact or via where a second one fits. The specification forbids any listing, so every count must be zero." "" \
        $rule]
    set header 1
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths { format %-*s $width $cell }] " "]]
        if {$header} { lappend lines $rule }
        set header 0
    }
    lappend lines $rule
    file mkdir [file dirname $report]
    set handle [open $report w]
    puts $handle [join $lines "\n"]
    close $handle
}

exit [expr {[tcl::mathop::+ {*}[lmap {cell count} $counts { tcl::mathop::+ {*}[dict values $count] }]] > 0}]
