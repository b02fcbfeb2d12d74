# Line bench figures from a synthetic record

source [file join [file dirname [info script]] lib.tcl]

source [file join [file dirname [info script]] synthetic.tcl]

# Write a record: the line dead for 10 cycles, 30 ps long for 10, then 2.5 ps long (or settled)
#
# Tap k leads its phase 4k by 100 + k ps, bin 24 moves 2 ps after the supply step, and bumps
# moves single phases (name and seconds).
proc record {path {drop ""} {bumps {}} {settled 2.5e-12} {pump {0.0 0.0 5e-9 0.0 5.03e-9 1.2}}} {
    global period
    set start 2e-9
    set step 80e-9
    set stop 95e-9
    set grid {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 10e-12}]} { lappend grid $t }
    set reference {}
    for {set k 0} {0.2e-9 + $k * $period < $stop} {incr k} { lappend reference [expr {0.2e-9 + $k * $period}] }
    dict set columns v(vdd) [sample [list 0.0 0.0 1e-9 1.2 $step 1.2 [expr {$step + 50e-12}] 1.21] $grid]
    dict set columns v(vddd) [sample {0.0 0.0 1e-9 1.2} $grid]
    dict set columns v(ref_p) [sample [square $reference 0.0 1.2] $grid]
    dict set columns v(en) [sample [list 0.0 0.0 $start 0.0 [expr {$start + 30e-12}] 1.2] $grid]
    dict set columns v(vctrl) [sample {0.0 0.4} $grid]
    dict set columns v(vbn) [sample {0.0 0.6} $grid]
    dict set columns v(pump_en) [sample $pump $grid]
    dict set columns vrep [sample [list 0.0 0.45 10e-9 0.45 10.1e-9 0.405] $grid]

    # place the edges of each cycle after enable
    set names {tap0 tap24 tap32}
    for {set p 0} {$p <= 32} {incr p} { lappend names ph$p }
    for {set s 0} {$s <= 8} {incr s} { lappend names t$s }
    foreach name $names { set edges($name) {} }
    foreach ref $reference {
        set cycle [expr {int(floor(($ref + 0.05e-9 - $start) / $period))}]
        if {$cycle < 10} continue
        set span [expr {$period + ($cycle < 20 ? 30e-12 : $settled)}]
        set base [expr {$ref + 150e-12}]
        for {set p 0} {$p <= 32} {incr p} {
            set edge [expr {$base + $p * $span / 32}]
            if {$p == 24 && $ref > $step} { set edge [expr {$edge + 2e-12}] }
            if {[dict exists $bumps ph$p]} { set edge [expr {$edge + [dict get $bumps ph$p]}] }
            lappend edges(ph$p) $edge
            if {$p % 4 == 0} { lappend edges(t[expr {$p / 4}]) [expr {$edge - 100e-12 - $p / 4 * 1e-12}] }
            if {$p == 24} { lappend edges(tap24) [expr {$edge + 120e-12}] }
        }
        lappend edges(tap0) [expr {$base + 100e-12}]
        lappend edges(tap32) [expr {$base + $span + 101e-12}]
    }
    foreach name $names {
        if {[string match tap* $name]} {
            dict set columns v($name) [sample [square $edges($name) 0.0 1.2] $grid]
        } else {
            dict set columns $name [sample [square $edges($name) -0.3 0.3] $grid]
        }
    }
    if {$drop ne ""} { dict set columns $drop [sample {0.0 -0.3} $grid] }

    write_record $path $grid $columns
    file copy -force [file join $test::root tests cases rusage.log] [file join [file dirname $path] run.log]
}

# Run the post script on a folder and collect its figures
proc post {folder} {
    return [run_post line_post.tcl $folder]
}

set folder [folder good]
record [file join $folder line.txt]
set figures [post $folder]
check_close line_post.span_error {dict get $figures span_error_ps} 3.5 0.05
check line_post.relock {dict get $figures relock_cycles} 20
check_close line_post.t8_t0 {dict get $figures t8_t0_ps} 775.75 0.05
check_close line_post.ph32_ph0 {dict get $figures ph32_ph0_ps} 783.75 0.05
check_close line_post.replica {dict get $figures replica_linear_ns} 8.05 0.02
check_close line_post.supply {dict get $figures supply_ps_per_mv} 0.2 0.005
check_close line_post.tap_delay_0 {dict get $figures tap_delay_0_ps} 100.0 0.05
check_close line_post.tap_delay_5 {dict get $figures tap_delay_5_ps} 105.0 0.05
check_close line_post.tap_delay_8 {dict get $figures tap_delay_8_ps} 108.0 0.05
check_close line_post.cpu {dict get $figures cpu_s} 812.25 1e-6
check_close line_post.phase_error_end {dict get $figures phase_error_max_ps} 2.5 0.05
check_close line_post.linearity_straight {dict get $figures phase_linearity_ps} 0.0 0.01

# Pick the worst phase whichever side and place it has
set early [folder early]
record [file join $early line.txt] "" {ph13 -4e-12}
set figures [post $early]
check_close line_post.phase_error_early {dict get $figures phase_error_max_ps} 2.984 0.05
check_close line_post.linearity_early {dict get $figures phase_linearity_ps} 4.0 0.05

# Refuse a missing record, a garbled one and a phase that never toggles
set empty [folder empty]
check_error line_post.missing {post $empty} "*no such file*"
set garbled [folder garbled]
set channel [open [file join $garbled line.txt] w]
puts $channel " time v(vdd)\n 0.0 1.2\n 1e-9 abc"
close $channel
check_error line_post.garbled {post $garbled} "*not a number*"
# Give the span of a line that settled outside 4 ps, and no relock or locked-line figure
set long [folder settled_long]
record [file join $long line.txt] "" {} 12e-12
set figures [post $long]
check_close line_post.unlocked_span {dict get $figures span_error_ps} 13.0 0.05
check line_post.unlocked_no_relock {dict exists $figures relock_cycles} 0
check line_post.unlocked_no_phase_error {dict exists $figures phase_error_max_ps} 0

# Refuse a span taken with the pump off at the end, but not one after an earlier restart
set stalled [folder pump_off]
record [file join $stalled line.txt] "" {} 2.5e-12 {0.0 0.0 5e-9 0.0 5.03e-9 1.2 72e-9 1.2 72.03e-9 0.0}
check_error line_post.pump_off {post $stalled} "*line not locked: the pump is off*"
set never [folder pump_never]
record [file join $never line.txt] "" {} 2.5e-12 {0.0 0.0}
check_error line_post.pump_never {post $never} "*line not locked: the pump is off*"
set restarted [folder pump_restarted]
record [file join $restarted line.txt] "" {} 2.5e-12 {0.0 0.0 5e-9 0.0 5.03e-9 1.2 30e-9 1.2 30.03e-9 0.0 31e-9 0.0 31.03e-9 1.2}
check_close line_post.pump_restarted {dict get [post $restarted] span_error_ps} 3.5 0.05
set dead [folder dead]
record [file join $dead line.txt] ph16
check_error line_post.dead_phase {post $dead} "*line not locked*has no edge*"
set dead_inner [folder dead_inner]
record [file join $dead_inner line.txt] ph13
check_error line_post.dead_inner_phase {post $dead_inner} "*node 13 of the chain has no edge*"

test::finish
