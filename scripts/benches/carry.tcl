# Carry bench of the integrator

set here [file dirname [file normalize [info script]]]
source [file join $here carry_measure.tcl]
source [file join $here carry_netlist.tcl]

set root [file dirname [file dirname $here]]
set usage "usage: tclsh scripts/benches/carry.tcl FOLDER ?ATTEMPT ...? | -choose REPORT | -extracted FOLDER ?CORNER ...?"

proc say {message} {
    puts "carry: $message"
    flush stdout
}

# Run folder of one corner, with its corner header and one ngspice thread
proc corner_folder {folder corner} {
    global root
    set run [file join $folder $corner]
    if {![file exists [file join $run corner.sp]]} {
        if {[catch {exec tclsh [file join $root scripts corner_header.tcl] $corner [file join $run corner.sp]} message]} {
            fail "cannot write the corner header of $corner: $message"
        }
    }
    if {![file exists [file join $run islands.sp]] && [catch {islands::write [file join $run islands.sp]} message]} {
        fail "cannot write the island model of $corner: $message"
    }
    write_text [file join $run .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    return $run
}

# Run ngspice jobs {label folder deck log}, JOBS at once (3 when unset), pinned to CARRY_CORES when set
proc run_jobs {jobs} {
    global env
    set limit [expr {[info exists env(JOBS)] && [string is integer -strict $env(JOBS)] && $env(JOBS) > 0 ? $env(JOBS) : 3}]
    set prefix [expr {[info exists env(CARRY_CORES)] && $env(CARRY_CORES) ne "" ? "taskset -c $env(CARRY_CORES) " : ""}]
    set ::carry_running 0
    set ::carry_failed {}
    set queue $jobs
    while {[llength $queue] || $::carry_running} {
        while {[llength $queue] && $::carry_running < $limit} {
            set queue [lassign $queue job]
            lassign $job label folder deck log
            set command "cd [list $folder] && exec ${prefix}ngspice -b [list $deck] > [list $log] 2>&1"
            set pipe [open |[list sh -c $command] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list job_done $pipe $label [clock seconds]]
            incr ::carry_running
            say "started $label"
        }
        vwait ::carry_running
    }
    if {[llength $::carry_failed]} { fail "ngspice failed on [join $::carry_failed {, }]" }
}

proc job_done {pipe label started} {
    read $pipe
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}]} { lappend ::carry_failed $label }
    say "finished $label in [expr {[clock seconds] - $started}] s"
    incr ::carry_running -1
}

# Summary line of one attempt's run at one corner, written beside its log
proc summarise {folder corner name attempt setup static_tt} {
    set log [file join $folder $corner $name.log]
    set op [carry::figures $log static_na]
    set vdd [dict get $op supply_v]
    set deck [carry::deck $name $attempt 0]
    set wave [char::read_wave [file join $folder $corner $name.wave] [dict get $deck probes]]
    set timing [carry::measure $wave [dict get $deck windows] $vdd $setup]
    set static [expr {[dict get $op static_na] * 1e-9 * $vdd * $carry::period * 1e15}]
    set switching [expr {[dict get $timing switching] * 1e15}]
    lassign [fa_cell $deck] fa_sites wells islands
    set line [format "delay_ns = %.1f rise_ns = %.1f fall_ns = %.1f clock_q_ns = %.1f sites = %d fa_sites = %d fa_islands = %d static_fj = %.3f static_tt_fj = %.3f switching_fj = %.3f energy_fj = %.3f" \
        [expr {[dict get $timing delay] * 1e9}] [expr {[dict get $timing rise] * 1e9}] [expr {[dict get $timing fall] * 1e9}] \
        [expr {[dict get $timing clock_q] * 1e9}] [dict get $deck sites] $fa_sites [expr {$wells + $islands}] \
        $static $static_tt $switching [expr {$static + $switching}]]
    write_text [file join $folder $corner $name.txt] $line\n
    return $line
}

