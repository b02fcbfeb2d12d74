# Generated netlists match their generators

source [file join [file dirname [info script]] lib.tcl]

# Compare one generator's output with the committed file
proc generated {name generator arguments committed} {
    set script [file join $test::root $generator]
    set file [file join $test::root $committed]
    check generated.$name {
        set fresh [exec tclsh $script {*}$arguments]
        set channel [open $file r]
        set text [read $channel]
        close $channel
        expr {[string trimright $fresh "\n"] eq [string trimright $text "\n"]}
    } 1
}

generated interpolator cells/gen/interpolator.tcl {} cells/interpolator.spice
generated core cells/gen/core.tcl {} cells/core.spice
generated costap cells/gen/costap.tcl {} cells/costap.spice
generated top benches/gen/top.tcl top benches/top.sp
generated top_sweep benches/gen/top.tcl top_sweep benches/top_sweep.sp
generated standby benches/gen/top.tcl standby benches/standby.sp
generated taps benches/gen/top.tcl taps benches/taps.sp
generated line benches/gen/line.tcl line benches/line.sp
generated startup benches/gen/line.tcl startup benches/startup.sp

# Refuse an unknown whole-macro bench
check_error generated.unknown_bench {exec tclsh [file join $test::root benches/gen/top.tcl] nokit} "*usage*"

test::finish
