# Bin width report tests

source [file join [file dirname [info script]] lib.tcl]
source [file join $test::root scripts bin_report.tcl]

# Build a log with the given widths, in the order given
proc log_text {pairs} {
    set text "top_sweep tt: some other line\nactive_mw = 12.1\n"
    foreach {bin width} $pairs { append text "bin_width_${bin}_ps = $width\n" }
    return $text
}

# Read 32 widths printed out of order, with a known answer at both ends
set pairs {}
for {set bin 31} {$bin >= 0} {incr bin -1} { lappend pairs $bin [expr {20.0 + $bin / 4.0}] }
set path [test::scratch_file widths.log [log_text $pairs]]
check_close bin_report.first {lindex [bin_report::widths $path] 0} 20.0 1e-9
check_close bin_report.last {lindex [bin_report::widths $path] 31} 27.75 1e-9
check_close bin_report.count {llength [bin_report::widths $path]} 32 0

# Refuse a missing bin, a bin printed twice, a garbled width and a missing log
set short [test::scratch_file short.log [log_text [lrange $pairs 2 end]]]
check_error bin_report.missing_bin {bin_report::widths $short} "*bin 31 has no width"
set twice [test::scratch_file twice.log [log_text [concat $pairs {5 24.0}]]]
check_error bin_report.twice {bin_report::widths $twice} "*bin 5 is printed twice"
set garbled [test::scratch_file garbled.log [log_text [lreplace $pairs 1 1 24.x]]]
check_error bin_report.garbled {bin_report::widths $garbled} "*not a number"
set outside [test::scratch_file outside.log [log_text [concat $pairs {32 24.0}]]]
check_error bin_report.outside {bin_report::widths $outside} "*bin 32 is outside*"
check_error bin_report.no_log {bin_report::widths /nonexistent/run.log} "no bench log*"

test::finish
