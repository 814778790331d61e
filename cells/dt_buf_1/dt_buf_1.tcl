# dt_buf_1 drawing script
# Writes cells/dt_buf_1/dt_buf_1.mag; run with make layout.

source [file join [file dirname [info script]] .. .. layout bands.tcl]

set cell  dt_buf_1
set width 7.82

start_cell $cell
draw_rails $width
draw_dnwell_band $width

# Two DT stages, the second 3.30 um to the right; each hole ends 0.48 um past its n+ diffusion
lassign [draw_dt_stage 0 3.40] input_x inner_x
lassign [draw_dt_stage 3.30 6.70] second_x output_x

# Join the first output to the second gate contact
set strip 0.10
rect locali [expr {$inner_x - $strip}] 5.78 $second_x 6.47

# Ring tie to VPWR and substrate tie to VGND
draw_ring_tie 6.80
draw_substrate_tie

# Ports
port_label A locali [expr {$input_x - $strip}] 4.00 [expr {$input_x + $strip}] 4.40 1 signal input
port_label X locali [expr {$output_x - $strip}] 4.00 [expr {$output_x + $strip}] 4.40 2 signal output
rail_ports $width 3

finish_cell $cell $width
