# ----------------------------------------------------------------------------
# lna_core.tcl : Magic layout of the drawn LNA core
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um), as in the core's schematic
# ----------------------------------------------------------------------------

set finger_w     1.5
set finger_l     0.15
set island_nf    16
set half_islands 10      ;# main islands on each side of the replica
set cb_w         5.0
set cb_l         1.0
set cb_nf        60      ;# each half of the cascode gate bypass
set choke_l      20.5
set r1_l         19.97
set r2_l         42.43
set rdiv_l       2.0     ;# divider bypass's series resistor
set cdiv_column  {16 30} ;# two divider bypass units west of Cret, w l
set cdiv_band    {30 15.5} ;# one under Cret, east of R1's vdd drop
set cc_side      29.0
set c1_side      22.45
set c1_units     3
set c2_side      23.14
set c2_units     2
set snub_side    10.0
set snub_l       0.51
set damp_l       0.51    ;# each of Cb's four damping resistors
set cret_cols    6
set cret_rows    5

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# Input pins (rfac, iref, deg, vss_in) sit on the south edge, output and
# supply pins (drain, tap, vdd, vss) on the east edge, drain and tap well
# north of the south edge where Lg and Ls land. Other metal 3 keeps
# 1.34 um from a MIM's capm and other metal 4 as far from a capm2 (capm.11,
# cap2m.11), which sets the gaps around the MIM bands.

set row_x        3.0     ;# west edge of the transistor rows
set deg_bus      {30.6 36.0}
set m1_row_y     36.4
set drain_bus    {51.4 55.4}
set band_y       56.8    ;# tap capacitors, snubber and divider
set cret_y       83.6
set cret_pitch   {32.8 31.6}
set vcas_lane    {0.4 1.2}
set vss_in_lane  {1.6 2.6}
set rfac_bar     {26.0 28.0}
set c2_bar       {81.0 82.6}
set tap_strip    2.0
set drain_strap  {0.5 4.5}   ;# metal 5, east of the rows and Cret
set tap_strap    {6.1 9.1}

set cb_col0      0.835   ;# Cb's first column and pitch
set cb_pitch     1.29

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] island.tcl]

proc label_port {name layer index x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
}

cellname rename (UNNAMED) lna_core
units microns
snap internal

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------
# Each row holds a dummy, ten main islands, the replica, ten main islands
# and a dummy, all the same 16-finger island, so that every finger of the
# mirror sees the same diffusion ends and the replica the same neighbours.
# M2's row takes the opposite source/drain cover, so that its drain faces
# the drain bus and its source faces M1's drain.

set mos      sky130_fd_pr__nfet_01v8
set mos_args [list w $finger_w l $finger_l nf $island_nf guard 1 viagb 100 viagt 100]
set islands  [expr {2 * $half_islands + 3}]
set replica  [expr {$half_islands + 1}]
set last     [expr {$islands - 1}]

set y $m1_row_y
foreach {row cover} {1 {viasrc -25 viadrn +25} 2 {viasrc +25 viadrn -25}} {
    set x $row_x
    for {set k 0} {$k < $islands} {incr k} {
        set bbox [place m${row}_$k $mos $x $y {*}$mos_args {*}$cover]
        set island_x($k) [lindex $bbox 0]
        set x [lindex $bbox 2]
    }
    set centre($row) [expr {$y + 1.8}]
    set y [lindex $bbox 3]
}
set island_w [expr {$island_x(1) - $island_x(0)}]
set row_x2   $x
set cb_y     $y
set c1       $centre(1)
set c2       $centre(2)
set cell_x2  [expr {$row_x2 + 0.45}]
set mid_x    [expr {$island_x($replica) + $island_w / 2.0}]

set main_a {}
set main_b {}
for {set k 1} {$k <= $half_islands} {incr k} {
    lappend main_a $k
    lappend main_b [expr {$replica + $k}]
}
set mains [concat $main_a $main_b]

# ----------------------------------------------------------------------------
# Diffusion ends of an island, read from the drawing
# ----------------------------------------------------------------------------
# The kit's model has length-of-diffusion terms that the extraction does not
# pass, so the benches type these three numbers: sa = sb = 0.310,
# sd = 0.330 um for every island, the replica's included.

flatten -nolabels island_probe
load island_probe
set x1 $island_x(1)
box [grid $x1]um [grid $m1_row_y]um [grid [expr {$x1 + $island_w}]]um [grid [expr {$m1_row_y + 3.6}]]um
select area ndiff
lassign [select bbox] diff_x1 dy1 diff_x2 dy2
select clear
select area nfet
lassign [select bbox] gate_x1 gy1 gate_x2 gy2
select clear
load lna_core
cellname delete island_probe
set sa [expr {$gate_x1 - $diff_x1}]
set sb [expr {$diff_x2 - $gate_x2}]
set sd [expr {($gate_x2 - $gate_x1 - $island_nf * $finger_l) / ($island_nf - 1)}]
puts [format "island sa = %.3f sb = %.3f sd = %.3f" $sa $sb $sd]

# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------
# Magic's box around a MOS or resistor cell lies 0.055 um outside its drawn
# edge, so cells placed box to box leave 0.11 um between their ring taps,
# which the joins below fill with tap as well as metal 1. The ring runs
# 0.265 um inside the box; its metal 1 lies only along the top and bottom.

foreach row {1 2} {
    set c $centre($row)
    for {set k 1} {$k < $islands} {incr k} {
        set x $island_x($k)
        rect metal1 [expr {$x - 0.38}] [expr {$c - 1.65}] [expr {$x + 0.38}] [expr {$c + 1.65}]
        rect psubdiff [expr {$x - 0.35}] [expr {$c - 1.62}] [expr {$x + 0.35}] [expr {$c + 1.62}]
    }
}
rect metal1 [expr {$row_x + 0.15}] [expr {$c1 + 1.42}] [expr {$row_x2 - 0.15}] [expr {$c2 - 1.42}]
rect psubdiff [expr {$row_x + 0.18}] [expr {$c1 + 1.45}] [expr {$row_x2 - 0.18}] [expr {$c2 - 1.45}]

