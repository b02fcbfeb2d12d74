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

# Find the bin and margin of a hit 10.5 bins after tap 0
lassign [scene [expr {10.5 * $bin}]] clocks levels rises
lassign [capture::ideal $clocks $levels $rises 0.6] ideal margin side
check capture.ideal.bin {set ideal} 10
check_close capture.ideal.margin {expr {$margin * 1e12}} [expr {0.5 * $bin * 1e12}] 0.01

# Measure the margin to the nearer edge, early and late in the bin
lassign [scene [expr {20.2 * $bin}]] clocks levels rises
lassign [capture::ideal $clocks $levels $rises 0.6] ideal margin side
check capture.ideal.early_bin {set ideal} 20
check_close capture.ideal.early_margin {expr {$margin * 1e12}} [expr {0.2 * $bin * 1e12}] 0.01
check capture.ideal.early_side {set side} -1
lassign [scene [expr {20.9 * $bin}]] clocks levels rises
lassign [capture::ideal $clocks $levels $rises 0.6] ideal margin side
check_close capture.ideal.late_margin {expr {$margin * 1e12}} [expr {0.1 * $bin * 1e12}] 0.01
check capture.ideal.late_side {set side} 1

# Wrap from bin 31 to bin 0
lassign [scene [expr {31.5 * $bin}]] clocks levels rises
check capture.ideal.wrap {lindex [capture::ideal $clocks $levels $rises 0.6] 0} 31

# Judge captured codes
set code10 [concat [lrepeat 11 1] [lrepeat 16 0] [lrepeat 5 1]]
set code11 [concat [lrepeat 12 1] [lrepeat 16 0] [lrepeat 4 1]]
set code9 [concat [lrepeat 10 1] [lrepeat 16 0] [lrepeat 6 1]]
check capture.judge.right {capture::judge $code10 10 12e-12 -1 6e-12 32} ok
check capture.judge.wrong_far {capture::judge $code11 10 12e-12 1 6e-12 32} "captured bin 11, expected 10"
check capture.judge.neighbour_near {capture::judge $code11 10 2e-12 1 6e-12 32} ok
check capture.judge.wrong_side_near {capture::judge $code9 10 2e-12 1 6e-12 32} "captured bin 9, expected 10"
check capture.judge.other_side_near {capture::judge $code9 10 2e-12 -1 6e-12 32} ok
set bubble [lreplace $code10 3 3 0]
check capture.judge.bubble {string match "no bin: invalid code: bubble*" [capture::judge $bubble 10 12e-12 -1 6e-12 32]} 1
check capture.judge.all_zero {capture::judge [lrepeat 32 0] 10 12e-12 -1 6e-12 32} "no bin: invalid code: all zeros"

# Refuse taps that give no bin or a missing edge
lassign [scene [expr {10.5 * $bin}]] clocks levels rises
check_error capture.ideal.flat_taps {capture::ideal $clocks [lrepeat 32 0.0] $rises 0.6} "*no single bin*all zeros*"
check_error capture.ideal.short_lists {capture::ideal [lrange $clocks 1 end] $levels $rises 0.6} "*differ in length*"
set dead [lreplace $rises 11 11 {}]
check_error capture.ideal.dead_tap {capture::ideal $clocks $levels $dead 0.6} "tap 11 has no rising edge after*"

test::finish
