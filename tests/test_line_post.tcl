# Line bench figures from a synthetic record

source [file join [file dirname [info script]] lib.tcl]

source [file join [file dirname [info script]] synthetic.tcl]

# Write a record: the line dead for 10 cycles, 30 ps long for 10, then 2.5 ps long
proc record {path {drop ""}} {
    global period
    set start 2e-9
    set step 80e-9
    set stop 95e-9
    set grid {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 10e-12}]} { lappend grid $t }
    set reference {}
    for {set k 0} {0.2e-9 + $k * $period < $stop} {incr k} { lappend reference [expr {0.2e-9 + $k * $period}] }
    dict set columns v(vdd) [sample [list 0.0 0.0 1e-9 1.2 $step 1.2 [expr {$step + 50e-12}] 1.21] $grid]
    dict set columns v(ref_p) [sample [square $reference 0.0 1.2] $grid]
    dict set columns v(en) [sample [list 0.0 0.0 $start 0.0 [expr {$start + 30e-12}] 1.2] $grid]
    dict set columns v(vctrl) [sample {0.0 0.4} $grid]
    dict set columns v(vbn) [sample {0.0 0.6} $grid]
    dict set columns vrep [sample [list 0.0 0.45 10e-9 0.45 10.1e-9 0.405] $grid]

    # place the edges of each cycle after enable
    foreach name {ph0 ph4 ph8 ph12 ph16 ph20 ph24 ph28 ph32 t0 t1 t2 t3 t4 t5 t6 t7 t8 tap0 tap32} { set edges($name) {} }
    foreach ref $reference {
        set cycle [expr {int(floor(($ref + 0.05e-9 - $start) / $period))}]
        if {$cycle < 10} continue
        set span [expr {$period + ($cycle < 20 ? 30e-12 : 2.5e-12)}]
        set base [expr {$ref + 150e-12}]
        for {set s 0} {$s <= 8} {incr s} {
            set edge [expr {$base + $s * $span / 8}]
            if {$s == 6 && $ref > $step} { set edge [expr {$edge + 2e-12}] }
            lappend edges(ph[expr {4 * $s}]) $edge
            lappend edges(t$s) [expr {$edge - 100e-12}]
        }
        lappend edges(tap0) [expr {$base + 100e-12}]
        lappend edges(tap32) [expr {$base + $span + 101e-12}]
    }
    foreach name {ph0 ph4 ph8 ph12 ph16 ph20 ph24 ph28 ph32 t0 t1 t2 t3 t4 t5 t6 t7 t8} {
        dict set columns $name [sample [square $edges($name) -0.3 0.3] $grid]
    }
    foreach name {tap0 tap32} {
        dict set columns v($name) [sample [square $edges($name) 0.0 1.2] $grid]
    }
    if {$drop ne ""} { dict set columns $drop [sample {0.0 -0.3} $grid] }

    write_record $path $grid $columns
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
check_close line_post.t8_t0 {dict get $figures t8_t0_ps} 783.75 0.05
check_close line_post.ph32_ph0 {dict get $figures ph32_ph0_ps} 783.75 0.05
check_close line_post.replica {dict get $figures replica_linear_ns} 8.05 0.02
check_close line_post.supply {dict get $figures supply_ps_per_mv} 0.2 0.005

# Refuse a missing record, a garbled one and a phase that never toggles
set empty [folder empty]
check_error line_post.missing {post $empty} "*no such file*"
set garbled [folder garbled]
set channel [open [file join $garbled line.txt] w]
puts $channel " time v(vdd)\n 0.0 1.2\n 1e-9 abc"
close $channel
check_error line_post.garbled {post $garbled} "*not a number*"
set dead [folder dead]
record [file join $dead line.txt] ph16
check_error line_post.dead_phase {post $dead} "*line not locked*has no edge*"

test::finish