# dummies, every terminal on the ring
foreach row {1 2} {
    set c $centre($row)
    foreach k [list 0 $last] {
        set x $island_x($k)
        rect metal1 [expr {$x + 0.15}] [expr {$c - 1.65}] [expr {$x + $island_w - 0.15}] [expr {$c + 1.65}]
    }
    rect metal1 [lindex $vss_in_lane 0] [expr {$c - 1.65}] [expr {$row_x + 0.5}] [expr {$c + 1.65}]
}

# ----------------------------------------------------------------------------
# Finger straps
# ----------------------------------------------------------------------------

foreach k [concat $mains $replica] {
    set x $island_x($k)
    columns $x $c1 0
    columns $x $c2 1
}
foreach k $mains {
    set x $island_x($k)
    set via_x [gate $x $gate_track]
    gate_bars $x $c1 {-1 1} $via_x
    gate_bars $x $c2 {-1} $via_x
}
gate_bars $island_x($replica) $c1 {-1 1}
gate_bars $island_x($replica) $c2 {-1 1}
foreach half [list $main_a $main_b] {
    straps [lindex $half 0] [lindex $half end] $c1
    straps [lindex $half 0] [lindex $half end] $c2
}
straps $replica $replica $c1
straps $replica $replica $c2

# M2's top gate bars, which become part of the vcas plate below
foreach k $mains {
    set x $island_x($k)
    rect metal1 [expr {$x + 0.875}] [expr {$c2 + 0.895}] [expr {$x + 8.475}] [expr {$c2 + 1.155}]
    rect via1 [expr {$x + 0.925}] [expr {$c2 + 0.895}] [expr {$x + 8.425}] [expr {$c2 + 1.155}]
}

# Mr1's sources to the ring at its two outer columns
set x $island_x($replica)
rect metal1 [expr {$x + 0.15}] [expr {$c1 - 0.665}] [expr {[col $x 0] + 0.13}] [expr {$c1 - 0.2}]
rect metal1 [expr {[col $x $island_nf] - 0.13}] [expr {$c1 - 0.665}] [expr {$x + $island_w - 0.15}] [expr {$c1 - 0.2}]

# ----------------------------------------------------------------------------
# Metal 3 tracks
# ----------------------------------------------------------------------------

set deg_top  [lindex $deg_bus 1]
set drain_y1 [lindex $drain_bus 0]

foreach k $mains {
    main_tracks $island_x($k) $c1 $c2 $deg_top
}

# Drain tracks stay clear of the choke, which sits over the islands next to
# the replica. Those islands' drains reach the bus through the strap.
set choke_islands [list $half_islands [expr {$replica + 1}]]
foreach k $mains {
    if {$k in $choke_islands} continue
    drain_tracks $island_x($k) $c2 [expr {$drain_y1 + 1.5}]
}

# The halves of the cascode node (mid) meet on metal 2 between the rows.
set x_a [col $island_x($half_islands) 12]
set x_b [col $island_x([expr {$replica + 1}]) 4]
rect metal2 [expr {$x_a - 0.3}] [expr {$c1 + 1.315}] [expr {$x_b + 0.3}] [expr {$c1 + 2.285}]
foreach x [list $x_a $x_b] {
    rect via2 [expr {$x - 0.14}] [expr {$c1 + 1.66}] [expr {$x + 0.14}] [expr {$c1 + 1.94}]
}

# replica: iref (Mr1's gates and Mr2's drain), mid_r and Mr2's gates
set x1 $island_x($replica)
set iref_track [col $x1 1]
foreach j {1 9} {
    set x [col $x1 $j]
    track $x [expr {$c1 - 1.2}] [expr {$c2 + 0.7}]
    gate_via $x $c1 -1
    gate_via $x $c1 1
    strap_via $x $c2 1
}
foreach j {4 12} {
    set x [col $x1 $j]
    track $x [expr {$c1 + 0.2}] [expr {$c2 - 0.2}]
    strap_via $x $c1 1
    strap_via $x $c2 -1
}
set x [gate $x1 14]
track $x [expr {$c2 - 1.2}] [expr {$c2 + 1.2}]
gate_via $x $c2 -1
gate_via $x $c2 1
set mr2_gate [gate $x1 6]
track $mr2_gate [expr {$c2 - 1.2}] [expr {$c2 + 1.98}]
gate_via $mr2_gate $c2 -1
gate_via $mr2_gate $c2 1

# ----------------------------------------------------------------------------
# Cascode gate plate (vcas) and local bypass Cb
# ----------------------------------------------------------------------------
# Cb is a row of long-gate MOS capacitors directly over M2, inside the same
# ring, so the bypass loop closes through the joined rings within a few
# microns of every cascode gate. Each half's gate bar stays off the vcas
# plate and reaches vcas through two 100 ohm resistors in parallel at the
# row's outer end. Joined directly, 0.02 nH between M2's gates and Cb makes
# the amplifier unstable between 20 and 40 GHz; the 25 ohm of the two halves
# together damps that loop.

set choke_w  [expr {$choke_l + 5.82}]
set choke_x1 [expr {$mid_x - $choke_w / 2.0}]
set choke_x2 [expr {$choke_x1 + $choke_w}]

set cb_args [list w $cb_w l $cb_l nf $cb_nf guard 1 viagb 100 viagt 100]
set cb_width [expr {$cb_nf * $cb_pitch + 1.67}]
set bbox [place cb_a $mos [expr {$choke_x1 - 1.0 - $cb_width}] $cb_y {*}$cb_args]
set cb_box(a) $bbox
set bbox [place cb_b $mos [expr {$choke_x2 + 1.0}] $cb_y {*}$cb_args]
set cb_box(b) $bbox

