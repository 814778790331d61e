# Vertical bipolar estimate at one corner

set here [file dirname [file normalize [info script]]]
source [file join $here .. common.tcl]
source [file join $here estimate.tcl]
set root [file dirname [file dirname $here]]
set limits [file join $root signoff reed_slice.limits.toml]

# List the corners of the limits, one a line, for make to share out
if {$argv eq "-corners"} {
    puts [join [dict keys [read_corners $limits]] "\n"]
    exit 0
}
if {[llength $argv] != 1} { fail "usage: tclsh scripts/bipolar/bipolar.tcl CORNER | -corners" }
set corner_name [lindex $argv 0]
set corner [corner_of $corner_name $limits]
set vdd [dict get $corner vdd]
set models [model_header $corner_name $limits]
set kit [file join $::env(PDK_ROOT) sky130A]
set folder [file join $root build bipolar $corner_name]
file mkdir $folder

# Emitter sizes of the kit's references
set references {}
if {[catch {
    dict for {kind names} $bipolar::references {
        dict set references $kind [lmap name $names { bipolar::emitter $kit $name $kind }]
    }
} message]} { fail $message }

# Read every cell, its DT junctions and its leakage
set cells {}
if {[catch {
    set described [described_cells]
    if {[llength $described] == 0} { error "no cell of the list has a description under [file join $root cells]" }
    foreach cell $described {
        set pins [bipolar::read_pins [file join $root cells $cell $cell.char]]
        set netlist [bipolar::read_netlist [file join $root build extracted $cell.spice] $cell]
        set leakage [bipolar::read_leakage [file join $root build char $corner_name $cell.tcl]]
        set named [concat [dict get $pins inputs] [dict get $pins outputs] VPWR VGND]
        foreach port [dict get $netlist ports] {
            if {$port ni $named} { error "$cell has the port $port, which its description does not name" }
        }
        foreach pin $named {
            if {$pin ni [dict get $netlist ports]} { error "$cell has no port $pin in its extracted netlist" }
        }
        foreach state [dict get $pins states] {
            set when [bipolar::state_when $pins $state]
            if {![dict exists $leakage $when]} { error "the characterisation of $cell at $corner_name has no leakage in state '$when'" }
        }
        dict set cells $cell [dict create pins $pins netlist $netlist leakage $leakage \
            junctions [bipolar::junctions $netlist]]
    }
} message]} { fail $message }
puts "bipolar: $corner_name, [dict size $cells] cells"

# Run the flops in a session of their own, so that a latch's operating point does not change
# how the other cells' session converges
proc session {info} {
    expr {[dict exists $info pins state] ? "flops" : "bipolar"}
}

# Wrap each cell with the probes of its junctions
set circuit {bipolar {} flops {}}
dict for {cell info} $cells {
    set netlist [dict get $info netlist]
    set lines [list ".subckt bipolar_$cell [join [dict get $netlist ports] " "]" {*}[dict get $netlist body]]
    set index 0
    foreach junction [dict get $info junctions] {
        lappend lines {*}[bipolar::probe_lines $junction $index [dict get $references [dict get $junction kind]]]
        incr index
    }
    lappend lines ".ends bipolar_$cell"
    dict lappend circuit [session $info] {*}$lines
}

# Place every cell in every state, with its outputs unloaded as in leakage characterisation. A
# state is an input vector, and for a flop an input vector with a stored value, which .nodeset holds.
set saves {bipolar {} flops {}}
set names {bipolar {} flops {}}
set plan {}
dict for {cell info} $cells {
    set pins [dict get $info pins]
    set group [session $info]
    set vector_index 0
    foreach vector [dict get $pins states] {
        set instance [string tolower "x${cell}_$vector_index"]
        set nodes [char::vector_nodes [dict get $info netlist ports] $vector supply ${cell}_$vector_index]
        dict lappend circuit $group "$instance [join $nodes " "] bipolar_$cell"
        if {[dict exists $pins state]} {
            dict lappend circuit $group [bipolar::nodeset $pins $vector $instance $vdd]
            set output [string tolower "v(${cell}_${vector_index}_[dict get $pins stored])"]
            dict lappend saves $group ".save $output"
            dict lappend names $group $output
        }

        # Save each probe's currents and the bias it copied. The deck writes them all to one raw
        # file, because ngspice looks each printed name up among the plot's vectors, which took
        # minutes a corner for thousands of probes.
        set junction_index 0
        foreach junction [dict get $info junctions] {
            set inner "$instance.bipolar_$junction_index"
            set probe [dict create i1 i(v.$instance.vbipolar_${junction_index}_1) i2 i(v.$instance.vbipolar_${junction_index}_2)]
            foreach role {emitter base collector} { dict set probe $role v(${inner}_$role) }
            dict for {role name} $probe {
                dict lappend saves $group ".save $name"
                dict lappend names $group $name
            }
            lappend plan [list $cell $vector_index $junction_index $probe]
            incr junction_index
        }
        incr vector_index
    }
}

