# Whole-macro bench figures: captured bins against the taps at the latches

source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] decode.tcl]
source [file join [file dirname [info script]] capture.tcl]

# Either bin on an edge is right within this distance of the edge
set aperture 6e-12

proc main {folder kind} {
    global aperture
    set data [waves::read [file join $folder top.txt]]
    set time [waves::column $data time]
    set vdd [waves::value_at $time [waves::column $data v(vdd)] 1.5e-9]
    set vddd [waves::value_at $time [waves::column $data v(vddd)] 1.5e-9]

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

    # judge every hit
    set errors 0
    set seen {}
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
        lassign [capture::ideal $edges $levels $rises [expr {$vdd / 2}]] ideal margin side

        # sample the held code just before the next hit
        set until [expr {$index + 1 < [llength $hits] ? [lindex $hits [expr {$index + 1}]] : [lindex $time end]}]
        set sample [expr {$until - 0.1e-9}]
        if {$sample - $hit < 0.8e-9} { error "hit $index: only [format %.2f [expr {($sample - $hit) * 1e9}]] ns to read the code" }
        set voltages {}
        foreach code $codes { lappend voltages [waves::value_at $time $code $sample] }
        if {[catch {decode::bits $voltages [expr {$vddd / 2}] [expr {0.1 * $vddd}]} bits]} {
            set verdict "unresolved: $bits"
            set got "-"
        } else {
            set verdict [capture::judge $bits $ideal $margin $side $aperture 32]
            set got [expr {[catch {decode::bin $bits} value] ? "-" : $value}]
        }

        # check that captured rose for this hit
        if {[catch {waves::next_after $captured $hit} rose] || $rose > $sample} {
            set verdict "captured did not rise"
        } else {
            set slowest [expr {max($slowest, $rose - $hit)}]
        }
        if {$verdict ne "ok"} { incr errors }
        puts [format "hit %2d at %8.3f ns: expected bin %2d (margin %5.1f ps), captured %s: %s" \
            $index [expr {$hit * 1e9}] $ideal [expr {$margin * 1e12}] $got $verdict]

        # the sweep hits must sit at bin centres, one in every bin
        if {$kind eq "sweep" && $index > 0} {
            if {$margin < 8e-12} {
                error "hit $index is [format %.1f [expr {$margin * 1e12}]] ps from a bin edge, not at a bin centre"
            }
            lappend seen $ideal
        }
        incr index
    }
    if {$kind eq "sweep" && [llength [lsort -unique $seen]] != 32} {
        error "the sweep reached [llength [lsort -unique $seen]] bins, not 32"
    }
    puts "captured_delay_ps = [format %.1f [expr {$slowest * 1e12}]]"
    puts "bin_errors = $errors"
}

set kind [lindex $argv 0]
if {$kind ni {top sweep}} {
    puts stderr "usage: top_post.tcl top|sweep"
    exit 2
}
if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "top_post: SIGNOFF_DIR is not set"
    exit 2
}
if {[catch {main $::env(SIGNOFF_DIR) $kind} message]} {
    puts stderr "top_post: $message"
    exit 1
}
