# Second opinions on characterised figures that signoff does not simulate again
# Each compares one point of build/char/tt_025C_0v50/dt_inv_1.tcl, so make char runs first.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

proc result {corner cell} {
    set path [file join $::root build char $corner $cell.tcl]
    if {![file readable $path]} { error "no characterisation result at $path (run make char)" }
    return [string trim [slurp $path]]
}

proc ratio {a b} { expr {double($a) / double($b)} }

source [file join $::root scripts common.tcl]
source [file join $::root scripts characterise engine.tcl]

# Run a deck in a scratch folder with the corner's header; return the log
proc simulate {name corner lines} {
    set folder [scratch $name]
    lassign [run tclsh [file join $::root scripts corner_header.tcl] $corner [file join $folder corner.sp]] status output
    if {$status} { error $output }
    return [list $folder [char::simulate $folder run $lines]]
}

# PWL points of a pulse of the library's own edges at one slew index: rise at one time, fall at another
proc pulse {result slew_index vdd rise_at fall_at} {
    set waveform [dict get $result waveform]
    set slew [lindex [dict get $waveform slews] $slew_index]
    lassign [char::shaped 0 $vdd $slew $rise_at [dict get $waveform shares] [lindex [dict get $waveform rise] $slew_index]] rising
    lassign [char::shaped $vdd 0 $slew $fall_at [dict get $waveform shares] [lindex [dict get $waveform fall] $slew_index]] falling
    concat [lrange $rising 0 end] [lrange $falling 2 end]
}

test body-current-1 {dt_inv_1's input current in each state agrees with a hand-written netlist of its two devices} -body {
    # The second simulation takes the devices of the schematic with the junction geometry that the
    # drawn cell has (source and drain reach 0.305 um past the gate), without the cell's wiring.
    set folder [scratch body-current]
    lassign [run tclsh [file join $::root scripts corner_header.tcl] tt_025C_0v50 [file join $folder corner.sp]] status
    spill [file join $folder body.sp] [join {
        "* dt_inv_1 devices alone, input current"
        ".include corner.sp"
        ".param reach=0.305"
        ".subckt pair a y vpwr"
        "xn y a 0 a sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.17 as={0.64*reach} ad={0.64*reach} ps={2*(0.64+reach)} pd={2*(0.64+reach)}"
        "xp y a vpwr a sky130_fd_pr__pfet_01v8 w=1.0 l=0.17 as={1.0*reach} ad={1.0*reach} ps={2*(1.0+reach)} pd={2*(1.0+reach)}"
        ".ends"
        "vsupply vpwr 0 {supply}"
        "vlow alow 0 0"
        "vhigh ahigh 0 {supply}"
        "* the output of each copy sits where the cell's would"
        "vylow ylow 0 {supply}"
        "vyhigh yhigh 0 0"
        "xlow alow ylow vpwr pair"
        "xhigh ahigh yhigh vpwr pair"
        ".control"
        "op"
        "let low_amps = -i(vlow)"
        "let high_amps = -i(vhigh)"
        "print low_amps high_amps"
        ".endc"
        ".end"
    } "\n"]
    set here [pwd]
    cd $folder
    lassign [run ngspice -b body.sp] status log
    cd $here
    regexp {low_amps\s*=\s*(\S+)} $log -> low
    regexp {high_amps\s*=\s*(\S+)} $log -> high
    set body [dict get [result tt_025C_0v50 dt_inv_1] body_current A]
    puts "hand-written devices: low $low A, high $high A; characterised: low [dict get $body 0] A, high [dict get $body 1] A"
    list [expr {abs([ratio [dict get $body 0] $low] - 1) < 0.05}] [expr {abs([ratio [dict get $body 1] $high] - 1) < 0.05}]
} -result {1 1}

test leakage-1 {dt_inv_1's leakage in each state is its supply current plus its input current, by hand} -body {
    # With A high, the driver feeds the DT nfet's body, so leakage is about vdd times the input
    # current. With A low, the supply feeds the DT pfet's body through the pin, so the supply
    # current and with it the leakage is about vdd times the size of that input current.
    set found [result tt_025C_0v50 dt_inv_1]
    set vdd [dict get $found vdd]
    foreach entry [dict get $found leakage] { dict set watts [dict get $entry when] [dict get $entry watts] }
    set body [dict get $found body_current A]
    set high_hand [expr {$vdd * [dict get $body 1]}]
    set low_hand [expr {$vdd * abs([dict get $body 0])}]
    puts "leakage A [dict get $watts A] W, hand [format %.4g $high_hand] W; !A [dict get $watts !A] W, hand [format %.4g $low_hand] W"
    list [expr {[ratio [dict get $watts A] $high_hand] > 0.95 && [ratio [dict get $watts A] $high_hand] < 1.15}] \
        [expr {[ratio [dict get $watts !A] $low_hand] > 0.95 && [ratio [dict get $watts !A] $low_hand] < 1.15}]
} -result {1 1}

