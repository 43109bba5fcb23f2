Negative output conductance on the extracted core
=================================================

The first extracted core read a Rollett K of -1.52 at 10 GHz at typical,
with S22 just above 0 dB from about 7 GHz up (``signoff sim
signoff/lna.toml sparam --corner tt_027C_1v80`` on the first drawn core).
The kit's MOS generator draws source and drain metal along the whole
finger, so in the 120-finger cascode M2 every drain stripe ran beside a
source stripe across its gate. The extraction gave 95 fF from M2's drain
to its source. A common-gate device with drain-source capacitance and a
capacitive source node shows a negative drain conductance that grows with
frequency. With that one capacitance removed from the extracted netlist, K
rose to 4.3 (plain ngspice run of the same deck with the simulator's
compatibility mode set).

Two changes fixed it. The layout now puts source and drain metal on
opposite quarters of each finger, which lowered the drain-source
capacitance to 38 fF, but K was still 0.80 at ss_n40C_1v62. A drain
snubber (100 ohm res_high_po in series with a 0.1 pF MIM) now loads the
drain above the band for about 0.3 dB of S21 at 2.44 GHz. The figures
after both changes are those of the signoff run given in the README.

History. The 0.1 pF snubber and its 0.3 dB belong to the first drawing.
The snubber capacitor was raised to 0.2 pF when the cascode gate path was
reviewed (finding X3 of the design review record). On the second drawing
the snubber is 100 ohm and 0.2 pF, returned on vss_in, and opening it gave
back 0.53 dB of S21 at typical (finding L2). The figures in the README are
those of the second drawing, not of this fix.
