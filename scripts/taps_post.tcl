# Taps bench figures

source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] taps.tcl]

set period 781.25e-12
set count 33

# Stop when the positions of the two last windows of four cycles differ by more than this
set settled 1e-12

proc main {folder} {
    global period count settled
    set data [waves::read [file join $folder taps.txt]]
    set time [waves::column $data time]
    set vddd [lindex [waves::column $data v(dvdd)] end]
    set level [expr {$vddd / 2}]

    # take rising and falling edges at the latch threshold
    set rises {}
    set falls {}
    for {set tap 0} {$tap < $count} {incr tap} {
        set values [waves::column $data v(xtop.tap$tap)]
        lappend rises [waves::crossings $time $values $level rise -hysteresis [expr {0.3 * $vddd}]]
        lappend falls [waves::crossings $time $values $level fall -hysteresis [expr {0.3 * $vddd}]]
    }

    # compare the two last windows of four cycles, ending far enough before the run for tap 32
    set late_start [expr {[lindex $time end] - 5.5 * $period}]
    set early_start [expr {$late_start - 4 * $period}]
    set early [taps::positions $rises $early_start $period 4]
    set positions [taps::positions $rises $late_start $period 4]
    for {set tap 0} {$tap < $count} {incr tap} {
        set moved [expr {[lindex $positions $tap] - [lindex $early $tap]}]
        if {abs($moved) > $settled} {
            error "tap $tap moved [format %.3g [expr {$moved * 1e12}]] ps between the last two windows: not settled"
        }
    }
    set errors [taps::errors $positions $period]
    set fall_errors [taps::errors [taps::positions $falls $late_start $period 4] $period]

    # print every rising position and error, then the worst of each edge
    for {set tap 1} {$tap < $count} {incr tap} {
        puts "tap${tap}_ps = [format %.4g [expr {[lindex $positions $tap] * 1e12}]]"
    }
    for {set tap 1} {$tap < $count} {incr tap} {
        puts "tap${tap}_error_ps = [format %.4g [expr {[lindex $errors $tap] * 1e12}]]"
    }
    puts "tap_error_max_ps = [format %.4g [expr {abs([taps::worst $errors]) * 1e12}]]"
    puts "tap_error_worst_ps = [format %.4g [expr {[taps::worst $errors] * 1e12}]]"
    puts "tap_fall_error_max_ps = [format %.4g [expr {abs([taps::worst $fall_errors]) * 1e12}]]"

    # print the spread that the trim must cover about the midrange of the 32 bin edges
    puts "tap_error_half_spread_ps = [format %.4g [expr {[taps::half_spread $errors 32] * 1e12}]]"
}

waves::post taps_post main