test energy-1 {at the heaviest load, the switching energy of a cycle is the load's CV^2 and a little more} -body {
    # The rising output carries the load's whole CV^2, so rise plus fall energy plus C V^2 is what
    # the supply gives per cycle. At 119 fF the load dominates the cell's own nodes, so the sum is
    # between 1.0 and 1.15 times C V^2, and the falling edge alone takes under a tenth of it.
    set found [result tt_025C_0v50 dt_inv_1]
    set vdd [dict get $found vdd]
    set load [lindex [dict get $found loads] end]
    set arc [lindex [dict get $found arcs] 0]
    set rise [lindex [dict get $arc rise_power] 0 end]
    set fall [lindex [dict get $arc fall_power] 0 end]
    set hand [expr {$load * $vdd * $vdd}]
    set cycle [expr {$rise + $fall + $hand}]
    puts "cycle [format %.4g $cycle] J against C V^2 [format %.4g $hand] J; rise [format %.3g $rise] J, fall [format %.3g $fall] J"
    list [expr {[ratio $cycle $hand] >= 1.0 && [ratio $cycle $hand] < 1.15}] [expr {abs($fall) < 0.1 * $hand}]
} -result {1 1}

test fanout-1 {dt_inv_1's max_fanout at fs_070C_0v45 sits where the schematic fan-out deck crosses 10 %} -body {
    # benches/review/fanout_level.sp, a second simulation on the schematic, leaves the output low at
    # 8.8 % of the supply with eight dt_inv_1 inputs and 11.1 % with twelve, so the characterised
    # limit is at least eight and under twelve.
    set folder [scratch fanout]
    lassign [run tclsh [file join $::root scripts model_header.tcl] fs_070C_0v45] status models
    if {$status} { error $models }
    spill [file join $folder models.spice] ".include \"$models\"\n"
    set here [pwd]
    cd $folder
    lassign [run ngspice -b [file join $::root benches review fanout_level.sp]] status log
    cd $here
    regexp {fanout 8 low_pct = (\S+)} $log -> eight
    regexp {fanout 12 low_pct = (\S+)} $log -> twelve
    set most [dict get [result fs_070C_0v45 dt_inv_1] pins Y max_fanout]
    puts "schematic: 8 loads $eight %, 12 loads $twelve %; characterised max_fanout $most"
    list [expr {$eight < 10 && $twelve > 10}] [expr {$most >= 8 && $most < 12}]
} -result {1 1}

test fanout-copies-1 {the fan-out session's one input and current source give the level of real copies of the input} -body {
    # dt_inv_1 with its input driven high, by a dt_inv_1 fed by a dt_inv_1 as in the session, drives
    # ten real copies of its own extracted input at fs_070C_0v45; the characteriser's DC session log
    # gives the level for ten copies from one input and a source.
    set netlist [file join $::root build extracted dt_inv_1.spice]
    set lines [list "* dt_inv_1 driving ten real inputs" ".include corner.sp" ".include \"$netlist\"" \
        "vsupply vpwr 0 {supply}" "xfirst vpwr first vpwr 0 dt_inv_1" "xsecond first a vpwr 0 dt_inv_1" \
        "xdriver a y vpwr 0 dt_inv_1"]
    for {set k 0} {$k < 10} {incr k} { lappend lines "xload$k y out$k vpwr 0 dt_inv_1" }
    lappend lines ".control" "op" "print v(y)" ".endc" ".end"
    lassign [simulate fanout-copies fs_070C_0v45 $lines] folder log
    if {![regexp {v\(y\)\s*=\s*(\S+)} $log -> copies]} { error "no level of y in the copies deck" }
    set fanout_log [file join $::root build char fs_070C_0v45 dt_inv_1 fanout.log]
    if {![regexp {f_dt_inv_1_1_y_10\s*=\s*(\S+)} [slurp $fanout_log] -> session]} { error "no level for ten loads in $fanout_log" }
    puts "ten real copies: [format %.6g $copies] V; fan-out session: [format %.6g $session] V"
    expr {abs([ratio $session $copies] - 1) < 1e-3}
} -result 1

