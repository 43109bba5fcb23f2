nahant-front design note
========================

1. Design
---------

The amplifier is a cascode common-source stage with inductive source
degeneration for the 2.400 to 2.484 GHz WLAN band. M1 and M2 are
nfet_01v8 devices of 480/0.15 um, each 120 fingers of 4 um. The gate coil
Lg (7 nH) and the degeneration coil Ls (0.4 nH) resonate the input with
M1's gate capacitance at 2.44 GHz, and gm Ls / Cgs together with the coil
losses gives the input its 50 ohm real part. The drain coil Ld (2 nH)
resonates with C1 in series with C2 and the drain capacitance at
2.47 GHz. The tap between C1 (4.0 pF) and C2 (2.8 pF) maps the 50 ohm load
to about 150 ohm at the drain and sets a loaded Q near 3.2.

A constant-gm beta multiplier (cgm_bias) sources 250 uA into a replica of
the input stage, Mr2 over Mr1, each 6 of the core's 120 fingers. The
replica's gate voltage reaches M1 through a 20 kohm res_high_po choke, and
a 5 pF MIM capacitor couples the gate coil to M1. A res_high_po divider
holds the cascode gate at 0.62 of vdd, bypassed by 10 pF. The drain coil
returns through 100 pF of MIM (Cret) inside the core.

2. Choices
----------

2.1 Band and channel
~~~~~~~~~~~~~~~~~~~~

The product serves 20 MHz WLAN channels at 2.400 to 2.484 GHz, so the input
is matched and the tank is tuned across that band. The tank is centred at
2.47 GHz rather than 2.44 GHz, so that the MIM corners (plus or minus
11.5 %) detune S21 at 2.44 GHz by a similar amount either way.

2.2 Device
~~~~~~~~~~

nfet_01v8 at the minimum length gives the highest transit frequency of the
kit's core devices. M1 is wide (480 um) because the coils' Q of 8 makes the
gate coil's loss the largest noise term after the source. A wider device
has more gate capacitance and needs less gate inductance, and so less loss.
The current density is 10.4 uA/um at typical and 7.7 uA/um at
ss_n40C_1v62. IIP3 is judged by the twotone bench rather than by the
density alone, because the source degeneration and the input match set it
here. The bench finds at least -7.9 dBm at every corner and crossing.

2.3 Supply
~~~~~~~~~~

The stage runs from the 1.8 V rail. The drain sits at the supply through
Ld, so the stack's headroom is set by the cascode gate, which the divider
holds at 0.62 of vdd. One ratio leaves 74 mV of margin over saturation for
M1 at its worst corner (ss_n40C_1v62_low) and 313 mV for the replica
cascode at ff_n40C_1v98. The supply power is 9.58 mW at typical against the
specification's 12 mW.

2.4 Coil Q
~~~~~~~~~~

Every coil is a lumped model with the specification's Q of 8 at 2.44 GHz,
and sits outside the drawn core. The series resistance is held at its 2.44 GHz value and makes
the coil's noise. With Q 8 the gate coil contributes about 0.3 to the noise
factor, so the budget of 5 dB is met with room (1.97 dB at typical,
2.61 dB at ss_105C_1v62).

2.5 Bias
~~~~~~~~

The beta multiplier holds the transconductance of its own devices to
roughly 1/R, and the replica carries the same W/L density into M1, so gm,
S21 and the input match move little over corners. Its pair uses 15/0.5 um
devices, which have the input device's W/L and so a similar inversion
level, with enough area that mismatch moves the reference by 2.6 % (one
sigma). The core current then follows mobility and resistance: 3.7 mA at
ss_n40C_1v62 and 5.4 mA at ff_n40C_1v98, against 5.0 mA at typical. The
start-up conducts at DC whenever the loop is dead, through a weak pull-up
and a kick device watched by the cascode bias, and carries under 0.5 uA
once the loop runs.

2.6 Gate resistance
~~~~~~~~~~~~~~~~~~~

The kit's nfet_01v8 model has no gate resistance, so it is estimated and
not simulated. With 4 um fingers contacted at both ends, 120 fingers,
L = 0.15 um and a poly sheet resistance of about 48 ohm per square,
R_g = R_poly W_f / (12 n_f L) = 48 x 4 / (12 x 120 x 0.15) = 0.89 ohm.
In series with the 50 ohm source it adds about 0.018 to the noise factor,
or about 0.07 dB at typical.

3. Compromise source match
--------------------------

The source impedance is chosen as in J. S. Fairbanks and L. E. Larson,
"A 5 GHz Low-Power, High-Linearity Low-Noise Amplifier in a Digital
0.35 um CMOS Process" (sections II-A and II-D), by SFDR = 2/3 (IIP3 - MDS) with MDS = -174 dBm/Hz + NF +
10 log10(20 MHz), under unconditional stability. ``make sweep`` presents
source impedances R + jX from 15 to 200 ohm and -40 to +40 ohm at 2.44 GHz
to the amplifier, retunes the gate coil at each point (Lg' = Lg - X/omega)
and measures NF, transducer gain, IIP3, SFDR, K and |Delta| at typical.
The figure below is from that run, and doc/source_sweep.csv holds its
table. The amplifier's own netlist is used at each point, with the gate coil
changed in a copy.

.. image:: plots/source_sweep.png

The sweep gives the following figures at the chosen point and at the
optimum of each attribute.

================================  ==========  =======  ========  ========
Point (ohm)                       NF (dB)     GT (dB)  IIP3      SFDR (dB)
================================  ==========  =======  ========  ========
50 + j0, chosen                   1.97        15.90    -0.5 dBm  65.68
70 + j40, lowest NF               1.53        16.02    -0.8 dBm  65.75
35 + j40, highest GT              1.73        16.54    -0.8 dBm  65.67
15 - j40, highest IIP3            4.28        14.20    +1.8 dBm  65.64
200 - j40, highest SFDR           2.51        13.22    +1.4 dBm  66.57
================================  ==========  =======  ========  ========

SFDR varies by less than 1 dB over the whole grid and rises slowly with R,
so it does not peak near 50 ohm in this design. Rollett K is 5.5 or more at
every point, so stability does not bind either. The point 50 + j0 is kept.
It lies within 0.9 dB of the highest SFDR on the grid, holds the gain
within 0.7 dB of its peak and the noise figure within 0.5 dB of its
minimum, and keeps the input matched (S11 below -16.8 dB at every corner).
Reaching the grid's SFDR peak at 200 - j40 ohm would cost 2.7 dB of gain
and a 4:1 input match.

4. Open work
------------

The drawn core, its extracted rows, the real-number model and the
datasheet are not built yet. signoff/pending lists each of them.
