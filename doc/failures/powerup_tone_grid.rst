Power-up tone window not uniformly sampled
==========================================

The powerup bench forces time points in its tone window with a pulse
source, so the points come 9 ps and 1 ps apart rather than on one grid, and
the coherent FFT of the two-tone post refused them. A uniform 10 ps grid
over the whole 15 us run would take 1.5 million points. The power-up post
now checks that no raw step in the window exceeds a 40th of a cycle, then
splines the window onto a uniform grid of 64 points a cycle before the FFT.
Its gain reads within 0.01 dB of S21 at typical.