test energy-pair-1 {a whole rise and fall, less the leakage integral and C V^2, is Liberty's rise plus fall energy} -body {
    # One pulse at 38 ns slew into 7.44 fF on the extracted dt_inv_1. The deck sweeps the supply's DC
    # current against the input itself, integrates it along the input as the leakage, and takes
    # both edges in one run, where the characteriser took them in two.
    set found [result tt_025C_0v50 dt_inv_1]
    set vdd [dict get $found vdd]
    set load [lindex [dict get $found loads] 1]
    set arc [lindex [dict get $found arcs] 0]
    set liberty [expr {[lindex [dict get $arc rise_power] 3 1] + [lindex [dict get $arc fall_power] 3 1]}]
    set points [pulse $found 3 $vdd 2e-6 8e-6]
    set lines [list "* dt_inv_1 energy of one pulse" ".include corner.sp" ".include \"[file join $::root build extracted dt_inv_1.spice]\"" \
        "vsupply vpwr 0 $vdd" "vin a 0 pwl([join [lmap value $points { format %.12g $value }] " "])" \
        "xcell a y vpwr 0 dt_inv_1" "cload y 0 $load" ".control" "set wr_vecnames" "set wr_singlescale" "option numdgt=12" \
        "dc vin 0 $vdd [expr {$vdd / 100.0}]" "wrdata sweep.txt i(vsupply)" "destroy all" \
        "tran 2e-10 14e-6 0 2e-10" "wrdata pulse.txt v(a) i(vsupply)" "quit" ".endc" ".end"]
    lassign [simulate energy-pair tt_025C_0v50 $lines] folder
    set sweep [char::read_wave [file join $folder sweep.txt] {i(vsupply)} v-sweep]
    set wave [char::read_wave [file join $folder pulse.txt] {v(a) i(vsupply)}]
    set volts [dict get $sweep v-sweep]
    set standing [lmap amps [dict get $sweep i(vsupply)] { expr {-$amps} }]
    set total 0.0
    set leakage 0.0
    set previous {}
    foreach t [dict get $wave time] input [dict get $wave v(a)] amps [dict get $wave i(vsupply)] {
        set drawn [expr {-$amps}]
        set still [char::interpolate $volts $standing $input]
        if {[llength $previous]} {
            lassign $previous t0 d0 s0
            set total [expr {$total + ($d0 + $drawn) / 2.0 * ($t - $t0)}]
            set leakage [expr {$leakage + ($s0 + $still) / 2.0 * ($t - $t0)}]
        }
        set previous [list $t $drawn $still]
    }
    set second [expr {$vdd * ($total - $leakage) - $load * $vdd * $vdd}]
    puts "rise plus fall: Liberty [format %.4g $liberty] J, one pulse [format %.4g $second] J (supply [format %.4g [expr {$vdd * $total}]] J, leakage [format %.4g [expr {$vdd * $leakage}]] J)"
    expr {$liberty > 0 && abs([ratio $second $liberty] - 1) < 0.2}
} -result 1

test energy-sum-1 {rise plus fall energy is not negative at any grid point of any corner} -body {
    # A known miss: at the hot corners the DC current of the middle levels is taken out for longer
    # than it flows when a heavy load makes the output lag a slow input.
    set negative {}
    foreach corner [dict keys [read_corners [file join $::root signoff reed_slice.limits.toml]]] {
        foreach cell {dt_inv_1 dt_buf_1} {
            set found [result $corner $cell]
            foreach arc [dict get $found arcs] {
                set count 0
                set least 0.0
                foreach rise_row [dict get $arc rise_power] fall_row [dict get $arc fall_power] {
                    foreach rise $rise_row fall $fall_row {
                        if {$rise + $fall < 0} {
                            incr count
                            set least [expr {min($least, $rise + $fall)}]
                        }
                    }
                }
                if {$count} { lappend negative "$cell $corner: $count points, least [format %.3g [expr {$least * 1e15}]] fJ" }
            }
        }
    }
    foreach line $negative { puts "negative sum: $line" }
    llength $negative
} -result 0

