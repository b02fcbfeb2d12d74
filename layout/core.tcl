# Core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
cd $build

# grid, um
set unit_pitch 1.4
set track_pitch 0.8
set track_width 0.4
set track_gap 0.5
set channel_margin 0.6
set row_margin 0.6
set strip_dummies 2
set spine_pitch 1.0
set edge_run 2.0
set link_pitch 1.2
set pmos_offset 1.0
set gate_drop 0.5

# Tap rings sit this far outside a device's cell. Closer, the ring's implant comes within
# 0.3 um of the gate end that has no contact (pSD.i, pSD.j) or of the nmos diffusion (pSD.d).
set ring_space {nmos 0.6 pmos 0.35}
set ring_reach [expr {max([dict get $ring_space nmos], [dict get $ring_space pmos]) + 0.55}]

# read netlists
proc read_spice {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set cells {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set name [lindex $words 1]
            dict set cells $name ports [lrange $words 2 end]
            dict set cells $name elements {}
        } elseif {$head eq ".ends"} {
            set name ""
        } elseif {[string index $head 0] eq "x"} {
            set nodes {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] > 0} {
                    lassign [split $word =] key value
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            set element [dict create name [lindex $words 0] model [lindex $nodes end] \
                nodes [lrange $nodes 0 end-1] params $params]
            dict with cells $name { lappend elements $element }
        }
    }
    return $cells
}

proc microns {value} {
    if {![regexp {^([-+0-9.eE]+)u$} $value -> number]} {
        error "core.tcl: size '$value' is not in um"
    }
    return [expr {double($number)}]
}

proc snap {value} { expr {round($value * 200) / 200.0} }

# read the cells and write the schematic that LVS compares
set library {}
set schematic [open core_schematic.spice w]
puts $schematic "* core schematic for LVS: the cells' netlists without their wire estimates"
foreach file {core.spice delay_cell.spice interpolator.spice} {
    set path [file join $root cells $file]
    set library [dict merge $library [read_spice $path]]
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {![regexp -nocase {^c} $line]} { puts $schematic $line }
    }
    close $handle
}
close $schematic
set core [dict get $library core]
set core_ports [dict get $core ports]
puts "core.tcl: core has [llength $core_ports] ports"

# generate each device once
set gencells {}
proc gencell {model args} {
    global gencells
    set key [list $model {*}$args]
    if {![dict exists $gencells $key]} {
        set name [magic::gencell_makecell sg13g2::$model {*}$args]
        dict set gencells $key [list $name [cell_geometry $name]]
    }
    return [dict get $gencells $key]
}

# Labels and bounding box of a generated cell, read back from its saved file because
# Magic has no query for a label's position in a cell that is not being edited.
proc cell_geometry {name} {
    load $name
    select top cell
    set bbox [box values]
    save $name
    set handle [open $name.mag]
    set text [read $handle]
    close $handle
    set labels {}
    foreach {all x1 y1 x2 y2 label} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set labels $label [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
    }
    set rects {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    return [dict create bbox $bbox labels $labels rects $rects]
}

# Everything is drawn in the coordinates of the upper half. With mirror set, the same
# calls draw the lower half as its image in y.
set mirror 0
proc paint_rect {layer x1 y1 x2 y2} {
    global mirror
    if {$mirror} { lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2 }
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        paint_rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        paint_rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    }
}

