# dt_inv_4 drawing script
# Writes cells/dt_inv_4/dt_inv_4.mag; run with make layout.

source [file join [file dirname [info script]] .. .. layout bands.tcl]

set cell  dt_inv_4
set width 5.98

start_cell $cell
draw_rails $width
draw_dnwell_band $width

# One DT stage of four fingers: nfet 4 x 0.64 um and pfet 4 x 1.00 um, all 0.17 um long
lassign [draw_dt_fingered_stage 0 4 [expr {$width - $band::hole_inset}]] input_x output_x

# Ring tie to VPWR and substrate tie to VGND
draw_ring_tie [expr {$width - 0.645}]
draw_substrate_tie

# Ports
set strip 0.10
port_label A locali [expr {$input_x - $strip}] 4.00 [expr {$input_x + $strip}] 4.40 1 signal input
port_label Y locali [expr {$output_x - $strip}] 4.00 [expr {$output_x + $strip}] 4.40 2 signal output
rail_ports $width 3

finish_cell $cell $width
