# tg_xor2_1 drawing script
# Writes cells/tg_xor2_1/tg_xor2_1.mag; run with make layout.

source [file join [file dirname [info script]] .. .. layout bands.tcl]
source [file join [file dirname [info script]] .. .. layout transmission.tcl]

set cell  tg_xor2_1
set width [expr {26 * $band::site}]
set strip 0.10

start_cell $cell
draw_rails $width
draw_dnwell_band $width

# Inverter A to an: nfet 0.42 um and pfet 0.64 um, at the left edge
lassign [draw_dt_stage 0 3.40 0.42 0.64] a_x an_x
set inverter [dt_stage_geometry 0 0.42 0.64]

# Select inverter B to bn: nfet 0.42 um and pfet 0.64 um, 3.30 um right of the first
set select [draw_select_stage 3.30 6.70 0.42 0.64 straight]

# Output inverter m to X at dt_inv_1 sizes, right of the pass gates
set c0 [first_pass_column $select]
set output_x0 [split_stage_x0 [pass_geometry $c0]]
lassign [draw_split_stage $output_x0 [expr {$output_x0 + 3.40}]] x_x m_end

# Pass gates: an through pfets on B and an nfet on bn, A through pfets on bn and an nfet on B
set pass [draw_pass_gates $c0 $select $m_end]
set columns [dict get $pass columns]

# Join an to the first pfet column on poly under the select inverter, below the holes
set jumper_low  0.33
set jumper_high 1.02
draw_jumper_end $an_x $jumper_low $jumper_high
draw_jumper_end $c0 $jumper_low $jumper_high
rect poly $an_x $jumper_low $c0 [expr {$jumper_low + $band::gate_length}]
rect locali [expr {$an_x - $strip}] $jumper_low [expr {$an_x + $strip}] 1.515
rect locali [expr {$c0 - $strip}] $jumper_low [expr {$c0 + $strip}] $pass::p_high

# Join A to the nfet's A column on poly from the inverter's gate, above the islands
set a_column [lindex $columns 4]
set top_low  9.57
set top_high 10.26
set gate_top [expr {$top_low + $band::gate_length}]
rect poly [dict get $inverter gate_x1] [expr {[dict get $inverter p_y2] + 0.15}] [dict get $inverter gate_x2] $gate_top
rect poly [dict get $inverter gate_x1] $top_low $a_column $gate_top
draw_jumper_end $a_column $top_low $top_high
rect locali [expr {$a_column - $strip}] $pass::n_low [expr {$a_column + $strip}] $top_high

# Ring tie to VPWR and substrate tie to VGND, both left of the input inverter
draw_ring_tie 1.05
draw_substrate_tie

# Ports
set b_x [dict get $select tie_x]
port_label A locali [expr {$a_x - $strip}] 4.00 [expr {$a_x + $strip}] 4.40 1 signal input
port_label B locali [expr {$b_x - $strip}] 4.00 [expr {$b_x + $strip}] 4.40 2 signal input
port_label X locali [expr {$x_x - $strip}] 4.00 [expr {$x_x + $strip}] 4.40 3 signal output
rail_ports $width 4

finish_cell $cell $width
