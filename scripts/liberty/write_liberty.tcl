# Liberty of one corner from characteriser results

source [file join [file dirname [info script]] library.tcl]

proc fail {message} {
    puts stderr "write_liberty: $message"
    exit 1
}

if {$argc < 3} { fail "usage: tclsh scripts/liberty/write_liberty.tcl CORNER OUTPUT RESULT..." }
set corner [lindex $argv 0]
set output [lindex $argv 1]

# Read and check every result
set results {}
foreach path [lrange $argv 2 end] {
    if {[catch {liberty::read_result $path -corner $corner} result]} { fail $result }
    lappend results $result
    if {[catch {liberty::table_shape [dict get $result cell] $result} falling]} { fail $falling }
    foreach entry $falling { puts "write_liberty: note: [dict get $result cell] $entry" }
}

# Write the whole text at once, so that a failure leaves no partial file
if {[catch {liberty::write reed_slice__$corner $results} text]} { fail $text }
if {[catch {
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
} message]} { fail "cannot write $output: $message" }
puts "write_liberty: wrote $output ([llength $results] cells)"