proc via {cut lower upper x y} {
    paint_rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc place {cell x y} {
    global mirror
    if {$mirror} {
        getcell $cell v child 0 0 parent [snap $x] [snap [expr {-$y}]]
    } else {
        getcell $cell child 0 0 parent [snap $x] [snap $y]
    }
}

proc put_label {net layer x y} {
    global mirror
    if {$mirror} { set y [expr {-$y}] }
    box values [snap [expr {$x - 0.05}]] [snap [expr {$y - 0.05}]] [snap [expr {$x + 0.05}]] [snap [expr {$y + 0.05}]]
    label $net c $layer
}

# p and n partners among a cell's ports: inp and inn, outp and outn
proc partner {name ports} {
    if {[regexp {^(.*)p$} $name -> stem] && "${stem}n" in $ports} { return "${stem}n" }
    if {[regexp {^(.*)n$} $name -> stem] && "${stem}p" in $ports} { return "${stem}p" }
    return $name
}

# split MOS cells into the upper (p) and lower (n) halves
proc halves {cellname} {
    global library
    set cell [dict get $library $cellname]
    set ports [dict get $cell ports]
    set mos {}
    foreach element [dict get $cell elements] {
        if {[string match *mos [dict get $element model]]} { lappend mos $element }
    }
    set upper {}
    set lower {}
    foreach element $mos {
        set nodes [dict get $element nodes]
        set touches_p [expr {"outp" in $nodes}]
        set touches_n [expr {"outn" in $nodes}]
        if {$touches_p && $touches_n} { error "core.tcl: [dict get $element name] in $cellname joins outp and outn" }
        if {$touches_n} continue
        set params [dict get $element params]
        set w [microns [dict get $params w]]
        set l [microns [dict get $params l]]
        set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        if {![string is integer -strict $m] || $m < 1} { error "core.tcl: [dict get $element name] in $cellname has m=$m" }
        if {$touches_p} {
            set swapped {}
            foreach node $nodes { lappend swapped [partner $node $ports] }
            set match {}
            foreach other $mos {
                if {[dict get $other nodes] eq $swapped && [dict get $other model] eq [dict get $element model]
                        && [dict get $other params] eq $params} { set match $other }
            }
            if {$match eq ""} { error "core.tcl: [dict get $element name] in $cellname has no mirror partner" }
            # draw every copy of m as a device of its own, so each keeps the width it is simulated at
            for {set copy 0} {$copy < $m} {incr copy} {
                lappend upper [list [dict get $element model] $nodes $w $l]
                lappend lower [list [dict get $match model] [dict get $match nodes] $w $l]
            }
        } else {
            # shared device: half of its copies in each half of the cell, or half its width for one copy
            if {$m % 2 == 0} {
                set count [expr {$m / 2}]
                set width $w
            } elseif {$m == 1} {
                set count 1
                set width [expr {$w / 2}]
            } else {
                error "core.tcl: [dict get $element name] in $cellname is shared by both halves with an odd m=$m"
            }
            for {set copy 0} {$copy < $count} {incr copy} {
                lappend upper [list [dict get $element model] $nodes $width $l]
                lappend lower [list [dict get $element model] $nodes $width $l]
            }
        }
    }
    return [list $upper $lower]
}

# sort instances: line cells, the cells they feed, the resistor array
set line_cells {}
set attached {}
set resistor_instance ""
foreach element [dict get $core elements] {
    set cellname [dict get $element model]
    set models {}
    foreach inner [dict get $library $cellname elements] { lappend models [dict get $inner model] }
    if {[lsort -unique $models] eq "rppd"} {
        set resistor_instance $element
    } elseif {$line_cells eq "" || $cellname eq [dict get [lindex $line_cells 0] model]} {
        lappend line_cells $element
    } else {
        lappend attached $element
    }
}

proc port_map {element} {
    global library
    set cell [dict get $library [dict get $element model]]
    set map {}
    foreach port [dict get $cell ports] node [dict get $element nodes] { dict set map $port $node }
    return $map
}

# build columns: one line cell each, with the cells its outputs feed
set columns {}
foreach element $line_cells { lappend columns [list $element] }
foreach element $attached {
    set input [dict get [port_map $element] inp]
    set found -1
    for {set c 0} {$c < [llength $columns]} {incr c} {
        if {[dict get [port_map [lindex $columns $c 0]] outp] eq $input} { set found $c }
    }
    if {$found < 0} { error "core.tcl: [dict get $element name] is fed by no line cell" }
    lset columns $found [concat [lindex $columns $found] [list $element]]
}
puts "core.tcl: [llength $columns] columns, [llength $attached] attached cells"

# group interpolator units by output
set resistor_map [port_map $resistor_instance]
set tap_column {}
for {set c 0} {$c < [llength $columns]} {incr c} {
    foreach element [lrange [lindex $columns $c] 1 end] {
        set map [port_map $element]
        dict set tap_column [dict get $map outp] $c
        dict set tap_column [dict get $map outn] $c
    }
}
set outputs {}
set substrate ""
foreach element [dict get $library [dict get $resistor_instance model] elements] {
    lassign [lmap node [dict get $element nodes] {dict get $resistor_map $node}] from to bulk
    if {![dict exists $tap_column $from]} { lassign [list $to $from] from to }
    if {![dict exists $tap_column $from]} { error "core.tcl: [dict get $element name] touches no driver" }
    if {$substrate eq ""} { set substrate $bulk }
    if {$bulk ne $substrate} { error "core.tcl: resistors sit on more than one substrate net" }
    set params [dict get $element params]
    dict lappend outputs $to [list $from [microns [dict get $params w]] [microns [dict get $params l]]]
}
set units_per_output [llength [lindex $outputs 1]]
set column_pitch [expr {$units_per_output * $units_per_output * $unit_pitch}]
puts "core.tcl: [dict size $outputs] outputs of $units_per_output units, column pitch $column_pitch um"

# place units along the strips: p outputs above the row, n outputs below it
set units {p {} n {}}
dict for {net list} $outputs {
    set side [string index $net end]
    set columns_fed [lsort -integer -unique [lmap unit $list {dict get $tap_column [lindex $unit 0]}]]
    set early [lindex $columns_fed 0]
    set late 0
    foreach unit $list { if {[dict get $tap_column [lindex $unit 0]] != $early} { incr late } }
    set first [expr {($early * $units_per_output + $late) * $units_per_output}]
    set offset [expr {$column_pitch * ($early + 1) - ($units_per_output * $units_per_output - 1) * $unit_pitch / 2.0}]
    set u 0
    foreach unit $list {
        lassign $unit from w l
        dict set units $side [expr {$first + $u}] [list $from $net $w $l]
        incr u
    }
    dict set strip_offset $side $offset
    dict set strip_first $side [expr {$early * $units_per_output * $units_per_output}]
}

# find row nets: a net on more than two columns runs the whole row
set net_columns {}
for {set c 0} {$c < [llength $columns]} {incr c} {
    foreach element [lindex $columns $c] {
        foreach node [dict get $element nodes] { dict lappend net_columns $node $c }
    }
}
set global_nets {}
foreach port $core_ports {
    if {[dict exists $net_columns $port] && [llength [lsort -unique [dict get $net_columns $port]]] > 2} {
        lappend global_nets $port
    }
}
puts "core.tcl: row nets [join $global_nets { }]"

# size the slots of a column
set devices {upper {} lower {}}
set widest 0
foreach column $columns {
    set slots 0
    foreach element $column {
        lassign [halves [dict get $element model]] upper lower
        set nmos [llength [lsearch -all $upper *nmos*]]
        set slots [expr {$slots + max($nmos, [llength $upper] - $nmos)}]
    }
    set widest [expr {max($widest, $slots)}]
}
set slot_width [expr {$column_pitch / $widest}]
puts "core.tcl: $widest slots of $slot_width um a column"

proc inner_net {element node} {
    set map [port_map $element]
    if {[dict exists $map $node]} { return [dict get $map $node] }
    return "[dict get $element name]_$node"
}

# place devices in slots, pmos shifted so their gate drops miss the nmos risers
for {set c 0} {$c < [llength $columns]} {incr c} {
    set slot 0
    foreach element [lindex $columns $c] {
        lassign [halves [dict get $element model]] upper lower
        foreach half {upper lower} list [list $upper $lower] {
            set n 0
            set p 0
            foreach device $list {
                lassign $device model nodes w l
                if {[string match *pmos $model]} {
                    set x [expr {$c * $column_pitch + ($slot + $p + 0.5) * $slot_width + $pmos_offset}]
                    set row pmos
                    incr p
                } else {
                    set x [expr {$c * $column_pitch + ($slot + $n + 0.5) * $slot_width}]
                    set row nmos
                    incr n
                }
                set nets [lmap node $nodes {inner_net $element $node}]
                dict lappend devices $half [list $row $x $model $w $l $nets $c]
            }
        }
        set nmos [llength [lsearch -all $upper *nmos*]]
        set slot [expr {$slot + max($nmos, [llength $upper] - $nmos)}]
    }
}

# generate cells; a device whose bulk is its source gets a tap ring of its own
foreach half {upper lower} {
    set list {}
    foreach device [dict get $devices $half] {
        lassign $device row x model w l nets c
        lassign $nets drain gate source bulk
        if {$row eq "pmos" && $bulk ne $source} { error "core.tcl: a pmos bulk is not its source ($nets)" }
        if {$row eq "nmos" && $bulk ne $substrate} { error "core.tcl: an nmos bulk is not $substrate ($nets)" }
        set ring [expr {$bulk eq $source}]
        lassign [gencell $model w $w l $l nf 1 guard 0 topc 0 botc 1 viagate 0] name geometry
        dict set geometry bbox [lreplace [dict get $geometry bbox] 1 1 [expr {[lindex [dict get $geometry bbox] 1] - $gate_drop - 0.15}]]
        lappend list [list $row $x $name $geometry $nets $ring $c]
    }
    dict set devices $half $list
}

proc row_height {half row} {
    global devices ring_reach
    set height 0
    foreach device [dict get $devices $half] {
        lassign $device kind - name geometry
        if {$kind ne $row} continue
        lassign [dict get $geometry bbox] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1 + 2 * $ring_reach)}]
    }
    return $height
}

