# lpf_bias_core layout

# Device sizes: w is the total width over all fingers, as in the schematic
set size {
    unit_bottom {w 2.8 l 8 nf 1}
    unit_top    {w 11.2 l 4 nf 1}
    mirror      {w 16 l 8 nf 4}
    cascode     {w 4 l 1 nf 1}
    bias_diode  {w 4 l 8 nf 1}
    pullup      {w 0.42 l 15 nf 1}
    sense       {w 0.7 l 2 nf 1}
    injector    {w 0.42 l 1 nf 1}
    switch      {w 40 l 0.15 nf 8}
    strip       {w 0.69 l 5.1}
}

# Array patterns
set reference_columns {dummy M2A M2B M1 M2C M2D MNB dummy}
set mirror_rows {
    {MO2A MP1 MO1A}
    {MO1B MP2 MO2B}
    {MO2B MP2 MO1B}
    {MO1A MP1 MO2A}
}
set cascode_row {MOC1A MPC1 MOC2A MPB MOC2B MPC2 MOC1B}
set pullup_count 4
set resistor_segments {fixed 10 tap0 bit0 1 tap1 bit1 2 tap2 bit2 4 tap3 bit3 8 vss}
set resistor_order {
    fixed fixed fixed fixed fixed bit3 bit3 bit3 bit3 bit2 bit2 bit1
    bit0
    bit1 bit2 bit2 bit3 bit3 bit3 bit3 fixed fixed fixed fixed fixed
}
set resistor_dummies 2
set switch_row {MS0 MS1 MS2 MS3}

# Nets: reference units (bottom source, top drain), mirror drains,
# cascodes (left, right strip), switches (even strips, odd strips, gate)
set unit_nets {
    M1 {vss vbn} M2A {rs vbp} M2B {rs vbp} M2C {rs vbp} M2D {rs vbp}
    MNB {vss vbpc} dummy {vss vss}
}
set mirror_drain {MP1 ref1 MP2 ref2 MO1A out1 MO1B out1 MO2A out2 MO2B out2}
set cascode_nets {
    MPC1 {ref1 vbn} MPC2 {ref2 vbp} MOC1A {out1 ib1} MOC1B {out1 ib1}
    MOC2A {out2 ib2} MOC2B {out2 ib2} MPB {vbpc vdd}
}
set switch_nets {MS0 {tap0 tap1 trim0} MS1 {tap1 tap2 trim1} MS2 {tap2 tap3 trim2} MS3 {tap3 vss trim3}}
set labelled {vdd vss trim0 trim1 trim2 trim3 ib1 ib2 vbn vbp vbpc rs}

# Wiring rules of this script: m1 stubs, m2 tracks, m3 spines
set stub_width 0.26
set track_pitch 0.8
set spine_pitch 0.8
set ring_clearance 1.0

