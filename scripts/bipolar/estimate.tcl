# Vertical bipolar estimate procedures

source [file join [file dirname [file dirname [file normalize [info script]]]] characterise engine.tcl]

namespace eval bipolar {
    # The kit's two emitter sizes of each vertical bipolar. Their saturation currents are split
    # into an area part and a perimeter part, which scale to a DT device's own junctions.
    variable references {
        npn {sky130_fd_pr__npn_05v5_W1p00L1p00 sky130_fd_pr__npn_05v5_W1p00L2p00}
        pnp {sky130_fd_pr__pnp_05v5_W0p68L0p68 sky130_fd_pr__pnp_05v5_W3p40L3p40}
    }
    # Emitter layers of each type in the kit's layouts
    variable emitter_layers {npn {ndiff ndiffc} pnp {pdiff pdiffc}}
    # Length of one Magic unit of the kit's technology, before magscale, in um
    variable magic_unit 0.01
}

# Inputs, outputs and states of a cell description. A flop adds the name of its state, the output
# that gives the stored value and the expressions of its nodes.
proc bipolar::read_pins {path} {
    set description [char::read_description $path]
    set pins [dict create inputs [dict get $description inputs] outputs [dict get $description outputs] \
        states [char::states $description]]
    if {[char::sequential $description]} {
        set state [dict get $description state]
        set stored [lmap output [dict get $description outputs] {
            expr {[string trim [dict get $description functions $output]] eq $state ? $output : [continue]}
        }]
        if {[llength $stored] != 1} { error "$path must give one output whose function is the state $state, not [llength $stored]" }
        if {[dict size [dict get $description nodes]] == 0} { error "$path gives no node lines, so nothing holds the flop in a state" }
        dict set pins state $state
        dict set pins stored [lindex $stored 0]
        dict set pins nodes [dict get $description nodes]
    }
    return $pins
}

# The state of a vector as the characteriser writes it in a leakage entry
proc bipolar::when {vector} {
    set terms {}
    foreach pair $vector {
        lassign $pair pin level
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms " & "]
}

# The leakage entry of a cell's state, where a flop's stored value is named by the output that gives it
proc bipolar::state_when {pins state} {
    if {![dict exists $pins state]} { return [when $state] }
    when [lmap pair $state {
        lassign $pair name level
        list [expr {$name eq [dict get $pins state] ? [dict get $pins stored] : $name}] $level
    }]
}

# A .nodeset line that holds a flop instance's nodes at a state, for a latch's DC may land on
# either value or between them
proc bipolar::nodeset {pins state instance vdd} {
    set levels {}
    dict for {node expression} [dict get $pins nodes] {
        lappend levels "v($instance.$node)=[expr {[char::function_value $expression $state] * $vdd}]"
    }
    return ".nodeset [join $levels " "]"
}

# Check that a flop's stored output settled within 10 % of the supply from the stored value
proc bipolar::held {volts stored vdd what} {
    if {![string is double -strict $volts] || [catch {expr {abs($volts - $stored * $vdd)}} away]} {
        error "$what: the stored output's level '$volts' is no number"
    }
    if {$away > 0.1 * $vdd} {
        error "$what settled with its stored output at [format %.4g $volts] V, not at the stored $stored"
    }
}

# Ports, body lines and MOS devices of a cell's subcircuit in an extracted netlist
proc bipolar::read_netlist {path cell} {
    if {![file readable $path]} { error "no extracted netlist at $path (run make views extract)" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text

    # Find the cell's subcircuit
    set ports ""
    set body {}
    set inside 0
    set closed 0
    foreach line [split $text "\n"] {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] == 0} { continue }
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                set ports [lrange $words 2 end]
                set inside 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set closed 1
            break
        }
        lappend body [string trim $line]
    }
    if {!$inside} { error "$path holds no subcircuit $cell" }
    if {!$closed} { error "$path does not close the subcircuit $cell" }

    # Read each device
    set devices {}
    foreach line $body {
        set words [regexp -inline -all {\S+} $line]
        set letter [string tolower [string index [lindex $words 0] 0]]
        switch -- $letter {
            * { continue }
            c - r {
                if {[llength $words] < 4} { error "$path: $cell has a line that is not an element: $line" }
                continue
            }
            x {}
            default { error "$path: $cell holds $line, an element that the bench does not read" }
        }
        set split [lsearch -glob $words *=*]
        if {$split < 0} { set split [llength $words] }
        set model [lindex $words $split-1]
        set nodes [lrange $words 1 $split-2]
        if {![regexp {^sky130_fd_pr__([np])fet_} $model -> polarity]} {
            error "$path: $cell holds an instance of $model, which is no kit MOS, and the bench reads only flat netlists"
        }
        if {[llength $nodes] != 4} { error "$path: $cell has a MOS with [llength $nodes] terminals: $line" }
        set parameters {}
        foreach word [lrange $words $split end] {
            if {![regexp {^([^=]+)=(.+)$} $word -> key value]} { error "$path: $cell has a MOS parameter that is not key=value: $line" }
            dict set parameters [string tolower $key] $value
        }
        lassign $nodes drain gate source body_node
        lappend devices [dict create name [lindex $words 0] model $model polarity $polarity \
            drain $drain gate $gate source $source body $body_node parameters $parameters]
    }
    return [dict create ports $ports body $body devices $devices]
}