# list terminals: half, channel, net, x, row, device index, terminal y in the device, column
set points {}
foreach half {upper lower} {
    set index 0
    foreach device [dict get $devices $half] {
        lassign $device row x name geometry nets ring c
        lassign $nets drain gate source
        set labels [dict get $geometry labels]
        set sd [expr {$row eq "nmos" ? "sd1" : "sd2"}]
        set g [expr {$row eq "nmos" ? "gates" : "sd1"}]
        foreach terminal {D G S} net [list $drain $gate $source] {
            lassign [dict get $labels $terminal] lx ly
            set channel [expr {$terminal eq "G" ? $g : $sd}]
            lappend points [list $half $channel $net [expr {$x + $lx}] $row $index $ly $c]
        }
        incr index
    }
}

# list resistor units, with shorted dummies at both ends of each strip
set resistor_cells {}
foreach side {p n} half {upper lower} {
    set positions [lsort -integer [dict keys [dict get $units $side]]]
    set first [expr {[lindex $positions 0] - $strip_dummies}]
    set last [expr {[lindex $positions end] + $strip_dummies}]
    lassign [dict get $units $side [lindex $positions 0]] - - dummy_w dummy_l
    for {set position $first} {$position <= $last} {incr position} {
        set x [expr {[dict get $strip_offset $side] + ($position - [dict get $strip_first $side]) * $unit_pitch}]
        if {[dict exists $units $side $position]} {
            lassign [dict get $units $side $position] from to w l
        } else {
            lassign [list $substrate "" $dummy_w $dummy_l] from to w l
        }
        lassign [gencell rppd w $w l $l guard 0 bar 0] name geometry
        lappend points [list $half bus $from $x res [llength $resistor_cells] 0 -1]
        if {$to ne ""} { lappend points [list $half straps $to $x res [llength $resistor_cells] 0 -1] }
        lappend resistor_cells [list $half $x $name $geometry $from $to]
    }
}
puts "core.tcl: [llength $resistor_cells] resistor units drawn"