# Sites and islands of the adder of bit 1, the cell that an attempt asks for
proc fa_cell {deck} {
    set tally [dict get $deck tally]
    set cell [expr {[dict exists $tally fa1] ? "fa1" : [lindex [dict keys $tally] 0]}]
    lassign [carry::cell_sites [dict get $tally $cell]] sites wells islands
    return [list [expr {int(ceil($sites))}] $wells $islands]
}

# Static energy a cycle at tt from an attempt's operating-point run there
proc static_tt {folder name} {
    set op [carry::figures [file join $folder tt_025C_0v50 ${name}_static.log] static_na]
    if {[dict get $op state_pct] > 10} { error "$name at tt_025C_0v50: the operating point lost a flop's state" }
    return [expr {[dict get $op static_na] * 1e-9 * [dict get $op supply_v] * $carry::period * 1e15}]
}

# Setup of the flop at one corner, as {rise seconds fall seconds}
proc setup_at {folder corner} {
    set figures [carry::figures [file join $folder $corner dff_setup.log] setup_rise_ns]
    return [dict create rise [expr {[dict get $figures setup_rise_ns] * 1e-9}] fall [expr {[dict get $figures setup_fall_ns] * 1e-9}]]
}

# Review figures: Q of bit 0 to the sum of bit 7, and the carries of bits 0 to 6, for each launch edge
proc review_summary {folder deck} {
    set run [file join $folder $carry::slow_corner]
    set vdd [dict get [carry::figures [file join $run review.log] supply_v] supply_v]
    set wave [char::read_wave [file join $run review.wave] [dict get $deck probes]]
    set figures {}
    foreach window [dict get $deck windows] {
        lassign $window start length edge
        set to [expr {$start + $length}]
        foreach copy {b a s} label {"" pin_a_ schematic_} {
            set q [lindex [carry::arrival $wave v(${copy}q0) $vdd $start $to] 0]
            set c0 [lindex [carry::arrival $wave v(${copy}c0) $vdd $q $to] 0]
            set c6 [lindex [carry::arrival $wave v(${copy}c6) $vdd $q $to] 0]
            set sum [lindex [carry::arrival $wave v(${copy}s7) $vdd $q $to] 0]
            dict set figures ${label}q_${edge}_ns [format %.1f [expr {($sum - $q) * 1e9}]]
            dict set figures ${label}carries_${edge}_ns [format %.1f [expr {($c6 - $c0) * 1e9}]]
        }
    }
    set order {}
    foreach label {"" pin_a_ schematic_} {
        foreach figure {q_rise_ns q_fall_ns carries_rise_ns carries_fall_ns} { lappend order $label$figure }
    }
    set line [join [lmap name $order { format "%s = %s" $name [dict get $figures $name] }] " "]
    write_text [file join $run review.txt] $line\n
    return $line
}

# Choose from a checked report and print the choice with the chosen attempt at every corner
proc choose_from {report} {
    if {[catch {
        set rows [carry::read_report $report]
        set attempts [carry::slow_attempts $rows]
        lassign [carry::choose $attempts] name meets
        set corners [carry::chosen_corners $rows $name]
    } message]} {
        fail $message
    }
    set bound [expr {$carry::limit_ns * (1.0 - $carry::margin)}]
    say "[dict size $attempts] attempts at $carry::slow_corner, limit $carry::limit_ns ns, bound with margin [format %.0f $bound] ns"
    foreach attempt [lsort -real -index 1 [lmap {n f} $attempts { list $n [dict get $f delay_ns] }]] {
        lassign $attempt n delay
        say [format "  %-20s %9.1f ns %6d sites" $n $delay [dict get $attempts $n sites]]
    }
    if {$meets} {
        say "choice: $name, the smallest attempt within [format %.0f $bound] ns"
    } else {
        say "choice: none meets [format %.0f $bound] ns; the fastest is $name"
    }
    dict for {corner figures} $corners {
        say [format "  %-14s %9.1f ns against %.0f ns" $corner [dict get $figures delay_ns] $carry::limit_ns]
    }
    puts "choice = $name meets = $meets"
}

