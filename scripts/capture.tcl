# Judging one captured hit against the taps at the latches

source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] decode.tcl]

namespace eval capture {}

# Give the bin an ideal latch takes and its distance to the nearer bin edge
#
# clocks holds the clock edge of each latch for this hit, levels the tap level each latch saw at
# that edge, and rises the rising edges of each tap. The bin is bounded by the rising edges of tap
# i and tap i+1, so the margin is measured to those two edges only.
proc capture::ideal {clocks levels rises threshold} {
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
    set side [expr {$lead <= $lag ? -1 : 1}]
    return [list $bin [expr {min($lead, $lag)}] $side]
}

# Judge a captured code against the ideal bin
#
# Within the aperture of a bin edge either bin on that edge is right. Returns "ok" or the reason.
proc capture::judge {captured ideal margin side aperture count} {
    if {[catch {decode::bin $captured} bin]} {
        return "no bin: $bin"
    }
    if {$bin == $ideal} {
        return ok
    }
    set neighbour [expr {($ideal + $side + $count) % $count}]
    if {$margin < $aperture && $bin == $neighbour} {
        return ok
    }
    return "captured bin $bin, expected $ideal"
}