foreach half {a b} {
    lassign $cb_box($half) x1 y1 x2 y2
    set cb_first [expr {$x1 + $cb_col0}]
    set cb_last  [expr {$cb_first + $cb_nf * $cb_pitch}]

    # ring joined to M2's
    rect metal1 [expr {$x1 + 0.15}] [expr {$c2 + 1.42}] [expr {$x2 - 0.15}] [expr {$y1 + 0.38}]
    rect psubdiff [expr {$x1 + 0.18}] [expr {$c2 + 1.45}] [expr {$x2 - 0.18}] [expr {$y1 + 0.35}]

    # gate bar, clear of the vcas plate below it
    rect metal1 [expr {$cb_first + 0.165}] [expr {$y1 + 0.645}] [expr {$cb_last - 0.165}] [expr {$y1 + 0.905}]
    rect via1 [expr {$cb_first + 0.2}] [expr {$y1 + 0.645}] [expr {$cb_last - 0.2}] [expr {$y1 + 0.905}]
    rect metal2 $x1 [expr {$y1 + 0.625}] $x2 [expr {$y1 + 0.925}]
    rect metal2 $x1 [expr {$c2 + 0.875}] $x2 [expr {$y1 + 0.2}]

    # sources and drains to the ring's upper side
    for {set j 0} {$j <= $cb_nf} {incr j} {
        set x [expr {$cb_first + $j * $cb_pitch}]
        rect metal1 [expr {$x - 0.13}] [expr {$y1 + 5.2}] [expr {$x + 0.13}] [expr {$y1 + 6.05}]
        rect via1 [expr {$x - 0.13}] [expr {$y1 + 5.3}] [expr {$x + 0.13}] [expr {$y1 + 5.95}]
    }
    rect metal1 [expr {$x1 + 0.29}] [expr {$y1 + 6.69}] [expr {$x2 - 0.29}] [expr {$y1 + 6.98}]
    rect via1 [expr {$x1 + 0.45}] [expr {$y1 + 6.705}] [expr {$x2 - 0.45}] [expr {$y1 + 6.965}]
    rect metal2 [expr {$x1 + 0.4}] [expr {$y1 + 5.2}] [expr {$x2 - 0.4}] [expr {$y1 + 7.0}]
}

# Damping resistors Rcb, two beyond each half's outer end
# The resistors are turned, west terminal first. On each, the terminal that
# faces Cb takes a lower metal 2 band from the half's gate bar and the other
# an upper band on vcas; each band crosses the other net's terminals without
# a via.

set damp_res  sky130_fd_pr__res_high_po_5p73
set damp_args [list l $damp_l viagb 100 viagt 100]
set damp_w    6.33    ;# turned cell, box to box

# via 1 on a turned resistor's west or east terminal
proc damp_via {x1 end y1 y2} {
    set t1 [expr {$x1 + ($end eq "west" ? 0.89 : 3.395)}]
    rect via1 [expr {$t1 + 0.15}] $y1 [expr {$t1 + 1.895}] $y2
}

set damp_x(a) [expr {[lindex $cb_box(a) 0] - 0.4 - 2 * $damp_w}]
set damp_x(b) [expr {[lindex $cb_box(b) 2] + 0.4}]
foreach {half cb_end vcas_end} {a east west b west east} {
    set x $damp_x($half)
    set damp_box($half) {}
    for {set n 1} {$n <= 2} {incr n} {
        set bbox [place rcb$half$n $damp_res $x $cb_y clockwise {*}$damp_args]
        lappend damp_box($half) $bbox
        set x [lindex $bbox 2]
        lassign $bbox x1 y1 x2 y2

        # ring joined to M2's
        rect metal1 [expr {$x1 + 0.15}] [expr {$c2 + 1.42}] [expr {$x2 - 0.15}] [expr {$y1 + 0.38}]
        rect psubdiff [expr {$x1 + 0.18}] [expr {$c2 + 1.45}] [expr {$x2 - 0.18}] [expr {$y1 + 0.35}]

        # Cb side in the lower band, vcas side in the upper
        damp_via $x1 $cb_end [expr {$y1 + 0.95}] [expr {$y1 + 2.45}]
        damp_via $x1 $vcas_end [expr {$y1 + 4.95}] [expr {$y1 + 6.44}]
    }
}

# bands of the west pair, vcas from the lane
lassign [lindex $damp_box(a) 0] x1 y1
set x2 [lindex $damp_box(a) 1 0]
rect metal2 [expr {$x1 + 3.395}] [expr {$y1 + 0.625}] [lindex $cb_box(a) 0] [expr {$y1 + 2.5}]
rect metal2 [lindex $vcas_lane 0] [expr {$y1 + 4.9}] [expr {$x2 + 2.935}] [expr {$y1 + 6.49}]

# bands of the east pair, vcas dropped beyond them to M2's plate
lassign [lindex $damp_box(b) 0] x1 y1
set x2 [lindex $damp_box(b) 1 0]
set x3 [lindex $damp_box(b) 1 2]
rect metal2 [lindex $cb_box(b) 2] [expr {$y1 + 0.625}] [expr {$x2 + 2.935}] [expr {$y1 + 2.5}]
rect metal2 [expr {$x1 + 3.395}] [expr {$y1 + 4.9}] [expr {$x3 + 1.0}] [expr {$y1 + 6.49}]
rect metal2 [expr {$x3 + 0.2}] [expr {$c2 + 0.875}] [expr {$x3 + 1.0}] [expr {$y1 + 6.49}]
rect metal2 [expr {$island_x([lindex $main_b end]) + 8.0}] [expr {$c2 + 0.875}] \
            [expr {$x3 + 1.0}] [expr {$c2 + 1.175}]

