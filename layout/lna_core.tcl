# ----------------------------------------------------------------------------
# lna_core.tcl : Magic layout of the drawn LNA core
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um), as in the core's schematic
# ----------------------------------------------------------------------------

set finger_w     4.0
set finger_l     0.15
set main_nf      60      ;# each half of M1 and of M2
set replica_nf   6
set choke_l      20.5
set r1_l         21.66
set r2_l         40.74
set cc_side      29.0
set cc_units     3
set c1_side      22.67
set c1_units     3
set c2_side      23.37
set c2_units     2
set cb_side      30.0
set cb_cols      3
set cb_rows      2
set cret_side    30.0
set cret_cols    11
set cret_rows    5
set snub_side    10.0
set snub_l       0.51

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# Other metal 3 keeps 1.2 um from a MIM's bottom plate and 1.34 um from its
# capm (capm.2b, capm.11), hence the gaps around the drain bus and tap strip.

set pitch        0.48    ;# finger pitch of the MOS generator
set bus_half     1.0     ;# half width of the rfg and vcas buses
set array_x      4.0
set m1_row_y     40.0
set cc_y         2.0
set deg_bus      {34.5 38.5}
set drain_bus    {53.5 57.5}
set c1_y         59.0
set c1_bar       {54.2 56.2}
set tap_top      88.5
set c2_bar       {86.0 88.0}
set c2_y         89.9
set vdd_bar      {117.4 120.4}
set cret_y       120.9
set cb_x         116.0
set cb_y         2.0
set choke_x      104.0
set resistor_y   2.3
set vss_drop_x   {100.8 102.2}
set iref_drop_x  {109.0 110.6}
set vcas_turn_x  {111.8 114.8}
set vss_rise_x   {212.0 218.0}
set south_strap  {0.3 2.0}
set snub_cap_x   86.0
set snub_res     {89.8 48.6}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# generated device, box lower left at (x, y)
proc place {name device x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to [format %.3fum $x] [format %.3fum $y]
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

proc label_port {name layer index x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
}

cellname rename (UNNAMED) lna_core
units microns
snap internal

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------

set mos {sky130_fd_pr__nfet_01v8}
set mos_args [list w $finger_w l $finger_l guard 1 viagb 100 viagt 100]
set row_order {
    dummy_left    1
    main_a        main
    dummy_inner   1
    replica       replica
    dummy_outer   1
    main_b        main
    dummy_right   1
}

# Magic's box around a MOS or resistor cell lies 0.055 um outside its
# drawn edge, so cells placed box to box leave 0.11 um between their rings,
# which the ring joins below fill. The ring runs 0.265 um inside the box.
# Source and drain metal covers only the quarter of each finger at the end
# of its strap, so that the two never run side by side. Full-length metal
# gave M2 95 fF from drain to source and a negative output conductance
# above 7 GHz (Rollett K of -1.5 at 10 GHz on the extracted core).
set y $m1_row_y
foreach {row prefix cover} {1 m1 {viasrc -25 viadrn +25} 2 m2 {viasrc +25 viadrn -25}} {
    set x $array_x
    foreach {slot nf} $row_order {
        if {$nf eq "main"} {set nf $main_nf}
        if {$nf eq "replica"} {set nf $replica_nf}
        set bbox [place ${prefix}_$slot $mos $x $y {*}$mos_args {*}$cover nf $nf]
        lassign $bbox x1 y1 x2 y2
        set device($row,$slot) [list [expr {($x1 + $x2) / 2.0}] \
                                     [expr {($x2 - $x1) / 2.0 - 0.265}] $nf]
        set x $x2
    }
    set centre($row) [expr {($y1 + $y2) / 2.0}]
    set y $y2
}
set array_x2 $x
set c1 $centre(1)
set c2 $centre(2)

proc column {slot_info j} {
    lassign $slot_info cx ring nf
    return [expr {$cx + ($j - $nf / 2.0) * $::pitch}]
}

proc gate {slot_info i} {
    return [expr {[column $slot_info $i] + $::pitch / 2.0}]
}

# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------
# Neighbouring ring taps would stand 0.25 um apart, under the 0.27 um tap
# spacing, so the gap between them is filled with tap as well as metal 1.

proc join_rings_x {left right c} {
    set x1 [expr {[lindex $left 0] + [lindex $left 1]}]
    set x2 [expr {[lindex $right 0] - [lindex $right 1]}]
    rect metal1 [expr {$x1 - 0.115}] [expr {$c - 2.9}] [expr {$x2 + 0.115}] [expr {$c + 2.9}]
    rect psubdiff [expr {$x1 - 0.085}] [expr {$c - 2.87}] [expr {$x2 + 0.085}] [expr {$c + 2.87}]
}
set slots {dummy_left main_a dummy_inner replica dummy_outer main_b dummy_right}
foreach row {1 2} {
    for {set i 0} {$i < 6} {incr i} {
        join_rings_x $device($row,[lindex $slots $i]) \
                     $device($row,[lindex $slots [expr {$i + 1}]]) $centre($row)
    }
}
set ring_x1 [expr {$array_x + 0.265}]
set ring_x2 [expr {$array_x2 - 0.265}]
rect metal1 [expr {$ring_x1 - 0.115}] [expr {$c1 - 2.9}] [expr {$ring_x1 + 0.115}] [expr {$c2 + 2.9}]
rect metal1 [expr {$ring_x1 - 0.115}] [expr {$c1 + 2.67}] [expr {$ring_x2 + 0.115}] [expr {$c2 - 2.67}]
rect psubdiff [expr {$ring_x1 - 0.085}] [expr {$c1 + 2.7}] [expr {$ring_x2 + 0.085}] [expr {$c2 - 2.7}]

# dummies, every terminal on the ring
foreach row {1 2} {
    set c $centre($row)
    foreach slot {dummy_left dummy_inner dummy_outer dummy_right} {
        lassign $device($row,$slot) cx ring
        rect metal1 [expr {$cx - $ring - 0.115}] [expr {$c - 2.0}] [expr {$cx - 0.105}] [expr {$c + 2.0}]
        rect metal1 [expr {$cx + 0.105}] [expr {$c - 2.0}] [expr {$cx + $ring + 0.115}] [expr {$c + 2.0}]
        rect metal1 [expr {$cx - 0.145}] [expr {$c + 2.16}] [expr {$cx + 0.145}] [expr {$c + 2.9}]
        rect metal1 [expr {$cx - 0.145}] [expr {$c - 2.9}] [expr {$cx + 0.145}] [expr {$c - 2.16}]
    }
}

# ----------------------------------------------------------------------------
# Finger straps
# ----------------------------------------------------------------------------
# The generator leaves every finger's gate, source and drain apart and
# contacts the gates at alternate ends. Gates therefore join on metal 1 bars
# at both ends, and the columns on two metal 2 straps at the two ends of
# the finger. Offsets from the row centre follow its 4 um finger.

proc strap_device {slot_info c low_parity gate_vias} {
    lassign $slot_info cx ring nf
    set g1 [expr {[gate $slot_info 0] - 0.2}]
    set g2 [expr {[gate $slot_info [expr {$nf - 1}]] + 0.2}]
    foreach side {1 -1} {
        set y1 [expr {$c + $side * 2.145}]
        set y2 [expr {$c + $side * 2.405}]
        rect metal1 $g1 [expr {min($y1, $y2)}] $g2 [expr {max($y1, $y2)}]
        set y1 [expr {$c + $side * 2.125}]
        set y2 [expr {$c + $side * 2.425}]
        rect metal2 $g1 [expr {min($y1, $y2)}] $g2 [expr {max($y1, $y2)}]
        foreach i $gate_vias {
            set xg [gate $slot_info $i]
            set y1 [expr {$c + $side * 2.145}]
            set y2 [expr {$c + $side * 2.405}]
            rect via1 [expr {$xg - 0.13}] [expr {min($y1, $y2)}] \
                      [expr {$xg + 0.13}] [expr {max($y1, $y2)}]
        }
    }
    set s1 [expr {[column $slot_info 0] - 0.2}]
    set s2 [expr {[column $slot_info $nf] + 0.2}]
    rect metal2 $s1 [expr {$c - 1.95}] $s2 [expr {$c - 1.0}]
    rect metal2 $s1 [expr {$c + 1.0}] $s2 [expr {$c + 1.95}]
    for {set j 0} {$j <= $nf} {incr j} {
        set xc [column $slot_info $j]
        if {$j % 2 == $low_parity} {
            set y1 [expr {$c - 1.95}]
        } else {
            set y1 [expr {$c + 1.05}]
        }
        rect metal1 [expr {$xc - 0.13}] $y1 [expr {$xc + 0.13}] [expr {$y1 + 0.9}]
        rect via1 [expr {$xc - 0.13}] [expr {$y1 + 0.1}] [expr {$xc + 0.13}] [expr {$y1 + 0.8}]
    }
}

proc main_gate_vias {nf} {
    set vias {}
    for {set i 0} {$i < $nf} {incr i} {
        if {$i % 8 < 4} {lappend vias $i}
    }
    return $vias
}

# Even columns take the lower strap in M1's row and the upper one in M2's, so
# that one column position meets both M1's source and M2's drain, and every
# via 2 falls between the via 1 columns of the other strap.
foreach slot {main_a main_b} {
    strap_device $device(1,$slot) $c1 0 [main_gate_vias $main_nf]
    strap_device $device(2,$slot) $c2 1 [main_gate_vias $main_nf]
}
strap_device $device(1,replica) $c1 0 {2 3 4 5}
strap_device $device(2,replica) $c2 1 {0 4 5}

# Mr1's outer sources to the ring
lassign $device(1,replica) cx ring
rect metal1 [expr {$cx - $ring - 0.115}] [expr {$c1 - 2.0}] \
            [expr {[column $device(1,replica) 0] + 0.115}] [expr {$c1 + 2.0}]
rect metal1 [expr {[column $device(1,replica) $replica_nf] - 0.115}] [expr {$c1 - 2.0}] \
            [expr {$cx + $ring + 0.115}] [expr {$c1 + 2.0}]

# ----------------------------------------------------------------------------
# Metal 3 tracks
# ----------------------------------------------------------------------------
# In every eight columns of M1 and M2: track B carries deg down from M1's
# source strap and drain up from M2's drain strap, track C joins M1's drain
# to M2's source (mid), and track A joins each device's two gate bars.

proc track {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}
proc strap_via {x c low} {
    if {$low} {
        rect via2 [expr {$x - 0.14}] [expr {$c - 1.85}] [expr {$x + 0.14}] [expr {$c - 1.1}]
    } else {
        rect via2 [expr {$x - 0.14}] [expr {$c + 1.1}] [expr {$x + 0.14}] [expr {$c + 1.85}]
    }
}
proc gate_via {x c} {
    rect via2 [expr {$x - 0.14}] [expr {$c + 2.135}] [expr {$x + 0.14}] [expr {$c + 2.415}]
    rect via2 [expr {$x - 0.14}] [expr {$c - 2.415}] [expr {$x + 0.14}] [expr {$c - 2.135}]
}
proc bus_via {x c} {
    rect via3 [expr {$x - 0.16}] [expr {$c - 0.5}] [expr {$x + 0.16}] [expr {$c + 0.5}]
}

set deg_bottom [lindex $deg_bus 0]
set drain_top  [lindex $drain_bus 1]
foreach slot {main_a main_b} {
    set bottom $device(1,$slot)
    set top    $device(2,$slot)
    for {set g 0} {8 * $g + 1 <= $main_nf} {incr g} {
        set x [column $bottom [expr {8 * $g + 1}]]
        track $x $deg_bottom [expr {$c1 - 1.0}]
        strap_via $x $c1 1
        track $x [expr {$c2 + 1.0}] $drain_top
        strap_via $x $c2 0
    }
    for {set g 0} {8 * $g + 4 <= $main_nf} {incr g} {
        set x [column $bottom [expr {8 * $g + 4}]]
        track $x [expr {$c1 + 1.0}] [expr {$c2 - 1.0}]
        strap_via $x $c1 0
        strap_via $x $c2 1
    }
    for {set g 0} {8 * $g + 6 < $main_nf} {incr g} {
        set x [gate $bottom [expr {8 * $g + 6}]]
        foreach c [list $c1 $c2] {
            track $x [expr {$c - 2.5}] [expr {$c + 2.5}]
            gate_via $x $c
            bus_via $x $c
        }
        lappend gate_tracks($slot) $x
    }
    for {set g 0} {8 * $g + 4 <= $main_nf} {incr g} {
        lappend mid_tracks [column $bottom [expr {8 * $g + 4}]]
    }
}

# replica tracks (iref, xmid, Mr2's gate)
set bottom $device(1,replica)
set x_iref [column $bottom 1]
track $x_iref [expr {$c1 - 2.5}] [expr {$c2 + 1.85}]
gate_via $x_iref $c1
strap_via $x_iref $c2 0
set x [column $bottom 4]
track $x [expr {$c1 + 1.0}] [expr {$c2 - 1.0}]
strap_via $x $c1 0
strap_via $x $c2 1
set x [gate $bottom 2]
track $x [expr {$c2 - 2.5}] [expr {$c2 + 2.5}]
gate_via $x $c2
bus_via $x $c2

# ----------------------------------------------------------------------------
# Input coupling Cc (rfg top, rfac bottom)
# ----------------------------------------------------------------------------

set cap {sky130_fd_pr__cap_mim_m3_1}

# The generator joins a MIM array's plates only along its columns. The
# bottom plates are filled into one metal 3 plate, and every column's top
# plate is tied to a metal 4 bar above or below the array.
proc join_mim {bbox side units_y} {
    lassign $bbox x1 y1 x2 y2
    set pitch_x [expr {$side + 3.06}]
    set pitch_y [expr {$side + 1.6}]
    set first_y [expr {$units_y == 1 ? $y1 + 0.2 : $y1 + 0.8}]
    set last_y  [expr {$first_y + ($units_y - 1) * $pitch_y + $side}]
    rect metal3 $x1 [expr {$first_y - 0.2}] $x2 [expr {$last_y + 0.2}]
    return [list $x1 $x2 $first_y $last_y $pitch_x]
}
proc bar_mim {plates units_x side bar} {
    lassign $plates x1 x2 first_y last_y pitch_x
    lassign $bar b1 b2
    rect metal4 $x1 $b1 $x2 $b2
    for {set i 0} {$i < $units_x} {incr i} {
        set xm [expr {$x1 + 0.2 + $i * $pitch_x + $side / 2.0}]
        if {$b1 > $last_y} {
            rect metal4 [expr {$xm - 1.0}] [expr {$last_y - 1.0}] [expr {$xm + 1.0}] $b2
        } else {
            rect metal4 [expr {$xm - 1.0}] $b1 [expr {$xm + 1.0}] [expr {$first_y + 1.0}]
        }
    }
}

set bbox [place cc $cap $array_x $cc_y w $cc_side l $cc_side nx $cc_units ny 1]
set cc_plates [join_mim $bbox $cc_side 1]
set cc_top [lindex $cc_plates 3]
bar_mim $cc_plates $cc_units $cc_side [list [expr {$cc_top + 0.7}] [expr {$cc_top + 2.7}]]
set cc_box $bbox

# ----------------------------------------------------------------------------
# Source (deg) and drain buses
# ----------------------------------------------------------------------------
# deg leaves M1 on its own 4 um metal 3 bus, never through the ring. From
# the far fingers to the pin it runs about 80 um (0.08 nH at 1 nH/mm), and
# fed evenly along its length it adds about 0.04 nH in series with Ls, which
# the extraction leaves out.

rect metal3 0 [lindex $deg_bus 0] [expr {$array_x2 - 2.0}] [lindex $deg_bus 1]
rect metal3 0 [lindex $drain_bus 0] [expr {$array_x + 85.0}] [lindex $drain_bus 1]

# ----------------------------------------------------------------------------
# Gate buses
# ----------------------------------------------------------------------------
# Each half of M1 has its own rfg bus, and both drop over the deg bus to
# Cc's top plates, so that Mr1 keeps the metal 4 between them for iref.

foreach slot {main_a main_b} {
    set xs $gate_tracks($slot)
    set x1 [expr {[lindex $xs 0] - 1.0}]
    set x2 [expr {[lindex $xs end] + 1.0}]
    rect metal4 $x1 [expr {$c1 - $bus_half}] $x2 [expr {$c1 + $bus_half}]
    set xm [lindex $device(1,$slot) 0]
    rect metal4 [expr {$xm - 1.5}] [expr {$cc_top + 0.7}] [expr {$xm + 1.5}] $c1
}
set rfg_east [expr {[lindex $gate_tracks(main_b) end] + 1.0}]

set vcas_west [expr {[lindex $gate_tracks(main_a) 0] - 1.0}]
rect metal4 $vcas_west [expr {$c2 - $bus_half}] [lindex $vcas_turn_x 1] [expr {$c2 + $bus_half}]

# The halves of the cascode node (mid) meet on metal 4 between the rfg and
# vcas buses, 1.4 um off each to keep M1's added gate-drain capacitance small.
set mid_y [expr {($c1 + $c2) / 2.0}]
rect metal4 [expr {[lindex $mid_tracks 0] - 0.5}] [expr {$mid_y - 0.6}] \
            [expr {[lindex $mid_tracks end] + 0.5}] [expr {$mid_y + 0.6}]
foreach x $mid_tracks {
    rect via3 [expr {$x - 0.16}] [expr {$mid_y - 0.5}] [expr {$x + 0.16}] [expr {$mid_y + 0.5}]
}

# Metal 4 around Mr1 carries rfg, mid and vcas, so iref leaves on metal 5.
rect metal4 [expr {$x_iref - 0.8}] [expr {$c1 - 0.8}] [expr {$x_iref + 2.4}] [expr {$c1 + 0.8}]
bus_via $x_iref $c1
rect via4 [expr {$x_iref + 0.9}] [expr {$c1 - 0.59}] [expr {$x_iref + 2.08}] [expr {$c1 + 0.59}]
set iref_x1 [expr {$x_iref + 0.7}]
rect metal5 $iref_x1 [expr {$c1 - 0.8}] [expr {$x_iref + 2.3}] [expr {$c2 + 0.8}]
rect metal5 $iref_x1 [expr {$c2 - 0.8}] [lindex $iref_drop_x 1] [expr {$c2 + 0.8}]
rect metal5 [lindex $iref_drop_x 0] 0 [lindex $iref_drop_x 1] [expr {$c2 + 0.8}]

# ----------------------------------------------------------------------------
# Tap capacitors C1 (drain top, tap bottom) and C2 (tap top, vss bottom)
# ----------------------------------------------------------------------------

set bbox [place c1 $cap $array_x $c1_y w $c1_side l $c1_side nx $c1_units ny 1]
set c1_plates [join_mim $bbox $c1_side 1]
bar_mim $c1_plates $c1_units $c1_side $c1_bar
rect via3 [expr {$array_x + 1.0}] [expr {[lindex $c1_bar 0] + 0.2}] \
          [expr {[lindex $bbox 2] - 1.0}] [expr {[lindex $c1_bar 1] - 0.2}]
set c1_box $bbox

set bbox [place c2 $cap $array_x $c2_y w $c2_side l $c2_side nx $c2_units ny 1]
set c2_plates [join_mim $bbox $c2_side 1]
bar_mim $c2_plates $c2_units $c2_side $c2_bar
set c2_box $bbox

# tap strip above C1's plate, under C2's bar
rect metal3 $array_x [lindex $c1_box 3] [lindex $c2_box 2] $tap_top
rect via3 [expr {$array_x + 1.0}] [expr {[lindex $c2_bar 0] + 0.2}] \
          [expr {[lindex $c2_box 2] - 1.0}] [expr {[lindex $c2_bar 1] - 0.2}]

# ----------------------------------------------------------------------------
# RF return Cret (vdd top, vss bottom) and cascode bypass Cb (vcas top)
# ----------------------------------------------------------------------------

set bbox [place cret $cap $array_x $cret_y w $cret_side l $cret_side nx $cret_cols ny $cret_rows]
set cret_plates [join_mim $bbox $cret_side $cret_rows]
bar_mim $cret_plates $cret_cols $cret_side $vdd_bar
rect metal4 0 [lindex $vdd_bar 0] $array_x [lindex $vdd_bar 1]
set cret_box $bbox

# C2's bottom plate joins Cret's under the vdd bar
rect metal3 $array_x [lindex $c2_box 3] [lindex $c2_box 2] [expr {[lindex $cret_plates 2] - 0.2}]

set bbox [place cb $cap $cb_x $cb_y w $cb_side l $cb_side nx $cb_cols ny $cb_rows]
set cb_plates [join_mim $bbox $cb_side $cb_rows]
set cb_bar [list [expr {[lindex $bbox 3] + 0.5}] [expr {[lindex $bbox 3] + 2.5}]]
bar_mim $cb_plates $cb_cols $cb_side $cb_bar
rect metal4 [lindex $vcas_turn_x 0] [lindex $cb_bar 0] [lindex $bbox 0] [lindex $cb_bar 1]
rect metal4 [lindex $vcas_turn_x 0] [expr {$c2 - $bus_half}] [lindex $vcas_turn_x 1] [lindex $cb_bar 1]
set cb_box $bbox

# ----------------------------------------------------------------------------
# Choke and divider
# ----------------------------------------------------------------------------

set res {sky130_fd_pr__res_high_po_0p35}
set res_args {viagb 100 viagt 100}
set bbox [place choke $res $choke_x $resistor_y l $choke_l {*}$res_args]
set choke_box $bbox
set bbox [place r2 $res [lindex $choke_box 2] $resistor_y l $r2_l {*}$res_args]
set r2_box $bbox
set bbox [place r1 $res [lindex $choke_box 2] [lindex $r2_box 3] l $r1_l {*}$res_args]
set r1_box $bbox

# terminal metal 1 from l/2 - 0.055 to l/2 + 2.05 off the body centre
proc terminal {bbox length end} {
    lassign $bbox x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$end eq "top"} {
        return [list $xc [expr {$yc + $length / 2.0 - 0.055}] [expr {$yc + $length / 2.0 + 2.05}]]
    }
    return [list $xc [expr {$yc - $length / 2.0 - 2.05}] [expr {$yc - $length / 2.0 + 0.055}]]
}

