# Span chain tests

source [file join [file dirname [info script]] lib.tcl]
source [file join $test::root scripts span.tcl]

set period 781.25e-12

# Build edges of a node delayed from the first
proc edges {delay count {period 781.25e-12}} {
    set result {}
    for {set k 0} {$k < $count} {incr k} { lappend result [expr {1e-9 + $k * $period + $delay}] }
    return $result
}

# Follow an eight-stage chain of 100 ps stages
set first [edges 0 10]
set chain {}
for {set s 1} {$s <= 8} {incr s} { lappend chain [edges [expr {$s * 100e-12}] 10] }
check_close span.follow.eight_stages {expr {[span::follow [lindex $first 2] $chain 400e-12] * 1e12}} 800.0 0.01

# Read two periods at a harmonic lock, not one
set chain {}
for {set s 1} {$s <= 8} {incr s} { lappend chain [edges [expr {$s * 2 * $period / 8}] 10] }
check_close span.follow.harmonic {expr {[span::follow [lindex $first 3] $chain 400e-12] * 1e12}} 1562.5 0.01

# Keep the sign of a short span
set chain {}
for {set s 1} {$s <= 8} {incr s} { lappend chain [edges [expr {$s * 90e-12}] 10] }
check_close span.follow.short {expr {[span::follow [lindex $first 1] $chain 400e-12] * 1e12 - 781.25}} -61.25 0.01

# Give one value a cycle, none before the line runs
set late [lrange $first 3 end]
set chain {}
for {set s 1} {$s <= 8} {incr s} { lappend chain [edges [expr {$s * 100e-12}] 12] }
set samples [span::per_cycle $late $chain 1e-9 $period 8 400e-12]
check span.per_cycle.none_first {lrange $samples 0 2} {none none none}
check_close span.per_cycle.value {expr {[lindex $samples 5] * 1e12}} 800.0 0.01
check span.per_cycle.count {llength $samples} 8

# Refuse a phase that never toggles
set chain [list [edges 100e-12 10] [edges 200e-12 10] {}]
check_error span.follow.dead_node {span::follow [lindex $first 0] $chain 400e-12} "node 3 of the chain has no edge*"
check span.per_cycle.dead_node {span::per_cycle $first $chain 1e-9 $period 4 400e-12} {none none none none}

# Refuse a segment longer than the limit
set chain [list [edges 100e-12 10] [edges 650e-12 10]]
check_error span.follow.long_segment {span::follow [lindex $first 0] $chain 400e-12} "node 2 of the chain: segment of 550.0 ps*"

# Refuse two first-node edges in one cycle
set doubled [lsort -real [concat $first [list [expr {[lindex $first 1] + 100e-12}]]]]
check_error span.per_cycle.double_edge {span::per_cycle $doubled [list [edges 100e-12 10]] 1e-9 $period 4 400e-12} "cycle 1: 2 edges*"

# Give each node's offset from the first edge, cycle by cycle
set chain [list [edges 20e-12 10] [edges 55e-12 10] [edges 110e-12 10]]
set offsets [span::offsets $first $chain 1e-9 $period 3 400e-12]
check span.offsets.count {llength $offsets} 3
check_list span.offsets.values {lmap x [lindex $offsets 1] {expr {$x * 1e12}}} {20.0 55.0 110.0} 0.01

# Keep a node that comes out of order at its own edge, one period on
set chain [list [edges 60e-12 10] [edges 30e-12 10]]
check_list span.offsets.wrap {lmap x [lindex [span::offsets $first $chain 1e-9 $period 2 800e-12] 0] {expr {$x * 1e12}}} {60.0 811.25} 0.01

# Refuse a dead node, a missing first edge and a segment over the limit
check_error span.offsets.dead_node {span::offsets $first [list [edges 20e-12 10] {}] 1e-9 $period 2 400e-12} "cycle 0: node 2 of the chain has no edge*"
check_error span.offsets.no_first {span::offsets [lrange $first 1 end] [list [edges 20e-12 10]] 1e-9 $period 2 400e-12} "cycle 0: 0 edges*"
check_error span.offsets.long_segment {span::offsets $first [list [edges 500e-12 10]] 1e-9 $period 2 400e-12} "cycle 0: node 1 *within 400.0 ps"

test::finish
