# Test runner

set test_dir [file normalize [file dirname [info script]]]
set passed 0
set failed 0
set missed 0
array set seen {}

# Load the known misses
array set known {}
set list_file [file join $test_dir known_misses.txt]
if {[file exists $list_file]} {
    set channel [open $list_file r]
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts "FAIL known_misses.txt line $line_number: a name needs its reason"
            incr failed
            continue
        }
        set known($name) $reason
    }
    close $channel
}

# Count one case result
proc record {name ok reason} {
    global passed failed missed known seen
    if {[info exists seen($name)]} {
        puts "FAIL $name: case name used twice"
        incr failed
        return
    }
    set seen($name) 1
    if {$ok} {
        puts "ok   $name"
        incr passed
        if {[info exists known($name)]} {
            puts "note: $name passes and can leave known_misses.txt"
        }
    } elseif {[info exists known($name)]} {
        puts "miss $name: $reason"
        incr missed
    } else {
        puts "FAIL $name: $reason"
        incr failed
    }
    flush stdout
}

# Run every test file in its own tclsh
set files [lsort [glob -nocomplain -directory $test_dir test_*.tcl]]
if {[llength $files] == 0} {
    record "tests" 0 "no test_*.tcl files in $test_dir"
}
foreach file $files {
    set label [file tail $file]
    puts "== $label"
    flush stdout
    set cases_ok 0
    set cases_failed 0
    set summary {}
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    while {[gets $channel line] >= 0} {
        if {[regexp {^ok   (\S+)$} $line -> name]} {
            record $name 1 ""
            incr cases_ok
        } elseif {[regexp {^FAIL (\S+): (.*)$} $line -> name reason]} {
            record $name 0 $reason
            incr cases_failed
        } elseif {[regexp {^# (\d+) passed, (\d+) failed$} $line -> summary_ok summary_failed]} {
            set summary [list $summary_ok $summary_failed]
        } else {
            puts $line
            flush stdout
        }
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
    }

    # Treat a file that stopped early or disagrees with itself as one failure
    if {$summary eq ""} {
        record $label 0 "stopped before its end (exit $status)"
    } elseif {$summary ne [list $cases_ok $cases_failed]} {
        record $label 0 "summary says $summary, printed cases say $cases_ok $cases_failed"
    } elseif {$cases_ok + $cases_failed == 0} {
        record $label 0 "ran no cases"
    } elseif {$status != ($cases_failed > 0)} {
        record $label 0 "exit $status with $cases_failed failed cases"
    }
}

# Point out listed names that never ran
foreach name [lsort [array names known]] {
    if {![info exists seen($name)]} {
        puts "note: $name is listed in known_misses.txt but did not run"
    }
}

puts "$missed known misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
