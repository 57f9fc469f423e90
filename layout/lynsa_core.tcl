# lynsa_core drawn with plain Magic boxes on sky130A
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lynsa_core.tcl
# Writes $env(LAYOUT_OUT) (default build/layout/lynsa_core.gds).

# Device sizes, as in the core schematic
set up2_w 7.2
set up2_l 0.15
set up2_nf 2
set up_w 8
set up_l 0.15
set up_nf 2
set ground_w 3
set ground_l 0.15
set ground_nf 1
set cu_side 2.6

# Unit placement, (row pair, column pair) of U0 to U14. Each quad holds the
# sites (p,q) (7-p,7-q) (7-p,q) (p,7-q), two point-symmetric pairs.
set quads {{3 2} {2 3} {2 2} {3 1} {1 3} {1 2} {2 1} {3 0} {0 3} {1 1} {2 0} {0 2} {1 0} {0 1} {0 0}}

# Rules and pitches (um)
set track_pitch 0.6
set track_width 0.2
set slots 5
set tracks [expr {3 * $slots}]
set strap_width 0.8
set strap_space 0.3
set tap_pitch 0.4
set link_pitch 0.6
set top_row_width 2.0
set top_column_width 1.0
set top_stem_width 4.0
set output [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/lynsa_core.gds"}]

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

proc mcon {x y h} {
    centred mcon $x $y 0.17 $h
    centred m1 $x $y 0.23 [expr {$h + 0.12}]
}

# Wires counted for equal length
proc wire {net layer width x1 y1 x2 y2} {
    global wire_length
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    if {$net ne ""} {
        if {![info exists wire_length($net)]} { set wire_length($net) 0.0 }
        set wire_length($net) [expr {$wire_length($net) + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
}

# Transistor from its diffusion corner, gates joined by a poly bar below
proc fet {gate diff contact x y w l nf} {
    set finger [expr {$w / double($nf)}]
    set pitch [expr {$l + 0.29}]
    rect $diff $x $y [expr {$x + $nf * $pitch + 0.29}] [expr {$y + $finger}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x + 0.29 + $k * $pitch}]
        rect $gate $gx $y [expr {$gx + $l}] [expr {$y + $finger}]
        rect poly $gx [expr {$y - 0.2}] [expr {$gx + $l}] $y
        rect poly $gx [expr {$y + $finger}] [expr {$gx + $l}] [expr {$y + $finger + 0.13}]
    }
    set first [expr {$x + 0.29 + $l / 2.0}]
    set last [expr {$first + ($nf - 1) * $pitch}]
    rect poly [expr {$first - 0.165}] [expr {$y - 0.53}] [expr {$last + 0.165}] [expr {$y - 0.2}]
    centred pc $first [expr {$y - 0.365}] 0.17 0.17
    centred li $first [expr {$y - 0.365}] 0.17 0.33
    mcon $first [expr {$y - 0.365}] 0.17
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + 0.145 + $k * $pitch}]
        rect $contact [expr {$sx - 0.085}] [expr {$y + 0.06}] [expr {$sx + 0.085}] [expr {$y + $finger - 0.06}]
        rect li [expr {$sx - 0.085}] [expr {$y - 0.02}] [expr {$sx + 0.085}] [expr {$y + $finger + 0.02}]
        mcon $sx [expr {$y + $finger / 2.0}] [expr {$finger - 0.12}]
    }
    return [list $first $pitch $finger]
}

# Source-drain strip k of a device at x
proc strip {x pitch k} { return [expr {$x + 0.145 + $k * $pitch}] }

# The plate is on strips where nf - k is odd, the supply on the others
proc plate_strip {nf k} { return [expr {($nf - $k) % 2 == 1}] }

