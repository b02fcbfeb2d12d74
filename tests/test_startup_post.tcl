# Start-up bench figures from a synthetic record

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] synthetic.tcl]

# Write a record with the bias, replica and buffer 32 settling at given times
proc record {path replica_at toggle_at {ripple 0.0} {stuck 0.0}} {
    global period
    set stop 16e-9
    set grid {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 10e-12}]} { lappend grid $t }
    set reference {}
    for {set k 0} {0.2e-9 + $k * $period < $stop} {incr k} { lappend reference [expr {0.2e-9 + $k * $period}] }
    set toggles {}
    for {set t $toggle_at} {$t < $stop - $period} {set t [expr {$t + $period}]} { lappend toggles $t }
    dict set columns v(vdd) [sample {0.0 0.0 1e-9 1.2} $grid]
    dict set columns v(ref_p) [sample [square $reference 0.0 1.2] $grid]
    dict set columns v(en) [sample {0.0 0.0 2e-9 0.0 2.03e-9 1.2} $grid]
    dict set columns v(vctrl) [sample {0.0 0.4} $grid]
    dict set columns v(vbn) [sample {0.0 0.0 3e-9 0.0 4e-9 1.0 6e-9 0.6} $grid]
    set replica [sample [list 0.0 0.5 $replica_at 0.5 [expr {$replica_at + 0.5e-9}] [expr {0.4 + $stuck}]] $grid]
    set wobble [sample [square $reference [expr {-$ripple}] $ripple] $grid]
    dict set columns vrep [lmap r $replica w $wobble {expr {$r + $w}}]
    dict set columns v(tap32) [sample [square $toggles 0.0 1.2] $grid]
    write_record $path $grid $columns
}

# Run the post script on a folder and collect its figures
proc post {folder} {
    return [run_post startup_post.tcl $folder]
}

# Take the buffer as the slowest part
set good [folder good]
record [file join $good startup.txt] 7e-9 9e-9
set figures [post $good]
check_close startup_post.bias {dict get $figures bias_ns} 2.485 0.02
check_close startup_post.replica {dict get $figures replica_ns} 6.027 0.02
check_close startup_post.buffer {dict get $figures buffer_ns} 6.25 0.01
check_close startup_post.settle_buffer_last {dict get $figures settle_ns} 6.25 0.01

# Take the replica as the slowest part
set late [folder late]
record [file join $late startup.txt] 11e-9 4e-9
set figures [post $late]
check_close startup_post.settle_replica_last {dict get $figures settle_ns} 9.974 0.02
check_close startup_post.early_buffer {dict get $figures buffer_ns} 1.5625 0.01

# Average out a pump ripple of 30 mV each way, which the raw offset never settles through
set ripple [folder ripple]
record [file join $ripple startup.txt] 1e-9 4e-9 0.03
set figures [post $ripple]
check_close startup_post.ripple_averaged {dict get $figures replica_ns} 0.78125 0.01

# Refuse a replica that stays 25 mV off under the same ripple
set stuck [folder stuck]
record [file join $stuck startup.txt] 1e-9 4e-9 0.03 0.025
check_error startup_post.stuck_replica {post $stuck} "*never settled*"

# Refuse a buffer that never toggles, and missing or garbled records
set dead [folder dead]
record [file join $dead startup.txt] 7e-9 20e-9
check_error startup_post.dead_buffer {post $dead} "*buffer 32 toggles in only*"
set empty [folder empty]
check_error startup_post.missing {post $empty} "*no such file*"
set garbled [folder garbled]
set channel [open [file join $garbled startup.txt] w]
puts $channel " time v(vdd)\n 0.0 1.2\n 1e-9"
close $channel
check_error startup_post.garbled {post $garbled} "*"

test::finish
