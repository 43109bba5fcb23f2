nahant-front datasheet
======================

2.4 GHz WLAN low-noise amplifier, SKY130, 1.8 V

1. Description
--------------

nahant-front is a low-noise amplifier for the 2.400 to 2.484 GHz WLAN band,
built for the receiver of a Wi-Fi microcontroller in SKY130. It is a
cascode common-source stage of nfet_01v8 devices with inductive source
degeneration, loaded by an LC tank that is tapped capacitively down to
50 ohm. A constant-gm reference biases the input device through a replica
mirror and a res_high_po choke, and a res_high_po divider holds the
cascode gate. The source impedance follows the compromise match of
J. S. Fairbanks and L. E. Larson, "A 5 GHz Low-Power, High-Linearity
Low-Noise Amplifier in a Digital 0.35 um CMOS Process" (sections II-A and
II-D). It sits at 50 ohm, where the amplifier is unconditionally stable.
On the design note's source sweep, which retunes the gate coil at each
point, SFDR at 50 ohm was within 0.7 dB of the sweep's best on the first
drawing, but it is not on the present one, where SFDR rises toward low
source resistance. With the coils fixed, SFDR at rfin is not within
0.7 dB of its best. It rises away from 50 ohm toward low, capacitive
source impedances, and 50 ohm lies close to the least noise figure.

The core is drawn in Magic from the kit's device generators. The three
coils sit outside the core, and the constant-gm reference is delivered as
a schematic. A real-number SystemVerilog model with parameters for each
corner serves chip simulations.

2. Features
-----------

* 13.3 dB gain at 2.44 GHz, 11.7 dB at the slowest corner
* 2.1 dB noise figure typical, 2.9 dB at 105 C and 1.62 V
* +0.4 dBm IIP3 typical and -3.5 dBm at the worst corner on the schematic
  core, +0.7 and -3.8 dBm on the extracted core
* S11 of -11.3 dB or lower over the band at every corner
* unconditionally stable from 0.1 to 40 GHz on its own (Rollett K of 3.0 or
  more to 10 GHz, 4.7 or more from 10 to 40 GHz)
* in a package with 1 nH bonds, K of 1.014 or more at four corners with
  0.1 nH on each ground pin, but 0.885 with 0.2 nH (section 6.4)
* 10.9 mW at typical (1.8 V, 27 C), on a 1.62 to 1.98 V rail from -40 to
  105 C
* settles within 1.6 us of the supply reaching 90 %
* core of 227.2 x 244.0 um, clean in DRC and LVS
* real-number model for Verilator, within 0.012 dB of the transistors' S21

3. Block diagram and pins
-------------------------

3.1 Block diagram
~~~~~~~~~~~~~~~~~

The blocks of the amplifier and their connections are shown below. Ld, Lg
and Ls are the off-core coils. The divider's own tap is bypassed by Cdiv,
which reaches vcas only through Rdiv, so the damped bypass Cb stays the
cascode gates' only RF path.

.. code-block:: text

              vdd ----+-----------------+------------------+
                      |                 |                  |
                  Ld (2 nH)         cgm_bias          cascode_bias
                      |   Cret 100 pF   | iref              | vcas (0.68 vdd)
          drain ------+---- snubber     |                  +-- 25 ohm -- Cb 5 pF
            |         C1   100 ohm,     |                  +-- Rdiv 2.9 kohm -- Cdiv 2.9 pF
            |         |    0.2 pF to    |                  |
            |         |    vss_in       |                  |
            |         +---- tap = rfout (50 ohm)           |
           M2 <-------|-----------------|------------------+
            |         C2                |
           M1         |                 +--> replica_bias: Mr2 over Mr1, 1:20
            |        vss                          |
 rfin -Lg (5.2 nH)- rfac --Cc 5 pF-- rfg ----Rchoke 20 kohm---- vbias
                          |
              deg -Ls (0.55 nH)- vss_in