# Snap to the 5 nm grid
proc q {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint one rectangle, corners in either order
proc rect {layer x0 y0 x1 y1} {
    box [q [expr {min($x0, $x1)}]] [q [expr {min($y0, $y1)}]] \
        [q [expr {max($x0, $x1)}]] [q [expr {max($y0, $y1)}]]
    paint $layer
}

# Collect contacts and paint them after every wire, so that no wire is
# painted over a finished contact
set contacts {}
proc contact {type x y} {
    lappend ::contacts [list $type [q $x] [q $y]]
}

proc paint_contacts {} {
    foreach item $::contacts {
        lassign $item type x y
        switch $type {
            via1 {
                rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
                rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
                rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            }
            via1h {
                rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
                rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
                rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            }
            via2 {
                rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            }
            mcon {
                rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
                rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
        }
    }
}

# Find the bounding box of one layer inside an area, or nothing
proc extent {layer x0 y0 x1 y1} {
    box [q $x0] [q $y0] [q $x1] [q $y1]
    select clear
    select area $layer
    lassign [select bbox] a b c d
    select clear
    if {$c - $a < 0.01} {return {}}
    return [list $a $b $c $d]
}

# Make one generator cell for each set of parameters, and measure its
# diffusion, strip contacts and gate contacts about the cell's origin.
# The measuring instance is expanded, because select area sees only the
# paint of expanded cells.
proc device {type params} {
    set key [list $type $params]
    if {[info exists ::device_cache($key)]} {
        return $::device_cache($key)
    }
    set p [sky130::${type}_defaults]
    dict set p guard 0
    foreach {name value} $params {
        dict set p $name $value
    }
    box 0 0 0 0
    magic::gencell sky130::$type scratch {*}$p
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    box 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify measured
    expand
    set bounds [select bbox]
    select clear
    lassign $bounds x0 y0 x1 y1
    set geometry [dict create bounds $bounds nf [expr {[dict exists $p nf] ? [dict get $p nf] : 1}]]
    foreach {diff cont} {ndiff ndiffc pdiff pdiffc} {
        set area [extent $diff $x0 $y0 $x1 $y1]
        if {$area eq ""} continue
        dict set geometry diff $area
        dict set geometry cont [extent $cont $x0 $y0 $x1 $y1]
        lassign $area dx0 dy0 dx1 dy1
        dict set geometry top [extent polycont $x0 $dy1 $x1 $y1]
        dict set geometry bottom [extent polycont $x0 $y0 $x1 $dy0]
    }
    select cell measured
    delete
    set ::device_cache($key) $cell
    set ::geometry($cell) $geometry
    return $cell
}

proc width_of {cell} {
    lassign [dict get $::geometry($cell) bounds] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc height_of {cell} {
    lassign [dict get $::geometry($cell) bounds] x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}

# Return the height of a cell's top or bottom gate contacts above its box
proc gate_offset {cell side} {
    set g $::geometry($cell)
    lassign [dict get $g bounds] x0 y0 x1 y1
    lassign [dict get $g $side] a b c d
    return [expr {($b + $d) / 2.0 - $y0}]
}

# Place a cell with the lower left corner of its box at x, y, and return
# where its box, strips, diffusion and gate contacts landed
set instance_count 0
proc place {cell x y} {
    set g $::geometry($cell)
    lassign [dict get $g bounds] x0 y0 x1 y1
    set ox [q [expr {$x - $x0}]]
    set oy [q [expr {$y - $y0}]]
    box 0 0 0 0
    getcell $cell child 0 0 parent $ox $oy
    identify I[incr ::instance_count]
    select clear
    set placed [dict create x0 [expr {$ox + $x0}] y0 [expr {$oy + $y0}] \
        x1 [expr {$ox + $x1}] y1 [expr {$oy + $y1}]]
    if {![dict exists $g diff]} {return $placed}
    set nf [dict get $g nf]
    lassign [dict get $g cont] cx0 cy0 cx1 cy1
    set pitch [expr {($cx1 - $cx0 - 0.17) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [q [expr {$ox + $cx0 + 0.085 + $k * $pitch}]]
    }
    dict set placed strips $strips
    dict set placed pitch $pitch
    lassign [dict get $g diff] dx0 dy0 dx1 dy1
    dict set placed d0 [expr {$oy + $dy0}]
    dict set placed d1 [expr {$oy + $dy1}]
    foreach side {top bottom} {
        set area [dict get $g $side]
        if {$area eq ""} continue
        lassign $area a b c d
        dict set placed $side [expr {$oy + ($b + $d) / 2.0}]
        dict set placed ${side}_x [list [expr {$ox + $a}] [expr {$ox + $c}]]
    }
    return $placed
}

# Draw a gate bus along a row of gate contacts, as tall as their metal
proc gate_bus {y x0 x1} {
    rect m1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
}

# Record a via on an m2 track
set tracks {}
proc track {net y x} {
    lappend ::tracks [list $net [q $y] [q $x]]
}

# Give a channel one m2 track for each net, bottom up in the order given
proc channel {name y0 nets} {
    set i 0
    foreach net $nets {
        set ::track_y($name,$net) [q [expr {$y0 + $::track_pitch * ($i + 1)}]]
        incr i
    }
    set ::channel_stubs($name) {}
    return [q [expr {$y0 + $::track_pitch * ($i + 1)}]]
}

# Run a vertical m1 stub from a terminal to its track, with its via
proc stub {name net x y} {
    if {![info exists ::track_y($name,$net)]} {
        error "channel $name has no track for $net"
    }
    set ty $::track_y($name,$net)
    set x [q $x]
    set half [expr {$::stub_width / 2.0}]
    set end [expr {$ty > $y ? $ty + 0.18 : $ty - 0.18}]
    rect m1 [expr {$x - $half}] $y [expr {$x + $half}] $end
    set low [expr {min($y, $end)}]
    set high [expr {max($y, $end)}]
    foreach other $::channel_stubs($name) {
        lassign $other onet ox oy0 oy1
        if {$onet ne $net && abs($ox - $x) < 0.5 && $low < $oy1 + 0.2 && $high > $oy0 - 0.2} {
            error "stubs of $net and $onet collide in channel $name at x = $x"
        }
    }
    lappend ::channel_stubs($name) [list $net $x $low $high]
    contact via1 $x $ty
    track $net $ty $x
}

# Draw a tap ring on its centre line
proc ring {type x0 y0 x1 y1} {
    if {$type eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    set h 0.085
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect $diff [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
        rect $cont [expr {$a + 0.4}] [expr {$b - $h}] [expr {$c - 0.4}] [expr {$d + $h}]
        rect li [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
    }
    foreach {a b c d} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect $diff [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
        rect $cont [expr {$a - $h}] [expr {$b + 0.4}] [expr {$c + $h}] [expr {$d - 0.4}]
        rect li [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
    }
}

# Draw a tap strip across a block, joined to its ring at both ends
proc tap_strip {type x0 x1 y} {
    if {$type eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect $cont [expr {$x0 + 0.4}] [expr {$y - 0.085}] [expr {$x1 - 0.4}] [expr {$y + 0.085}]
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
}

# Note a ring side, tied later to each track of the ring's net across it
set ring_sides {}
proc ring_side {net x y0 y1} {
    lappend ::ring_sides [list $net $x $y0 $y1]
}

# Read a finger's width and a length from the size table
proc finger_width {name} {
    set d [dict get $::size $name]
    return [expr {[dict get $d w] / [dict get $d nf]}]
}

proc length {name} {
    return [dict get $::size $name l]
}

# Start the cell, in microns on the internal grid
drc off
units microns
snap internal
cellname rename (UNNAMED) lpf_bias_core

# Check the patterns against the finger counts
set mirror_nf [dict get $size mirror nf]
foreach name [dict keys $mirror_drain] {
    set count 0
    foreach row $mirror_rows {
        foreach entry $row {
            if {$entry eq $name} {incr count 2}
        }
    }
    if {$count != $mirror_nf} {
        error "mirror pattern gives $name $count fingers, the table $mirror_nf"
    }
}
set switch_nf [dict get $size switch nf]

# Make the generator cells
set mirror_fingers [expr {2 * [llength [lindex $mirror_rows 0]] + 2}]
set mirror_w [finger_width mirror]
set mirror_l [length mirror]
set cell_bottom [device sky130_fd_pr__nfet_01v8_lvt [list w [finger_width unit_bottom] l [length unit_bottom] nf 1 topc 0 botc 1]]
set cell_top [device sky130_fd_pr__nfet_01v8_lvt [list w [finger_width unit_top] l [length unit_top] nf 1 topc 1 botc 0]]
set cell_sense [device sky130_fd_pr__nfet_01v8_lvt [list w [finger_width sense] l [length sense] nf 1 topc 0 botc 1]]
set cell_injector [device sky130_fd_pr__nfet_01v8 [list w [finger_width injector] l [length injector] nf 1 topc 0 botc 1]]
set cell_mirror_up [device sky130_fd_pr__pfet_01v8_lvt [list w $mirror_w l $mirror_l nf $mirror_fingers topc 1 botc 0]]
set cell_mirror_down [device sky130_fd_pr__pfet_01v8_lvt [list w $mirror_w l $mirror_l nf $mirror_fingers topc 0 botc 1]]
set cell_cascode [device sky130_fd_pr__pfet_01v8_lvt [list w [finger_width cascode] l [length cascode] nf 1 topc 1 botc 0]]
set cell_diode [device sky130_fd_pr__pfet_01v8_lvt [list w [finger_width bias_diode] l [length bias_diode] nf 1 topc 1 botc 0]]
set cell_pullup [device sky130_fd_pr__pfet_01v8 [list w [finger_width pullup] l [length pullup] nf $pullup_count topc 0 botc 1]]
set cell_switch [device sky130_fd_pr__nfet_01v8 [list w [finger_width switch] l [length switch] nf $switch_nf]]
set strip_count [llength $resistor_order]
set strip_total [expr {$strip_count + 2 * $resistor_dummies}]
set strip_w [dict get $size strip w]
set cell_strips [device sky130_fd_pr__res_high_po_0p69 [list w $strip_w l [dict get $size strip l] nx $strip_total]]

# ---------------------------------------------------------------------------
# Trim resistor and switches

# Walk the string segment by segment, each segment's strips left to right.
# String strip i runs up when i is even, so junction i lies at the top when
# i is even. Neighbouring strips join by an m1 jumper, others by a track.
set chain {}
set junction_net {}
foreach {segment count net} $resistor_segments {
    set places [lsearch -all $resistor_order $segment]
    if {[llength $places] != $count} {
        error "resistor order holds [llength $places] strips of $segment, the string $count"
    }
    lappend chain {*}$places
    dict set junction_net [expr {[llength $chain] - 1}] $net
}
if {[llength $chain] != $strip_count} {
    error "resistor order holds strips of no segment"
}
set bottom_nets {rs vss}
set top_nets {vss}
set junctions {}
for {set i 0} {$i < $strip_count} {incr i} {
    set side [expr {$i % 2 == 0 ? "top" : "bottom"}]
    set here [lindex $chain $i]
    set net [expr {[dict exists $junction_net $i] ? [dict get $junction_net $i] : ""}]
    if {$i == $strip_count - 1} {
        lappend junctions [list $side $net $here {}]
    } else {
        set there [lindex $chain [expr {$i + 1}]]
        if {$net eq "" && abs($there - $here) != 1} {set net string$i}
        lappend junctions [list $side $net $here $there]
    }
    if {$net ne ""} {
        if {$side eq "top"} {lappend top_nets $net} else {lappend bottom_nets $net}
    }
}
set bottom_nets [lsort -unique $bottom_nets]
set top_nets [lsort -unique $top_nets]

set ring_y0 0.0
set y [channel resistor_bottom [expr {$ring_y0 + $ring_clearance}] $bottom_nets]
set strips [place $cell_strips [expr {-[width_of $cell_strips] / 2.0}] $y]
set sx0 [dict get $strips x0]
set sy0 [dict get $strips y0]
set sx1 [dict get $strips x1]
set sy1 [dict get $strips y1]
set y [channel resistor_top $sy1 $top_nets]

# Find strip centres and end pads from the array's width
set strip_pitch [expr {($sx1 - $sx0 - $strip_w) / ($strip_total - 1)}]
proc strip_x {place} {
    return [q [expr {$::sx0 + $::strip_w / 2.0 + ($place + $::resistor_dummies) * $::strip_pitch}]]
}
set pad_half [expr {$strip_w / 2.0 - 0.05}]
set pad_end(top) [expr {$sy1 - 0.3}]
set pad_end(bottom) [expr {$sy0 + 0.3}]
set channel_of(top) resistor_top
set channel_of(bottom) resistor_bottom

# Tie both pads of every dummy strip to vss
for {set d 1} {$d <= $resistor_dummies} {incr d} {
    foreach place [list [expr {-$d}] [expr {$strip_count - 1 + $d}]] {
        stub resistor_bottom vss [strip_x $place] $pad_end(bottom)
        stub resistor_top vss [strip_x $place] $pad_end(top)
    }
}
stub resistor_bottom rs [strip_x [lindex $chain 0]] $pad_end(bottom)
foreach item $junctions {
    lassign $item side net here there
    set x [strip_x $here]
    if {$there eq ""} {
        stub $channel_of($side) $net $x $pad_end($side)
    } elseif {abs($there - $here) == 1} {
        set other [strip_x $there]
        set edge [expr {$side eq "top" ? $sy1 - 0.03 : $sy0 + 0.03}]
        set inner [expr {$side eq "top" ? $sy1 - 0.63 : $sy0 + 0.63}]
        rect m1 [expr {min($x, $other) - $pad_half}] $inner [expr {max($x, $other) + $pad_half}] $edge
        if {$net ne ""} {
            stub $channel_of($side) $net [expr {($x + $other) / 2.0}] $pad_end($side)
        }
    } else {
        stub $channel_of($side) $net $x $pad_end($side)
        stub $channel_of($side) $net [strip_x $there] $pad_end($side)
    }
}

# Place the switches: tracks over the fingers carry both ends, and a link
# left of each switch joins its two gate rows and rises to its trim track
set over_nets {}
foreach name $switch_row {
    foreach net [lrange [dict get $switch_nets $name] 0 1] {
        if {[lsearch $over_nets $net] < 0} {lappend over_nets $net}
    }
}
set switch_width [width_of $cell_switch]
set switch_gap 2.0
set row_width [expr {[llength $switch_row] * ($switch_width + $switch_gap)}]
set x [expr {-$row_width / 2.0 + $switch_gap}]
set links {}
foreach name $switch_row {
    lassign [dict get $switch_nets $name] even odd gate
    set s [place $cell_switch $x $y]
    set sx [dict get $s strips]
    set d0 [dict get $s d0]
    set d1 [dict get $s d1]
    set over_pitch [expr {($d1 - $d0 - 1.0) / ([llength $over_nets] - 1)}]
    if {$over_pitch < 0.7} {
        error "switch fingers of [format %.2f [expr {$d1 - $d0}]] um are too short for [llength $over_nets] tracks"
    }
    for {set k 0} {$k <= $switch_nf} {incr k} {
        set net [expr {$k % 2 == 0 ? $even : $odd}]
        set ty [q [expr {$d1 - 0.5 - [lsearch $over_nets $net] * $over_pitch}]]
        contact via1 [lindex $sx $k] $ty
        track $net $ty [lindex $sx $k]
    }
    set link [expr {[lindex $sx 0] - 0.6}]
    gate_bus [dict get $s bottom] $link [lindex [dict get $s bottom_x] 1]
    gate_bus [dict get $s top] $link [lindex [dict get $s top_x] 1]
    lappend links [list $gate $link [dict get $s bottom]]
    set switch_top [dict get $s y1]
    set x [expr {$x + $switch_width + $switch_gap}]
}
set y [channel trim $switch_top {trim0 trim1 trim2 trim3}]
foreach item $links {
    lassign $item gate link bottom_gate
    stub trim $gate $link [expr {$bottom_gate - 0.115}]
}
set ring_y1 [expr {$y + 0.2}]
set ring_x0 [expr {min($sx0, -$row_width / 2.0 + $switch_gap - 0.6) - $ring_clearance}]
set ring_x1 [expr {max($sx1, $row_width / 2.0) + $ring_clearance}]
ring p $ring_x0 $ring_y0 $ring_x1 $ring_y1
ring_side vss $ring_x1 $ring_y0 $ring_y1
set block_top $ring_y1
set right_edge $ring_x1

# ---------------------------------------------------------------------------
# Reference units, start-up sense and injector

set column_pitch [expr {max([width_of $cell_bottom], [width_of $cell_top]) + 1.2}]
set columns [llength $reference_columns]
set ring_y0 [expr {$block_top + 3.0}]
set bottom_y0 [expr {$ring_y0 + $ring_clearance}]
set bottom_gate [expr {$bottom_y0 + [gate_offset $cell_bottom bottom]}]

# Place the sense and injector devices right of the array, gates level with the units
set x [expr {($columns / 2.0) * $column_pitch + 0.4}]
set small {}
set bottom_top [expr {$bottom_y0 + [height_of $cell_bottom]}]
foreach {cell left right gate} [list $cell_sense sense vss vbn $cell_injector vdd vbn sense] {
    set s [place $cell $x [expr {$bottom_gate - [gate_offset $cell bottom]}]]
    lappend small [list $s $left $right $gate]
    set bottom_top [expr {max($bottom_top, [dict get $s y1])}]
    set x [expr {[dict get $s x1] + 1.5}]
}
set small_right [expr {$x - 1.5}]

set channel_y0 $bottom_top
set top_y0 [channel reference $channel_y0 {rs vss sense vdd vbn vbp vbpc}]
set jog_y [expr {($channel_y0 + $top_y0) / 2.0}]
set half [expr {$stub_width / 2.0}]

foreach item $small {
    lassign $item s left right gate
    lassign [dict get $s strips] sl sr
    stub reference $left $sl [expr {[dict get $s d1] - 0.2}]
    stub reference $right $sr [expr {[dict get $s d1] - 0.2}]
}

set first_active -1
for {set k 0} {$k < $columns} {incr k} {
    set name [lindex $reference_columns $k]
    lassign [dict get $unit_nets $name] source drain
    set xc [expr {($k - ($columns - 1) / 2.0) * $column_pitch}]
    set b [place $cell_bottom [expr {$xc - [width_of $cell_bottom] / 2.0}] $bottom_y0]
    set t [place $cell_top [expr {$xc - [width_of $cell_top] / 2.0}] $top_y0]
    set unit_bottom($k) $b
    set unit_top($k) $t
    lassign [dict get $b strips] bl br
    lassign [dict get $t strips] tl tr
    set bfrom [expr {[dict get $b d1] - 0.2}]
    set tfrom [expr {[dict get $t d0] + 0.2}]
    if {$name eq "dummy"} {
        foreach x [list $bl $br] {stub reference vss $x $bfrom}
        foreach x [list $tl $tr] {stub reference vss $x $tfrom}
        continue
    }
    if {$first_active < 0} {set first_active $k}
    set last_active $k
    stub reference $source $br $bfrom
    stub reference $drain $tr $tfrom
    rect m1 [expr {$bl - $half}] $bfrom [expr {$bl + $half}] [expr {$jog_y + $half}]
    rect m1 $bl [expr {$jog_y - $half}] $tl [expr {$jog_y + $half}]
    rect m1 [expr {$tl - $half}] [expr {$jog_y - $half}] [expr {$tl + $half}] $tfrom
}
set top_gate [dict get $unit_top($first_active) top]

# Draw the gate rows, and the vbn link in the gap right of M1
gate_bus $bottom_gate [lindex [dict get $unit_bottom($first_active) bottom_x] 0] [lindex [dict get $unit_bottom($last_active) bottom_x] 1]
gate_bus $top_gate [lindex [dict get $unit_top($first_active) top_x] 0] [lindex [dict get $unit_top($last_active) top_x] 1]
set m1_column [lsearch $reference_columns M1]
set link [expr {([lindex [dict get $unit_bottom($m1_column) strips] end] + [lindex [dict get $unit_bottom([expr {$m1_column + 1}]) strips] 0]) / 2.0}]
rect m1 [expr {$link - $half}] [expr {$bottom_gate - 0.115}] [expr {$link + $half}] [expr {$top_gate + 0.115}]
contact via1 $link $track_y(reference,vbn)
track vbn $track_y(reference,vbn) $link

# Join the sense gate to the bottom gate row over the dummy, and run the
# injector gate to the sense spine
set gap_x [expr {([lindex [dict get $unit_bottom($last_active) strips] 0] + [lindex [dict get $unit_bottom([expr {$last_active - 1}]) strips] end]) / 2.0}]
lassign [lindex $small 0] sense
lassign [lindex $small 1] injector
set sense_x [expr {([dict get $sense x0] + [dict get $sense x1]) / 2.0}]
set injector_x [expr {([dict get $injector x0] + [dict get $injector x1]) / 2.0}]
contact via1h $gap_x $bottom_gate
contact via1h $sense_x [dict get $sense bottom]
rect m2 $gap_x [expr {$bottom_gate - 0.2}] $sense_x [expr {$bottom_gate + 0.2}]
contact via1h $injector_x [dict get $injector bottom]
track sense [dict get $injector bottom] $injector_x

# Draw the ring and tie the dummies' gates to it
set ring_y1 [expr {[dict get $unit_top(0) y1] + $ring_clearance}]
set ring_x0 [expr {[dict get $unit_bottom(0) x0] - $ring_clearance}]
set ring_x1 [expr {$small_right + $ring_clearance}]
for {set k 0} {$k < $columns} {incr k} {
    if {[lindex $reference_columns $k] ne "dummy"} continue
    lassign [dict get $unit_bottom($k) bottom_x] a c
    rect m1 $a [expr {$ring_y0 - 0.115}] $c [expr {$bottom_gate + 0.115}]
    contact mcon [expr {$a + ($c - $a) / 4.0}] $ring_y0
    contact mcon [expr {$c - ($c - $a) / 4.0}] $ring_y0
    lassign [dict get $unit_top($k) top_x] a c
    rect m1 $a [expr {$top_gate - 0.115}] $c [expr {$ring_y1 + 0.115}]
    contact mcon [expr {$a + ($c - $a) / 4.0}] $ring_y1
    contact mcon [expr {$c - ($c - $a) / 4.0}] $ring_y1
}
ring p $ring_x0 $ring_y0 $ring_x1 $ring_y1
ring_side vss $ring_x1 $ring_y0 $ring_y1
set block_top $ring_y1
set right_edge [expr {max($right_edge, $ring_x1)}]

# ---------------------------------------------------------------------------
# PMOS mirrors, cascodes and start-up pull-ups in one n-well

set ring_y0 [expr {$block_top + 3.5}]
set pullup [place $cell_pullup [expr {-[width_of $cell_pullup] / 2.0}] [expr {$ring_y0 + $ring_clearance}]]
set pullup_strips [dict get $pullup strips]
lassign [dict get $pullup bottom_x] gx0 gx1
gate_bus [dict get $pullup bottom] $gx0 [expr {$gx1 + 0.8}]
contact via1h [expr {$gx1 + 0.6}] [dict get $pullup bottom]
track vss [dict get $pullup bottom] [expr {$gx1 + 0.6}]

set cascode_channel {sense vdd}
foreach name $cascode_row {
    foreach net [dict get $cascode_nets $name] {
        if {[lsearch $cascode_channel $net] < 0} {lappend cascode_channel $net}
    }
}
set y [channel cascode [dict get $pullup y1] $cascode_channel]
stub cascode vdd [lindex $pullup_strips 0] [expr {[dict get $pullup d1] - 0.2}]
stub cascode sense [lindex $pullup_strips end] [expr {[dict get $pullup d1] - 0.2}]

# Place the cascode row, gates up and level with each other
set total 0.0
set gate_level 0.0
foreach name $cascode_row {
    set cell [expr {$name eq "MPB" ? $cell_diode : $cell_cascode}]
    set total [expr {$total + [width_of $cell] + 1.2}]
    set gate_level [expr {max($gate_level, [gate_offset $cell top])}]
}
set gate_level [expr {$y + $gate_level}]
set x [expr {-$total / 2.0}]
set cascode_top $y
set cascode_x {}
foreach name $cascode_row {
    set cell [expr {$name eq "MPB" ? $cell_diode : $cell_cascode}]
    set c [place $cell $x [expr {$gate_level - [gate_offset $cell top]}]]
    lassign [dict get $c strips] sl sr
    lassign [dict get $cascode_nets $name] left right
    stub cascode $left $sl [expr {[dict get $c d0] + 0.2}]
    stub cascode $right $sr [expr {[dict get $c d0] + 0.2}]
    lappend cascode_x {*}[dict get $c top_x]
    set cascode_top [expr {max($cascode_top, [dict get $c y1])}]
    set x [expr {[dict get $c x1] + 1.2}]
}
set gx0 [lindex [lsort -real $cascode_x] 0]
set gx1 [lindex [lsort -real $cascode_x] end]
gate_bus $gate_level $gx0 [expr {$gx1 + 0.8}]
contact via1h [expr {$gx1 + 0.6}] $gate_level
track vbpc $gate_level [expr {$gx1 + 0.6}]
set tap_lower [expr {$cascode_top + 1.0}]

# Place the mirror rows: rows 1 and 2 share one channel, rows 3 and 4 the
# other, and the lower row of each pair is shifted half a strip so that the
# stubs of the two rows interleave
set mirror_width [width_of $cell_mirror_up]
set mirror_height [height_of $cell_mirror_up]
proc mirror_row {row cell side x y name} {
    set m [place $cell $x $y]
    set sx [dict get $m strips]
    set d0 [dict get $m d0]
    set d1 [dict get $m d1]
    set from [expr {$side eq "top" ? $d0 + 0.2 : $d1 - 0.2}]
    set fingers [expr {[llength $sx] - 1}]
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$k % 2 == 1 || $k == 0 || $k == $fingers} {
            set net vdd
        } else {
            set net [dict get $::mirror_drain [lindex $row [expr {$k / 2 - 1}]]]
        }
        stub $name $net [lindex $sx $k] $from
    }

    # Tap the bus over the inner fingers at the last inner finger
    set gy [dict get $m $side]
    set finger_half [expr {([dict get $m pitch] - 0.29) / 2.0 - 0.08}]
    set first [expr {([lindex $sx 1] + [lindex $sx 2]) / 2.0}]
    set last [expr {([lindex $sx end-2] + [lindex $sx end-1]) / 2.0}]
    gate_bus $gy [expr {$first - $finger_half}] [expr {$last + $finger_half}]
    contact via1h $last $gy
    track vbp $gy $last

    # Tie the gate of each end finger, a dummy, to its own vdd strip
    foreach strip [list [lindex $sx 0] [lindex $sx end]] toward {1 -1} {
        set inner [expr {$strip + $toward * 0.6}]
        if {$side eq "top"} {
            rect m1 [expr {$strip - $toward * 0.13}] [expr {$d1 - 0.3}] $inner [expr {$gy + 0.115}]
        } else {
            rect m1 [expr {$strip - $toward * 0.13}] [expr {$gy - 0.115}] $inner [expr {$d0 + 0.3}]
        }
    }
    return $m
}
set mirror_nets {vdd ref1 ref2 out1 out2}
set mirror_x [expr {-$mirror_width / 2.0}]
set shift [expr {([lindex [dict get $geometry($cell_mirror_up) cont] 2] - [lindex [dict get $geometry($cell_mirror_up) cont] 0] - 0.17) / $mirror_fingers / 2.0}]
set y [expr {$tap_lower + 1.0}]
set y_next [channel lower [expr {$y + $mirror_height}] $mirror_nets]
set row4 [mirror_row [lindex $mirror_rows 3] $cell_mirror_down bottom [expr {$mirror_x + $shift}] $y lower]
set row3 [mirror_row [lindex $mirror_rows 2] $cell_mirror_up top $mirror_x $y_next lower]
set tap_upper [expr {[dict get $row3 y1] + 1.0}]
set y [expr {$tap_upper + 1.0}]
set y_next [channel upper [expr {$y + $mirror_height}] $mirror_nets]
set row2 [mirror_row [lindex $mirror_rows 1] $cell_mirror_down bottom [expr {$mirror_x + $shift}] $y upper]
set row1 [mirror_row [lindex $mirror_rows 0] $cell_mirror_up top $mirror_x $y_next upper]

# Draw the ring, two tap strips between the rows, and the well
set ring_y1 [expr {[dict get $row1 y1] + $ring_clearance}]
set ring_x0 [expr {min([dict get $pullup x0], $mirror_x) - $ring_clearance}]
set ring_x1 [expr {max([dict get $pullup x1] + 0.8, [dict get $row2 x1]) + $ring_clearance}]
ring n $ring_x0 $ring_y0 $ring_x1 $ring_y1
tap_strip n $ring_x0 $ring_x1 $tap_lower
tap_strip n $ring_x0 $ring_x1 $tap_upper
ring_side vdd $ring_x1 $ring_y0 $ring_y1
rect nwell [expr {$ring_x0 - 0.5}] [expr {$ring_y0 - 0.5}] [expr {$ring_x1 + 0.5}] [expr {$ring_y1 + 0.5}]
set right_edge [expr {max($right_edge, $ring_x1)}]

# ---------------------------------------------------------------------------
# Give one m3 spine to each net that has tracks at more than one height or
# a label, sharing columns between nets whose spans do not meet
set spans {}
foreach item $tracks {
    lassign $item net ty tx
    if {![dict exists $spans $net]} {dict set spans $net [list $ty $ty]}
    lassign [dict get $spans $net] lo hi
    dict set spans $net [list [expr {min($lo, $ty)}] [expr {max($hi, $ty)}]]
}
set order {}
dict for {net range} $spans {
    lassign $range lo hi
    if {$lo == $hi && [lsearch $labelled $net] < 0} continue
    lappend order [list $net $lo $hi]
}
set column_ends {}
set spine_x0 [expr {$right_edge + 1.5}]
foreach item [lsort -real -index 1 $order] {
    lassign $item net lo hi
    set middle [expr {($lo + $hi) / 2.0}]
    set lo [expr {min($lo, $middle - 0.6)}]
    set hi [expr {max($hi, $middle + 0.6)}]
    set column 0
    while {$column < [llength $column_ends] && [lindex $column_ends $column] > $lo - 1.0} {incr column}
    if {$column == [llength $column_ends]} {lappend column_ends $hi} else {lset column_ends $column $hi}
    set spine($net) [q [expr {$spine_x0 + $column * $spine_pitch}]]
    rect m3 [expr {$spine($net) - 0.2}] [expr {$lo - 0.2}] [expr {$spine($net) + 0.2}] [expr {$hi + 0.2}]
    set span($net) [list $lo $hi]
}

# Run the tracks from their leftmost via to the spine, or between their vias
set reach {}
foreach item $tracks {
    lassign $item net ty tx
    set key [list $net $ty]
    if {![dict exists $reach $key]} {dict set reach $key [list $tx $tx]}
    lassign [dict get $reach $key] left right
    dict set reach $key [list [expr {min($left, $tx)}] [expr {max($right, $tx)}]]
}
dict for {key range} $reach {
    lassign $key net ty
    lassign $range left right
    if {[info exists spine($net)]} {
        set right $spine($net)
        contact via2 $right $ty
    }
    rect m2 [expr {$left - 0.2}] [expr {$ty - 0.2}] [expr {$right + 0.2}] [expr {$ty + 0.2}]
    foreach side $ring_sides {
        lassign $side ring_net rx ry0 ry1
        if {$ring_net eq $net && $ty > $ry0 && $ty < $ry1 && $left < $rx && $right > $rx} {
            contact via1h $rx $ty
            contact mcon $rx $ty
        }
    }
}

# Label the spines
foreach net $labelled {
    lassign $span($net) lo hi
    set ly [q [expr {($lo + $hi) / 2.0}]]
    box $spine($net) $ly $spine($net) $ly
    label $net c metal3
}

paint_contacts

# Write the cell
select top cell
lassign [select bbox] x0 y0 x1 y1
puts [format "lpf_bias_core: %.2f um by %.2f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
file mkdir build/layout
gds write build/layout/lpf_bias_core.gds
quit -noprompt
