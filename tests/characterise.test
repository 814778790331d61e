# Tests of the characteriser's command, on stand-in cells in a scratch copy of the project

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# A scratch project holding the characteriser, the limits and one stand-in dt_inv_1
proc project {name netlist {description "inputs A\noutputs Y\nfunction Y !A\n"}} {
    set folder [scratch $name]
    file mkdir [file join $folder scripts characterise] [file join $folder signoff] [file join $folder cells dt_inv_1] [file join $folder build extracted]
    foreach script {common.tcl characterise/engine.tcl characterise/characterise.tcl} {
        file copy [file join $::root scripts $script] [file join $folder scripts $script]
    }
    file copy [file join $::root signoff reed_slice.limits.toml] [file join $folder signoff]
    file mkdir [file join $folder build lef]
    file copy [file join $::root cells dt_inv_1 dt_inv_1.lef] [file join $folder build lef]
    spill [file join $folder cells dt_inv_1 dt_inv_1.char] $description
    if {$netlist ne ""} {
        file copy [file join $::root tests cases characterise $netlist] [file join $folder build extracted dt_inv_1.spice]
    }
    return $folder
}

# Run the characteriser on stand-in cells, which need no device models: the corner's waveform job,
# and when it passes, the job of the cells
proc characterise {folder corner args} {
    set command [list tclsh [file join $folder scripts characterise characterise.tcl] -models [file join $::root tests cases characterise no_devices.lib] $corner]
    lassign [run {*}$command -waveform] status output
    if {$status} { return [list $status $output] }
    run {*}$command {*}$args
}

test characterise-rc-1 {delays and transitions of a known RC stage agree with the hand calculation} -body {
    # The stage switches when the ramp crosses half the supply, so the delay is R C ln 2 and the
    # 20 % to 80 % transition is R C ln 4, with C the stage's 10 fF plus the load.
    set folder [project characterise-rc rc_inverter.spice]
    lassign [characterise $folder tt_025C_0v50 dt_inv_1] status output
    set found [string trim [slurp [file join $folder build char tt_025C_0v50 dt_inv_1.tcl]]]
    set arc [lindex [dict get $found arcs] 0]
    set worst 0.0
    foreach load [dict get $found loads] rise [lindex [dict get $arc cell_rise] 0] fall [lindex [dict get $arc cell_fall] 0] \
            rising [lindex [dict get $arc rise_transition] 0] falling [lindex [dict get $arc fall_transition] 0] {
        set tau [expr {1e6 * (10e-15 + $load)}]
        foreach {value hand} [list $rise [expr {$tau * log(2)}] $fall [expr {$tau * log(2)}] \
                                   $rising [expr {$tau * log(4)}] $falling [expr {$tau * log(4)}]] {
            set worst [expr {max($worst, abs($value / $hand - 1))}]
        }
    }
    puts "largest error against R C ln 2 and R C ln 4 at the fastest slew: [format %.3g [expr {100 * $worst}]] %"
    # The stand-in drives a load through its own resistor alone, so the delay-equivalent capacitance
    # of its 5 fF input is 5 fF
    set pin [dict get $found pins A]
    puts "delay-equivalent capacitance of the 5 fF input: rise [format %.4g [dict get $pin equivalent_rise]] F, fall [format %.4g [dict get $pin equivalent_fall]] F"
    list $status [expr {$worst < 0.01}] [expr {abs([dict get $found body_current A 1] / 5e-10 - 1) < 1e-3}] [dict get $found pins A fanout_load] \
        [expr {abs([dict get $pin equivalent_rise] / 5e-15 - 1) < 0.02}] [expr {abs([dict get $pin equivalent_fall] / 5e-15 - 1) < 0.02}]
} -result {0 1 1 1 1 1}

test characterise-settle-1 {a cell that never settles fails after the bounded rounds} -body {
    set folder [project characterise-slow slow_inverter.spice]
    lassign [characterise $folder tt_025C_0v50 dt_inv_1] status output
    list $status [string match "*had not settled after 4 rounds*" $output] [file exists [file join $folder build char tt_025C_0v50 dt_inv_1.tcl]]
} -result {1 1 0}

test characterise-model-1 {a device model that the library lacks fails with ngspice's own message} -body {
    set folder [project characterise-model unknown_model.spice]
    lassign [characterise $folder tt_025C_0v50 dt_inv_1] status output
    list $status [string match "*ngspice failed in shapes_0: Error: unknown subckt*" $output]
} -result {1 1}

test characterise-netlist-1 {a missing extracted netlist fails} -body {
    set folder [project characterise-netlist ""]
    lassign [characterise $folder tt_025C_0v50 dt_inv_1] status output
    list $status [string match "*no extracted netlist at*run make extract*" $output]
} -result {1 1}