# The emitter junctions of every DT device, a MOS whose body is the net of its gate
proc bipolar::junctions {netlist} {
    set ports [dict get $netlist ports]
    set junctions {}
    foreach device [dict get $netlist devices] {
        if {[string tolower [dict get $device body]] ne [string tolower [dict get $device gate]]} { continue }
        set kind [expr {[dict get $device polarity] eq "n" ? "npn" : "pnp"}]
        # Collect into the deep nwell on VPWR or the substrate on VGND
        set collector [expr {$kind eq "npn" ? "VPWR" : "VGND"}]
        if {$collector ni $ports} { error "a DT device [dict get $device name] needs a $collector port for its collector" }
        set parameters [dict get $device parameters]
        set multiple 1.0
        foreach key {m mult} {
            if {[dict exists $parameters $key]} { set multiple [expr {$multiple * [number [dict get $parameters $key] $key]}] }
        }
        foreach terminal {source drain} prefix {s d} {
            foreach key [list a$prefix p$prefix] {
                if {![dict exists $parameters $key]} { error "DT device [dict get $device name] gives no $key" }
            }
            lappend junctions [dict create device [dict get $device name] terminal $terminal kind $kind \
                emitter [dict get $device $terminal] base [dict get $device body] collector $collector \
                area [expr {$multiple * [number [dict get $parameters a$prefix] a$prefix]}] \
                perimeter [expr {$multiple * [number [dict get $parameters p$prefix] p$prefix]}]]
        }
    }
    return $junctions
}

