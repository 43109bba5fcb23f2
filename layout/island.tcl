# ----------------------------------------------------------------------------
# island.tcl : drawing procs shared by the core and its probes
# ----------------------------------------------------------------------------

# offsets inside a 1.5 um, 16-finger island, from its box and row centre
set col0         0.835   ;# first source/drain column from the box edge
set gate0        1.075   ;# first gate from the box edge
set pitch        0.48

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# generated device, box lower left at (x, y), optionally turned first
proc place {name device x y args} {
    set turn ""
    if {[lindex $args 0] in {clockwise sideways}} {
        set turn [lindex $args 0]
        set args [lrange $args 1 end]
    }
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$turn eq "clockwise"} {clockwise 90}
    if {$turn eq "sideways"} {sideways}
    move to [grid $x]um [grid $y]um
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

proc col {x1 j} {
    return [expr {$x1 + $::col0 + $j * $::pitch}]
}

proc gate {x1 i} {
    return [expr {$x1 + $::gate0 + $i * $::pitch}]
}

proc track {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# via 2 on a source/drain strap, side -1 below the row centre, +1 above
proc strap_via {x c side} {
    set y1 [expr {$c + $side * 0.3}]
    set y2 [expr {$c + $side * 0.6}]
    rect via2 [expr {$x - 0.14}] [expr {min($y1, $y2)}] [expr {$x + 0.14}] [expr {max($y1, $y2)}]
}

proc gate_via {x c side} {
    set y1 [expr {$c + $side * 0.885}]
    set y2 [expr {$c + $side * 1.165}]
    rect via2 [expr {$x - 0.14}] [expr {min($y1, $y2)}] [expr {$x + 0.14}] [expr {max($y1, $y2)}]
}

# ----------------------------------------------------------------------------
# Finger straps
# ----------------------------------------------------------------------------
# The generator contacts each gate once, at alternate ends, and leaves the
# fingers apart. Gates join on metal 1 bars at both ends. A main island's
# bar rises to metal 2 only under its gate track, because a metal 2 bar
# beside the source and drain straps added about 60 fF to M1's gate. The
# replica's bars keep their metal 2. Source and drain metal covers only the
# quarter of each finger at the end of its strap, so that the two never run
# side by side: full-length metal gave M2 95 fF from drain to source in an
# earlier drawing.

proc gate_bars {x1 c sides {vias {}}} {
    foreach side $sides {
        set y1 [expr {$c + $side * 0.895}]
        set y2 [expr {$c + $side * 1.155}]
        rect metal1 [expr {$x1 + 0.875}] [expr {min($y1, $y2)}] [expr {$x1 + 8.475}] [expr {max($y1, $y2)}]
        if {[llength $vias]} {
            set p1 [expr {$c + $side * 0.875}]
            set p2 [expr {$c + $side * 1.175}]
            foreach x $vias {
                rect via1 [expr {$x - 0.14}] [expr {min($y1, $y2)}] [expr {$x + 0.14}] [expr {max($y1, $y2)}]
                rect metal2 [expr {$x - 0.23}] [expr {min($p1, $p2)}] [expr {$x + 0.23}] [expr {max($p1, $p2)}]
            }
            continue
        }
        rect via1 [expr {$x1 + 0.925}] [expr {min($y1, $y2)}] [expr {$x1 + 8.425}] [expr {max($y1, $y2)}]
        set y1 [expr {$c + $side * 0.875}]
        set y2 [expr {$c + $side * 1.175}]
        rect metal2 [expr {$x1 + 0.875}] [expr {min($y1, $y2)}] [expr {$x1 + 8.475}] [expr {max($y1, $y2)}]
    }
}

# columns of parity low_parity take the strap below the row centre
proc columns {x1 c low_parity} {
    for {set j 0} {$j <= $::island_nf} {incr j} {
        set x [col $x1 $j]
        if {$j % 2 == $low_parity} {
            set y1 [expr {$c - 0.665}]
        } else {
            set y1 [expr {$c + 0.2}]
        }
        rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y1 + 0.465}]
        rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.07}] [expr {$x + 0.13}] [expr {$y1 + 0.395}]
    }
}

proc straps {first last c} {
    set s1 [expr {[col $::island_x($first) 0] - 0.2}]
    set s2 [expr {[col $::island_x($last) $::island_nf] + 0.2}]
    rect metal2 $s1 [expr {$c - 0.7}] $s2 [expr {$c - 0.2}]
    rect metal2 $s1 [expr {$c + 0.2}] $s2 [expr {$c + 0.7}]
}

# ----------------------------------------------------------------------------
# Metal 3 tracks of a main island
# ----------------------------------------------------------------------------
# Columns 1 and 9 carry deg down from M1 and drain up from M2, columns 4
# and 12 join M1's drain to M2's source (mid), and gate 6 joins each
# device's two gate bars. One gate track an island is enough, because a
# metal 1 bar fed at one point adds under 0.01 ohm to the gate.

set gate_track 6

proc main_tracks {x1 c1 c2 deg_top} {
    foreach j {1 9} {
        set x [col $x1 $j]
        track $x [expr {$deg_top - 1.0}] [expr {$c1 - 0.2}]
        strap_via $x $c1 -1
    }
    foreach j {4 12} {
        set x [col $x1 $j]
        track $x [expr {$c1 + 0.2}] [expr {$c2 - 0.2}]
        strap_via $x $c1 1
        strap_via $x $c2 -1
    }
    set x [gate $x1 $::gate_track]
    foreach c [list $c1 $c2] {
        track $x [expr {$c - 1.2}] [expr {$c + 1.2}]
        gate_via $x $c -1
        gate_via $x $c 1
    }
    rect via3 [expr {$x - 0.16}] [expr {$c1 - 0.4}] [expr {$x + 0.16}] [expr {$c1 + 0.4}]
}

proc drain_tracks {x1 c2 top} {
    foreach j {1 9} {
        set x [col $x1 $j]
        track $x [expr {$c2 + 0.2}] $top
        strap_via $x $c2 1
    }
}
