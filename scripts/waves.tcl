# Waveform reading and edges

namespace eval waves {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Convert one field to a finite double or fail
proc waves::to_number {text what} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        error "$what: '$text' is not a number"
    }
    set value [scan $text %g]
    if {$value != $value || abs($value) > 1.7976931348623157e308} {
        error "$what: '$text' is not finite"
    }
    return $value
}

# Convert one field to an integer or fail
proc waves::to_integer {text what} {
    if {![regexp {^[-+]?(0|[1-9][0-9]*)$} $text]} {
        error "$what: '$text' is not an integer"
    }
    return [expr {$text + 0}]
}

# Convert one list of numbers or fail
proc waves::numbers {values what} {
    set result {}
    set index 0
    foreach value $values {
        lappend result [to_number $value "$what element $index"]
        incr index
    }
    return $result
}

# Tell a data field from a vector name
proc waves::looks_numeric {text} {
    return [regexp -nocase {^[-+]?([0-9.]|(nan|inf)([^a-z_]|$))} $text]
}

# Build one block dict and check its scale
proc waves::close_block {path names columns rows header_line} {
    if {$rows < 2} {
        error "$path: block at line $header_line has $rows data rows, at least 2 needed"
    }
    set scale [lindex $columns 0]
    set previous [lindex $scale 0]
    set index 0
    foreach point $scale {
        if {$point < $previous} {
            error "$path: block at line $header_line: [lindex $names 0] goes backwards at row $index ($previous then $point)"
        }
        set previous $point
        incr index
    }
    if {[lindex $scale end] <= [lindex $scale 0]} {
        error "$path: block at line $header_line: [lindex $names 0] does not advance"
    }
    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    return $data
}

proc waves::read_blocks {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot open: $channel"
    }
    if {[catch {::read $channel} text]} {
        close $channel
        error "$path: cannot read: $text"
    }
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: empty file"
    }

    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set row_pattern "^\\s*(?:$number\\s+)*$number\\s*\$"
    set blocks {}
    set names {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number

        # Take a well-formed data row in one scan
        if {[llength $names] > 0 && [regexp $row_pattern $line]
                && ![regexp {[eE][-+]?[0-9]{3}} $line]} {
            set values [scan $line $row_format]
            set used [lindex $values end]
            if {$used ne "" && [string trim [string range $line $used end]] eq ""} {
                set values [lrange $values 0 end-1]
                set index 0
                foreach value $values {
                    lset columns $index end+1 $value
                    incr index
                }
                incr rows
                continue
            }
        }

        # Skip blank and comment lines
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }

        # Start a new block at a header line
        if {![looks_numeric [lindex $fields 0]]} {
            foreach name $fields {
                if {[looks_numeric $name]} {
                    error "$path line $line_number: garbled header, '$name' is not a vector name"
                }
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "$path line $line_number: header repeats a vector name"
            }
            if {[llength $names] > 0} {
                lappend blocks [close_block $path $names $columns $rows $header_line]
            }
            set names $fields
            set row_format "[string repeat {%g } [llength $names]]%n"
            set columns [lrepeat [llength $names] {}]
            set rows 0
            set header_line $line_number
            continue
        }

        # Add one data row
        if {[llength $names] == 0} {
            error "$path line $line_number: data before any header line"
        }
        if {[llength $fields] != [llength $names]} {
            error "$path line $line_number: [llength $fields] columns, header has [llength $names]"
        }
        set index 0
        foreach field $fields name $names {
            lset columns $index end+1 [to_number $field "$path line $line_number, $name"]
            incr index
        }
        incr rows
    }

    if {[llength $names] == 0} {
        error "$path: no header line"
    }
    lappend blocks [close_block $path $names $columns $rows $header_line]
    return $blocks
}

proc waves::read {path} {
    set blocks [read_blocks $path]
    if {[llength $blocks] != 1} {
        error "$path: [llength $blocks] blocks, expected one (use waves::read_blocks)"
    }
    return [lindex $blocks 0]
}

proc waves::column {data name} {
    if {![dict exists $data $name]} {
        error "no vector '$name' in the data (have: [dict keys $data])"
    }
    return [dict get $data $name]
}

