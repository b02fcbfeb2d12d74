# Capture point of the capture latch by bisection

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bisect.tcl]
source [file join $root scripts cputime.tcl]

namespace eval latch {
    variable deck [file join $::root benches latch.sp]
    variable prepared ""
    variable runs 0
    variable cpu 0.0
    variable offsets
    array set offsets {}
}

# Read a file whole
proc latch::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Replace exactly one line that matches pattern
proc latch::replace_line {text pattern replacement} {
    set lines [split $text \n]
    set hits [lsearch -all -regexp $lines $pattern]
    if {[llength $hits] != 1} {
        error "latch: deck has [llength $hits] lines matching '$pattern', expected one"
    }
    return [join [lreplace $lines $hits $hits $replacement] \n]
}

# Replace the deck's cell includes with the run's header and netlist, which must define each cell
proc latch::use_netlist {text header netlist defined} {
    set kept {}
    set cells {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\S*cells/(\w+)\.spice\s*$} $line -> cell]} {
            if {[llength $cells] == 0} {
                lappend kept ".include \"$header\"" ".include \"$netlist\""
            }
            lappend cells $cell
            continue
        }
        lappend kept $line
    }
    if {[llength $cells] == 0} {
        error "latch: the deck includes no cell netlist"
    }
    foreach cell $cells {
        if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s" $defined]} {
            error "latch: the run's netlist does not define $cell"
        }
    }
    return [join $kept \n]
}

# Tell a finite number from text, nan and inf
proc latch::is_number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Pull one printed figure out of an ngspice log
proc latch::figure {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value]} {
        error "latch: no '$name' in the simulation log"
    }
    if {![latch::is_number $value]} {
        error "latch: '$name' is '$value', not a number"
    }
    return $value
}

# Write the model loader ngspice reads from its working folder
proc latch::write_spiceinit {dir} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $dir .spiceinit] w]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $osdi $model.osdi]
        if {![file exists $path]} {
            error "latch: model $path is missing"
        }
        puts $channel "osdi '$path'"
    }
    close $channel
}

# Add the CPU time of one simulation log to the running total
proc latch::count_cpu {log} {
    variable cpu
    set cpu [expr {$cpu + [cputime::analysis_seconds $log]}]
    return $cpu
}

# Read a settled output as 0 or 1, within 10% of a rail
proc latch::classify {q rail} {
    if {![latch::is_number $q] || ![latch::is_number $rail] || $rail <= 0} {
        error "latch: cannot classify output '$q' against supply '$rail'"
    }
    if {$q > 0.9 * $rail} {
        return 1
    }
    if {$q < 0.1 * $rail} {
        return 0
    }
    return unresolved
}

# Simulate one skew and return 0, 1 or unresolved
proc latch::decide {rising skew} {
    variable prepared
    variable runs
    variable offsets

    if {$prepared eq ""} {
        error "latch: no deck is prepared"
    }
    set dir $::env(SIGNOFF_DIR)
    set text [latch::replace_line $prepared {^\.param\s+skew\s*=} ".param skew=$skew"]
    set text [latch::replace_line $text {^\.param\s+rising\s*=} ".param rising=$rising"]

    incr runs
    set name [format "latch_%s_%02d" [expr {$rising ? "rise" : "fall"}] $runs]
    set run_deck [file join $dir $name.sp]
    set run_log [file join $dir $name.log]
    set channel [open $run_deck w]
    puts $channel $text
    close $channel

    # run ngspice in the run folder so that it reads the model loader there
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $run_deck > $run_log 2>@1} message]
    cd $here
    if {$failed} {
        error "latch: ngspice failed on $name.sp: $message"
    }
    set log [latch::slurp $run_log]
    foreach pattern {{^[ \t]*Error.*$} {[Tt]imestep too small} {simulation\(s\) aborted}} {
        if {[regexp -line $pattern $log line]} {
            error "latch: $name.log reports '$line'"
        }
    }

    latch::count_cpu $run_log
    set rail [latch::figure $log latch_rail]
    set q [latch::figure $log latch_q]
    set t_d [latch::figure $log latch_t_d]
    set t_hit [latch::figure $log latch_t_hit]
    set slope [latch::figure $log latch_slope]
    set offsets($rising,$skew) [expr {($t_d - $t_hit) * 1e12}]

    set decision [latch::classify $q $rail]
    puts [format "latch: %s skew %.4f ps, D at %.3f ps after hit, slope %.1f mV/ps, q %.3f V, decision %s" \
        $name $skew $offsets($rising,$skew) $slope $q $decision]
    return $decision
}

# Bisect one edge and return the capture point in ps
proc latch::capture {rising lo hi} {
    variable offsets
    set result [bisect::search [list latch::decide $rising] $lo $hi 0.05 16]
    set expected [expr {$rising ? 1 : 0}]
    if {[dict get $result low_decision] != $expected} {
        error "latch: an early D edge decides [dict get $result low_decision], expected $expected"
    }
    set low $offsets($rising,[dict get $result lo])
    set high $offsets($rising,[dict get $result hi])
    return [expr {($low + $high) / 2.0}]
}

# Check what the sign-off run hands over, then bisect both edges
proc latch::main {argv} {
    variable deck
    fconfigure stdout -buffering line
    if {[llength $argv] > 1} {
        error "usage: tclsh scripts/latch_bisect.tcl ?deck?"
    }
    if {[llength $argv] == 1} {
        set deck [file normalize [lindex $argv 0]]
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "latch: $name is not set"
        }
    }
    foreach path [list $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)] {
        if {![file readable $path]} {
            error "latch: cannot read $path"
        }
    }
    file mkdir $::env(SIGNOFF_DIR)
    latch::write_spiceinit $::env(SIGNOFF_DIR)

    # put the run's netlist in the deck once, for every simulation of both bisections
    set netlist $::env(SIGNOFF_NETLIST)
    set latch::prepared [latch::use_netlist [latch::slurp $deck] $::env(SIGNOFF_HEADER) $netlist \
        [latch::slurp $netlist]]

    puts "latch: rising D edge"
    set rise [latch::capture 1 -400.0 300.0]
    puts "latch: falling D edge"
    set fall [latch::capture 0 -400.0 300.0]
    puts [format "capture_ps = %.3f" $rise]
    puts [format "capture_fall_ps = %.3f" $fall]
    puts [format "latch: %d simulations, %.1f CPU-s" $latch::runs $latch::cpu]
}

# Run only when called as a script, so that tests can load the procedures
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {latch::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
