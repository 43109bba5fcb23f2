nahant-front design note
========================

1. Design
---------

The amplifier is a cascode common-source stage with inductive source
degeneration for the 2.400 to 2.484 GHz WLAN band. M1 and M2 are
nfet_01v8 devices of 480/0.15 um, each twenty islands of 16 fingers of
1.5 um. The gate coil Lg (5.2 nH) and the degeneration coil Ls (0.55 nH,
plus about 0.04 nH of the core's own deg wiring) resonate the input with
M1's gate capacitance at 2.44 GHz, and gm Ls / Cgs together with the coil
losses gives the input its real part. The drain coil Ld (2 nH) resonates
with C1 in series with C2 and the drain capacitance. The tap between C1
(3.1 pF) and C2 (2.2 pF) maps the 50 ohm load to about 150 ohm at the
drain and sets a loaded Q near 3. A snubber of 100 ohm and 0.2 pF from the
drain to vss_in keeps the stage unconditionally stable above the band.

A constant-gm beta multiplier (cgm_bias) sources 280 uA into a replica of
the input stage, Mr2 over Mr1, each one island of the same 16 fingers, so
the mirror ratio is 1:20. The replica's gate voltage reaches M1 through a
20 kohm res_high_po choke, and a 5.1 pF MIM capacitor couples the gate
coil to M1. A res_high_po divider holds the cascode gate at 0.68 of vdd.
MOS capacitors of about 5 pF directly over M2 bypass it, through about
25 ohm that damps the gate loop. The divider's own tap is bypassed by
2.9 pF of cap_mim_m3_1 (Cdiv), which reaches vcas only through Rdiv, a
res_high_po of about 2.9 kohm, so the damped bypass stays the cascode
gates' only RF path. The drain coil returns through 100 pF of
stacked MIM (Cret) inside the core. The core has two grounds: vss_in for
the input stage, its rings, the substrate, the bypass and the snubber, and
vss for C2 and Cret.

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
11.5 %) detune S21 at 2.44 GHz by a similar amount either way. On the
third drawing's extraction the model bench fits the tank's resonance at
2.45 GHz at typical, 2.34 to 2.35 GHz at the slow corners with high
capacitors and 2.53 to 2.55 GHz with low ones (model bench of ``signoff
run signoff/lna.toml``), so the centre sits about 1 % under its aim.

2.2 Device
~~~~~~~~~~

nfet_01v8 at the minimum length gives the highest transit frequency of the
kit's core devices. M1 is wide (480 um) because the coils' Q of 8 makes the
gate coil's loss the largest noise term after the source. A wider device
has more gate capacitance and needs less gate inductance, and so less loss.
The current density is 11.7 uA/um at typical and 8.4 uA/um at
ss_n40C_1v62. IIP3 is judged by the twotone bench rather than by the
density alone, because the source degeneration and the input match set it
here. The bench finds -3.8 dBm at the worst corner (ss_n40C_1v62_low) and
+0.7 dBm at typical on the extracted core, and -3.5 and +0.4 dBm on the
schematic core.

2.3 Supply
~~~~~~~~~~

The stage runs from the 1.8 V rail. The drain sits at the supply through
Ld, so the stack's headroom is set by the cascode gate, which the divider
holds at 0.68 of vdd (R1 19.97 um and R2 42.43 um of 0.35 um
res_high_po). The ratio is centred between M1's margin over saturation
when slow and cold with low passives and the replica cascode's when fast
and hot with high passives at 1.98 V. M1 keeps 106 mV at
ss_n40C_1v62_low, and 79 mV at the worst point of the drift bench's own
supply and temperature sweep there. The replica cascode keeps 265 mV at
ff_n40C_1v98 and 166 mV at the worst point of its sweep (``signoff run
signoff/lna.toml``), and 115 mV at the crossing ff_105C_1v98_high
(``signoff sim crossings/crossings.toml drift --corner ff_105C_1v98_high
--samples 0``). M1 loses about 112 mV of margin per e-fold of core
current, so the ratio moved up from 0.65 with the current step of
section 2.5. The supply power is 10.92 mW at typical against the
specification's 12 mW.

2.4 Coil Q
~~~~~~~~~~

Every coil is a lumped model with the specification's Q of 8 at 2.44 GHz,
and sits outside the drawn core. The series resistance is held at its
2.44 GHz value and makes the coil's noise. With Q 8 the gate coil
contributes about 0.3 to the noise factor, so the budget of 5 dB is met
with room (2.09 dB at typical, 2.91 dB at ss_105C_1v62).

