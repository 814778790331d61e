# Corner header for a standalone bench

source [file join [file dirname [info script]] common.tcl]

if {$argc < 2 || $argc > 3} { fail "usage: tclsh scripts/corner_header.tcl CORNER OUTPUT ?LIMITS?" }
lassign $argv name output limits
set corner [corner_of $name $limits]
set models [model_header $name $limits]

file mkdir [file dirname $output]
set handle [open $output w]
puts $handle "* $name, written by scripts/corner_header.tcl"
puts $handle ".include \"$models\""
puts $handle ".temp [dict get $corner temp]"
puts $handle ".param supply=[dict get $corner vdd]"
close $handle
puts "corner_header: wrote $output"
