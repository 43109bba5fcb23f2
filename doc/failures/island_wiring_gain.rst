Gain lost to the islands' wiring
================================

The second drawing splits M1 and M2 into twenty 16-finger islands each.
On its first extraction S21 at typical was 12.18 dB and band S11
-8.54 dB, with Lg at 6 nH and Ls at 0.41 nH (``signoff sim
signoff/lna.toml sparam --corner tt_027C_1v80 --samples 0``), against
14.24 dB on the schematic. The first drawing lost 0.6 dB to its
extraction, this one 2.1 dB. The input's real part fell to 27 ohm.

The islands' gate and source wiring adds 113 fF from rfg to vss_in,
71 fF from rfg to deg and 53 fF from rfg to M1's drain, and at the drain
65 fF to vss_in and 53 fF to M2's source. The gate capacitance to ground
lowers gm Ls / Cgs, and the drain capacitance loads the tank.

The input was retuned on the extraction with Lg at 5.2 nH and Ls at
0.55 nH, which holds band S11 at -10.1 dB or lower at every corner.
The gain was not won back. S21 is 10.36 dB at ss_105C_1v62 against the
10 dB limit, and the margin would need the islands' gate wiring drawn
with less area over the substrate.

History. The cause given in the last sentence was revised twice after
this note. Removing the extracted capacitance of one net class at a time
pointed at side coupling, from the metal 1 gate bars 0.265 um from each
island's own guard ring and the metal 2 gate bars 0.175 um from the deg and
mid straps, rather than area over the substrate (finding T1 of the design
review record). A probe extraction then split the capacitance of rfg, the
M1-M2 node and deg by drawn feature (``make gate-capacitance``,
runs/gate_capacitance.md). Taking the rings' metal 1 away moves the gate's
capacitance by only about 4 fF. The metal 2 over every gate bar, the second
gate track of each island and the metal 5 strap over a 1.8 um gate bus each
cost far more. The third drawing took those out, and narrowed Cc's drops
over the deg bus: rfg keeps 161 fF to vss_in, deg and the M1-M2 node
instead of 237 fF (extracted). S21 at ss_105C_1v62 rose from 10.36 to
11.12 dB with the same coils (``signoff sim signoff/lna.toml sparam noise
--corner tt_027C_1v80,ss_105C_1v62 --samples 0 -j 2``, extracted core).