# put row nets on spines left of the block
set spine_x {}
set i 0
foreach net $global_nets {
    dict set spine_x $net [expr {-2.0 - $i * $spine_pitch}]
    incr i
}

# give other nets that reach several channels a metal4 link in their own column
set net_channels {}
foreach point $points {
    lassign $point half channel net
    dict lappend net_channels $net "$half $channel"
}
set link_x {}
set taken {}
foreach point $points {
    lassign $point half channel net x row index ly c
    if {$c < 0 || [dict exists $spine_x $net] || [dict exists $link_x $net]} continue
    if {[llength [lsort -unique [dict get $net_channels $net]]] < 2} continue
    set risers {}
    foreach other $points {
        if {abs([lindex $other 3] - $c * $column_pitch - $column_pitch / 2) < $column_pitch} { lappend risers [lindex $other 3] }
    }
    set candidate [expr {$c * $column_pitch + 0.4}]
    while 1 {
        set clear 1
        foreach used $taken { if {abs($used - $candidate) < $link_pitch} { set clear 0; break } }
        if {$clear} {
            foreach riser $risers { if {abs($riser - $candidate) < 0.45} { set clear 0; break } }
        }
        if {$clear} break
        set candidate [expr {$candidate + 0.1}]
        if {$candidate > ($c + 1) * $column_pitch - 0.4} { error "core.tcl: no room for the link of $net in column $c" }
    }
    dict set link_x $net $candidate
    lappend taken $candidate
}

