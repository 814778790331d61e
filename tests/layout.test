# Tests of the drawing scripts and the drawn layout

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Lines of a .mag file without its timestamp, which changes on every save
proc mag_lines {path} {
    lsearch -all -inline -not -regexp [split [slurp $path] "\n"] {^timestamp }
}

test layout-generator-1 {the committed dt_inv_1.mag is what its drawing script writes} -body {
    set folder [scratch layout-generator]
    file mkdir [file join $folder cells dt_inv_1] [file join $folder layout]
    file copy [file join $::root layout bands.tcl] [file join $folder layout bands.tcl]
    file copy [file join $::root cells dt_inv_1 dt_inv_1.tcl] [file join $folder cells dt_inv_1 dt_inv_1.tcl]
    set here [pwd]
    cd $folder
    lassign [run {*}$::magic cells/dt_inv_1/dt_inv_1.tcl] status output
    cd $here
    list $status [expr {[mag_lines [file join $folder cells dt_inv_1 dt_inv_1.mag]] eq [mag_lines [file join $::root cells dt_inv_1 dt_inv_1.mag]]}]
} -result {0 1}

test layout-levels-1 {the schematic sizing bench and the extracted level bench agree on dt_inv_1 at fs_070C_0v45} -body {
    # The sizing bench is a second simulation of the level figure: a hand-written netlist with
    # junction geometry, against Magic's extraction run by the signoff bench.
    set folder [scratch layout-levels]
    lassign [run tclsh [file join $::root scripts corner_header.tcl] fs_070C_0v45 [file join $folder corner.sp]] status
    set here [pwd]
    cd $folder
    lassign [run ngspice -b [file join $::root benches dt_inv_1_sizing.sp]] status sizing
    cd $::root
    lassign [run signoff sim signoff/reed_slice.toml levels --corner fs_070C_0v45] status extracted
    cd $here
    set schematic [slurp [file join $::root cells dt_inv_1 dt_inv_1.cdl]]
    regexp -line {^MN0 .* w=(\S+)} $schematic -> wn
    regexp -line {^MP0 .* w=(\S+)} $schematic -> wp
    regexp "wn = $wn wp = $wp high_pct = (\\S+) low_pct = (\\S+)" $sizing -> schematic_high schematic_low
    regexp {dt_inv_1_high_pct=([^,\s]+), dt_inv_1_low_pct=([^,\s]+)} $extracted -> layout_high layout_low
    puts "schematic high $schematic_high low $schematic_low; extracted high $layout_high low $layout_low"
    list [expr {abs($layout_low / $schematic_low - 1) < 0.02}] [expr {abs($layout_high / $schematic_high - 1) < 0.02}]
} -result {1 1}

cleanupTests
