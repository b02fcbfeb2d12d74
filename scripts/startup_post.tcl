# Start-up bench figures

source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] window.tcl]

# Operating windows, absolute at every corner
set vbn_low 0.4
set vbn_high 0.9
set replica_band 0.02

# Give the mean of values over each period from start, stamped at the end of its period
proc cycle_means {time values start period} {
    set time [waves::numbers $time "cycle time"]
    set values [waves::numbers $values "cycle value"]
    if {[llength $time] != [llength $values]} {
        error "cycle_means: [llength $time] time points but [llength $values] values"
    }
    if {$period <= 0} { error "cycle_means: period $period is not positive" }
    set ends {}
    set means {}
    set edge [expr {$start + $period}]
    set area 0.0
    set previous_time {}
    set previous_value {}
    foreach t $time v $values {
        if {$previous_time ne "" && $t > $start} {
            # split the step at every period end it passes
            set from [expr {max($previous_time, $start)}]
            set from_value [expr {$previous_value + ($v - $previous_value) * ($from - $previous_time) / ($t - $previous_time)}]
            while {$edge <= $t} {
                set edge_value [expr {$previous_value + ($v - $previous_value) * ($edge - $previous_time) / ($t - $previous_time)}]
                set area [expr {$area + 0.5 * ($from_value + $edge_value) * ($edge - $from)}]
                lappend ends $edge
                lappend means [expr {$area / $period}]
                set area 0.0
                set from $edge
                set from_value $edge_value
                set edge [expr {$edge + $period}]
            }
            set area [expr {$area + 0.5 * ($from_value + $v) * ($t - $from)}]
        }
        set previous_time $t
        set previous_value $v
    }
    if {[llength $means] < 2} {
        error "cycle_means: the record holds [llength $means] whole periods after the start"
    }
    return [list $ends $means]
}

# Give the time from start after which every cycle has one edge
proc running {edges start period stop} {
    set count [expr {int(floor(($stop - $start) / $period)) - 1}]
    set first $count
    for {set cycle [expr {$count - 1}]} {$cycle >= 0} {incr cycle -1} {
        set low [expr {$start + $cycle * $period}]
        if {[catch {waves::per_cycle $edges $low $period 1}]} break
        set first $cycle
    }
    if {$first >= $count - 4} {
        error "buffer 32 toggles in only the last [expr {$count - $first}] cycles"
    }
    return [expr {$first * $period}]
}

proc main {folder} {
    global vbn_low vbn_high replica_band
    set data [waves::read [file join $folder startup.txt]]
    set time [waves::column $data time]
    set vdd [waves::value_at $time [waves::column $data v(vdd)] 1.5e-9]
    set half [expr {$vdd / 2}]

    # find enable and the reference period
    set enable [waves::crossings $time [waves::column $data v(en)] $half rise -hysteresis 0.1]
    if {[llength $enable] != 1} { error "enable rose [llength $enable] times" }
    set start [lindex $enable 0]
    set reference [waves::crossings $time [waves::column $data v(ref_p)] $half rise -hysteresis 0.1]
    if {[llength $reference] < 10} { error "reference has [llength $reference] rising edges" }
    set period [expr {([lindex $reference end] - [lindex $reference 0]) / ([llength $reference] - 1)}]

    # settle each part into its window
    set bias [window::settle $time [waves::column $data v(vbn)] $vbn_low $vbn_high $start]
    # The pump moves vctrl in a step once a cycle and the replica's vctrl-gated load follows the step
    # at once, so the replica is judged on its offset averaged over each reference period.
    set offset [waves::difference [waves::column $data vrep] [waves::column $data v(vctrl)]]
    lassign [cycle_means $time $offset $start $period] ends means
    set replica [window::settle $ends $means -$replica_band $replica_band $start]
    set edges [waves::crossings $time [waves::column $data v(tap32)] $half rise -hysteresis [expr {0.3 * $vdd}]]
    set buffer [running $edges $start $period [lindex $time end]]

    puts "bias_ns = [format %.4g [expr {$bias * 1e9}]]"
    puts "replica_ns = [format %.4g [expr {$replica * 1e9}]]"
    puts "buffer_ns = [format %.4g [expr {$buffer * 1e9}]]"
    puts "settle_ns = [format %.4g [expr {max($bias, $replica, $buffer) * 1e9}]]"
}

waves::post startup_post main