test equivalent-1 {dt_inv_1 driving Liberty's rise_capacitance of a dt_inv_1 input is within 3 % of driving the real input} -body {
    # A second simulation of the rising input capacitance: the same driver and input edge drive a real
    # dt_inv_1 input, a lumped capacitor of the delay-equivalent value and one of Liberty's
    # rise_capacitance, which may sit above it at the charge floor. The equivalent value was read off
    # the delay table, which is straight between its grid loads, so it is allowed 5 %; a factor of 2
    # in either value moves the delay by far more.
    set found [result tt_025C_0v50 dt_inv_1]
    set vdd [dict get $found vdd]
    set pin [dict get $found pins A]
    set slews [dict get $found waveform slews]
    set index [lsearch -real $slews [dict get $pin equivalent_slew]]
    set points [pulse $found $index $vdd 1e-6 3e-6]
    set lines [list "* dt_inv_1 driving three loads" ".include corner.sp" ".include \"[file join $::root build extracted dt_inv_1.spice]\"" \
        "vsupply vpwr 0 $vdd" "vin a 0 pwl([join [lmap value $points { format %.12g $value }] " "])"]
    foreach {tag load} [list real "" equivalent [dict get $pin equivalent_rise] liberty [dict get $pin rise_capacitance]] {
        lappend lines "xdriver_$tag a y_$tag vpwr 0 dt_inv_1"
        lappend lines [expr {$tag eq "real" ? "xload y_$tag out_$tag vpwr 0 dt_inv_1" : "c_$tag y_$tag 0 $load"}]
    }
    lappend lines ".control" "set wr_vecnames" "set wr_singlescale" "option numdgt=12" "tran 1e-10 5e-6 0 1e-10" \
        "wrdata edges.txt v(a) v(y_real) v(y_equivalent) v(y_liberty)" "quit" ".endc" ".end"
    lassign [simulate equivalent tt_025C_0v50 $lines] folder
    set wave [char::read_wave [file join $folder edges.txt] {v(a) v(y_real) v(y_equivalent) v(y_liberty)}]
    set times [dict get $wave time]
    set start [char::crossing $times [dict get $wave v(a)] [expr {$vdd / 2}] fall 2e-6]
    set delay {}
    foreach tag {real equivalent liberty} {
        dict set delay $tag [expr {[char::crossing $times [dict get $wave v(y_$tag)] [expr {$vdd / 2}] rise 2e-6] - $start}]
    }
    puts "rising delay into a real input [format %.4g [dict get $delay real]] s, into [format %.3g [expr {[dict get $pin equivalent_rise] * 1e15}]] fF [format %.4g [dict get $delay equivalent]] s, into Liberty's [format %.3g [expr {[dict get $pin rise_capacitance] * 1e15}]] fF [format %.4g [dict get $delay liberty]] s"
    list [expr {abs([ratio [dict get $delay equivalent] [dict get $delay real]] - 1) < 0.05}] [expr {abs([ratio [dict get $delay liberty] [dict get $delay real]] - 1) < 0.03}]
} -result {1 1}

# A figure of the library report's table of energy per cycle: {static switching total} in fJ
proc cycle_row {cell corner} {
    set path [file join $::root build library_report.rst]
    if {![file readable $path]} { error "no library report at $path (run make report)" }
    set text [slurp $path]
    set start [string first "Standing current and energy per cycle\n" $text]
    if {$start < 0} { error "$path has no section of energy per cycle" }
    set pattern "\\* - $cell\n +- $corner\n +- \\S+\n +- (\\S+)\n +- (\\S+)\n +- (\\S+)\n"
    if {![regexp $pattern [string range $text $start end] -> static switching total]} { error "$path has no energy row of $cell at $corner" }
    list $static $switching $total
}

