# Tests of the relaxed-rule checker

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set checker [file join $::root scripts relaxed check_relaxed.tcl]
set spec [file join $::root doc spec.rst]
set cases [file join $::root tests cases relaxed]
set clean_counts "(width 0, spacing 0, enclosure 0, single_contact 0)"

# Case stem of each row of the relaxed table
set stems {
    {diff difftap.1} diff_width
    {diff difftap.3} diff_spacing
    {tap difftap.1} tap_width
    {tap difftap.3} tap_spacing
    {poly poly.1a} poly_width
    {poly poly.2} poly_spacing
    {li1 li.1} li1_width
    {li1 li.3} li1_spacing
    {met1 m1.1} met1_width
    {met1 m1.2} met1_spacing
    {met2 m2.1} met2_width
    {met2 m2.2} met2_spacing
    {licon licon.2} licon_spacing
    {mcon ct.2} mcon_spacing
    {via via.2} via_spacing
    {nwell nwell.1} nwell_width
    {nwell nwell.2a} nwell_spacing
    {dnwell dnwell.2} dnwell_width
    {dnwell dnwell.3} dnwell_spacing
    {nwell nwell.5} nwell_enclosure
    {dnwell nwell.6} dnwell_enclosure
    {nwell nwell.7} nwell_dnwell_spacing
}

# Read the relaxed table as {layer kind rule value} rows
proc relaxed_rows {path} {
    set rows {}
    set inside 0
    foreach line [split [slurp $path] "\n"] {
        if {$line eq "Relaxed rules"} { set inside 1 }
        if {!$inside} continue
        if {[regexp {^\|\s*(\w+)\s*\|\s*(\w+)[^|]*\((\S+)\)\s*\|[^|]*\|[^|]*\|\s*([0-9.]+)\s*\|$} $line -> layer kind rule value]} {
            lappend rows [list $layer $kind $rule $value]
        } elseif {$line eq "" && [llength $rows] > 0} {
            break
        }
    }
    return $rows
}

# Run the checker; return {exit-code stdout stderr}
proc check {folder args} {
    set out [file join $folder stdout.txt]
    set err [file join $folder stderr.txt]
    set status 0
    if {[catch {exec tclsh $::checker {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code end] : $message}]
    }
    list $status [slurp $out] [slurp $err]
}

# Listing lines of one cell
proc listings {output cell} {
    lsearch -all -inline -regexp [split $output "\n"] "^[quote $cell]: (width|spacing|enclosure|single_contact) "
}

# Summary line of one cell, or nothing
proc summary {output cell} {
    lsearch -all -inline -regexp [split $output "\n"] "^[quote $cell]: \\d+ listed "
}

# Escape text for a regular expression
proc quote {text} {
    regsub -all {\W} $text {\\&}
}

# Print one run's outcome
proc report {name status output errors} {
    puts "$name: exit $status, [llength [listings $output $name]] listed"
    foreach line [concat [listings $output $name] [split [string trim $errors] "\n"]] {
        if {$line ne ""} { puts "    $line" }
    }
}

# Check a case that must not be listed
proc clean_case {name} {
    lassign [check [scratch relaxed-$name] [file join $::cases $name.mag]] status output errors
    report $name $status $output $errors
    list $status [summary $output $name] [listings $output $name]
}

# Check a case that must be listed by one kind, layer and rule
proc listed_case {name kind layer rule drawn relaxed} {
    lassign [check [scratch relaxed-$name] [file join $::cases $name.mag]] status output errors
    report $name $status $output $errors
    set lines [listings $output $name]
    set number {-?[0-9]+(\.[0-9]+)?}
    set place "at \\($number,$number\\)-\\($number,$number\\)"
    set expected "^[quote "$name: $kind $layer $rule drawn=$drawn relaxed=$relaxed"] $place\$"
    set others [lsearch -all -inline -not -regexp $lines "^[quote "$name: $kind $layer $rule "]"]

    # Compare the summary with the listing lines
    set counted 0
    set line [lindex [summary $output $name] 0]
    if {[regexp {: (\d+) listed \(width (\d+), spacing (\d+), enclosure (\d+), single_contact (\d+)\)$} $line -> total width spacing enclosure single_contact]} {
        set counted [expr {$total == [llength $lines] && [set $kind] == $total}]
    }
    list $status [expr {[lsearch -regexp $lines $expected] >= 0}] $others $counted
}