# vcas plate over M2's main islands, bridged over Mr2 and led west
foreach half [list $main_a $main_b] {
    set x1 [expr {$island_x([lindex $half 0]) + 0.875}]
    set x2 [expr {$island_x([lindex $half end]) + 8.475}]
    rect metal2 $x1 [expr {$c2 + 0.875}] $x2 [expr {$c2 + 1.175}]
}
set bridge_x1 [expr {$island_x($half_islands) + 7.7}]
set bridge_x2 [expr {$island_x([expr {$replica + 1}]) + 1.65}]
rect metal2 $bridge_x1 [expr {$c2 + 0.875}] [expr {$bridge_x1 + 0.775}] [expr {$c2 + 2.4}]
rect metal2 [expr {$bridge_x2 - 0.775}] [expr {$c2 + 0.875}] $bridge_x2 [expr {$c2 + 2.4}]
rect metal2 $bridge_x1 [expr {$c2 + 1.315}] $bridge_x2 [expr {$c2 + 2.4}]
rect metal2 [lindex $vcas_lane 0] [expr {$c2 + 0.875}] [expr {$island_x(1) + 0.875}] [expr {$c2 + 1.6}]

# Mr2's gates reach vcas only through this via.
rect via2 [expr {$mr2_gate - 0.14}] [expr {$c2 + 1.6}] [expr {$mr2_gate + 0.14}] [expr {$c2 + 1.88}]

# ----------------------------------------------------------------------------
# Resistor terminals
# ----------------------------------------------------------------------------
# A turned resistor has its terminals at the west and east ends: metal 1
# from l/2 - 0.055 to l/2 + 2.05 off the body centre, 1.005 um above its box.

set res {sky130_fd_pr__res_high_po_0p35}
set res_args {viagb 100 viagt 100}

proc terminal {bbox length end} {
    lassign $bbox x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {$y1 + 1.005}]
    if {$end eq "east"} {
        return [list $yc [expr {$xc + $length / 2.0 - 0.055}] [expr {$xc + $length / 2.0 + 2.05}]]
    }
    return [list $yc [expr {$xc - $length / 2.0 - 2.05}] [expr {$xc - $length / 2.0 + 0.055}]]
}

# via stack from a terminal up to metal N
proc terminal_stack {term top_metal} {
    lassign $term yc x1 x2
    set v1 [expr {$x1 + 0.2}]
    set v2 [expr {$x2 - 0.2}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$yc - 0.13}] [expr {$x2 - 0.1}] [expr {$yc + 0.13}]
    rect via1 $v1 [expr {$yc - 0.13}] $v2 [expr {$yc + 0.13}]
    rect metal2 [expr {$x1 + 0.1}] [expr {$yc - 0.3}] [expr {$x2 - 0.1}] [expr {$yc + 0.3}]
    if {$top_metal < 3} return
    rect via2 $v1 [expr {$yc - 0.14}] $v2 [expr {$yc + 0.14}]
    rect metal3 [expr {$x1 + 0.1}] [expr {$yc - 0.3}] [expr {$x2 - 0.1}] [expr {$yc + 0.3}]
    if {$top_metal < 4} return
    rect via3 $v1 [expr {$yc - 0.16}] $v2 [expr {$yc + 0.16}]
    rect metal4 [expr {$x1 + 0.1}] [expr {$yc - 0.3}] [expr {$x2 - 0.1}] [expr {$yc + 0.3}]
}

# ----------------------------------------------------------------------------
# Choke (iref west, rfg east)
# ----------------------------------------------------------------------------
# The choke lies over Mr2 between the two halves of Cb, its ring on M2's.
# iref leaves on metal 5 for the south edge, and rfg drops on metal 4 to
# M1's gate bus.

set bbox [place choke $res $choke_x1 $cb_y clockwise l $choke_l {*}$res_args]
set choke_box $bbox
rect psubdiff [expr {$choke_x1 + 0.18}] [expr {$c2 + 1.45}] [expr {$choke_x2 - 0.18}] [expr {$cb_y + 0.35}]

set term [terminal $choke_box $choke_l west]
terminal_stack $term 4
lassign $term yc tx1 tx2
set iref_x [expr {($tx1 + $tx2) / 2.0}]
rect metal4 [expr {$tx1 + 0.1}] [expr {$yc - 0.3}] [expr {$iref_track + 0.2}] [expr {$yc + 0.3}]
rect metal4 [expr {$iref_x - 0.9}] [expr {$yc - 0.9}] [expr {$iref_x + 0.9}] [expr {$yc + 0.9}]
rect via4 [expr {$iref_x - 0.59}] [expr {$yc - 0.59}] [expr {$iref_x + 0.59}] [expr {$yc + 0.59}]
rect metal5 [expr {$iref_x - 0.8}] 0 [expr {$iref_x + 0.8}] [expr {$yc + 0.8}]
track $iref_track [expr {$c2 + 0.7}] [expr {$yc + 0.4}]
rect via3 [expr {$iref_track - 0.16}] [expr {$yc - 0.16}] [expr {$iref_track + 0.16}] [expr {$yc + 0.16}]

set term [terminal $choke_box $choke_l east]
terminal_stack $term 4
lassign $term yc tx1 tx2
set rfg_drop [expr {($tx1 + $tx2) / 2.0}]
set bus_half 0.45
rect metal4 [expr {$rfg_drop - 0.75}] [expr {$c1 - $bus_half}] [expr {$rfg_drop + 0.75}] [expr {$yc + 0.3}]

# ----------------------------------------------------------------------------
# Gate bus (rfg) and source bus (deg)
# ----------------------------------------------------------------------------
# rfg runs on a 0.9 um metal 4 bus, which only just covers the via 3 on
# each gate track, and Cc feeds it at three points. With its drops the bus
# adds about 0.44 ohm to the gate, estimated from the sheet resistance. The
# 1.8 um bus under a metal 5 strap of the second drawing added 0.15 ohm but
# about 30 fF more to the gate, which cost far more gain than the resistance.
# deg runs on its own 5.4 um metal 3 bus and leaves at the middle of the
# row, never through the ring.

set bus_x1 [expr {$island_x(1) + 0.5}]
set bus_x2 [expr {$island_x($last) - 0.5}]
rect metal4 $bus_x1 [expr {$c1 - $bus_half}] $bus_x2 [expr {$c1 + $bus_half}]

rect metal3 $island_x(1) [lindex $deg_bus 0] $island_x($last) [lindex $deg_bus 1]