test energy-cycle-1 {one period of the reference clock on dt_inv_1 agrees with the library report's energy per cycle} -body {
    # A second simulation: dt_inv_1 into four dt_inv_1 inputs' charge over the swing, its input
    # rising and falling once in 15.625 us on the library's 9.6 ns edges. The supply's energy plus
    # what the input's driver gives, less the input's own C V^2 (the driver's switching, which
    # Liberty books to the driver), is the cell's energy per cycle.
    set found [result tt_025C_0v50 dt_inv_1]
    set vdd [dict get $found vdd]
    set input [expr {([dict get $found pins A charge_rise] + [dict get $found pins A charge_fall]) / 2.0}]
    set load [expr {4.0 * $input}]
    set period [expr {1.0 / 64e3}]
    set points [pulse $found 2 $vdd 1e-6 [expr {1e-6 + $period / 2}]]
    set lines [list "* dt_inv_1 energy of one reference period" ".include corner.sp" ".include \"[file join $::root build extracted dt_inv_1.spice]\"" \
        "vsupply vpwr 0 $vdd" "vin a 0 pwl([join [lmap value $points { format %.12g $value }] " "])" \
        "xcell a y vpwr 0 dt_inv_1" "cload y 0 $load" ".control" "set wr_vecnames" "set wr_singlescale" "option numdgt=12" \
        [format "tran 2e-10 %.9g 0 5e-9" [expr {1e-6 + $period}]] "wrdata cycle.txt v(a) i(vsupply) i(vin)" "quit" ".endc" ".end"]
    lassign [simulate energy-cycle tt_025C_0v50 $lines] folder
    set wave [char::read_wave [file join $folder cycle.txt] {v(a) i(vsupply) i(vin)}]
    set energy 0.0
    set previous {}
    foreach t [dict get $wave time] volts [dict get $wave v(a)] supply [dict get $wave i(vsupply)] driver [dict get $wave i(vin)] {
        set power [expr {-$vdd * $supply - $volts * $driver}]
        if {$t >= 1e-6 - 1e-7 && [llength $previous]} {
            lassign $previous t0 p0
            set energy [expr {$energy + ($p0 + $power) / 2.0 * ($t - $t0)}]
        }
        set previous [list $t $power]
    }
    set second [expr {$energy - $input * $vdd * $vdd}]
    lassign [cycle_row dt_inv_1 tt_025C_0v50] static switching total
    puts "energy per cycle: library report [set total] fJ ($static static, $switching switching), one simulated period [format %.3g [expr {$second * 1e15}]] fJ"
    expr {abs($second * 1e15 / $total - 1) < 0.2}
} -result 1