# via stack from a terminal up to metal N
proc terminal_stack {term top_metal} {
    lassign $term xc y1 y2
    set v1 [expr {$y1 + 0.2}]
    set v2 [expr {$y2 - 0.2}]
    rect metal1 [expr {$xc - 0.13}] [expr {$y1 + 0.1}] [expr {$xc + 0.13}] [expr {$y2 - 0.1}]
    rect via1 [expr {$xc - 0.13}] $v1 [expr {$xc + 0.13}] $v2
    rect metal2 [expr {$xc - 0.3}] [expr {$y1 + 0.1}] [expr {$xc + 0.3}] [expr {$y2 - 0.1}]
    if {$top_metal < 3} return
    rect via2 [expr {$xc - 0.14}] $v1 [expr {$xc + 0.14}] $v2
    rect metal3 [expr {$xc - 0.3}] [expr {$y1 + 0.1}] [expr {$xc + 0.3}] [expr {$y2 - 0.1}]
    if {$top_metal < 4} return
    rect via3 [expr {$xc - 0.16}] $v1 [expr {$xc + 0.16}] $v2
    rect metal4 [expr {$xc - 0.3}] [expr {$y1 + 0.1}] [expr {$xc + 0.3}] [expr {$y2 - 0.1}]
}

# rings to vss, joined to each other and tied down to the south strap
set edge [lindex $choke_box 2]
set top [expr {[lindex $choke_box 3] - 0.265}]
rect psubdiff [expr {$edge - 0.35}] [expr {$resistor_y + 0.18}] [expr {$edge + 0.35}] [expr {$top + 0.085}]
set edge [lindex $r2_box 3]
set x1 [expr {[lindex $r2_box 0] + 0.18}]
set x2 [expr {[lindex $r2_box 2] - 0.18}]
rect metal1 $x1 [expr {$edge - 0.38}] $x2 [expr {$edge + 0.38}]
rect psubdiff $x1 [expr {$edge - 0.35}] $x2 [expr {$edge + 0.35}]
set tie_x1 [expr {[lindex $choke_box 0] + 0.2}]
set tie_x2 [expr {[lindex $r2_box 2] - 0.2}]
rect metal1 $tie_x1 1.0 $tie_x2 [expr {$resistor_y + 0.38}]
rect via1 [expr {$tie_x1 + 0.2}] 1.15 [expr {$tie_x2 - 0.2}] 1.9
rect metal2 $tie_x1 1.0 $tie_x2 2.1
rect via2 [expr {$tie_x1 + 0.2}] 1.1 [expr {$tie_x2 - 0.2}] 1.75

