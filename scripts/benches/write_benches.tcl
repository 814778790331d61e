# Levels and lowest-supply bench decks

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] common.tcl]
source [file join $here margins.tcl]

if {$argc < 2} { fail "usage: tclsh scripts/benches/write_benches.tcl FOLDER CELL..." }
set root [file dirname [file dirname $here]]
set folder [lindex $argv 0]

if {[catch {
    set cells [margins::cells $root [lrange $argv 1 end]]
    set unit [margins::ports [file join $root cells dt_inv_1 dt_inv_1.cdl] dt_inv_1]
    file mkdir $folder
    foreach kind {levels vddmin} {
        set text [margins::deck $kind $cells $unit scripts/benches/write_benches.tcl]
        set path [file join $folder $kind.sp]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        puts "write_benches: wrote $path"
    }
} message]} { fail $message }