3.2 Pins
~~~~~~~~

The drawn core lna_core has the following pins, which the chip connects to
the coils, the reference and the pads.

=======  =========  ==========  ====================================================
Pin      Direction  Position    Function
=======  =========  ==========  ====================================================
rfac     input      south, 60   RF input after the gate coil Lg, DC-blocked by Cc
iref     input      south, 99   reference current from cgm_bias, 280 uA typical
deg      analog     south, 105  source of M1, degeneration coil Ls to vss_in
vss_in   supply     south, 115  ground of the input stage, the bypass, the snubber
                                and the divider, and the substrate tie
vss      supply     east, 115   ground of C2 and Cret, metal only
tap      output     east, 134   RF output into 50 ohm, DC-blocked by C1 and C2
vdd      supply     east, 163   1.8 V rail, 1.62 to 1.98 V
drain    analog     east, 188   cascode drain, drain coil Ld to vdd
=======  =========  ==========  ====================================================

The position is the pin label's centre in um, along the south edge from
the core's south-west corner and along the east edge from its south-east
corner, as drawn by ``make layout`` in build/layout/lna_core.gds. Drain and
tap sit well north of the south edge, where Lg and Ls land. The reference
cgm_bias has three pins (vdd, iref and vss) and sources its current into
iref, and its vss joins vss_in. The top cell lna of circuit/lna.spice joins
the core, the coils and the reference, with its own pins rfin, rfout, vdd,
vss_in and vss.

4. Electrical characteristics
-----------------------------

4.1 Conditions
~~~~~~~~~~~~~~

Figures are taken at 2.44 GHz with 50 ohm source and load, the supply fed
through 1 nH and 0.5 ohm of wiring, and the coils of section 6 at Q 8.
Typical is tt_027C_1v80. The minimum and maximum are taken over the five
corners of the sign-off, which are the locked corners tt_027C_1v80,
ss_105C_1v62, ss_n40C_1v62 and ff_n40C_1v98 (slow corners with high
resistor and capacitor values, fast ones with low) and the crossing
ss_n40C_1v62_low (slow transistors with low passives, the worst case for
IIP3).

Every figure in the tables of this section is from one ``signoff run
signoff/lna.toml`` on the third drawing of the core, with lna_core
extracted from its layout (capacitance only) and cgm_bias on its schematic,
unless the source column says model. The model's figures come from the
model bench of the same run, and the iip3_schematic row of section 4.3
runs on the schematic core. signoff labels every row of this
configuration "met on the schematic", because cgm_bias has no layout, and
the run folders' cells.spice show that the extracted lna_core is what ran.

4.2 Specification rows
~~~~~~~~~~~~~~~~~~~~~~

Each row of the specification is listed below with its limit. Every one of
them is met in that run.

=====================================  ===========  ========  ========  ========  ================  =========
Parameter                              Limit        Min       Typ       Max       Corner of worst   Source
=====================================  ===========  ========  ========  ========  ================  =========
S21 at 2.44 GHz (dB)                   >= 10        11.74     13.33     14.34     ss_105C_1v62      extracted
S21 drift, 1.62 to 1.98 V, -40 to      <= 1.5                 0.29                tt_027C_1v80      extracted
105 C (dB)
S21 over 20 mismatch samples, sigma    <= 0.5                 0.17                tt_027C_1v80      extracted
(dB)
Drift plus 3 sigma (dB)                <= 1.5                 0.79                                  extracted
NF at 2.44 GHz (dB)                    <= 5.0       1.47      2.09      2.91      ss_105C_1v62      extracted
S11, 2.400 to 2.484 GHz (dB)           <= -8        -11.99    -11.71    -11.28    ff_n40C_1v98      extracted
IIP3, two -30 dBm tones at 2.44 and    >= -10       -3.78     +0.66     +0.71     ss_n40C_1v62_low  extracted
2.46 GHz (dBm)
Rollett K, 0.1 to 10 GHz, lowest       > 1          3.07      3.85      4.81      ff_n40C_1v98      extracted
abs(Delta), 0.1 to 10 GHz, highest     < 1          0.9937    0.9941    0.9941    tt_027C_1v80      extracted
Gain after power-up, -30 dBm (dB)      >= 10        11.72     13.32     14.33     ss_105C_1v62      extracted
Start-up, supply at 90 % to core       <= 10        0.77      1.09      1.50      ss_105C_1v62      extracted
current within 1 % (us)
Supply power, no signal (mW)           <= 12                  10.92               tt_027C_1v80      extracted
Model S21 against the transistors      <= 0.5       0.0060    0.0065    0.012     ss_n40C_1v62_low  model
(dB)
SFDR in 20 MHz, stretch (dB)           >= 60                  66.36               tt_027C_1v80      model
S11 over the band, stretch (dB)        <= -10       -11.99    -11.71    -11.28    ff_n40C_1v98      extracted
=====================================  ===========  ========  ========  ========  ================  =========

