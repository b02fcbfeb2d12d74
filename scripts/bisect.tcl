# Bisection of a decision boundary

namespace eval bisect {}

# Ask one decision and insist on 0 or 1
proc bisect::ask {decide x} {
    if {[catch {uplevel #0 [linsert $decide end $x]} result]} {
        error "bisect: decision at $x failed: $result"
    }
    if {$result ni {0 1}} {
        error "bisect: decision at $x is unresolved ($result)"
    }
    return $result
}

# Narrow lo..hi to the flip of decide, within resolution and maxsteps
proc bisect::search {decide lo hi resolution maxsteps} {
    foreach value [list $lo $hi $resolution $maxsteps] {
        if {![string is double -strict $value]} {
            error "bisect: '$value' is not a number"
        }
    }
    if {$resolution <= 0} {
        error "bisect: resolution $resolution must be positive"
    }
    if {$hi <= $lo} {
        error "bisect: empty interval $lo to $hi"
    }
    set needed [expr {int(ceil(log(($hi - $lo) / double($resolution)) / log(2)))}]
    if {$needed > $maxsteps} {
        error "bisect: $needed steps needed, $maxsteps allowed"
    }

    # check the ends
    set at_lo [bisect::ask $decide $lo]
    puts "bisect: low end $lo decides $at_lo"
    set at_hi [bisect::ask $decide $hi]
    puts "bisect: high end $hi decides $at_hi"
    if {$at_lo == $at_hi} {
        error "bisect: both ends decide $at_lo, no flip between $lo and $hi"
    }

    # halve until the interval is small enough
    set steps 0
    while {$hi - $lo > $resolution} {
        if {$steps >= $maxsteps} {
            error "bisect: $maxsteps steps left [expr {$hi - $lo}] wide"
        }
        set mid [expr {($lo + $hi) / 2.0}]
        set at_mid [bisect::ask $decide $mid]
        incr steps
        puts "bisect: step $steps at $mid decides $at_mid"
        if {$at_mid == $at_lo} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return [dict create lo $lo hi $hi mid [expr {($lo + $hi) / 2.0}] \
        steps $steps low_decision $at_lo]
}
