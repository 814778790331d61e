# Tests of the DT island model

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root scripts benches islands_check.tcl]

proc case {name} {
    file join $::root tests cases islands $name
}

# Capacitance from A to one rail in an extracted netlist, in fF
proc extracted_cap {cell rail} {
    set text [slurp [file join $::root build extracted $cell.spice]]
    if {![regexp -line "^Cw\\d+ A $rail (\\S+)\$" $text -> value]} { error "no A to $rail capacitance in $cell" }
    return [expr {$value * 1e15}]
}

test islands-coefficients-1 {the nominal block is read, whether a corner variant comes before or after it} -body {
    puts "coefficients: [case nominal.tech]"
    set found [islands::coefficients [case nominal.tech]]
    list [dict get $found pwell_area] [dict get $found nwell_area] [dict get $found poly_area] \
        [dict get $found li_fringe] [dict get $found li_sidewall]
} -result {120.0 120.0 106.13 40.7 {25.5 0.14}}

test islands-coefficients-2 {the kit's technology file gives the island area capacitance of the review} -body {
    dict get [islands::coefficients [islands::kit_tech]] nwell_area
} -result 120.0

test islands-missing-1 {a technology file without the nwell area capacitance fails} -body {
    puts "coefficients: [case no_area.tech]"
    islands::coefficients [case no_area.tech]
} -returnCodes error -match glob -result {*gives no nominal defaultareacap nwell well dnwell dwell}

test islands-garbled-1 {a garbled area capacitance fails} -body {
    islands::coefficients [case garbled.tech]
} -returnCodes error -match glob -result {*line 19 gives defaultareacap nwell well dnwell dwell a value that is no positive number: 12O}

test islands-missing-2 {a technology file that is not there fails} -body {
    islands::coefficients [case nokit.tech]
} -returnCodes error -match glob -result {*cannot read the technology file*}

test islands-write-1 {the command line fails on a garbled technology file and writes nothing} -body {
    set folder [scratch write]
    lassign [run tclsh [file join $::root scripts benches islands.tcl] [file join $folder islands.sp] [case garbled.tech]] status output
    list $status [file exists [file join $folder islands.sp]]
} -result {1 0}

test islands-load-1 {a net's load grows with its fingers, and a net without pfets has no nwell island} -body {
    set figures [islands::figures [islands::coefficients [case nominal.tech]]]
    lassign [islands::net_load $figures 1 1] one_vgnd one_vpwr
    lassign [islands::net_load $figures 4 4] four_vgnd four_vpwr
    lassign [islands::net_load $figures 1 0] n_vgnd n_vpwr
    list [expr {$four_vgnd > $one_vgnd}] [expr {$four_vpwr > $one_vpwr}] \
        [format %.4f [expr {$one_vgnd - $n_vgnd}]] [format %.4f [dict get $figures nwell_first]] [expr {$n_vpwr == $one_vpwr}]
} -result {1 1 0.3564 0.3564 1}

# Hand calculation: the nwell island of dt_inv_1 is 1.98 um by 1.50 um and its p-well hole
# 2.32 um by 1.56 um, each at 120 aF/um²
test islands-area-1 {the island figures match a hand calculation from the band plan} -body {
    set figures [islands::figures [islands::coefficients [case nominal.tech]]]
    list [format %.4f [dict get $figures nwell_first]] [format %.4f [expr {1.98 * 1.50 * 0.120}]] \
        [format %.4f [dict get $figures pwell_first]] [format %.4f [expr {2.32 * 1.56 * 0.120}]]
} -result {0.3564 0.3564 0.4343 0.4343}

test islands-extracted-1 {the model's load of dt_inv_1's A is within 15 % of the extraction's, to each rail} -body {
    set figures [islands::figures [islands::coefficients [islands::kit_tech]]]
    lassign [islands::net_load $figures 1 1] vgnd vpwr
    set rows {}
    foreach rail {VGND VPWR} model [list $vgnd $vpwr] {
        set extracted [extracted_cap dt_inv_1 $rail]
        puts [format "dt_inv_1 A to %s: model %.3f fF, extracted %.3f fF" $rail $model $extracted]
        lappend rows [expr {abs($model / $extracted - 1) < 0.15}]
    }
    set rows
} -result {1 1}

test islands-junctions-1 {a stage of four fingers shares its inner columns and has sources at both outer columns, as dt_inv_4 draws them} -body {
    set total 0
    for {set k 0} {$k < 4} {incr k} {
        lassign [islands::finger_junctions $k 4] s d so do
        set total [expr {$total + $s + $d}]
        lappend outer $so $do
    }
    list [format %.3f $total] $outer
} -result {1.570 {1 0 0 0 0 0 1 0}}

test islands-fo4-read-1 {a full FO4 log reads} -body {
    dict get [islands::read_fo4 [case fo4_good.txt]] dt_buf_1 s fall
} -result 3.62e-8

test islands-fo4-read-2 {an FO4 log with a missing figure fails} -body {
    islands::read_fo4 [case fo4_missing.txt]
} -returnCodes error -match glob -result {*has no dt_buf_1 s fall delay}

test islands-fo4-read-3 {an FO4 log with a figure that did not measure fails} -body {
    islands::read_fo4 [case fo4_garbled.txt]
} -returnCodes error -match glob -result {*gives dt_inv_4 e rise no delay: 'failed'}

# Delays of one cell with the schematic off by a share of the extracted figure
proc shifted {share} {
    set delays [islands::read_fo4 [case fo4_good.txt]]
    dict set delays dt_inv_1 s rise [expr {[dict get $delays dt_inv_1 e rise] * (1 + $share)}]
    return $delays
}

test islands-compare-1 {a schematic just past 5 % either way fails, and just inside passes} -body {
    lmap share {0.051 -0.051 0.049 -0.049} {
        lindex [lsearch -index 0 -inline [islands::compare [shifted $share]] dt_inv_1] 5
    }
} -result {0 0 1 1}

test islands-fo4-1 {schematic dt_inv_1, dt_inv_4 and dt_buf_1 with the model match the extracted cells in FO4 delay within 5 %} -body {
    set folder [scratch fo4]
    set beyond {}
    foreach corner $islands::check_corners {
        foreach row [islands::check_corner $folder $corner] {
            lassign $row cell edge extracted schematic error pass
            puts [format "fo4: %s %s %s extracted %.2f ns schematic %.2f ns %+.2f %%" $corner $cell $edge \
                [expr {$extracted * 1e9}] [expr {$schematic * 1e9}] [expr {$error * 100}]]
            if {!$pass} { lappend beyond "$corner $cell $edge" }
        }
    }
    set beyond
} -result {}

cleanupTests