test energy-cycle-flop-1 {two periods of the reference clock on dt_dff_1, Q rising in one and falling in the other, agree with the library report's energy per cycle} -body {
    # A second simulation: the extracted flop with Q into four dt_inv_1 inputs' charge over the swing,
    # CLK rising once a period on the library's 9.6 ns edges and D taking the other value a quarter
    # period before each rise. The supply's energy plus what the drivers of CLK and D give, less
    # their inputs' own C V^2 for each rise and fall (the drivers' switching), over two periods is
    # twice the flop's energy per cycle. It also counts the master taking each new D, which the
    # report leaves out.
    set found [result tt_025C_0v50 dt_dff_1]
    set vdd [dict get $found vdd]
    set clock [expr {([dict get $found pins CLK charge_rise] + [dict get $found pins CLK charge_fall]) / 2.0}]
    set data [expr {([dict get $found pins D charge_rise] + [dict get $found pins D charge_fall]) / 2.0}]
    set unit [result tt_025C_0v50 dt_inv_1]
    set load [expr {4.0 * ([dict get $unit pins A charge_rise] + [dict get $unit pins A charge_fall]) / 2.0}]
    set period [expr {1.0 / 64e3}]
    set start 6e-6
    set first [pulse $found 2 $vdd $start [expr {$start + $period / 2}]]
    set second [pulse $found 2 $vdd [expr {$start + $period}] [expr {$start + 1.5 * $period}]]
    set clock_points [concat $first [lrange $second 2 end]]
    set data_points [pulse $found 2 $vdd [expr {$start - $period / 4}] [expr {$start + 0.75 * $period}]]
    set from [expr {$start - 0.3 * $period}]
    set stop [expr {$from + 2 * $period}]
    set lines [list "* dt_dff_1 energy of two reference periods" ".include corner.sp" ".include \"[file join $::root build extracted dt_dff_1.spice]\"" \
        "vsupply vpwr 0 $vdd" "vclk clk 0 pwl([join [lmap value $clock_points { format %.12g $value }] " "])" \
        "vd d 0 pwl([join [lmap value $data_points { format %.12g $value }] " "] [format %.12g $stop] 0)" \
        "xcell clk d q vpwr 0 dt_dff_1" "cload q 0 $load" \
        ".ic v(xcell.ms)=0 v(xcell.msb)=$vdd v(xcell.msf)=0 v(xcell.ss)=$vdd v(xcell.ssb)=0 v(xcell.ssf)=$vdd" \
        ".control" "set wr_vecnames" "set wr_singlescale" "option numdgt=12" \
        [format "tran 2e-10 %.9g 0 5e-9" $stop] "wrdata cycle.txt v(clk) v(d) v(q) i(vsupply) i(vclk) i(vd)" "quit" ".endc" ".end"]
    lassign [simulate energy-cycle-flop tt_025C_0v50 $lines] folder
    set wave [char::read_wave [file join $folder cycle.txt] {v(clk) v(d) v(q) i(vsupply) i(vclk) i(vd)}]
    set energy 0.0
    set previous {}
    foreach t [dict get $wave time] clk [dict get $wave v(clk)] d [dict get $wave v(d)] supply [dict get $wave i(vsupply)] \
            clock_current [dict get $wave i(vclk)] data_current [dict get $wave i(vd)] {
        set power [expr {-$vdd * $supply - $clk * $clock_current - $d * $data_current}]
        if {$t > $from && [llength $previous]} {
            lassign $previous t0 p0
            set energy [expr {$energy + ($p0 + $power) / 2.0 * ($t - $t0)}]
        }
        set previous [list $t $power]
    }

    # Check that Q rose in the first period and fell in the second
    set q [dict get $wave v(q)]
    set times [dict get $wave time]
    set high [char::interpolate $times $q [expr {$start + 0.9 * $period}]]
    set low [lindex $q end]
    if {$high < 0.9 * $vdd || $low > 0.1 * $vdd} { error "Q did not follow D: [format %.3g $high] V after the first edge, [format %.3g $low] V after the second" }
    set per_cycle [expr {($energy - (2 * $clock + $data) * $vdd * $vdd) / 2.0}]

    # Split off the switching part: each stretch between edges stands on the power it settles at
    # just before the next edge, and only what lies above that is switching
    set edges [lsort -real [list $from [expr {$start - $period / 4}] $start [expr {$start + 0.5 * $period}] \
        [expr {$start + $period}] [expr {$start + 1.5 * $period}] $stop]]
    set powers {}
    foreach t $times clk [dict get $wave v(clk)] d [dict get $wave v(d)] supply [dict get $wave i(vsupply)] \
            clock_current [dict get $wave i(vclk)] data_current [dict get $wave i(vd)] {
        lappend powers [expr {-$vdd * $supply - $clk * $clock_current - $d * $data_current}]
    }
    set above 0.0
    foreach begin [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        set settled [char::interpolate $times $powers [expr {$end - 0.02 * ($end - $begin)}]]
        set previous {}
        foreach t $times power $powers {
            if {$t < $begin || $t > $end} { continue }
            if {[llength $previous]} {
                lassign $previous t0 p0
                set above [expr {$above + (($p0 + $power) / 2.0 - $settled) * ($t - $t0)}]
            }
            set previous [list $t $power]
        }
    }
    set switching_cycle [expr {($above - (2 * $clock + $data) * $vdd * $vdd) / 2.0}]
    lassign [cycle_row dt_dff_1 tt_025C_0v50] static switching total
    puts "flop energy per cycle: library report $total fJ ($static static, $switching switching), two simulated periods [format %.3g [expr {$per_cycle * 1e15}]] fJ a cycle ([format %.3g [expr {$switching_cycle * 1e15}]] switching)"
    list [expr {abs($per_cycle * 1e15 / $total - 1) < 0.25}] [expr {abs($switching_cycle * 1e15 / $switching - 1) < 0.35}]
} -result {1 1}

