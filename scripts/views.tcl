# GDS and LEF views from a cell's layout
# Run in magic -dnull with CELL, MAG, GDS and LEF set in the environment.

proc fail {message} {
    puts stderr "views: $message"
    exit 1
}

# Check that a .mag file holds only lines of the Magic layout grammar
proc check_mag {path} {
    if {![file exists $path]} { fail "no layout at $path" }
    set handle [open $path r]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    if {[llength $lines] < 3} { fail "$path is empty or truncated" }
    if {[lindex $lines 0] ne "magic"} { fail "$path does not start with the word magic" }
    if {![regexp {^tech sky130A$} [lindex $lines 1]]} { fail "$path is not drawn in the sky130A technology" }
    if {[lindex $lines end] ne "<< end >>"} { fail "$path does not end with << end >> (truncated?)" }
    set number {-?[0-9]+}
    set patterns [list \
        {^magscale [0-9]+ [0-9]+$} \
        {^timestamp [0-9]+$} \
        {^<< [a-z0-9_]+ >>$} \
        "^rect $number $number $number $number\$" \
        "^rlabel \\S+( s)? $number $number $number $number $number \\S.*\$" \
        "^flabel \\S+ .+\$" \
        {^port [0-9]+ [nsewc]+( \S+)*$} \
        {^string \S+ .*$} \
        {^use \S+ \S+( \S+)?$} \
        "^transform $number $number $number $number $number $number\$" \
        "^box $number $number $number $number\$" \
        "^array .*\$" \
        {^parameters .*$} \
    ]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {$row == 2} { continue }
        set known 0
        foreach pattern $patterns {
            if {[regexp $pattern $line]} { set known 1; break }
        }
        if {!$known} { fail "$path line $row is not a layout statement: $line" }
    }
}

foreach name {CELL MAG GDS LEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set cell $::env(CELL)
check_mag $::env(MAG)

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