# ----------------------------------------------------------------------------
# Input coupling Cc (rfg top, rfac bottom)
# ----------------------------------------------------------------------------
# Two units sit west of the pins and one east of them, turned so that its
# bottom plate strip faces the pins. The strips meet on a metal 4 bar
# across the pin gap. The top plates rise to the gate bus on 3 um drops that
# narrow to 1 um over the deg bus, to keep the crossing small.

set cap {sky130_fd_pr__cap_mim_m3_1}
set cc_w    [expr {$cc_side + 1.86}]
set cc_pair [expr {2 * $cc_w + 1.2}]
set cc_x2   [expr {$iref_x - 1.3}]
set deg_x1  [expr {$iref_x + 1.2}]
set deg_x2  [expr {$deg_x1 + 10.0}]
set vss_in_x1 [expr {$deg_x2 + 1.0}]
set vss_in_x2 [expr {$vss_in_x1 + 8.5}]

set bbox [place cc $cap [expr {$cc_x2 - $cc_pair}] 0 w $cc_side l $cc_side nx 2 ny 1]
set cc_box $bbox
rect metal3 [lindex $bbox 0] [lindex $bbox 1] [lindex $bbox 2] [lindex $bbox 3]
set bbox [place cc_east $cap [expr {$vss_in_x2 + 0.5}] 0 sideways w $cc_side l $cc_side nx 1 ny 1]
set cc_east_box $bbox

rect metal4 [expr {[lindex $cc_box 2] - 0.5}] [lindex $rfac_bar 0] \
            [expr {[lindex $cc_east_box 0] + 0.5}] [lindex $rfac_bar 1]
foreach xc [list [expr {[lindex $cc_box 0] + 14.7}] \
                 [expr {[lindex $cc_box 0] + 14.7 + $cc_w + 1.2}] \
                 [expr {[lindex $cc_east_box 0] + 16.16}]] {
    rect metal4 [expr {$xc - 1.5}] 20.0 [expr {$xc + 1.5}] [expr {[lindex $deg_bus 0] - 1.0}]
    rect metal4 [expr {$xc - 0.5}] 20.0 [expr {$xc + 0.5}] [expr {$c1 + $bus_half}]
}

# deg and vss_in leave side by side through the gap
rect metal3 $deg_x1 0 $deg_x2 [lindex $deg_bus 1]
# The wide metal 1 stops short of the ring and meets it through narrow
# fingers, which keeps the ring clear of the wide-metal spacing rules.
set neck_y [expr {$c1 - 2.3}]
rect metal1 $vss_in_x1 0 $vss_in_x2 $neck_y
for {set x $vss_in_x1} {$x + 2.0 <= $vss_in_x2} {set x [expr {$x + 3.25}]} {
    rect metal1 $x [expr {$neck_y - 0.1}] [expr {$x + 2.0}] [expr {$c1 - 1.42}]
}
rect metal2 $vss_in_x1 0 $vss_in_x2 [expr {$c1 - 1.6}]
rect via1 [expr {$vss_in_x1 + 0.2}] 0.2 [expr {$vss_in_x2 - 0.2}] [expr {$neck_y - 0.2}]

# ----------------------------------------------------------------------------
# Drain bus
# ----------------------------------------------------------------------------

rect metal3 $island_x(1) [lindex $drain_bus 0] $cell_x2 [lindex $drain_bus 1]

# ----------------------------------------------------------------------------
# Divider (vdiv between R2 and R1), Rdiv to vcas and the lanes to the rows
# ----------------------------------------------------------------------------

set bbox [place r2 $res 4.0 [expr {$band_y + 0.2}] clockwise l $r2_l {*}$res_args]
set r2_box $bbox
set bbox [place r1 $res 4.0 [lindex $r2_box 3] clockwise l $r1_l {*}$res_args]
set r1_box $bbox
set bbox [place rdiv $res 4.0 [lindex $r1_box 3] clockwise l $rdiv_l {*}$res_args]
set rdiv_box $bbox

# rings joined, and to vss_in
set y [lindex $r2_box 3]
rect psubdiff 4.18 [expr {$y - 0.21}] [expr {[lindex $r1_box 2] - 0.18}] [expr {$y + 0.21}]
set y [lindex $r1_box 3]
rect psubdiff 4.18 [expr {$y - 0.21}] [expr {[lindex $rdiv_box 2] - 0.18}] [expr {$y + 0.21}]
rect metal1 4.15 [expr {[lindex $r2_box 1] + 0.29}] 4.38 [expr {[lindex $rdiv_box 3] - 0.29}]
rect metal1 [lindex $vss_in_lane 0] [expr {[lindex $r2_box 1] + 0.29}] 4.38 [expr {[lindex $r1_box 3] - 0.29}]
set lane_top [expr {[lindex $r1_box 3] - 0.29}]
rect metal1 [lindex $vss_in_lane 0] [expr {$c1 - 1.65}] [lindex $vss_in_lane 1] $lane_top

# vdiv at the west ends of R2 and R1, and along R1 to Rdiv's east end
set low  [terminal $r2_box $r2_l west]
set high [terminal $r1_box $r1_l west]
set rdiv_west [terminal $rdiv_box $rdiv_l west]
set rdiv_east [terminal $rdiv_box $rdiv_l east]
terminal_stack $low 2
terminal_stack $high 2
terminal_stack $rdiv_west 2
terminal_stack $rdiv_east 4
rect metal2 [expr {[lindex $low 1] + 0.1}] [expr {[lindex $low 0] - 0.3}] \
            [expr {[lindex $low 2] - 0.1}] [expr {[lindex $high 0] + 0.3}]
rect metal2 [expr {[lindex $high 2] - 0.1}] [expr {[lindex $high 0] - 0.3}] \
            [expr {[lindex $rdiv_east 2] - 0.1}] [expr {[lindex $high 0] + 0.3}]
rect metal2 [expr {[lindex $rdiv_east 1] + 0.1}] [expr {[lindex $high 0] - 0.3}] \
            [expr {[lindex $rdiv_east 2] - 0.1}] [expr {[lindex $rdiv_east 0] + 0.3}]