# choke, rfg at the top and iref at the bottom
set term [terminal $choke_box $choke_l top]
terminal_stack $term 4
set xc [lindex $term 0]
rect metal4 [expr {$xc - 1.0}] [expr {[lindex $term 1] + 0.1}] [expr {$xc + 1.0}] [expr {$c1 + $bus_half}]
rect metal4 $rfg_east [expr {$c1 - $bus_half}] [expr {$xc + 1.0}] [expr {$c1 + $bus_half}]
set term [terminal $choke_box $choke_l bottom]
terminal_stack $term 4
set xc [lindex $term 0]
rect metal4 [expr {$xc - 0.75}] 0.4 [expr {$xc + 0.75}] [expr {[lindex $term 2] - 0.1}]
rect via4 [expr {$xc - 0.59}] 0.5 [expr {$xc + 0.59}] 1.68
rect metal5 [expr {$xc - 0.8}] 0 [lindex $iref_drop_x 1] 1.8

# divider, vss below R2, vcas between R2 and R1, vdd above R1
set term [terminal $r2_box $r2_l bottom]
terminal_stack $term 2
set xc [lindex $term 0]
rect metal2 [expr {$xc - 0.3}] 1.0 [expr {$xc + 0.3}] [expr {[lindex $term 2] - 0.1}]
set low [terminal $r2_box $r2_l top]
set high [terminal $r1_box $r1_l bottom]
terminal_stack $low 2
terminal_stack $high 4
set y_high [expr {([lindex $high 1] + [lindex $high 2]) / 2.0}]
rect metal4 [expr {$xc - 0.3}] [expr {min($y_high, $c2)}] [expr {$xc + 0.3}] [expr {max($y_high, $c2)}]
rect metal2 [expr {$xc - 0.3}] [expr {[lindex $low 1] + 0.1}] [expr {$xc + 0.3}] [expr {[lindex $high 2] - 0.1}]
set term [terminal $r1_box $r1_l top]
terminal_stack $term 4
rect metal4 [expr {$xc - 1.0}] [expr {[lindex $term 1] + 0.1}] [expr {$xc + 1.0}] [lindex $vdd_bar 0]

