# Simulator CPU time from an ngspice log

source [file join [file dirname [info script]] waves.tcl]

namespace eval cputime {}

# Read the analysis time that rusage printed, in seconds
proc cputime::analysis_seconds {log} {
    if {![file exists $log]} { error "no simulator log $log" }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set found [regexp -all -line -inline {^Total analysis time \(seconds\) = (\S+)\s*$} $text]
    if {[llength $found] == 0} { error "$log has no total analysis time" }
    if {[llength $found] != 2} { error "$log prints the total analysis time [expr {[llength $found] / 2}] times" }
    return [waves::to_number [lindex $found 1] "analysis time"]
}
