# Vertical bipolar report

set here [file dirname [file normalize [info script]]]
source [file join $here .. common.tcl]
source [file join $here estimate.tcl]
set root [file dirname [file dirname $here]]

if {[llength $argv] != 1} { fail "usage: tclsh scripts/bipolar/report.tcl OUTPUT" }
set output [lindex $argv 0]
set corners [dict keys [read_corners [file join $root signoff reed_slice.limits.toml]]]
if {[llength $corners] == 0} { fail "the limits name no corner" }

# Read each corner's figures
set results {}
set cells {}
foreach corner $corners {
    set path [file join $root build bipolar $corner.tcl]
    if {![file readable $path]} { fail "no bipolar estimate at $path (run make bipolar)" }
    set result [read_text $path]
    if {[catch {dict get $result cells} found] || [dict size $found] == 0} { fail "$path lists no cells" }
    dict set results $corner $found
    if {[catch {dict get $result references} references] || [dict size $references] == 0} { fail "$path names no reference bipolars" }
    foreach cell [dict keys $found] { if {$cell ni $cells} { lappend cells $cell } }
}
set cells [lsort $cells]

# Format a share of leakage in percent with two significant figures
proc percent {share} {
    set value [expr {100.0 * $share}]
    if {$value >= 10} { return [format %.0f $value] }
    if {$value < 0.01} { return "below 0.01" }
    return [format %.2g $value]
}

# Table rows: the worst vector's share and the mean share of each cell at each corner
set rows {}
foreach cell $cells {
    set row [list $cell]
    foreach corner $corners {
        if {![dict exists $results $corner $cell]} { fail "the estimate at $corner has no $cell" }
        set figures [dict get $results $corner $cell]
        foreach key {devices vectors worst_share mean_share} {
            if {![dict exists $figures $key]} { fail "the estimate of $cell at $corner has no $key" }
        }
        if {[dict get $figures devices] == 0} {
            lappend row "no DT device"
        } else {
            lappend row "[percent [dict get $figures worst_share]] / [percent [dict get $figures mean_share]]"
        }
    }
    lappend rows $row
}

# Name the kit's references and their emitters, as the last corner read them from the kit
set described {}
dict for {kind shapes} $references {
    set family [regsub {_W\d+p\d+L\d+p\d+$} [dict get [lindex $shapes 0] name] ""]
    set sizes [lmap shape $shapes { format "%.2f x %.2f um" [dict get $shape width] [dict get $shape length] }]
    lappend described "$family with emitters of [join $sizes " and "]"
}

set title "Vertical bipolar estimate"
set lines [list $title [string repeat - [string length $title]] ""]
lappend lines {*}[split [string map [list @REFERENCES@ [join $described ", "]] [string trim {
Each DT device forms a vertical bipolar transistor in its well. In a DT nfet, the n+ source
and drain, the isolated p-well and the deep nwell on VPWR make an NPN. In a DT pfet, the p+ source
and drain, the nwell island and the substrate on VGND make a PNP. Whenever the gate and body of a DT
device are forward-biased against its source or drain, that transistor carries a collector current
from VPWR to VGND. The kit's MOS models and Magic's extraction both leave the transistor out, so
Liberty leakage leaves its current out too. Liberty stays that of the extracted netlist, because the
extracted netlist is what signoff simulates again.

``make bipolar`` estimates the current in one ngspice session for each corner, and the flops in a
second. Each cell is held at its DC operating point in every input vector, with its inputs at 0 V or
the supply and its outputs unloaded, which is the state in which its leakage is characterised. A
flop is held in every input vector with each stored value, its nodes set to that state by .nodeset,
and the estimate fails unless its output settles within 10 % of the supply from the stored value.
Each source and drain of a DT
device is taken as an emitter. The kit's two sizes of each transistor (@REFERENCES@) are
simulated at that junction's bias and the corner's temperature. Their
collector currents are split into an area part and a perimeter part, which are scaled to the
junction's area and perimeter in the extracted netlist. The collector power is the supply times the
cell's summed collector current, and it is given below as a share of the cell's Liberty leakage in
the same input state.

The figure is an estimate within about a factor of 2. The kit's models describe drawn bipolars with
their own base and collector contacts, not a MOS source or drain inside a DT well, and the scaling
reaches junctions with more perimeter for their area than either model has. Each entry of the table
gives the share of the worst input vector and then the mean share over all input vectors, both in
percent; a flop's vectors are its states, each an input vector with a stored value. The figures of
every vector and junction are in build/bipolar/CORNER.tcl.
}]] "\n"]
lappend lines "" ".. list-table::" "   :header-rows: 1" ""
foreach row [concat [list [concat Cell $corners]] $rows] {
    lappend lines "   * - [lindex $row 0]"
    foreach entry [lrange $row 1 end] { lappend lines "     - $entry" }
}
lappend lines ""

file mkdir [file dirname $output]
set handle [open $output w]
puts -nonewline $handle [join $lines "\n"]
close $handle
puts "bipolar report: wrote $output ([llength $cells] cells, [llength $corners] corners)"
