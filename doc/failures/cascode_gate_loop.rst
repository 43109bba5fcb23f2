Cascode gate loop under 0.1 nH
==============================

The local bypass first joined the cascode gate plate directly, its gate
bar 1.55 um from M2's gate strap. An inductance in series with M2's gates
(plain ngspice reruns of copies of the extracted sparam run folders, with
M2's 1.37 ohm gate resistance) showed how little the loop may hold. At
ff_n40C_1v98, 5 pH left K at 9.7 from 10 to 40 GHz, 20 pH took it to
-0.43 at 40 GHz, 0.1 nH to -9.1 at 22 GHz and 0.2 nH to -4.0 at 17 GHz,
with abs(S22) above 1. M2's gate capacitance resonates with the loop, and
M2's source shows a negative resistance there. The bypass's return runs
through the ring's ends, up to about 95 um, so the loop can reach about
0.1 nH, which Magic does not extract.

A series resistance in the bypass's branch damps the resonance. With
25 ohm, K stayed at 2.4 or more from 0.1 to 40 GHz up to 0.3 nH at tt and
1.5 or more at ff_n40C_1v98, for 0.1 dB more S21 and about 1.3 dB less
band S11 margin before the input was retuned. Each half of the bypass now
reaches vcas through two res_high_po units in parallel, and M2's own gate
resistance stays at the estimate of the design note.

History. The reruns above took M2's gate resistance as 1.37 ohm, the
one-contact estimate of the second drawing's documents. Counted along the
drawn gate path, M2's estimate is 1.20 ohm at typical and 1.72 ohm at the
high corner (``make gate-resistance``, runs/gate_resistance.md). In the
third drawing the metal 2 vcas plate that feeds M2's gates adds 3.6 ohm,
and M2's estimate is 4.87 ohm at typical and 6.10 ohm at the high corner.
With it and 0.2 nH in the loop, and the divider's MIM bypass behind its
2.9 kohm series resistor, K from 10 to 40 GHz stays at 3.20 or more at
the four locked corners
(``make gate-path``, runs/gate_path.md).