# Check a layout that cannot be checked; return {exit-code has-message message-matches no-summary}
proc broken_case {name path pattern} {
    lassign [check [scratch relaxed-$name] $path] status output errors
    report $name $status $output $errors
    set cell [file rootname [file tail $path]]
    set message [lindex [lsearch -all -inline -glob [split $errors "\n"] "check_relaxed: *"] 0]
    list $status [expr {$message ne ""}] [regexp -nocase -- $pattern $message] [expr {[summary $output $cell] eq ""}]
}

# Copy a committed case, changed by a command on its lines
proc damaged {folder case cell change} {
    set lines [split [string trimright [slurp [file join $::cases $case.mag]] "\n"] "\n"]
    set lines [apply [list {lines} $change] $lines]
    set path [file join $folder $cell.mag]
    spill $path [join $lines "\n"]\n
    return $path
}

# Case files

test relaxed-table-1 {every row of the relaxed table has an at case and a below case} -body {
    set missing {}
    set rows [relaxed_rows $spec]
    foreach row $rows {
        lassign $row layer kind rule value
        if {![dict exists $stems "$layer $rule"]} {
            lappend missing "$layer $rule"
            continue
        }
        foreach case {at below} {
            set name [dict get $stems "$layer $rule"]_$case
            if {![file exists [file join $cases $name.mag]]} { lappend missing $name }
        }
    }
    puts "relaxed table: [llength $rows] rows, [llength $missing] without cases"
    list [llength $rows] $missing
} -result {22 {}}

test relaxed-cases-1 {the committed cases are what make_cases.tcl writes} -body {
    set folder [scratch relaxed-cases]
    lassign [run tclsh [file join $cases make_cases.tcl] $folder] status output
    set written [lsort [lmap path [glob -nocomplain -directory $folder *.mag] { file tail $path }]]
    set committed [lsort [lmap path [glob -nocomplain -directory $cases *.mag] { file tail $path }]]
    set differing [lmap name $written {
        if {[slurp [file join $folder $name]] eq [slurp [file join $cases $name]]} continue
        set name
    }]
    puts "make_cases.tcl: exit $status, [llength $written] layouts, [llength $differing] differ"
    list $status [expr {$written eq $committed}] $differing
} -result {0 1 {}}

# One pair per row

foreach row [relaxed_rows $spec] {
    lassign $row layer kind rule value
    if {![dict exists $stems "$layer $rule"]} continue
    set stem [dict get $stems "$layer $rule"]
    set relaxed [format %.3f $value]
    set drawn [format %.3f [expr {$value - 0.005}]]

    test relaxed-${stem}_at "$kind $layer ($rule) drawn at $relaxed is not listed" \
        -body [list clean_case ${stem}_at] \
        -result [list 0 [list "${stem}_at: 0 listed $clean_counts"] {}]

    test relaxed-${stem}_below "$kind $layer ($rule) drawn at $drawn is listed" \
        -body [list listed_case ${stem}_below $kind $layer $rule $drawn $relaxed] \
        -result {1 1 {} 1}
}

# Corners

# Relaxed value of one rule, in um
proc relaxed_value {layer rule} {
    foreach row [relaxed_rows $::spec] {
        lassign $row row_layer kind row_rule value
        if {$row_layer eq $layer && $row_rule eq $rule} { return $value }
    }
    error "the relaxed table has no row for $layer $rule"
}

