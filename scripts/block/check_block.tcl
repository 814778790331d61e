# Electrical limits of a routed block at every corner
# Run in openroad with ODB, SDC and CORNER_LIBS (pairs of corner name and Liberty path) set in
# the environment. Fails when any net breaks max_fanout, max_capacitance or max_transition.

proc stop {message} {
    puts stderr "check_block: $message"
    exit 1
}

foreach name {ODB SDC CORNER_LIBS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { stop "$name is not set" }
}
foreach path [list $::env(ODB) $::env(SDC)] {
    if {![file readable $path]} { stop "cannot read $path" }
}
set pairs $::env(CORNER_LIBS)
if {[llength $pairs] % 2 || [llength $pairs] == 0} { stop "CORNER_LIBS is not pairs of corner and Liberty" }

read_db $::env(ODB)
define_corners {*}[dict keys $pairs]
dict for {corner path} $pairs {
    if {![file readable $path]} { stop "cannot read $path" }
    read_liberty -corner $corner $path
}
read_sdc $::env(SDC)

# Violations of each limit, over every corner
# Report them first: counting before any report stops openroad with a segmentation fault.
report_check_types -max_fanout -max_capacitance -max_slew -violators
set counts [dict create \
    max_fanout [sta::max_fanout_violation_count] \
    max_capacitance [sta::max_capacitance_violation_count] \
    max_transition [sta::max_slew_violation_count]]
set total 0
dict for {limit count} $counts {
    puts "check_block: $count nets break $limit"
    incr total $count
}
if {$total > 0} { stop "$total violations of Liberty's limits" }
puts "check_block: no net breaks a limit at [dict size $pairs] corners"
