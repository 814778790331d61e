# Levels and lowest-supply bench decks

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] common.tcl]
source [file join [file dirname $here] liberty library.tcl]
source [file join $here margins.tcl]

set usage "usage: tclsh scripts/benches/write_benches.tcl FOLDER -liberty LIBERTY ... CELL..."
if {$argc < 2} { fail $usage }
set root [file dirname [file dirname $here]]
set folder [lindex $argv 0]
set names {}
set paths {}
for {set k 1} {$k < $argc} {incr k} {
    set word [lindex $argv $k]
    if {$word eq "-liberty"} {
        incr k
        if {$k >= $argc} { fail $usage }
        lappend paths [lindex $argv $k]
    } else {
        lappend names $word
    }
}
if {![llength $names] || ![llength $paths]} { fail $usage }

if {[catch {
    set cells [margins::cells $root $names]
    set unit [margins::ports [file join $root cells dt_inv_1 dt_inv_1.cdl] dt_inv_1]
    set libraries [lmap path $paths { liberty::read $path }]
    set drivers [margins::drivers $cells $libraries]
    file mkdir $folder
    foreach kind {levels vddmin} {
        set text [margins::deck $kind $cells $unit scripts/benches/write_benches.tcl $drivers]
        set path [file join $folder $kind.sp]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        puts "write_benches: wrote $path"
    }
} message]} { fail $message }
