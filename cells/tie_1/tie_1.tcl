# tie_1 drawing script
# Writes cells/tie_1/tie_1.mag; run with make layout.
# The devices are those of dt_inv_1, split: the DT nfet's gate and body are on VPWR and its drain
# is LO, the DT pfet's gate and body are on VGND and its drain is HI. A plain pfet on VPWR could
# not hold HI within 10 % of the rail under one DT input at sf_070C_0v45.

source [file join [file dirname [info script]] .. .. layout bands.tcl]

set cell  tie_1
set width 4.60
set ring_x 3.955

start_cell $cell
draw_rails $width
draw_dnwell_band $width
set g [dt_stage_geometry 0]

# DT nfet in the p-well hole, gate and body tie on VPWR
draw_dt_nfet $g [expr {$width - $band::hole_inset}]
rect poly [dict get $g gate_x1] [expr {[dict get $g n_y1] - 0.15}] [dict get $g gate_x2] 6.47
draw_gate_contact $g 5.78 6.47

# DT pfet in its own nwell island, gate and body tie on VGND
draw_dt_pfet $g
rect poly [dict get $g gate_x1] 7.55 [dict get $g gate_x2] [expr {[dict get $g p_y2] + 0.15}]
draw_gate_contact $g 7.55 8.24

# Ring tie to VPWR and substrate tie to VGND, whose strip also reaches the pfet's gate and body
draw_ring_tie $ring_x
draw_substrate_tie 7.73

dict with g {
    # Local interconnect: VPWR for the nfet's gate and body
    rect locali [expr {$tie_x - $strip}] 1.515 [expr {$tie_x + $strip}] 7.10
    rect locali [expr {$tie_x - $strip}] 5.78 $contact_strip_x 6.47
    rect locali [expr {$tie_x - $strip}] 6.90 [expr {$ring_x + $strip}] 7.10

    # Local interconnect: VGND for the pfet's gate and body
    rect locali [expr {$tie_x - $strip}] 7.53 [expr {$tie_x + $strip}] 9.395
    rect locali [expr {$tie_x - $strip}] 7.53 $contact_strip_x 8.26
    rect locali [expr {0.555 - $strip}] 7.53 [expr {$tie_x + $strip}] 7.73

    # Local interconnect: sources and outputs
    rect locali [expr {$source_x - $strip}] 0 [expr {$source_x + $strip}] [expr {$n_y2 + 0.025}]
    rect locali [expr {$drain_x - $strip}] 1.515 [expr {$drain_x + $strip}] 4.40
    rect locali [expr {$drain_x - $strip}] 7.40 [expr {$drain_x + $strip}] 9.395
    rect locali [expr {$source_x - $strip}] [expr {$p_y1 + 0.155}] [expr {$source_x + $strip}] $band::pitch

    # Ports
    port_label HI locali [expr {$drain_x - $strip}] 7.60 [expr {$drain_x + $strip}] 8.00 1 signal output
    port_label LO locali [expr {$drain_x - $strip}] 4.00 [expr {$drain_x + $strip}] 4.40 2 signal output
}
rail_ports $width 3

finish_cell $cell $width
