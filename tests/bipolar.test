# Tests of the vertical bipolar estimate

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root scripts bipolar estimate.tcl]

set cases [file join $::root tests cases bipolar]

# A scratch project holding the bench, the limits and one stand-in cell, probe_tie unless named
proc project {name {netlist probe_tie.spice} {description probe_tie.char} {leakage probe_tie_leakage.tcl} {cell probe_tie}} {
    set folder [scratch $name]
    foreach path [list scripts/bipolar scripts/characterise benches/bipolar signoff cells/$cell build/extracted build/char/tt_025C_0v50] {
        file mkdir [file join $folder $path]
    }
    file copy [file join $::root scripts common.tcl] [file join $folder scripts]
    file copy [file join $::root scripts characterise engine.tcl] [file join $folder scripts characterise]
    foreach script {bipolar.tcl estimate.tcl report.tcl} {
        file copy [file join $::root scripts bipolar $script] [file join $folder scripts bipolar]
    }
    file copy [file join $::root benches bipolar bipolar.sp] [file join $folder benches bipolar]
    file copy [file join $::root signoff reed_slice.limits.toml] [file join $folder signoff]
    spill [file join $folder signoff reed_slice.toml] "\[library\]\ncells = \[\"$cell\"\]\n"
    file copy [file join $::cases $netlist] [file join $folder build extracted $cell.spice]
    file copy [file join $::cases $description] [file join $folder cells $cell $cell.char]
    if {$leakage ne ""} {
        file copy [file join $::cases $leakage] [file join $folder build char tt_025C_0v50 $cell.tcl]
    }
    return $folder
}

# Run the bench on the stand-in cell at tt_025C_0v50 once, for every test that reads its figures
proc estimate {} {
    global estimated
    if {![info exists estimated]} {
        set folder [project bipolar-estimate]
        puts "running the bench on probe_tie at tt_025C_0v50"
        lassign [run tclsh [file join $folder scripts bipolar bipolar.tcl] tt_025C_0v50] status output
        set path [file join $folder build bipolar tt_025C_0v50.tcl]
        set result [expr {[file exists $path] ? [slurp $path] : ""}]
        set estimated [list $status $output $result]
    }
    return $estimated
}

# The one junction of a device and terminal in an estimate
proc junction {result device terminal} {
    foreach junction [dict get [lindex [dict get $result cells probe_tie vectors] 0] junctions] {
        if {[dict get $junction device] eq $device && [dict get $junction terminal] eq $terminal} { return $junction }
    }
    error "the estimate has no $device $terminal junction"
}

# The model cards of the kit's references, read by hand from the combined models, with the text
# of each card that the figures come from. The saturation currents hold var_is and sw_func_rdp,
# which are 1 at the nominal sheet resistances that every corner uses.
set cards {
    sky130_fd_pr__npn_05v5_W1p00L1p00 {
        is {4.5584e-18 * 8.7913e-01} nf 1.0394 xti 1.0713 eg 1.188 var 0 area 1.0 perimeter 4.0
        text {{is = '4.5584e-018*dkisnpn1x1*var_is'} {dkisnpn1x1 = 8.7913e-01} {nf = 1.0394 } {xti = 1.0713 eg = 1.188}}
    }
    sky130_fd_pr__npn_05v5_W1p00L2p00 {
        is {7.98e-18 * 9.0950e-01} nf 1.0405 xti 1.0713 eg 1.188 var 0 area 2.0 perimeter 6.0
        text {{is = '7.98e-018*dkisnpn1x2*var_is'} {dkisnpn1x2 = 9.0950e-01} {nf = 1.0405 }}
    }
    sky130_fd_pr__pnp_05v5_W0p68L0p68 {
        is {1.5075e-18 * 9.2840e-01} nf 1.028 xti 1.1 eg 1.2 var 4.3 area {0.68 * 0.68} perimeter {4 * 0.68}
        text {{is = '1.5075e-018*dkispp / sw_func_rdp*(1+mm_is)'} {dkispp = 9.2840e-01} {nf = '1.028'} {xti = {1.1*(1+mm_is)}} {eg = 1.2 } {var = 4.3 }}
    }
    sky130_fd_pr__pnp_05v5_W3p40L3p40 {
        is {7.1190e-18 * 1.0046} nf {1.000 * 1.0009} xti 5.0 eg 1.125 var 4.3 area {3.4 * 3.4} perimeter {4 * 3.4}
        text {{is = '7.1190e-018*dkispp5x / sw_func_rdp*(1+mm_is)'} {dkispp5x = 1.0046e+00} {nf = '1.000*dknfpp5x'} {dknfpp5x = 1.0009e+00} {xti = '5.0*( 1+mm_is)'} {eg = 1.125 }}
    }
}

