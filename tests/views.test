# Tests of the GDS and LEF views script

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Run scripts/views/views.tcl on one layout into a scratch folder
proc views {cell mag folder} {
    set gds [file join $folder $cell.gds]
    set lef [file join $folder $cell.lef]
    set result [run env CELL=$cell MAG=$mag GDS=$gds LEF=$lef {*}$::magic [file join $::root scripts views views.tcl]]
    return [list {*}$result $gds $lef]
}

# Copy the committed dt_inv_1 layout, changed by a command on its lines
proc damaged {folder change} {
    set lines [split [string trimright [slurp [file join $::root cells dt_inv_1 dt_inv_1.mag]] "\n"] "\n"]
    set lines [apply [list {lines} $change] $lines]
    set path [file join $folder dt_inv_1.mag]
    spill $path [join $lines "\n"]\n
    return $path
}

test views-good-1 {a drawn cell gives a GDS and a LEF of the site's size} -body {
    set folder [scratch views-good]
    lassign [views dt_inv_1 [file join $::root cells dt_inv_1 dt_inv_1.mag] $folder] status output gds lef
    set lef_text [slurp $lef]
    list $status [expr {[file size $gds] > 1000}] \
        [regexp {SIZE 4\.600 BY 10\.880 ;} $lef_text] [regexp {SITE reed_slice_site ;} $lef_text] \
        [regexp {PIN A\M} $lef_text] [regexp {PIN Y\M} $lef_text]
} -result {0 1 1 1 1 1}

test views-good-2 {the LEF built now equals the committed one} -body {
    set folder [scratch views-committed]
    lassign [views dt_inv_1 [file join $::root cells dt_inv_1 dt_inv_1.mag] $folder] status output gds lef
    expr {[slurp $lef] eq [slurp [file join $::root cells dt_inv_1 dt_inv_1.lef]]}
} -result 1

test views-missing-1 {a missing layout fails with a clear message} -body {
    set folder [scratch views-missing]
    lassign [views dt_inv_1 [file join $folder dt_inv_1.mag] $folder] status output gds lef
    list [expr {$status != 0}] [string match "*views: no layout at*" $output] [file exists $gds] [file exists $lef]
} -result {1 1 0 0}

test views-empty-1 {an empty layout fails} -body {
    set folder [scratch views-empty]
    spill [file join $folder dt_inv_1.mag] ""
    lassign [views dt_inv_1 [file join $folder dt_inv_1.mag] $folder] status output
    list [expr {$status != 0}] [string match "*empty or truncated*" $output]
} -result {1 1}

test views-truncated-1 {a layout cut short before its end line fails} -body {
    set folder [scratch views-truncated]
    set path [damaged $folder {lrange $lines 0 end-40}]
    lassign [views dt_inv_1 $path $folder] status output
    list [expr {$status != 0}] [string match "*does not end with << end >>*" $output]
} -result {1 1}

test views-garbled-1 {a line that is no layout statement fails and is named} -body {
    set folder [scratch views-garbled]
    set path [damaged $folder {linsert $lines 20 {rect 10 20 thirty 40}}]
    lassign [views dt_inv_1 $path $folder] status output
    list [expr {$status != 0}] [string match "*line 21 is not a layout statement: rect 10 20 thirty 40*" $output]
} -result {1 1}

test views-garbled-2 {a layout of another technology fails} -body {
    set folder [scratch views-tech]
    set path [damaged $folder {lreplace $lines 1 1 {tech nokit}}]
    lassign [views dt_inv_1 $path $folder] status output
    list [expr {$status != 0}] [string match "*not drawn in the sky130A technology*" $output]
} -result {1 1}

test views-wrong-cell-1 {a layout named for another cell fails} -body {
    set folder [scratch views-wrong-cell]
    file copy [file join $::root cells dt_inv_1 dt_inv_1.mag] [file join $folder other_1.mag]
    lassign [views dt_inv_1 [file join $folder other_1.mag] $folder] status output
    list [expr {$status != 0}] [string match "*holds other_1, not dt_inv_1*" $output]
} -result {1 1}

test views-unset-1 {a missing setting fails} -body {
    lassign [run env CELL= {*}$::magic [file join $::root scripts views views.tcl]] status output
    list [expr {$status != 0}] [string match "*CELL is not set*" $output]
} -result {1 1}

cleanupTests
