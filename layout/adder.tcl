# reed-slice adder drawing procedures

namespace eval adder {}

# Draw one end of a poly track of the channel and return its x. An end is {hole COLUMN k} or
# {island COLUMN k}, the li1 over contact column k in the hole or the island, which a strip
# carries into the channel up or down to the track's pad, or {at X}, a strip that already
# crosses the channel at the track's level.
proc adder::end {end level} {
    lassign $end kind place k
    switch -- $kind {
        hole {
            set x [flop::at $place $k]
            flop::strip $x [lindex [flop::hole_li $place $k] 0] [expr {[flop::level $level] + $flop::pad_above}]
        }
        island {
            set x [flop::at $place $k]
            flop::strip $x [expr {[flop::level $level] - $flop::pad_below}] [lindex [flop::island_li $place $k] 1]
        }
        at {
            set x $place
        }
        default {
            error "end must be hole, island or at, not $kind"
        }
    }
    flop::pad $x $level
    return $x
}

# Poly track at level k of the channel joining its ends
proc adder::track {level ends} {
    set xs [lmap end $ends { end $end $level }]
    flop::track $level [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
