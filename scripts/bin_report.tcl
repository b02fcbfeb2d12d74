# Bin widths printed by the whole-macro benches

source [file join [file dirname [info script]] waves.tcl]

namespace eval bin_report {}

# Read the 32 bin widths, in ps, from a bench log
proc bin_report::widths {path {count 32}} {
    if {![file exists $path]} { error "no bench log $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    array set found {}
    foreach {- bin value} [regexp -all -line -inline {^bin_width_(\d+)_ps = (\S+)\s*$} $text] {
        set bin [waves::to_integer $bin "bin number"]
        if {$bin >= $count} { error "$path: bin $bin is outside 0 to [expr {$count - 1}]" }
        if {[info exists found($bin)]} { error "$path: bin $bin is printed twice" }
        set found($bin) [waves::to_number $value "bin $bin width"]
    }
    set widths {}
    for {set bin 0} {$bin < $count} {incr bin} {
        if {![info exists found($bin)]} { error "$path: bin $bin has no width" }
        lappend widths $found($bin)
    }
    return $widths
}
