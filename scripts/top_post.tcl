# Whole-macro bench figures: captured bins against the taps at the latches

source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] decode.tcl]
source [file join [file dirname [info script]] capture.tcl]
source [file join [file dirname [info script]] cputime.tcl]

# Either bin on an edge is right within a quarter bin of the edge
set aperture 0.25

proc main {folder kind} {
    global aperture
    set data [waves::read [file join $folder top.txt]]
    set time [waves::column $data time]
    set vdd [waves::value_at $time [waves::column $data v(avdd)] 1.5e-9]
    set vddd [waves::value_at $time [waves::column $data v(dvdd)] 1.5e-9]

    # find the hits and the expected count
    set hits [waves::crossings $time [waves::column $data v(hit)] [expr {$vddd / 2}] rise -hysteresis 0.1]
    set expected [dict get {top 8 sweep 33} $kind]
    if {[llength $hits] != $expected} {
        error "[llength $hits] hits in the record, $expected expected"
    }
    set captured [waves::crossings $time [waves::column $data v(captured)] [expr {$vddd / 2}] rise -hysteresis 0.1]

    # collect tap and latch clock edges
    set taps {}
    set rises {}
    set clocks {}
    set codes {}
    for {set t 0} {$t < 32} {incr t} {
        set tap [waves::column $data v(xtop.tap$t)]
        lappend taps $tap
        lappend rises [waves::crossings $time $tap [expr {$vdd / 2}] rise -hysteresis 0.1]
        lappend clocks [waves::crossings $time [waves::column $data v(xtop.clk$t)] [expr {$vddd / 2}] rise -hysteresis 0.1]
        lappend codes [waves::column $data v(code_$t)]
    }

    # place every hit among the taps and read its code
    set positions {}
    set bins {}
    set widths {}
    set slowest 0.0
    set index 0
    foreach hit $hits {
        set edges {}
        set levels {}
        foreach list $clocks tap $taps {
            set edge [waves::next_after $list $hit]
            lappend edges $edge
            lappend levels [waves::value_at $time $tap $edge]
        }
        set position [capture::position $edges $levels $rises [expr {$vdd / 2}]]

        # sample the held code just before the next hit
        set until [expr {$index + 1 < [llength $hits] ? [lindex $hits [expr {$index + 1}]] : [lindex $time end]}]
        set sample [expr {$until - 0.05e-9}]
        if {$sample - $hit < 0.6e-9} { error "hit $index: only [format %.2f [expr {($sample - $hit) * 1e9}]] ns to read the code" }
        set voltages {}
        foreach code $codes { lappend voltages [waves::value_at $time $code $sample] }
        if {[catch {decode::bits $voltages [expr {$vddd / 2}] [expr {0.1 * $vddd}]} bits]} {
            set got -
            set note "unresolved: $bits"
        } elseif {[catch {decode::bin $bits} got]} {
            set note $got
            set got -
        } else {
            set note ""
        }

        # a hit whose captured output never rose has no valid code
        if {[catch {waves::next_after $captured $hit} rose] || $rose > $sample} {
            set got -
            set note "captured did not rise"
        } else {
            set slowest [expr {max($slowest, $rose - $hit)}]
        }
        lappend positions $position
        lappend bins $got
        lappend widths [capture::bin_widths $edges $rises]
        puts [format "hit %2d at %8.3f ns: at tap position %6.3f, captured bin %s %s" \
            $index [expr {$hit * 1e9}] $position $got $note]
        incr index
    }

    # explain the codes by one latency; the sweep allows no aperture at all
    if {$kind eq "sweep"} {
        lassign [capture::latency [lrange $positions 1 end] [lrange $bins 1 end] 0.0 32] latency errors
        lassign [capture::latency [lrange $positions 0 0] [lrange $bins 0 0] 0.0 32] - window
        incr errors $window
        set seen [lsort -unique [lsearch -all -inline -not [lrange $bins 1 end] -]]
        if {[llength $seen] != 32} {
            error "the sweep captured [llength $seen] distinct bins, not 32"
        }
    } else {
        lassign [capture::latency $positions $bins $aperture 32] latency errors
    }
    if {$latency ne ""} { puts "latency_bins = [format %.3f $latency]" }

    # print every bin's width at the latches, averaged over the hits
    set narrowest inf
    set widest 0.0
    for {set b 0} {$b < 32} {incr b} {
        set sum 0.0
        foreach set $widths { set sum [expr {$sum + [lindex $set $b]}] }
        set width [expr {$sum / [llength $widths] * 1e12}]
        set narrowest [expr {min($narrowest, $width)}]
        set widest [expr {max($widest, $width)}]
        puts "bin_width_${b}_ps = [format %.2f $width]"
    }
    puts "bin_width_min_ps = [format %.2f $narrowest]"
    puts "bin_width_max_ps = [format %.2f $widest]"

    # report the simulator's CPU time per simulated ns
    set seconds [cputime::analysis_seconds [file join $folder run.log]]
    puts "cpu_s = [format %.1f $seconds]"
    puts "cpu_s_per_ns = [format %.2f [expr {$seconds / ([lindex $time end] * 1e9)}]]"
    puts "captured_delay_ps = [format %.1f [expr {$slowest * 1e12}]]"
    puts "bin_errors = $errors"
}

set kind [lindex $argv 0]
if {$kind ni {top sweep}} {
    puts stderr "usage: top_post.tcl top|sweep"
    exit 2
}
waves::post top_post main $kind