abs(Delta) is highest at 0.1 GHz, where both ports are nearly reflective.
The specification asks for IIP3 on schematic transistors. The iip3 row
above runs on the extracted core, and the iip3_schematic row of section 4.3
runs the same bench and measurement on the schematic core at every corner
in the same run. Both are worst at ss_n40C_1v62_low. Neither core is the
lower at every corner: the schematic reads 0.29 and 0.36 dB lower at
tt_027C_1v80 and ss_105C_1v62, and the extracted core 0.30 dB lower at
ss_n40C_1v62_low.

The two are compared below, with the core current that each bench's post
prints, the mean over the two-tone run (run folders twotone/CORNER and
twotone_schematic/CORNER of the same run). The quiescent current is given
in section 6.3.

================  ================  =================  ===========  ============
Corner            IIP3, extracted   IIP3, schematic    Core (mA),   Core (mA),
                  (dBm)             (dBm)              extracted    schematic
================  ================  =================  ===========  ============
tt_027C_1v80      +0.66             +0.37              5.67         5.69
ss_105C_1v62      -2.01             -2.38              5.55         5.59
ss_n40C_1v62      -2.46             -2.45              4.09         4.15
ff_n40C_1v98      +0.71             +0.74              5.94         5.92
ss_n40C_1v62_low  -3.78             -3.47              5.81         5.86
================  ================  =================  ===========  ============

4.3 Design rows
~~~~~~~~~~~~~~~

The sign-off also holds the rows below, whose bounds are the design's own.
The S21 budget row holds S21 at every corner to the 11.5 dB that the
architecture budgets at ss_105C_1v62, 1.5 dB over the specification's
limit.