proc tap {diff contact x y h} {
    rect $diff $x $y [expr {$x + 0.41}] [expr {$y + $h}]
    rect $contact [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 0.29}] [expr {$y + $h - 0.12}]
    rect li [expr {$x + 0.12}] [expr {$y + 0.04}] [expr {$x + 0.29}] [expr {$y + $h - 0.04}]
    mcon [expr {$x + 0.205}] [expr {$y + $h / 2.0}] [expr {$h - 0.24}]
    return [expr {$x + 0.205}]
}

# Site geometry, local to a site's lower-left corner
set channel [expr {$tracks * $track_pitch}]
set device_x [expr {$channel + 0.4}]
set diffusion_y 2.0
foreach {name w l nf} [list up2 $up2_w $up2_l $up2_nf up $up_w $up_l $up_nf ground $ground_w $ground_l $ground_nf] {
    set finger($name) [expr {$w / double($nf)}]
    set width($name) [expr {$nf * ($l + 0.29) + 0.29}]
}
set ntap_x [expr {$device_x + 0.18}]
set x(up2) [expr {$ntap_x + 0.71}]
set well_right [expr {$x(up2) + $width(up2) + 0.18}]
set x(up) [expr {$well_right + 0.5}]
set x(ground) [expr {$x(up) + $width(up) + 0.6}]
set ptap_x [expr {$x(ground) + $width(ground) + 0.3}]
set site_x [expr {$ptap_x + 0.41 + 0.6}]

# Supply straps, in metal 3 across each row, with metal 2 bars under them
set level(VSS) 0
set level(VDD2) 1
set level(VDD) 2
foreach {net device} {VSS ground VDD2 up2 VDD up} {
    set strap_bottom($net) [expr {$diffusion_y + $level($net) * ($strap_width + $strap_space)}]
    set strap_top($net) [expr {$strap_bottom($net) + $strap_width}]
    if {$strap_top($net) > $diffusion_y + $finger($device)} {
        error "the $device switch's fingers are too short to reach the $net strap"
    }
}
set finger_top [expr {max($finger(up2), $finger(up), $finger(ground))}]
set plate_bar_y [expr {$diffusion_y + $finger_top + 0.3}]

# Cu clears unrelated metal 3 by 1.34 um (capm.11)
set cu_bottom [expr {max($strap_top(VDD) + 1.4, $plate_bar_y)}]
set cu_top [expr {$cu_bottom + $cu_side}]
set site_y [expr {$cu_top + 1.4 - $strap_bottom(VSS)}]
set plate_via_x [strip $x(up2) [expr {$up2_l + 0.29}] [expr {1 - $up2_nf % 2}]]
set cu_left [expr {$plate_via_x + 0.5}]
set cu_right [expr {$cu_left + $cu_side}]

# Gate taps. The channel holds every slot's GP, then every GV, then every GN,
# so a unit's own three nets never run side by side: in VDD mode GN and GV
# swing in opposite directions and would double their coupling.
set gate_nets {GP GV GN}
set gate_device {GP up2 GV up GN ground}
set tap_y(GP) [expr {$diffusion_y - 0.9}]
set tap_y(GV) [expr {$tap_y(GP) - $tap_pitch}]
set tap_y(GN) [expr {$tap_y(GV) - $tap_pitch}]

proc track_x {column slot j} {
    global site_x track_pitch slots
    return [expr {$column * $site_x + ($j * $slots + $slot + 0.5) * $track_pitch}]
}

# Cu with its plate in metal 3 and top plate under metal 4
proc cu {ox oy} {
    global cu_left cu_right cu_bottom cu_top plate_via_x plate_bar_y
    rect m3 [expr {$ox + $plate_via_x - 0.3}] [expr {$oy + min($plate_bar_y - 0.1, $cu_bottom - 0.14)}] [expr {$ox + $cu_right + 0.14}] [expr {$oy + $cu_top + 0.14}]
    rect mimcap [expr {$ox + $cu_left}] [expr {$oy + $cu_bottom}] [expr {$ox + $cu_right}] [expr {$oy + $cu_top}]
    rect mimcc [expr {$ox + $cu_left + 0.2}] [expr {$oy + $cu_bottom + 0.2}] [expr {$ox + $cu_right - 0.2}] [expr {$oy + $cu_top - 0.2}]
    rect m4 [expr {$ox + $cu_left + 0.195}] [expr {$oy + $cu_bottom + 0.195}] [expr {$ox + $cu_right - 0.195}] [expr {$oy + $cu_top - 0.195}]
}

