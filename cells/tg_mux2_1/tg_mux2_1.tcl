# tg_mux2_1 drawing script
# Writes cells/tg_mux2_1/tg_mux2_1.mag; run with make layout.

source [file join [file dirname [info script]] .. .. layout bands.tcl]
source [file join [file dirname [info script]] .. .. layout transmission.tcl]

set cell  tg_mux2_1
set width [expr {25 * $band::site}]
set strip 0.10

start_cell $cell
draw_rails $width
draw_dnwell_band $width

# Select inverter S to sb: nfet 0.42 um and pfet 0.64 um, its output strip stepped past the pass pfets
set select [draw_select_stage 0 3.40 0.42 0.64 stepped]

# First buffer stage m to mb: nfet 0.42 um and pfet 0.64 um, right of the pass gates
set c0 [first_pass_column $select]
set first_x0 [split_stage_x0 [pass_geometry $c0]]
lassign [draw_split_stage $first_x0 [expr {$first_x0 + 3.40}] 0.42 0.64] inner_x m_end

# Pass gates: A0 through pfets on S and an nfet on sb, A1 through pfets on sb and an nfet on S
set pass [draw_pass_gates $c0 $select $m_end]
set d0_x [lindex [dict get $pass columns] 2]
set d1_x [lindex [dict get $pass columns] 4]

# Second buffer stage mb to X at dt_inv_1 sizes, 3.30 um right of the first
lassign [draw_dt_stage [expr {$first_x0 + 3.30}] [expr {$first_x0 + 6.70}]] second_x output_x
rect locali [expr {$inner_x - $strip}] 5.78 $second_x 6.47

# Ring tie to VPWR and substrate tie to VGND, both left of the select inverter
draw_ring_tie 1.05
draw_substrate_tie

# Ports
set input_x [dict get $select tie_x]
port_label A0 locali [expr {$d0_x - $strip}] 4.00 [expr {$d0_x + $strip}] 4.40 1 signal input
port_label A1 locali [expr {$d1_x - $strip}] 4.00 [expr {$d1_x + $strip}] 4.40 2 signal input
port_label S locali [expr {$input_x - $strip}] 4.00 [expr {$input_x + $strip}] 4.40 3 signal input
port_label X locali [expr {$output_x - $strip}] 4.00 [expr {$output_x + $strip}] 4.40 4 signal output
rail_ports $width 5

finish_cell $cell $width
