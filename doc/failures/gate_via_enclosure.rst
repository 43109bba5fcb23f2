Gate vias without a metal 2 landing
===================================

When the metal 2 gate bars were cut back to the gate tracks, the via 1
and via 2 stacked under each track were left with only the metal 2 that
Magic draws with the vias themselves. Both DRC decks flagged all 60 stacks:
KLayout for the 0.085 um enclosure on two adjacent sides (m2.5, via2.5) and
Magic for metal 2 overlap of via 1 and via 2 (met2.5, via2.4a), found by
``signoff run signoff/lna_core.toml``. Each stack now sits on a 0.46 by
0.3 um metal 2 pad, and DRC passes.