# Check that the kit's cards still say what the hand calculation assumes
proc check_cards {} {
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set card [slurp [file join $models models_bjt.spice]]
    set globals [slurp [file join $models models_global.spice]]
    set resistors [slurp [file join $models parameters_res_nom.spice]]
    set missing {}
    dict for {name entry} $::cards {
        foreach text [concat [dict get $entry text] {{tref = 30}}] {
            if {[string first $text $card] < 0} { lappend missing "$name: $text" }
        }
    }
    foreach {text source} {{sw_func_rdn = {sw_rdn/120}} globals {sw_func_rdp = {sw_rdp/197}} globals
                           {sw_rdn = {120.0+corner_factor*0.0}} resistors {sw_rdp = {197.0+corner_factor*0.0}} resistors} {
        if {[string first $text [set $source]] < 0} { lappend missing $text }
    }
    return $missing
}

# Collector current of one kit bipolar by hand, at a forward base-emitter bias with the
# base-collector junction at zero bias: the saturation current taken to the temperature as the
# level-1 model takes it from tref (30 C), the forward exponential, and the reverse Early factor
# where the card gives var
proc hand_collector {name volts celsius} {
    set card [dict get $::cards $name]
    set kelvin [expr {$celsius + 273.15}]
    set nominal [expr {30 + 273.15}]
    set thermal [expr {8.617333e-5 * $kelvin}]
    set saturation [expr "[dict get $card is] * exp(($kelvin / $nominal - 1) * [dict get $card eg] / $thermal) * pow($kelvin / $nominal, [dict get $card xti])"]
    set early [expr {[dict get $card var] > 0 ? 1 - $volts / [dict get $card var] : 1.0}]
    return [expr "$saturation * (exp($volts / ([dict get $card nf] * $thermal)) - 1) * $early"]
}

# A junction's collector current by hand: the two references' currents split into area and
# perimeter densities, scaled to the junction
proc hand_junction {first second area perimeter volts celsius} {
    set shapes {}
    foreach name [list $first $second] {
        set card [dict get $::cards $name]
        lappend shapes [dict create name $name area [expr [dict get $card area]] perimeter [expr [dict get $card perimeter]] \
            current [hand_collector $name $volts $celsius]]
    }
    lassign [bipolar::densities {*}$shapes] area_density perimeter_density
    return [expr {$area_density * $area + $perimeter_density * $perimeter}]
}

test bipolar-cards-1 {the kit's bipolar cards hold the figures of the hand calculation} -body {
    check_cards
} -result {}

test bipolar-hand-1 {the DT nfet's source junction carries the collector current of the hand calculation} -body {
    lassign [estimate] status output result
    set junction [junction $result X1 source]
    set volts [dict get $junction forward_base_emitter]
    set hand [hand_junction sky130_fd_pr__npn_05v5_W1p00L1p00 sky130_fd_pr__npn_05v5_W1p00L2p00 0.1952 1.89 $volts 25]
    set bench [dict get $junction amps]
    puts [format "DT nfet source as NPN emitter (0.1952 um2, 1.89 um) at Vbe %.4f V, Vbc %.4f V, 25 C: bench %.4g A, hand %.4g A, ratio %.4f" \
        $volts [dict get $junction forward_base_collector] $bench $hand [expr {$bench / $hand}]]
    list $status [expr {abs($volts - 0.5) < 1e-6}] [expr {abs([dict get $junction forward_base_collector]) < 1e-6}] [expr {abs($bench / $hand - 1) < 0.05}]
} -result {0 1 1 1}

