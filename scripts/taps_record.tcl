# Taps mismatch record
#
#   tclsh scripts/taps_record.tcl RUN_FOLDER RECORD ?COMMAND?

source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] cputime.tcl]

set names {tap_error_max_ps tap_error_worst_ps tap_fall_error_max_ps}

# Read the figures a post script printed, or the reason it printed none
proc figures {folder} {
    global names
    set path [file join $folder post.log]
    if {![file exists $path]} {
        return [list failed "no post.log"]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $names} {
            dict set found $name [waves::to_number $value $name]
        }
    }
    if {[dict size $found] != [llength $names]} {
        set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] ""]
        return [list failed [string range [lindex $lines end] 0 160]]
    }
    return [list ok $found]
}

proc main {run record {command "make taps-mismatch"}} {
    global names
    set folders [lsort -dictionary [glob -nocomplain -type d [file join $run spec taps *]]]
    if {[llength $folders] == 0} {
        error "no taps runs under $run/spec/taps"
    }

    # write one table row a run, failures too
    set rows {}
    set worst {}
    foreach folder $folders {
        set where [file tail $folder]
        puts "taps_record: reading $where"
        lassign [figures $folder] status found
        if {[catch {cputime::analysis_seconds [file join $folder run.log]} cpu]} {
            set cpu "-"
        } else {
            set cpu [format %.0f $cpu]
        }
        if {$status eq "failed"} {
            lappend rows "| $where | - | - | - | $cpu | failed: $found |"
            continue
        }
        set values [lmap name $names {format %.2f [dict get $found $name]}]
        lappend rows "| $where | [join $values { | }] | $cpu | |"
        regsub {_sample_\d+$} $where {} corner
        set value [dict get $found tap_error_max_ps]
        if {![dict exists $worst $corner] || $value > [dict get $worst $corner]} {
            dict set worst $corner $value
        }
    }

    set channel [open $record w]
    puts $channel "# Tap positions under mismatch"
    puts $channel ""
    puts $channel "Written by scripts/taps_record.tcl from the run folder $run ($command) on\
[clock format [clock seconds] -format %Y-%m-%d -gmt 1]. Each row is one run of the taps bench: the whole macro\
locked with the trim codes at mid-code, the rising edge of every tap buffer output at half vddd against tap 0 over\
four cycles, and its error against a straight line over one period. The trim range of 12 ps each way must cover\
the largest error with 2 ps to spare, so no error may exceed 10 ps."
    puts $channel ""
    puts $channel "| Run | Largest rising error (ps) | Signed (ps) | Largest falling error (ps) | CPU (s) | Note |"
    puts $channel "|---|---|---|---|---|---|"
    foreach row $rows { puts $channel $row }
    puts $channel ""
    if {[dict size $worst] == 0} {
        puts $channel "No run gave a figure."
    } else {
        dict for {corner value} $worst {
            set verdict [expr {$value <= 10 ? "within" : "outside"}]
            puts $channel "At $corner the largest error over its runs is [format %.2f $value] ps, $verdict the 10 ps."
            puts $channel ""
        }
    }
    close $channel
    puts "taps_record: wrote $record"
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh scripts/taps_record.tcl RUN_FOLDER RECORD ?COMMAND?"
    exit 2
}
if {[catch {main {*}$argv} message]} {
    puts stderr "taps_record: $message"
    exit 1
}