=====================================  ===========  ========  ========  ========  ================
Parameter                              Bound        Min       Typ       Max       Corner of worst
=====================================  ===========  ========  ========  ========  ================
Reference after a 1 ms ramp or a dip   >= 125       211.9     295.5     309.1     ss_n40C_1v62
to 0.6 V (uA)
Start-up current once the loop runs    <= 2         0.15      0.27      0.47      ff_n40C_1v98
(uA)
M1 margin over saturation (mV)         >= 50        106       283       436       ss_n40C_1v62_low
Mr2 margin over saturation (mV)        >= 50        265       366       631       ff_n40C_1v98
M1 margin, worst of 1.62 to 1.98 V     >= 50        79.2      157       170       ss_n40C_1v62_low
and -40 to 105 C (mV)
Mr2 margin, worst of the same sweep    >= 50        166       198       290       ff_n40C_1v98
(mV)
S21, bench supply against a stiff      <= 0.3                 0.077               tt_027C_1v80
rail (dB)
Power-up gain against S21 (dB)         <= 0.3                 0.0073              tt_027C_1v80
S21 against the architecture's         >= 11.5      11.74     13.33     14.34     ss_105C_1v62
budget (dB)
Rollett K, 10 to 40 GHz, lowest        > 1          4.73      6.37      8.87      ff_n40C_1v98
abs(Delta), 10 to 40 GHz, highest      < 1          0.9976    0.9980    0.9984    ss_105C_1v62
Kick, ringing 30 to 40 ns after a      <= 0.1       9.6e-5    1.05e-4   1.21e-4   ss_n40C_1v62_low
1 mV step over the first 10 ns
S21 in the package (dB)                >= 10        12.06     13.31     13.96     ss_105C_1v62
S11 in the package, over the band      <= -8        -13.86    -13.78    -12.29    ss_105C_1v62
(dB)
Rollett K in the package, 0.1 to       > 1          0.885     1.004     1.005     ss_n40C_1v62_low
40 GHz, lowest (open)
abs(Delta) in the package, 0.1 to      < 1          0.9997    0.9998    0.9998    ss_105C_1v62
40 GHz, highest
NF in the package (dB)                 <= 5.0       1.51      2.14      2.98      ss_105C_1v62
Mirror ratio with diffusion stress     <= 3         0.33      0.43      0.43      tt_027C_1v80
against without (%)
IIP3 on the schematic core, two        >= -10       -3.47     +0.37     +0.74     ss_n40C_1v62_low
-30 dBm tones (dBm)
=====================================  ===========  ========  ========  ========  ================

Every design row is met except K in the package, which is 0.885 at
ss_n40C_1v62_low and stands open in signoff/pending (section 6.4). The
mirror ratio is judged at tt_027C_1v80, ss_n40C_1v62 and ss_105C_1v62 only.
The reference row reads the bias_start bench's own load, a 22.4/0.15 um
diode, so its figures are not the reference that the replica takes in the
amplifier (section 6.3).

4.4 Model figures
~~~~~~~~~~~~~~~~~

The model bench prints the following figures of the model at each corner,
beside the transistors' S21 at the same corner (command.log of each run
folder model/CORNER). NF is from the model's noise-floor run, and
SFDR = 2/3 (IIP3 - MDS) with MDS = -174 dBm/Hz + NF + 10 log10(20 MHz).

================  =========  =========  ==========  ==========  ======  =========  ===========
Corner            S21,       S21,       IIP3 (dBm)  P1dB (dBm)  NF      SFDR (dB)  Settling
                  model      trans-                             (dB)               (us)
                  (dB)       istors
                             (dB)
================  =========  =========  ==========  ==========  ======  =========  ===========
tt_027C_1v80      13.333     13.327     +0.63       -9.03       2.08    66.36      1.11
ss_105C_1v62      11.745     11.736     -1.35       -10.96      2.91    64.49      1.52
ss_n40C_1v62      11.922     11.916     -2.04       -11.65      1.87    64.72      1.49
ff_n40C_1v98      14.347     14.339     +0.63       -8.97       1.46    66.77      0.77
ss_n40C_1v62_low  13.788     13.776     -2.54       -12.14      1.66    64.52      1.06
================  =========  =========  ==========  ==========  ======  =========  ===========

The model's IIP3 is the input stage's own, with the drain held at the
supply. It lies from 0.08 dB below to 1.24 dB above the transistors'
twotone bench on the extracted core, the most at ss_n40C_1v62_low, because
the tank's swing adds its own distortion. Its P1dB follows from the cubic
term at about 9.6 dB below IIP3.

5. Typical curves
-----------------

The curves below are drawn by ``make plots`` (runs/plots.py), which runs
``signoff sim signoff/lna.toml`` for the sparam and noise benches at the
five corners and the powerup bench at typical, into build/plots/, with the
core extracted. The linearity curves are drawn from runs/linearity.csv,
which ``make linearity`` writes from the model, and the source-impedance
sweep from ``make sweep``.

.. image:: plots/sparam_corners.png

S21, S11 and S22 against frequency at the five corners.

