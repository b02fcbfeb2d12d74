# Settling into a window

source [file join [file dirname [info script]] waves.tcl]

namespace eval window {}

proc window::settle {time values lo hi {t0 ""}} {
    if {[llength $time] != [llength $values]} {
        error "settle: [llength $time] time points but [llength $values] values"
    }
    if {[llength $time] < 2} {
        error "settle: fewer than 2 points"
    }
    set time [waves::numbers $time "settle time"]
    set values [waves::numbers $values "settle value"]
    set lo [waves::to_number $lo "settle low bound"]
    set hi [waves::to_number $hi "settle high bound"]
    if {$lo >= $hi} {
        error "settle: window \[$lo, $hi\] is empty"
    }
    if {$t0 eq ""} {
        set t0 [lindex $time 0]
    }
    set t0 [waves::to_number $t0 "settle start"]
    if {$t0 > [lindex $time end]} {
        error "settle: start $t0 is after the end of the record"
    }

    set final [lindex $values end]
    if {$final < $lo || $final > $hi} {
        error "never settled: final value $final outside \[$lo, $hi\]"
    }

    # Find the last point outside the window
    set last -1
    for {set i [expr {[llength $values] - 1}]} {$i >= 0} {incr i -1} {
        set value [lindex $values $i]
        if {$value < $lo || $value > $hi} {
            set last $i
            break
        }
    }
    if {$last < 0} {
        return [expr {max(0.0, [lindex $time 0] - $t0)}]
    }

    # Interpolate the entry through the bound it last crossed
    set outside [lindex $values $last]
    set inside [lindex $values $last+1]
    set bound [expr {$outside > $hi ? $hi : $lo}]
    set t1 [lindex $time $last]
    set t2 [lindex $time $last+1]
    set entry [expr {$t1 + ($bound - $outside) * ($t2 - $t1) / ($inside - $outside)}]
    return [expr {max(0.0, $entry - $t0)}]
}