test bipolar-hand-2 {the DT pfet's source junction carries the collector current of the hand calculation} -body {
    lassign [estimate] status output result
    set junction [junction $result X0 source]
    set volts [dict get $junction forward_base_emitter]
    set hand [hand_junction sky130_fd_pr__pnp_05v5_W0p68L0p68 sky130_fd_pr__pnp_05v5_W3p40L3p40 0.305 2.61 $volts 25]
    set bench [dict get $junction amps]
    puts [format "DT pfet source as PNP emitter (0.305 um2, 2.61 um) at Veb %.4f V, Vcb %.4f V, 25 C: bench %.4g A, hand %.4g A, ratio %.4f" \
        $volts [dict get $junction forward_base_collector] $bench $hand [expr {$bench / $hand}]]
    list $status [expr {abs($volts - 0.5) < 1e-6}] [expr {abs([dict get $junction forward_base_collector]) < 1e-6}] [expr {abs($bench / $hand - 1) < 0.05}]
} -result {0 1 1 1}

test bipolar-share-1 {the share of leakage is the supply times the summed collector current over the leakage} -body {
    lassign [estimate] status output result
    set vector [lindex [dict get $result cells probe_tie vectors] 0]
    set summed [tcl::mathop::+ 0.0 {*}[lmap junction [dict get $vector junctions] { dict get $junction amps }]]
    puts [format "probe_tie collector current %.4g A, share of 1 nW leakage %.4g" $summed [dict get $vector share]]
    list $status [expr {abs([dict get $vector share] / (0.5 * $summed / 1e-9) - 1) < 1e-9}] \
        [expr {[dict get $result cells probe_tie worst_share] == [dict get $vector share]}]
} -result {0 1 1}

test bipolar-devices-1 {only MOS devices with the body on the gate count, each with its source and drain} -body {
    lassign [estimate] status output result
    set vector [lindex [dict get $result cells probe_tie vectors] 0]
    list $status [dict get $result cells probe_tie devices] \
        [lsort [lmap junction [dict get $vector junctions] { list [dict get $junction device] [dict get $junction terminal] [dict get $junction kind] }]]
} -result {0 2 {{X0 drain pnp} {X0 source pnp} {X1 drain npn} {X1 source npn}}}

test bipolar-corner-1 {a corner that the limits do not name fails} -body {
    set folder [project bipolar-corner]
    lassign [run tclsh [file join $folder scripts bipolar bipolar.tcl] nokit_025C_0v50] status output
    list $status [string match "*no corner nokit_025C_0v50*" $output] [file exists [file join $folder build bipolar nokit_025C_0v50.tcl]]
} -result {1 1 0}

test bipolar-corner-2 {the report fails when a corner of the limits has no estimate} -body {
    set folder [project bipolar-report-missing]
    file mkdir [file join $folder build bipolar]
    file copy [file join $::cases estimate.tcl] [file join $folder build bipolar tt_025C_0v50.tcl]
    lassign [run tclsh [file join $folder scripts bipolar report.tcl] [file join $folder build bipolar report.rst]] status output
    list $status [string match "*no bipolar estimate at*ss_000C_0v45.tcl*" $output] [file exists [file join $folder build bipolar report.rst]]
} -result {1 1 0}

test bipolar-report-1 {the report gives each cell's worst and mean share at every corner} -body {
    set folder [project bipolar-report]
    file mkdir [file join $folder build bipolar]
    foreach corner {tt_025C_0v50 ss_000C_0v45 ff_070C_0v55 sf_070C_0v45 fs_070C_0v45} {
        file copy [file join $::cases estimate.tcl] [file join $folder build bipolar $corner.tcl]
    }
    set path [file join $folder build bipolar report.rst]
    lassign [run tclsh [file join $folder scripts bipolar report.tcl] $path] status output
    set lines [split [slurp $path] "\n"]
    set text [slurp $path]
    list $status [lindex $lines 0] [lindex $lines 1] [string match "*factor of 2*" $text] \
        [string match "*(nokit_npn with emitters of 1.00 x 1.00 um and 1.00 x 2.00 um)*" $text] \
        [string match "*\n   * - probe_tie\n     - 12 / 4.6\n*" $text] [string match "*\n   * - plain_inv\n     - no DT device\n*" $text]
} -result {0 {Vertical bipolar estimate} ------------------------- 1 1 1 1}

