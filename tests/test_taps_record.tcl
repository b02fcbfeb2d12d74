# Taps mismatch record tests

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] synthetic.tcl]

# Make a run folder with a post log for one sample
proc sample_run {run where text} {
    set folder [file join $run spec taps $where]
    file mkdir $folder
    set channel [open [file join $folder post.log] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $folder run.log] w]
    puts $channel "Total analysis time (seconds) = 812.5"
    close $channel
}

proc record {run args} {
    set path [file join $run record.md]
    exec tclsh [file join $test::root scripts taps_record.tcl] $run $path {*}$args
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Take the worst sample of each corner, whichever order the samples come in
set run [folder record_run]
sample_run $run tt_sample_1 "tap_error_max_ps = 4.5\ntap_error_worst_ps = -4.5\ntap_fall_error_max_ps = 3\n"
sample_run $run tt_sample_2 "tap_error_max_ps = 7.25\ntap_error_worst_ps = 7.25\ntap_fall_error_max_ps = 6\n"
sample_run $run tt_sample_3 "tap_error_max_ps = 2\ntap_error_worst_ps = 2\ntap_fall_error_max_ps = 1\n"
sample_run $run ss_cold_sample_1 "tap_error_max_ps = 11.5\ntap_error_worst_ps = -11.5\ntap_fall_error_max_ps = 9\n"
sample_run $run ss_cold_sample_2 "taps_post: tap 12 moved 3 ps between the last two windows: not settled\n"
set text [record $run]
check taps_record.tt_worst {regexp {At tt the largest error over its runs is 7.25 ps, within} $text} 1
check taps_record.ss_cold_worst {regexp {At ss_cold the largest error over its runs is 11.50 ps, outside} $text} 1
check taps_record.failure_listed {regexp {\| ss_cold_sample_2 \|[^\n]*failed: taps_post: tap 12 moved} $text} 1
check taps_record.cpu {regexp {\| tt_sample_2 \| 7.25 \| 7.25 \| 6.00 \| 812 \|} $text} 1

# Name the command that made the runs, by default the make target
check taps_record.default_command {regexp {\(make taps-mismatch\)} $text} 1
check taps_record.own_command {regexp {\(signoff sim x --corner tt\)} [record $run "signoff sim x --corner tt"]} 1

# Refuse a run folder with no taps runs, and a garbled figure
set empty [folder record_empty]
check_error taps_record.empty {record $empty} "*no taps runs*"
set garbled [folder record_garbled]
sample_run $garbled tt_sample_1 "tap_error_max_ps = 4..5\ntap_error_worst_ps = 4\ntap_fall_error_max_ps = 3\n"
check_error taps_record.garbled {record $garbled} "*not a number*"

test::finish