# Dummy Cu with both plates joined, tied down to VSS unless on TOP
proc dummy {ox oy to_vss} {
    global cu_left cu_right cu_bottom cu_top plate_via_x plate_bar_y strap_bottom strap_top
    cu $ox $oy
    set vx [expr {$ox + $plate_via_x}]
    via3 $vx [expr {$oy + $cu_top - 0.3}]
    rect m4 [expr {$vx - 0.165}] [expr {$oy + $cu_top - 0.8}] [expr {$ox + $cu_left + 0.4}] [expr {$oy + $cu_top - 0.195}]
    if {$to_vss} {
        set low [expr {$oy + ($strap_bottom(VSS) + $strap_top(VSS)) / 2.0}]
        via2 $vx [expr {$oy + $plate_bar_y + 0.15}]
        via2 $vx $low
        rect m2 [expr {$vx - 0.14}] $low [expr {$vx + 0.14}] [expr {$oy + $plate_bar_y + 0.15}]
    }
}

# One cell: Cu, its three switches and its taps
proc cell {index row column slot} {
    global site_x site_y x width finger diffusion_y up2_w up2_l up2_nf up_w up_l up_nf ground_w ground_l ground_nf
    global ntap_x ptap_x well_right strap_bottom strap_top plate_bar_y plate_via_x tap_y gate_nets gate_device bit
    set ox [expr {$column * $site_x}]
    set oy [expr {$row * $site_y}]
    set y [expr {$oy + $diffusion_y}]

    # Switches
    set device(up2) [fet pfet pdiff pdc [expr {$ox + $x(up2)}] $y $up2_w $up2_l $up2_nf]
    set device(up) [fet nfetlvt ndiff ndc [expr {$ox + $x(up)}] $y $up_w $up_l $up_nf]
    set device(ground) [fet nfet ndiff ndc [expr {$ox + $x(ground)}] $y $ground_w $ground_l $ground_nf]
    set nf(up2) $up2_nf
    set nf(up) $up_nf
    set nf(ground) $ground_nf

    # Well and substrate ties
    set bar_middle(VDD2) [expr {$oy + ($strap_bottom(VDD2) + $strap_top(VDD2)) / 2.0}]
    set bar_middle(VSS) [expr {$oy + ($strap_bottom(VSS) + $strap_top(VSS)) / 2.0}]
    set bar_middle(VDD) [expr {$oy + ($strap_bottom(VDD) + $strap_top(VDD)) / 2.0}]
    set ties(VDD2) [tap nsd nsc [expr {$ox + $ntap_x}] [expr {$bar_middle(VDD2) - 0.6}] 1.2]
    set ties(VSS) [tap psd psc [expr {$ox + $ptap_x}] [expr {$bar_middle(VSS) - 0.6}] 1.2]
    set ties(VDD) {}

    # Supply bars and plate strips
    set plate_strips {}
    foreach {name net} {up2 VDD2 up VDD ground VSS} {
        set pitch [lindex $device($name) 1]
        set top [expr {$y + [lindex $device($name) 2]}]
        for {set k 0} {$k <= $nf($name)} {incr k} {
            set sx [strip [expr {$ox + $x($name)}] $pitch $k]
            if {[plate_strip $nf($name) $k]} {
                lappend plate_strips $sx
                rect m1 [expr {$sx - 0.115}] $top [expr {$sx + 0.115}] [expr {$oy + $plate_bar_y + 0.3}]
            } else {
                lappend ties($net) $sx
            }
        }
    }
    foreach net {VDD2 VDD VSS} {
        set xs [lsort -real $ties($net)]
        set ym $bar_middle($net)
        rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$ym - 0.3}] [expr {[lindex $xs end] + 0.16}] [expr {$ym + 0.3}]
        foreach sx $xs {
            via1 $sx $ym
            via2 $sx $ym
        }
    }

    # Plate: metal 1 bar, then a via stack into the Cu's plate
    set xs [lsort -real $plate_strips]
    set py [expr {$oy + $plate_bar_y + 0.15}]
    rect m1 [expr {[lindex $xs 0] - 0.115}] [expr {$py - 0.15}] [expr {[lindex $xs end] + 0.115}] [expr {$py + 0.15}]
    via1 [expr {$ox + $plate_via_x}] $py
    via2 [expr {$ox + $plate_via_x}] $py
    cu $ox $oy
    pin "P\[$index\]" m1 [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $py 0

    # Gate taps from the channel
    foreach net $gate_nets j {0 1 2} {
        set name [dict get $gate_device $net]
        set tx [track_x $column $slot $j]
        set gx [lindex $device($name) 0]
        set ty [expr {$oy + $tap_y($net)}]
        via1 $tx $ty
        wire "$net\[$bit\]" m1 0.2 $tx $ty $gx $ty
        wire "$net\[$bit\]" m1 0.23 $gx $ty $gx [expr {$y - 0.365}]
    }
}

