# Synthetic waveforms for the post-script tests

set period 781.25e-12
set ramp 20e-12

# Give a square wave's breakpoints from its rising edges
proc square {rises low high} {
    global period ramp
    set points [list 0.0 $low]
    foreach rise $rises {
        lappend points [expr {$rise - $ramp / 2}] $low [expr {$rise + $ramp / 2}] $high
        set fall [expr {$rise + $period / 2}]
        lappend points [expr {$fall - $ramp / 2}] $high [expr {$fall + $ramp / 2}] $low
    }
    return $points
}

# Sample breakpoints on a time grid
proc sample {points grid} {
    set result {}
    set i 0
    set n [expr {[llength $points] / 2}]
    foreach t $grid {
        while {$i + 1 < $n && [lindex $points [expr {2 * ($i + 1)}]] <= $t} { incr i }
        set t1 [lindex $points [expr {2 * $i}]]
        set v1 [lindex $points [expr {2 * $i + 1}]]
        if {$i + 1 >= $n} { lappend result $v1; continue }
        set t2 [lindex $points [expr {2 * $i + 2}]]
        set v2 [lindex $points [expr {2 * $i + 3}]]
        lappend result [expr {$t2 > $t1 ? $v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1) : $v2}]
    }
    return $result
}

# Write columns on a grid as ngspice writes them
proc write_record {path grid columns} {
    set names [concat time [dict keys $columns]]
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    for {set row 0} {$row < [llength $grid]} {incr row} {
        set line [format " %.8e" [lindex $grid $row]]
        foreach column [dict values $columns] { append line [format "  %.8e" [lindex $column $row]] }
        puts $channel $line
    }
    close $channel
}

# Make a folder for one run
proc folder {name} {
    set path [file join [file dirname [test::scratch_file .keep ""]] $name]
    file mkdir $path
    return $path
}

# Run a post script on a folder and collect the figures it prints
proc run_post {script folder} {
    set ::env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join $test::root scripts $script] 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}
