# Start-up bench figures

source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] window.tcl]

# Operating windows, absolute at every corner
set vbn_low 0.4
set vbn_high 0.9
set replica_band 0.02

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
    set offset [waves::difference [waves::column $data vrep] [waves::column $data v(vctrl)]]
    set replica [window::settle $time $offset -$replica_band $replica_band $start]
    set edges [waves::crossings $time [waves::column $data v(tap32)] $half rise -hysteresis [expr {0.3 * $vdd}]]
    set buffer [running $edges $start $period [lindex $time end]]

    puts "bias_ns = [format %.4g [expr {$bias * 1e9}]]"
    puts "replica_ns = [format %.4g [expr {$replica * 1e9}]]"
    puts "buffer_ns = [format %.4g [expr {$buffer * 1e9}]]"
    puts "settle_ns = [format %.4g [expr {max($bias, $replica, $buffer) * 1e9}]]"
}

waves::post startup_post main