# pair every p net with its n net, from the ports of each instance
set mates {}
foreach element [concat {*}$columns [list $resistor_instance]] {
    set ports [dict get $library [dict get $element model] ports]
    set map [port_map $element]
    foreach port $ports {
        set other [partner $port $ports]
        if {$other ne $port} { dict set mates [dict get $map $port] [dict get $map $other] }
    }
}
proc mate {net} {
    global mates
    expr {[dict exists $mates $net] ? [dict get $mates $net] : $net}
}

# Pack each channel's spans onto tracks, left edge first. A lower net takes the track of its
# upper mate, over the union of both spans, so that the halves couple alike into the bias nets.
set tracks {}
set present {}
foreach channel {gates sd1 sd2 bus straps} {
    set spans {}
    foreach point $points {
        lassign $point half ch net x
        if {$ch ne $channel} continue
        set key [expr {$half eq "upper" ? $net : [mate $net]}]
        if {$half eq "lower" && $key ne $net && [dict exists $present lower $channel $key]} {
            error "core.tcl: $net and $key share the $channel channel of one half"
        }
        if {[dict exists $spine_x $net]} { lappend x [dict get $spine_x $net] }
        if {[dict exists $link_x $net]} { lappend x [dict get $link_x $net] }
        foreach value $x {
            if {[dict exists $spans $key]} {
                lassign [dict get $spans $key] lo hi
                dict set spans $key [list [expr {min($lo, $value)}] [expr {max($hi, $value)}]]
            } else {
                dict set spans $key [list $value $value]
            }
        }
        dict set present $half $channel $net 1
    }
    foreach key [dict keys $spans] {
        lassign [dict get $spans $key] lo hi
        dict set spans $key [list [expr {$lo - 0.2}] [expr {$hi + 0.2}]]
    }
    # Row nets come first, then an empty track. Tap nets alternate between two tracks, and next
    # to vbn or vctrl the nearer one loaded its taps by 1.6 fF more than the other.
    set order [lsort -real -index 1 [lmap key [dict keys $spans] {list $key [lindex [dict get $spans $key] 0]}]]
    set ends {}
    set first_local ""
    foreach item $order {
        set key [lindex $item 0]
        lassign [dict get $spans $key] lo hi
        if {![dict exists $spine_x $key] && $first_local eq ""} {
            if {[llength $ends] > 0} { lappend ends 1e9 }
            set first_local [llength $ends]
        }
        set index -1
        for {set t [expr {$first_local eq "" ? 0 : $first_local}]} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + $track_gap <= $lo} { set index $t; break }
        }
        if {$index < 0} { set index [llength $ends]; lappend ends $hi } else { lset ends $index $hi }
        if {[dict exists $present upper $channel $key]} { dict set tracks upper $channel $key [list $index $lo $hi] }
        if {[dict exists $present lower $channel [mate $key]]} { dict set tracks lower $channel [mate $key] [list $index $lo $hi] }
    }
    dict set track_count $channel [llength $ends]
    if {$channel eq "straps" && [llength $ends] > 1} { error "core.tcl: output straps overlap" }
}

