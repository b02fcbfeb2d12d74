# Line bench figures

source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] span.tcl]
source [file join [file dirname [info script]] relock.tcl]
source [file join [file dirname [info script]] window.tcl]
source [file join [file dirname [info script]] cputime.tcl]

# Print one figure
proc figure {name value} {
    puts "$name = [format %.6g $value]"
}

# Give the mean of a list of samples, failing on a missing one
proc mean {name samples} {
    set sum 0.0
    foreach value $samples {
        if {$value eq "none"} { error "$name: a locked cycle has no edge" }
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $samples]}]
}

# Give the delay from each reference edge to the next edge of a node, averaged over count cycles
proc position {reference edges from period count} {
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set edge [waves::next_after $reference [expr {$from + $k * $period}]]
        lappend samples [expr {[waves::next_after $edges $edge] - $edge}]
    }
    set average [expr {[tcl::mathop::+ {*}$samples] / $count}]
    foreach value $samples {
        if {abs($value - $average) > 0.05 * $period} {
            error "bin 24 moves by [format %.1f [expr {($value - $average) * 1e12}]] ps within $count locked cycles"
        }
    }
    return $average
}

# Give how far a node's edges move against the reference between two windows of 4 cycles
proc shift {reference edges windows period} {
    lassign $windows first second
    set shift [expr {[position $reference $edges $second $period 4] - [position $reference $edges $first $period 4]}]
    if {$shift > $period / 2} { set shift [expr {$shift - $period}] }
    if {$shift < -$period / 2} { set shift [expr {$shift + $period}] }
    return $shift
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
    set phases {}
    for {set p 0} {$p <= 32} {incr p} { lappend phases ph$p }
    foreach name [concat $phases {t0 t1 t2 t3 t4 t5 t6 t7 t8}] {
        set edges($name) [waves::crossings $time [waves::column $data $name] 0 rise -hysteresis 0.05]
    }

    # take the buffer outputs at the latches' threshold, half the capture supply
    set threshold [expr {[waves::value_at $time [waves::column $data v(vddd)] 1.5e-9] / 2}]
    foreach name {tap0 tap24 tap32} {
        set edges($name) [waves::crossings $time [waves::column $data v($name)] $threshold rise -hysteresis 0.1]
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

    # A start-up that stalled leaves the pump off and vctrl where it was, and that span is no lock.
    set pump [waves::column $data v(pump_en)]
    set window [expr {$start + ($cycles - 8) * $period}]
    set stops [lmap t [waves::crossings $time $pump $half fall] {expr {$t > $window ? $t : [continue]}}]
    if {[waves::value_at $time $pump $window] < $half || [llength $stops] > 0} {
        error "line not locked: the pump is off in the last 8 cycles"
    }

    # take the span error over the last 8 cycles, which every one of them must give
    set settled 0.0
    set cycle [expr {[llength $errors] - 8}]
    foreach e [lrange $errors end-7 end] {
        if {$e eq "none"} { error "line not locked: cycle $cycle has no edge" }
        set settled [expr {$settled + $e / 8}]
        incr cycle
    }
    figure span_error_ps [expr {abs($settled)}]

    # Count the relock cycles, judged only with the line locked within 4 ps. A line that has not
    # locked gets no relock figure and none of the locked-line figures below, so those rows fail.
    if {[catch {relock::cycles $errors 2.0 4.0 -tail 8} relock]} {
        if {![string match "line not*" $relock]} { error $relock }
        puts "relock and the locked-line figures are not given: $relock"
        return
    }
    figure relock_cycles $relock

    # time each tap to its phase, last 8 cycles before the step
    set late [expr {$start + ($cycles - 8) * $period}]
    set short [expr {0.5 * $period}]
    for {set k 0} {$k <= 8} {incr k} {
        set delays [span::per_cycle $edges(t$k) [list $edges(ph[expr {4 * $k}])] $late $period 8 $short]
        figure tap_delay_${k}_ps [expr {[mean "tap $k" $delays] * 1e12}]
    }

    # report the line and the interpolator ends
    set taps {}
    foreach name {t1 t2 t3 t4 t5 t6 t7 t8} { lappend taps $edges($name) }
    figure t8_t0_ps [expr {[mean t8_t0 [span::per_cycle $edges(t0) $taps $late $period 8 $limit]] * 1e12}]
    set chain {}
    foreach name {ph4 ph8 ph12 ph16 ph20 ph24 ph28 ph32} { lappend chain $edges($name) }
    figure ph32_ph0_ps [expr {[mean ph32_ph0 [span::per_cycle $edges(ph0) $chain $late $period 8 $limit]] * 1e12}]

    # place every phase against i T/32 from ph0, averaged over the same cycles
    set chain {}
    foreach name [lrange $phases 1 end] { lappend chain $edges($name) }
    set offsets [span::offsets $edges(ph0) $chain $late $period 8 $short]
    set worst 0.0
    set positions {0.0}
    set report {0.00}
    for {set i 1} {$i <= 32} {incr i} {
        set sum 0.0
        foreach cycle $offsets { set sum [expr {$sum + [lindex $cycle $i-1]}] }
        set position [expr {$sum / 8}]
        lappend positions $position
        set error [expr {($position - $i * $period / 32) * 1e12}]
        lappend report [format %.2f $error]
        if {abs($error) > abs($worst)} { set worst $error }
    }
    set bins {}
    for {set i 1} {$i <= 32} {incr i} {
        lappend bins [format %.2f [expr {([lindex $positions $i] - [lindex $positions $i-1]) * 1e12}]]
    }
    puts "phase error ph0 to ph32 in ps: [join $report { }]"
    puts "bin widths at the interpolator in ps: [join $bins { }]"
    figure phase_error_max_ps [expr {abs($worst)}]

    # place them against a straight line from ph0 to ph32, which leaves out the loop's span error
    set span [lindex $positions end]
    set straight 0.0
    for {set i 1} {$i < 32} {incr i} {
        set error [expr {([lindex $positions $i] - $i * $span / 32) * 1e12}]
        if {abs($error) > abs($straight)} { set straight $error }
    }
    figure phase_linearity_ps [expr {abs($straight)}]

    # time the replica amplifier comes out of saturation
    set offset [waves::difference [waves::column $data vrep] [waves::column $data v(vctrl)]]
    set linear [window::settle $time $offset -0.02 0.02 $start]
    figure replica_linear_ns [expr {$linear * 1e9}]

    # shift of bin 24 at its buffer output against the reference per millivolt of supply
    set rise [expr {([lindex $supply end] - $vdd) * 1000}]
    if {$rise < 5} { error "supply step of $rise mV is too small" }
    set windows [list [expr {$step - 6 * $period}] [expr {[lindex $time end] - 6 * $period}]]
    figure supply_ps_per_mv [expr {abs([shift $reference $edges(tap24) $windows $period] * 1e12 / $rise)}]

    # show the part ahead of the buffer
    set ahead [expr {[shift $reference $edges(ph24) $windows $period] * 1e12 / $rise}]
    puts "bin 24 at the interpolator output: [format %.4f $ahead] ps/mV"

    # report the simulator's CPU time
    figure cpu_s [cputime::analysis_seconds [file join $folder run.log]]
}

waves::post line_post main
