# Window settling tests

source [file join [file dirname [info script]] lib.tcl]
source [file join $test::root scripts window.tcl]

# Sample a function of t on a uniform grid
proc sample {expression stop step} {
    set time {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        lappend time $t
        lappend values [expr $expression]
    }
    return [list $time $values]
}

set tau 1e-9

# Settle from below through the low bound
lassign [sample {1.2 * (1 - exp(-$t / $::tau))} 10e-9 1e-12] time rising
check_close window.settle.from_below {window::settle $time $rising 1.1 1.3} [expr {$tau * log(12)}] 1e-14
check_close window.settle.from_t0 {window::settle $time $rising 1.1 1.3 0.5e-9} [expr {$tau * log(12) - 0.5e-9}] 1e-14
check_close window.settle.wide_window {window::settle $time $rising 0.6 1.3} [expr {$tau * log(2)}] 1e-14

# Settle from above through the high bound
lassign [sample {1.2 + 0.8 * exp(-$t / $::tau)} 10e-9 1e-12] time falling
check_close window.settle.from_above {window::settle $time $falling 1.1 1.3} [expr {$tau * log(8)}] 1e-14

# Take the last entry after a swing out of the window
set time {0 1 2 3 4 5 6}
check_close window.settle.last_entry {window::settle $time {0 1.2 1.2 1.5 1.25 1.2 1.2} 1.1 1.3} 3.8 1e-12
check_close window.settle.ringing {window::settle $time {0 1.5 0.9 1.35 1.15 1.2 1.2} 1.1 1.3} 3.25 1e-12
check_close window.settle.inside_from_start {window::settle $time {1.2 1.2 1.2 1.2 1.2 1.2 1.2} 1.1 1.3} 0 0
check_close window.settle.before_t0 {window::settle $time {0 1.2 1.2 1.2 1.2 1.2 1.2} 1.1 1.3 3} 0 0
check_close window.settle.t0_before_record {window::settle {5 6 7} {0 1.2 1.2} 1.1 1.3 2} [expr {5 + 1.1 / 1.2 - 2}] 1e-12

# Refuse a bias that never settles
lassign [sample 0.0 10e-9 10e-12] time dead
check_error window.settle.never_starts {window::settle $time $dead 0.5 0.7} "never settled: final value 0.0 outside*"
check_error window.settle.ends_high {window::settle {0 1 2} {0 1.2 1.4} 1.1 1.3} "never settled*"
check_error window.settle.one_point {window::settle {0} {1.2} 1.1 1.3} "*fewer than 2 points*"
check_error window.settle.lengths {window::settle {0 1 2} {1.2 1.2} 1.1 1.3} "*3 time points but 2 values*"
check_error window.settle.empty_window {window::settle {0 1} {1.2 1.2} 1.3 1.1} "*is empty*"
check_error window.settle.t0_after_record {window::settle {0 1} {1.2 1.2} 1.1 1.3 5} "*after the end*"
check_error window.settle.nan {window::settle {0 1 2} {0 nan 1.2} 1.1 1.3} "*not a number*"

test::finish