# Time the chosen carry-save form on the extracted cells at each corner, beside the schematic figure
# of the committed report
proc extracted_run {folder corners} {
    global root
    set extracted [file join $root build extracted]
    foreach cell {dt_inv_1 dt_inv_4 dt_dff_1 fa_1} {
        if {![file isfile [file join $extracted $cell.spice]]} { fail "build/extracted/$cell.spice is missing; run make extract first" }
    }
    set report [read_text [file join $root benches carry report.txt]]
    set chosen [lindex [regexp -inline -line {^choice = (\S+)} $report] 1]
    if {$chosen eq ""} { fail "benches/carry/report.txt names no choice" }
    set deck [carry::extracted_deck $extracted 24e-6]
    if {[catch {carry::extracted_setup_deck [read_text [file join $root benches carry dff_setup.sp]] $extracted} setup_text]} { fail $setup_text }
    set jobs {}
    foreach corner $corners {
        set run [corner_folder $folder $corner]
        write_text [file join $run extracted.sp] [dict get $deck text]
        write_text [file join $run setup_extracted.sp] $setup_text
        lappend jobs [list $corner/extracted $run extracted.sp extracted.log] [list $corner/setup_extracted $run setup_extracted.sp setup_extracted.log]
    }
    run_jobs $jobs
    foreach corner $corners {
        set run [file join $folder $corner]
        if {[catch {
            if {![regexp -line "^$corner/$chosen delay_ns = (\\S+) " $report -> schematic] || ![finite_number $schematic]} {
                error "benches/carry/report.txt gives no delay of $chosen at $corner"
            }
            set figures [carry::figures [file join $run setup_extracted.log] setup_rise_ns]
            set setup [dict create rise [expr {[dict get $figures setup_rise_ns] * 1e-9}] fall [expr {[dict get $figures setup_fall_ns] * 1e-9}]]
            set vdd [dict get [carry::figures [file join $run extracted.log] static_na] supply_v]
            set wave [char::read_wave [file join $run extracted.wave] [dict get $deck probes]]
            set timing [carry::measure $wave [dict get $deck windows] $vdd $setup]
        } message]} {
            fail "$corner: $message"
        }
        set delay [expr {[dict get $timing delay] * 1e9}]
        set line [format "delay_ns = %.1f rise_ns = %.1f fall_ns = %.1f clock_q_ns = %.1f setup_rise_ns = %.1f setup_fall_ns = %.1f schematic_ns = %.1f difference_pct = %.2f limit_ns = %.0f" \
            $delay [expr {[dict get $timing rise] * 1e9}] [expr {[dict get $timing fall] * 1e9}] [expr {[dict get $timing clock_q] * 1e9}] \
            [dict get $figures setup_rise_ns] [dict get $figures setup_fall_ns] $schematic [expr {100.0 * ($delay / $schematic - 1)}] $carry::limit_ns]
        write_text [file join $run extracted.txt] $line\n
        puts "$corner/extracted $line"
        say "$chosen on the extracted cells at $corner: [format %.1f $delay] ns against [format %.1f $schematic] ns on the schematic and $carry::limit_ns ns of limit"
    }
}

if {[lindex $argv 0] eq "-choose"} {
    if {$argc != 2} { fail $usage }
    choose_from [lindex $argv 1]
    exit 0
}
if {[lindex $argv 0] eq "-extracted"} {
    if {$argc < 2} { fail $usage }
    extracted_run [file normalize [lindex $argv 1]] [expr {$argc > 2 ? [lrange $argv 2 end] : $carry::corners}]
    exit 0
}
if {$argc < 1} { fail $usage }
set argv [lassign $argv folder]
set folder [file normalize $folder]
set all [carry::attempts]
set names [expr {[llength $argv] ? $argv : [dict keys $all]}]
foreach name $names {
    if {![dict exists $all $name]} { fail "no attempt $name; the attempts are [join [dict keys $all] {, }]" }
}
set started [clock seconds]
set bench [file join $root benches carry]
set extracted [file join $root build extracted]
foreach cell {dt_inv_1 tg_xor2_1 tg_mux2_1} {
    if {![file isfile [file join $extracted $cell.spice]]} { fail "build/extracted/$cell.spice is missing; run make extract first" }
}