# ----------------------------------------------------------------------------
# Drain snubber Csnub (drain top, snub bottom) and Rsnub
# ----------------------------------------------------------------------------

set bbox [place csnub $cap $snub_cap_x $c1_y w $snub_side l $snub_side nx 1 ny 1]
set snub_plates [join_mim $bbox $snub_side 1]
set snub_plate_y [lindex $snub_plates 2]
set xm [expr {[lindex $bbox 0] + 0.2 + $snub_side / 2.0}]

# top plate on C1's bar
rect metal4 [lindex $c1_box 2] [lindex $c1_bar 0] [expr {$xm + 1.0}] [lindex $c1_bar 1]
rect metal4 [expr {$xm - 1.0}] [lindex $c1_bar 0] [expr {$xm + 1.0}] [expr {$snub_plate_y + 1.0}]

# Rsnub is drawn 0.01 um longer than the kit's 0.5 um minimum. Magic takes
# the 0.08 um contact surround off each end of a high-po body and flags a body
# under 0.35 um, so a 0.5 um resistor fails its full rules.
set bbox [place rsnub sky130_fd_pr__res_high_po_5p73 {*}$snub_res l $snub_l viagb 100]

# upper terminal to the bottom plate
set term [terminal $bbox $snub_l top]
terminal_stack $term 3
set xc [lindex $term 0]
rect metal3 [expr {$xc - 1.0}] [expr {[lindex $term 1] + 0.1}] [expr {$xc + 1.0}] [expr {$snub_plate_y + 0.3}]