# Legs in 0.005 um steps of the diagonal nearest to 45 degrees that is exactly a length in um
proc diagonal_legs {length} {
    set steps [expr {round($length * 200)}]
    set found {}
    for {set x $steps} {$x > 0} {incr x -1} {
        for {set y 1} {$y <= $x} {incr y} {
            if {$x * $x + $y * $y == $steps * $steps} { set found [list $x $y] }
        }
    }
    if {$found eq ""} { error "no diagonal on the 0.005 um grid is exactly $length um long" }
    return $found
}

test relaxed-corner-table-1 {every spacing row of the relaxed table has corner cases at and below} -body {
    set missing {}
    set spacings 0
    foreach row [relaxed_rows $spec] {
        lassign $row layer kind rule value
        if {$kind ne "spacing"} continue
        incr spacings
        if {![dict exists $stems "$layer $rule"]} {
            lappend missing "$layer $rule"
            continue
        }
        foreach case {at below} {
            set name [dict get $stems "$layer $rule"]_corner_$case
            if {![file exists [file join $cases $name.mag]]} { lappend missing $name }
        }
    }
    puts "relaxed table: $spacings spacing rows, [llength $missing] without corner cases"
    list $spacings $missing
} -result {12 {}}

foreach row [relaxed_rows $spec] {
    lassign $row layer kind rule value
    if {$kind ne "spacing" || ![dict exists $stems "$layer $rule"]} continue
    set stem [dict get $stems "$layer $rule"]_corner
    set relaxed [format %.3f $value]
    set drawn [format %.3f [expr {$value - 0.005}]]

    test relaxed-${stem}_at "$layer ($rule) corners lined up $relaxed apart are not listed" \
        -body [list clean_case ${stem}_at] \
        -result [list 0 [list "${stem}_at: 0 listed $clean_counts"] {}]

    test relaxed-${stem}_below "$layer ($rule) corners lined up $drawn apart are listed" \
        -body [list listed_case ${stem}_below spacing $layer $rule $drawn $relaxed] \
        -result {1 1 {} 1}
}

set value [relaxed_value met1 m1.2]
set relaxed [format %.3f $value]
set drawn [format %.3f [expr {$value - 0.005}]]

test relaxed-met1_spacing_corner_y_at "met1 corners lined up across y, $relaxed apart, are not listed" \
    -body {clean_case met1_spacing_corner_y_at} \
    -result [list 0 [list "met1_spacing_corner_y_at: 0 listed $clean_counts"] {}]

test relaxed-met1_spacing_corner_y_below "met1 corners lined up across y, $drawn apart, are listed" \
    -body [list listed_case met1_spacing_corner_y_below spacing met1 m1.2 $drawn $relaxed] \
    -result {1 1 {} 1}

test relaxed-met1_spacing_corner_touch "met1 corners that touch at one point are listed as no spacing" \
    -body [list listed_case met1_spacing_corner_touch spacing met1 m1.2 0.000 $relaxed] \
    -result {1 1 {} 1}

test relaxed-diff_spacing_corner_bar {corners of one diff shape on one line across its own bar are not listed} \
    -body {clean_case diff_spacing_corner_bar} \
    -result [list 0 [list "diff_spacing_corner_bar: 0 listed $clean_counts"] {}]

test relaxed-diff_spacing_corner_z {inner corners of one diff shape across its own bar, out of line, are not listed} \
    -body {clean_case diff_spacing_corner_z} \
    -result [list 0 [list "diff_spacing_corner_z: 0 listed $clean_counts"] {}]

set value [relaxed_value diff difftap.3]
lassign [diagonal_legs $value] across_x across_y
set relaxed [format %.3f $value]
set drawn [format %.3f [expr {hypot(($across_x - 1) * 0.005, $across_y * 0.005)}]]
set legs "[format %.3f [expr {$across_x * 0.005}]] by [format %.3f [expr {$across_y * 0.005}]]"

test relaxed-diff_spacing_diagonal_at "diff corners $legs apart diagonally ($relaxed) are not listed" \
    -body {clean_case diff_spacing_diagonal_at} \
    -result [list 0 [list "diff_spacing_diagonal_at: 0 listed $clean_counts"] {}]

