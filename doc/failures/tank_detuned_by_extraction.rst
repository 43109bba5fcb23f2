Tank and input match detuned by the extraction
==============================================

On the first extracted core the S21 peak fell from 2.47 to 2.34 GHz and
band S11 rose from -18.1 to -9.0 dB at typical (``signoff sim
signoff/lna.toml sparam --corner tt_027C_1v80``). The extraction adds
186 fF between the drain and the tap and 168 fF from the tap to vss across
the tap capacitors, 230 fF across Cc, and 30 fF from M1's gate to its
drain on top of the model's own overlap capacitance.

C1 and C2 were reduced by 18 % (unit sides 23.25 and 23.96 um), which puts
the S21 peak back near 2.47 GHz, and the input was retuned with Lg at
6 nH and Ls at 0.41 nH plus the 0.04 nH estimated for the core's deg
wiring. The MIM generator's units were sized against the extraction, not
the schematic, because the extraction adds about 4 % to each unit.

History. The unit sides, Lg of 6 nH and Ls of 0.41 nH belong to the first
drawing. On the second drawing C1 is three units of 22.67 um and C2 two of
23.37 um, and the input is tuned with Lg at 5.2 nH and Ls at 0.55 nH
(failure note "Gain lost to the islands' wiring").
