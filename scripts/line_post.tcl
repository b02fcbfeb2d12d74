# Line bench figures

source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] span.tcl]
source [file join [file dirname [info script]] relock.tcl]
source [file join [file dirname [info script]] window.tcl]

# Print one figure
proc figure {name value} {
    puts "$name = [format %.6g $value]"
}

proc main {folder} {
    set data [waves::read [file join $folder line.txt]]
    set time [waves::column $data time]
    set supply [waves::column $data v(vdd)]
    set vdd [waves::value_at $time $supply 1.5e-9]
    set half [expr {$vdd / 2}]

    # find the reference period and the enable edge
    set reference [waves::crossings $time [waves::column $data v(ref_p)] $half rise -hysteresis 0.1]
    if {[llength $reference] < 50} { error "reference has [llength $reference] rising edges" }
    set period [expr {([lindex $reference end] - [lindex $reference 10]) / ([llength $reference] - 11)}]
    set enable [waves::crossings $time [waves::column $data v(en)] $half rise -hysteresis 0.1]
    if {[llength $enable] != 1} { error "enable rose [llength $enable] times" }
    set start [lindex $enable 0]
    puts "period_ps = [format %.3f [expr {$period * 1e12}]]"

    # collect differential edges of the phases and the taps
    foreach name {ph0 ph4 ph8 ph12 ph16 ph20 ph24 ph28 ph32 t0 t1 t2 t3 t4 t5 t6 t7 t8} {
        set edges($name) [waves::crossings $time [waves::column $data $name] 0 rise -hysteresis 0.05]
    }
    foreach name {tap0 tap32} {
        set edges($name) [waves::crossings $time [waves::column $data v($name)] $half rise -hysteresis 0.1]
    }

    # find the supply step, which ends the relock record
    set step [lindex [waves::crossings $time $supply [expr {$vdd + 0.005}] rise] 0]
    if {$step eq ""} { error "no supply step in the record" }

    # span per cycle at the buffer outputs, from enable to the supply step, at most 96 cycles
    set cycles [expr {min(96, int(floor(($step - $start) / $period)) - 1)}]
    if {$cycles < 24} { error "only $cycles cycles between enable and the supply step" }
    set limit [expr {0.9 * $period}]
    set chain {}
    foreach name {ph4 ph8 ph12 ph16 ph20 ph24 ph28 ph32 tap32} { lappend chain $edges($name) }
    set through [span::per_cycle $edges(ph0) $chain $start $period $cycles $limit]
    set buffer0 [span::per_cycle $edges(ph0) [list $edges(tap0)] $start $period $cycles $limit]
    set errors {}
    foreach a $through b $buffer0 {
        if {$a eq "none" || $b eq "none"} {
            lappend errors none
        } else {
            lappend errors [expr {($a - $b - $period) * 1e12}]
        }
    }
    puts "span error per cycle in ps: [join [lmap e $errors {expr {$e eq "none" ? "none" : [format %.2f $e]}}] { }]"

    # count the relock cycles, judged only with the line locked within 4 ps
    set relock [relock::cycles $errors 2.0 4.0 -tail 8]
    set settled 0.0
    foreach e [lrange $errors end-7 end] { set settled [expr {$settled + $e / 8}] }
    figure span_error_ps [expr {abs($settled)}]
    figure relock_cycles $relock

    # report the taps and the interpolator ends, last 8 cycles before the step
    set taps {}
    foreach name {t1 t2 t3 t4 t5 t6 t7 t8} { lappend taps $edges($name) }
    set phases {}
    foreach name {ph4 ph8 ph12 ph16 ph20 ph24 ph28 ph32} { lappend phases $edges($name) }
    set late [expr {$start + ($cycles - 8) * $period}]
    set line [span::per_cycle $edges(t0) $taps $late $period 8 $limit]
    set interpolated [span::per_cycle $edges(ph0) $phases $late $period 8 $limit]
    foreach {name samples} [list t8_t0_ps $line ph32_ph0_ps $interpolated] {
        set sum 0.0
        foreach value $samples {
            if {$value eq "none"} { error "$name: a locked cycle has no edge" }
            set sum [expr {$sum + $value}]
        }
        figure $name [expr {$sum / 8 * 1e12}]
    }

    # time the replica amplifier comes out of saturation
    set offset [waves::difference [waves::column $data vrep] [waves::column $data v(vctrl)]]
    set linear [window::settle $time $offset -0.02 0.02 $start]
    figure replica_linear_ns [expr {$linear * 1e9}]

    # shift of phase 24 against the reference per millivolt of supply
    set positions {}
    foreach from [list [expr {$step - 6 * $period}] [expr {[lindex $time end] - 6 * $period}]] {
        set sum 0.0
        for {set k 0} {$k < 4} {incr k} {
            set edge [waves::next_after $reference [expr {$from + $k * $period}]]
            set sum [expr {$sum + [waves::next_after $edges(ph24) $edge] - $edge}]
        }
        lappend positions [expr {$sum / 4}]
    }
    set rise [expr {([lindex $supply end] - $vdd) * 1000}]
    if {$rise < 5} { error "supply step of $rise mV is too small" }
    figure supply_ps_per_mv [expr {abs(([lindex $positions 1] - [lindex $positions 0]) * 1e12 / $rise)}]
}

waves::post line_post main