# Write the corner folders and the decks of the first pass
set jobs {}
foreach corner $carry::corners {
    set run [corner_folder $folder $corner]
    lappend jobs [list $corner/dff_setup $run [file join $bench dff_setup.sp] dff_setup.log] \
        [list $corner/dff_nodes $run [file join $bench dff_nodes.sp] dff_nodes.log]
    write_text [file join $run select.sp] [carry::select_deck [list large $carry::dt_pass small $carry::small_dt_pass]]
    lappend jobs [list $corner/select $run select.sp select.log]
}
set slow [file join $folder $carry::slow_corner]
set review [carry::review_deck $extracted 48e-6]
write_text [file join $slow review.sp] [dict get $review text]
set jobs [linsert $jobs 0 [list $carry::slow_corner/review $slow review.sp review.log]]
foreach name $names {
    set deck [carry::deck $name [dict get $all $name] 0]
    write_text [file join $slow $name.sp] [dict get $deck text]
    set jobs [linsert $jobs 0 [list $carry::slow_corner/$name $slow $name.sp $name.log]]
    set typical [file join $folder tt_025C_0v50]
    write_text [file join $typical ${name}_static.sp] [dict get [carry::deck $name [dict get $all $name] 1] text]
    lappend jobs [list tt_025C_0v50/${name}_static $typical ${name}_static.sp ${name}_static.log]
}
say "first pass: [llength $jobs] runs"
run_jobs $jobs

# Summarise the slow corner and choose
set lines {}
if {[catch {
    set setup [setup_at $folder $carry::slow_corner]
    lappend lines "review [review_summary $folder $review]"
    set attempts {}
    foreach name $names {
        set line [summarise $folder $carry::slow_corner $name [dict get $all $name] $setup [static_tt $folder $name]]
        lappend lines "$carry::slow_corner/$name $line"
        dict set attempts $name [dict create delay_ns [lindex $line 2] sites [lindex $line 14]]
    }
    lassign [carry::choose $attempts] chosen meets
} message]} {
    fail $message
}
say "chosen at $carry::slow_corner: $chosen ([expr {$meets ? "meets the bound" : "the fastest; none meets the bound"}])"

# Run the choice at the other corners
set jobs {}
foreach corner $carry::corners {
    if {$corner eq $carry::slow_corner} { continue }
    set run [file join $folder $corner]
    write_text [file join $run $chosen.sp] [dict get [carry::deck $chosen [dict get $all $chosen] 0] text]
    lappend jobs [list $corner/$chosen $run $chosen.sp $chosen.log]
}
say "second pass: [llength $jobs] runs"
run_jobs $jobs
if {[catch {
    foreach corner $carry::corners {
        if {$corner eq $carry::slow_corner} { continue }
        set line [summarise $folder $corner $chosen [dict get $all $chosen] [setup_at $folder $corner] [static_tt $folder $chosen]]
        lappend lines "$corner/$chosen $line"
    }
} message]} {
    fail $message
}

# List every log for the checked report, one line each
set logs {}
lappend logs "review [file join $slow review.txt] 1"
foreach name $names { lappend logs "$carry::slow_corner/$name [file join $slow $name.txt] 1" }
foreach corner $carry::corners {
    if {$corner ne $carry::slow_corner} { lappend logs "$corner/$chosen [file join $folder $corner $chosen.txt] 1" }
}
foreach corner $carry::corners {
    foreach deck {dff_setup dff_nodes select} { lappend logs "$corner/$deck [file join $folder $corner $deck.log] 1" }
}
write_text [file join $folder logs.txt] [join $logs "\n"]\n
foreach line $lines { puts $line }
say "wall time [expr {[clock seconds] - $started}] s"
