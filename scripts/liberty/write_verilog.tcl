# Timed Verilog model of one cell from Liberty

source [file join [file dirname [info script]] library.tcl]

proc fail {message} {
    puts stderr "write_verilog: $message"
    exit 1
}

# Liberty function parser
namespace eval function {
    variable tokens {}
    variable at 0
    variable text ""
}

# Parse a Liberty function into a tree
proc function::parse {expression} {
    variable tokens
    variable at
    variable text $expression
    set tokens {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]|\S} $expression] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()])$} $token]} { problem "'$token' is not a name or operator" }
        lappend tokens $token
    }
    if {![llength $tokens]} { problem "it is empty" }
    set at 0
    set tree [either]
    if {$at < [llength $tokens]} { problem "'[lindex $tokens $at]' is not expected here" }
    return $tree
}

proc function::problem {message} {
    variable text
    error "cannot read the function \"$text\": $message"
}

proc function::peek {} {
    variable tokens
    variable at
    return [lindex $tokens $at]
}

# OR of AND terms
proc function::either {} {
    variable at
    set tree [conjunction]
    while {[peek] in {| +}} {
        incr at
        set tree [list op | $tree [conjunction]]
    }
    return $tree
}

# AND of XOR terms, written as &, * or a space
proc function::conjunction {} {
    variable at
    set tree [exclusive]
    while {1} {
        set next [peek]
        if {$next in {& *}} {
            incr at
        } elseif {$next eq "" || $next in {| + ^ ) '}} {
            break
        }
        set tree [list op & $tree [exclusive]]
    }
    return $tree
}

# XOR of inverted terms
proc function::exclusive {} {
    variable at
    set tree [inversion]
    while {[peek] eq "^"} {
        incr at
        set tree [list op ^ $tree [inversion]]
    }
    return $tree
}

# Prefix ! and postfix '
proc function::inversion {} {
    variable at
    if {[peek] eq "!"} {
        incr at
        return [list not [inversion]]
    }
    set tree [primary]
    while {[peek] eq "'"} {
        incr at
        set tree [list not $tree]
    }
    return $tree
}

