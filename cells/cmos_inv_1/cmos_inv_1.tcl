# cmos_inv_1 drawing script

source [file join [file dirname [info script]] .. .. layout bands.tcl]
source [file join [file dirname [info script]] .. .. layout transmission.tcl]
source [file join [file dirname [info script]] .. .. layout plain.tcl]

set cell  cmos_inv_1
set width [expr {13 * $band::site}]

start_cell $cell
draw_rails $width
draw_dnwell_band $width

# Plain inverter: six pfet fingers of 1.00 um and one nfet finger of 1.89 um, all 0.17 um long
lassign [draw_plain_inverter 0.945 6 1.00 1.89] input_x output_x last_x

# Ring tie to VPWR right of the pfets, its tap 0.325 um clear of their diffusion
draw_ring_tie [expr {$last_x + 0.675}]

# Substrate tie to VGND, its strip 0.19 um left of the input strip
draw_substrate_tie

# Ports
set strip 0.10
port_label A locali [expr {$input_x - $strip}] 4.00 [expr {$input_x + $strip}] 4.40 1 signal input
port_label Y locali [expr {$output_x - $strip}] 4.00 [expr {$output_x + $strip}] 4.40 2 signal output
rail_ports $width 3

finish_cell $cell $width
