# Flow copies of the corner libraries
# The place-and-route flow and the block check see max_fanout at one corner only, so each copy gives
# every output pin the smallest max_fanout that any corner gives it, and nothing else is changed.

set here [file dirname [file normalize [info script]]]
source [file join $here library.tcl]

proc fail {message} {
    puts stderr "flow_libraries: $message"
    exit 1
}

if {$argc < 2} { fail "usage: tclsh scripts/liberty/flow_libraries.tcl FOLDER LIBERTY..." }
set folder [lindex $argv 0]
set paths [lrange $argv 1 end]

# Find each pin's smallest limit over the libraries
set least {}
set pins_of {}
foreach path $paths {
    if {[catch {liberty::read $path} library]} { fail $library }
    set found {}
    dict for {cell data} [dict get $library cells] {
        dict for {pin attributes} [dict get $data pins] {
            if {![dict exists $attributes max_fanout]} { continue }
            set limit [dict get $attributes max_fanout]
            if {![liberty::number $limit] || $limit <= 0} {
                fail "$path: max_fanout of pin $pin of $cell is '$limit', which is not a positive number"
            }
            lappend found [list $cell $pin]
            if {![dict exists $least [list $cell $pin]] || $limit < [dict get $least [list $cell $pin]]} {
                dict set least [list $cell $pin] $limit
            }
        }
    }
    if {![llength $found]} { fail "no output pin in $path carries a max_fanout" }
    dict set pins_of $path [lsort $found]
}
set first [dict get $pins_of [lindex $paths 0]]
dict for {path found} $pins_of {
    if {$found ne $first} { fail "$path limits other pins than [lindex $paths 0]" }
}

# Write each copy with the smallest limits
file mkdir $folder
foreach path $paths {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set cell ""
    set pin ""
    set written [list "/* Flow copy of [file tail $path], written by scripts/liberty/flow_libraries.tcl: each max_fanout is the pin's smallest over the corners */"]
    foreach line $lines {
        if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> name]} { set cell $name }
        if {[regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> name]} { set pin $name }
        if {[regexp {^(\s*)max_fanout\s*:} $line -> indent]} {
            if {![dict exists $least [list $cell $pin]]} { fail "$path: a max_fanout lies outside any pin that the reader found" }
            set line "${indent}max_fanout : [dict get $least [list $cell $pin]];"
        }
        lappend written $line
    }
    set handle [open [file join $folder [file tail $path]] w]
    puts -nonewline $handle [join $written "\n"]
    close $handle
}
dict for {key limit} $least { puts "flow_libraries: [join $key { pin }] max_fanout $limit" }
puts "flow_libraries: wrote [llength $paths] libraries into $folder"
