# Tests of the drawing scripts and the drawn layout

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Lines of a .mag file without its timestamp, which changes on every save
proc mag_lines {path} {
    lsearch -all -inline -not -regexp [split [slurp $path] "\n"] {^timestamp }
}

# Cells of the [library] table of the signoff configuration
proc library_cells {} {
    set section ""
    set cells {}
    set found 0
    foreach line [split [slurp [file join $::root signoff reed_slice.toml]] "\n"] {
        if {[regexp {^\s*\[([^\]]+)\]\s*$} $line -> section]} { continue }
        if {$section eq "library" && [regexp {^\s*cells\s*=\s*\[(.*)\]\s*$} $line -> items]} {
            set found 1
            foreach {- cell} [regexp -all -inline {"([^"]+)"} $items] { lappend cells $cell }
        }
    }
    if {!$found || ![llength $cells]} { error "no cells = \[...\] line with cells under \[library\] in signoff/reed_slice.toml" }
    return $cells
}

test layout-generator-1 {every committed .mag is what its drawing script writes} -body {
    set differ {}
    foreach cell [library_cells] {
        set folder [scratch layout-generator-$cell]
        file mkdir [file join $folder cells $cell]
        file copy [file join $::root layout] [file join $folder layout]
        file copy [file join $::root cells $cell $cell.tcl] [file join $folder cells $cell $cell.tcl]
        set here [pwd]
        cd $folder
        lassign [run {*}$::magic cells/$cell/$cell.tcl] status output
        cd $here
        set drawn [file join $folder cells $cell $cell.mag]
        if {$status || ![file exists $drawn]} {
            set verdict "the drawing script failed"
        } elseif {[mag_lines $drawn] ne [mag_lines [file join $::root cells $cell $cell.mag]]} {
            set verdict "the committed .mag differs"
        } else {
            set verdict "the committed .mag matches"
        }
        puts "layout-generator-1: $cell: $verdict"
        if {$verdict ne "the committed .mag matches"} { lappend differ "$cell: $verdict" }
    }
    set differ
} -result {}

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