# stack rows and channels from the centre out, alike in both halves
proc channel_height {channel} {
    global track_count track_pitch channel_margin
    return [expr {max([dict get $track_count $channel], 1) * $track_pitch + 2 * $channel_margin}]
}
set y 0.4
foreach item {gates nmos sd1 pmos sd2 bus resistors straps} {
    if {$item in {nmos pmos}} {
        set height [expr {max([row_height upper $item], [row_height lower $item])}]
    } elseif {$item eq "resistors"} {
        set height 0
        foreach cell $resistor_cells {
            lassign [dict get [lindex $cell 3] bbox] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }
        set height [expr {$height + $row_margin}]
    } else {
        set height [channel_height $item]
    }
    dict set level $item [list $y [expr {$y + $height}]]
    set y [expr {$y + $height}]
}
set edge [expr {$y + $edge_run}]
puts "core.tcl: half height [format %.2f $edge] um"

proc track_y {half channel net} {
    global tracks level channel_margin track_pitch
    lassign [dict get $tracks $half $channel $net] index
    lassign [dict get $level $channel] bottom
    return [expr {$bottom + $channel_margin + ($index + 0.5) * $track_pitch}]
}

# draw
cellname create core
load core
box values 0 0 0 0
set labelled {}

proc name_net {net layer x y} {
    global labelled core_ports
    if {$net in $labelled} return
    lappend labelled $net
    put_label $net $layer $x $y
    set index [lsearch -exact $core_ports $net]
    if {$index >= 0} { port make [expr {$index + 1}] }
}

