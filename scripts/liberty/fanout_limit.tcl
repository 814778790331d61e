# Smallest max_fanout of a set of Liberty files

set here [file dirname [file normalize [info script]]]
source [file join $here library.tcl]

if {$argc == 0} {
    puts stderr "fanout_limit: usage: tclsh scripts/liberty/fanout_limit.tcl LIBERTY..."
    exit 1
}
set least ""
foreach path $argv {
    if {[catch {liberty::read $path} library]} {
        puts stderr "fanout_limit: $library"
        exit 1
    }
    dict for {cell data} [dict get $library cells] {
        dict for {pin attributes} [dict get $data pins] {
            if {![dict exists $attributes max_fanout]} { continue }
            set limit [dict get $attributes max_fanout]
            if {$least eq "" || $limit < $least} { set least $limit }
        }
    }
}
if {$least eq ""} {
    puts stderr "fanout_limit: no output pin in [join $argv {, }] carries a max_fanout"
    exit 1
}
puts $least
