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

cleanupTests