# Fill in each session's deck and run it
set template [read_text [file join $root benches bipolar bipolar.sp]]
set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $handle
set ::env(SPICE_USERINIT_DIR) $folder
set printed {}
foreach name {bipolar flops} {
    if {[llength [dict get $circuit $name]] == 0} { continue }

    # Give the template's raw file each session's own name
    set deck [string map [list @CORNER@ $corner_name @MODELS@ $models @TEMP@ [dict get $corner temp] @VDD@ $vdd \
        @CIRCUIT@ [join [concat [dict get $circuit $name] [dict get $saves $name]] "\n"] bipolar.raw $name.raw] $template]
    set handle [open [file join $folder $name.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set raw [file join $folder $name.raw]
    file delete $raw
    cd $folder
    set status [catch {exec ngspice -b $name.sp 2>@1} log]
    cd $root
    set handle [open [file join $folder $name.log] w]
    puts $handle $log
    close $handle
    if {[catch {
        bipolar::check_log $log
        if {![file readable $raw]} { error "ngspice wrote no $raw" }
        bipolar::read_raw [read_text $raw] [dict get $names $name]
    } values]} { fail "$values (see [file join $folder $name.log])" }
    if {$status} { fail "ngspice exited with an error (see [file join $folder $name.log])" }
    set printed [dict merge $printed $values]
}

# Scale each junction's collector current and sum it over each cell and vector
set amps_of {}
set detail_of {}
foreach entry $plan {
    lassign $entry cell vector_index junction_index probe
    set junction [lindex [dict get $cells $cell junctions] $junction_index]
    set kind [dict get $junction kind]
    set measured {}
    foreach reference [dict get $references $kind] number {1 2} {
        lappend measured [dict merge $reference [dict create current [dict get $printed [string tolower [dict get $probe i$number]]]]]
    }
    lassign [bipolar::densities {*}$measured] area_density perimeter_density
    set amps [expr {$area_density * [dict get $junction area] + $perimeter_density * [dict get $junction perimeter]}]
    foreach role {emitter base collector} { set $role [dict get $printed [string tolower [dict get $probe $role]]] }
    set sign [expr {$kind eq "npn" ? 1 : -1}]
    dict lappend detail_of [list $cell $vector_index] [dict merge $junction [dict create \
        forward_base_emitter [expr {$sign * ($base - $emitter)}] forward_base_collector [expr {$sign * ($base - $collector)}] \
        references [lmap one $measured { list [dict get $one name] [dict get $one current] }] \
        area_density $area_density perimeter_density $perimeter_density amps $amps]]
    set key [list $cell $vector_index]
    if {![dict exists $amps_of $key]} { dict set amps_of $key 0.0 }
    dict set amps_of $key [expr {[dict get $amps_of $key] + $amps}]
}

# Compare each cell and state with its leakage
set result [dict create corner $corner_name process [dict get $corner process] vdd $vdd temp [dict get $corner temp] \
    load unloaded references $references cells {}]
dict for {cell info} $cells {
    set pins [dict get $info pins]
    set vectors {}
    set vector_index 0
    foreach vector [dict get $pins states] {
        set when [bipolar::state_when $pins $vector]
        set key [list $cell $vector_index]
        set amps [expr {[dict exists $amps_of $key] ? [dict get $amps_of $key] : 0.0}]
        set junctions [expr {[dict exists $detail_of $key] ? [dict get $detail_of $key] : {}}]
        set leakage [dict get $info leakage $when]
        set power [expr {$vdd * $amps}]
        set figures [dict create when $when leakage $leakage amps $amps power $power share [expr {$power / $leakage}] junctions $junctions]

        # Check that the flop held its state, and keep the stored output's level
        if {[dict exists $pins state]} {
            set volts [dict get $printed [string tolower "v(${cell}_${vector_index}_[dict get $pins stored])"]]
            set stored [dict get [dict create {*}[concat {*}$vector]] [dict get $pins state]]
            if {[catch {bipolar::held $volts $stored $vdd "$cell at $corner_name in state '$when'"} message]} { fail $message }
            dict set figures stored_level $volts
        }
        lappend vectors $figures
        puts [format "bipolar: %s %s %-6s collector %.3g A, %.3g W, %.3g %% of leakage" $corner_name $cell \
            [expr {$when eq "" ? "-" : $when}] $amps $power [expr {100.0 * $power / $leakage}]]
        incr vector_index
    }
    dict set result cells $cell [dict create devices [llength [lsort -unique [lmap junction [dict get $info junctions] { dict get $junction device }]]] \
        vectors $vectors worst [dict get [bipolar::worst $vectors] when] worst_share [dict get [bipolar::worst $vectors] share] \
        mean_share [bipolar::mean $vectors]]
}

set path [file join $root build bipolar $corner_name.tcl]
set handle [open $path w]
puts $handle $result
close $handle
puts "bipolar: wrote $path"
