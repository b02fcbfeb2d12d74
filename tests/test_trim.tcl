# Trim figure tests

source [file join [file dirname [info script]] lib.tcl]
source [file join $test::root scripts trim.tcl]

# Build delays from a list of 31 steps
proc from_steps {start steps} {
    set delays [list $start]
    foreach step $steps {
        lappend delays [expr {[lindex $delays end] + $step}]
    }
    return $delays
}

# Check a smooth curve
set curve {}
for {set code 0} {$code < 32} {incr code} {
    lappend curve [expr {100 + 2 * $code + 0.01 * $code * $code}]
}
set figures [trim::figures $curve]
check trim.figures.keys {lsort [dict keys $figures]} {range_down_ps range_up_ps reversals step_max_ps step_min_ps}
check_close trim.figures.range_up {dict get $figures range_up_ps} 37.05 1e-9
check_close trim.figures.range_down {dict get $figures range_down_ps} 34.56 1e-9
check_close trim.figures.step_max {dict get $figures step_max_ps} 2.61 1e-9
check_close trim.figures.step_min {dict get $figures step_min_ps} 2.01 1e-9
check trim.figures.no_reversals {dict get $figures reversals} 0

# Find the extreme steps at either end
set ones [lrepeat 30 1.0]
check_close trim.figures.largest_first {dict get [trim::figures [from_steps 50 [concat 5.0 $ones]]] step_max_ps} 5.0 1e-12
check_close trim.figures.largest_last {dict get [trim::figures [from_steps 50 [concat $ones 5.0]]] step_max_ps} 5.0 1e-12
check_close trim.figures.smallest_first {dict get [trim::figures [from_steps 50 [concat 0.2 $ones]]] step_min_ps} 0.2 1e-12
check_close trim.figures.smallest_last {dict get [trim::figures [from_steps 50 [concat $ones 0.2]]] step_min_ps} 0.2 1e-12

# Count flat and backward steps
set bent [from_steps 50 [concat {1 0 1 -0.5} [lrepeat 27 1.0]]]
check trim.figures.reversals {dict get [trim::figures $bent] reversals} 2
check_close trim.figures.negative_step {dict get [trim::figures $bent] step_min_ps} -0.5 1e-12
check_close trim.figures.falling_range {dict get [trim::figures [lreverse $curve]] range_up_ps} -32.25 1e-9
check trim.figures.falling_reversals {dict get [trim::figures [lreverse $curve]] reversals} 31

# Refuse a wrong delay list
check_error trim.figures.too_few {trim::figures [lrange $curve 0 30]} "*31 delays, expected 32*"
check_error trim.figures.too_many {trim::figures [concat $curve 200]} "*33 delays*"
check_error trim.figures.empty {trim::figures {}} "*0 delays*"
check_error trim.figures.text {trim::figures [lreplace $curve 5 5 slow]} "*code 5: 'slow' is not a number*"
check_error trim.figures.nan {trim::figures [lreplace $curve 31 31 nan]} "*code 31*not a number*"

test::finish
