Core probes through the top cell on the extracted core
======================================================

The drift bench first probed the core's inner nets through the top cell,
as in v(xdut.xcore.xcore.mid). signoff rewrites a probe onto the extracted
netlist only where the deck itself instantiates the drawn cell, so these
names would have stayed unresolved on the extraction and voided the whole
run, the s21_drift row with it. Found by reading how signoff maps probe
names, before the core was drawn.

The drift bench now writes out the top cell's few lines (coils, core, bias
and wiring estimates) and instantiates lna_core itself, so that its sense
fingers probe v(xcore.xcore.mid) and the like. Those lines must be kept
equal to circuit/lna.spice.
