# Simulator CPU time from an ngspice log

source [file join [file dirname [info script]] waves.tcl]

namespace eval cputime {}

# Read every analysis time that rusage printed, as a list of seconds
proc cputime::analysis_times {log} {
    if {![file exists $log]} { error "no simulator log $log" }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set found [regexp -all -line -inline {^Total analysis time \(seconds\) = (\S+)\s*$} $text]
    if {[llength $found] == 0} { error "$log has no total analysis time" }
    set times {}
    foreach {line value} $found {
        lappend times [waves::to_number $value "analysis time"]
    }
    return $times
}

# Read the one analysis time of a run
proc cputime::analysis_seconds {log} {
    set times [analysis_times $log]
    if {[llength $times] != 1} { error "$log prints the total analysis time [llength $times] times" }
    return [lindex $times 0]
}

# Add up the analysis times of a run that prints one for each of several analyses
proc cputime::total_seconds {log} {
    return [tcl::mathop::+ {*}[analysis_times $log]]
}
