# Test helpers

namespace eval test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable passed 0
    variable failed 0
    variable scratch ""
}

# Print one case result
proc test::report {name ok {reason ""}} {
    variable passed
    variable failed
    if {$ok} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name: [string map {\n " | "} $reason]"
    }
    flush stdout
}

# Run a case script in the test scope, taking return as a result
proc test::evaluate {script resultVar} {
    upvar 1 $resultVar result
    set code [catch {uplevel 2 $script} result]
    return [expr {$code == 0 || $code == 2}]
}

# Tell whether a value is a number within tolerance of another
proc test::near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value - $expected) <= $tolerance}} inside]} {
        return 0
    }
    return $inside
}

# Write a scratch input file for this run
proc test::scratch_file {name text} {
    variable scratch
    if {$scratch eq ""} {
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set scratch [file join $base costap_tests_[pid]_[clock clicks]]
        file mkdir $scratch
    }
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Close the run and give the exit status
proc test::finish {} {
    variable passed
    variable failed
    variable scratch
    if {$scratch ne ""} {
        file delete -force $scratch
    }
    puts "# $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

proc check {name script expected} {
    if {![test::evaluate $script result]} {
        test::report $name 0 "error: $result"
    } elseif {$result ne $expected} {
        test::report $name 0 "got '$result', expected '$expected'"
    } else {
        test::report $name 1
    }
}

proc check_close {name script expected tolerance} {
    if {![test::evaluate $script result]} {
        test::report $name 0 "error: $result"
    } elseif {![test::near $result $expected $tolerance]} {
        test::report $name 0 "got '$result', expected $expected within $tolerance"
    } else {
        test::report $name 1
    }
}

# Compare two lists of numbers element by element
proc check_list {name script expected tolerance} {
    if {![test::evaluate $script result]} {
        test::report $name 0 "error: $result"
        return
    }
    if {[llength $result] != [llength $expected]} {
        test::report $name 0 "got [llength $result] values ($result), expected [llength $expected] ($expected)"
        return
    }
    set index 0
    foreach value $result wanted $expected {
        if {![test::near $value $wanted $tolerance]} {
            test::report $name 0 "element $index is $value, expected $wanted within $tolerance"
            return
        }
        incr index
    }
    test::report $name 1
}

proc check_error {name script pattern} {
    if {[test::evaluate $script result]} {
        test::report $name 0 "no error, returned '$result'"
    } elseif {![string match -nocase $pattern $result]} {
        test::report $name 0 "error '$result' does not match '$pattern'"
    } else {
        test::report $name 1
    }
}
