Bias mismatch spread S21 over the mismatch run
==============================================

The first beta multiplier used 4.5/0.15 unit devices at the input device's
current density. Their threshold mismatch moved Iref by 9 % (one sigma), and
the sigma of S21 over the 20-sample mismatch run was 0.38 dB, so the spread
goal (drift plus three sigma) read 1.62 dB against 1.5 dB (signoff run of
signoff/lna.toml). The pair now uses 15/0.5 devices with the same W/L, so
the same inversion level, and eleven times the area. Iref moves by 2.6 %,
the S21 sigma is 0.17 dB and the goal reads 0.93 dB.

History. The sigma of 0.17 dB and the goal of 0.93 dB are the first
drawing's. The second drawing reads 0.19 dB and 0.90 dB (``signoff run
signoff/lna.toml``, datasheet section 4.2).
