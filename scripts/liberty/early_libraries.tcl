# Early library of one corner

source [file join [file dirname [info script]] library.tcl]

namespace eval early {}

proc fail {message} {
    puts stderr "early_libraries: $message"
    exit 1
}

# Give every input pin of a result its delay-equivalent capacitance for each edge
# A pass-gate input's charge arrives after its driver's edge, so the normal library's figures, raised
# to signoff's charge floor, make the driving stage late; hold is judged on these figures instead.
proc early::result {source result} {
    dict for {pin data} [dict get $result pins] {
        if {[dict get $data direction] ne "input"} { continue }
        foreach edge {rise fall} {
            if {![dict exists $data equivalent_$edge]} { error "$source: input $pin has no equivalent_$edge" }
            set figure [dict get $data equivalent_$edge]
            if {![liberty::number $figure] || $figure <= 0} { error "$source: equivalent_$edge of input $pin is '$figure', which is not a positive number" }
            dict set result pins $pin ${edge}_capacitance $figure
        }
        dict set result pins $pin capacitance [expr {max([dict get $result pins $pin rise_capacitance], [dict get $result pins $pin fall_capacitance])}]
    }
    return $result
}

# Liberty text of one corner's early library
proc early::write {corner results} {
    set text [liberty::write reed_slice_early__$corner $results]
    set title "/* Early library of $corner, written by scripts/liberty/early_libraries.tcl: every input carries its delay-equivalent capacitance */"
    return "$title\n[string range $text [string first "\n" $text]+1 end]"
}

if {$argc < 3} { fail "usage: tclsh scripts/liberty/early_libraries.tcl CORNER OUTPUT RESULT..." }
lassign $argv corner output

# Read every result and give its inputs their early figures
set results {}
foreach path [lrange $argv 2 end] {
    if {[catch {liberty::read_result $path -corner $corner} result]} { fail $result }
    if {[catch {early::result $path $result} result]} { fail $result }
    lappend results $result
}

# Write the whole text at once, so that a failure leaves no partial file
if {[catch {early::write $corner $results} text]} { fail $text }
if {[catch {
    file mkdir [file dirname $output]
    set handle [open $output.partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $output.partial $output
} message]} { fail "cannot write $output: $message" }
puts "early_libraries: wrote $output ([llength $results] cells)"
