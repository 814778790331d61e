# Corner header for a standalone bench
# Usage: tclsh scripts/corner_header.tcl CORNER OUTPUT ?LIMITS?
# Reads the corner from the limits file (default: the locked one) and writes the model,
# temperature and supply lines.

proc fail {message} {
    puts stderr "corner_header: $message"
    exit 1
}

# Read every [[corner]] table of a limits file into a dict of dicts
proc read_corners {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set corners {}
    set current {}
    set row 0
    foreach line $lines {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[string index $line 0] eq "\["} {
            if {[dict size $current]} { dict set corners [dict get $current name] $current }
            set current {}
            set inside [expr {$line eq {[[corner]]}}]
            continue
        }
        if {![info exists inside] || !$inside} { continue }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} { fail "$path line $row is not key = value: $line" }
        dict set current $key [string trim $value {"}]
    }
    if {[dict size $current]} { dict set corners [dict get $current name] $current }
    return $corners
}

if {$argc < 2 || $argc > 3} { fail "usage: tclsh scripts/corner_header.tcl CORNER OUTPUT ?LIMITS?" }
lassign $argv name output limits
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $models]} { fail "no combined models at $models" }

if {$limits eq ""} { set limits [file join [file dirname [info script]] .. signoff reed_slice.limits.toml] }
set corners [read_corners $limits]
if {![dict exists $corners $name]} { fail "no corner $name in $limits" }
set corner [dict get $corners $name]
foreach key {process vdd temp} {
    if {![dict exists $corner $key]} { fail "corner $name has no $key" }
}
set process [dict get $corner process]
if {$process ni {tt ss ff sf fs}} { fail "corner $name has an unknown process $process" }
foreach key {vdd temp} {
    if {![string is double -strict [dict get $corner $key]]} { fail "corner $name has a $key that is no number" }
}

file mkdir [file dirname $output]
set handle [open $output w]
puts $handle "* $name, written by scripts/corner_header.tcl"
puts $handle ".lib \"$models\" $process"
puts $handle ".temp [dict get $corner temp]"
puts $handle ".param supply=[dict get $corner vdd]"
close $handle
puts "corner_header: wrote $output"
