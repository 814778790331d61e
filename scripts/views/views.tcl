# GDS and LEF views from a cell's layout
# Run in magic -dnull with CELL, MAG, GDS and LEF set in the environment.

proc fail {message} {
    puts stderr "views: $message"
    exit 1
}

source [file join [file dirname [file dirname [file normalize [info script]]]] magfile.tcl]

foreach name {CELL MAG GDS LEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set cell $::env(CELL)
if {[catch {mag_lines $::env(MAG)} message]} { fail $message }

drc off
gds readonly false
load [file rootname $::env(MAG)] -silent
if {[cellname list self] ne $cell} { fail "$::env(MAG) holds [cellname list self], not $cell" }
select top cell
set found [box values]
if {[lindex $found 0] == [lindex $found 2] || [lindex $found 1] == [lindex $found 3]} {
    fail "$::env(MAG) has no shapes"
}
if {[llength [port first]] == 0 || [port first] < 0} { fail "$::env(MAG) has no ports" }

# Write the GDS
file mkdir [file dirname $::env(GDS)]
gds write $::env(GDS)
puts "views: wrote $::env(GDS)"

# Write the LEF abstract
file mkdir [file dirname $::env(LEF)]
lef write $::env(LEF)
puts "views: wrote $::env(LEF)"
quit -noprompt
