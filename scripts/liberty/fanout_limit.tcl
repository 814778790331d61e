# Smallest max_fanout of a set of Liberty files

set here [file dirname [file normalize [info script]]]
source [file join $here library.tcl]

proc fail {message} {
    puts stderr "fanout_limit: $message"
    exit 1
}

if {$argc == 0} { fail "usage: tclsh scripts/liberty/fanout_limit.tcl LIBERTY..." }

set least ""
foreach path $argv {
    if {[catch {liberty::read $path} library]} { fail $library }

    # Check each limit of this library
    set found 0
    dict for {cell data} [dict get $library cells] {
        dict for {pin attributes} [dict get $data pins] {
            if {![dict exists $attributes max_fanout]} { continue }
            set limit [dict get $attributes max_fanout]
            if {![liberty::number $limit] || $limit <= 0} {
                fail "$path: max_fanout of pin $pin of $cell is '$limit', which is not a positive number"
            }
            incr found
            if {$least eq "" || $limit < $least} { set least $limit }
        }
    }
    if {!$found} { fail "no output pin in $path carries a max_fanout" }
}
puts $least