# vcas from Rdiv's west end down the lane
rect metal2 [lindex $vcas_lane 0] [expr {[lindex $rdiv_west 0] - 0.3}] \
            [expr {[lindex $rdiv_west 1] + 0.1}] [expr {[lindex $rdiv_west 0] + 0.3}]
rect metal2 [lindex $vcas_lane 0] [expr {$c2 + 0.875}] [lindex $vcas_lane 1] [expr {[lindex $rdiv_west 0] + 0.3}]

# R2's east end to its ring (vss_in), R1's east end up to vdd
set term [terminal $r2_box $r2_l east]
lassign $term yc tx1 tx2
rect metal1 [expr {$tx2 - 0.1}] [expr {$yc - 0.125}] [expr {[lindex $r2_box 2] - 0.15}] [expr {$yc + 0.125}]
set term [terminal $r1_box $r1_l east]
terminal_stack $term 4
lassign $term yc tx1 tx2
set vdd_drop [expr {($tx1 + $tx2) / 2.0}]
rect metal4 [expr {$vdd_drop - 0.75}] [expr {$yc - 0.3}] [expr {$vdd_drop + 0.75}] [expr {$cret_y + 1.0}]

# ----------------------------------------------------------------------------
# Divider bypass Cdiv (vdiv top, vss_in bottom)
# ----------------------------------------------------------------------------
# Two units stand west of Cret and one lies under it, east of R1's vdd drop.
# vdiv reaches the top plates on metal 4 from Rdiv's east end, and the
# bottom plates meet on metal 3 and drop to vss_in beside the rings.

lassign $cdiv_column column_w column_l
lassign $cdiv_band band_w band_l
set cdiv_y [expr {[lindex $rdiv_box 3] + 3.0}]
set cdiv_box(a) [place cdiv_a $cap 1.0 $cdiv_y w $column_w l $column_l nx 1 ny 1]
set cdiv_box(b) [place cdiv_b $cap 1.0 [expr {[lindex $cdiv_box(a) 3] + 1.4}] w $column_w l $column_l nx 1 ny 1]
set cdiv_box(c) [place cdiv_c $cap [expr {$vdd_drop + 2.35}] $cdiv_y w $band_w l $band_l nx 1 ny 1]

# bottom plates
lassign $cdiv_box(a) x1 y1 x2
rect metal3 $x1 $y1 $x2 [lindex $cdiv_box(b) 3]
lassign $cdiv_box(c) cx1 cy1 cx2 cy2
rect metal3 $cx1 $cy1 $cx2 $cy2
rect metal3 $x2 $y1 $cx1 [expr {$y1 + 2.0}]
rect metal3 $x1 [expr {[lindex $r2_box 1] + 0.4}] 4.2 $y1
rect metal2 [lindex $vss_in_lane 0] [expr {[lindex $r2_box 1] + 0.4}] 4.2 [expr {[lindex $r1_box 3] - 0.4}]
rect via1 1.75 [expr {[lindex $r2_box 1] + 0.55}] 4.05 [expr {[lindex $r1_box 3] - 0.55}]
rect via2 1.8 [expr {[lindex $r2_box 1] + 0.6}] 4.0 [expr {[lindex $r1_box 3] - 0.6}]

# top plates
set vdiv_x1 [expr {[lindex $rdiv_east 1] + 0.1}]
set vdiv_x2 [expr {[lindex $rdiv_east 2] - 0.1}]
set bar_y1 [expr {$band_y + 0.4}]
set bar_y2 [expr {$band_y + 2.4}]
set xm [expr {$cx1 + 0.2 + $band_w / 2.0}]
rect metal4 $vdiv_x1 $bar_y1 $vdiv_x2 [expr {$y1 + 1.2}]
rect metal4 $vdiv_x1 $bar_y1 [expr {$xm + 1.0}] $bar_y2
rect metal4 [expr {$xm - 1.0}] $bar_y1 [expr {$xm + 1.0}] [expr {$cy1 + 1.2}]
set xm [expr {$x1 + 0.2 + $column_w / 2.0}]
rect metal4 [expr {$xm - 1.0}] [expr {[lindex $cdiv_box(a) 3] - 1.2}] \
            [expr {$xm + 1.0}] [expr {[lindex $cdiv_box(b) 1] + 1.2}]

# ----------------------------------------------------------------------------
# Tap capacitors C1 (drain top, tap bottom) and C2 (tap top, vss bottom)
# ----------------------------------------------------------------------------

# The generator joins a MIM array's plates only along its columns, so the
# bottom plates are filled into one metal 3 plate, and every unit's top
# plate is tied to a metal 4 bar above or below the array.
proc join_mim {bbox side} {
    lassign $bbox x1 y1 x2 y2
    rect metal3 $x1 $y1 $x2 $y2
    return [list $x1 $x2 [expr {$y1 + 0.2}] [expr {$y1 + 0.2 + $side}] [expr {$side + 3.06}]]
}
proc bar_mim {plates units side bar} {
    lassign $plates x1 x2 first_y last_y pitch_x
    lassign $bar b1 b2
    for {set i 0} {$i < $units} {incr i} {
        set xm [expr {$x1 + 0.2 + $i * $pitch_x + $side / 2.0}]
        if {$b1 > $last_y} {
            rect metal4 [expr {$xm - 1.0}] [expr {$last_y - 1.0}] [expr {$xm + 1.0}] $b2
        } else {
            rect metal4 [expr {$xm - 1.0}] $b1 [expr {$xm + 1.0}] [expr {$first_y + 1.0}]
        }
    }
}

set c1_w [expr {$c1_units * ($c1_side + 3.06) - 1.2}]
set bbox [place c1 $cap [expr {$cell_x2 - $c1_w}] $band_y w $c1_side l $c1_side nx $c1_units ny 1]
set c1_box $bbox
set c1_plates [join_mim $bbox $c1_side]
set drain_bar [list [expr {[lindex $drain_bus 1] - 2.0}] [lindex $drain_bus 1]]
bar_mim $c1_plates $c1_units $c1_side $drain_bar

