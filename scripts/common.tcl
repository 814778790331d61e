# Shared helpers of the project's scripts

# Root of the project, from where this file lies
set ::project_root [file dirname [file dirname [file normalize [info script]]]]

# Stop with a message that names the script
proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# Read a whole file, or fail when it cannot be read
proc read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Every [[corner]] table of a TOML limits file, as a dict of dicts by name
proc read_corners {path} {
    set corners {}
    set current {}
    set inside 0
    set row 0
    foreach line [split [read_text $path] "\n"] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[string index $line 0] eq "\["} {
            if {[dict size $current]} { dict set corners [dict get $current name] $current }
            set current {}
            set inside [expr {$line eq {[[corner]]}}]
            continue
        }
        if {!$inside} { continue }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} { fail "$path line $row is not key = value: $line" }
        dict set current $key [string trim $value {"}]
    }
    if {[dict size $current]} { dict set corners [dict get $current name] $current }
    return $corners
}

# One corner of the locked limits, checked
proc corner_of {name {limits ""}} {
    if {$limits eq ""} { set limits [file join $::project_root signoff reed_slice.limits.toml] }
    set corners [read_corners $limits]
    if {![dict exists $corners $name]} { fail "no corner $name in $limits" }
    set corner [dict get $corners $name]
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} { fail "corner $name has no $key" }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} { fail "corner $name has an unknown process [dict get $corner process]" }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} { fail "corner $name has a $key that is no number" }
    }
    return $corner
}

# The kit's combined device models
proc model_library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} { fail "no combined models at $models" }
    return $models
}

# The [library] cells of the project's signoff configuration, in their order
proc library_cells {{config ""}} {
    if {$config eq ""} { set config [file join $::project_root signoff reed_slice.toml] }
    set inside 0
    set found ""
    foreach line [split [read_text $config] "\n"] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq {[library]}}]
            continue
        }
        if {$inside && [regexp {^cells\s*=\s*\[(.*)\]\s*$} $line -> found]} { break }
    }
    if {$found eq ""} { fail "$config has no one-line cells = \[...\] in its \[library\] table" }
    set cells {}
    foreach item [split $found ","] {
        set item [string trim $item]
        if {![regexp {^"([A-Za-z0-9_]+)"$} $item -> name]} { fail "$config lists the cell '$item', which is no quoted cell name" }
        lappend cells $name
    }
    return $cells
}

# Cells of the list that have a characterisation description, cells/CELL/CELL.char
proc described_cells {} {
    lmap cell [library_cells] { expr {[file exists [file join $::project_root cells $cell $cell.char]] ? $cell : [continue]} }
}

# The corners named, or every corner of the locked limits when none is
proc chosen_corners {names} {
    if {[llength $names]} { return $names }
    dict keys [read_corners [file join $::project_root signoff reed_slice.limits.toml]]
}

# Write a whole file, making its folder
proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
