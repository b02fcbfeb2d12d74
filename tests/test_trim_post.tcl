# Trim bench figures from synthetic records

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] synthetic.tcl]

set vdd 1.2
set references {}
for {set k 0} {$k < 5} {incr k} {
    lappend references [expr {455e-12 + $k * $period}]
}

# Give the delay of a code in seconds: 1 ns plus steps that grow from 1.01 ps to 1.61 ps
proc smooth_delay {code} {
    return [expr {(1000.0 + $code + 0.01 * $code * $code) * 1e-12}]
}

# Give breakpoints of a wave that is high from each rise for half a period
proc pulses {start rises low high edge} {
    global period
    set points [list 0.0 $start]
    if {$start != $low} {
        lappend points [expr {65e-12 - $edge / 2}] $start [expr {65e-12 + $edge / 2}] $low
    }
    foreach rise [lsort -real $rises] {
        set fall [expr {$rise + $period / 2}]
        lappend points [expr {$rise - $edge / 2}] $low [expr {$rise + $edge / 2}] $high
        lappend points [expr {$fall - $edge / 2}] $high [expr {$fall + $edge / 2}] $low
    }
    return $points
}

# Give the columns of one run that ends at stop; options spoil parts of it
proc run_columns {delay stop args} {
    global vdd references
    set options [dict merge {shift 0.0 quiet 0 dead 0 low_out 0.0 drop {}} $args]
    set grid {}
    for {set i 0} {$i * 5e-12 <= $stop} {incr i} {
        lappend grid [expr {$i * 5e-12}]
    }
    set ph16 {}
    set out {}
    foreach reference $references {
        set input [expr {$reference + 600e-12 + [dict get $options shift]}]
        if {$input < $stop && ![dict get $options quiet]} {
            lappend ph16 $input
        }
        if {$reference + $delay < $stop - 20e-12 && ![dict get $options dead]} {
            lappend out [expr {$reference + $delay}]
        }
    }
    set reference_p [sample [pulses $vdd $references 0.0 $vdd 30e-12] $grid]
    set positive [sample [pulses 0.6 $ph16 0.6 1.0 100e-12] $grid]
    dict set columns v(vdd) [lrepeat [llength $grid] $vdd]
    dict set columns v(ref_p) $reference_p
    dict set columns v(ref_n) [lmap value $reference_p {expr {$vdd - $value}}]
    dict set columns v(ph16p) $positive
    dict set columns v(ph16n) [lmap value $positive {expr {1.6 - $value}}]
    dict set columns v(out) [sample [pulses [dict get $options low_out] $out [dict get $options low_out] \
        $vdd 20e-12] $grid]
    dict set columns i(vbuffer) [sample [list 0.0 20e-6 100e-12 20e-6 110e-12 150e-6] $grid]
    foreach name [dict get $options drop] {
        dict unset columns $name
    }
    return [list $grid $columns]
}

# Append one block to a record the way ngspice appends it
proc append_block {channel grid columns} {
    puts $channel " [join [concat time [dict keys $columns]] {  }]"
    for {set row 0} {$row < [llength $grid]} {incr row} {
        set line [format " %.10e" [lindex $grid $row]]
        foreach column [dict values $columns] {
            append line [format "  %.10e" [lindex $column $row]]
        }
        puts $channel $line
    }
}

# Write the stepping record, the mid-code record and the log of a run
proc record {folder delays args} {
    set options [dict merge {codes 32 tags {} spoil {} middle {} log {12.5 30.25}} $args]
    set channel [open [file join $folder trim_waves.txt] w]
    for {set code 0} {$code < [dict get $options codes]} {incr code} {
        set spoil [expr {[dict exists [dict get $options spoil] $code] ? [dict get $options spoil $code] : {}}]
        lassign [run_columns [lindex $delays $code] 2.5e-9 {*}$spoil] grid columns
        set tag [expr {[dict exists [dict get $options tags] $code] ? [dict get $options tags $code] : $code}]
        set columns [dict merge [dict create code_column [lrepeat [llength $grid] $tag]] $columns]
        append_block $channel $grid $columns
    }
    close $channel
    lassign [run_columns [lindex $delays 16] 4e-9 {*}[dict get $options middle]] grid columns
    write_record [file join $folder trim_middle.txt] $grid $columns
    set channel [open [file join $folder run.log] w]
    foreach seconds [dict get $options log] {
        puts $channel "Total analysis time (seconds) = $seconds"
    }
    close $channel
}

# Run the post script on a folder and collect its figures
proc post {folder} {
    return [run_post trim_post.tcl $folder]
}

