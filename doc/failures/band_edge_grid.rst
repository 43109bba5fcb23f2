Band edge missing from the S-parameter grid
===========================================

A linear 10 MHz grid from 0.1 GHz holds 2.400 and 2.440 GHz but not
2.484 GHz, so the highest S11 in the band was taken from 2.400 to 2.480 GHz
only. The sparam bench now runs a second sweep on a 4 MHz grid from 2.400 to
2.484 GHz, 22 points holding both edges, and S11 is judged on it. K, abs(Delta)
and S21 stay on the 10 MHz grid.
