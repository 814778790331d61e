# tie_1 drawing script
# Writes cells/tie_1/tie_1.mag; run with make layout.

source [file join [file dirname [info script]] .. .. layout bands.tcl]

set cell  tie_1
set width 3.22

# Strip columns: VGND on the left, VPWR on the right, the outputs between
set ground_x 1.15
set power_x  2.13
set output_x 1.64
set strip 0.10
set w 0.64

# Plain nfet in the substrate gap, source on VGND, gate on VPWR
set n_gate_x1 [expr {$ground_x + 0.075 + $band::cut / 2.0}]
set n_gate_x2 [expr {$n_gate_x1 + $band::gate_length}]
set n_y1 4.70
set n_y2 [expr {$n_y1 + $w}]

# Plain pfet in the upper ring part, source on VPWR, gate on VGND
set p_gate_x2 [expr {$power_x - 0.075 - $band::cut / 2.0}]
set p_gate_x1 [expr {$p_gate_x2 - $band::gate_length}]
set p_y1 2.84
set p_y2 [expr {$p_y1 + $w}]

drc off
load $cell -silent
select top cell
erase *

# Rails and the deep nwell band, whose ring nwell covers the whole band
draw_rails $width
draw_dnwell_band $width

# Pfet, with its gate contact below it on the VGND strip
rect pdiff [grid [expr {$p_gate_x1 - 0.305}]] $p_y1 [grid [expr {$p_gate_x2 + 0.305}]] $p_y2
rect pmos $p_gate_x1 $p_y1 $p_gate_x2 $p_y2
rect poly $p_gate_x1 1.60 $p_gate_x2 [expr {$p_y2 + 0.15}]
cut_column pdc $power_x $p_y1 $p_y2 2
cut_column pdc $output_x $p_y1 $p_y2 2
rect poly 0.985 1.60 $p_gate_x2 2.29
cut_column pc $ground_x 1.60 2.29 2

# Nfet, with its gate contact above it on the VPWR strip
rect ndiff [grid [expr {$n_gate_x1 - 0.305}]] $n_y1 [grid [expr {$n_gate_x2 + 0.305}]] $n_y2
rect nmoslvt $n_gate_x1 $n_y1 $n_gate_x2 $n_y2
rect poly $n_gate_x1 [expr {$n_y1 - 0.15}] $n_gate_x2 6.39
cut_column ndc $ground_x $n_y1 $n_y2 2
cut_column ndc $output_x $n_y1 $n_y2 2
rect poly $n_gate_x1 5.70 [expr {$power_x + 0.165}] 6.39
cut_column pc $power_x 5.70 6.39 2

# Ring tie to VPWR below the pfet and substrate tie to VGND beside the nfet gate contact
rect nsd [expr {$power_x - 0.205}] 0.40 [expr {$power_x + 0.205}] 1.17
cut_column nsc $power_x 0.40 1.17 2
rect psd 0.35 5.90 0.76 6.67
cut_column psc 0.555 5.90 6.67 2

# Local interconnect
rect locali [expr {$ground_x - $strip}] 0 [expr {$ground_x + $strip}] [expr {$n_y2 + 0.025}]
rect locali [expr {$power_x - $strip}] 0.37 [expr {$power_x + $strip}] $band::pitch
rect locali [expr {$output_x - $strip}] 2.00 [expr {$output_x + $strip}] 3.90
rect locali [expr {$output_x - $strip}] 4.30 [expr {$output_x + $strip}] 6.60
rect locali [expr {0.555 - $strip}] 0 [expr {0.555 + $strip}] 6.70

# Ports
port_label HI locali [expr {$output_x - $strip}] 3.20 [expr {$output_x + $strip}] 3.60 1 signal output
port_label LO locali [expr {$output_x - $strip}] 5.80 [expr {$output_x + $strip}] 6.20 2 signal output
rail_ports $width 3

fix_outline $width
select top cell
save [file join [file dirname [info script]] $cell.mag]
puts "wrote $cell.mag"
quit -noprompt