foreach half {upper lower} {
    set mirror [expr {$half eq "lower"}]

    # place devices; draw tap rings clear of the gates and tie each to its source on metal1
    set index 0
    foreach device [dict get $devices $half] {
        lassign $device row x name geometry nets ring c
        lassign [dict get $geometry bbox] x1 y1 x2 y2
        set cy [expr {[lindex [dict get $level $row] 0] + $ring_reach - $y1}]
        place $name $x $cy
        dict set device_y $half $index $cy
        if {$ring} {
            set space [dict get $ring_space $row]
            set left [expr {$x + $x1 - $space}]
            set right [expr {$x + $x2 + $space}]
            set bottom [expr {$cy + $y1 - $space}]
            set top [expr {$cy + $y2 + $space}]
            if {$mirror} { lassign [list [expr {-$top}] [expr {-$bottom}]] bottom top }
            box values [snap $left] [snap $bottom] [snap $right] [snap $top]
            if {$row eq "pmos"} { sg13g2::nwell_draw } else { sg13g2::subconn_guard_draw }
            # join at the top of the source strip, away from the gate contact
            lassign [dict get $geometry labels S] sx
            set strip_top ""
            dict for {layer list} [dict get $geometry rects] {
                if {![string match *diffc $layer]} continue
                foreach r $list {
                    lassign $r rx1 ry1 rx2 ry2
                    if {$rx1 <= $sx && $sx <= $rx2} { set strip_top $ry2 }
                }
            }
            if {$strip_top eq ""} { error "core.tcl: no source contact found in $name" }
            paint_rect metal1 [expr {$x + $sx}] [expr {$cy + $strip_top - 0.2}] $right [expr {$cy + $strip_top}]
        }
        incr index
    }

    # place resistors with their inner pads on one line, wire the pads
    foreach cell $resistor_cells {
        lassign $cell h x name geometry from to
        if {$h ne $half} continue
        set labels [dict get $geometry labels]
        set pads [lsort -real [list [lindex [dict get $labels R1] 1] [lindex [dict get $labels R2] 1]]]
        set cy [expr {[lindex [dict get $level resistors] 0] + $row_margin / 2 - [lindex $pads 0] + 0.3}]
        place $name $x $cy
        set low [expr {$cy + [lindex $pads 0]}]
        set high [expr {$cy + [lindex $pads 1]}]
        set ty [track_y $half bus $from]
        wire metal2 $x $low $x $ty 0.2
        via via2 metal2 metal3 $x $ty
        if {$to ne ""} {
            set ty [track_y $half straps $to]
            wire metal2 $x $high $x $ty 0.2
            via via2 metal2 metal3 $x $ty
        } else {
            # dummy: both pads on the substrate net
            paint_rect metal2 [expr {$x - 0.1}] [expr {$low - 0.1}] [expr {$x + 0.65}] [expr {$low + 0.1}]
            paint_rect metal2 [expr {$x - 0.1}] [expr {$high - 0.1}] [expr {$x + 0.65}] [expr {$high + 0.1}]
            paint_rect metal2 [expr {$x + 0.45}] [expr {$low - 0.1}] [expr {$x + 0.65}] [expr {$high + 0.1}]
        }
    }

    # wire terminals to their tracks
    foreach point $points {
        lassign $point h channel net x row index ly
        if {$h ne $half || $row eq "res"} continue
        set terminal [expr {[dict get $device_y $half $index] + $ly}]
        set ty [track_y $half $channel $net]
        if {$ty < $terminal} {
            # gate: the contact has no via, so drop on metal1 below it and go up there
            set drop [expr {$terminal - $gate_drop}]
            paint_rect metal1 [expr {$x - 0.15}] $drop [expr {$x + 0.15}] $terminal
            via via1 metal1 metal2 $x $drop
            wire metal2 $x $drop $x $ty 0.2
        } else {
            wire metal2 $x [expr {$terminal + 0.1}] $x $ty 0.2
        }
        via via2 metal2 metal3 $x $ty
    }

    # draw tracks
    dict for {channel nets} [dict get $tracks $half] {
        dict for {net span} $nets {
            lassign $span index lo hi
            set ty [track_y $half $channel $net]
            wire metal3 [expr {$lo + 0.2}] $ty [expr {$hi - 0.2}] $ty $track_width
        }
    }

    # run outputs straight to the edge, all on equal wires
    dict for {net span} [dict get $tracks $half straps] {
        lassign $span index lo hi
        set x [expr {($lo + $hi) / 2}]
        wire metal3 $x [track_y $half straps $net] $x [expr {$edge - 0.2}] $track_width
        name_net $net metal3 $x [expr {$edge - 0.3}]
    }
}
set mirror 0

# draw spines and links on metal4
proc signed_y {half channel net} {
    set y [track_y $half $channel $net]
    expr {$half eq "lower" ? -$y : $y}
}
foreach net [concat [dict keys $spine_x] [dict keys $link_x]] {
    set x [expr {[dict exists $spine_x $net] ? [dict get $spine_x $net] : [dict get $link_x $net]}]
    set ys {}
    foreach entry [lsort -unique [dict get $net_channels $net]] {
        lassign $entry half channel
        set y [signed_y $half $channel $net]
        lappend ys $y
        via via3 metal3 metal4 $x $y
    }
    set ys [lsort -real $ys]
    wire metal4 $x [lindex $ys 0] $x [lindex $ys end] $track_width
    name_net $net metal4 $x [lindex $ys end]
}

# label the remaining nets on their first track
foreach half {upper lower} {
    set mirror [expr {$half eq "lower"}]
    dict for {channel nets} [dict get $tracks $half] {
        dict for {net span} $nets {
            lassign $span index lo hi
            name_net $net metal3 [expr {$lo + 0.3}] [track_y $half $channel $net]
        }
    }
}
set mirror 0

foreach port $core_ports {
    if {$port ni $labelled} { error "core.tcl: port $port is not drawn" }
}

# write
select top cell
set bbox [box values]
puts "core.tcl: core is [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
writeall force
gds write core.gds
puts "core.tcl: wrote $build/core.mag and core.gds"
quit -noprompt
