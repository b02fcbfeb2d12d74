# Tap phase positions at the buffer outputs

source [file join [file dirname [info script]] waves.tcl]

namespace eval taps {}

# Give the mean position of each tap's edges against tap 0's, over whole cycles
#
# edges holds one edge list a tap, tap 0 first. In each of count cycles from start, tap 0's edge is
# the reference and tap k's edge is the first one at or after it, less one period for every whole
# period that the expected place k/taps of a period has passed. Tap 32 of 33 is then one period
# after tap 0. Returns the positions in seconds.
proc taps::positions {edges start period count} {
    set period [waves::to_number $period "taps period"]
    if {$period <= 0} {
        error "taps: period $period is not positive"
    }
    set taps [expr {[llength $edges] - 1}]
    if {$taps < 2} {
        error "taps: [llength $edges] taps, need at least 3"
    }
    set references [waves::per_cycle [lindex $edges 0] $start $period $count]
    set positions {}
    for {set tap 0} {$tap <= $taps} {incr tap} {
        set list [lindex $edges $tap]
        if {[llength $list] == 0} {
            error "tap $tap has no edges"
        }
        set expected [expr {$tap * $period / $taps}]
        set sum 0.0
        foreach reference $references {
            # take the edge nearest the expected place, so no tap can slip by a period
            set best {}
            foreach edge [waves::numbers $list "tap $tap edge"] {
                set offset [expr {$edge - $reference}]
                if {$best eq "" || abs($offset - $expected) < abs($best - $expected)} {
                    set best $offset
                }
            }
            if {abs($best - $expected) > $period / 4} {
                error "tap $tap: no edge within a quarter period of its place after [format %.4g $reference] s"
            }
            set sum [expr {$sum + $best}]
        }
        lappend positions [expr {$sum / $count}]
    }
    return $positions
}

# Give each tap's error against the straight line from tap 0 over one period
proc taps::errors {positions period} {
    set taps [expr {[llength $positions] - 1}]
    set errors {}
    for {set tap 0} {$tap <= $taps} {incr tap} {
        lappend errors [expr {[lindex $positions $tap] - $tap * $period / $taps}]
    }
    return $errors
}

# Give the error of largest magnitude, with its sign
proc taps::worst {errors} {
    if {[llength $errors] == 0} {
        error "taps: no errors to judge"
    }
    set worst 0.0
    foreach error [waves::numbers $errors "tap error"] {
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

# Give half the spread of the errors of the first count taps, which a trim centred on their
# midrange must cover
proc taps::half_spread {errors count} {
    if {[llength $errors] < $count || $count < 2} {
        error "taps: [llength $errors] errors, need $count"
    }
    set values [waves::numbers [lrange $errors 0 [expr {$count - 1}]] "tap error"]
    set sorted [lsort -real $values]
    return [expr {([lindex $sorted end] - [lindex $sorted 0]) / 2}]
}
