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

# One figure of the spec/values.csv that signoff sim leaves, or an error naming what is missing
proc sim_value {path row where} {
    if {![file isfile $path]} { error "signoff sim left no $path" }
    set lines [split [string trim [slurp $path]] "\n"]
    set header [split [lindex $lines 0] ,]
    foreach column {row where value unit netlist} {
        if {[set index($column) [lsearch -exact $header $column]] < 0} { error "$path has no $column column" }
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields $index(row)] ne $row || [lindex $fields $index(where)] ne $where} { continue }
        set value [lindex $fields $index(value)]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} { error "$path gives $row at $where as '$value', which is not a number" }
        if {[lindex $fields $index(unit)] ne "%" || [lindex $fields $index(netlist)] ne "layout"} {
            error "$path gives $row at $where in [lindex $fields $index(unit)] on the [lindex $fields $index(netlist)] netlist, not in % on the layout"
        }
        return $value
    }
    error "$path has no $row at $where"
}

test layout-levels-1 {the schematic sizing bench and the extracted level bench agree on dt_inv_1 at fs_070C_0v45} -body {
    # The sizing bench is a second simulation of the level figure: a hand-written netlist with
    # junction geometry, its input driven as the level bench drives it, against Magic's extraction
    # run by the signoff bench. signoff's figure is the worse of the two levels, so it is held to
    # the worse schematic level.
    set folder [scratch layout-levels]
    lassign [run tclsh [file join $::root scripts corner_header.tcl] fs_070C_0v45 [file join $folder corner.sp]] status
    set here [pwd]
    cd $folder
    lassign [run ngspice -b [file join $::root benches dt_inv_1_sizing.sp]] status sizing
    cd $::root

    # Run signoff sim under a copy of the configuration with a name of its own, so that its folder is
    # not the one that make datasheets reads, and remove the old table, so that a run that writes
    # none cannot pass on it
    set config [file join $folder reed_slice_layout_test.toml]
    if {![regsub -line {^name = "reed_slice"$} [slurp [file join $::root signoff reed_slice.toml]] {name = "reed_slice_layout_test"} text]} {
        error "signoff/reed_slice.toml has no line name = \"reed_slice\""
    }
    spill $config $text
    set values [file join $::root build signoff reed_slice_layout_test.sim.levels spec values.csv]
    file delete $values
    run signoff sim $config levels --corner fs_070C_0v45
    cd $here
    set layout [sim_value $values levels_dt_inv_1 fs_070C_0v45]

    set schematic [slurp [file join $::root cells dt_inv_1 dt_inv_1.cdl]]
    if {![regexp -line {^MN0 .* w=(\S+)} $schematic -> wn] || ![regexp -line {^MP0 .* w=(\S+)} $schematic -> wp]} {
        error "no MN0 or MP0 width in cells/dt_inv_1/dt_inv_1.cdl"
    }
    if {![regexp "wn = $wn wp = $wp high_pct = \\S+ low_pct = \\S+ driven_high_pct = (\\S+) driven_low_pct = (\\S+)" $sizing -> high low]} {
        error "the sizing bench printed no line for wn = $wn wp = $wp"
    }
    set worse [expr {max($high, $low)}]
    puts "schematic with the input driven: high $high % low $low % (worse $worse %); extracted $layout %"
    expr {abs($layout / $worse - 1) < 0.02}
} -result 1

cleanupTests
