# FO4 check of the island model against the extracted cells

source [file join [file dirname [file normalize [info script]]] islands.tcl]
source [file join $islands::root scripts common.tcl]

namespace eval islands {
    variable check_cells {dt_inv_1 dt_inv_4 dt_buf_1}
    variable check_corners {tt_025C_0v50 ss_000C_0v45}
    variable check_limit 0.05

    # Window of each edge, long beside the slowest FO4 delay at the corner
    variable windows {tt_025C_0v50 2e-6 ss_000C_0v45 10e-6}
}

# Schematic of a checked cell from the benches' DT stages, with the model's loads
proc islands::schematic {cell} {
    switch -- $cell {
        dt_inv_1 {
            set body [list {*}[stage_lines stage a y vpwr vgnd 0.64 1.0 1] "xnet a vpwr vgnd dtnet n=1 p=1"]
        }
        dt_inv_4 {
            set body [list {*}[stage_lines stage a y vpwr vgnd 0.64 1.0 4] "xnet a vpwr vgnd dtnet n=4 p=4"]
        }
        dt_buf_1 {
            set body [list {*}[stage_lines first a inner vpwr vgnd 0.64 1.0 1] {*}[stage_lines second inner y vpwr vgnd 0.64 1.0 1] \
                "xnet1 a vpwr vgnd dtnet n=1 p=1" "xnet2 inner vpwr vgnd dtnet n=1 p=1"]
        }
        default { fail "no schematic of $cell" }
    }
    return [list ".subckt s_$cell a y vpwr vgnd" {*}$body ".ends"]
}

# FO4 deck of one corner: for each cell, extracted and schematic, a copy of the cell shapes the edge
# into the cell under test, which drives four copies
proc islands::fo4_deck {corner extracted} {
    variable check_cells
    variable windows
    set window [dict get $windows $corner]
    set lines [list "* FO4 check of the island model at $corner, written by scripts/benches/islands_check.tcl" \
        ".include corner.sp" ".include islands.sp" ".include \"[file join $islands::root benches carry cells.sp]\""]
    foreach cell $check_cells {
        lappend lines ".include \"[file join $extracted $cell.spice]\"" {*}[schematic $cell]
    }
    lappend lines ".option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15 vntol=1e-7" "" \
        "vsupply vpwr 0 {supply}" \
        [format "vin in 0 pwl(0 0 %.6g 0 %.6g {supply} %.6g {supply} %.6g 0)" \
            $window [expr {$window + 50e-9}] [expr {2 * $window}] [expr {2 * $window + 50e-9}]]
    set measures {}
    foreach cell $check_cells {
        foreach form {e s} subckt [list $cell s_$cell] {
            set tag ${form}_$cell
            lappend lines "x${tag}_shape in ${tag}_a vpwr 0 $subckt" "x${tag}_dut ${tag}_a ${tag}_y vpwr 0 $subckt"
            foreach k {1 2 3 4} { lappend lines "x${tag}_load$k ${tag}_y ${tag}_l$k vpwr 0 $subckt" }
            foreach edge {rise fall} {
                lappend measures "meas tran ${tag}_$edge trig v(${tag}_a) val=\$&half $edge=1 targ v(${tag}_y) val=\$&half [expr {$cell eq "dt_buf_1" ? $edge : ($edge eq "rise" ? "fall" : "rise")}]=1"
            }
        }
    }
    lappend lines "" ".control" [format "tran %.6g %.6g" [expr {$window / 2000}] [expr {3 * $window}]] "let half = v(vpwr)\[0\] / 2" {*}$measures
    foreach cell $check_cells {
        foreach form {e s} {
            foreach edge {rise fall} { lappend lines "echo \"fo4 $cell $form $edge \$&${form}_${cell}_$edge\"" }
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines "\n"]\n
}

# FO4 delays from a log, as a dict cell -> form -> edge -> seconds; fails on a missing or garbled figure
proc islands::read_fo4 {log} {
    variable check_cells
    if {![file readable $log]} { fail "cannot read $log" }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set delays {}
    foreach line [split $text "\n"] {
        if {![regexp {^fo4 (\S+) ([es]) (rise|fall) (.*)$} $line -> cell form edge value]} { continue }
        set value [string trim $value]
        if {![finite_number $value] || $value <= 0} { fail "$log gives $cell $form $edge no delay: '$value'" }
        dict set delays $cell $form $edge [expr {double($value)}]
    }
    foreach cell $check_cells {
        foreach form {e s} {
            foreach edge {rise fall} {
                if {![dict exists $delays $cell $form $edge]} { fail "$log has no $cell $form $edge delay" }
            }
        }
    }
    return $delays
}

# Rows {cell edge extracted schematic error} of a corner's delays, and whether each is within the limit
proc islands::compare {delays} {
    variable check_cells
    variable check_limit
    set rows {}
    foreach cell $check_cells {
        foreach edge {rise fall} {
            set extracted [dict get $delays $cell e $edge]
            set schematic [dict get $delays $cell s $edge]
            set error [expr {$schematic / $extracted - 1}]
            lappend rows [list $cell $edge $extracted $schematic $error [expr {abs($error) <= $check_limit}]]
        }
    }
    return $rows
}

# Run the check at one corner in a folder; return its rows
proc islands::check_corner {folder corner} {
    set run [file join $folder $corner]
    file mkdir $run
    if {[catch {exec tclsh [file join $islands::root scripts corner_header.tcl] $corner [file join $run corner.sp]} message]} {
        fail "cannot write the corner header of $corner: $message"
    }
    write [file join $run islands.sp]
    write_text [file join $run .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    write_text [file join $run fo4.sp] [fo4_deck $corner [file join $islands::root build extracted]]
    if {[catch {exec sh -c "cd [list $run] && ngspice -b fo4.sp > fo4.log 2>&1"} message]} {
        fail "ngspice failed on $run/fo4.sp: $message"
    }
    return [compare [read_fo4 [file join $run fo4.log]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "usage: tclsh scripts/benches/islands_check.tcl FOLDER"
        exit 1
    }
    set within 1
    foreach corner $islands::check_corners {
        if {[catch {islands::check_corner [lindex $argv 0] $corner} rows]} {
            puts stderr $rows
            exit 1
        }
        foreach row $rows {
            lassign $row cell edge extracted schematic error pass
            puts [format "islands: %-13s %-9s %-4s extracted %9.2f ns schematic %9.2f ns %+6.2f %%%s" \
                $corner $cell $edge [expr {$extracted * 1e9}] [expr {$schematic * 1e9}] [expr {$error * 100}] [expr {$pass ? "" : "  beyond 5 %"}]]
            if {!$pass} { set within 0 }
        }
    }
    exit [expr {$within ? 0 : 1}]
}
