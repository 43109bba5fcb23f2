Circuit fault planted inside the drawn core
===========================================

The first planted circuit fault exchanged the two resistors of the cascode
divider in the cascode_bias block. On the schematic it failed the s21 row
(S21 -31.4 dB). Once lna_core is drawn, the configuration simulates the
extracted core, not its schematic, and LVS does not compare resistor
bodies. The patched schematic still matches the layout, the simulated
netlist is unchanged, and the fault can no longer be caught.

Circuit faults are now planted where the simulated netlist follows the
source as written: the top cell (lna.spice) and the bias (cgm_bias), or as
a patch to the layout script that is rebuilt before the run. The divider
fault was replaced by an exchange of the drain and tap pins on the core's
instance in the top cell, which fails the s21 row.