.. image:: plots/nf.png

Noise figure against frequency at the five corners.

.. image:: plots/linearity.png

Output power of one tone, and of each of two tones with their
third-order product, against input power per tone, from the model at
typical. The model's IIP3 is +0.63 dBm and its P1dB -8.99 dBm
(runs/linearity.md). Above P1dB the curves show the model's saturation,
not the transistors'.

.. image:: plots/powerup.png

Supply voltage, core current and output from a 0 V supply at typical. The
core current settles within 1 % of its final 5.63 mA 1.09 us after the
supply reaches 90 %, and the supply takes 10.92 mW.

.. image:: plots/stability.png

Input stability circle and unilateral source gain circles at 2.44 GHz,
typical, from scikit-rf. The stability circle lies outside the Smith chart.
Noise circles are not drawn, because the benches give no noise parameters.

.. image:: plots/source_sweep.png

NF, gain, IIP3, Rollett K and SFDR against source impedance at typical, on
the schematic of the first drawing of the core (``make sweep``), which was
not run again on the second or third drawing. 50 + j0 ohm is the point
chosen.

.. image:: plots/lna_core_layout.png

The drawn core (``make layout-plot``).

6. Application information
--------------------------

6.1 Coils
~~~~~~~~~

The core needs three coils, each with a Q of 8 at 2.44 GHz. A higher Q
raises the gain but takes resistance out of the input match, and coils of
a much higher Q, such as off-chip parts, fail the S11 row at ff_n40C_1v98.
The figures were designed with a lumped coil whose series resistance is
held at its 2.44 GHz value. Wiring from the core's pins to the coils adds
capacitance to ground, and the estimates of circuit/lna.spice already hold
20 fF at rfac and 30 fF at deg and drain. The coils are listed below.

=====  ============  ========  ===========  ==============
Pin    Coil          L (nH)    Q at         Series R
                               2.44 GHz     (ohm)
=====  ============  ========  ===========  ==============
rfac   Lg to rfin    5.2       8            9.97
deg    Ls to vss_in  0.55      8            1.05
drain  Ld to vdd     2         8            3.83
=====  ============  ========  ===========  ==============

The core's deg bus adds about 0.04 nH in series with Ls, which lna.spice
carries as an estimate. Lg and Ld leave the core on different edges, while
Ls lands beside Lg on the south edge. lna.spice couples Lg to Ld by the
parameter coil_coupling and Lg to Ls by coil_coupling_ls (k, zero by
default). ``make coupling`` swept each from 0 to 0.05 with the other at
zero, at tt_027C_1v80 and ff_n40C_1v98 on the extracted core
(runs/coupling.md), with the dots at the rfin end of Lg, the drain end of
Ld and the deg end of Ls. The figures at k = 0.05 are compared with those
at k = 0 below.

=====================  ================  ==========  ==========  ===========  ===========
Coupling at k = 0.05   Corner            S21 (dB)    S11, band   K, 0.1 to    K, 10 to
                                                     (dB)        10 GHz       40 GHz
=====================  ================  ==========  ==========  ===========  ===========
none                   tt_027C_1v80      13.33       -11.71      3.85         6.37
Lg to Ld               tt_027C_1v80      11.93       -12.30      1.30         3.35
Lg to Ls               tt_027C_1v80      12.91       -14.41      3.92         5.61
none                   ff_n40C_1v98      14.34       -11.28      3.07         4.73
Lg to Ld               ff_n40C_1v98      13.30       -10.33      1.21         2.73
Lg to Ls               ff_n40C_1v98      13.87       -13.72      3.09         4.21
=====================  ================  ==========  ==========  ===========  ===========

