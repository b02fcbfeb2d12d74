# Capture code decoding

source [file join [file dirname [info script]] waves.tcl]

namespace eval decode {}

proc decode::bits {voltages threshold guard} {
    set threshold [waves::to_number $threshold "threshold"]
    set guard [waves::to_number $guard "guard"]
    if {$guard < 0} {
        error "guard $guard is negative"
    }
    if {[llength $voltages] == 0} {
        error "no tap voltages"
    }
    set result {}
    set tap 0
    foreach voltage $voltages {
        set voltage [waves::to_number $voltage "tap $tap"]
        if {abs($voltage - $threshold) <= $guard} {
            error "tap $tap unresolved: $voltage V is within $guard V of $threshold V"
        }
        lappend result [expr {$voltage > $threshold ? 1 : 0}]
        incr tap
    }
    return $result
}

proc decode::bin {bits} {
    set count [llength $bits]
    if {$count < 4} {
        error "code of $count bits, at least 4 needed"
    }
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "code element '$bit' is not 0 or 1"
        }
    }

    # Count the boundaries around the ring
    set falls {}
    set rises 0
    for {set i 0} {$i < $count} {incr i} {
        set here [lindex $bits $i]
        set next [lindex $bits [expr {($i + 1) % $count}]]
        if {$here == 1 && $next == 0} {
            lappend falls $i
        } elseif {$here == 0 && $next == 1} {
            incr rises
        }
    }

    if {[llength $falls] == 0} {
        if {[lindex $bits 0] == 0} {
            error "invalid code: all zeros"
        }
        error "invalid code: all ones"
    }
    if {[llength $falls] != 1 || $rises != 1} {
        error "invalid code: bubble, [llength $falls] one-to-zero and $rises zero-to-one boundaries in [join $bits {}]"
    }
    return [lindex $falls 0]
}

proc decode::expected {hit_time ph0_rise period nbins} {
    set hit_time [waves::to_number $hit_time "hit time"]
    set ph0_rise [waves::to_number $ph0_rise "ph0 rise"]
    set period [waves::to_number $period "period"]
    if {$period <= 0} {
        error "period $period is not positive"
    }
    set nbins [waves::to_integer $nbins "bin count"]
    if {$nbins < 1} {
        error "bin count $nbins is not positive"
    }

    # Fold the offset into one period
    set offset [expr {fmod($hit_time - $ph0_rise, $period)}]
    if {$offset < 0} {
        set offset [expr {$offset + $period}]
    }
    if {$offset >= $period} {
        set offset 0.0
    }
    set result [expr {int(floor($offset / ($period / $nbins)))}]
    if {$result >= $nbins} {
        set result [expr {$nbins - 1}]
    }
    return $result
}

proc decode::distance {a b nbins} {
    set a [waves::to_integer $a "first bin"]
    set b [waves::to_integer $b "second bin"]
    set nbins [waves::to_integer $nbins "bin count"]
    if {$nbins < 1} {
        error "bin count $nbins is not positive"
    }
    set half [expr {$nbins / 2}]
    return [expr {($a - $b + $half) % $nbins - $half}]
}