2.5 Bias
~~~~~~~~

The beta multiplier holds the transconductance of its own devices to
roughly 1/R, and the replica carries the same W/L density into M1, so gm,
S21 and the input match move little over corners. Its pair uses 15/0.5 um
devices, which have the input device's W/L and so a similar inversion
level, with enough area that mismatch moves the reference by 2.6 % (one
sigma). The core current then follows mobility and resistance: 4.0 mA at
ss_n40C_1v62 and 5.9 mA at ff_n40C_1v98, against 5.6 mA at typical.
Rset (2.85 x 9.5 um) was shortened from 10.95 um once the third drawing
had returned what it could of the gain (section 4.6). The step adds about
16 % to the core current and 0.6 dB to S21 at ss_105C_1v62, and keeps the
typical power under 11 mW. The
start-up conducts at DC whenever the loop is dead, through a weak pull-up
and a kick device watched by the cascode bias, and carries under 0.5 uA
once the loop runs.

2.6 Gate resistance
~~~~~~~~~~~~~~~~~~~

The kit's nfet_01v8 model has no gate resistance, and the extraction holds
capacitance only, so the gate resistance is estimated from the drawing. M1
and M2 are each 20 islands of the generator's 16-finger, 1.5/0.15 um
device. At L = 0.15 um the generator contacts each finger at one end only,
on alternate sides, so each of an island's two metal 1 gate bars takes
8 fingers. A finger's gate current crosses the channel (R_poly W_f / (3 L)
for a finger contacted at one end), a poly neck of 0.11 x 0.15 um, the head
poly up to the licon, one licon and one mcon. In the third drawing each
island has one metal 3 gate track. An M1 bar rises to it through one via 1
and one via 2 cut, and the track drops through two via 3 cuts to the
0.9 um metal 4 rfg bus, which Cc feeds through its three drops. M2's upper
bar lies under the metal 2 vcas plate, and its lower bar climbs the track
to the plate. The plate is fed at its two ends by the halves of the
cascode bypass.

The poly sheet and cut resistances are those of the kit's Magic tech file
(48.2 ohm/sq, 152 ohm a licon and 9.3 ohm an mcon at typical, 55.8 ohm/sq,
252 ohm and 23 ohm at the high corner). The geometry is read from the GDS
by ``$PYTHON_EXE runs/gate_geometry.py``. The resulting estimates are
listed below (``make gate-resistance``, runs/gate_resistance.md).

=========  ==============  ==============
Values     R_g, M1 (ohm)   R_g, M2 (ohm)
=========  ==============  ==============
typical    1.888           4.873
high       2.923           6.099
=========  ==============  ==============

M1's figure holds 0.44 ohm of rfg bus at typical. M2's holds 3.59 ohm of
vcas plate, which is 0.3 um tall over several stretches and fed only at
its ends. Each island's single via 1 and via 2 cut take 7.9 ohm of its
29 ohm path at typical. ``make gate-resistance`` places both estimates in
series with the devices' gates in a copy of the extracted netlist. At
ss_105C_1v62 they raise NF from 2.91 to 3.09 dB and lower S21 from 11.74
to 11.58 dB, and K from 10 to 40 GHz stays at 4.49 or more at every
corner. ``make gate-path`` takes M2's estimate (runs/gate_path.md).

3. Compromise source match
--------------------------

