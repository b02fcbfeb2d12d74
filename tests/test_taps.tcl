# Tap positions and the taps bench figures

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] synthetic.tcl]
source [file join $test::root scripts taps.tcl]

set bin [expr {$period / 32}]

# Give 33 tap edge lists over cycles from start, with offsets in seconds by tap
proc edges {start cycles offsets} {
    global period bin
    set result {}
    for {set tap 0} {$tap <= 32} {incr tap} {
        set offset [expr {[dict exists $offsets $tap] ? [dict get $offsets $tap] : 0.0}]
        set list {}
        for {set cycle -1} {$cycle <= $cycles} {incr cycle} {
            lappend list [expr {$start + $cycle * $period + $tap * $bin + $offset}]
        }
        lappend result $list
    }
    return $result
}

# Place taps on a straight line and read back their places
set straight [edges 1e-9 6 {}]
set positions [taps::positions $straight 0.9e-9 $period 4]
check_close taps.positions.half {lindex $positions 16} [expr {$period / 2}] 1e-15
check_close taps.positions.last {lindex $positions 32} $period 1e-15
check_close taps.positions.first_bin {lindex $positions 1} $bin 1e-15

# Read a late and an early tap with their signs, in both orders
set errors [taps::errors [taps::positions [edges 1e-9 6 {5 3e-12 20 -4e-12}] 0.9e-9 $period 4] $period]
check_close taps.errors.late {lindex $errors 5} 3e-12 1e-16
check_close taps.errors.early {lindex $errors 20} -4e-12 1e-16
check_close taps.worst.early_last {taps::worst $errors} -4e-12 1e-16
set errors [taps::errors [taps::positions [edges 1e-9 6 {5 -4e-12 20 3e-12}] 0.9e-9 $period 4] $period]
check_close taps.worst.early_first {taps::worst $errors} -4e-12 1e-16
check_close taps.worst.span {lindex [taps::errors [taps::positions [edges 1e-9 6 {32 2.5e-12}] 0.9e-9 $period 4] $period] 32} 2.5e-12 1e-16

# Refuse a tap with no edges, one far from its place, and garbled edges
set broken [lreplace $straight 7 7 {}]
check_error taps.positions.no_edges {taps::positions $broken 0.9e-9 $period 4} "*tap 7 has no edges*"
check_error taps.positions.far {taps::positions [edges 1e-9 6 {9 300e-12}] 0.9e-9 $period 4} "*tap 9*quarter period*"
set garbled [lreplace $straight 3 3 {1e-9 x}]
check_error taps.positions.garbled {taps::positions $garbled 0.9e-9 $period 4} "*"
check_error taps.worst.empty {taps::worst {}} "*no errors*"

# Take half the spread over the bin edges, in both orders, and leave tap 32 out
set errors [taps::errors [taps::positions [edges 1e-9 6 {5 3e-12 20 -4e-12}] 0.9e-9 $period 4] $period]
check_close taps.half_spread.late_first {taps::half_spread $errors 32} 3.5e-12 1e-16
set errors [taps::errors [taps::positions [edges 1e-9 6 {5 -4e-12 20 3e-12}] 0.9e-9 $period 4] $period]
check_close taps.half_spread.early_first {taps::half_spread $errors 32} 3.5e-12 1e-16
set errors [taps::errors [taps::positions [edges 1e-9 6 {7 2e-12 32 9e-12}] 0.9e-9 $period 4] $period]
check_close taps.half_spread.no_tap_32 {taps::half_spread $errors 32} 1e-12 1e-16
check_error taps.half_spread.short {taps::half_spread {0 1e-12} 32} "*need 32*"
check_error taps.half_spread.garbled {taps::half_spread [lreplace $errors 3 3 x] 32} "*"

# Write a taps record with rising edges offset by tap
proc record {path offsets drift} {
    global period bin
    set stop 12e-9
    set grid {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 2e-12}]} { lappend grid $t }
    for {set tap 0} {$tap <= 32} {incr tap} {
        set offset [expr {[dict exists $offsets $tap] ? [dict get $offsets $tap] : 0.0}]
        set rises {}
        for {set cycle -1} {0.3e-9 + $cycle * $period < $stop - 0.3e-9} {incr cycle} {
            # let tap 12 drift by the given amount a cycle
            set moved [expr {$tap == 12 ? $cycle * $drift : 0.0}]
            lappend rises [expr {0.3e-9 + $cycle * $period + $tap * $bin + $offset + $moved}]
        }
        dict set columns v(xtop.tap$tap) [sample [square $rises 0.0 1.2] $grid]
    }
    dict set columns v(dvdd) [sample {0.0 1.2} $grid]
    write_record $path $grid $columns
}

# Take the figures from a settled record
set good [folder taps_good]
record [file join $good taps.txt] {4 6e-12 30 -2e-12} 0.0
set figures [run_post taps_post.tcl $good]
check_close taps_post.worst {dict get $figures tap_error_max_ps} 6 0.05
check_close taps_post.worst_sign {dict get $figures tap_error_worst_ps} 6 0.05
check_close taps_post.early {dict get $figures tap30_error_ps} -2 0.05
check_close taps_post.position {dict get $figures tap16_ps} [expr {$period / 2 * 1e12}] 0.05
check_close taps_post.fall {dict get $figures tap_fall_error_max_ps} 6 0.05
check_close taps_post.half_spread {dict get $figures tap_error_half_spread_ps} 4 0.05

# Refuse a record that has not settled, and missing or garbled records
set moving [folder taps_moving]
record [file join $moving taps.txt] {} 0.5e-12
check_error taps_post.not_settled {run_post taps_post.tcl $moving} "*tap 12 moved*not settled*"
set empty [folder taps_empty]
check_error taps_post.missing {run_post taps_post.tcl $empty} "*no such file*"
set garbled [folder taps_garbled]
set channel [open [file join $garbled taps.txt] w]
puts $channel " time v(dvdd)\n 0.0 1.2\n 1e-9"
close $channel
check_error taps_post.garbled {run_post taps_post.tcl $garbled} "*"

test::finish