test bipolar-leakage-1 {a characterisation result without the cell's state fails} -body {
    set folder [project bipolar-state probe_tie.spice probe_tie.char wrong_state_leakage.tcl]
    lassign [run tclsh [file join $folder scripts bipolar bipolar.tcl] tt_025C_0v50] status output
    list $status [string match "*has no leakage in state ''*" $output]
} -result {1 1}

test bipolar-leakage-2 {a missing characterisation result fails} -body {
    set folder [project bipolar-no-char probe_tie.spice probe_tie.char ""]
    lassign [run tclsh [file join $folder scripts bipolar bipolar.tcl] tt_025C_0v50] status output
    list $status [string match "*no characterisation result at*run make char*" $output]
} -result {1 1}

test bipolar-netlist-1 {a netlist with a subcell instance fails} -body {
    set folder [project bipolar-hierarchy hierarchical.spice]
    lassign [run tclsh [file join $folder scripts bipolar bipolar.tcl] tt_025C_0v50] status output
    list $status [string match "*instance of half_tie, which is no kit MOS*" $output]
} -result {1 1}

test bipolar-netlist-2 {a DT device without its source geometry fails} -body {
    set folder [project bipolar-geometry no_geometry.spice]
    lassign [run tclsh [file join $folder scripts bipolar bipolar.tcl] tt_025C_0v50] status output
    list $status [string match "*DT device X1 gives no as*" $output]
} -result {1 1}

test bipolar-description-1 {a garbled line of a cell description fails} -body {
    set folder [project bipolar-description probe_tie.spice garbled.char]
    lassign [run tclsh [file join $folder scripts bipolar bipolar.tcl] tt_025C_0v50] status output
    list $status [string match "*line 5 is not a description line: output HI*" $output]
} -result {1 1}

# Run the bench on the stand-in flop probe_flop at tt_025C_0v50 once, for every test that reads it
proc flop_estimate {} {
    global flop_estimated
    if {![info exists flop_estimated]} {
        set folder [project bipolar-flop probe_flop.spice probe_flop.char probe_flop_leakage.tcl probe_flop]
        puts "running the bench on probe_flop at tt_025C_0v50"
        lassign [run tclsh [file join $folder scripts bipolar bipolar.tcl] tt_025C_0v50] status output
        set path [file join $folder build bipolar tt_025C_0v50.tcl]
        set result [expr {[file exists $path] ? [slurp $path] : ""}]
        set flop_estimated [list $status $output $result $folder]
    }
    return $flop_estimated
}

test bipolar-flop-1 {a flop is placed in every state and each is matched to the leakage entry with the stored value as Q} -body {
    lassign [flop_estimate] status output result
    set vectors [dict get $result cells probe_flop vectors]
    puts "probe_flop states: [join [lmap vector $vectors { format {%s %.3g %%} [dict get $vector when] [expr {100 * [dict get $vector share]}] }] {, }]"
    list $status [lmap vector $vectors { dict get $vector when }] [lmap vector $vectors { dict get $vector leakage }]
} -result {0 {{!CLK & !D & !Q} {!CLK & !D & Q} {!CLK & D & !Q} {!CLK & D & Q} {CLK & !D & !Q} {CLK & !D & Q} {CLK & D & !Q} {CLK & D & Q}} {1.6e-8 1.7e-8 1.5e-8 1.6e-8 1.6e-8 1.55e-8 1.6e-8 1.55e-8}}