test relaxed-diff_spacing_diagonal_below "diff corners one step closer in x ($drawn) are listed" \
    -body [list listed_case diff_spacing_diagonal_below spacing diff difftap.3 $drawn $relaxed] \
    -result {1 1 {} 1}

# Single contacts

foreach layer {licon mcon via} {
    test relaxed-${layer}_contacts_room "a single $layer cut with room for a second is listed" \
        -body [list listed_case ${layer}_contacts_room single_contact $layer contacts 1 2] \
        -result {1 1 {} 1}

    test relaxed-${layer}_contacts_noroom "a single $layer cut with no room for a second is not listed" \
        -body [list clean_case ${layer}_contacts_noroom] \
        -result [list 0 [list "${layer}_contacts_noroom: 0 listed $clean_counts"] {}]
}

# Layouts that cannot be checked

test relaxed-missing-1 {a missing layout cannot be checked} -body {
    set folder [scratch relaxed-missing-layout]
    broken_case absent_cell [file join $folder absent_cell.mag] {absent_cell}
} -result {2 1 1 1}

test relaxed-empty-1 {an empty layout cannot be checked} -body {
    set folder [scratch relaxed-empty-layout]
    spill [file join $folder empty_cell.mag] ""
    broken_case empty_cell [file join $folder empty_cell.mag] {empty_cell}
} -result {2 1 1 1}

test relaxed-truncated-1 {a layout cut short before its end line cannot be checked} -body {
    set path [damaged [scratch relaxed-truncated-layout] nwell_enclosure_at cut_cell {lrange $lines 0 end-3}]
    broken_case cut_cell $path {cut_cell}
} -result {2 1 1 1}

test relaxed-garbled-1 {a garbled rect line cannot be checked, and its line is named} -body {
    set path [damaged [scratch relaxed-garbled-layout] diff_spacing_at garbled_cell {lreplace $lines 6 6 {rect 0 0 thirty 200}}]
    broken_case garbled_cell $path {garbled_cell.*(line 7\M|thirty)}
} -result {2 1 1 1}

test relaxed-tech-1 {a layout of another technology cannot be checked} -body {
    set path [damaged [scratch relaxed-tech-layout] diff_width_at nokit_cell {lreplace $lines 1 1 {tech nokit}}]
    broken_case nokit_cell $path {nokit_cell.*(nokit|sky130A)}
} -result {2 1 1 1}

test relaxed-spec-1 {a spec without its relaxed table cannot be used} -body {
    set folder [scratch relaxed-spec]
    set lines [split [slurp $spec] "\n"]
    set heading [lsearch -exact $lines "Relaxed rules"]
    set first [lsearch -start $heading -glob $lines "+*"]
    set last [expr {[lsearch -start $first -exact $lines ""] - 1}]
    set trimmed [file join $folder spec_without_table.rst]
    spill $trimmed [join [lreplace $lines $first $last] "\n"]
    puts "removed spec lines [expr {$first + 1}] to [expr {$last + 1}]"
    lassign [check $folder -spec $trimmed [file join $cases diff_width_at.mag]] status output errors
    report diff_width_at $status $output $errors
    set message [lindex [lsearch -all -inline -glob [split $errors "\n"] "check_relaxed: *"] 0]
    list $status [expr {$message ne ""}] [regexp -nocase {spec_without_table|table} $message] \
        [expr {[summary $output diff_width_at] eq ""}] [regexp {\| licon +\| ndiffc} [slurp $trimmed]]
} -result {2 1 1 1 1}

# Several cells and the report

test relaxed-cells-1 {two cells at once give one summary each} -body {
    set folder [scratch relaxed-cells]
    lassign [check $folder [file join $cases diff_width_at.mag] [file join $cases diff_width_below.mag]] status output errors
    report diff_width_at $status $output $errors
    report diff_width_below $status $output $errors
    list $status [summary $output diff_width_at] [llength [summary $output diff_width_below]] \
        [llength [listings $output diff_width_at]] [expr {[llength [listings $output diff_width_below]] > 0}]
} -result [list 1 [list "diff_width_at: 0 listed $clean_counts"] 1 0 1]