# lower terminal and ring to vss
set term [terminal $bbox $snub_l bottom]
terminal_stack $term 2
rect metal1 [expr {$xc - 0.3}] [expr {[lindex $bbox 1] + 0.15}] [expr {$xc + 0.3}] [expr {[lindex $term 1] + 0.2}]

# ----------------------------------------------------------------------------
# vss
# ----------------------------------------------------------------------------
# The array's rings reach the south strap on metal 2, which joins Cb's plate
# and rises at the east edge into Cret's plate.

rect metal1 [expr {$ring_x2 - 0.115}] [expr {$c1 - 2.9}] [expr {$array_x2 + 1.4}] [expr {$c2 + 2.9}]
rect via1 [expr {$array_x2 + 0.1}] [expr {$c1 - 2.5}] [expr {$array_x2 + 1.2}] [expr {$c2 + 2.5}]
rect metal2 [expr {$array_x2 - 0.1}] [expr {$c1 - 2.6}] [lindex $vss_drop_x 1] [expr {$c2 + 2.6}]
rect metal2 [lindex $vss_drop_x 0] [lindex $south_strap 0] [lindex $vss_drop_x 1] [expr {$c2 + 2.6}]
rect via2 [expr {[lindex $vss_drop_x 0] + 0.1}] 0.5 [expr {[lindex $vss_drop_x 1] - 0.1}] 1.8
rect metal3 [expr {[lindex $vss_drop_x 0] - 0.4}] [lindex $south_strap 0] \
            [lindex $vss_rise_x 1] [lindex $south_strap 1]
