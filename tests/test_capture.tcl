# Capture judging tests

source [file join [file dirname [info script]] lib.tcl]
source [file join $test::root scripts capture.tcl]

set period 781.25e-12
set bin [expr {$period / 32}]

# Build 32 taps and latch clocks for a hit at a given time
proc scene {hit} {
    global period bin
    set clocks {}
    set levels {}
    set rises {}
    for {set i 0} {$i < 32} {incr i} {
        set rise [expr {$i * $bin}]
        lappend rises [list [expr {$rise - $period}] $rise [expr {$rise + $period}]]
        set phase [expr {fmod($hit - $rise + 2 * $period, $period)}]
        lappend levels [expr {$phase < $period / 2 ? 1.2 : 0.0}]
        lappend clocks $hit
    }
    return [list $clocks $levels $rises]
}

# Place hits among the taps
lassign [scene [expr {10.5 * $bin}]] clocks levels rises
check_close capture.position.mid_bin {capture::position $clocks $levels $rises 0.6} 10.5 0.001
lassign [scene [expr {20.2 * $bin}]] clocks levels rises
check_close capture.position.early {capture::position $clocks $levels $rises 0.6} 20.2 0.001
lassign [scene [expr {31.9 * $bin}]] clocks levels rises
check_close capture.position.wrap {capture::position $clocks $levels $rises 0.6} 31.9 0.001

# Fold bin differences around the ring
check_close capture.fold.positive {capture::fold 30.5 32} -1.5 1e-9
check_close capture.fold.negative {capture::fold -17 32} 15 1e-9
check_close capture.fold.small {capture::fold 2.25 32} 2.25 1e-9

# Explain hits by one latency of 2.3 bins
set positions {0.5 1.5 2.5 3.5 30.5 31.5}
set captured {2 3 4 5 0 1}
lassign [capture::latency $positions $captured 0.1 32] d misses
check capture.latency.all_explained {set misses} 0
check_close capture.latency.value {set d} 1.5 1e-9

# Count one hit captured a bin late, placed first and last
check capture.latency.late_first {lindex [capture::latency {0.5 1.5 2.5 3.5} {3 3 4 5} 0 32] 1} 1
check capture.latency.late_last {lindex [capture::latency {0.5 1.5 2.5 3.5} {2 3 4 6} 0 32] 1} 1

# Hits one bin apart at one fraction sit on an edge for some latency, which an aperture accepts
check capture.latency.aperture_ambiguous {lindex [capture::latency {0.5 1.5 2.5 3.5} {3 3 4 5} 0.1 32] 1} 0
check capture.latency.spread_fractions {lindex [capture::latency {0.1 1.35 2.6 3.85} {2 3 5 5} 0.1 32] 1} 1

# Accept the neighbour within the aperture of an edge only
check capture.latency.near_edge {lindex [capture::latency {0.05 1.05 2.05 3.05} {1 2 3 3} 0.1 32] 1} 0
check capture.latency.far_from_edge {lindex [capture::latency {0.1 1.35 2.6 3.85} {1 2 3 3} 0.1 32] 1} 1

# Count a hit with no valid code as a miss
check capture.latency.invalid {lindex [capture::latency {0.5 1.5 2.5} {2 - 4} 0.1 32] 1} 1
check capture.latency.all_invalid {lindex [capture::latency {0.5 1.5} {- -} 0.1 32] 1} 2

# Refuse taps that give no bin, short lists or a dead tap
lassign [scene [expr {10.5 * $bin}]] clocks levels rises
check_error capture.position.flat_taps {capture::position $clocks [lrepeat 32 0.0] $rises 0.6} "*no single bin*all zeros*"
check_error capture.position.short_lists {capture::position [lrange $clocks 1 end] $levels $rises 0.6} "*differ in length*"
set dead [lreplace $rises 11 11 {}]
check_error capture.position.dead_tap {capture::position $clocks $levels $dead 0.6} "tap 11 has no rising edge after*"
check_error capture.latency.empty {capture::latency {} {} 0.1 32} "*empty*"

# Measure bin widths at the latches: even taps and equal clocks give 32 equal bins
lassign [scene [expr {10.5 * $bin}]] clocks levels rises
set widths [capture::bin_widths $clocks $rises]
check_list capture.widths.even {set widths} [lrepeat 32 $bin] 1e-15

# Move tap 5 3 ps late: bin 4 widens and bin 5 narrows by 3 ps
set late $rises
lset late 5 [lmap edge [lindex $rises 5] {expr {$edge + 3e-12}}]
set widths [capture::bin_widths $clocks $late]
check_close capture.widths.late_tap_before {lindex $widths 4} [expr {$bin + 3e-12}] 1e-15
check_close capture.widths.late_tap_after {lindex $widths 5} [expr {$bin - 3e-12}] 1e-15

# Delay latch 5's clock 3 ps: the latch sees its tap 3 ps early, the opposite sign
set slow $clocks
lset slow 5 [expr {[lindex $clocks 5] + 3e-12}]
set widths [capture::bin_widths $slow $rises]
check_close capture.widths.late_clock_before {lindex $widths 4} [expr {$bin - 3e-12}] 1e-15
check_close capture.widths.late_clock_after {lindex $widths 5} [expr {$bin + 3e-12}] 1e-15

# Close the ring: a late tap 31 narrows the last bin, and the widths add up to one period
set last $rises
lset last 31 [lmap edge [lindex $rises 31] {expr {$edge + 5e-12}}]
set widths [capture::bin_widths $clocks $last]
check_close capture.widths.last_bin {lindex $widths 31} [expr {$bin - 5e-12}] 1e-15
check_close capture.widths.sum {tcl::mathop::+ {*}$widths} $period 1e-15

# Refuse a tap that never rises, a tap a bin list short and a tap far from its place
set dead $rises
lset dead 7 {}
check_error capture.widths.dead_tap {capture::bin_widths $clocks $dead} "tap 7 has no rising edge"
check_error capture.widths.short {capture::bin_widths $clocks [lrange $rises 1 end]} "*as many tap edge lists*"
set far $rises
lset far 9 [lmap edge [lindex $rises 9] {expr {$edge + 0.3 * $period}}]
check_error capture.widths.far_tap {capture::bin_widths $clocks $far} "tap 9 rises*from its place"

test::finish
