# Waveform library tests

source [file join [file dirname [info script]] lib.tcl]
source [file join $test::root scripts waves.tcl]

# Format columns the way ngspice wrdata writes them
proc wave_text {names columns} {
    set text ""
    foreach name $names {
        append text [format " %-15s" $name]
    }
    append text \n
    set rows [llength [lindex $columns 0]]
    for {set row 0} {$row < $rows} {incr row} {
        foreach column $columns {
            append text [format " %.8e " [lindex $column $row]]
        }
        append text \n
    }
    return $text
}

# Sample a function of t on a uniform grid
proc sample {expression start stop step} {
    set time {}
    set values {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$start + $i * $step}]
        lappend time $t
        lappend values [expr $expression]
    }
    return [list $time $values]
}

set pi [expr {acos(-1)}]
set period 781.25e-12

# Read a small file
set path [test::scratch_file small.txt [wave_text {time v(a) v(b)} {
    {0 1e-14 2e-14} {0 1e-3 2.5e-3} {0 9.99000999e-07 -4e-6}}]]
check waves.read.keys {dict keys [waves::read $path]} {time v(a) v(b)}
check waves.read.rows {llength [dict get [waves::read $path] v(b)]} 3
check_close waves.read.value {lindex [dict get [waves::read $path] v(b)] 1} 9.99000999e-07 1e-16
check_close waves.read.negative {lindex [dict get [waves::read $path] v(b)] 2} -4e-6 1e-16
check_close waves.read.time {lindex [dict get [waves::read $path] time] 2} 2e-14 1e-24

# Accept equal time points at breakpoints
set path [test::scratch_file breakpoint.txt [wave_text {time v(a)} {{0 1e-12 1e-12 2e-12} {0 1 1 2}}]]
check waves.read.equal_time {llength [dict get [waves::read $path] time]} 4

# Read the two runs ngspice appended to one file
set ngspice_file [file join $test::root tests cases rc_two_runs.txt]
check waves.read_blocks.count {llength [waves::read_blocks $ngspice_file]} 2
check waves.read_blocks.keys {dict keys [lindex [waves::read_blocks $ngspice_file] 1]} {time v(a) v(b)}
check_error waves.read.two_blocks {waves::read $ngspice_file} "*2 blocks*"
set blocks [waves::read_blocks $ngspice_file]
check waves.read_blocks.slower_second_run {
    set first [lindex $blocks 0]
    set second [lindex $blocks 1]
    set fast [waves::value_at [dict get $first time] [dict get $first v(b)] 200e-12]
    set slow [waves::value_at [dict get $second time] [dict get $second v(b)] 200e-12]
    expr {$slow < $fast && $slow > 0.3 && $fast < 1.0}
} 1
foreach block $blocks index {0 1} {
    set time [dict get $block time]
    set input [dict get $block v(a)]
    check_list waves.ngspice.rise.$index {waves::crossings $time $input 0.5 rise} {15e-12 515e-12} 1e-17
    check_list waves.ngspice.fall.$index {waves::crossings $time $input 0.5 fall} {245e-12 745e-12} 1e-17
}

