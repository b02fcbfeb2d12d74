# Capture-point bisection tests

source [file join [file dirname [info script]] lib.tcl]
source [file join $test::root scripts bisect.tcl]
source [file join $test::root scripts latch_bisect.tcl]

# Step functions with a known flip, in both polarities
proc early_high {flip x} { expr {$x < $flip ? 1 : 0} }
proc early_low {flip x} { expr {$x < $flip ? 0 : 1} }

# Deciders that misbehave
proc always {value x} { return $value }
proc unresolved_near {flip x} {
    if {abs($x - $flip) < 1.0} { return unresolved }
    expr {$x < $flip ? 1 : 0}
}
proc broken {x} { error "ngspice failed on latch_rise_03.sp" }

# Find a rising-edge flip to 0.01 ps
check_close bisect.step.rising \
    {dict get [bisect::search {early_high 12.345} -100.0 300.0 0.01 16] mid} 12.345 0.01
check bisect.step.rising_low_end \
    {dict get [bisect::search {early_high 12.345} -100.0 300.0 0.01 16] low_decision} 1

# Find the same flip with the opposite polarity
check_close bisect.step.falling \
    {dict get [bisect::search {early_low 12.345} -100.0 300.0 0.01 16] mid} 12.345 0.01
check bisect.step.falling_low_end \
    {dict get [bisect::search {early_low 12.345} -100.0 300.0 0.01 16] low_decision} 0

# Keep the sign of a flip before zero
check_close bisect.step.negative \
    {dict get [bisect::search {early_high -37.52} -100.0 300.0 0.01 16] mid} -37.52 0.01

# Leave a final interval no wider than the resolution, around the flip
set result [bisect::search {early_high 81.7} -100.0 300.0 0.05 16]
check bisect.interval.width {expr {[dict get $result hi] - [dict get $result lo] <= 0.05}} 1
check bisect.interval.brackets {expr {[dict get $result lo] <= 81.7 && 81.7 <= [dict get $result hi]}} 1
check bisect.interval.steps {dict get $result steps} 13

# Refuse ends that decide alike, as a dead latch does
check_error bisect.ends.both_one {bisect::search {always 1} -100.0 300.0 0.05 16} "*both ends decide 1*"
check_error bisect.ends.dead_latch {bisect::search {always 0} -100.0 300.0 0.05 16} "*both ends decide 0*"
check_error bisect.ends.no_flip_inside {bisect::search {early_high 400.0} -100.0 300.0 0.05 16} "*both ends*"

# Refuse an unresolved or garbled decision
check_error bisect.unresolved {bisect::search {unresolved_near 100.3} -100.0 300.0 0.05 16} "*unresolved*"
check_error bisect.unresolved_end {bisect::search {always unresolved} -100.0 300.0 0.05 16} "*unresolved*"
check_error bisect.garbled {bisect::search {always 0.5} -100.0 300.0 0.05 16} "*unresolved (0.5)*"

# Refuse a decider that fails
check_error bisect.decider_error {bisect::search broken -100.0 300.0 0.05 16} "*ngspice failed*"

# Refuse a search that cannot finish or makes no sense
check_error bisect.too_few_steps {bisect::search {early_high 1.0} -100.0 300.0 0.05 8} "*13 steps needed, 8 allowed*"
check_error bisect.zero_resolution {bisect::search {early_high 1.0} -100.0 300.0 0 16} "*must be positive*"
check_error bisect.empty_interval {bisect::search {early_high 1.0} 300.0 -100.0 0.05 16} "*empty interval*"
check_error bisect.not_a_number {bisect::search {early_high 1.0} low 300.0 0.05 16} "*not a number*"

# Classify a settled output against its supply
check latch.classify.high {latch::classify 1.19 1.2} 1
check latch.classify.low {latch::classify 0.02 1.2} 0
check latch.classify.middle {latch::classify 1.05 1.2} unresolved
check latch.classify.low_supply {latch::classify 1.0 1.08} 1
check_error latch.classify.no_supply {latch::classify 1.0 0} "*cannot classify*"
check_error latch.classify.garbled {latch::classify nan 1.2} "*cannot classify*"

# Read figures from a simulation log
set log "latch_rail = 1.2\nlatch_q = 1.19874\nlatch_t_d = 9.1E-10\nlatch_t_d2 = 5\n"
check_close latch.figure.read {latch::figure $log latch_q} 1.19874 1e-9
check_close latch.figure.exponent {latch::figure $log latch_t_d} 9.1e-10 1e-15
check_error latch.figure.missing {latch::figure $log latch_slope} "*no 'latch_slope'*"
check_error latch.figure.empty {latch::figure "latch_t_d = \n" latch_t_d} "*no 'latch_t_d'*"
check_error latch.figure.garbled {latch::figure "latch_q = 1.2.3\n" latch_q} "*not a number*"
check_error latch.figure.nan {latch::figure "latch_q = nan\n" latch_q} "*not a number*"

# Refuse a deck whose parameter lines are missing or doubled
set deck "title\n.param skew=0\n.param rising=1\n"
check latch.deck.replace {latch::replace_line $deck {^\.param\s+skew\s*=} ".param skew=5"} \
    "title\n.param skew=5\n.param rising=1\n"
check_error latch.deck.missing {latch::replace_line $deck {^\.param\s+width\s*=} ""} "*0 lines*"
check_error latch.deck.doubled {latch::replace_line "$deck.param skew=1\n" {^\.param\s+skew\s*=} ""} "*2 lines*"

# Put the run's header and netlist in place of the cell includes, once, and refuse a netlist that
# lacks a cell the deck includes, or a deck that includes none
set deck "title\n.include ../cells/capture_latch.spice\n.include ../cells/tap_tee.spice\nxdut d clk vref q vddd 0 capture_latch\n"
set defined ".subckt capture_latch d clk vref q vddd vss\n.ends\n.SUBCKT tap_tee a b vdd vss\n.ends\n"
check latch.netlist.replace {latch::use_netlist $deck /run/header.spice /run/cells.spice $defined} \
    "title\n.include \"/run/header.spice\"\n.include \"/run/cells.spice\"\nxdut d clk vref q vddd 0 capture_latch\n"
check_error latch.netlist.missing_cell \
    {latch::use_netlist $deck /h /n ".subckt capture_latch d clk vref q vddd vss\n.ends\n"} \
    "*does not define tap_tee"
check_error latch.netlist.prefix_only \
    {latch::use_netlist $deck /h /n ".subckt capture_latch_b d\n.subckt tap_tee a\n"} \
    "*does not define capture_latch"
check_error latch.netlist.no_include {latch::use_netlist "title\nxdut d clk vref q vddd 0 capture_latch\n" /h /n $defined} \
    "*includes no cell netlist"

# Refuse to simulate before the deck is prepared
check_error latch.decide.unprepared {latch::decide 1 0.0} "*no deck is prepared*"

# Sum the CPU time of the simulation logs, and refuse a log without it
set cases [file join $test::root tests cases]
set latch::cpu 0.0
latch::count_cpu [file join $cases rusage.log]
check_close latch.cpu.two_logs {latch::count_cpu [file join $cases rusage.log]} 1624.5 1e-9
set bare [test::scratch_file latch_bare.log "latch_q = 1.2\n"]
check_error latch.cpu.missing {latch::count_cpu $bare} "*has no total analysis time"
check_close latch.cpu.kept_after_error {set latch::cpu} 1624.5 1e-9

test::finish