test relaxed-report-1 {the report is a table of counts that names each cell} -body {
    set folder [scratch relaxed-report]
    set table [file join $folder relaxed.rst]
    lassign [check $folder -report $table [file join $cases diff_width_at.mag] [file join $cases diff_width_below.mag]] status output errors
    report report $status $output $errors
    set text [expr {[file exists $table] ? [slurp $table] : ""}]
    puts "report: [llength [split [string trim $text] "\n"]] lines"
    set clean_row [lsearch -inline -regexp [split $text "\n"] {\mdiff_width_at\M}]
    set listed_row [lsearch -inline -regexp [split $text "\n"] {\mdiff_width_below\M}]
    set clean_counts_row [regexp -all -inline {\m\d+\M} [regsub {diff_width_at} $clean_row ""]]
    set listed_counts_row [regexp -all -inline {\m\d+\M} [regsub {diff_width_below} $listed_row ""]]
    list $status [regexp -line {^(\+[-=+]+|=+( +=+)+)$} $text] \
        [expr {[llength $clean_counts_row] > 0 && [lsort -unique $clean_counts_row] eq "0"}] \
        [expr {"1" in $listed_counts_row}]
} -result {1 1 1 1}

# Committed layout

test relaxed-dt_inv_1-1 {the committed dt_inv_1 layout gives nothing listed} -body {
    lassign [check [scratch relaxed-dt_inv_1] [file join $::root cells dt_inv_1 dt_inv_1.mag]] status output errors
    report dt_inv_1 $status $output $errors
    list $status [summary $output dt_inv_1] [listings $output dt_inv_1]
} -result [list 0 [list "dt_inv_1: 0 listed $clean_counts"] {}]

# Fill cells, judged between neighbours

test relaxed-fill-1 {a fill alone is listed for its deep nwell width} -body {
    set fill [file join $::root cells rs_fill_1 rs_fill_1.mag]
    lassign [check [scratch relaxed-fill-alone] $fill] status output errors
    list $status [llength [lsearch -all -inline [listings $output rs_fill_1] "*width dnwell dnwell.2 drawn=0.460 relaxed=3.050*"]]
} -result {1 1}

test relaxed-fill-2 {each fill between two dt_inv_1 gives nothing listed} -body {
    set arguments [list -neighbour [file join $::root cells dt_inv_1 dt_inv_1.mag]]
    foreach cell {rs_fill_1 rs_fill_2 rs_fill_4} { lappend arguments -fill [file join $::root cells $cell $cell.mag] }
    lassign [check [scratch relaxed-fill-row] {*}$arguments] status output errors
    list $status [llength [regexp -all -inline -line {^rs_fill_\d \(between two dt_inv_1\): 0 listed} $output]]
} -result {0 3}

test relaxed-fill-3 {a fill with no neighbour to stand between cannot be checked} -body {
    lassign [check [scratch relaxed-fill-lonely] -fill [file join $::root cells rs_fill_1 rs_fill_1.mag]] status output errors
    list $status [string match "*needs a -neighbour*" $errors]
} -result {2 1}

test relaxed-fill-4 {a neighbour with no outline cannot be laid in a row} -body {
    set folder [scratch relaxed-fill-outline]
    set neighbour [file join $folder plain_1.mag]
    spill $neighbour [join [lsearch -all -inline -not -glob [split [slurp [file join $::root cells dt_inv_1 dt_inv_1.mag]] "\n"] "string FIXED_BBOX*"] "\n"]
    lassign [check $folder -neighbour $neighbour -fill [file join $::root cells rs_fill_1 rs_fill_1.mag]] status output errors
    list $status [string match "*gives no FIXED_BBOX outline*" $errors]
} -result {2 1}

cleanupTests