proc waves::crossings {time values level direction args} {
    if {[llength $args] % 2} {
        error "crossings: option '[lindex $args end]' has no value"
    }
    set hysteresis 0.0
    foreach {option value} $args {
        switch -- $option {
            -hysteresis { set hysteresis [to_number $value "hysteresis"] }
            default { error "crossings: unknown option '$option'" }
        }
    }
    if {$hysteresis < 0} {
        error "crossings: hysteresis $hysteresis is negative"
    }
    if {$direction ni {rise fall both}} {
        error "crossings: direction '$direction' is not rise, fall or both"
    }
    set level [to_number $level "crossings level"]
    if {[llength $time] != [llength $values]} {
        error "crossings: [llength $time] time points but [llength $values] values"
    }
    if {[llength $time] < 2} {
        error "crossings: fewer than 2 points"
    }
    set time [numbers $time "crossings time"]
    set values [numbers $values "crossings value"]

    # Arm an edge once the signal has been past the band on the far side
    set low [expr {$level - $hysteresis}]
    set high [expr {$level + $hysteresis}]
    set armed_rise 0
    set armed_fall 0
    set result {}
    set previous_time {}
    set previous_value {}
    foreach t $time v $values {
        if {$armed_rise && $v > $level} {
            if {$direction ne "fall"} {
                lappend result [expr {$previous_time + ($level - $previous_value) \
                    * ($t - $previous_time) / ($v - $previous_value)}]
            }
            set armed_rise 0
            set armed_fall 0
        } elseif {$armed_fall && $v < $level} {
            if {$direction ne "rise"} {
                lappend result [expr {$previous_time + ($level - $previous_value) \
                    * ($t - $previous_time) / ($v - $previous_value)}]
            }
            set armed_rise 0
            set armed_fall 0
        }
        if {$v < $low} {
            set armed_rise 1
        }
        if {$v > $high} {
            set armed_fall 1
        }
        set previous_time $t
        set previous_value $v
    }
    return $result
}

proc waves::difference {a b} {
    if {[llength $a] != [llength $b]} {
        error "difference: lists of [llength $a] and [llength $b] elements"
    }
    set a [numbers $a "difference first list"]
    set b [numbers $b "difference second list"]
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x - $y}]
    }
    return $result
}

proc waves::per_cycle {edges start period count} {
    set edges [numbers $edges "per_cycle edge"]
    set start [to_number $start "per_cycle start"]
    set period [to_number $period "per_cycle period"]
    if {$period <= 0} {
        error "per_cycle: period $period is not positive"
    }
    set count [to_integer $count "per_cycle count"]
    if {$count < 1} {
        error "per_cycle: count $count is not positive"
    }

    # Walk the sorted edges through the windows
    set sorted [lsort -real $edges]
    set index 0
    while {$index < [llength $sorted] && [lindex $sorted $index] < $start} {
        incr index
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set end [expr {$start + ($k + 1) * $period}]
        set found {}
        while {$index < [llength $sorted] && [lindex $sorted $index] < $end} {
            lappend found [lindex $sorted $index]
            incr index
        }
        if {[llength $found] != 1} {
            error "cycle $k: [llength $found] edges"
        }
        lappend result [lindex $found 0]
    }
    return $result
}

proc waves::next_after {edges t} {
    set edges [numbers $edges "next_after edge"]
    set t [to_number $t "next_after time"]
    set best {}
    foreach edge $edges {
        if {$edge > $t && ($best eq "" || $edge < $best)} {
            set best $edge
        }
    }
    if {$best eq ""} {
        error "no edge after $t"
    }
    return $best
}

proc waves::value_at {time values t} {
    if {[llength $time] != [llength $values]} {
        error "value_at: [llength $time] time points but [llength $values] values"
    }
    if {[llength $time] < 2} {
        error "value_at: fewer than 2 points"
    }
    set t [to_number $t "value_at time"]
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        error "value_at: $t is outside [lindex $time 0] .. [lindex $time end]"
    }

    # Find the last point at or before t
    set lower 0
    set upper [expr {[llength $time] - 1}]
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {[lindex $time $middle] <= $t} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    if {[lindex $time $upper] <= $t} {
        set lower $upper
    }
    if {$lower == [llength $time] - 1} {
        return [to_number [lindex $values end] "value_at value"]
    }

    set t1 [to_number [lindex $time $lower] "value_at time"]
    set t2 [to_number [lindex $time $lower+1] "value_at time"]
    set v1 [to_number [lindex $values $lower] "value_at value"]
    set v2 [to_number [lindex $values $lower+1] "value_at value"]
    if {$t < $t1 || $t >= $t2} {
        error "value_at: time is not increasing near $t"
    }
    return [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
}

# Run a bench's figure procedure on its run folder, failing loudly
proc waves::post {name main args} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "$name: SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {$main $::env(SIGNOFF_DIR) {*}$args} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