test characterise-ports-1 {a description that misses a port of the netlist fails} -body {
    set folder [project characterise-ports rc_inverter.spice "inputs B\noutputs Y\nfunction Y !B\n"]
    lassign [characterise $folder tt_025C_0v50 dt_inv_1] status output
    list $status [string match "*has the port A, which its description does not name*" $output]
} -result {1 1}

test characterise-kit-1 {a kit without the combined models fails} -body {
    set folder [project characterise-kit rc_inverter.spice]
    set kit [file join $folder nokit]
    file mkdir $kit
    lassign [run env PDK_ROOT=$kit tclsh [file join $folder scripts characterise characterise.tcl] tt_025C_0v50 dt_inv_1] status output
    list $status [string match "*no combined models at*" $output]
} -result {1 1}

test characterise-library-1 {a model library that cannot be read fails} -body {
    set folder [project characterise-library rc_inverter.spice]
    lassign [run tclsh [file join $folder scripts characterise characterise.tcl] -models [file join $folder nokit.lib] tt_025C_0v50 dt_inv_1] status output
    list $status [string match "*cannot read the model library*nokit.lib*" $output]
} -result {1 1}

test characterise-waveform-1 {a cell's job without its corner's waveform fails} -body {
    set folder [project characterise-waveform rc_inverter.spice]
    lassign [run tclsh [file join $folder scripts characterise characterise.tcl] -models [file join $::root tests cases characterise no_devices.lib] tt_025C_0v50 dt_inv_1] status output
    list $status [string match "*no driver waveforms at*run the corner's -waveform job first*" $output]
} -result {1 1}

test characterise-unit-1 {another cell's job without dt_inv_1's results at its corner fails} -body {
    set folder [project characterise-unit rc_inverter.spice]
    file copy [file join $folder cells dt_inv_1] [file join $folder cells dt_buf_1]
    file rename [file join $folder cells dt_buf_1 dt_inv_1.char] [file join $folder cells dt_buf_1 dt_buf_1.char]
    spill [file join $folder build extracted dt_buf_1.spice] [string map {dt_inv_1 dt_buf_1} [slurp [file join $folder build extracted dt_inv_1.spice]]]
    file copy [file join $folder build lef dt_inv_1.lef] [file join $folder build lef dt_buf_1.lef]
    lassign [characterise $folder tt_025C_0v50 dt_buf_1] status output
    list $status [string match "*no results of dt_inv_1 at*characterise dt_inv_1 at this corner first*" $output]
} -result {1 1}

test characterise-corner-1 {a corner that the limits do not name fails} -body {
    set folder [project characterise-corner rc_inverter.spice]
    lassign [characterise $folder nokit_025C_0v50 dt_inv_1] status output
    list $status [string match "*no corner nokit_025C_0v50*" $output]
} -result {1 1}

test characterise-fanout-1 {max_fanout stops at the last count inside 10 %, on either side of ten loads} -body {
    # The stand-ins leave the high output N / (N + R) of the supply from VPWR with N loads, with R
    # the body path over the output resistance: 99 puts the 10 % line between 10 and 12 loads, and
    # 85 between 8 and 10. The second lists its ports in another order.
    set found {}
    foreach {name netlist} {ten rc_inverter_fanout10.spice eight rc_inverter_fanout8.spice} {
        set folder [project characterise-fanout-$name $netlist]
        lassign [characterise $folder tt_025C_0v50 dt_inv_1] status output
        lappend found $status [dict get [string trim [slurp [file join $folder build char tt_025C_0v50 dt_inv_1.tcl]]] pins Y max_fanout]
    }
    set found
} -result {0 10 0 8}

test characterise-fanout-2 {the fan-out runs with each input driven by a dt_inv_1 fed by a dt_inv_1, not tied to a rail} -body {
    # The stand-ins lift a low output by 7 or 9 times the drop of a high input below VPWR, which is
    # 1.16 % of the supply behind a stand-in driver and none on the rail: about 8.0 % passes with
    # max_fanout 8 from the high output, and about 10.3 % fails with one load.
    set found {}
    foreach {name netlist} {seven rc_inverter_follows7.spice nine rc_inverter_follows9.spice} {
        set folder [project characterise-follows-$name $netlist]
        lassign [characterise $folder tt_025C_0v50 dt_inv_1] status output
        set result [file join $folder build char tt_025C_0v50 dt_inv_1.tcl]
        lappend found $status [expr {[file exists $result] ? [dict get [string trim [slurp $result]] pins Y max_fanout] : "none"}] \
            [string match "*dt_inv_1 output Y leaves 10 % of its rail with one dt_inv_1 input*" $output]
    }
    set found
} -result {0 8 0 1 none 1}

cleanupTests
