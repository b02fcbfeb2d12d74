# Simulator CPU time tests

source [file join [file dirname [info script]] lib.tcl]
source [file join $test::root scripts cputime.tcl]

set cases [file join $test::root tests cases]

# Read the analysis time, not the elapsed or matrix load time
check_close cputime.analysis {cputime::analysis_seconds [file join $cases rusage.log]} 812.25 1e-9

# Refuse a missing log, a log without the line and a garbled figure
check_error cputime.missing {cputime::analysis_seconds [file join $cases no_such.log]} "no simulator log*"
set bare [test::scratch_file bare.log "Total elapsed time (seconds) = 0.070\n"]
check_error cputime.absent {cputime::analysis_seconds $bare} "*has no total analysis time"
set garbled [test::scratch_file garbled.log "Total analysis time (seconds) = 8x12\n"]
check_error cputime.garbled {cputime::analysis_seconds $garbled} "*not a number"
set twice [test::scratch_file twice.log "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 2.5\n"]
check_error cputime.twice {cputime::analysis_seconds $twice} "*2 times"

# Add up the times of a run with several analyses, and refuse a garbled one among them
check_close cputime.total {cputime::total_seconds $twice} 4.0 1e-9
check_close cputime.total_one {cputime::total_seconds [file join $cases rusage.log]} 812.25 1e-9
set mixed [test::scratch_file mixed.log "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 2,5\n"]
check_error cputime.total_garbled {cputime::total_seconds $mixed} "*not a number"
check_error cputime.total_absent {cputime::total_seconds $bare} "*has no total analysis time"

test::finish