proc function::primary {} {
    variable at
    set token [peek]
    incr at
    switch -regexp -- $token {
        {^$} { problem "it ends where a term is expected" }
        {^\($} {
            set tree [either]
            if {[peek] ne ")"} { problem "a parenthesis is not closed" }
            incr at
            return [list paren $tree]
        }
        {^[01]$} { return [list constant $token] }
        {^[A-Za-z_]} { return [list name $token] }
        default { problem "'$token' is not expected here" }
    }
}

# Names used by a tree
proc function::names {tree} {
    switch -- [lindex $tree 0] {
        name { return [list [lindex $tree 1]] }
        constant { return {} }
        not - paren { return [names [lindex $tree 1]] }
        op { return [concat [names [lindex $tree 2]] [names [lindex $tree 3]]] }
    }
}

# Verilog text of a tree
# Liberty binds ^ tighter than &, and Verilog binds & tighter than ^, so an operand whose
# operator ranks lower in Verilog than its parent's is put in parentheses.
proc function::verilog {tree} {
    set rank {| 1 ^ 2 & 3}
    switch -- [lindex $tree 0] {
        name { return [lindex $tree 1] }
        constant { return "1'b[lindex $tree 1]" }
        paren { return "([verilog [lindex $tree 1]])" }
        not {
            set inner [lindex $tree 1]
            if {[lindex $inner 0] eq "op"} { return "~([verilog $inner])" }
            return "~[verilog $inner]"
        }
        op {
            lassign $tree - operator left right
            set parts {}
            foreach side [list $left $right] {
                set text [verilog $side]
                if {[lindex $side 0] eq "op" && [dict get $rank [lindex $side 1]] < [dict get $rank $operator]} { set text "($text)" }
                lappend parts $text
            }
            return [join $parts " $operator "]
        }
    }
}

# Describe one table index value
proc describe {variable value} {
    switch -glob -- $variable {
        related_pin_transition { return "related pin slew [format %.4g [expr {$value * 1e9}]] ns" }
        constrained_pin_transition { return "constrained pin slew [format %.4g [expr {$value * 1e9}]] ns" }
        *transition* { return "slew [format %.4g [expr {$value * 1e9}]] ns" }
        *capacitance { return "load [format %.4g [expr {$value * 1e15}]] fF" }
        default { return "$variable $value" }
    }
}

# Delay in ns to four significant digits, as a Verilog number
proc delay {seconds} {
    return [regsub {\.$} [format %#.4g [expr {$seconds * 1e9}]] ""]
}

# Middle entry of a table: its value and a description of the entry
proc middle {table what} {
    set values [dict get $table values]
    set row [expr {[llength $values] / 2}]
    set column [expr {[llength [lindex $values $row]] / 2}]
    set value [lindex $values $row $column]
    if {$value eq ""} { fail "$what has no values" }
    set positions {}
    set place {}
    foreach n {1 2} position [list $row $column] {
        if {[dict exists $table index_$n]} {
            lappend positions "index_$n $position"
            lappend place [describe [lindex [dict get $table variables] $n-1] [lindex [dict get $table index_$n] $position]]
        }
    }
    return [list $value "([join $positions {, }], counted from 0): [join $place {, }]"]
}

# Write the text of a model, or fail
proc write_model {output lines} {
    if {[catch {
        file mkdir [file dirname $output]
        set handle [open $output w]
        puts $handle [join $lines "\n"]
        close $handle
    } message]} { fail "cannot write $output: $message" }
    puts "write_verilog: wrote $output"
}

# Write the empty model of a fill cell, which has no Liberty
if {$argc == 3 && [lindex $argv 0] eq "-fill"} {
    lassign $argv - cell output
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} { fail "$cell is no cell name" }
    write_model $output [list "// $cell fill model, generated by scripts/liberty/write_verilog.tcl; do not edit by hand" \
        "`timescale 1ns / 1ps" "`celldefine" "module $cell ();" "endmodule" "`endcelldefine"]
    exit 0
}

if {$argc != 3} { fail "usage: tclsh scripts/liberty/write_verilog.tcl CELL LIBERTY OUTPUT, or -fill CELL OUTPUT" }
lassign $argv cell liberty output

# Read the cell
if {[catch {liberty::read $liberty} library]} { fail $library }
if {![dict exists $library cells $cell]} { fail "no cell $cell in $liberty" }
set data [dict get $library cells $cell]

# A flop of one ff group with a rising clock on one input
set state ""
set inverse ""
set sequential [dict get $data sequential]
if {[llength $sequential]} {
    set flop [lindex $sequential 0]
    if {[llength $sequential] > 1 || [dict get $flop group] ne "ff"} {
        fail "$cell has a [dict get $flop group] group, and only a cell of one ff group is written"
    }
    foreach key {clear preset} {
        if {[dict exists $flop $key]} { fail "the ff group of $cell has a $key, which the model does not write" }
    }
    foreach key {clocked_on next_state} {
        if {![dict exists $flop $key]} { fail "the ff group of $cell has no $key" }
    }
    if {[llength [dict get $flop names]] != 2} { fail "the ff group of $cell does not name a state and its inverse" }
    lassign [dict get $flop names] state inverse
}

# Ports
set outputs {}
set inputs {}
dict for {pin attributes} [dict get $data pins] {
    set direction [expr {[dict exists $attributes direction] ? [dict get $attributes direction] : ""}]
    switch -- $direction {
        output { lappend outputs $pin }
        input { lappend inputs $pin }
        default { fail "pin $pin of $cell has direction '$direction', not input or output" }
    }
}
set outputs [lsort -dictionary $outputs]
set inputs [lsort -dictionary $inputs]

# Translate the flop's clock and next state
set clock ""
set state_lines {}
set trees {}
if {$state ne ""} {
    set clock [dict get $flop clocked_on]
    if {$clock ni $inputs} { fail "the clock of $cell is '$clock', and only the rising edge of one input is written" }
    set next [dict get $flop next_state]
    if {[catch {function::parse $next} next_tree]} { fail "the next state of $cell: $next_tree" }
    foreach name [function::names $next_tree] {
        if {$name ni $inputs} { fail "the next state of $cell names $name, which is not an input of $cell" }
    }
    # Leave the state unknown until the first capture, because the flop has no reset and the state
    # that it powers up in depends on the corner and on how fast the supply ramps
    lappend state_lines "    // No reset: the state is unknown until the first rising edge of $clock" "    reg $state;" \
        "    always @(posedge $clock) $state <= [function::verilog $next_tree];"
}

# Translate each output's function
set assigns {}
set known [expr {$state eq "" ? $inputs : [concat $inputs [list $state $inverse]]}]
foreach pin $outputs {
    set attributes [dict get $data pins $pin]
    if {![dict exists $attributes function]} { fail "output $pin of $cell has no function" }
    if {[catch {function::parse [dict get $attributes function]} tree]} { fail "output $pin of $cell: $tree" }
    foreach name [function::names $tree] {
        if {$name ni $known} { fail "the function of $pin names $name, which is not an input of $cell" }
    }
    if {$inverse ne "" && $inverse in [function::names $tree] && "    wire $inverse = ~$state;" ni $state_lines} {
        lappend state_lines "    wire $inverse = ~$state;"
    }
    dict set trees $pin $tree
    lappend assigns "    assign $pin = [function::verilog $tree];"
}

# Delay of every arc at its middle table entry
set paths {}
foreach arc [dict get $data arcs] {
    if {![dict exists $arc cell_rise] || ![dict exists $arc cell_fall]} { continue }
    set pin [dict get $arc pin]
    set related [dict get $arc related]
    set label "$related to $pin of $cell"
    if {$related ni $inputs} { fail "the arc $label starts on a pin that is not an input" }
    lassign [middle [dict get $arc cell_rise] "cell_rise of $label"] rise place
    lassign [middle [dict get $arc cell_fall] "cell_fall of $label"] fall other
    if {$place ne $other} { fail "cell_rise and cell_fall of $label have different indices" }
    set rise [delay $rise]
    set fall [delay $fall]
    set type [dict get $arc type]
    if {$clock eq ""} {
        if {$type ne "combinational"} { fail "the arc $label is $type, and $cell has no ff group" }
        lappend paths [list $place "        ($related => $pin) = ($rise, $fall);"]
        continue
    }

    # An edge path carries the polarity from the data to the output
    if {$type ne "rising_edge" || $related ne $clock} { fail "the arc $label is $type, and each arc of a flop must be rising_edge from its clock $clock" }
    set function_tree [dict get $trees $pin]
    set polarity ""
    foreach {tree sign} [list [list name $state] + [list name $inverse] - [list not [list name $state]] -] {
        if {$function_tree eq $tree} { set polarity $sign }
    }
    if {$polarity eq ""} { fail "the function of $pin is not $state or its inverse, so the path of $label has no polarity" }
    set source_tree $next_tree
    if {[lindex $source_tree 0] eq "not"} {
        set source_tree [lindex $source_tree 1]
        set polarity [string map {+ - - +} $polarity]
    }
    if {[lindex $source_tree 0] ne "name"} { fail "the next state of $cell is not one input, so the path of $label has no data pin" }
    lappend paths [list $place "        (posedge $clock => ($pin $polarity: [lindex $source_tree 1])) = ($rise, $fall);"]
}
# A cell with inputs must have arcs; a tie cell has neither
if {![llength $paths] && [llength $inputs]} { fail "$cell has no timing arc in $liberty" }

# Setup and hold of each data input at the middle table entry, each the larger of its rising and
# falling data's figure
set checks {}
if {$clock ne ""} {
    foreach pin $inputs {
        if {$pin eq $clock} { continue }
        set figures {}
        set places {}
        foreach type {setup_rising hold_rising} {
            set matches {}
            foreach constraint [dict get $data constraints] {
                if {[dict get $constraint pin] eq $pin && [dict get $constraint related] eq $clock && [dict get $constraint type] eq $type} { lappend matches $constraint }
            }
            if {[llength $matches] != 1} { fail "$cell has [llength $matches] $type checks of $pin against $clock in $liberty, not one" }
            set constraint [lindex $matches 0]
            set label "$type of $pin to $clock of $cell"
            foreach table {rise_constraint fall_constraint} {
                if {![dict exists $constraint $table]} { fail "the $label has no $table table" }
            }
            lassign [middle [dict get $constraint rise_constraint] "rise_constraint of $label"] rise place
            lassign [middle [dict get $constraint fall_constraint] "fall_constraint of $label"] fall other
            if {$place ne $other} { fail "rise_constraint and fall_constraint of $label have different indices" }
            lappend figures [delay [expr {max($rise, $fall)}]]
            lappend places $place
        }
        if {[lindex $places 0] ne [lindex $places 1]} { fail "the setup_rising and hold_rising tables of $pin of $cell have different indices" }
        lappend checks [list $place "        \$setuphold(posedge $clock, $pin, [lindex $figures 0], [lindex $figures 1]);"]
    }
}

# Name the Liberty file without a machine path
set root [file normalize [file join [file dirname [info script]] .. ..]]
set source [file normalize $liberty]
if {[string first $root/ $source] == 0} {
    set source [string range $source [string length $root/] end]
} elseif {[file pathtype $liberty] ne "relative"} {
    set source [file tail $liberty]
} else {
    set source $liberty
}

# Module text
set lines {}
lappend lines "// $cell timed model, generated by scripts/liberty/write_verilog.tcl from $source; do not edit by hand"
lappend lines "`timescale 1ns / 1ps"
lappend lines "`celldefine"
lappend lines "module $cell ("
set ports {}
foreach pin $outputs { lappend ports "    output wire $pin" }
foreach pin $inputs { lappend ports "    input  wire $pin" }
lappend lines [join $ports ",\n"]
lappend lines ");"
lappend lines {*}$state_lines {*}$assigns

# Each path or check names its own entry when the tables' indices differ
set heading {}
set specify {}
foreach entries [list $paths $checks] what {Delays "Setup and hold"} of {arc check} note {"" ", each the larger of the data's rising and falling figure"} {
    set places [lsort -unique [lmap entry $entries {lindex $entry 0}]]
    if {[llength $places] == 1} {
        lappend heading "    // $what at the middle table entry [lindex $places 0]$note"
        foreach entry $entries { lappend specify [lindex $entry 1] }
    } elseif {[llength $places] > 1} {
        lappend heading "    // $what at the middle table entry of each $of$note"
        foreach entry $entries { lappend specify "        // Entry [lindex $entry 0]" [lindex $entry 1] }
    }
}
if {[llength $specify]} { lappend lines "" {*}$heading "    specify" {*}$specify "    endspecify" }
lappend lines "endmodule"
lappend lines "`endcelldefine"

write_model $output $lines
