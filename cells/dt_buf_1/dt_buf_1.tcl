# dt_buf_1 drawing script
# Writes cells/dt_buf_1/dt_buf_1.mag; run with make layout.

source [file join [file dirname [info script]] .. .. layout bands.tcl]

set cell  dt_buf_1
set width 7.82

# Devices
set wn 0.64
set wp 1.00
set n_y1 1.54
set n_y2 [expr {$n_y1 + $wn}]
set p_y1 8.55
set p_y2 [expr {$p_y1 + $wp}]
set strip 0.10

# Each stage is the dt_inv_1 stage moved right by its offset
set offsets {0 3.30}

drc off
load $cell -silent
select top cell
erase *

draw_rails $width
draw_dnwell_band $width

# One DT inverter stage: hole, island, both devices, their body ties and the gate contact
proc draw_stage {x0 n_y1 n_y2 p_y1 p_y2} {
    set gate_x1 [expr {$x0 + 2.445}]
    set gate_x2 [expr {$gate_x1 + $band::gate_length}]
    set diff_x1 [grid [expr {$gate_x1 - 0.305}]]
    set diff_x2 [grid [expr {$gate_x2 + 0.305}]]
    set source_x [grid [expr {$gate_x1 - 0.075 - $band::cut / 2.0}]]
    set drain_x  [grid [expr {$gate_x2 + 0.075 + $band::cut / 2.0}]]
    set tie_x [expr {$x0 + 1.645}]
    set strip 0.10

    # Isolated p-well hole, its right edge 0.48 past the n+ diffusion
    draw_pwell_hole [expr {$x0 + $band::hole_inset}] [expr {$x0 + 3.40}]

    # DT nfet, body tie to the gate on its left
    rect ndiff $diff_x1 $n_y1 $diff_x2 $n_y2
    rect poly $gate_x1 [expr {$n_y1 - 0.15}] $gate_x2 [expr {$p_y2 + 0.15}]
    rect nmoslvt $gate_x1 $n_y1 $gate_x2 $n_y2
    cut_column ndc $source_x $n_y1 $n_y2 2
    cut_column ndc $drain_x $n_y1 $n_y2 2
    rect psd [expr {$tie_x - 0.205}] 1.475 [expr {$tie_x + 0.205}] 2.245
    cut_column psc $tie_x 1.475 2.245 2

    # DT pfet in its own nwell island, body tie to the gate on its left
    rect nwell [expr {$x0 + 1.19}] 8.30 [expr {$x0 + 3.17}] 9.80
    rect pdiff $diff_x1 $p_y1 $diff_x2 $p_y2
    rect pmos $gate_x1 $p_y1 $gate_x2 $p_y2
    cut_column pdc $source_x $p_y1 $p_y2 2
    cut_column pdc $drain_x $p_y1 $p_y2 2
    rect nsd [expr {$tie_x - 0.205}] 8.665 [expr {$tie_x + 0.205}] 9.435
    cut_column nsc $tie_x 8.665 9.435 2

    # Gate contact in the substrate gap
    rect poly [expr {$x0 + 1.90}] 5.78 $gate_x2 6.47
    cut_column pc [expr {$x0 + 2.05}] 5.78 6.47 2

    # Input strip through both ties and the gate contact, output strip, source strips to the rails
    rect locali [expr {$tie_x - $strip}] 1.515 [expr {$tie_x + $strip}] 9.395
    rect locali [expr {$tie_x - $strip}] 5.78 [expr {$x0 + 2.155}] 6.47
    rect locali [expr {$drain_x - $strip}] 1.515 [expr {$drain_x + $strip}] 9.395
    rect locali [expr {$source_x - $strip}] 0 [expr {$source_x + $strip}] [expr {$n_y2 + 0.025}]
    rect locali [expr {$source_x - $strip}] [expr {$p_y1 + 0.155}] [expr {$source_x + $strip}] $band::pitch
    return [list $tie_x $drain_x]
}

set columns {}
foreach x0 $offsets {
    lappend columns [draw_stage $x0 $n_y1 $n_y2 $p_y1 $p_y2]
}
lassign [lindex $columns 0] input_x inner_x
lassign [lindex $columns 1] - output_x

# Join the first output to the second gate contact
rect locali [expr {$inner_x - $strip}] 5.78 [expr {[lindex $offsets 1] + 1.645}] 6.47

# Ring tie to VPWR and substrate tie to VGND
set ring_x 6.80
rect nsd [expr {$ring_x - 0.205}] 2.90 [expr {$ring_x + 0.205}] 3.67
cut_column nsc $ring_x 2.90 3.67 2
rect locali [expr {$ring_x - $strip}] 2.87 [expr {$ring_x + $strip}] $band::pitch
rect psd 0.35 5.00 0.76 5.77
cut_column psc 0.555 5.00 5.77 2
rect locali [expr {0.555 - $strip}] 0 [expr {0.555 + $strip}] 5.80

# Ports
port_label A locali [expr {$input_x - $strip}] 4.00 [expr {$input_x + $strip}] 4.40 1 signal input
port_label X locali [expr {$output_x - $strip}] 4.00 [expr {$output_x + $strip}] 4.40 2 signal output
rail_ports $width 3

fix_outline $width
select top cell
save [file join [file dirname [info script]] $cell.mag]
puts "wrote $cell.mag"
quit -noprompt
