# Relock time from span errors

source [file join [file dirname [info script]] waves.tcl]

namespace eval relock {}

proc relock::cycles {samples tolerance_ps final_limit_ps args} {
    if {[llength $args] % 2} {
        error "relock: option '[lindex $args end]' has no value"
    }
    set tail 8
    foreach {option value} $args {
        switch -- $option {
            -tail { set tail [waves::to_integer $value "tail"] }
            default { error "relock: unknown option '$option'" }
        }
    }
    if {$tail < 1} {
        error "relock: tail $tail is not positive"
    }
    set tolerance_ps [waves::to_number $tolerance_ps "tolerance"]
    set final_limit_ps [waves::to_number $final_limit_ps "final limit"]
    if {$tolerance_ps <= 0 || $final_limit_ps <= 0} {
        error "relock: tolerance and final limit must be positive"
    }
    set count [llength $samples]
    if {$count < $tail + 1} {
        error "relock: $count cycles recorded, at least [expr {$tail + 1}] needed"
    }

    # Check every sample, allowing none for a missing edge
    set errors {}
    set cycle 0
    foreach sample $samples {
        if {$sample eq "none"} {
            lappend errors none
        } else {
            lappend errors [waves::to_number $sample "relock cycle $cycle"]
        }
        incr cycle
    }

    # Average the tail
    set sum 0.0
    set cycle [expr {$count - $tail}]
    foreach sample [lrange $errors end-[expr {$tail - 1}] end] {
        if {$sample eq "none"} {
            error "line not locked: cycle $cycle has no edge"
        }
        set sum [expr {$sum + $sample}]
        incr cycle
    }
    set settled [expr {$sum / $tail}]
    if {abs($settled) > $final_limit_ps} {
        error [format "line not locked: settled span error %.1f ps" $settled]
    }

    # Walk back to the first cycle of the settled run
    set first $count
    while {$first > 0} {
        set sample [lindex $errors $first-1]
        if {$sample eq "none" || abs($sample - $settled) > $tolerance_ps} {
            break
        }
        incr first -1
    }
    if {$first == $count} {
        error [format "line not settled: last cycle is %.1f ps from the settled %.1f ps" \
            [expr {[lindex $errors end] - $settled}] $settled]
    }
    if {$first > $count - $tail} {
        error [format "line not settled: cycle %d in the last %d is more than %.1f ps from the settled %.1f ps" \
            [expr {$first - 1}] $tail $tolerance_ps $settled]
    }
    return $first
}
