Gate resistance counted without its contact path
================================================

The second drawing's documents gave the gate resistance of M1 and M2 as
0.977 ohm at typical and 1.369 ohm at the high corner, from
(R_poly W_f / (3 L) + R_contact) / n_f. That form counts the channel and
the licon, but not the 0.11 um poly neck between the diffusion and the
contact head, the head poly, the mcon onto the gate bar or the via cuts
from the bars to the gate bus. Measured on the drawing, the neck alone is
35 ohm a finger at typical, against 161 ohm for the channel and 152 ohm for
the licon.

With every term a finger is 369 ohm at typical, and R_g is 1.243 ohm for
M1 and 1.199 ohm for M2 (1.827 and 1.721 ohm at the high corner). With
these values inserted, ``make gate-resistance`` raises NF at ss_105C_1v62
from 3.371 to 3.463 dB, against 3.44 dB with the earlier estimate. The
estimate now lists each term with the geometry that it takes
(runs/gate_resistance.md).

History. The figures above are the second drawing's. The third drawing
has one gate track an island, reached through single via 1 and via 2
cuts, and feeds M2's gates along a metal 2 vcas plate that is 0.3 um tall
over several stretches. Counted along that path, with the rfg bus and
the plate, R_g is 1.888 ohm for M1 and 4.873 ohm for M2 at typical
(2.923 and 6.099 ohm at the high corner). The geometry is read from the
GDS by ``$PYTHON_EXE runs/gate_geometry.py``, and ``make gate-path`` now
takes M2's drawn estimate (runs/gate_resistance.md, runs/gate_path.md).