test bipolar-flop-2 {each flop instance is held by .nodeset at its state, in a session of its own, and its Q settles at the stored value} -body {
    lassign [flop_estimate] status output result folder
    set deck [split [slurp [file join $folder build bipolar tt_025C_0v50 flops.sp]] "\n"]
    set nodesets [lsearch -all -inline -glob $deck .nodeset*]
    set levels [lmap vector [dict get $result cells probe_flop vectors] { format %.2f [dict get $vector stored_level] }]
    puts "probe_flop Q levels by state: $levels"
    list $status [llength $nodesets] [lindex $nodesets 0] [lindex $nodesets 5] $levels \
        [file exists [file join $folder build bipolar tt_025C_0v50 bipolar.sp]] [llength [lsearch -all -glob $deck {.save v(probe_flop_*_q)}]]
} -result {0 8 {.nodeset v(xprobe_flop_0.ckb)=0.5 v(xprobe_flop_0.ck)=0.0 v(xprobe_flop_0.ms)=0.0 v(xprobe_flop_0.msb)=0.5 v(xprobe_flop_0.msf)=0.0 v(xprobe_flop_0.ss)=0.5 v(xprobe_flop_0.ssb)=0.0 v(xprobe_flop_0.ssf)=0.5} {.nodeset v(xprobe_flop_5.ckb)=0.0 v(xprobe_flop_5.ck)=0.5 v(xprobe_flop_5.ms)=0.5 v(xprobe_flop_5.msb)=0.0 v(xprobe_flop_5.msf)=0.5 v(xprobe_flop_5.ss)=0.0 v(xprobe_flop_5.ssb)=0.5 v(xprobe_flop_5.ssf)=0.0} {0.00 0.50 0.00 0.50 0.00 0.50 0.00 0.50} 0 8}

test bipolar-flop-3 {a flop result without one of its eight states fails before any simulation} -body {
    set folder [project bipolar-flop-state probe_flop.spice probe_flop.char missing_state_leakage.tcl probe_flop]
    lassign [run tclsh [file join $folder scripts bipolar bipolar.tcl] tt_025C_0v50] status output
    list $status [string match "*probe_flop at tt_025C_0v50 has no leakage in state 'CLK & D & Q'*" $output] \
        [file exists [file join $folder build bipolar tt_025C_0v50 flops.sp]]
} -result {1 1 0}

test bipolar-flop-4 {a flop description whose output does not give the state fails} -body {
    bipolar::read_pins [file join $cases no_stored_output.char]
} -returnCodes error -match glob -result "*must give one output whose function is the state IQ, not 0"

test bipolar-flop-5 {a flop's stored value is named by its output in the leakage entry; a combinational vector is left as it is} -body {
    set pins [bipolar::read_pins [file join $cases probe_flop.char]]
    list [bipolar::state_when $pins {{CLK 1} {D 0} {IQ 1}}] [bipolar::state_when {inputs {A B}} {{A 0} {B 1}}] [llength [dict get $pins states]]
} -result {{CLK & !D & Q} {!A & B} 8}