rect metal3 [lindex $cb_box 0] [lindex $south_strap 0] [lindex $cb_box 2] [expr {[lindex $cb_box 1] + 0.6}]
rect metal3 [lindex $vss_rise_x 0] [lindex $south_strap 0] [lindex $vss_rise_x 1] \
            [expr {[lindex $cret_plates 2] - 0.2}]

# ----------------------------------------------------------------------------
# Ports, in the schematic's order
# ----------------------------------------------------------------------------

set mid_cc [expr {([lindex $cc_box 1] + [lindex $cc_box 3]) / 2.0}]
rect metal3 0 [expr {$mid_cc - 3.0}] $array_x [expr {$mid_cc + 3.0}]
label_port rfac metal3 1 0 [expr {$mid_cc - 3.0}] 2.0 [expr {$mid_cc + 3.0}]
label_port deg metal3 2 0 [lindex $deg_bus 0] 2.0 [lindex $deg_bus 1]
label_port drain metal3 3 0 [lindex $drain_bus 0] 2.0 [lindex $drain_bus 1]
set mid_c1 [expr {([lindex $c1_box 1] + [lindex $c1_box 3]) / 2.0}]
rect metal3 0 [expr {$mid_c1 - 3.0}] $array_x [expr {$mid_c1 + 3.0}]
label_port tap metal3 4 0 [expr {$mid_c1 - 3.0}] 2.0 [expr {$mid_c1 + 3.0}]
label_port iref metal5 5 [lindex $iref_drop_x 0] 0 [lindex $iref_drop_x 1] 1.6
label_port vdd metal4 6 0 [lindex $vdd_bar 0] 2.0 [lindex $vdd_bar 1]
set mid_cret [expr {([lindex $cret_box 1] + [lindex $cret_box 3]) / 2.0}]
rect metal3 0 [expr {$mid_cret - 3.0}] $array_x [expr {$mid_cret + 3.0}]
label_port vss metal3 7 0 [expr {$mid_cret - 3.0}] 2.0 [expr {$mid_cret + 3.0}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write [file join [file dirname [info script]] .. build layout lna_core.gds]
quit -noprompt