test capacitance-dc-2 {fa_1's B at fs_070C_0v45: its charge over swing of each edge, with the DC current before and after the edge as baselines, is Liberty's} -body {
    # The own check that stands in for signoff's at this point (signoff/pending): B rises and falls on
    # the library's fastest edges with A and CIN low, and the charge of each edge beyond the input
    # current that B settles at before and after it, over the swing, must lie within a factor of 1.35
    # of Liberty's figure for that edge, signoff's own bound, and capacitance within it of the larger.
    set cell fa_1
    set pin B
    set found [result fs_070C_0v45 $cell]
    set vdd [dict get $found vdd]
    set description [char::read_description [file join $::root cells $cell $cell.char]]
    set inputs [dict get $description inputs]
    set ports [char::ports [file join $::root build extracted $cell.spice] $cell]
    set points [pulse $found 0 $vdd 0.2e-6 6e-6]
    set vector [lmap other $inputs { expr {$other eq $pin ? [continue] : [list $other 0]} }]
    set nodes [lmap port $ports node [char::vector_nodes $ports $vector vpwr cell] { expr {$port eq $pin ? "a" : $node} }]
    set lines [list "* $cell input $pin rising and falling" ".include corner.sp" ".include \"[file join $::root build extracted $cell.spice]\"" \
        "vsupply vpwr 0 $vdd" "vin a 0 pwl([join [lmap value $points { format %.12g $value }] " "])" "xcell [join $nodes " "] $cell"]
    foreach output [dict get $description outputs] { lappend lines "cload_$output cell_[string tolower $output] 0 [lindex [dict get $found loads] 0]" }
    lappend lines ".option method=gear reltol=1e-4" ".control" "set wr_vecnames" "set wr_singlescale" "option numdgt=12" \
        "tran 1e-10 12e-6 0 1e-9" "wrdata input.txt v(a) i(vin)" "quit" ".endc" ".end"
    lassign [simulate capacitance-$cell-$pin fs_070C_0v45 $lines] folder
    set wave [char::read_wave [file join $folder input.txt] {v(a) i(vin)}]
    set times [dict get $wave time]
    set volts [dict get $wave v(a)]
    set amps [lmap value [dict get $wave i(vin)] { expr {-$value} }]
    set low [char::interpolate $times $amps 0.15e-6]
    set high [char::interpolate $times $amps 4.9e-6]
    set charges {}
    foreach edge {rise fall} from {0 5e-6} to {5e-6 12e-6} before [list $low $high] after [list $high [lindex $amps end]] {
        set part_times {}
        set part_amps {}
        foreach t $times i $amps {
            if {$t >= $from && $t <= $to} {
                lappend part_times $t
                lappend part_amps $i
            }
        }
        set middle [char::crossing $times $volts [expr {$vdd / 2}] $edge $from]
        dict set charges $edge [expr {abs([char::charge $part_times $part_amps $middle $before $after]) / $vdd}]
    }
    set within {}
    foreach key {rise_capacitance fall_capacitance capacitance} edge [list rise fall [expr {[dict get $charges rise] > [dict get $charges fall] ? "rise" : "fall"}]] {
        set liberty [dict get $found pins $pin $key]
        set second [dict get $charges $edge]
        puts [format "%s %s at fs_070C_0v45: DC low %.4g A, high %.4g A; %s charge over swing %.4g F, Liberty's %s %.4g F" $cell $pin $low $high $edge $second $key $liberty]
        lappend within [expr {$liberty / $second < 1.35 && $second / $liberty < 1.35}]
    }
    set within
} -result {1 1 1}

# The extracted load devices of a pseudo-NMOS cell: pfets whose gate is on VGND, as {drain source body line}
proc load_devices {cell} {
    set found {}
    foreach line [split [slurp [file join $::root build extracted $cell.spice]] "\n"] {
        if {[regexp {^X\S+\s+(\S+)\s+VGND\s+(\S+)\s+(\S+)\s+sky130_fd_pr__pfet_01v8\s+(.*)$} $line -> drain source body parameters]} {
            lappend found [list $drain $source $body $parameters]
        }
    }
    return $found
}

test standing-1 {with one input high, a pseudo-NMOS cell's supply current is its load's drain current at the output level} -body {
    # A second simulation at tt_025C_0v50 and fs_070C_0v45: the extracted cell gives the output level
    # with A high and the other inputs low, and the load devices alone, with their extracted junction
    # geometry and their drains held at that level, give the current that VPWR sends through them.
    # Liberty's leakage of that state, less the power that A's driver gives, over the supply, must agree.
    set compared {}
    foreach cell {dt_pnor2_1 dt_pnor3_1} {
        set description [char::read_description [file join $::root cells $cell $cell.char]]
        set inputs [dict get $description inputs]
        set ports [char::ports [file join $::root build extracted $cell.spice] $cell]
        foreach corner {tt_025C_0v50 fs_070C_0v45} {
            set found [result $corner $cell]
            set vdd [dict get $found vdd]
            set state [lmap pin $inputs { expr {$pin eq "A" ? "A" : "!$pin"} }]
            set watts ""
            foreach entry [dict get $found leakage] {
                if {[lsort [lmap term [split [dict get $entry when] "&"] { string trim $term }]] eq [lsort $state]} { set watts [dict get $entry watts] }
            }
            set supply [expr {($watts - $vdd * [dict get $found body_current A 1]) / $vdd}]
            set vector [lmap pin $inputs { list $pin [expr {$pin eq "A"}] }]
            set nodes [char::vector_nodes $ports $vector vpwr cell]
            set lines [list "* $cell with A high" ".include corner.sp" ".include \"[file join $::root build extracted $cell.spice]\"" \
                "vsupply vpwr 0 $vdd" "xcell [join $nodes " "] $cell" ".control" "op" "print v(cell_y)" "quit" ".endc" ".end"]
            lassign [simulate standing-$cell-$corner $corner $lines] folder log
            if {![regexp {v\(cell_y\)\s*=\s*(\S+)} $log -> level]} { error "no output level of $cell at $corner" }
            set lines [list "* the load of $cell alone" ".include corner.sp" "vsupply vpwr 0 $vdd" "vout out 0 $level"]
            set k 0
            foreach device [load_devices $cell] {
                lassign $device drain source body parameters
                set map [dict create VPWR vpwr VGND 0 Y out]
                foreach net [list $drain $source $body] {
                    if {![dict exists $map $net]} { error "the load of $cell has a terminal on $net" }
                }
                lappend lines "xload[incr k] [dict get $map $drain] 0 [dict get $map $source] [dict get $map $body] sky130_fd_pr__pfet_01v8 $parameters"
            }
            if {$k == 0} { error "no load device found in $cell" }
            lappend lines ".control" "op" "print -i(vsupply)" "quit" ".endc" ".end"
            lassign [simulate standing-load-$cell-$corner $corner $lines] folder log
            if {![regexp {\-i\(vsupply\)\s*=\s*(\S+)} $log -> load]} { error "no load current of $cell at $corner" }
            puts [format "%s at %s, A high: output %.4g V, supply current from Liberty %.4g A, load alone %.4g A" $cell $corner $level $supply $load]
            lappend compared [expr {abs($supply / $load - 1) < 0.2}]
        }
    }
    set compared
} -result {1 1 1 1}