Coupling of Lg to Ld costs the most. It lowers S21 by 1.4 dB at typical
and K below 10 GHz to 1.21 at ff_n40C_1v98, so Ld should be placed away
from Lg. Coupling of Lg to Ls lowers S21 by about 0.4 dB and improves the
band's S11, and K below 10 GHz stays near its uncoupled value. Coupling of
the other sign (one coil wound the other way) fails the S11 row, and then
K, at a much smaller k than the table shows, so Ld must be placed where its
coupling to Lg is negligible, or wound so that any coupling has the sign of
the table. The extra capacitance that each coil pin takes
(runs/coil_margin.md) was measured on the first drawing, with Lg at 6 nH
and Ls at 0.41 nH, and was not run again since.

6.2 Supply and bypass
~~~~~~~~~~~~~~~~~~~~~

The core holds 100 pF of stacked MIM capacitance (Cret) from vdd to vss,
which returns the tank's RF current. Every figure was taken with 1 nH and
0.5 ohm of supply wiring. Against a stiff rail S21 moves by 0.077 dB at
typical (the supply_return row) and by 0.206 dB at ss_105C_1v62_low
(``signoff sim crossings/crossings.toml sparam --corner
tt_027C_1v80,ss_105C_1v62_low --samples 0 -j 1``, on the same design).
Supply wiring of more than 1 nH should be checked with the sparam bench.

6.3 Bias
~~~~~~~~

cgm_bias is trimmed to source 280 uA into iref at typical, where the
replica sets the input device's gate through the 20 kohm choke. The core
then draws 5.63 mA at rest, 20 times the reference through the 1:20
mirror. The reference starts from its own start-up after a 1 us or a 1 ms
supply ramp and after a dip to 0.6 V, and there is no enable pin. The core
current follows the reference over corners. The quiescent core current of
the drift bench in ``signoff run signoff/lna.toml`` is listed below.

================  ===============
Corner            Core (mA)
================  ===============
tt_027C_1v80      5.63
ss_105C_1v62      5.52
ss_n40C_1v62      4.04
ff_n40C_1v98      5.89
ss_n40C_1v62_low  5.77
================  ===============

The specification bounds supply power at typical only, where it is
10.92 mW. Over the nine crossings of passives, supply and temperature
that ``make crossings`` runs (runs/crossings.md) it ranges from 7.08 mW at
ff_n40C_1v62_high to 14.13 mW at ss_105C_1v62_low, where low resistors
raise the reference. Those crossings leave out low resistors at 105 C and
1.98 V, where the supply power is higher, so 14.13 mW is not the maximum
over the operating range.

6.4 Package and grounds
~~~~~~~~~~~~~~~~~~~~~~~

The package bench places a 0.1 pF pad and a 1 nH bond on rfin, rfout and
vdd, and a 0.2 nH bond on each ground pin, vss_in and vss. The figures
below are from its run in ``signoff run signoff/lna.toml``.

==================  ===========  ========  ========  ========  ================
Parameter           Bound        Min       Typ       Max       Corner of worst
==================  ===========  ========  ========  ========  ================
S21 (dB)            >= 10        12.06     13.31     13.96     ss_105C_1v62
S11, band (dB)      <= -8        -13.86    -13.78    -12.29    ss_105C_1v62
Rollett K, 0.1 to   > 1          0.885     1.004     1.005     ss_n40C_1v62_low
40 GHz (open)
abs(Delta), 0.1 to  < 1          0.9997    0.9998    0.9998    ss_105C_1v62
40 GHz
NF (dB)             <= 5.0       1.51      2.14      2.98      ss_105C_1v62
==================  ===========  ========  ========  ========  ================

