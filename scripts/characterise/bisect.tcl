# Bisection of a timing boundary

namespace eval bisect {
    # Halvings of the bracket after both ends are tried
    variable steps 12
    # Bracket of a constraint search, in clock-to-Q times beside the edges' lengths
    variable reach 2.0
    # Samples of a constraint trial at the least
    variable most_samples 800
    # Lateness of Q against its reference that still passes
    variable late_share 0.1
}

# A search between a value that must pass and one that must fail, each tried first
proc bisect::start {passing failing} {
    variable steps
    return [dict create pass $passing fail $failing left $steps phase pass_end]
}

# Whether a search has spent its steps
proc bisect::done {search} {
    expr {[dict get $search phase] eq "done"}
}

# Next value to try
proc bisect::next {search} {
    switch -- [dict get $search phase] {
        pass_end { return [dict get $search pass] }
        fail_end { return [dict get $search fail] }
        halving { return [expr {([dict get $search pass] + [dict get $search fail]) / 2.0}] }
    }
    error "the search has spent its steps"
}

# Record whether the value that next gave passed; fail when an end gives the wrong verdict, because
# the boundary then lies outside the bracket, where no count of steps reaches it
proc bisect::record {search passed} {
    set value [next $search]
    switch -- [dict get $search phase] {
        pass_end {
            if {!$passed} { error "the end that must pass, [format %.4g $value], fails, so the boundary lies outside the bracket" }
            dict set search phase fail_end
        }
        fail_end {
            if {$passed} { error "the end that must fail, [format %.4g $value], passes, so the boundary lies outside the bracket" }
            dict set search phase halving
        }
        halving {
            dict set search [expr {$passed ? "pass" : "fail"}] $value
            dict incr search left -1
            if {[dict get $search left] == 0} { dict set search phase done }
        }
    }
    return $search
}

# The least value that passed, once every step is spent
proc bisect::result {search} {
    if {![done $search]} { error "the search stopped with [dict get $search left] steps left" }
    return [dict get $search pass]
}
