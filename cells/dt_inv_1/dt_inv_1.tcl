# dt_inv_1 drawing script
# Writes cells/dt_inv_1/dt_inv_1.mag; run with make layout.

source [file join [file dirname [info script]] .. .. layout bands.tcl]

set cell  dt_inv_1
set width 4.60

start_cell $cell
draw_rails $width
draw_dnwell_band $width

# One DT stage: nfet 0.64 um and pfet 1.00 um, both 0.17 um long
lassign [draw_dt_stage 0 [expr {$width - $band::hole_inset}]] input_x output_x

# Ring tie to VPWR and substrate tie to VGND
draw_ring_tie 3.955
draw_substrate_tie

# Ports
set strip 0.10
port_label A locali [expr {$input_x - $strip}] 4.00 [expr {$input_x + $strip}] 4.40 1 signal input
port_label Y locali [expr {$output_x - $strip}] 4.00 [expr {$output_x + $strip}] 4.40 2 signal output
rail_ports $width 3

finish_cell $cell $width