# Array
load lynsa_core -silent
units internal

# Sites as {cell row column slot bit}. A unit's slot in its columns' channels
# is its row pair, and B0 takes a fifth slot.
set sites {}
set index 0
foreach quad $quads {
    lassign $quad p k
    set bit [expr {$index / 4 + 2}]
    foreach {r c} [list $p $k [expr {7 - $p}] [expr {7 - $k}] [expr {7 - $p}] $k $p [expr {7 - $k}]] {
        lappend sites [list $index $r $c $p $bit]
        incr index
    }
}
lappend sites {60 3 3 3 1} {61 4 4 3 1} {62 3 4 4 0}
set dummy_site {4 3}

foreach site $sites {
    lassign $site index r c slot bit
    cell $index $r $c $slot
    lappend column_of($bit) $c
    lappend row_of($bit) $r
    set slot_of($bit) $slot
}
foreach bit [array names column_of] { set column_of($bit) [lsort -integer -unique $column_of($bit)] }
dummy [expr {[lindex $dummy_site 1] * $site_x}] [expr {[lindex $dummy_site 0] * $site_y}] 0

# Ring of grounded dummies
for {set r -1} {$r <= 8} {incr r} {
    for {set c -1} {$c <= 8} {incr c} {
        if {$r == -1 || $r == 8 || $c == -1 || $c == 8} {
            dummy [expr {$c * $site_x}] [expr {$r * $site_y}] 1
        }
    }
}

# Shared n-wells, one a column
for {set c 0} {$c < 8} {incr c} {
    rect nwell [expr {$c * $site_x + $device_x}] 0 [expr {$c * $site_x + $well_right}] [expr {8 * $site_y}]
}

# Supply straps and collectors in the ring columns' channels
set left [expr {-$site_x}]
set right [expr {9 * $site_x}]
set collector_width 1.6
set collector_x(VSS) 0.3
set collector_x(VDD) 2.2
set collector_x(VDD2) 4.1
set bottom_edge [expr {-$site_y - 0.6 - 48 * $link_pitch - 1.0}]
foreach net {VSS VDD VDD2} {
    foreach side [list $left [expr {8 * $site_x}]] {
        set cx [expr {$side + $collector_x($net)}]
        rect m2 $cx $bottom_edge [expr {$cx + $collector_width}] [expr {9 * $site_y}]
    }
    pin $net m2 [expr {$left + $collector_x($net) + $collector_width / 2.0}] [expr {$bottom_edge + 0.3}]
}
for {set r -1} {$r <= 8} {incr r} {
    foreach net {VSS VDD VDD2} {
        if {$net ne "VSS" && ($r == -1 || $r == 8)} continue
        set y1 [expr {$r * $site_y + $strap_bottom($net)}]
        set y2 [expr {$r * $site_y + $strap_top($net)}]
        rect m3 $left $y1 $right $y2
        foreach side [list $left [expr {8 * $site_x}]] {
            for {set k 0} {$k < 4} {incr k} {
                via2 [expr {$side + $collector_x($net) + 0.2 + $k * 0.4}] [expr {($y1 + $y2) / 2.0}]
            }
        }
    }
}