# Refuse broken files
set header " time v(a) v(b)\n"
check_error waves.read.missing_file {waves::read /nonexistent/costap/waves.txt} "*no such file*"
check_error waves.read.empty_file {waves::read [test::scratch_file empty.txt ""]} "*empty*"
check_error waves.read.blank_file {waves::read [test::scratch_file blank.txt "  \n\n"]} "*empty*"
check_error waves.read.no_header {waves::read [test::scratch_file no_header.txt "0 0 0\n1e-12 1 1\n"]} "*before any header*"
check_error waves.read.header_only {waves::read [test::scratch_file header_only.txt $header]} "*0 data rows*"
check_error waves.read.one_row {waves::read [test::scratch_file one_row.txt "$header 0 0 0\n"]} "*1 data rows*"
check_error waves.read.truncated_row {
    waves::read [test::scratch_file truncated.txt "$header 0 0 0\n 1e-12 1\n 2e-12 2 2\n"]
} "*line 3: 2 columns, header has 3*"
check_error waves.read.extra_column {
    waves::read [test::scratch_file extra.txt "$header 0 0 0\n 1e-12 1 1 1\n 2e-12 2 2\n"]
} "*line 3: 4 columns*"
check_error waves.read.nan {
    waves::read [test::scratch_file nan.txt "$header 0 0 0\n 1e-12 nan 1\n 2e-12 2 2\n"]
} "*line 3, v(a): 'nan' is not a number*"
check_error waves.read.negative_nan {
    waves::read [test::scratch_file negative_nan.txt "$header 0 0 0\n 1e-12 1 -nan\n 2e-12 2 2\n"]
} "*line 3, v(b): '-nan'*"
check_error waves.read.inf {
    waves::read [test::scratch_file inf.txt "$header 0 0 0\n 1e-12 inf 1\n 2e-12 2 2\n"]
} "*'inf' is not a number*"
check_error waves.read.overflow {
    waves::read [test::scratch_file overflow.txt "$header 0 0 0\n 1e-12 1e400 1\n 2e-12 2 2\n"]
} "*'1e400' is not finite*"
check_error waves.read.text_field {
    waves::read [test::scratch_file text.txt "$header 0 0 0\n 1e-12 1 abc\n 2e-12 2 2\n"]
} "*line 3, v(b): 'abc' is not a number*"
check_error waves.read.glued_numbers {
    waves::read [test::scratch_file glued.txt "$header 0 0 0\n 1e-12 1.02.0 1\n 2e-12 2 2\n"]
} "*'1.02.0' is not a number*"
check_error waves.read.text_time {
    waves::read [test::scratch_file text_time.txt "$header 0 0 0\n abc 1 1\n 2e-12 2 2\n"]
} "*line 3: garbled header*"
check_error waves.read.time_backwards {
    waves::read [test::scratch_file backwards.txt "$header 0 0 0\n 2e-12 1 1\n 1e-12 2 2\n"]
} "*goes backwards at row 2*"
check_error waves.read.time_stands_still {
    waves::read [test::scratch_file still.txt "$header 1e-12 0 0\n 1e-12 1 1\n"]
} "*does not advance*"
check_error waves.read.repeated_name {
    waves::read [test::scratch_file repeated.txt " time v(a) v(a)\n 0 0 0\n 1e-12 1 1\n"]
} "*repeats a vector name*"
check_error waves.read_blocks.short_second_block {
    waves::read_blocks [test::scratch_file short_block.txt "$header 0 0 0\n 1e-12 1 1\n$header 0 0 0\n"]
} "*line 4 has 1 data rows*"
check_error waves.read_blocks.backwards_second_block {
    waves::read_blocks [test::scratch_file backwards_block.txt \
        "$header 0 0 0\n 1e-12 1 1\n$header 0 0 0\n 2e-12 1 1\n 1e-12 1 1\n"]
} "*line 4*goes backwards*"

# Look up columns
check waves.column.present {waves::column [dict create time {0 1} v(x) {3 4}] v(x)} {3 4}
check_error waves.column.absent {waves::column [dict create time {0 1} v(x) {3 4}] v(y)} "*no vector 'v(y)'*"

# Find ramp crossings between samples
set time {}
set ramp {}
for {set i 0} {$i <= 40} {incr i} {
    set t [expr {$i * 7e-12}]
    lappend time $t
    lappend ramp [expr {$t < 50e-12 ? 0.0 : ($t < 150e-12 ? 1.2 * ($t - 50e-12) / 100e-12 : 1.2)}]
}
check_list waves.crossings.ramp_low {waves::crossings $time $ramp 0.3 rise} {75e-12} 1e-17
check_list waves.crossings.ramp_high {waves::crossings $time $ramp 0.9 rise} {125e-12} 1e-17
check waves.crossings.ramp_no_fall {waves::crossings $time $ramp 0.3 fall} {}

# Find sine crossings off the midpoint
lassign [sample {0.6 + 0.5 * sin(2 * $::pi * $t / $::period)} 0 [expr {3 * $period}] 1e-12] time sine
set rises {}
set falls {}
for {set k 0} {$k < 3} {incr k} {
    lappend rises [expr {($k + 1.0 / 12) * $period}]
    lappend falls [expr {($k + 5.0 / 12) * $period}]
}
check_list waves.crossings.sine_rise {waves::crossings $time $sine 0.85 rise} $rises 1e-14
check_list waves.crossings.sine_fall {waves::crossings $time $sine 0.85 fall} $falls 1e-14
check_list waves.crossings.sine_both {waves::crossings $time $sine 0.85 both} \
    [lsort -real [concat $rises $falls]] 1e-14
check_list waves.crossings.sine_low_level {waves::crossings $time $sine 0.35 rise} \
    [list [expr {11.0 / 12 * $period}] [expr {23.0 / 12 * $period}] [expr {35.0 / 12 * $period}]] 1e-14

# Reject noise near the level with hysteresis
set time {0 1 2 3 4 5 6 7 8}
set noisy {0.0 0.65 0.55 0.65 1.2 1.2 0.55 0.65 0.0}
set first_rise [expr {0.6 / 0.65}]
set first_fall [expr {5 + 0.6 / 0.65}]
check_list waves.crossings.noise_counted {waves::crossings $time $noisy 0.6 both} \
    [list $first_rise 1.5 2.5 $first_fall 6.5 [expr {7 + 0.05 / 0.65}]] 1e-12
check_list waves.crossings.hysteresis_both {waves::crossings $time $noisy 0.6 both -hysteresis 0.1} \
    [list $first_rise $first_fall] 1e-12
check_list waves.crossings.hysteresis_rise {waves::crossings $time $noisy 0.6 rise -hysteresis 0.1} \
    [list $first_rise] 1e-12
