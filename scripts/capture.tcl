# Judging captured hits against the taps at the latches

source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] decode.tcl]

namespace eval capture {}

# Give where a hit fell among the taps, in bins, as the latch clocks saw it
#
# clocks holds the clock edge of each latch for this hit, levels the tap level each latch saw at
# that edge, and rises the rising edges of each tap. The bin is bounded by the rising edges of tap
# i and tap i+1; the result is i plus the fraction of that interval the clock had covered.
proc capture::position {clocks levels rises threshold} {
    set count [llength $clocks]
    if {[llength $levels] != $count || [llength $rises] != $count} {
        error "clocks, levels and rises differ in length"
    }
    set bits {}
    foreach level $levels { lappend bits [expr {$level > $threshold ? 1 : 0}] }
    if {[catch {decode::bin $bits} bin]} {
        error "taps at the latch clocks give no single bin: $bin"
    }
    set next [expr {($bin + 1) % $count}]
    set early [lindex $clocks $bin]
    set late [lindex $clocks $next]
    set before {}
    foreach edge [lindex $rises $bin] { if {$edge <= $early} { set before $edge } }
    if {$before eq ""} { error "tap $bin has no rising edge before its latch clock" }
    if {[catch {waves::next_after [lindex $rises $next] $late} after]} {
        error "tap $next has no rising edge after its latch clock"
    }
    set lead [expr {$early - $before}]
    set lag [expr {$after - $late}]
    return [expr {$bin + $lead / ($lead + $lag)}]
}

# Fold a difference of bins into (-count/2, count/2]
proc capture::fold {value count} {
    set value [expr {fmod($value, $count)}]
    if {$value > $count / 2.0} { set value [expr {$value - $count}] }
    if {$value <= -$count / 2.0} { set value [expr {$value + $count}] }
    return $value
}

# Find the latency that explains the most hits, and count the hits it does not explain
#
# A hit at position p captured as bin c is explained by a latency d (in bins) when c = floor(p + d),
# that is when c - p lies in (d - 1, d]. Within the aperture of a bin edge either bin is accepted.
# Hits with no valid code (given as "-") are never explained. Returns the latency and the count.
proc capture::latency {positions captured aperture count} {
    if {[llength $positions] != [llength $captured] || [llength $positions] == 0} {
        error "positions and captured bins differ in length or are empty"
    }
    set offsets {}
    foreach p $positions c $captured {
        lappend offsets [expr {$c eq "-" ? "-" : [fold [expr {$c - $p}] $count]}]
    }
    set best {}
    set fewest [expr {[llength $offsets] + 1}]
    foreach candidate $offsets {
        if {$candidate eq "-"} continue
        set misses 0
        foreach o $offsets {
            if {$o eq "-" || $o > $candidate + $aperture || $o <= $candidate - 1 - $aperture} { incr misses }
        }
        if {$misses < $fewest} {
            set fewest $misses
            set best $candidate
        }
    }
    if {$best eq ""} { return [list {} [llength $offsets]] }
    return [list $best $fewest]
}

# Give the width of every bin as the latches see it, for one hit
#
# Latch i decides bin boundary i when its clock edge meets the rising edge of tap i, so the boundary
# lies at that tap edge less the latch's clock delay against latch 0. Tap i's edge is the one
# nearest i/count of a period after tap 0's edge that is nearest latch 0's clock. The last bin ends
# at tap 0's next rising edge. Returns the widths in seconds, bin 0 first.
proc capture::bin_widths {clocks rises} {
    set count [llength $clocks]
    if {$count < 2 || [llength $rises] != $count} {
        error "bin widths need as many tap edge lists as latch clocks, at least 2"
    }
    set zero [lindex $clocks 0]
    set first [capture::nearest [lindex $rises 0] $zero 0]
    set next {}
    foreach edge [lindex $rises 0] { if {$edge > $first && $next eq ""} { set next $edge } }
    if {$next eq ""} { error "tap 0 has no rising edge after the one at $first" }
    set period [expr {$next - $first}]
    set boundaries {}
    for {set i 0} {$i < $count} {incr i} {
        set ideal [expr {$first + $i * $period / $count}]
        set edge [capture::nearest [lindex $rises $i] $ideal $i]
        if {abs($edge - $ideal) > $period / 4} {
            error "tap $i rises [format %.1f [expr {($edge - $ideal) * 1e12}]] ps from its place"
        }
        lappend boundaries [expr {$edge - ([lindex $clocks $i] - $zero)}]
    }
    lappend boundaries [expr {[lindex $boundaries 0] + $period}]
    set widths {}
    for {set i 0} {$i < $count} {incr i} {
        lappend widths [expr {[lindex $boundaries $i+1] - [lindex $boundaries $i]}]
    }
    return $widths
}

# Pick the edge of a list nearest a time
proc capture::nearest {edges time tap} {
    if {[llength $edges] == 0} { error "tap $tap has no rising edge" }
    set best [lindex $edges 0]
    foreach edge $edges {
        if {abs($edge - $time) < abs($best - $time)} { set best $edge }
    }
    return $best
}
