# Cell and corner lists for make
# A cell with a characterisation description has logic; one without is a fill.

source [file join [file dirname [file normalize [info script]]] common.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set kind [lindex $argv 0]
if {$argc != 1 || $kind ni {cells logic fills corners}} { fail "usage: tclsh scripts/lists.tcl cells|logic|fills|corners" }

switch -- $kind {
    corners { set names [dict keys [read_corners [file join $root signoff reed_slice.limits.toml]]] }
    cells { set names [library_cells] }
    logic { set names [lmap cell [library_cells] { expr {[file exists [file join $root cells $cell $cell.char]] ? $cell : [continue]} }] }
    fills { set names [lmap cell [library_cells] { expr {[file exists [file join $root cells $cell $cell.char]] ? [continue] : $cell} }] }
}
if {[llength $names] == 0} { fail "no $kind found" }
puts [join $names " "]
