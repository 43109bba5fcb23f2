nahant-front design note
========================

1. Design
---------

The amplifier is a cascode common-source stage with inductive source
degeneration for the 2.400 to 2.484 GHz WLAN band. M1 and M2 are
nfet_01v8 devices of 480/0.15 um, each 120 fingers of 4 um. The gate coil
Lg (6 nH) and the degeneration coil Ls (0.41 nH, plus about 0.04 nH of the
core's own deg wiring) resonate the input with M1's gate capacitance at
2.44 GHz, and gm Ls / Cgs together with the coil losses gives the input
its 50 ohm real part. The drain coil Ld (2 nH) resonates with C1 in series
with C2 and the drain capacitance near 2.47 GHz. The tap between C1
(3.1 pF) and C2 (2.2 pF) maps the 50 ohm load to about 150 ohm at the
drain and sets a loaded Q near 3. A snubber of 100 ohm and 0.2 pF from the
drain to vss keeps the stage unconditionally stable above the band.

A constant-gm beta multiplier (cgm_bias) sources 250 uA into a replica of
the input stage, Mr2 over Mr1, each 6 of the core's 120 fingers. The
replica's gate voltage reaches M1 through a 20 kohm res_high_po choke, and
a 5.1 pF MIM capacitor couples the gate coil to M1. A res_high_po divider
holds the cascode gate at 0.65 of vdd, bypassed by 11 pF. The drain coil
returns through 100 pF of MIM (Cret) inside the core.

The capacitor values above are those of the schematic. The core is drawn
(section 4), and every figure below is from ``signoff run
signoff/lna.toml`` with the core extracted, unless another run is named.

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
here. The bench finds -4.7 dBm at the worst corner (ss_n40C_1v62_low) and
+0.5 dBm at typical.

2.3 Supply
~~~~~~~~~~

The stage runs from the 1.8 V rail. The drain sits at the supply through
Ld, so the stack's headroom is set by the cascode gate, which the divider
holds at 0.65 of vdd. The ratio is centred between M1's margin over
saturation when slow and cold with low passives and the replica cascode's
when fast and hot with high passives at 1.98 V. M1 keeps 113 mV at
ss_n40C_1v62_low, and 87 mV at the worst point of the drift bench's own
supply and temperature sweep there. The replica cascode keeps 255 mV at
ff_n40C_1v98 and 161 mV at the worst point of its sweep, and 113 mV at
its own worst case (``make crossings``, runs/crossings.md). The supply
power is 9.57 mW at typical against the specification's 12 mW.

2.4 Coil Q
~~~~~~~~~~

Every coil is a lumped model with the specification's Q of 8 at 2.44 GHz,
and sits outside the drawn core. The series resistance is held at its
2.44 GHz value and makes the coil's noise. With Q 8 the gate coil
contributes about 0.3 to the noise factor, so the budget of 5 dB is met
with room (2.03 dB at typical, 2.76 dB at ss_105C_1v62).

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

The kit's nfet_01v8 model has no gate resistance, and the extraction holds
capacitance only, so the gate resistance is estimated and not simulated.
At L = 0.15 um the kit's generator contacts each finger at one end only,
on alternate sides. With 120 fingers of 4 um and a poly sheet resistance
of about 48 ohm per square, R_g = R_poly W_f / (3 n_f L) =
48 x 4 / (3 x 120 x 0.15) = 3.6 ohm. In series with the 50 ohm source it
adds about 0.07 to the noise factor at 27 C and 0.09 at 105 C. The source
metal covers a quarter of each finger (section 4), which leaves about
0.7 ohm of local interconnect in M1's source and adds about 0.015. Together
they would take the worst NF from 2.76 dB to about 3.0 dB.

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
changed in a copy. The sweep runs on the schematic of the core, as tuned
for its extraction, because the sweep's decks are plain ngspice decks that
do not read the extracted netlist.

.. image:: plots/source_sweep.png

The sweep gives the following figures at the chosen point and at the
optimum of each attribute.

================================  ==========  =======  ========  ========
Point (ohm)                       NF (dB)     GT (dB)  IIP3      SFDR (dB)
================================  ==========  =======  ========  ========
50 + j0, chosen                   1.87        14.66    +0.2 dBm  66.21
70 + j40, lowest NF               1.45        14.82    -0.2 dBm  66.24
35 + j40, highest GT              1.59        15.20    -0.0 dBm  66.25
15 - j40, highest IIP3            4.10        12.77    +2.4 dBm  66.17
200 - j40, highest SFDR           2.47        12.11    +1.8 dBm  66.88
================================  ==========  =======  ========  ========

SFDR varies by less than 1 dB over the whole grid (66.13 to 66.88 dB) and
rises slowly with R, so it does not peak near 50 ohm in this design.
Rollett K is 8.8 or more at every point, so stability does not bind
either. The point 50 + j0 is kept. It lies within 0.7 dB of the highest
SFDR on the grid, holds the gain within 0.6 dB of its peak and the noise
figure within 0.5 dB of its minimum, and keeps the input matched (S11 of
-12.2 dB or lower at every corner on the extracted core). Reaching the
grid's SFDR peak at 200 - j40 ohm would cost 2.6 dB of gain and a 4:1
input match.

4. Layout
---------

The core (lna_core) is drawn in Magic by layout/lna_core.tcl, which places
the kit's device generators at fixed coordinates and joins them with
straight metal. ``make layout`` writes build/layout/lna_core.gds. The cell
measures 366.5 x 278.9 um (0.102 mm2, ``signoff run
signoff/lna_core.toml``), and the figure below is drawn from that GDS by
``make layout-plot``.

.. image:: plots/lna_core_layout.png

4.1 Floorplan
~~~~~~~~~~~~~

The RF pins (rfac, deg, drain and tap) and the supply pins leave on the
west edge, facing the off-core coils, and iref enters from the south.
M1's row lies above Cc, with M2's row on top of it and the drain bus, C1
and C2 above that, so the RF path runs upward through the cell in the
order of the circuit. Cret (fifty-five 30 um units) fills the north side
above the vdd bar and sets the cell's width with its eleven columns. The
choke and the divider stand east of the array, away from the tank, with Cb
east of them along the south edge, and the snubber sits at the east end of
the drain bus beside C1. The south-east corner, about 150 x 117 um under
Cret and east of Cb, is left empty.

M1's source leaves on its own 4 um metal 3 bus to the deg pin and never
touches a guard ring. From the far fingers the bus runs about 80 um, and
fed along its length it adds about 0.04 nH in series with Ls. Magic does
not extract it, so lna.spice carries it as an estimate beside the wire
capacitances. The path from M2's gates to Cb, about 90 um of metal 4, is
estimated at 0.15 to 0.2 nH. ``make gate-path`` simulates it with 3.6 ohm
of gate resistance: K stays at 5.5 or more up to 0.2 nH at typical and
at ff_n40C_1v98, and falls below 1 only at 0.4 nH (runs/gate_path.md).

4.2 Matching
~~~~~~~~~~~~

Each transistor row runs dummy, half of the main device (60 fingers),
dummy, replica (6 fingers), dummy, half of the main device, dummy, so Mr1
shares M1's centroid and Mr2 shares M2's. Every device of a row keeps the
4 um finger and its orientation. Each device is its own generator cell
with its own guard ring, so the gap across a device boundary is about
2.1 um rather than the 0.48 um finger pitch, and the dummies do less for
the replica's edges than dummies at the finger pitch would. The mismatch
run gives an S21 sigma of 0.15 dB.

4.3 What the extraction moved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extraction holds 6.07 pF of wiring capacitance, 4.6 pF of which lies
between Cret's plates. The rest that matters is across the tap
capacitors (147 fF from the drain to the tap and 137 fF from the tap to
vss), across Cc (230 fF), and 28 fF from M1's gate to its drain. The tank
fell from 2.47 to 2.34 GHz and band S11 rose to -9.0 dB on the first
extraction, so C1, C2, Lg and Ls were tuned on the extracted core.

The kit's generator draws source and drain metal along the whole finger.
In M2 every drain stripe then ran beside a source stripe, and the 95 fF
between them made the drain's conductance negative above 7 GHz (K of
-1.52 at 10 GHz). The script now covers only the quarter of each finger at
the end of its strap, which leaves 38 fF (mostly the local interconnect
stripes), and the drain snubber restores K to 6.7 or more at every corner.

