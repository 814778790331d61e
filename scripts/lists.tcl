# Cell and corner lists for make
# A cell with a characterisation description has logic; one without is a fill. A flop's
# description gives a clock, and a library may have no flop.

source [file join [file dirname [file normalize [info script]]] common.tcl]

set kind [lindex $argv 0]
if {$argc != 1 || $kind ni {cells logic flops fills corners}} { fail "usage: tclsh scripts/lists.tcl cells|logic|flops|fills|corners" }

switch -- $kind {
    corners { set names [chosen_corners {}] }
    cells { set names [library_cells] }
    logic { set names [described_cells] }
    flops {
        puts [join [flop_cells] " "]
        exit 0
    }
    fills {
        set logic [described_cells]
        set names [lmap cell [library_cells] { expr {$cell in $logic ? [continue] : $cell} }]
    }
}
if {[llength $names] == 0} { fail "no $kind found" }
puts [join $names " "]
