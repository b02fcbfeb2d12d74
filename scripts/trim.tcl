# Tap buffer trim figures

source [file join [file dirname [info script]] waves.tcl]

namespace eval trim {}

proc trim::figures {delays} {
    if {[llength $delays] != 32} {
        error "trim: [llength $delays] delays, expected 32 (codes 0 to 31)"
    }
    set values {}
    set code 0
    foreach delay $delays {
        lappend values [waves::to_number $delay "trim code $code"]
        incr code
    }

    # Collect the steps between neighbouring codes
    set steps {}
    for {set code 0} {$code < 31} {incr code} {
        lappend steps [expr {[lindex $values $code+1] - [lindex $values $code]}]
    }
    set reversals 0
    foreach step $steps {
        if {$step <= 0} {
            incr reversals
        }
    }

    return [dict create \
        range_up_ps [expr {[lindex $values 31] - [lindex $values 16]}] \
        range_down_ps [expr {[lindex $values 16] - [lindex $values 0]}] \
        step_max_ps [tcl::mathfunc::max {*}$steps] \
        step_min_ps [tcl::mathfunc::min {*}$steps] \
        reversals $reversals]
}
