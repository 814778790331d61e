# Shared helpers of the project's scripts

# Root of the project, from where this file lies
set ::project_root [file dirname [file dirname [file normalize [info script]]]]

# Stop with a message that names the script
proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# Whether a field is a finite number in plain decimal or exponent form
proc finite_number {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} { return 0 }
    return [expr {abs(double($value)) < Inf}]
}

# Read a whole file, or fail when it cannot be read
proc read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Every [[TABLE]] table of a TOML limits file, as a dict of dicts by name, with quotes trimmed
proc read_tables {path table} {
    set tables {}
    set current {}
    set inside 0
    set row 0
    foreach line [split [read_text $path] "\n"] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[string index $line 0] eq "\["} {
            if {[dict size $current]} { dict set tables [dict get $current name] $current }
            set current {}
            set inside [expr {$line eq "\[\[$table\]\]"}]
            continue
        }
        if {!$inside} { continue }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} { fail "$path line $row is not key = value: $line" }
        dict set current $key [string trim $value {"}]
    }
    if {[dict size $current]} { dict set tables [dict get $current name] $current }
    return $tables
}

# Every [[corner]] table of a TOML limits file, as a dict of dicts by name
proc read_corners {path} {
    read_tables $path corner
}

# One [[spec]] row of a TOML limits file, as a dict of its keys
proc spec_row {name {limits ""}} {
    if {$limits eq ""} { set limits [file join $::project_root signoff reed_slice.limits.toml] }
    set rows [read_tables $limits spec]
    if {![dict exists $rows $name]} { fail "no spec row $name in $limits" }
    return [dict get $rows $name]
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

# Lines of one section of a SPICE model library, with each .include given its full path and each
# nested .lib call written out the same way. A .lib call makes ngspice read the whole library, which
# costs about 7 s a session on the kit's file, while the same files as .include lines load in 0.4 s.
proc model_section {library section} {
    if {![file readable $library]} { error "cannot read the model library $library" }
    set handle [open $library r]
    set text [read $handle]
    close $handle
    set folder [file dirname [file normalize $library]]
    set lines {}
    set state before
    set row 0
    foreach line [split $text "\n"] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$state eq "before"} {
            if {$keyword eq ".lib" && [llength $words] == 2 && [string equal -nocase [lindex $words 1] $section]} { set state inside }
            continue
        }
        if {$keyword eq ".endl"} {
            set state closed
            break
        }
        if {$keyword in {.include .inc}} {
            if {[llength $words] != 2} { error "$library line $row: cannot read the .include line: $line" }
            lappend lines ".include \"[file join $folder [string trim [lindex $words 1] {"'}]]\""
        } elseif {$keyword eq ".lib"} {
            if {[llength $words] != 3} { error "$library line $row: cannot read the nested .lib line: $line" }
            lassign $words -> nested name
            lappend lines "* section $name of $nested, written out"
            lappend lines {*}[model_section [file join $folder [string trim $nested {"'}]] $name]
        } else {
            lappend lines $line
        }
    }
    switch -- $state {
        before { error "$library has no section $section" }
        inside { error "section $section of $library has no .endl" }
    }
    return $lines
}

# Write the model header of one corner, build/models/CORNER.spice, from the section of its process,
# and return its path. Jobs of one corner may write it at once, so each writes a file of its own and
# renames it into place. A library other than the kit's gets a header named after it.
proc model_header {corner_name {limits ""} {library ""}} {
    set corner [corner_of $corner_name $limits]
    if {$library eq ""} {
        set library [model_library]
        set name $corner_name
    } else {
        set name [file rootname [file tail $library]]_$corner_name
    }
    if {[catch {model_section $library [dict get $corner process]} lines]} { fail $lines }
    set path [file join $::project_root build models $name.spice]
    file mkdir [file dirname $path]
    set partial $path.[pid]
    set handle [open $partial w]
    puts $handle "* Models of $corner_name: section [dict get $corner process] of $library, written out by model_header in scripts/common.tcl"
    puts $handle [join $lines "\n"]
    close $handle
    file rename -force $partial $path
    return $path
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

# Described cells that are flops: their description gives a clock
proc flop_cells {} {
    lmap cell [described_cells] {
        expr {[regexp -line {^\s*clock\s} [read_text [file join $::project_root cells $cell $cell.char]]] ? $cell : [continue]}
    }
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
