# Trim bench figures

source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] trim.tcl]
source [file join [file dirname [info script]] cputime.tcl]

namespace eval trim_post {
    variable columns {time v(vdd) v(ref_p) v(ref_n) v(ph16p) v(ph16n) v(out) i(vbuffer)}
}

# Print one figure
proc trim_post::figure {name value} {
    puts "$name = [format %.6g $value]"
}

# Check the columns and the supply of one record, and give the supply
proc trim_post::supply {data what} {
    variable columns
    foreach name $columns {
        if {![dict exists $data $name]} {
            error "$what has no column '$name'"
        }
    }
    set vdd [lindex [dict get $data v(vdd)] 0]
    if {$vdd < 0.5 || $vdd > 2.0} {
        error "$what: the supply reads $vdd V"
    }
    return $vdd
}

# Give the rising output edge of a record and the reference edge that caused it through ph16
proc trim_post::last_edge {data vdd what} {
    set time [dict get $data time]
    set references [rises $data v(ref_p) v(ref_n) [expr {0.1 * $vdd}]]
    if {[llength $references] < 2} {
        error "$what: the reference rises [llength $references] times"
    }
    set period [expr {([lindex $references end] - [lindex $references 0]) / ([llength $references] - 1)}]
    set inputs [rises $data v(ph16p) v(ph16n) 0.05]
    set outputs [waves::crossings $time [dict get $data v(out)] [expr {$vdd / 2}] rise \
        -hysteresis [expr {0.1 * $vdd}]]
    if {[llength $outputs] == 0} {
        error "$what: the output never rises"
    }
    set edge [lindex $outputs end]
    if {[catch {
        set cause [last_before $inputs $edge "ph16"]
        set source [last_before $references $cause "reference"]
    } message]} {
        error "$what: $message"
    }
    if {$edge - $cause >= $period || $cause - $source >= $period} {
        error [format "%s: the output edge at %.1f ps has no ph16 edge within a period" \
            $what [expr {$edge * 1e12}]]
    }
    return [list $edge $cause $source [lsearch -exact $references $source] $period]
}

# Give the latest edge before a time, or fail
proc trim_post::last_before {edges t what} {
    set best {}
    foreach edge $edges {
        if {$edge < $t && ($best eq "" || $edge > $best)} {
            set best $edge
        }
    }
    if {$best eq ""} {
        error [format "no %s edge before %.1f ps" $what [expr {$t * 1e12}]]
    }
    return $best
}

# Give the rising differential crossings of a pair
proc trim_post::rises {data positive negative hysteresis} {
    set difference [waves::difference [dict get $data $positive] [dict get $data $negative]]
    return [waves::crossings [dict get $data time] $difference 0 rise -hysteresis $hysteresis]
}

# Give the mean of a column between two times, by trapezoids
proc trim_post::mean {time values from to} {
    if {$to <= $from} {
        error "empty averaging window"
    }
    set area 0.0
    set previous_time {}
    foreach t $time value $values {
        if {$previous_time ne "" && $t > $from && $previous_time < $to} {
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($t, $to)}]
            set slope [expr {($value - $previous_value) / ($t - $previous_time)}]
            set at_left [expr {$previous_value + $slope * ($left - $previous_time)}]
            set at_right [expr {$previous_value + $slope * ($right - $previous_time)}]
            set area [expr {$area + ($at_left + $at_right) / 2 * ($right - $left)}]
        }
        set previous_time $t
        set previous_value $value
    }
    return [expr {$area / ($to - $from)}]
}

