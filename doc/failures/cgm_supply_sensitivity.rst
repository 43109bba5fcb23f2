Iref moved 25 % across the supply range
=======================================

Without cascodes the drain of the 4x side of cgm_bias followed vdd, and the
drain-induced barrier lowering of the L = 0.15 pair moved Iref from 218 to
281 uA between 1.62 and 1.98 V at tt. Both drains of the pair are now held
by L = 1 cascodes biased from vcas, and the PMOS mirror uses L = 2, which
brings the change down to 1.3 %.

The figures are from block runs of benches/bias_start.sp in plain ngspice
during the design, not from a run of the project's benches.
