# DT island and wiring load of schematic benches

namespace eval islands {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Coefficients read from the kit's Magic technology file, in aF/um² and aF/um
    variable keys {
        pwell_area   {defaultoverlap pwell well dnwell dwell}
        nwell_area   {defaultareacap nwell well dnwell dwell}
        poly_area    {defaultareacap *poly active}
        poly_fringe  {defaultperimeter *poly active}
        li_area      {defaultareacap allli locali}
        li_fringe    {defaultperimeter allli locali}
        li_over_poly {defaultsideoverlap allli locali allpolynonres active}
        li_sidewall  {defaultsidewall allli locali}
    }

    # Drawing constants that the band procedures take as arguments rather than keep
    # A hole stops this far past its last n+ diffusion, as in dt_buf_1 and the TG cells; the
    # gate contact's poly pad is this tall, as draw_dt_devices draws it.
    variable hole_margin 0.48
    variable pad_height 0.69
    variable pad_left 1.90

    # A net's strip and a drain strip each run beside a rail strip across the substrate gap, two
    # sites away centre to centre, as the drawn cells place their ties and source strips
    variable neighbour_pitch 0.92

    # Source and drain reach past the gate of an outer contact column, and half a shared column
    variable outer_reach 0.305
    variable shared_reach 0.16
}

# Stop with a message that names the model
proc islands::fail {message} {
    error "islands: $message"
}

# The nominal extraction coefficients of a Magic technology file, as a dict by name
# Magic lists the nominal values first in the extract section, after a variants line that names the
# default variant (); later blocks hold the corner variants, which are not read.
proc islands::coefficients {path} {
    variable keys
    if {![file readable $path]} { fail "cannot read the technology file $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set section ""
    set nominal 0
    set found {}
    set row 0
    foreach line [split $text "\n"] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {$section eq "" && $line eq "extract"} { set section extract; continue }
        if {$section ne "extract"} { continue }
        if {$line eq "end"} { break }
        if {[regexp {^variants\s+(.*)$} $line -> names]} {
            set nominal [expr {[lsearch -exact [split [string map {" " ""} $names] ,] ()] >= 0}]
            continue
        }
        if {!$nominal} { continue }
        set words [regexp -all -inline {\S+} $line]
        dict for {name key} $keys {
            if {[dict exists $found $name]} { continue }
            set count [expr {$name eq "li_sidewall" ? 2 : 1}]
            if {[lrange $words 0 end-$count] ne $key} { continue }
            set values [lrange $words end-[expr {$count - 1}] end]
            foreach value $values {
                if {![string is double -strict $value] || $value <= 0} {
                    fail "$path line $row gives [join $key] a value that is no positive number: $value"
                }
            }
            dict set found $name [lmap value $values { expr {double($value)} }]
        }
    }
    if {$section eq ""} { fail "$path has no extract section" }
    dict for {name key} $keys {
        if {![dict exists $found $name]} { fail "$path gives no nominal [join $key]" }
    }
    return $found
}

