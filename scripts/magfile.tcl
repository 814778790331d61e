# Magic layout file reader

# Lines of a .mag file, checked against the grammar of a Magic layout in the sky130A technology
proc mag_lines {path} {
    if {![file exists $path]} { error "no layout at $path" }
    set handle [open $path r]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    if {[llength $lines] < 3} { error "$path is empty or truncated" }
    if {[lindex $lines 0] ne "magic"} { error "$path does not start with the word magic" }
    if {![regexp {^tech sky130A$} [lindex $lines 1]]} { error "$path is not drawn in the sky130A technology" }
    if {[lindex $lines end] ne "<< end >>"} { error "$path does not end with << end >> (truncated?)" }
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
    set row 2
    foreach line [lrange $lines 2 end] {
        incr row
        set known 0
        foreach pattern $patterns {
            if {[regexp $pattern $line]} { set known 1; break }
        }
        if {!$known} { error "$path line $row is not a layout statement: $line" }
    }
    return $lines
}