# TOP: a metal 4 column through the Cu of each column, joined along the last
# row and taken by a stem through the ring to the top edge. Columns are the
# shortest joins, because the sites are closer in y than in x.
set top_edge [expr {9 * $site_y}]
set cu_middle [expr {($cu_left + $cu_right) / 2.0}]
set join_y [expr {7 * $site_y + ($cu_bottom + $cu_top) / 2.0}]
for {set c 0} {$c < 8} {incr c} {
    set cx [expr {$c * $site_x + $cu_middle}]
    rect m4 [expr {$cx - $top_column_width / 2.0}] $cu_bottom [expr {$cx + $top_column_width / 2.0}] $join_y
}
centred m4 [expr {3.5 * $site_x + $cu_middle}] $join_y [expr {7 * $site_x}] $top_row_width
set stem_x [expr {4 * $site_x + $channel / 2.0}]
rect m4 [expr {$stem_x - $top_stem_width / 2.0}] $join_y [expr {$stem_x + $top_stem_width / 2.0}] $top_edge
pin TOP m4 $stem_x [expr {$top_edge - 0.5}]

# Gate nets: trunks in metal 2 from the pins at the bottom edge up to the
# unit's top row, links in metal 1 below the ring, grouped like the tracks
set link 0
set link_order {16 10 15 13 14 6 11 7 12 3 8 4 9 1 5 2 0}
foreach net $gate_nets j {0 1 2} {
    foreach bit $link_order {
        set name "$net\[$bit\]"
        set columns $column_of($bit)
        set trunk_top($bit) [expr {[tcl::mathfunc::max {*}$row_of($bit)] * $site_y + $tap_y(GP) + 0.2}]
        set x0 [track_x [lindex $columns 0] $slot_of($bit) $j]
        wire $name m2 $track_width $x0 $bottom_edge $x0 $trunk_top($bit)
        pin $name m2 $x0 [expr {$bottom_edge + 0.3}]
        if {[llength $columns] == 2} {
            set x1 [track_x [lindex $columns 1] $slot_of($bit) $j]
            set ly [expr {-$site_y - 0.6 - $link * $link_pitch}]
            incr link
            via1 $x0 $ly
            via1 $x1 $ly
            wire $name m1 0.2 $x0 $ly $x1 $ly
            wire $name m2 $track_width $x1 $ly $x1 $trunk_top($bit)
        }
    }
}

# Equal length: the shorter nets of a unit run on past the last row
foreach bit [lsort -integer [array names column_of]] {
    set longest 0.0
    foreach net $gate_nets { set longest [expr {max($longest, $wire_length($net\[$bit\]))}] }
    foreach net $gate_nets j {0 1 2} {
        set extra [expr {$longest - $wire_length($net\[$bit\])}]
        set tx [track_x [lindex $column_of($bit) end] $slot_of($bit) $j]
        wire "$net\[$bit\]" m2 $track_width $tx $trunk_top($bit) $tx [expr {$trunk_top($bit) + $extra}]
    }
    puts [format "unit %2d: GP %.3f GV %.3f GN %.3f um" $bit $wire_length(GP\[$bit\]) $wire_length(GV\[$bit\]) $wire_length(GN\[$bit\])]
}

select top cell
puts "lynsa_core: [box size] internal units"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