5. Real-number model
--------------------

5.1 Signal path
~~~~~~~~~~~~~~~

model/lna_model.sv describes the LNA on the complex envelope of its signal
about the carrier f_c = 2.44 GHz, one sample a clock edge. The input is the
incident wave a at rfin and the output is the voltage v_out across the
50 ohm load, so S21 = v_out / a. Each line of the signal path is one of the
following terms.

.. code-block:: text

   v_s   = 2 a + n                           source voltage and input noise
   i_d   = b Gm P_in(f) v_s                  input network, M1 and Ls together
   i_3   = i_d (1 - |i_d|^2 / I_ip3^2)       third-order term
   v_out = Zt P_t(f) i_3                     tank to the 50 ohm load
   tau db/dt = u - b                         bias, u = 1 once vdd has stayed
                                             above V_on for the dead time t_d

   P(f) = (1 + j 2Q (f_c - f_r) / f_r) / (1 + j 2Q (f - f_r) / f_r)

At the carrier the small-signal gain is S21 = 2 b Gm Zt. Two tones of
currents I_1 and I_2 give a product of I_1^2 I_2 / I_ip3^2 at 2 f_1 - f_2,
so the input intercept is (I_ip3 / |Gm|)^2 / (8 x 50 ohm) of available
power. The cubic peaks at |i_d| = I_ip3 / sqrt(3), and the model holds its
output there beyond that point. The noise n has a one-sided density e_n^2
on the source voltage, so F = 1 + e_n^2 / (4 k T0 Rs). Each band shape P is
one resonance normalised to 1 at the carrier and is applied by the bilinear
transform, which keeps the carrier gain exact.

