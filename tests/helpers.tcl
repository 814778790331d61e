# Shared test helpers

set ::root [file normalize [file join [file dirname [info script]] ..]]

# Stop the test file at once when the kit is not set, rather than in every test
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    error "PDK_ROOT is not set: the tests need the sky130A kit under it"
}
set ::magic [list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]

# Make an empty scratch folder for one test
# The folder sits under one named for the running test file, because the suite runs the files
# in parallel and two files may choose the same name.
proc scratch {name} {
    set folder [file join $::root build scratch [file rootname [file tail [info script]]] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Run a command; return {exit-code combined-output}
proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} { set status 1 }
    }
    return [list $status $output]
}

# Read a whole file
proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Write a whole file
proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