test capacitance-dc-1 {a pseudo-NMOS input's charge over swing at sf_070C_0v45, with the DC current before and after the edge as baselines, is Liberty's} -body {
    # The own check that stands in for signoff's at this corner (signoff/pending): each input of each
    # pseudo-NMOS cell rises on a fast edge of the library's shape with the other inputs low, in a
    # transient of its own, and its charge beyond the DC current of each state (the characteriser's
    # operating points), over the swing, must lie within a factor of 1.35 of each of Liberty's
    # capacitance figures, signoff's own bound.
    set compared {}
    foreach cell {dt_pnor2_1 dt_pnor3_1} {
        set found [result sf_070C_0v45 $cell]
        set vdd [dict get $found vdd]
        set description [char::read_description [file join $::root cells $cell $cell.char]]
        set inputs [dict get $description inputs]
        set ports [char::ports [file join $::root build extracted $cell.spice] $cell]
        foreach pin $inputs {
            set points [pulse $found 0 $vdd 0.2e-6 10e-6]
            set vector [lmap other $inputs { expr {$other eq $pin ? [continue] : [list $other 0]} }]
            set nodes [lmap port $ports node [char::vector_nodes $ports $vector vpwr cell] { expr {$port eq $pin ? "a" : $node} }]
            set lines [list "* $cell input $pin rising" ".include corner.sp" ".include \"[file join $::root build extracted $cell.spice]\"" \
                "vsupply vpwr 0 $vdd" "vin a 0 pwl([join [lmap value $points { format %.12g $value }] " "])" \
                "xcell [join $nodes " "] $cell" "cload cell_y 0 [lindex [dict get $found loads] 0]" \
                ".control" "set wr_vecnames" "set wr_singlescale" "option numdgt=12" "tran 1e-10 2e-6 0 1e-9" "wrdata input.txt v(a) i(vin)" "quit" ".endc" ".end"]
            lassign [simulate capacitance-$cell-$pin sf_070C_0v45 $lines] folder
            set wave [char::read_wave [file join $folder input.txt] {v(a) i(vin)}]
            set times [dict get $wave time]
            set amps [lmap value [dict get $wave i(vin)] { expr {-$value} }]
            set middle [char::crossing $times [dict get $wave v(a)] [expr {$vdd / 2}] rise]
            # The DC currents before and after the edge, from the characteriser's operating points
            set before [dict get $found body_current $pin 0]
            set after [dict get $found body_current $pin 1]
            set charge [char::charge $times $amps $middle $before $after]
            set second [expr {abs($charge) / $vdd}]
            set within 1
            foreach key {capacitance rise_capacitance fall_capacitance} {
                set liberty [dict get $found pins $pin $key]
                puts [format "%s %s at sf_070C_0v45: DC before %.4g A, after %.4g A; charge over swing %.4g F, Liberty's %s %.4g F" $cell $pin $before $after $second $key $liberty]
                set within [expr {$within && $liberty / $second < 1.35 && $second / $liberty < 1.35}]
            }
            lappend compared $within
        }
    }
    set compared
} -result {1 1 1 1 1}

cleanupTests