# A plain number, or one with a SPICE scale suffix
proc bipolar::number {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[string is double -strict $text]} { return $text }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])$} $text -> value suffix]
            && [string is double -strict $value]} {
        return [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    error "$what is $text, which is no number"
}

# Emitter width and length of a kit bipolar from its layout in libs.ref, checked against its name
proc bipolar::emitter {kit name kind} {
    variable emitter_layers
    variable magic_unit
    set layout [file join $kit libs.ref sky130_fd_pr mag [string map {sky130_fd_pr__ sky130_fd_pr__rf_} $name].mag]
    if {![file readable $layout]} { error "no layout of $name at $layout" }
    set handle [open $layout r]
    set lines [split [read $handle] "\n"]
    close $handle
    set scale $magic_unit
    set layer ""
    set box {}
    foreach line $lines {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            set scale [expr {$magic_unit * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {$layer in [dict get $emitter_layers $kind] && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x0 y0 x1 y1]} {
            if {[llength $box] == 0} { set box [list $x0 $y0 $x1 $y1] }
            lassign $box left bottom right top
            set box [list [expr {min($left, $x0)}] [expr {min($bottom, $y0)}] [expr {max($right, $x1)}] [expr {max($top, $y1)}]]
        }
    }
    if {[llength $box] == 0} { error "the layout of $name has no [join [dict get $emitter_layers $kind] " or "] emitter" }
    lassign $box left bottom right top
    set sides [lsort -real [list [expr {($right - $left) * $scale}] [expr {($top - $bottom) * $scale}]]]
    if {![regexp {_W(\d+)p(\d+)L(\d+)p(\d+)$} $name -> w0 w1 l0 l1]} { error "$name gives no emitter size in its name" }
    set named [lsort -real [list $w0.$w1 $l0.$l1]]
    foreach side $sides expected $named {
        if {abs($side - $expected) > 0.001} { error "the layout of $name has an emitter of [join $sides " x "] um, not [join $named " x "] um" }
    }
    lassign $sides width length
    return [dict create name $name width $width length $length area [expr {$width * $length}] perimeter [expr {2.0 * ($width + $length)}]]
}

# Area and perimeter densities of collector current from the two reference devices at one bias
proc bipolar::densities {first second} {
    set a1 [dict get $first area]
    set p1 [dict get $first perimeter]
    set a2 [dict get $second area]
    set p2 [dict get $second perimeter]
    set i1 [dict get $first current]
    set i2 [dict get $second current]
    set determinant [expr {$a1 * $p2 - $a2 * $p1}]
    if {$determinant == 0} { error "the references [dict get $first name] and [dict get $second name] have the same shape, so area and perimeter do not separate" }
    return [list [expr {($i1 * $p2 - $i2 * $p1) / $determinant}] [expr {($a1 * $i2 - $a2 * $i1) / $determinant}]]
}

# Deck lines of the probes of one junction inside a cell's wrapper. Each probe's terminals are
# voltage-controlled copies of the cell's nodes, so that the probes do not load the cell.
proc bipolar::probe_lines {junction index references} {
    set stem bipolar_$index
    set lines [list "* [dict get $junction device] [dict get $junction terminal] as [dict get $junction kind] emitter"]
    foreach role {emitter base collector} {
        lappend lines "e${stem}_$role ${stem}_$role 0 [dict get $junction $role] 0 1"
    }
    set number 0
    foreach reference $references {
        incr number
        set name [dict get $reference name]
        if {[dict get $junction kind] eq "npn"} {
            # Tie the substrate terminal to the collector, so that the deep nwell junction of the probe carries nothing
            lappend lines "v${stem}_$number ${stem}_collector ${stem}_c$number 0"
            lappend lines "x${stem}_$number ${stem}_c$number ${stem}_base ${stem}_emitter ${stem}_collector $name"
        } else {
            lappend lines "v${stem}_$number ${stem}_c$number ${stem}_collector 0"
            lappend lines "x${stem}_$number ${stem}_c$number ${stem}_base ${stem}_emitter $name"
        }
    }
    return $lines
}

# Fail on an ngspice error in a log
proc bipolar::check_log {log} {
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\M(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|unable to open|could not find|unknown subckt|^undefined parameter} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
}

# Values of exactly the names wanted from an ASCII raw file of one operating point
proc bipolar::read_raw {text names} {
    set lines [split $text "\n"]
    set start [lsearch -exact $lines "Variables:"]
    set values_at [lsearch -exact $lines "Values:"]
    if {$start < 0 || $values_at < 0} { error "the raw file has no Variables or Values section" }
    if {![regexp -line {^No\. Points:\s*1\s*$} $text]} { error "the raw file does not hold exactly one point" }
    set variables {}
    foreach line [lrange $lines $start+1 $values_at-1] {
        if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+\s*$} $line -> index name]} { error "unreadable variable line of the raw file: $line" }
        lappend variables [string tolower $name]
    }
    set numbers {}
    foreach line [lrange $lines $values_at+1 end] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $numbers] == 0} {
            if {[llength $fields] != 2 || [lindex $fields 0] ne "0"} { error "the raw file's values do not start with point 0: $line" }
            set fields [lrange $fields 1 end]
        }
        if {[llength $fields] != 1} { error "unreadable value line of the raw file: $line" }
        lappend numbers [lindex $fields 0]
    }
    if {[llength $numbers] != [llength $variables]} {
        error "the raw file gives [llength $numbers] values for [llength $variables] variables (it may be cut short)"
    }
    set found [dict create]
    foreach name $variables value $numbers { dict set found $name $value }
    set values {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} { error "the raw file holds no $key" }
        set value [dict get $found $key]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "the raw file gives $key as '$value', which is no number"
        }
        dict set values $key $value
    }
    return $values
}

# Leakage of every state of a cell from its characterisation result, as a dict of state and watts
proc bipolar::read_leakage {path} {
    if {![file readable $path]} { error "no characterisation result at $path (run make char)" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[catch {dict size $text}] || ![dict exists $text leakage]} { error "$path is no result dict with a leakage entry" }
    set leakage {}
    foreach entry [dict get $text leakage] {
        if {[catch {dict get $entry when} when] || [catch {dict get $entry watts} watts]} {
            error "$path has a leakage entry without when and watts: $entry"
        }
        if {![string is double -strict $watts] || $watts <= 0} { error "$path gives the leakage of '$when' as $watts" }
        dict set leakage $when $watts
    }
    if {[dict size $leakage] == 0} { error "$path lists no leakage" }
    return $leakage
}

# The vector with the largest share of leakage
proc bipolar::worst {vectors} {
    if {[llength $vectors] == 0} { error "no vector to pick the worst of" }
    set worst [lindex $vectors 0]
    foreach vector [lrange $vectors 1 end] {
        if {[dict get $vector share] > [dict get $worst share]} { set worst $vector }
    }
    return $worst
}

# The mean share of leakage over vectors
proc bipolar::mean {vectors} {
    if {[llength $vectors] == 0} { error "no vector to average" }
    return [expr {[tcl::mathop::+ 0.0 {*}[lmap vector $vectors { dict get $vector share }]] / [llength $vectors]}]
}
