# lynsa_core drawn with plain Magic boxes on sky130A
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lynsa_core.tcl
# Writes $env(LAYOUT_OUT) (default build/layout/lynsa_core.gds).

# Device sizes, as in the core schematic
set up2_w 6
set up2_l 0.15
set up2_nf 2
set up_w 6
set up_l 0.15
set up_nf 2
set ground_w 2
set ground_l 0.15
set ground_nf 1
set cu_side 2.6

# Routing (um)
set track_pitch 0.8
set track_width 0.14
set slots 5
set strap_width 0.5
set channel_margin 0.3
set band_margin 0.5
set output [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/lynsa_core.gds"}]

# Units as {bit, lower column, lower rows, upper column, upper rows, band,
# slot in the lower channel, slot in the upper channel}. Each unary unit is a
# vertical domino of two cells and its point image. Columns 2j and 2j+1 face
# channel j, whose slots hold three tracks each. A unit climbs its lower
# channel from the pin, crosses in its band (the gap above that row) and
# reaches its upper cells in the other channel. Band 7 lies above the array
# and band -1 under the bottom ring. Slots that a unit leaves below are
# reused above, and in every row the left cell's unit lies left of the right
# cell's unit, so the taps of the two never meet.
set units {
    {2  0 {2 3} 7 {4 5} 2 0 4}
    {3  1 {2 3} 6 {4 5} 2 4 0}
    {4  2 {2 3} 5 {4 5} 3 0 4}
    {5  3 {2 3} 4 {4 5} 3 4 0}
    {6  5 {2 3} 2 {4 5} 4 3 0}
    {7  6 {2 3} 1 {4 5} 3 2 4}
    {8  7 {2 3} 0 {4 5} 3 3 0}
    {9  0 {0 1} 7 {6 7} 7 2 4}
    {10 1 {0 1} 6 {6 7} 7 3 0}
    {11 2 {0 1} 5 {6 7} 7 2 4}
    {12 3 {0 1} 4 {6 7} 7 3 0}
    {13 4 {0 1} 3 {6 7} 7 2 4}
    {14 5 {0 1} 2 {6 7} -1 4 1}
    {15 6 {0 1} 1 {6 7} 7 1 4}
    {16 7 {0 1} 0 {6 7} -1 4 1}
    {1  4 {2}   3 {5}   4 1 4}
    {0  4 {3}   {} {}   {} 0 {}}
}
set dummy_site {4 3}

# Painting helpers
proc q {um} { return [expr {int(round($um / 0.005))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]] [q [expr {min($y1,$y2)}]] [q [expr {max($x1,$x2)}]] [q [expr {max($y1,$y2)}]]
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

proc pin {name layer x y {port 1}} {
    centred $layer $x $y 0.1 0.1
    label $name c $layer
    if {$port} { port make }
}

proc via1 {x y} {
    centred via1 $x $y 0.26 0.26
    centred m1 $x $y 0.32 0.26
    centred m2 $x $y 0.26 0.32
}

proc via2 {x y} {
    centred via2 $x $y 0.28 0.28
    centred m2 $x $y 0.28 0.37
    centred m3 $x $y 0.33 0.33
}

proc via3 {x y} {
    centred via3 $x $y 0.32 0.32
    centred m3 $x $y 0.32 0.38
    centred m4 $x $y 0.33 0.33
}

# Cell frame: a cell is drawn in its own coordinates with the channel at
# negative x, and even columns are mirrored so that they face the channel on
# their right.
proc place {column row} {
    global ox oy fx gate_end row_y
    set ox $gate_end($column)
    set oy $row_y($row)
    set fx [expr {$column % 2 == 0 ? -1 : 1}]
}

proc lx {x} { global ox fx; return [expr {$ox + $fx * $x}] }
proc ly {y} { global oy; return [expr {$oy + $y}] }
proc lrect {layer x1 y1 x2 y2} { rect $layer [lx $x1] [ly $y1] [lx $x2] [ly $y2] }
proc lcentred {layer x y w h} { centred $layer [lx $x] [ly $y] $w $h }

# Wires counted for equal length
proc wire {net layer x1 y1 x2 y2} {
    global wire_length track_width
    set h [expr {$track_width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    if {![info exists wire_length($net)]} { set wire_length($net) 0.0 }
    set wire_length($net) [expr {$wire_length($net) + abs($x2 - $x1) + abs($y2 - $y1)}]
}

# Transistor with horizontal fingers from its diffusion's lower edge. The
# gates join in a poly bar at x 0 to 0.33, whose contact faces the channel.
proc fet {gate diff contact y w l nf} {
    global diffusion_x
    set finger [expr {$w / double($nf)}]
    set pitch [expr {$l + 0.29}]
    set x1 $diffusion_x
    set x2 [expr {$x1 + $finger}]
    lrect $diff $x1 $y $x2 [expr {$y + $nf * $pitch + 0.29}]
    for {set k 0} {$k < $nf} {incr k} {
        set gy [expr {$y + 0.29 + $k * $pitch}]
        lrect $gate $x1 $gy $x2 [expr {$gy + $l}]
        lrect poly 0.33 $gy $x1 [expr {$gy + $l}]
        lrect poly $x2 $gy [expr {$x2 + 0.13}] [expr {$gy + $l}]
    }
    set first [expr {$y + 0.29 + $l / 2.0}]
    set last [expr {$first + ($nf - 1) * $pitch}]
    set pad [expr {($first + $last) / 2.0}]
    lrect poly 0 [expr {$first - 0.165}] 0.33 [expr {$last + 0.165}]
    lcentred pc 0.165 $pad 0.17 0.17
    lcentred li 0.165 $pad 0.17 0.33
    lcentred mcon 0.165 $pad 0.17 0.17
    lcentred m1 0.165 $pad 0.23 0.29
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sy [expr {$y + 0.145 + $k * $pitch}]
        lrect $contact [expr {$x1 + 0.06}] [expr {$sy - 0.085}] [expr {$x2 - 0.06}] [expr {$sy + 0.085}]
        lrect li [expr {$x1 - 0.02}] [expr {$sy - 0.085}] [expr {$x2 + 0.02}] [expr {$sy + 0.085}]
        lrect mcon [expr {$x1 + 0.06}] [expr {$sy - 0.085}] [expr {$x2 - 0.06}] [expr {$sy + 0.085}]
        lrect m1 $x1 [expr {$sy - 0.115}] $x2 [expr {$sy + 0.115}]
        lappend strips $sy
    }
    return [list $strips $x2]
}

# Strip k is on the plate when k is odd, on the supply when even
proc plate_strip {k} { return [expr {$k % 2 == 1}] }

proc tap {diff contact x y h} {
    lrect $diff $x $y [expr {$x + 0.41}] [expr {$y + $h}]
    lrect $contact [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 0.29}] [expr {$y + $h - 0.12}]
    lrect li [expr {$x + 0.12}] [expr {$y + 0.04}] [expr {$x + 0.29}] [expr {$y + $h - 0.04}]
    lrect mcon [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 0.29}] [expr {$y + $h - 0.12}]
    lrect m1 [expr {$x + 0.09}] [expr {$y + 0.06}] [expr {$x + 0.32}] [expr {$y + $h - 0.06}]
}

# Cell geometry, local to a cell's gate end and lower edge
set diffusion_x 0.53
foreach {name w l nf} [list up2 $up2_w $up2_l $up2_nf up $up_w $up_l $up_nf ground $ground_w $ground_l $ground_nf] {
    set finger($name) [expr {$w / double($nf)}]
    set height($name) [expr {$nf * ($l + 0.29) + 0.29}]
}
set device_y(ground) 0.0
set device_y(up) [expr {$height(ground) + 0.27}]
set well_y [expr {$device_y(up) + $height(up) + 0.34}]
set device_y(up2) [expr {$well_y + 0.18}]
set block_height [expr {$device_y(up2) + $height(up2) + 0.18}]
set diffusion_end [expr {$diffusion_x + max($finger(up2), $finger(up), $finger(ground))}]
set ntap_x [expr {$diffusion_end + 0.3}]
set ntap_y [expr {$device_y(up) + $height(up) + 0.65}]
set ptap_x [expr {$diffusion_x + $finger(ground) + 0.3}]
set block_width [expr {max($ntap_x + 0.59, $ptap_x + 0.61)}]

# Column straps in metal 2 cross the strips. VSS and the plate bar must lie
# over the ground switch, the shortest.
set strap_x(VSS) [expr {$diffusion_x + 0.07 + $strap_width / 2.0}]
set plate_x [expr {$strap_x(VSS) + $strap_width / 2.0 + 0.37}]
set strap_x(VDD) [expr {$plate_x + 0.33 + $strap_width / 2.0}]
set strap_x(VDD2) [expr {$diffusion_end - 0.05 - $strap_width / 2.0}]
set top_x [expr {($strap_x(VDD) + $strap_x(VDD2)) / 2.0}]
if {$plate_x + 0.18 > $diffusion_x + $finger(ground)} {
    error "the ground switch is too short to reach the plate bar"
}
if {$strap_x(VDD2) - $strap_x(VDD) < $strap_width + 0.14} {
    error "the VDD and VDD2 straps overlap"
}

# Cu over the switches. The plate via sits above the Cu, at least 0.1 um clear
# of the MIM (capm.8), and the Cu clears the back-to-back neighbour's plate by
# 1.34 um (capm.11).
set cu_right [expr {$block_width - 0.52}]
set cu_left [expr {$cu_right - $cu_side}]
set cu_bottom [expr {$block_height - 0.6 - $cu_side}]
set cu_top [expr {$cu_bottom + $cu_side}]
set plate_via_y [expr {$cu_top + 0.32}]
set plate_left [expr {min($cu_left - 0.14, $plate_x - 0.165)}]
set plate_right [expr {$cu_right + 0.14}]
set plate_bottom [expr {$cu_bottom - 0.14}]
set plate_top [expr {$plate_via_y + 0.22}]
set back_gap 0.5
set band_minimum [expr {max($plate_top + 1.2 - $plate_bottom, $plate_top + 1.34 - $cu_bottom) - $block_height}]

# Gate taps, and the order of a unit's three tracks in a channel (left to
# right) and in a band (bottom to top). GP runs between GV and GN, which
# swing in opposite directions in VDD mode.
set gate_nets {GV GP GN}
set gate_device {GP up2 GV up GN ground}
array set channel_order {GV 0 GP 1 GN 2}
array set band_order {GN 0 GV 1 GP 2}
foreach net $gate_nets {
    set device [dict get $gate_device $net]
    set tap_y($net) [expr {$device_y($device) + 0.29 + ([set ${device}_nf] - 1) * ([set ${device}_l] + 0.29) / 2.0 + [set ${device}_l] / 2.0}]
}

# Bands, the gaps above rows 0 to 7, each as tall as its bars need
foreach unit $units {
    set band [lindex $unit 5]
    if {$band ne ""} { lappend band_units($band) $unit }
}
for {set b -1} {$b <= 7} {incr b} {
    set bars($b) [expr {[info exists band_units($b)] ? [llength $band_units($b)] : 0}]
    set band_height($b) $band_minimum
    if {$bars($b) && $b >= 0 && $b < 7} {
        set band_height($b) [expr {max($band_minimum, 2 * $band_margin + (3 * $bars($b) - 1) * $track_pitch)}]
    }
}
if {$band_height(2) != $band_height(4) || $band_height(1) != $band_height(5) || $band_height(0) != $band_height(6)} {
    error "the bands are not symmetric about the centre, so the quads are not"
}

# Rows -1 and 8 and columns -1 and 8 are the ring
set row_y(-1) 0.6
for {set r 0} {$r <= 8} {incr r} {
    set row_y($r) [expr {$row_y([expr {$r - 1}]) + $block_height + $band_height([expr {$r - 1}])}]
}
set channel_width [expr {2 * $channel_margin + (3 * $slots - 1) * $track_pitch}]
set gate_end(-1) 0.0
for {set c 0} {$c <= 8} {incr c} {
    set step [expr {$c % 2 == 0 ? 2 * $block_width + $back_gap : $channel_width}]
    set gate_end($c) [expr {$gate_end([expr {$c - 1}]) + $step}]
}

proc track_x {channel slot net} {
    global gate_end channel_margin track_pitch channel_order
    return [expr {$gate_end([expr {2 * $channel}]) + $channel_margin + (3 * $slot + $channel_order($net)) * $track_pitch}]
}

# Band rows: units with longer bars lie lower
set top_bars_y [expr {$row_y(7) + $block_height + 1.4}]
set bottom_bars_y 0.5
foreach b [array names band_units] {
    set order {}
    foreach unit $band_units($b) {
        lassign $unit bit low_column low_rows up_column up_rows band low_slot up_slot
        set span [expr {abs([track_x [expr {$up_column / 2}] $up_slot GP] - [track_x [expr {$low_column / 2}] $low_slot GP])}]
        lappend order [list [expr {-$span}] $bit]
    }
    set m 0
    foreach entry [lsort -index 0 -real [lsort -index 1 -integer $order]] {
        set bar_slot([lindex $entry 1]) $m
        incr m
    }
}

proc bar_y {band bit net} {
    global row_y block_height band_margin track_pitch bar_slot band_order top_bars_y bottom_bars_y
    switch -- $band {
        -1 { set base $bottom_bars_y }
        7 { set base $top_bars_y }
        default { set base [expr {$row_y($band) + $block_height + $band_margin}] }
    }
    return [expr {$base + (3 * $bar_slot($bit) + $band_order($net)) * $track_pitch}]
}

# Cu with its plate in metal 3 and top plate under metal 4
proc cu {} {
    global cu_left cu_right cu_bottom cu_top plate_left plate_right plate_bottom plate_top
    lrect m3 $plate_left $plate_bottom $plate_right $plate_top
    lrect mimcap $cu_left $cu_bottom $cu_right $cu_top
    lrect mimcc [expr {$cu_left + 0.2}] [expr {$cu_bottom + 0.2}] [expr {$cu_right - 0.2}] [expr {$cu_top - 0.2}]
    lrect m4 [expr {$cu_left + 0.195}] [expr {$cu_bottom + 0.195}] [expr {$cu_right - 0.195}] [expr {$cu_top - 0.195}]
}

# Dummy Cu with both plates joined, tied to the column's VSS strap unless on TOP
proc dummy {column row to_vss} {
    global plate_x plate_via_y cu_left cu_top strap_x
    place $column $row
    cu
    via3 [lx $plate_x] [ly $plate_via_y]
    lrect m4 [expr {min($plate_x - 0.165, $cu_left + 0.195)}] [expr {$cu_top - 0.195}] [expr {max($plate_x + 0.165, $cu_left + 0.6)}] [expr {$plate_via_y + 0.165}]
    if {$to_vss} {
        via2 [lx $plate_x] [ly $plate_via_y]
        lrect m2 $strap_x(VSS) [expr {$plate_via_y - 0.15}] $plate_x [expr {$plate_via_y + 0.15}]
    }
}

# One cell: Cu, its three switches, taps and plate bar
proc cell {index column row} {
    global up2_w up2_l up2_nf up_w up_l up_nf ground_w ground_l ground_nf
    global device_y diffusion_x ntap_x ntap_y ptap_x height well_y block_width block_height back_gap
    global strap_x plate_x plate_via_y
    place $column $row

    # Switches
    set device(up2) [fet pfet pdiff pdc $device_y(up2) $up2_w $up2_l $up2_nf]
    set device(up) [fet nfetlvt ndiff ndc $device_y(up) $up_w $up_l $up_nf]
    set device(ground) [fet nfet ndiff ndc $device_y(ground) $ground_w $ground_l $ground_nf]

    # Well and substrate ties
    lrect nwell [expr {$diffusion_x - 0.18}] $well_y [expr {$block_width + $back_gap / 2.0}] $block_height
    tap nsd nsc $ntap_x $ntap_y [expr {$device_y(up2) + $height(up2) - $ntap_y}]
    tap psd psc $ptap_x [expr {$device_y(ground) - 0.06}] 0.41

    # Strips to the straps and the plate bar
    set plate_strips {}
    foreach {name net} {up2 VDD2 up VDD ground VSS} {
        set end [lindex $device($name) 1]
        set k 0
        foreach sy [lindex $device($name) 0] {
            if {[plate_strip $k]} {
                lappend plate_strips $sy
                via1 [lx $plate_x] [ly $sy]
            } else {
                via1 [lx $strap_x($net)] [ly $sy]
                if {$net eq "VDD2"} { lrect m1 $end [expr {$sy - 0.115}] [expr {$ntap_x + 0.32}] [expr {$sy + 0.115}] }
                if {$net eq "VSS"} { lrect m1 $end [expr {$sy - 0.115}] [expr {$ptap_x + 0.32}] [expr {$sy + 0.115}] }
            }
            incr k
        }
    }

    # Plate: metal 2 bar over the strips, then via2 into the Cu's plate
    set low [tcl::mathfunc::min {*}$plate_strips]
    lrect m2 [expr {$plate_x - 0.13}] [expr {$low - 0.16}] [expr {$plate_x + 0.13}] $plate_via_y
    via2 [lx $plate_x] [ly $plate_via_y]
    cu
    pin "P\[$index\]" m2 [lx $plate_x] [ly $low] 0
}

# Gate stub of one cell to a channel track
proc stub {net column row x} {
    global tap_y
    place $column $row
    set y [ly $tap_y([lindex [split $net {[}] 0])]
    wire $net m1 [lx 0.165] $y $x $y
    via1 $x $y
}

# Array
load lynsa_core -silent
units internal

set index 0
foreach unit $units {
    lassign $unit bit low_column low_rows up_column up_rows
    set cells {}
    foreach r $low_rows { lappend cells [list $low_column $r] }
    foreach r $up_rows { lappend cells [list $up_column $r] }
    if {$bit == 0} { set cells_of(0) $cells; continue }
    if {$bit == 1} { set cells_of(1) $cells; continue }
    foreach site $cells {
        cell $index {*}$site
        incr index
    }
}
foreach bit {1 0} {
    foreach site $cells_of($bit) {
        cell $index {*}$site
        incr index
    }
}
dummy [lindex $dummy_site 1] [lindex $dummy_site 0] 0

# Ring of grounded dummies
for {set r -1} {$r <= 8} {incr r} {
    for {set c -1} {$c <= 8} {incr c} {
        if {$r == -1 || $r == 8 || $c == -1 || $c == 8} { dummy $c $r 1 }
    }
}

# Gate nets: a stub from every cell, the lower and upper tracks, and the bar
# between them in the unit's band. Pins sit at the bottom edge.
foreach unit $units {
    lassign $unit bit low_column low_rows up_column up_rows band low_slot up_slot
    foreach net $gate_nets {
        set name "$net\[$bit\]"
        set xl [track_x [expr {$low_column / 2}] $low_slot $net]
        set ys {}
        foreach r $low_rows {
            stub $name $low_column $r $xl
            lappend ys [expr {$row_y($r) + $tap_y($net)}]
        }
        if {$band ne ""} {
            set yb [bar_y $band $bit $net]
            set xu [track_x [expr {$up_column / 2}] $up_slot $net]
            lappend ys $yb
            wire $name m1 $xl $yb $xu $yb
            via1 $xl $yb
            via1 $xu $yb
            set upper [list $yb]
            foreach r $up_rows {
                stub $name $up_column $r $xu
                lappend upper [expr {$row_y($r) + $tap_y($net)}]
            }
            wire $name m2 $xu [tcl::mathfunc::min {*}$upper] $xu [tcl::mathfunc::max {*}$upper]
            set end($name) [list $xu $yb [expr {$xu > $xl ? 1 : -1}]]
        } else {
            set end($name) [list $xl [tcl::mathfunc::max {*}$ys] 0]
        }
        wire $name m2 $xl 0 $xl [tcl::mathfunc::max {*}$ys]
        pin $name m2 $xl 0.1
    }
}

# Equal length: the shorter nets of a unit run on past the far end of their
# bar, or for B0 past its top tap
foreach unit $units {
    set bit [lindex $unit 0]
    set longest 0.0
    foreach net $gate_nets { set longest [expr {max($longest, $wire_length($net\[$bit\]))}] }
    foreach net $gate_nets {
        set name "$net\[$bit\]"
        set extra [expr {$longest - $wire_length($name)}]
        if {$extra < 0.01} continue
        lassign $end($name) x y direction
        if {$direction == 0} {
            wire $name m2 $x $y $x [expr {$y + $extra}]
        } else {
            wire $name m1 $x $y [expr {$x + $direction * $extra}] $y
        }
    }
    puts [format "unit %2d: GP %.3f GV %.3f GN %.3f um" $bit $wire_length(GP\[$bit\]) $wire_length(GV\[$bit\]) $wire_length(GN\[$bit\])]
}

# Supply straps up every column to the collectors above the top bars
set collector_height 1.5
set collector_y(VSS) [expr {$top_bars_y + 3 * $bars(7) * $track_pitch + 0.6}]
set collector_y(VDD) [expr {$collector_y(VSS) + $collector_height + 0.5}]
set collector_y(VDD2) [expr {$collector_y(VDD) + $collector_height + 0.5}]
set left [expr {$gate_end(-1) + 0.3}]
set right [expr {$gate_end(8) - 0.3}]
foreach net {VSS VDD VDD2} {
    rect m3 $left $collector_y($net) $right [expr {$collector_y($net) + $collector_height}]
    pin $net m3 [expr {$left + 0.5}] [expr {$collector_y($net) + $collector_height / 2.0}]
}
for {set c -1} {$c <= 8} {incr c} {
    place $c 0
    set nets [expr {$c == -1 || $c == 8 ? {VSS} : {VSS VDD VDD2}}]
    foreach net $nets {
        set bottom [expr {$net eq "VSS" ? $row_y(-1) : $row_y(0)}]
        set x [lx $strap_x($net)]
        set top [expr {$collector_y($net) + $collector_height}]
        centred m2 $x [expr {($bottom + $top) / 2.0}] $strap_width [expr {$top - $bottom}]
        via2 $x [expr {$collector_y($net) + 0.45}]
        via2 $x [expr {$collector_y($net) + 1.05}]
    }
}

# TOP: a metal 4 column over the Cu of each column, joined above row 7 and
# taken out through the right ring column
set join_y [expr {$row_y(7) + $block_height + 0.6}]
for {set c 0} {$c < 8} {incr c} {
    place $c 0
    set x [lx $top_x]
    rect m4 [expr {$x - 0.25}] [expr {$row_y(0) + $cu_bottom + 0.3}] [expr {$x + 0.25}] [expr {$join_y + 0.3}]
}
place 0 0
rect m4 [expr {[lx $top_x] - 0.25}] [expr {$join_y - 0.3}] [expr {$gate_end(8) + 0.3}] [expr {$join_y + 0.3}]
pin TOP m4 [expr {$gate_end(8)}] $join_y

select top cell
puts "lynsa_core: [box size] internal units"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
