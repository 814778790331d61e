# Tests of the model header

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root scripts common.tcl]
source [file join $::root scripts characterise engine.tcl]
set ::cases [file join $::root tests cases models]

proc model_cli {args} {
    return [run {*}$args tclsh [file join $::root scripts model_header.tcl]]
}

# Devices that the project's cells and the kit's cells use, with junction geometry of W = 1 um
set ::devices {
    n1 sky130_fd_pr__nfet_01v8_lvt n
    p1 sky130_fd_pr__pfet_01v8 p
    n2 sky130_fd_pr__nfet_01v8 n
    p2 sky130_fd_pr__pfet_01v8_hvt p
}

# Deck of a DC gate sweep and a transient of each device, under the given model lines
proc device_deck {title models vdd} {
    set lines [list "* $title" {*}$models ".option reltol=1e-4 abstol=1e-15 vntol=1e-7" \
        "vs s 0 $vdd" "vg g 0 0" "vp gp 0 pulse(0 $vdd 20n 5n 5n 1u 2u)" "vq gq 0 pulse($vdd 0 20n 5n 5n 1u 2u)"]
    set currents {}
    set outputs {}
    foreach {tag model kind} $::devices {
        set geometry "w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58"
        if {$kind eq "n"} {
            lappend lines "vd_$tag d_$tag 0 $vdd" "x$tag d_$tag g 0 0 $model $geometry" \
                "xt_$tag o_$tag gp 0 0 $model $geometry" "c_$tag o_$tag 0 10f" ".ic v(o_$tag)=$vdd"
        } else {
            lappend lines "vd_$tag d_$tag 0 0" "x$tag d_$tag g s s $model $geometry" \
                "xt_$tag o_$tag gq s s $model $geometry" "c_$tag o_$tag 0 10f" ".ic v(o_$tag)=0"
        }
        lappend currents i(vd_$tag)
        lappend outputs v(o_$tag)
    }
    lappend lines ".control" "dc vg 0 [expr {$vdd + 0.1}] 0.05" "print [join $currents " "]" \
        "tran 2n 600n" "print [join $outputs " "]" "quit" ".endc" ".end"
    return $lines
}

# Rows of values that ngspice printed, as text
proc printed_rows {log} {
    lmap line [split $log "\n"] { expr {[regexp {^\d+\s+[-+0-9.e]+(\s+[-+0-9.e]+)+\s*$} $line] ? [string trim $line] : [continue]} }
}

test models-equal-1 {every device gives the same DC sweep and transient under the header and under the kit's .lib call, at every corner} -body {
    set kit [model_library]
    set results {}
    foreach {name corner} [read_corners [file join $::root signoff reed_slice.limits.toml]] {
        set process [dict get $corner process]
        set vdd [dict get $corner vdd]
        set temp ".temp [dict get $corner temp]"
        set folder [scratch models-equal-$name]
        set header [char::simulate $folder header [device_deck "header $name" [list ".include \"[model_header $name]\"" $temp] $vdd]]
        set library [char::simulate $folder library [device_deck "library $name" [list ".lib \"$kit\" $process" $temp] $vdd]]
        set header_rows [printed_rows $header]
        set library_rows [printed_rows $library]
        puts "models-equal-1: $name, [llength $header_rows] printed rows under the header, [llength $library_rows] under the .lib call"
        lappend results $name [expr {[llength $header_rows] > 100 && $header_rows eq $library_rows}]
    }
    set results
} -result {tt_025C_0v50 1 ss_000C_0v45 1 ff_070C_0v55 1 sf_070C_0v45 1 fs_070C_0v45 1}

test models-header-1 {the header of a corner includes every file of its process's section with the kit's path} -body {
    set text [slurp [model_header sf_070C_0v45]]
    set kit [file dirname [model_library]]
    list [regexp -all -line {^\.include } $text] [string match "*.include \"$kit/continuous/parameters_fet_sf.spice\"*" $text] \
        [string match "*.include \"$kit/corners/sf/specialized_cells.spice\"*" $text] [regexp -line {^\.lib} $text] \
        [string match "*parameters_fet_tt*" $text]
} -result {13 1 1 0 0}

test models-nested-1 {a nested .lib call is written out with its own includes, relative to its own library} -body {
    set lines [model_section [file join $::cases outer.lib] outer]
    list [lsearch -inline -all $lines {.include*}] [lsearch -inline -all $lines {.param*}] [lsearch -inline -all $lines {.lib*}]
} -result [list [list ".include \"$::cases/parameters/outer.spice\"" ".include \"$::cases/inner_models.spice\""] {{.param outer_switch=1}} {}]

test models-nokit-1 {a section that the library lacks fails} -body {
    list [catch {model_section [model_library] nokit} message] $message
} -match glob -result {1 {*sky130.lib.spice has no section nokit}}

test models-nokit-2 {a corner whose process is the made-up nokit gets no header} -body {
    set folder [scratch models-nokit]
    spill [file join $folder limits.toml] "\[\[corner\]\]\nname = \"nokit_025C_0v50\"\nprocess = \"nokit\"\nvdd = 0.5\ntemp = 25\n"
    lassign [run tclsh [file join $::root scripts model_header.tcl] nokit_025C_0v50 [file join $folder limits.toml]] status output
    list $status [string match "*unknown process nokit*" $output] [file exists [file join $::root build models nokit_025C_0v50.spice]]
} -result {1 1 0}

test models-unclosed-1 {a section with no .endl fails} -body {
    list [catch {model_section [file join $::cases unclosed.lib] tt} message] [string match "*section tt of *unclosed.lib has no .endl" $message]
} -result {1 1}

test models-missing-1 {a missing library fails} -body {
    list [catch {model_section [file join $::cases none.lib] tt} message] [string match "cannot read the model library *none.lib" $message]
} -result {1 1}

test models-pdk-1 {a header without PDK_ROOT fails} -body {
    lassign [run env -u PDK_ROOT tclsh [file join $::root scripts model_header.tcl] tt_025C_0v50] status output
    list $status [string match "*PDK_ROOT is not set*" $output]
} -result {1 1}

cleanupTests
