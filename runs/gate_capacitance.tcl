# ----------------------------------------------------------------------------
# gate_capacitance.tcl : one island pair of the core, one feature a step
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. layout island.tcl]

set finger_w  1.5
set finger_l  0.15
set island_nf 16
set row_y     36.4
set deg_bus   {30.6 36.0}
set drain_bus {51.4 55.4}
set step      $env(PROBE_STEP)
set variant   $env(PROBE_VARIANT)
set drawing   $env(PROBE_DRAWING)

cellname rename (UNNAMED) probe
units microns
snap internal

proc tag {name layer x y} {
    box [grid [expr {$x - 0.005}]]um [grid [expr {$y - 0.005}]]um [grid [expr {$x + 0.005}]]um [grid [expr {$y + 0.005}]]um
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# ----------------------------------------------------------------------------
# Islands, rings and labels
# ----------------------------------------------------------------------------
# Every finger and column carries its own label, so that the pieces of one
# net are summed by name even before the straps join them.

set mos sky130_fd_pr__nfet_01v8
set mos_args [list w $finger_w l $finger_l nf $island_nf guard 1 viagb 100 viagt 100]
set bbox [place m1 $mos 3.0 $row_y {*}$mos_args viasrc -25 viadrn +25]
lassign $bbox x1 y1 x2 y2
set bbox [place m2 $mos 3.0 $y2 {*}$mos_args viasrc +25 viadrn -25]
set island_w [expr {$x2 - $x1}]
set island_x(0) $x1
set c1 [expr {$row_y + 1.8}]
set c2 [expr {$c1 + 3.6}]

foreach c [list $c1 $c2] {
    foreach x [list $x1 $x2] {
        rect metal1 [expr {$x - 0.38}] [expr {$c - 1.65}] [expr {$x + 0.38}] [expr {$c + 1.65}]
        rect psubdiff [expr {$x - 0.35}] [expr {$c - 1.62}] [expr {$x + 0.35}] [expr {$c + 1.62}]
    }
}
rect metal1 [expr {$x1 + 0.15}] [expr {$c1 + 1.42}] [expr {$x2 - 0.15}] [expr {$c2 - 1.42}]
rect psubdiff [expr {$x1 + 0.18}] [expr {$c1 + 1.45}] [expr {$x2 - 0.18}] [expr {$c2 - 1.45}]

for {set i 0} {$i < $island_nf} {incr i} {
    tag rfg_$i poly [gate $x1 $i] [expr {$c1 + 0.79}]
    tag vcas_$i poly [gate $x1 $i] [expr {$c2 + 0.79}]
}
for {set j 0} {$j <= $island_nf} {incr j} {
    tag [expr {$j % 2 ? "mid_$j" : "deg_$j"}] locali [col $x1 $j] $c1
    tag [expr {$j % 2 ? "midb_$j" : "drain_$j"}] locali [col $x1 $j] $c2
}
tag vss_in psubdiff [expr {$x1 + 0.03}] [expr {$c1 + 1.535}]

# ----------------------------------------------------------------------------
# Features, one a step
# ----------------------------------------------------------------------------

# The second drawing had metal 2 over every gate bar, two gate tracks an
# island and a 1.8 um gate bus of metal 4 under metal 5.
set second [expr {$drawing eq "second"}]
set via_x  [expr {$second ? {} : [gate $x1 $gate_track]}]
set bus_half [expr {$second ? 0.9 : 0.45}]

# 1, 2: gate bars on metal 1, then their metal 2
if {$step >= 1} {
    gate_bars $x1 $c1 {-1 1} $via_x
    gate_bars $x1 $c2 {-1} $via_x
    rect metal1 [expr {$x1 + 0.875}] [expr {$c2 + 0.895}] [expr {$x1 + 8.475}] [expr {$c2 + 1.155}]
    rect via1 [expr {$x1 + 0.925}] [expr {$c2 + 0.895}] [expr {$x1 + 8.425}] [expr {$c2 + 1.155}]
    rect metal2 [expr {$x1 + 0.875}] [expr {$c2 + 0.875}] [expr {$x1 + 8.475}] [expr {$c2 + 1.175}]
    if {$step < 2 && $second} {
        foreach y [list [expr {$c1 - 1.2}] [expr {$c1 + 0.85}] [expr {$c2 - 1.2}] [expr {$c2 + 0.85}]] {
            box [grid $x1]um [grid $y]um [grid $x2]um [grid [expr {$y + 0.35}]]um
            erase metal2
        }
    }
}

# 3: source and drain columns and their metal 2 straps
if {$step >= 3} {
    columns $x1 $c1 0
    columns $x1 $c2 1
    straps 0 0 $c1
    straps 0 0 $c2
}

# 4: metal 3 tracks
if {$step >= 4} {
    main_tracks $x1 $c1 $c2 [lindex $deg_bus 1]
    if {$second} {
        set x [gate $x1 14]
        foreach c [list $c1 $c2] {
            track $x [expr {$c - 1.2}] [expr {$c + 1.2}]
            gate_via $x $c -1
            gate_via $x $c 1
        }
        rect via3 [expr {$x - 0.16}] [expr {$c1 - 0.4}] [expr {$x + 0.16}] [expr {$c1 + 0.4}]
    }
    drain_tracks $x1 $c2 [expr {[lindex $drain_bus 0] + 1.5}]
}

# 5: this island's share of the deg and drain buses
if {$step >= 5} {
    rect metal3 $x1 [lindex $deg_bus 0] $x2 [lindex $deg_bus 1]
    rect metal3 $x1 [lindex $drain_bus 0] $x2 [lindex $drain_bus 1]
}

# 6, 7: gate bus on metal 4, then its metal 5 strap
if {$step >= 6} {
    rect metal4 $x1 [expr {$c1 - $bus_half}] $x2 [expr {$c1 + $bus_half}]
}
if {$step >= 7 && $second} {
    rect metal5 $x1 [expr {$c1 - 0.9}] $x2 [expr {$c1 + 0.9}]
    set x [expr {$x1 + $island_w / 2.0}]
    rect via4 [expr {$x - 0.59}] [expr {$c1 - 0.59}] [expr {$x + 0.59}] [expr {$c1 + 0.59}]
}

# 8: one of Cc's three metal 4 drops, across the deg bus
if {$step >= 8} {
    set x [expr {$x1 + $island_w / 2.0}]
    if {$second} {
        rect metal4 [expr {$x - 1.5}] 20.0 [expr {$x + 1.5}] [expr {$c1 + 0.9}]
    } else {
        rect metal4 [expr {$x - 1.5}] 20.0 [expr {$x + 1.5}] [expr {[lindex $deg_bus 0] - 1.0}]
        rect metal4 [expr {$x - 0.5}] 20.0 [expr {$x + 0.5}] [expr {$c1 + $bus_half}]
    }
}

# ring metal 1 taken away
if {$variant eq "no_ring_metal"} {
    foreach c [list $c1 $c2] {
        box [grid $x1]um [grid [expr {$c - 1.7}]]um [grid $x2]um [grid [expr {$c - 1.4}]]um
        erase metal1
        box [grid $x1]um [grid [expr {$c + 1.4}]]um [grid $x2]um [grid [expr {$c + 1.7}]]um
        erase metal1
    }
    box [grid $x1]um [grid [expr {$c1 + 1.4}]]um [grid $x2]um [grid [expr {$c2 - 1.4}]]um
    erase metal1
    foreach x [list $x1 $x2] {
        box [grid [expr {$x - 0.4}]]um [grid [expr {$c1 - 1.7}]]um [grid [expr {$x + 0.4}]]um [grid [expr {$c2 + 1.7}]]um
        erase metal1
    }
}

# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

flatten probe_flat
load probe_flat
extract all
ext2spice cthresh 0
ext2spice -o probe.spice
quit -noprompt
