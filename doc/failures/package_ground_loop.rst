Drain snubber returned across the ground bonds
==============================================

With the two ground pins drawn, the package bench (0.2 nH on each ground
pin, 1 nH and 0.1 pF on rfin, rfout and vdd) read a Rollett K of 0.54 at
8.25 GHz at typical, with Lg at 5 nH and Ls at 0.5 nH (``signoff sim
signoff/lna.toml package --corner tt_027C_1v80 --at lg=5.0n --at
ls=0.5n``). The bare sparam bench gave K of 6.5 or more on the same
extraction. Plain ngspice reruns of a copy of that run folder, each with
one bond shorted, showed the bond on vss_in to be the cause (K of 5.4
without it), while the bond on vss alone did not lower K.

The drain snubber returned on vss, the tank's ground, so the drain current
that it carries above the band closed through both ground bonds on its way
back to M1 and M2, and the bounce of vss_in drove the cascode gate through
its local bypass. The snubber's resistor now returns on vss_in, the ground
of M1, M2 and the bypass. K in the package is then 1.35 at 10 GHz and
stays above 1 to 40 GHz, where the network is passive and K approaches 1
from above. In the same reruns 0.3 nH on vss_in brought K down to 0.99
near 4.1 GHz, so the datasheet asks for 0.2 nH or less on each ground pin.

History. Lg of 5 nH and Ls of 0.5 nH were trial values of the retune on
the second drawing, which settled at 5.2 and 0.55 nH. The 0.2 nH asked of
each ground pin comes from a package bench without coupling between bonds.

The third drawing brought the loop back. With less gate wiring capacitance
and 12 % more core current, K in the package fell to 0.885 at 4.15 GHz at
ss_n40C_1v62_low, and stayed between 1.004 and 1.005 at the four locked
corners (``signoff sim signoff/lna.toml package --samples 0``). The same
drawing before the current step read 0.945 there. Lowering the inductance
on each ground pin to 0.1 nH gives 1.018, and 0.05 nH gives 1.068
(``--at lground=0.1n`` and ``0.05n``), so the loop through the shared
ground bonds is again the cause. The row package_k stands open in
signoff/pending with that figure. The drawn core was not made slower to
hide it. The fix belongs to the package itself, with coupled bonds and
damping on the supply.