check_list waves.crossings.hysteresis_fall {waves::crossings $time $noisy 0.6 fall -hysteresis 0.1} \
    [list $first_fall] 1e-12
check waves.crossings.start_in_band {waves::crossings {0 1 2} {0.62 1.2 1.2} 0.6 rise -hysteresis 0.1} {}
check waves.crossings.touch_level {waves::crossings {0 1 2 3} {0 0.6 0.6 0} 0.6 both} {}
check waves.crossings.flat {waves::crossings {0 1 2 3} {0.2 0.2 0.2 0.2} 0.6 both} {}
check_error waves.crossings.bad_direction {waves::crossings {0 1} {0 1} 0.5 up} "*'up' is not rise, fall or both*"
check_error waves.crossings.length_mismatch {waves::crossings {0 1 2} {0 1} 0.5 rise} "*3 time points but 2 values*"
check_error waves.crossings.negative_hysteresis {waves::crossings {0 1} {0 1} 0.5 rise -hysteresis -0.1} "*negative*"
check_error waves.crossings.unknown_option {waves::crossings {0 1} {0 1} 0.5 rise -band 0.1} "*unknown option*"
check_error waves.crossings.missing_value {waves::crossings {0 1} {0 1} 0.5 rise -hysteresis} "*has no value*"
check_list waves.crossings.leading_zero {waves::crossings {0 1} {0 010} 5 rise} {0.5} 1e-12
check_error waves.crossings.text_value {waves::crossings {0 1 2} {0 abc 1} 0.5 rise} "*'abc' is not a number*"

# Subtract element by element
check_list waves.difference.order {waves::difference {1 2 3} {0.5 0.5 4}} {0.5 1.5 -1} 1e-15
check_error waves.difference.length {waves::difference {1 2 3} {1 2}} "*3 and 2 elements*"
check_error waves.difference.text {waves::difference {1 x} {1 2}} "*'x' is not a number*"

# Take one edge per cycle
set edges [list [expr {0.1 * $period}] [expr {1.1 * $period}] [expr {2.2 * $period}] [expr {3.05 * $period}]]
check_list waves.per_cycle.four {waves::per_cycle $edges 0 $period 4} $edges 0
check_list waves.per_cycle.three {waves::per_cycle $edges 0 $period 3} [lrange $edges 0 2] 0
check_list waves.per_cycle.unsorted {waves::per_cycle [lreverse $edges] 0 $period 4} $edges 0
check_list waves.per_cycle.offset_start {waves::per_cycle $edges [expr {1.0 * $period}] $period 3} [lrange $edges 1 3] 0
check_list waves.per_cycle.boundary_edge {waves::per_cycle {0.5 1.0 2.5} 0 1.0 3} {0.5 1.0 2.5} 0
check_error waves.per_cycle.missing {waves::per_cycle {0.5 2.5} 0 1.0 3} "cycle 1: 0 edges"
check_error waves.per_cycle.double {waves::per_cycle {0.5 1.2 1.7 2.5} 0 1.0 3} "cycle 1: 2 edges"
check_error waves.per_cycle.short_record {waves::per_cycle $edges 0 $period 5} "cycle 4: 0 edges"
lassign [sample 0.6 0 [expr {4 * $period}] 1e-12] time flat
check_error waves.per_cycle.phase_never_toggles {
    waves::per_cycle [waves::crossings $time $flat 0.6 rise] 0 $period 4
} "cycle 0: 0 edges"
check_error waves.per_cycle.zero_count {waves::per_cycle $edges 0 $period 0} "*not positive*"
check_error waves.per_cycle.zero_period {waves::per_cycle $edges 0 0 4} "*not positive*"

# Find the next edge
check_close waves.next_after.middle {waves::next_after {1 3 2} 1} 2 0
check_close waves.next_after.before {waves::next_after {1 3 2} 0.5} 1 0
check_error waves.next_after.none {waves::next_after {1 3 2} 3} "no edge after 3*"
check_error waves.next_after.empty {waves::next_after {} 0} "no edge after*"

# Interpolate values
set time {0 1 2 2 3}
set values {0 10 20 30 40}
check_close waves.value_at.middle {waves::value_at $time $values 1.5} 15 1e-12
check_close waves.value_at.start {waves::value_at $time $values 0} 0 1e-12
check_close waves.value_at.end {waves::value_at $time $values 3} 40 1e-12
check_close waves.value_at.breakpoint {waves::value_at $time $values 2} 30 1e-12
check_close waves.value_at.after_breakpoint {waves::value_at $time $values 2.5} 35 1e-12
check_close waves.value_at.sine {
    lassign [sample {sin(2 * $::pi * $t / $::period)} 0 $::period 1e-12] sine_time sine
    waves::value_at $sine_time $sine [expr {$::period / 12}]
} 0.5 2e-5
check_error waves.value_at.before {waves::value_at $time $values -0.1} "*outside*"
check_error waves.value_at.after {waves::value_at $time $values 3.1} "*outside*"

test::finish
