# Capture decoding tests

source [file join [file dirname [info script]] lib.tcl]
source [file join $test::root scripts decode.tcl]

# Build the code a hit leaves when it lands in a given bin
proc code_for {bin count} {
    set bits {}
    for {set tap 0} {$tap < $count} {incr tap} {
        lappend bits [expr {($bin - $tap + $count) % $count < $count / 2 ? 1 : 0}]
    }
    return $bits
}

set period 781.25e-12
set bin_width [expr {$period / 32}]

# Threshold the tap voltages
check decode.bits.levels {decode::bits {0.1 1.1 0.05 1.19} 0.6 0.1} {0 1 0 1}
check decode.bits.threshold_moves {decode::bits {0.1 1.1 0.05 1.19} 0.08 0.01} {1 1 0 1}
check_error decode.bits.unresolved_high {decode::bits {0.1 1.1 0.65 1.19} 0.6 0.1} "tap 2 unresolved*"
check_error decode.bits.unresolved_low {decode::bits {0.1 0.55 0.05 1.19} 0.6 0.1} "tap 1 unresolved*"
check_error decode.bits.nan {decode::bits {0.1 nan} 0.6 0.1} "*tap 1*not a number*"
check_error decode.bits.text {decode::bits {0.1 high} 0.6 0.1} "*tap 1*not a number*"
check_error decode.bits.negative_guard {decode::bits {0.1 1.1} 0.6 -0.1} "*negative*"
check_error decode.bits.empty {decode::bits {} 0.6 0.1} "*no tap voltages*"

# Decode the rising-edge boundary
check decode.bin.example {
    decode::bin {1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1}
} 10
check decode.bin.every_bin {
    set wrong {}
    for {set bin 0} {$bin < 32} {incr bin} {
        set got [decode::bin [code_for $bin 32]]
        if {$got != $bin} {
            lappend wrong "$bin->$got"
        }
    }
    set wrong
} {}
check decode.bin.wrap_to_zero {decode::bin {1 0 0 0 0 0 0 1}} 0
check decode.bin.last_tap {decode::bin {0 0 0 0 0 0 0 1}} 7
check decode.bin.one_zero {decode::bin {1 1 0 1}} 1
check_error decode.bin.all_zeros {decode::bin [lrepeat 32 0]} "*all zeros*"
check_error decode.bin.all_ones {decode::bin [lrepeat 32 1]} "*all ones*"
check_error decode.bin.bubble {decode::bin {1 1 0 1 0 0 0 0}} "*bubble, 2 one-to-zero and 2 zero-to-one*"
check_error decode.bin.three_bubbles {decode::bin {1 0 1 0 1 0 0 0}} "*bubble, 3 one-to-zero*"
check_error decode.bin.not_binary {decode::bin {1 1 2 0 0}} "*'2' is not 0 or 1*"
check_error decode.bin.too_short {decode::bin {1 0 0}} "*3 bits*"

# Compute the expected bin from the hit time
set ph0 100e-12
check decode.expected.mid_bin {decode::expected [expr {$ph0 + 10.5 * $bin_width}] $ph0 $period 32} 10
check decode.expected.far_bin {decode::expected [expr {$ph0 + 20.5 * $bin_width}] $ph0 $period 32} 20
check decode.expected.before_ph0 {decode::expected [expr {$ph0 - 0.5 * $bin_width}] $ph0 $period 32} 31
check decode.expected.next_period {decode::expected [expr {$ph0 + $period + 3.5 * $bin_width}] $ph0 $period 32} 3
check decode.expected.periods_back {decode::expected [expr {$ph0 - 3 * $period + 7.25 * $bin_width}] $ph0 $period 32} 7
check decode.expected.picoseconds {decode::expected 356.0 100.0 781.25 32} 10
check_error decode.expected.zero_period {decode::expected 1e-10 0 0 32} "*not positive*"
check_error decode.expected.bad_count {decode::expected 1e-10 0 $period 0} "*not positive*"
check_error decode.expected.text {decode::expected late 0 $period 32} "*not a number*"

# Fold bin differences onto the ring
check decode.distance.forward {decode::distance 5 3 32} 2
check decode.distance.backward {decode::distance 3 5 32} -2
check decode.distance.wrap_forward {decode::distance 1 31 32} 2
check decode.distance.wrap_backward {decode::distance 31 1 32} -2
check decode.distance.half_up {decode::distance 16 0 32} -16
check decode.distance.half_down {decode::distance 0 16 32} -16
check decode.distance.just_under_half {decode::distance 15 0 32} 15
check_error decode.distance.fraction {decode::distance 1.5 0 32} "*not an integer*"

# Agree between the expected bin and the captured code
check decode.round_trip {
    set hit [expr {$ph0 + 2 * $period + 26.5 * $bin_width}]
    set bin [decode::expected $hit $ph0 $period 32]
    decode::distance [decode::bin [code_for $bin 32]] $bin 32
} 0

test::finish
