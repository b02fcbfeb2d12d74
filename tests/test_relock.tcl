# Relock time tests

source [file join [file dirname [info script]] lib.tcl]
source [file join $test::root scripts relock.tcl]

set settled [lrepeat 10 2.0]

# Find the first settled cycle
check relock.cycles.decay {relock::cycles [concat {200 120 60 30 15 7.5 3 2.5} $settled] 5 10} 6
check relock.cycles.negative_decay {relock::cycles [concat {-200 -120 -60 -30 -15 -7.5 -3 -2.5} $settled] 5 10} 6
check relock.cycles.tight_tolerance {relock::cycles [concat {200 120 60 30 15 7.5 3 2.5} $settled] 0.6 10} 7
check relock.cycles.already_locked {relock::cycles $settled 5 10} 0
check relock.cycles.missing_edge_early {relock::cycles [concat {none none 60 3} $settled] 5 10} 3
check relock.cycles.missing_edge_late {relock::cycles [concat {200 2 2 none 2 2} $settled] 5 10} 4
check relock.cycles.overshoot {relock::cycles [concat {200 -40 -8 4 3} $settled] 5 10} 3
check relock.cycles.short_tail {relock::cycles {200 60 15 2 2 2 2} 5 10 -tail 4} 3
check relock.cycles.mean_of_tail {relock::cycles {50 9.5 5.5 4 4 4 4 8 8 8 8} 2.5 10} 2

# Refuse a line that never locks
check_error relock.cycles.stuck_at_preset {relock::cycles [lrepeat 20 100.0] 5 10} \
    "line not locked: settled span error 100.0 ps"
check_error relock.cycles.settled_low {relock::cycles [concat {200 100} [lrepeat 8 -37.2]] 5 10} \
    "line not locked: settled span error -37.2 ps"
check_error relock.cycles.missing_edge_in_tail {relock::cycles [concat {200 2 2 2 2} {2 2 none 2 2 2 2 2}] 5 10} \
    "line not locked: cycle 7 has no edge"
check_error relock.cycles.dead_line {relock::cycles [lrepeat 12 none] 5 10} "line not locked*no edge"
check_error relock.cycles.still_moving {relock::cycles {20 15 9 7 5 5 5 5 5 5} 1 10} \
    "line not settled: cycle 3 in the last 8 *"
check_error relock.cycles.last_cycle_off {relock::cycles {200 2 2 2 2 2 2 2 9} 2 10} "line not settled*"
check_error relock.cycles.too_few {relock::cycles [lrepeat 8 2.0] 5 10} "*8 cycles recorded, at least 9*"
check_error relock.cycles.text {relock::cycles [concat {200 fast} $settled] 5 10} "*cycle 1: 'fast' is not a number*"
check_error relock.cycles.nan {relock::cycles [concat {200 nan} $settled] 5 10} "*cycle 1*not a number*"
check_error relock.cycles.zero_tolerance {relock::cycles $settled 0 10} "*must be positive*"
check_error relock.cycles.bad_tail {relock::cycles $settled 5 10 -tail 0} "*not positive*"
check_error relock.cycles.missing_value {relock::cycles $settled 5 10 -tail} "*has no value*"
check_error relock.cycles.unknown_option {relock::cycles $settled 5 10 -last 4} "*unknown option*"

test::finish
