# Bin width plot for the datasheet
#
# Usage: tclsh scripts/plot_bins.tcl LOG PNG [TITLE]

source [file join [file dirname [info script]] bin_report.tcl]

lassign $argv log png title
if {$png eq ""} {
    puts stderr "usage: plot_bins.tcl LOG PNG \[TITLE\]"
    exit 2
}
if {[catch {bin_report::widths $log} widths]} {
    puts stderr "plot_bins: $widths"
    exit 1
}

# write the data and the gnuplot script beside the picture
set base [file rootname $png]
set data [open $base.dat w]
set bin 0
foreach width $widths {
    puts $data "$bin $width"
    incr bin
}
close $data
set ideal [expr {781.25 / 32}]
set script [open $base.gp w]
puts $script "set terminal pngcairo size 640,360 font 'sans,10'"
puts $script "set output '$png'"
puts $script "set title '$title' noenhanced"
puts $script "set xlabel 'bin'"
puts $script "set ylabel 'width at the latches (ps)'"
puts $script "set xrange \[-0.8:31.8\]"
puts $script "set yrange \[0:40\]"
puts $script "set style fill solid 0.6"
puts $script "set boxwidth 0.7"
puts $script "set grid ytics"
puts $script "plot '$base.dat' using 1:2 with boxes title 'untrimmed, mid-code', $ideal with lines dashtype 2 title 'T/32'"
close $script

# draw it
puts "plot_bins: drawing $png from $log"
if {[catch {exec gnuplot $base.gp} message]} {
    puts stderr "plot_bins: gnuplot failed: $message"
    exit 1
}
file delete $base.dat $base.gp
