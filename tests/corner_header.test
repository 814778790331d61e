# Tests of the corner header writer

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

proc header {args} {
    return [run tclsh [file join $::root scripts corner_header.tcl] {*}$args]
}

test corner-good-1 {a locked corner gives the model, temperature and supply lines} -body {
    set out [file join [scratch corner-good] corner.sp]
    lassign [header fs_070C_0v45 $out] status output
    set text [slurp $out]
    list $status [regexp {\.include "[^"]+/build/models/fs_070C_0v45\.spice"\n} $text] \
        [regexp {\.temp 70\n} $text] [regexp {\.param supply=0\.45\n} $text]
} -result {0 1 1 1}

test corner-unknown-1 {a corner that the limits do not name fails} -body {
    set out [file join [scratch corner-unknown] corner.sp]
    lassign [header nokit_025C_0v50 $out] status output
    list [expr {$status != 0}] [string match "*no corner nokit_025C_0v50*" $output] [file exists $out]
} -result {1 1 0}

test corner-missing-1 {a missing limits file fails} -body {
    set folder [scratch corner-missing]
    lassign [header tt_025C_0v50 [file join $folder corner.sp] [file join $folder none.toml]] status output
    list [expr {$status != 0}] [string match "*cannot read*" $output]
} -result {1 1}

test corner-garbled-1 {a garbled line inside a corner fails and is named} -body {
    set folder [scratch corner-garbled]
    spill [file join $folder limits.toml] "\[\[corner\]\]\nname = \"tt_025C_0v50\"\nprocess tt\nvdd = 0.50\ntemp = 25\n"
    lassign [header tt_025C_0v50 [file join $folder corner.sp] [file join $folder limits.toml]] status output
    list [expr {$status != 0}] [string match "*line 3 is not key = value*" $output]
} -result {1 1}

test corner-garbled-2 {a supply that is no number fails} -body {
    set folder [scratch corner-number]
    spill [file join $folder limits.toml] "\[\[corner\]\]\nname = \"tt_025C_0v50\"\nprocess = \"tt\"\nvdd = half\ntemp = 25\n"
    lassign [header tt_025C_0v50 [file join $folder corner.sp] [file join $folder limits.toml]] status output
    list [expr {$status != 0}] [string match "*vdd that is no number*" $output]
} -result {1 1}

test corner-garbled-3 {a corner without a process fails} -body {
    set folder [scratch corner-process]
    spill [file join $folder limits.toml] "\[\[corner\]\]\nname = \"tt_025C_0v50\"\nvdd = 0.5\ntemp = 25\n"
    lassign [header tt_025C_0v50 [file join $folder corner.sp] [file join $folder limits.toml]] status output
    list [expr {$status != 0}] [string match "*has no process*" $output]
} -result {1 1}

test corner-garbled-4 {a process that the kit's models do not have fails} -body {
    set folder [scratch corner-kind]
    spill [file join $folder limits.toml] "\[\[corner\]\]\nname = \"tt_025C_0v50\"\nprocess = \"nokit\"\nvdd = 0.5\ntemp = 25\n"
    lassign [header tt_025C_0v50 [file join $folder corner.sp] [file join $folder limits.toml]] status output
    list [expr {$status != 0}] [string match "*unknown process nokit*" $output]
} -result {1 1}

cleanupTests