set c2_w [expr {$c2_units * ($c2_side + 3.06) - 1.2}]
set bbox [place c2 $cap [expr {[lindex $c1_box 0] - 2.0 - $c2_w}] $band_y w $c2_side l $c2_side nx $c2_units ny 1]
set c2_box $bbox
set c2_plates [join_mim $bbox $c2_side]
bar_mim $c2_plates $c2_units $c2_side $c2_bar

# tap strip above C1's plate, under C2's bar
# The strip reaches at least 0.85 um over the bar, so that a smaller C1
# still leaves room for the vias.
set strip_y2 [expr {max([lindex $c1_box 3] + $tap_strip, [lindex $c2_bar 0] + 0.85)}]
rect metal3 [lindex $c1_box 0] [lindex $c1_box 3] $cell_x2 $strip_y2
rect metal4 [lindex $c2_box 0] [lindex $c2_bar 0] [expr {[lindex $c1_box 2] - 1.0}] [lindex $c2_bar 1]
rect via3 [expr {[lindex $c1_box 0] + 1.0}] [expr {[lindex $c2_bar 0] + 0.2}] \
          [expr {[lindex $c1_box 2] - 1.0}] [expr {$strip_y2 - 0.2}]

# C2's bottom plate up into Cret's
rect metal3 [lindex $c2_box 0] [lindex $c2_box 3] [lindex $c2_box 2] $cret_y

# ----------------------------------------------------------------------------
# Drain snubber Csnub (drain top, snub bottom) and Rsnub
# ----------------------------------------------------------------------------

set bbox [place csnub $cap [expr {[lindex $c2_box 0] - 2.2 - $snub_side - 1.86}] $band_y \
          w $snub_side l $snub_side nx 1 ny 1]
set csnub_box $bbox
set snub_plates [join_mim $bbox $snub_side]
bar_mim $snub_plates 1 $snub_side $drain_bar

# drain bar over the bus
set bar_x1 [expr {[lindex $csnub_box 0] + 0.2 + $snub_side / 2.0 - 1.0}]
rect metal4 $bar_x1 [lindex $drain_bar 0] [expr {$cell_x2 - 1.0}] [lindex $drain_bar 1]
rect via3 [expr {$bar_x1 + 0.2}] [expr {[lindex $drain_bar 0] + 0.2}] \
          [expr {$cell_x2 - 1.2}] [expr {[lindex $drain_bar 1] - 0.2}]

# Rsnub is drawn 0.01 um longer than the kit's 0.5 um minimum. Magic takes
# the 0.08 um contact surround off each end of a high-po body and flags a body
# under 0.35 um, so a 0.5 um resistor fails its full rules.
set rsnub_x [expr {[lindex $csnub_box 0] - 2.2 - 7.39}]
set bbox [place rsnub sky130_fd_pr__res_high_po_5p73 $rsnub_x [expr {$band_y + 0.2}] l $snub_l viagb 100 viagt 100]
set rsnub_box $bbox
lassign $bbox x1 y1 x2 y2

# lower terminal to Csnub's bottom plate, upper terminal to the ring on vss_in
foreach {t1 t2} [list [expr {$y1 + 0.89}] [expr {$y1 + 2.935}] [expr {$y1 + 3.395}] [expr {$y1 + 5.44}]] {
    rect metal1 [expr {$x1 + 0.85}] $t1 [expr {$x1 + 6.54}] $t2
    rect via1 [expr {$x1 + 1.0}] [expr {$t1 + 0.1}] [expr {$x1 + 6.39}] [expr {$t2 - 0.1}]
    rect metal2 [expr {$x1 + 0.9}] [expr {$t1 + 0.05}] [expr {$x1 + 6.49}] [expr {$t2 - 0.05}]
    rect via2 [expr {$x1 + 1.0}] [expr {$t1 + 0.15}] [expr {$x1 + 6.39}] [expr {$t2 - 0.15}]
    rect metal3 [expr {$x1 + 0.9}] [expr {$t1 + 0.05}] [expr {$x1 + 6.49}] [expr {$t2 - 0.05}]
}
rect metal3 [expr {$x1 + 0.9}] [expr {$y1 + 0.94}] [expr {[lindex $csnub_box 0] + 0.5}] [expr {$y1 + 2.885}]
rect metal1 [expr {$x1 + 0.85}] [expr {$y1 + 5.0}] [expr {$x1 + 6.54}] [expr {$y2 - 0.15}]

# ring to vss_in, along R2's
rect metal1 [expr {[lindex $r2_box 2] - 0.38}] [expr {$y1 + 0.15}] [expr {$x1 + 0.4}] [expr {$y1 + 0.5}]

# ----------------------------------------------------------------------------
# RF return Cret: thirty stacked pairs (vdd and vss)
# ----------------------------------------------------------------------------
# Each stack is a 30 um cap_mim_m3_1 (contacts on its west 40 %) under a
# 26 um cap_mim_m3_2 (contacts on its east 40 %), both from the same corner.
# They share the metal 4 plate on vdd. vss is the lower bottom plate (metal
# 3, and its metal 4 strip on the east edge) and the upper top plate (metal
# 5). The upper unit's own metal 5 strip on vdd runs beside its top plate,
# so each column's top plates join on a metal 5 spine that meets the metal 4
# strips by via 4 above the array, outside every stack.