# The kit's technology file
proc islands::kit_tech {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
    return [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
}

# Geometry of one DT stage from the band procedures of layout/bands.tcl, read in an interpreter of
# its own so that their drawing procedures stay apart from the caller's
proc islands::stage {wn wp} {
    variable root
    set band [interp create]
    $band eval [list source [file join $root layout bands.tcl]]
    set g [$band eval [list dt_stage_geometry 0 $wn $wp]]
    foreach name {pitch dnwell_top ring_over hole_inset hole_low hole_high gate_length} {
        dict set g band_$name [$band eval [list set band::$name]]
    }
    interp delete $band
    return $g
}

# Load of the band plan in fF, linear in the fingers of a net, from the coefficients and the
# geometry of a dt_inv_1 stage:
#   pwell_first, pwell_finger   p-well hole over the deep nwell (VPWR), first and each further nfet
#   nwell_first, nwell_finger   nwell island over the substrate (VGND), first and each further pfet
#   wire_vgnd, wire_vpwr        the net's li1 strip, one poly gate line and the gate contact's pad
#                               over the substrate gap and over the ring
#   column_vgnd, column_vpwr    each further poly gate line, one edge free, and its share of the pad
#   couple_first, couple_finger an inverter's first gate line beside its drain strip, and each
#                               further one, which shares a drain strip with its neighbour
#   drain_vgnd, drain_vpwr      an inverter's first drain strip, one edge free
# A net's li1 strip also couples by its sidewall to a VGND strip beside it across the substrate gap,
# and a drain strip to a VPWR strip. Magic takes a sidewall's coupling as the coefficient times the
# run over the spacing plus the offset.
proc islands::figures {coefficients} {
    variable neighbour_pitch
    variable hole_margin
    variable pad_height
    variable pad_left
    set g [stage 0.64 1.0]
    dict with g {}
    dict with coefficients {}
    set pitch [expr {$drain_x - $source_x}]
    set ring_top [expr {$band_dnwell_top + $band_ring_over}]
    lassign $island island_x1 island_y1 island_x2 island_y2
    set over_ring [expr {$ring_top - $band_hole_high}]
    set over_gap [expr {$island_y1 - $ring_top}]
    set hole_height [expr {$band_hole_high - $band_hole_low}]
    set island_height [expr {$island_y2 - $island_y1}]
    set length $band_gate_length
    set strip_width [expr {2 * $strip}]

    # Islands
    set hole_width [expr {$diff_x2 + $hole_margin - $band_hole_inset}]
    set figures [dict create \
        pwell_first [expr {$hole_width * $hole_height * $pwell_area}] \
        pwell_finger [expr {$pitch * $hole_height * $pwell_area}] \
        nwell_first [expr {($island_x2 - $island_x1) * $island_height * $nwell_area}] \
        nwell_finger [expr {$pitch * $island_height * $nwell_area}]]

    # Wiring across the band plan: a strip of width w and both edges free, per um of its run
    set poly_line [expr {$length * $poly_area + 2 * $poly_fringe}]
    set column_line [expr {$length * $poly_area + $poly_fringe}]
    set li_line [expr {$strip_width * $li_area + 2 * $li_fringe}]
    lassign $li_sidewall sidewall offset
    set beside [expr {$sidewall / ($neighbour_pitch - $strip_width + $offset)}]
    set pad_width [expr {$gate_x1 - $pad_left}]
    set pad [expr {$pad_width * $pad_height * $poly_area + 2 * $pad_width * $poly_fringe}]
    set column_pad [expr {($pitch - $length) * $pad_height * $poly_area + 2 * ($pitch - $length) * $poly_fringe}]

    # A further finger's gate line faces a contact column on one side, whose strip takes that fringe
    dict set figures wire_vgnd [expr {$over_gap * ($poly_line + $li_line + $beside) + $pad}]
    dict set figures wire_vpwr [expr {$over_ring * ($poly_line + $li_line)}]
    dict set figures column_vgnd [expr {$over_gap * $column_line + $column_pad}]
    dict set figures column_vpwr [expr {$over_ring * $column_line}]

    # Inverter stages: gate beside drain between the diffusions, and the drain strip's free edge
    # A drain strip between two gate lines divides its fringe between them.
    set drain_line [expr {$strip_width * $li_area + $li_fringe}]
    dict set figures couple_first [expr {($p_y1 - $n_y2) * $li_over_poly}]
    dict set figures couple_finger [expr {($p_y1 - $n_y2) * $li_over_poly / 2}]
    dict set figures drain_vgnd [expr {$over_gap * $drain_line}]
    dict set figures drain_vpwr [expr {$over_ring * $drain_line + $over_gap * $beside}]

    # Convert aF to fF
    dict for {name value} $figures { dict set figures $name [expr {$value * 1e-3}] }
    return $figures
}

# Load of one DT gate net with n nfet and p pfet fingers, as {vgnd vpwr} in fF
proc islands::net_load {figures n p} {
    dict with figures {}
    set columns [expr {max($n, $p)}]
    if {$columns < 1} { fail "a DT gate net needs at least one finger" }
    set vgnd [expr {$wire_vgnd + ($columns - 1) * $column_vgnd}]
    set vpwr [expr {$wire_vpwr + ($columns - 1) * $column_vpwr}]
    if {$p > 0} { set vgnd [expr {$vgnd + $nwell_first + ($p - 1) * $nwell_finger}] }
    if {$n > 0} { set vpwr [expr {$vpwr + $pwell_first + ($n - 1) * $pwell_finger}] }
    return [list $vgnd $vpwr]
}

# Junctions of finger k of a DT stage of f fingers, as {s d so do}
# The contact columns alternate from a source on the left, so an even finger has its source on
# the left. An outer column reaches 0.305 um past the gate; an inner one is shared.
proc islands::finger_junctions {k f} {
    variable shared_reach
    variable outer_reach
    set left $k
    set right [expr {$k + 1}]
    lassign [expr {$k % 2 == 0 ? [list $left $right] : [list $right $left]}] source drain
    set result {}
    foreach column [list $source $drain] {
        set outer [expr {$column == 0 || $column == $f}]
        lappend result [expr {$outer ? $outer_reach : $shared_reach}]
    }
    foreach column [list $source $drain] { lappend result [expr {$column == 0 || $column == $f}] }
    return $result
}

# SPICE lines of a DT inverter stage of f fingers from a to y: one dtinv, or dtfinger fingers with
# shared columns, and the stage's wiring. The gate net's islands are the caller's, because several
# stages and pass devices of a cell may share them.
proc islands::stage_lines {name a y vpwr vgnd wn wp f} {
    if {$f == 1} {
        set lines [list "x${name} $a $y $vpwr $vgnd dtinv wn=$wn wp=$wp"]
    } else {
        set lines {}
        for {set k 0} {$k < $f} {incr k} {
            lassign [finger_junctions $k $f] s d so do
            lappend lines "x${name}_$k $a $y $vpwr $vgnd dtfinger wn=$wn wp=$wp s=$s d=$d so=$so do=$do"
        }
    }
    lappend lines "x${name}_wire $a $y $vpwr $vgnd dtwire f=$f"
    return $lines
}

# SPICE include of the model: the figures as parameters, and the subcircuit dtnet, which puts the
# load of a gate net of n nfet and p pfet fingers on it
proc islands::include {figures source} {
    set lines [list "* DT island and wiring load, written by scripts/benches/islands.tcl from $source" \
        "* and the band procedures of layout/bands.tcl; see benches/islands/README.md."]
    dict for {name value} $figures {
        lappend lines [format ".param island_%s=%.6ge-15" $name $value]
    }
    lappend lines "" "* Load of one DT gate net g of n nfet and p pfet fingers" \
        ".subckt dtnet g vpwr vgnd n=1 p=1" \
        "cnwell g vgnd {island_wire_vgnd + (max(n,p) - 1) * island_column_vgnd + (p > 0) * (island_nwell_first + (p - 1) * island_nwell_finger)}" \
        "cpwell g vpwr {island_wire_vpwr + (max(n,p) - 1) * island_column_vpwr + (n > 0) * (island_pwell_first + (n - 1) * island_pwell_finger)}" \
        ".ends" "" \
        "* Wiring of one inverter stage of f fingers: gate a beside drain y, and the drain strip y" \
        ".subckt dtwire a y vpwr vgnd f=1" \
        "ccouple a y {island_couple_first + (f - 1) * island_couple_finger}" \
        "cdrain_vgnd y vgnd {island_drain_vgnd}" \
        "cdrain_vpwr y vpwr {island_drain_vpwr}" \
        ".ends"
    return [join $lines "\n"]\n
}

# Write the include into a file, from a technology file (the kit's when none is given)
proc islands::write {path {tech ""}} {
    if {$tech eq ""} { set tech [kit_tech] }
    set figures [figures [coefficients $tech]]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [include $figures [expr {$tech eq [kit_tech] ? "the kit's sky130A.tech" : $tech}]]
    close $handle
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 1 || $argc > 2} {
        puts stderr "usage: tclsh scripts/benches/islands.tcl OUTPUT ?TECHFILE?"
        exit 1
    }
    if {[catch {islands::write {*}$argv} figures]} {
        puts stderr $figures
        exit 1
    }
    puts "islands: wrote [lindex $argv 0]"
    foreach {vgnd vpwr} [islands::net_load $figures 1 1] break
    puts [format "islands: a dt_inv_1 gate net carries %.3f fF to VGND and %.3f fF to VPWR" $vgnd $vpwr]
}