5.2 Parameters
~~~~~~~~~~~~~~

The model bench (``python3 -m rfmeasure.model_bench``, bench model of
signoff/lna.toml) takes every parameter from block simulations of the
corner's own cells, with lna_core extracted, and never from the whole
LNA's S21.

===================  ==========================================================
Block deck           What it gives
===================  ==========================================================
input_stage          Gm, the drain current over the source voltage with the
                     drain held at the supply by an ideal source (input
                     network, M1, M2, Ls and the bias), its band shape, and
                     the input stage's own noise
tank                 Zt, the output voltage over a current injected at the
                     drain, with the input network terminated, the same
                     supply network as the benches and the 50 ohm load, and
                     the output noise of every device
input_twotone        I_ip3, from the drain current's products of two -30 dBm
                     tones at 2.44 and 2.46 GHz, drain held
bias_settle          V_on, t_d and tau, from the core current after a 1 us
                     supply ramp, drain held
===================  ==========================================================

The drain is the one interface that the blocks split. Held at an ideal
voltage it gives the stage's short-circuit current, and driven by a current
it gives the transfer of everything else, so the product Gm Zt differs from
the LNA's S21 only by what reaches the output while the drain is shorted
(the core's coupling from its input nets to the tap). The tank block's
output noise, referred through Gm Zt, gives e_n^2. A first-order rise after
a dead time is fitted to the 10 % and 99 % points of the core current, both
timed from the supply's 90 % point, which is also V_on. The band shapes are
one-resonance fits over 2.34 to 2.54 GHz, refused where they miss the
simulated response by more than 2 %. The input network's fit peaks near
2.12 GHz with a Q of 1.3, below the carrier, because the degeneration's
real part grows with frequency.

The bench then builds the model in Verilator in its run folder, runs it for
S21, IIP3, P1dB, NF and the settling time, simulates the whole LNA's S21 on
transistors at the same corner, and prints s21_error_db and
sfdr_db = 2/3 (IIP3 - MDS), with MDS = -174 dBm/Hz + NF + 10 log10(20 MHz)
as in the paper of section 3. At typical it prints an S21 error of
0.0014 dB, a model S21 of 14.09 dB, IIP3 +0.58 dBm, NF 2.03 dB and SFDR
66.4 dB, and the largest error over the five corners is 0.011 dB at
ss_n40C_1v62_low (``signoff run signoff/lna.toml``).

5.3 What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The third-order term is the input stage's, with the drain held, so the
tank's own swing adds no distortion in the model. The transistors' twotone
bench reads +0.45 dBm at typical against the block's +0.59 dBm. Input and
output match, reverse gain and the start-up waveform are not modelled, and
the bias state scales the gain linearly while it settles. Noise is white
at the source and shaped by the two band shapes.

5.4 Model fault
~~~~~~~~~~~~~~~

tests/faults/drain_coil_to_ground.patch puts the tank's supply pin on vss
in the top cell, a slip on one instance line. The transistors lose their
drain voltage and their S21 falls to -17.3 dB at typical, while the
input-stage block holds the drain at the supply itself and the tank block
writes its own instance line, so the model stays at 14.09 dB. model_s21
then reads 30.3 to 32.2 dB over the five corners (the faults check of
``signoff run signoff/lna.toml``). A pytest
holds each block deck's instances equal to the top cell's, so that the
blocks follow every cell that the LNA uses.