lassign $cret_pitch cret_dx cret_dy
set cret_x [expr {$cell_x2 - (($cret_cols - 1) * $cret_dx + 34.14)}]
set cret_top [expr {$cret_y + ($cret_rows - 1) * $cret_dy}]
set cap2 {sky130_fd_pr__cap_mim_m3_2}
for {set col 0} {$col < $cret_cols} {incr col} {
    set cx [expr {$cret_x + $col * $cret_dx}]
    for {set row 0} {$row < $cret_rows} {incr row} {
        set sy [expr {$cret_y + $row * $cret_dy}]
        place cret_lo_${col}_$row $cap $cx $sy w 30 l 30 ccov +40
        place cret_up_${col}_$row $cap2 $cx $sy w 26 l 30 ccov -40
    }

    # vdd: metal 4 plate and metal 5 strip along the column
    rect metal4 $cx $cret_y [expr {$cx + 29.49}] [expr {$cret_top + 30.805}]
    rect metal5 [expr {$cx + 28.0}] $cret_y [expr {$cx + 29.6}] [expr {$cret_top + 30.81}]

    # vss: metal 5 spine, and a via 4 pad on the top stack's metal 4 strip
    rect metal5 [expr {$cx + 15.84}] [expr {$cret_y + 0.485}] [expr {$cx + 26.32}] [expr {$cret_top + 32.41}]
    rect metal4 [expr {$cx + 29.9}] [expr {$cret_top + 30.3}] [expr {$cx + 31.84}] [expr {$cret_top + 34.01}]
    rect via4 [expr {$cx + 30.26}] [expr {$cret_top + 32.62}] [expr {$cx + 31.44}] [expr {$cret_top + 33.8}]
}
set cret_x2 [expr {$cret_x + ($cret_cols - 1) * $cret_dx + 31.84}]
rect metal5 [expr {$cret_x + 15.84}] [expr {$cret_top + 32.41}] $cret_x2 [expr {$cret_top + 34.01}]
rect metal3 $cret_x $cret_y $cell_x2 [expr {$cret_top + 30.4}]

# vdd columns joined in the row gaps and along the east edge
for {set row 0} {$row < $cret_rows - 1} {incr row} {
    set sy [expr {$cret_y + $row * $cret_dy}]
    rect metal4 $cret_x [expr {$sy + 30.64}] $cell_x2 [expr {$sy + 31.36}]
}
set vdd_x1 [expr {$cret_x2 + 0.3}]
rect metal4 $vdd_x1 $cret_y $cell_x2 [expr {$cret_top + 30.805}]

# ----------------------------------------------------------------------------
# Drain and tap straps to the east edge
# ----------------------------------------------------------------------------
# Both run north on metal 5 beside Cret. vss and vdd cross under them to the
# edge on metal 3 and metal 4, and the tap strip crosses under the drain.

set edge_x2 [expr {$cell_x2 + [lindex $tap_strap 1]}]
set drain_x1 [expr {$cell_x2 + [lindex $drain_strap 0]}]
set drain_x2 [expr {$cell_x2 + [lindex $drain_strap 1]}]
set tap_x1 [expr {$cell_x2 + [lindex $tap_strap 0]}]
set vss_y [expr {$cret_y + 1.0 * $cret_dy}]
set tap_y [expr {$cret_y + 1.6 * $cret_dy}]
set vdd_y [expr {$cret_y + 2.5 * $cret_dy}]
set drain_y [expr {$vdd_y + 25.0}]

# via stack from metal 3 to metal 5 over a rectangle
proc stack_35 {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal4 $x1 $y1 $x2 $y2
    rect via4 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    rect metal5 $x1 $y1 $x2 $y2
}

lassign $drain_bus bus_y1 bus_y2
rect metal3 $cell_x2 $bus_y1 $drain_x2 $bus_y2
rect metal4 [expr {$cell_x2 - 1.2}] [lindex $drain_bar 0] $drain_x1 [lindex $drain_bar 1]
stack_35 $drain_x1 $bus_y1 $drain_x2 $bus_y2
rect metal5 $drain_x1 $bus_y1 $drain_x2 [expr {$drain_y + 5.0}]
rect metal5 $drain_x1 [expr {$drain_y - 5.0}] $edge_x2 [expr {$drain_y + 5.0}]

rect metal3 $cell_x2 [expr {$strip_y2 - 6.0}] $edge_x2 $strip_y2
stack_35 $tap_x1 [expr {$strip_y2 - 6.0}] $edge_x2 $strip_y2
rect metal5 $tap_x1 [expr {$strip_y2 - 6.0}] $edge_x2 [expr {$tap_y + 5.0}]

rect metal3 $cell_x2 [expr {$vss_y - 5.0}] $edge_x2 [expr {$vss_y + 5.0}]
# Within 0.4 um of Cret's east strip, vdd's metal 4 must stay under 3 um wide.
rect metal4 [expr {$cell_x2 - 0.1}] [expr {$vdd_y - 1.4}] $drain_x1 [expr {$vdd_y + 1.4}]
rect metal4 $drain_x1 [expr {$vdd_y - 5.0}] $edge_x2 [expr {$vdd_y + 5.0}]

# ----------------------------------------------------------------------------
# Ports, in the schematic's order
# ----------------------------------------------------------------------------

set rfac_x [expr {[lindex $cc_box 0] + 20.0}]
label_port rfac   metal3 1 $rfac_x 0 [expr {$rfac_x + 10.0}] 1.0
label_port deg    metal3 2 $deg_x1 0 $deg_x2 1.0
label_port drain  metal5 3 [expr {$edge_x2 - 1.0}] [expr {$drain_y - 5.0}] $edge_x2 [expr {$drain_y + 5.0}]
label_port tap    metal5 4 [expr {$edge_x2 - 1.0}] [expr {$tap_y - 5.0}] $edge_x2 [expr {$tap_y + 5.0}]
label_port iref   metal5 5 [expr {$iref_x - 0.8}] 0 [expr {$iref_x + 0.8}] 1.6
label_port vdd    metal4 6 [expr {$edge_x2 - 1.0}] [expr {$vdd_y - 5.0}] $edge_x2 [expr {$vdd_y + 5.0}]
label_port vss    metal3 7 [expr {$edge_x2 - 1.0}] [expr {$vss_y - 5.0}] $edge_x2 [expr {$vss_y + 5.0}]
label_port vss_in metal2 8 $vss_in_x1 0 $vss_in_x2 1.0

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

gds write [file join [file dirname [info script]] .. build layout lna_core.gds]
quit -noprompt