The source impedance is chosen as in J. S. Fairbanks and L. E. Larson,
"A 5 GHz Low-Power, High-Linearity Low-Noise Amplifier in a Digital
0.35 um CMOS Process" (sections II-A and II-D), by SFDR = 2/3 (IIP3 - MDS) with MDS = -174 dBm/Hz + NF +
10 log10(20 MHz), under unconditional stability. ``make sweep`` presents
source impedances R + jX from 15 to 200 ohm and -40 to +40 ohm at 2.44 GHz
to the amplifier, retunes the gate coil at each point (Lg' = Lg - X/omega)
and measures NF, transducer gain, IIP3, SFDR, K and abs(Delta) at typical.
The figure below is from that run, and doc/source_sweep.csv holds its
table. The amplifier's own netlist is used at each point, with the gate coil
changed in a copy. The sweep runs on the schematic of the core, as tuned
for its extraction, because the sweep's decks are plain ngspice decks that
do not read the extracted netlist. The sweep and the figures of this section
were made on the first drawing of the core, with Lg at 6 nH and Ls at
0.41 nH, and were not run again since. On the present drawing 50 + j0 is
no longer within 0.7 dB of the grid's best, which has moved to low source
resistance, and ``make sweep`` stops on the present netlist, whose gate
coil takes the parameter lg.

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

On the first drawing SFDR varied by less than 1 dB over the whole grid
(66.13 to 66.88 dB) and rose slowly with R, so it did not peak near
50 ohm. Rollett K was 8.8 or more at every point, so stability did not
bind either. The point 50 + j0 was kept. On that grid it lay within 0.7 dB
of the highest SFDR and held the gain within 0.6 dB of its peak and the
noise figure within 0.5 dB of its minimum, and it keeps the input matched
(S11 of -11.3 dB or lower at every corner on the third drawing's
extraction). Reaching that grid's SFDR peak at 200 - j40 ohm would have
cost 2.6 dB of gain and a 4:1 input match.

4. Layout
---------

The core (lna_core) is drawn in Magic by layout/lna_core.tcl, which places
the kit's device generators at fixed coordinates and joins them with
straight metal. ``make layout`` writes build/layout/lna_core.gds. The cell
measures 227.2 x 244.0 um (55,439 um2, ``signoff run
signoff/lna_core.toml``), and the figure below is drawn from that GDS by
``make layout-plot``.

.. image:: plots/lna_core_layout.png

4.1 Floorplan
~~~~~~~~~~~~~

The input pins (rfac, deg, iref and vss_in) leave on the south edge and
the output and supply pins (drain, tap, vdd and vss) on the east edge, so
Lg and Ld can be placed on different sides of the core. drain and tap
leave 188 and 134 um north of the south edge, on metal 5 straps beside
Cret, well away from the corner where Lg and Ls land. C1 and C2 are
22.45 and 23.14 um squares (22.67 and 23.37 um in the second drawing). Cc's three units
sit along the south edge under M1's row. M2's row lies on top of M1's,
the bypass row on top of M2's, then the drain bus, and C1 and C2 above
it, so the RF path runs upward through the cell in the order of the
circuit. The snubber and the divider stand west of C2. Cret fills the
north of the cell, with two of the divider's bypass units west of it and
one under it.

M1's source leaves on its own metal 3 bus to the deg pin and never
touches a guard ring. Fed along its length it adds about 0.04 nH in
series with Ls, which Magic does not extract, so lna.spice carries it as
an estimate beside the wire capacitances.

4.2 Islands and matching
~~~~~~~~~~~~~~~~~~~~~~~~

Each transistor row holds a dummy island, ten main islands, the replica
island, ten main islands and a dummy island, all the same 16-finger
island of 1.5/0.15 um. Every finger of the mirror then sees the same
diffusion ends, sa = sb = 0.31 um and sd = 0.33 um, which the layout
script prints. The stress bench sets these on Mr1 and on M1 and compares
the mirror ratio with its value without them. The ratio moves by
0.33 % to 0.43 % at typical and at the two slow corners, against 24 % for the first drawing, whose replica was a
6-finger island beside 60-finger halves.

4.3 Cascode bypass
~~~~~~~~~~~~~~~~~~

The bypass is a row of nfet_01v8 capacitors of 5/1 um fingers, 60 on each
side of the choke, directly over M2's row inside the same ring. Its gate
bar lies 1.55 um from M2's gate strap. Its sources and drains return on
the ring's upper side, which meets M2's ring only at the row's ends, so
the loop from M2's gates through the bypass can reach about 0.1 nH.
Without damping, 0.02 nH in that loop takes K below 1 near 40 GHz. Each
half therefore reaches vcas through two res_high_po units of about
100 ohm in parallel, placed at the row's outer ends, and ``make gate-path``
holds K above 1 from 10 to 40 GHz with twice the estimate
(runs/gate_path.md).

The divider's own tap is bypassed by three cap_mim_m3_1 units of about
2.9 pF together, with their bottom plates on vss_in. They reach vcas only
through Rdiv, a 0.35 x 2 um res_high_po of about 2.9 kohm, which carries
no DC because vcas feeds gates alone. A MIM joined to vcas directly would
short the 25 ohm dampers of Cb, and the gate loop would then ring near
20 GHz, which the capacitance-only extraction does not show. LVS holds
the series resistor: a planted slip that shorts it fails LVS of the
drawn core, while the k_factor_40g row does not catch it
(design review record, section 6).

The drain snubber was kept at 100 ohm and 0.2 pF. With its resistor opened
in copies of the final run folders (plain ngspice reruns), S21 at typical
rose by 0.53 dB, but K fell to 1.13 near 8.7 GHz at ff_n40C_1v98 on the
sparam bench and to 0.97 in the package bench, and band S11 rose to
-9.8 dB before any retune.

4.4 Grounds
~~~~~~~~~~~

vss_in taps the substrate and carries M1's and M2's rings, the resistors'
bodies, the bypass, the snubber and R2's foot, and its pin lies beside deg
so that Ls returns next to M1's source. vss carries C2's bottom plates and
Cret's lower plates as metal only, because two nets that both tap the
substrate are joined by the extraction. The snubber returns on vss_in: on
vss, its current above the band closed through both ground bonds, and
0.2 nH on each took K to 0.54 near 8 GHz in the package bench.

4.5 Stacked capacitors
~~~~~~~~~~~~~~~~~~~~~~

Cret is thirty stacks of a 30 um cap_mim_m3_1 under a 26 um
cap_mim_m3_2 from the same corner, the lower unit contacted on its west
side and the upper on its east side. The two share the metal 4 plate on
vdd, and vss joins the lower bottom plate to the upper top plate by via 4
outside each stack. Cret keeps its 100 pF in about half the area of the
first drawing's 55 single units. supply_return is 0.077 dB at typical and
0.206 dB at ss_105C_1v62_low (``signoff sim crossings/crossings.toml
sparam --corner tt_027C_1v80,ss_105C_1v62_low --samples 0``).

4.6 What the extraction moved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extraction holds 5,610 fF of wiring capacitance, most of it between
Cret's plates (``signoff run signoff/lna_core.toml``). In the second
drawing the islands' gate wiring held 247.7 fF on rfg, 113.4 fF of it to
vss_in, 70.8 fF to deg and 53.1 fF to the M1-M2 node. S21 at
ss_105C_1v62 was 10.36 dB, about 2.3 dB under the schematic core with the
same coils (design review record, section 5).

``make gate-capacitance`` split that capacitance by drawn feature with
probe extractions of one island pair (runs/gate_capacitance.md). The
metal 2 over every gate bar, the second gate track of each island, the
metal 5 strap over the gate bus and the source and drain straps' side
coupling to the gate tracks took most of it, and the rings' metal 1 only
about 4 fF. The third drawing keeps both metal 1 gate bars of each island
and drops the metal 2 bars, one of the two gate tracks and the metal 5
strap, with a 0.9 um metal 4 bus and Cc's drops narrowed over the deg
bus. rfg then holds 164.5 fF (89.9 fF to vss_in, 39.6 fF to deg and
31.7 fF to the M1-M2 node), and S21 at ss_105C_1v62 rose to 11.12 dB with
the second drawing's current. The current step of section 2.5 takes it to
11.74 dB, the lowest of the five corners, against the 11.5 dB of the
row s21_margin.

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
so the input intercept is (I_ip3 / abs(Gm))^2 / (8 x 50 ohm) of available
power. The cubic peaks at abs(i_d) = I_ip3 / sqrt(3), and the model holds its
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
2.10 GHz with a Q of 1.26, below the carrier, because the degeneration's
real part grows with frequency.

The bench then builds the model in Verilator in its run folder, runs it for
S21, IIP3, P1dB, NF and the settling time, simulates the whole LNA's S21 on
transistors at the same corner, and prints s21_error_db and
sfdr_db = 2/3 (IIP3 - MDS), with MDS = -174 dBm/Hz + NF + 10 log10(20 MHz)
as in the paper of section 3. At typical it prints an S21 error of
0.0065 dB, a model S21 of 13.33 dB, IIP3 +0.63 dBm, NF 2.08 dB and SFDR
66.4 dB, and the largest error over the five corners is 0.012 dB at
ss_n40C_1v62_low (``signoff run signoff/lna.toml``).

5.3 What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The third-order term is the input stage's, with the drain held, so the
tank's own swing adds no distortion in the model. The transistors' twotone
bench reads +0.66 dBm at typical against the block's +0.63 dBm. Input and
output match, reverse gain and the start-up waveform are not modelled, and
the bias state scales the gain linearly while it settles. Noise is white
at the source and shaped by the two band shapes.

5.4 Model fault
~~~~~~~~~~~~~~~

tests/faults/drain_coil_to_ground.patch puts the tank's supply pin on vss
in the top cell, a slip on one instance line. The transistors lose their
drain voltage and their S21 collapses, while the input-stage block holds
the drain at the supply itself and the tank block writes its own instance
line, so the model keeps its gain. model_s21 then reads 28.3 to 30.8 dB
over the five corners (the faults check of
``signoff run signoff/lna.toml``). A pytest
holds each block deck's instances equal to the top cell's, so that the
blocks follow every cell that the LNA uses.