test bipolar-held-1 {a stored output within 10 % of its value passes, and one past it, or between, or garbled, fails} -body {
    list [catch {bipolar::held 0.049 0 0.5 low}] [catch {bipolar::held 0.051 0 0.5 low} low] $low \
        [catch {bipolar::held 0.451 1 0.5 high}] [catch {bipolar::held 0.449 1 0.5 high}] \
        [catch {bipolar::held 0.25 1 0.5 middle}] [catch {bipolar::held 0.25 0 0.5 middle}] [catch {bipolar::held nan 0 0.5 nan} garbled] $garbled
} -result {0 1 {low settled with its stored output at 0.051 V, not at the stored 0} 0 1 1 1 1 {nan: the stored output's level 'nan' is no number}}

# The library report closes with the bipolar estimate's section, and its tests stand here
source [file join $::root scripts report library_report.tcl]
set report_cases [file join $::root tests cases report]

# A scratch project for the library report at tt_025C_0v50 alone, with dt_inv_1 and the flop result given
proc report_project {name flop} {
    set folder [scratch $name]
    foreach path {scripts/report scripts/liberty signoff cells/dt_inv_1 cells/dt_dff_1 build/char/tt_025C_0v50} {
        file mkdir [file join $folder $path]
    }
    file copy [file join $::root scripts common.tcl] [file join $folder scripts]
    file copy [file join $::root scripts liberty library.tcl] [file join $folder scripts liberty]
    file copy [file join $::root scripts report library_report.tcl] [file join $folder scripts report]
    spill [file join $folder signoff reed_slice.limits.toml] "\[\[corner\]\]\nname = \"tt_025C_0v50\"\nprocess = \"tt\"\nvdd = 0.50\ntemp = 25\n"
    spill [file join $folder signoff reed_slice.toml] "\[library\]\ncells = \[\"dt_inv_1\", \"dt_dff_1\"\]\n"
    foreach cell {dt_inv_1 dt_dff_1} { spill [file join $folder cells $cell $cell.char] "# $cell stand-in description\n" }
    file copy [file join $::report_cases dt_inv_1.tcl] [file join $folder build char tt_025C_0v50 dt_inv_1.tcl]
    file copy [file join $::report_cases $flop] [file join $folder build char tt_025C_0v50 dt_dff_1.tcl]
    return $folder
}

# Run the library report in a project: {exit-code output report}
proc library_report {folder} {
    set path [file join $folder build library_report.rst]
    lassign [run tclsh [file join $folder scripts report library_report.tcl] $path \
        [file join $::report_cases relaxed.rst] [file join $::report_cases bipolar.rst]] status output
    list $status $output [expr {[file exists $path] ? [slurp $path] : ""}]
}

# The rows of a cell in the first list table after a section title whose header holds a column
proc report_rows {text title column cell} {
    set start [string first "\n$title\n" $text]
    if {$start < 0} { error "the report has no section $title" }
    set tables {}
    set rows {}
    set row {}
    foreach line [split [string range $text $start end] "\n"] {
        if {[regexp {^   \* - (.*)$} $line -> first]} {
            if {[llength $row]} { lappend rows $row }
            set row [list $first]
        } elseif {[llength $row] && [regexp {^     - (.*)$} $line -> entry]} {
            lappend row $entry
        } elseif {[llength $row]} {
            lappend tables [concat $rows [list $row]]
            set rows {}
            set row {}
        }
    }
    foreach table $tables {
        if {$column in [lindex $table 0]} {
            return [lmap row [lrange $table 1 end] { expr {[lindex $row 0] eq $cell ? $row : [continue]} }]
        }
    }
    error "the report has no table with the column $column after $title"
}

# A count of edges below zero with its least sum in fJ
proc in_femtojoules {counts} {
    lreplace $counts end end [format %.3g [expr {[lindex $counts end] * 1e15}]]
}

test report-flop-1 {the library report gives the flop's inputs, states, energy, shape and its cycle's counting} -body {
    set folder [report_project report-flop dt_dff_1.tcl]
    lassign [library_report $folder] status output text
    puts "library report with a flop: $output"
    list $status \
        [report_rows $text "Input capacitance" pin dt_dff_1] \
        [report_rows $text "Standing current and energy per cycle" "standing current (nA)" dt_dff_1] \
        [report_rows $text "Table shape" tables dt_dff_1] \
        [string match "*A flop's cycle is one period in which CLK rises and falls once and Q takes one transition*" $text]
} -result {0 {{dt_dff_1 CLK tt_025C_0v50 2.3 2.4 2.3 2.2 3 3.1 4 fall} {dt_dff_1 D tt_025C_0v50 1.6 1.7 1.2 1.1 2.2 2.3 4 {rise, fall}}} {{dt_dff_1 tt_025C_0v50 {!CLK & !D & !Q} 8.2} {dt_dff_1 tt_025C_0v50 {!CLK & !D & Q} 8.8} {dt_dff_1 tt_025C_0v50 {!CLK & D & !Q} 9.2} {dt_dff_1 tt_025C_0v50 {!CLK & D & Q} 8.4} {dt_dff_1 tt_025C_0v50 {CLK & !D & !Q} 7.8} {dt_dff_1 tt_025C_0v50 {CLK & !D & Q} 9.6} {dt_dff_1 tt_025C_0v50 {CLK & D & !Q} 9} {dt_dff_1 tt_025C_0v50 {CLK & D & Q} 8.6}} {{dt_dff_1 tt_025C_0v50 1 fall_transition}} 1}

test report-flop-2 {a flop's energy per cycle is the four states of D opposite Q, the clock's rise and fall, and one Q edge with half the load's C V²} -body {
    # By hand at slew 16 ns into 8 fF (four dt_inv_1 inputs of 2 fF each): static is the mean of
    # 4.6, 4.4, 4.5 and 4.8 nW times 15.625 us, 71.48 fJ; switching is 7.1 + 5.9 fJ of the clock,
    # plus (12.4 + 10.8) / 2 - 7.1 fJ of the arcs beyond the clock's rise, plus 8 fF x 0.25 V² / 2.
    set folder [report_project report-flop-energy dt_dff_1.tcl]
    lassign [library_report $folder] status output text
    set flop [report_rows $text "Standing current and energy per cycle" "toggling input" dt_dff_1]
    set inverter [report_rows $text "Standing current and energy per cycle" "toggling input" dt_inv_1]
    puts "energy per cycle: $flop; $inverter"
    list $status $flop $inverter
} -result {0 {{dt_dff_1 tt_025C_0v50 CLK 71.5 18.5 90}} {{dt_inv_1 tt_025C_0v50 A 25.8 10.5 36.3}}}

test report-flop-3 {a flop's internal energy sums each Q edge pair with the clock's fall twice} -body {
    # The arcs' rise of -20 fJ and fall of -1 fJ at the fastest slew sum to -10.8 fJ with twice the
    # clock's 5.1 fJ fall; the fall of -15 fJ beside a rise of 11.4 fJ sums to 7 fJ with twice 5.3 fJ.
    set folder [report_project report-flop-internal dt_dff_1.tcl]
    lassign [library_report $folder] status output text
    list $status [report_rows $text "Internal energy" points dt_dff_1] [report_rows $text "Internal energy" points dt_inv_1]
} -result {0 {{dt_dff_1 tt_025C_0v50 12 1 2 1 -10.8}} {{dt_inv_1 tt_025C_0v50 12 0 0 0 5.2}}}

test report-flop-4 {a flop result without a state of its cycle, or without its clock's energy, fails and writes no report} -body {
    lassign [library_report [report_project report-flop-state dt_dff_1_missing_state.tcl]] state_status state_output state_text
    lassign [library_report [report_project report-flop-power dt_dff_1_no_clock_power.tcl]] power_status power_output power_text
    list $state_status [string match "*dt_dff_1 has no leakage state !D & CLK & Q*" $state_output] $state_text \
        $power_status [string match "*the clock pin CLK has no power*" $power_output] $power_text
} -result {1 1 {} 1 1 {}}

test report-least-1 {the least rise-plus-fall sum is found in either order of the points} -body {
    set first [dict create arcs [list [dict create rise_power {{1e-15 -4e-15}} fall_power {{1e-15 1e-15}}]]]
    set second [dict create arcs [list [dict create rise_power {{-4e-15 1e-15}} fall_power {{1e-15 1e-15}}]]]
    list [in_femtojoules [energy_counts $first]] [in_femtojoules [energy_counts $second]]
} -result {{2 1 0 1 -3} {2 1 0 1 -3}}

test report-least-2 {a flop's least sum holds its clock's fall twice, in either order of the points} -body {
    set flop [dict create cell flop sequential {clocked_on CLK} pins {CLK {direction input power {rise_power {1e-15} fall_power {2e-15}}}}]
    set first [dict merge $flop [dict create arcs [list [dict create rise_power {{-9e-15 -1e-15}} fall_power {{1e-15 1e-15}}]]]]
    set second [dict merge $flop [dict create arcs [list [dict create rise_power {{-1e-15 -9e-15}} fall_power {{1e-15 1e-15}}]]]]
    list [in_femtojoules [energy_counts $first]] [in_femtojoules [energy_counts $second]] \
        [catch {energy_counts [dict merge $flop {pins {CLK {direction input}}}]} missing] $missing
} -result {{2 2 0 1 -4} {2 2 0 1 -4} 1 {flop gives its clock CLK no fall_power}}

test report-flop-5 {a flop's pins are found by the clock and the output whose function is the state; another data input fails} -body {
    set result [dict create cell flop sequential {clocked_on CLK state IQ} \
        pins {CLK {direction input} D {direction input} QN {direction output function !IQ} Q {direction output function IQ}}]
    list [flop_pins $result] [catch {flop_pins [dict set result pins E {direction input}]} extra] $extra
} -result {{CLK D Q} 1 {flop has 2 data inputs beside its clock CLK, not one}}

set ::probes {i(v.xcell_0.vbipolar_0_1) i(v.xcell_0.vbipolar_0_2) v(xcell_0.bipolar_0_emitter)}

test bipolar-output-1 {the probes of a sound raw file are read} -body {
    bipolar::read_raw [slurp [file join $cases good_raw.txt]] $::probes
} -result {i(v.xcell_0.vbipolar_0_1) 9.367298585588671e-11 i(v.xcell_0.vbipolar_0_2) 7.859158990193897e-10 v(xcell_0.bipolar_0_emitter) 5.000000000000000e-01}

test bipolar-output-2 {a garbled value in the raw file fails} -body {
    bipolar::read_raw [slurp [file join $cases garbled_raw.txt]] $::probes
} -returnCodes error -match glob -result "*gives i(v.xcell_0.vbipolar_0_2) as '7.859158990193897e-1O', which is no number"

test bipolar-output-3 {a value of nan in the raw file fails} -body {
    bipolar::read_raw [slurp [file join $cases nan_raw.txt]] $::probes
} -returnCodes error -match glob -result "*gives i(v.xcell_0.vbipolar_0_2) as 'nan', which is no number"

test bipolar-output-4 {a raw file cut short, one of two points, or one without a probe asked for fails} -body {
    list [catch {bipolar::read_raw [slurp [file join $cases short_raw.txt]] $::probes} short] $short \
        [catch {bipolar::read_raw [slurp [file join $cases points_raw.txt]] $::probes} points] $points \
        [catch {bipolar::read_raw [slurp [file join $cases good_raw.txt]] [concat $::probes v(xcell_0.bipolar_0_base)]} missing] $missing
} -result {1 {the raw file gives 2 values for 3 variables (it may be cut short)} 1 {the raw file does not hold exactly one point} 1 {the raw file holds no v(xcell_0.bipolar_0_base)}}

test bipolar-output-5 {an ngspice error in the log fails} -body {
    bipolar::check_log [slurp [file join $cases error_output.txt]]
} -returnCodes error -match glob -result "ngspice reported: Error: unknown subckt*"

test bipolar-worst-1 {the worst vector is the one with the larger share, in either order} -body {
    set low [dict create when A share 0.02]
    set high [dict create when !A share 0.07]
    list [dict get [bipolar::worst [list $low $high]] when] [dict get [bipolar::worst [list $high $low]] when] \
        [format %.3f [bipolar::mean [list $low $high]]]
} -result {!A !A 0.045}

test bipolar-worst-2 {no vector to pick from fails} -body {
    bipolar::worst {}
} -returnCodes error -result "no vector to pick the worst of"

test bipolar-densities-1 {area and perimeter densities rebuild both references' currents} -body {
    set first [dict create name one area 1.0 perimeter 4.0 current 3e-10]
    set second [dict create name two area 2.0 perimeter 6.0 current 5e-10]
    lassign [bipolar::densities $first $second] area_density perimeter_density
    list [format %.4g $area_density] [format %.4g $perimeter_density] \
        [format %.4g [expr {$area_density * 2.0 + $perimeter_density * 6.0}]]
} -result {1e-10 5e-11 5e-10}

cleanupTests