# Build delays in seconds from steps in ps
proc from_steps {steps} {
    set delays [list 1e-9]
    foreach step $steps {
        lappend delays [expr {[lindex $delays end] + $step * 1e-12}]
    }
    return $delays
}

set smooth {}
for {set code 0} {$code < 32} {incr code} {
    lappend smooth [smooth_delay $code]
}
set smooth_steps {}
for {set code 0} {$code < 31} {incr code} {
    lappend smooth_steps [expr {1.01 + 0.02 * $code}]
}

# Measure a smooth curve with its largest step last
set good [folder good]
record $good $smooth
set figures [post $good]
check_close trim_post.range_up {dict get $figures range_up_ps} 22.05 0.01
check_close trim_post.range_down {dict get $figures range_down_ps} 18.56 0.01
check_close trim_post.step_max_last {dict get $figures step_max_ps} 1.61 0.01
check_close trim_post.step_min_first {dict get $figures step_min_ps} 1.01 0.01
check trim_post.no_reversals {dict get $figures reversals} 0
check_close trim_post.delay_first {dict get $figures delay_code_00_ps} 1000.0 0.01
check_close trim_post.delay_middle {dict get $figures delay_code_16_ps} 1018.56 0.01
check_close trim_post.delay_last {dict get $figures delay_code_31_ps} 1040.61 0.01
check_close trim_post.line_still {dict get $figures line_drift_ps} 0.0 0.01
check_close trim_post.input_edge {dict get $figures input_edge_ps} 60.0 0.5
check_close trim_post.output_edge {dict get $figures out_edge_ps} 12.0 0.5
check_close trim_post.idle {dict get $figures buffer_idle_ua} 20.0 0.01
check_close trim_post.current {dict get $figures buffer_current_ua} 150.0 0.01
check_close trim_post.power {dict get $figures buffer_power_uw} 180.0 0.01
check_close trim_post.cpu {dict get $figures cpu_s} 42.75 0.001

# Find the largest step first, then a backward step
set first_large [folder first_large]
record $first_large [from_steps [lreplace $smooth_steps 0 0 3.0]]
set figures [post $first_large]
check_close trim_post.step_max_first {dict get $figures step_max_ps} 3.0 0.01
check_close trim_post.step_min_second {dict get $figures step_min_ps} 1.03 0.01
check trim_post.large_first_no_reversals {dict get $figures reversals} 0
set backward [folder backward]
record $backward [from_steps [lreplace $smooth_steps 19 19 -0.5]]
set figures [post $backward]
check_close trim_post.step_min_backward {dict get $figures step_min_ps} -0.5 0.01
check_close trim_post.step_max_after_backward {dict get $figures step_max_ps} 1.61 0.01
check trim_post.reversals {dict get $figures reversals} 1
check_close trim_post.range_up_backward {dict get $figures range_up_ps} 20.16 0.01

# Refuse missing, garbled and spoilt records
check_error trim_post.missing {post [folder empty]} "*no such file*"
set garbled [folder garbled]
set channel [open [file join $garbled trim_waves.txt] w]
puts $channel " time code_column v(vdd)\n 0.0 0 1.2\n 1e-12 0"
close $channel
check_error trim_post.garbled {post $garbled} "*2 columns, header has 3*"
set short [folder short]
record $short $smooth codes 31
check_error trim_post.short {post $short} "*31 codes, expected 32*"
set swapped [folder swapped]
record $swapped $smooth tags {5 6 6 5}
check_error trim_post.swapped_blocks {post $swapped} "*block 5 is tagged with code 6*"
set dead [folder dead]
record $dead $smooth spoil {7 {dead 1}}
check_error trim_post.dead_output {post $dead} "*code 7: the output never rises*"
set quiet [folder quiet]
record $quiet $smooth spoil {3 {quiet 1}}
check_error trim_post.quiet_input {post $quiet} "*code 3: no ph16 edge before*"
set late [folder late]
record $late [lreplace $smooth 9 9 1.3e-9]
check_error trim_post.other_reference {post $late} "*code 9 follows reference edge 0, code 0 follows edge 1*"
set moving [folder moving]
record $moving $smooth spoil {20 {shift 0.2e-12}}
check_error trim_post.line_moves {post $moving} "*ph16 moves by 0.20 ps*"
set weak [folder weak]
record $weak $smooth middle {low_out 0.3}
check_error trim_post.not_rail_to_rail {post $weak} "*output swings from 0.300*not rail to rail*"
set no_output [folder no_output]
record $no_output $smooth spoil {0 {drop v(out)}}
check_error trim_post.no_output_column {post $no_output} "*code 0 has no column 'v(out)'*"
set no_time [folder no_time]
record $no_time $smooth log {}
check_error trim_post.no_cpu_time {post $no_time} "*no total analysis time*"

test::finish