# Give the lowest and highest value of a signal within a window
proc trim_post::extremes {time values from to} {
    set low 1e9
    set high -1e9
    foreach t $time value $values {
        if {$t >= $from && $t <= $to} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    return [list $low $high]
}

# Give the mean 20-80% rise time of a signal over the rising edges that start within a window
proc trim_post::rise_time {time values from to what} {
    lassign [extremes $time $values $from $to] low high
    set swing [expr {$high - $low}]
    if {$swing < 0.1} {
        error [format "%s swings only %.3f V" $what $swing]
    }
    set band [expr {0.05 * $swing}]
    set starts [waves::crossings $time $values [expr {$low + 0.2 * $swing}] rise -hysteresis $band]
    set ends [waves::crossings $time $values [expr {$low + 0.8 * $swing}] rise -hysteresis $band]
    set sum 0.0
    set count 0
    foreach start $starts {
        if {$start < $from || $start > $to} continue
        if {[catch {waves::next_after $ends $start} end]} break
        set sum [expr {$sum + $end - $start}]
        incr count
    }
    if {$count == 0} {
        error "$what has no complete rising edge"
    }
    return [expr {$sum / $count}]
}

# Give the simulator's CPU time, the sum of the analysis times in the log
proc trim_post::main {folder} {
    set path [file join $folder trim_waves.txt]
    set blocks [waves::read_blocks $path]
    puts "trim_post: [llength $blocks] blocks in $path"
    if {[llength $blocks] != 32} {
        error "$path holds [llength $blocks] codes, expected 32"
    }

    # measure every code against the reference edge it follows
    set delays {}
    set line {}
    set code 0
    foreach block $blocks {
        set what "code $code"
        set vdd [supply $block $what]
        foreach value [dict get $block code_column] {
            if {$value != $code} {
                error "block $code is tagged with code $value"
            }
        }
        lassign [last_edge $block $vdd $what] edge cause source index
        if {$code == 0} {
            set first_index $index
        } elseif {$index != $first_index} {
            error "$what follows reference edge $index, code 0 follows edge $first_index"
        }
        lappend delays [expr {($edge - $source) * 1e12}]
        lappend line [expr {($cause - $source) * 1e12}]
        puts [format "trim_post: code %d, delay %.3f ps" $code [lindex $delays end]]
        incr code
    }

    # The line must not see the code.
    set drift [expr {[tcl::mathfunc::max {*}$line] - [tcl::mathfunc::min {*}$line]}]
    if {$drift > 0.1} {
        error [format "ph16 moves by %.2f ps against the reference from code to code" $drift]
    }

    # figures of the rows
    set figures [trim::figures $delays]
    foreach name {range_up_ps range_down_ps step_max_ps step_min_ps reversals} {
        figure $name [dict get $figures $name]
    }
    set code 0
    foreach delay $delays {
        figure [format delay_code_%02d_ps $code] $delay
        incr code
    }
    figure line_drift_ps $drift

    # input edge, output edge and swing over the last two periods of the mid-code run
    set path [file join $folder trim_middle.txt]
    set data [waves::read $path]
    set vdd [supply $data "the mid-code run"]
    lassign [last_edge $data $vdd "the mid-code run"] edge cause source index period
    set time [dict get $data time]
    set to [lindex $time end]
    set from [expr {$to - 2 * $period}]
    set input [waves::difference [dict get $data v(ph16p)] [dict get $data v(ph16n)]]
    figure input_edge_ps [expr {[rise_time $time $input $from $to "ph16"] * 1e12}]
    set output [dict get $data v(out)]
    figure out_edge_ps [expr {[rise_time $time $output $from $to "the output"] * 1e12}]
    lassign [extremes $time $output $from $to] low high
    if {$low > 0.05 * $vdd || $high < 0.95 * $vdd} {
        error [format "the output swings from %.3f to %.3f V, not rail to rail" $low $high]
    }

    # buffer supply: idle before the first reference edge, mean over the last whole period
    set current [dict get $data i(vbuffer)]
    set difference [waves::difference [dict get $data v(ref_p)] [dict get $data v(ref_n)]]
    set start [lindex [waves::crossings $time $difference 0 both] 0]
    set idle [mean $time $current [lindex $time 0] [expr {$start - 10e-12}]]
    set average [mean $time $current [expr {$to - $period}] $to]
    if {$average <= 0} {
        error [format "the buffer draws %.3g A" $average]
    }
    figure buffer_idle_ua [expr {$idle * 1e6}]
    figure buffer_current_ua [expr {$average * 1e6}]
    figure buffer_power_uw [expr {$vdd * $average * 1e6}]

    figure cpu_s [cputime::total_seconds [file join $folder run.log]]
}

waves::post trim_post trim_post::main
