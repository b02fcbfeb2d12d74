# Line span from a chain of edges

source [file join [file dirname [info script]] waves.tcl]

namespace eval span {}

# Follow one edge down a chain of nodes
#
# Each segment takes the first edge of the next node after the edge reached so far, so no
# segment can skip a period. A line locked at two periods then reads two periods.
proc span::follow {start chain limit} {
    set time $start
    set index 1
    foreach edges $chain {
        if {[catch {waves::next_after $edges $time} next]} {
            error "node $index of the chain has no edge after [format %.4g $time] s"
        }
        if {$next - $time > $limit} {
            error "node $index of the chain: segment of [format %.1f [expr {($next - $time) * 1e12}]] ps exceeds [format %.1f [expr {$limit * 1e12}]] ps"
        }
        set time $next
        incr index
    }
    return [expr {$time - $start}]
}

# Give the edges that fall in one cycle after start
proc span::in_cycle {edges start period cycle} {
    set low [expr {$start + $cycle * $period}]
    set high [expr {$low + $period}]
    set found {}
    foreach edge $edges {
        if {$edge >= $low && $edge < $high} { lappend found $edge }
    }
    return $found
}

# Give the chain delay of each first-node edge, one a cycle after start
#
# Cycles with no first-node edge, or whose edge cannot be followed to the end of the chain, give
# "none": the line is not running there. Callers judge where "none" may stand.
proc span::per_cycle {first chain start period count limit} {
    set result {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set found [in_cycle $first $start $period $cycle]
        if {[llength $found] == 0} {
            lappend result none
        } elseif {[llength $found] > 1} {
            error "cycle $cycle: [llength $found] edges on the first node"
        } elseif {[catch {follow [lindex $found 0] $chain $limit} delay]} {
            lappend result none
        } else {
            lappend result $delay
        }
    }
    return $result
}

# Give the offsets of every node's edge from the first-node edge, one list a cycle after start
#
# Each node takes its first edge after the previous node's, as in follow. A cycle with no
# first-node edge, or one that cannot be followed to the end, is an error: callers use this only
# on cycles where the line is locked.
proc span::offsets {first chain start period count limit} {
    set result {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set found [in_cycle $first $start $period $cycle]
        if {[llength $found] != 1} {
            error "cycle $cycle: [llength $found] edges on the first node"
        }
        set origin [lindex $found 0]
        set time $origin
        set offsets {}
        set index 1
        foreach edges $chain {
            if {[catch {waves::next_after $edges $time} next] || $next - $time > $limit} {
                error "cycle $cycle: node $index of the chain has no edge within [format %.1f [expr {$limit * 1e12}]] ps"
            }
            lappend offsets [expr {$next - $origin}]
            set time $next
            incr index
        }
        lappend result $offsets
    }
    return $result
}
