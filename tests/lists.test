# Tests of the cell and corner lists

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

proc lists {args} {
    run tclsh [file join $::root scripts lists.tcl] {*}$args
}

# A scratch project whose configuration has the given [library] text
proc listed_project {name library} {
    set folder [scratch $name]
    file mkdir [file join $folder scripts] [file join $folder signoff] [file join $folder cells inv] [file join $folder cells fill]
    file copy [file join $::root scripts common.tcl] [file join $::root scripts lists.tcl] [file join $folder scripts]
    file copy [file join $::root signoff reed_slice.limits.toml] [file join $folder signoff]
    spill [file join $folder signoff reed_slice.toml] "name = \"x\"\n\n\[library\]\n$library\nlayout = \"x\"\n"
    spill [file join $folder cells inv inv.char] "inputs A\noutputs Y\nfunction Y !A\n"
    return $folder
}

test lists-cells-1 {cells with a description are logic and the rest are fills, in the listed order} -body {
    set folder [listed_project lists-good {cells = ["fill", "inv"]}]
    lmap kind {cells logic fills} { lindex [run tclsh [file join $folder scripts lists.tcl] $kind] 1 }
} -result {{fill inv} inv fill}

test lists-garbled-1 {a cell list that is not quoted names fails} -body {
    set folder [listed_project lists-garbled {cells = [inv, "fill"]}]
    lassign [run tclsh [file join $folder scripts lists.tcl] cells] status output
    list $status [string match "*lists the cell 'inv', which is no quoted cell name*" $output]
} -result {1 1}

test lists-missing-1 {a configuration without a cell list fails} -body {
    set folder [listed_project lists-missing {cell = "inv"}]
    lassign [run tclsh [file join $folder scripts lists.tcl] cells] status output
    list $status [string match "*has no one-line cells*" $output]
} -result {1 1}

test lists-kind-1 {an unknown list fails} -body {
    lassign [lists nokit] status output
    list $status [string match "*usage: tclsh scripts/lists.tcl*" $output]
} -result {1 1}

test lists-corners-1 {the corners are the locked limits', and the configuration gives each one library} -body {
    # signoff reads each corner's library from the project's configuration, which TOML cannot
    # derive, so this test holds its [[corner]] entries to the locked corners.
    set corners [lindex [lists corners] 1]
    set named {}
    foreach {all name lib} [regexp -all -inline {\[\[corner\]\]\s*name = "([^"]+)"\s*lib = \["lib/reed_slice__([^"]+)\.lib"\]} [slurp [file join $::root signoff reed_slice.toml]]] {
        lappend named $name
        if {$name ne $lib} { lappend named "$name has $lib" }
    }
    list [llength $corners] [expr {[lsort $named] eq [lsort $corners]}]
} -result {5 1}

cleanupTests