With 0.2 nH on each ground pin the amplifier is not unconditionally stable
in the package. K is 0.885 at 4.15 GHz at ss_n40C_1v62_low, and the row
stands open in signoff/pending. The third drawing's lower gate wiring
capacitance and its higher core current raise the gain around the loop
that the two ground bonds close. At the other four corners K is lowest at
40 GHz, where the pads and bonds make both ports nearly lossless
reflections, but ff_n40C_1v98 shows the same dip, to 1.05 at 4.12 GHz
(scikit-rf on the run's lna.s2p files).

The ground bonds were swept at four corners (``signoff sim
signoff/lna.toml package --corner
tt_027C_1v80,ff_n40C_1v98,ss_105C_1v62,ss_n40C_1v62_low --samples 0 --at
lground=0.1n,0.3n -j 3``, on the same design). Its lowest K from 0.1 to
40 GHz is given below.

================  ==============  ==============
Corner            K, 0.1 nH       K, 0.3 nH
================  ==============  ==============
tt_027C_1v80      1.017           0.713
ss_105C_1v62      1.014           1.002
ff_n40C_1v98      1.021           0.415
ss_n40C_1v62_low  1.018           0.534
================  ==============  ==============

The amplifier therefore needs 0.1 nH or less on each ground pin. At
0.1 nH the other package figures stay within their bounds at these four
corners, with S21 of 11.98 dB or more, band S11 of -11.52 dB or lower and
NF of 2.95 dB or less, all worst at ss_105C_1v62. ss_n40C_1v62 was not run
at 0.1 nH.

7. Real-number model
--------------------

7.1 Description
~~~~~~~~~~~~~~~

model/lna_model.sv describes the LNA on the complex envelope of its signal
about 2.44 GHz, one sample on each rising clock edge. It holds the gain and
its band shape, a third-order term set by IIP3, input-referred noise from a
seeded generator, and the bias settling after the supply rises. Its
equations are given in the design note, section 5. Verilator 5 builds it
(``make model`` runs its testbench).

7.2 Ports and parameters
~~~~~~~~~~~~~~~~~~~~~~~~

The model's ports are listed below.

======  =========  ======  ==================================================
Port    Direction  Type    Function
======  =========  ======  ==================================================
clk     input      logic   sample clock at SAMPLE_RATE_HZ
vdd     input      real    supply voltage (V)
in_i    input      real    incident wave at rfin, in-phase part (V peak)
in_q    input      real    incident wave at rfin, quadrature part (V peak)
out_i   output     real    voltage across the 50 ohm load, in-phase (V peak)
out_q   output     real    voltage across the 50 ohm load, quadrature (V peak)
======  =========  ======  ==================================================

The module parameters are listed below.

==============  ===========  ===============================================
Parameter       Default      Function
==============  ===========  ===============================================
PARAM_FILE      ""           parameter file of one corner
SAMPLE_RATE_HZ  320.0e6      envelope sample rate
SEED            1            seed of the noise generator
NOISE           1            0 turns the input noise off
==============  ===========  ===============================================

A plusarg ``+lna_params=PATH`` overrides PARAM_FILE at run time. The model
reads its file at time 0 and stops the simulation with a message when the
file is missing or a name is missing, repeated, unknown or not a finite
number. It must not be clocked at time 0.

7.3 Parameters at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench writes the parameter file lna_model.params into its run
folder, build/signoff/lna/spec/model/CORNER/ under ``signoff run
signoff/lna.toml``. The files of the run of section 4 hold the values
below.

=============  ============  ============  ============  ============  ================
Parameter      tt_027C_1v80  ss_105C_1v62  ss_n40C_1v62  ff_n40C_1v98  ss_n40C_1v62_low
=============  ============  ============  ============  ============  ================
gm_s (mS)      50.61         44.63         45.31         57.02         52.41
gm_deg         61.4          59.1          58.2          63.0          60.4
input_f_hz     2.139e9       2.142e9       2.132e9       2.140e9       2.144e9
input_q        1.206         1.250         1.243         1.167         1.196
zt_ohm         45.86         43.32         43.54         45.74         46.67
zt_deg         9.4           -4.5          -4.2          24.1          21.8
tank_f_hz      2.446e9       2.344e9       2.348e9       2.552e9       2.534e9
tank_q         2.689         2.550         2.562         2.813         2.855
ip3_current_a  0.03430       0.02423       0.02272       0.03892       0.02482
noise_v2_hz    4.930e-19     7.608e-19     4.305e-19     3.208e-19     3.729e-19
bias_on_v      1.620         1.458         1.458         1.782         1.458
bias_delay_s   410e-9        627e-9        649e-9        244e-9        552e-9
bias_tau_s     151e-9        194e-9        182e-9        114e-9        111e-9
=============  ============  ============  ============  ============  ================

carrier_hz is 2.44e9 at every corner. A parameter file for one corner is
made by ``signoff sim signoff/lna.toml model --corner CORNER``.

7.4 Use in a chip simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A chip simulation instantiates the model with a parameter file and a
clock at the envelope sample rate, for example:

.. code-block:: systemverilog

   lna_model #(
     .PARAM_FILE     ("lna_model.params"),
     .SAMPLE_RATE_HZ (320.0e6),
     .SEED           (64'd7),
     .NOISE          (1'b1)
   ) lna (
     .clk   (envelope_clk),
     .vdd   (vdd_rail),
     .in_i  (antenna_i),
     .in_q  (antenna_q),
     .out_i (lna_out_i),
     .out_q (lna_out_q)
   );

The sample rate must hold the wanted signal and its third-order products
(160 MHz or more for a 20 MHz channel and a neighbour). The model leaves
out the input and output match and the reverse gain, so the next stage is
assumed to be a 50 ohm load.

8. Verification status
----------------------

Both configurations were run whole with ``signoff run`` on the third
drawing of the core. The release bars were not run, because items are open. The
verdicts are listed below.

=======================  ===============  ==================================================
Configuration            Verdict          Checks
=======================  ===============  ==================================================
signoff/lna_core.toml    SIGNOFF PASS     DRC (KLayout deck and Magic's full rules), LVS
                                          (87 devices and 8 ports), extraction (5,610 fF
                                          of wiring), core_s21 on the extracted core at
                                          the four locked corners (worst 11.74 dB at
                                          ss_105C_1v62), and both layout faults
                                          (replica_cascode_via_missing and
                                          divider_resistor_shorted) caught by LVS
signoff/lna.toml         SIGNOFF OPEN     32 of 33 spec items at five corners with
                                          lna_core extracted, with the mismatch run of
                                          20 samples (package_k missed), both goals, and
                                          3 of 5 faults (bypass_open_kick and
                                          divider_resistor_shorted_k40 not caught)
=======================  ===============  ==================================================

SIGNOFF OPEN is not a sign-off. The run of signoff/lna.toml leaves the
following open, each listed in signoff/pending:

* package_k. K in the package is 0.885 at 4.15 GHz at ss_n40C_1v62_low
  with 0.2 nH on each ground pin (section 6.4). With 0.1 nH it is 1.018
  there, and the row stays open until the package's ground loop is
  removed.
* bypass_open_kick. With the cascode bypass left open the core stays
  stable (kick ratio 9.3e-5 to 1.2e-4 over the five corners), so the kick
  row has no ringing to catch. The same slip fails s21 (8.61 dB at
  ss_105C_1v62) under bypass_open_s21.
* divider_resistor_shorted_k40. With the divider's series resistor
  shorted, the extraction, which holds capacitance only, shows Cdiv as a
  ground on vcas, and K from 10 to 40 GHz rises to 9.36 to 17.04 over the
  five corners, so k_factor_40g does not catch the slip. LVS of lna_core
  catches it (divider_resistor_shorted above).

Every row of the specification is met in that run, and so is every design
row except package_k. Of the planted faults, the exchanged core pins and
the open bypass are caught by s21 (the open bypass at 8.61 dB at
ss_105C_1v62), and the drain coil to ground by model_s21. The model's
testbench passes in Verilator (``make model``). DRC's antenna
and density rules are not run, the extraction holds capacitance only, and
cgm_bias is simulated from its schematic because it is not drawn.
