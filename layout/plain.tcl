# reed-slice plain inverter drawing procedures

# Plain-device geometry in um, up from the VGND edge
namespace eval plain {
    variable pitch       0.49
    variable reach       0.145
    variable gate_offset 0.16
    variable gate_over   0.15
    variable strip       0.10
    variable li_space    0.19
    variable p_high      3.68
    variable n_low       4.62
    variable bar_low     4.00
    variable bar_high    4.20
    variable drain_low   2.20
    variable drain_high  2.40
    variable input_low   1.515
    variable input_high  9.395
}

# Columns of a plain inverter whose input strip is at x0: the nfet's source column, then the shared
# output column and the rest of the pfet columns
proc plain_columns {x0 p_fingers} {
    set n_source [grid [expr {$x0 + 2 * $plain::strip + $plain::li_space}]]
    set columns {}
    for {set k 0} {$k <= $p_fingers} {incr k} {
        lappend columns [grid [expr {$n_source + ($k + 1) * $plain::pitch}]]
    }
    list $n_source $columns
}

# Gate of the finger right of a column
proc plain_gate {x} {
    set x1 [grid [expr {$x + $plain::gate_offset}]]
    list $x1 [grid [expr {$x1 + $band::gate_length}]]
}

# Plain inverter with its input strip at x0: pfet fingers in the upper ring part, their body the
# ring nwell on VPWR, and one nfet finger in the substrate gap, its body the substrate on VGND.
# The nfet's drain column is the pfet's first column, so one strip is the output. The pfet
# columns alternate from a drain on the left: drains are joined by a bar under the pfets and
# sources run up to VPWR past the nfet, whose source runs down to VGND left of the pfets. All
# gates meet a poly bar between the devices, contacted at the input strip. The contact counts come
# from pass_cuts and cut_reach of transmission.tcl, which the caller sources. Returns the x of the
# input strip, of the output strip and of the last pfet column.
proc draw_plain_inverter {x0 p_fingers p_width n_width} {
    lassign [plain_columns $x0 $p_fingers] n_source columns
    set output [lindex $columns 0]
    set last [lindex $columns end]
    set strip $plain::strip
    set p_low [expr {$plain::p_high - $p_width}]
    set n_high [expr {$plain::n_low + $n_width}]
    set p_cuts [pass_cuts $p_width]
    set n_cuts [pass_cuts $n_width]
    lassign [cut_reach $p_low $plain::p_high $p_cuts] p_cut_low p_cut_high
    lassign [cut_reach $plain::n_low $n_high $n_cuts] n_cut_low n_cut_high

    # Pfet fingers on one diffusion
    rect pdiff [expr {$output - $plain::reach}] $p_low [expr {$last + $plain::reach}] $plain::p_high
    foreach x [lrange $columns 0 end-1] {
        lassign [plain_gate $x] x1 x2
        rect pmos $x1 $p_low $x2 $plain::p_high
        rect poly $x1 [expr {$p_low - $plain::gate_over}] $x2 $plain::bar_high
    }
    foreach x $columns {
        cut_column pdc $x $p_low $plain::p_high $p_cuts
    }

    # Nfet finger
    lassign [plain_gate $n_source] n_x1 n_x2
    rect ndiff [expr {$n_source - $plain::reach}] $plain::n_low [expr {$output + $plain::reach}] $n_high
    rect nmoslvt $n_x1 $plain::n_low $n_x2 $n_high
    rect poly $n_x1 $plain::bar_low $n_x2 [expr {$n_high + $plain::gate_over}]
    foreach x [list $n_source $output] {
        cut_column ndc $x $plain::n_low $n_high $n_cuts
    }

    # Gate bar and its contact on the input strip
    set half [expr {$band::cut / 2.0 + 0.05}]
    set middle [expr {($plain::bar_low + $plain::bar_high) / 2.0}]
    set pad_low [expr {$middle - 0.345}]
    set pad_high [expr {$middle + 0.345}]
    rect poly [expr {$x0 - $half}] $plain::bar_low [lindex [plain_gate [lindex $columns end-1]] 1] $plain::bar_high
    rect poly [expr {$x0 - $half}] $pad_low [expr {$x0 + $half}] $pad_high
    cut_column pc $x0 $pad_low $pad_high 2
    rect locali [expr {$x0 - $strip}] $plain::input_low [expr {$x0 + $strip}] $plain::input_high

    # Nfet source down to VGND, and the output strip from the drain bar to the nfet's drain
    rect locali [expr {$n_source - $strip}] 0 [expr {$n_source + $strip}] [expr {$n_cut_high + 0.08}]
    rect locali [expr {$output - $strip}] $plain::drain_low [expr {$output + $strip}] [expr {$n_cut_high + 0.08}]

    # Pfet columns: drains down to the bar, sources up to VPWR
    set k 0
    foreach x $columns {
        if {$k % 2} {
            rect locali [expr {$x - $strip}] [expr {$p_cut_low - 0.08}] [expr {$x + $strip}] $band::pitch
        } else {
            rect locali [expr {$x - $strip}] $plain::drain_low [expr {$x + $strip}] [expr {$p_cut_high + 0.08}]
            set last_drain $x
        }
        incr k
    }
    rect locali [expr {$output - $strip}] $plain::drain_low [expr {$last_drain + $strip}] $plain::drain_high
    return [list $x0 $output $last]
}
