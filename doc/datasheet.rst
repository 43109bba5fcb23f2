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
II-D). It sits at 50 ohm, where SFDR is within 0.7 dB of its best while the
amplifier stays unconditionally stable.

The core is drawn in Magic from the kit's device generators. The three
coils sit outside the core, and the constant-gm reference is delivered as
a schematic. A real-number SystemVerilog model with parameters for each
corner serves chip simulations.

2. Features
-----------

* 12.0 dB gain at 2.44 GHz, 10.4 dB at the slowest corner
* 2.4 dB noise figure typical, 3.4 dB at 105 C and 1.62 V
* -0.04 dBm IIP3 typical and -5.0 dBm at the worst corner on the schematic
  core, +0.8 and -4.5 dBm on the extracted core
* S11 of -10.1 dB or lower over the band at every corner
* unconditionally stable from 0.1 to 40 GHz (Rollett K of 3.2 or more to
  10 GHz, 4.9 or more from 10 to 40 GHz), and in a package with 1 nH bonds
  and 0.2 nH on each ground pin
* 9.4 mW from 1.8 V, 1.62 to 1.98 V, -40 to 105 C
* settles within 1.6 us of the supply reaching 90 %
* core of 218.1 x 244.0 um, clean in DRC and LVS
* real-number model for Verilator, within 0.014 dB of the transistors' S21

3. Block diagram and pins
-------------------------

3.1 Block diagram
~~~~~~~~~~~~~~~~~

The blocks of the amplifier and their connections are shown below. Ld, Lg
and Ls are the off-core coils.

.. code-block:: text

              vdd ----+-----------------+------------------+
                      |                 |                  |
                  Ld (2 nH)         cgm_bias          cascode_bias
                      |   Cret 100 pF   | iref              | vcas (0.65 vdd)
          drain ------+---- snubber     |                  +-- 25 ohm -- Cb 5 pF
            |         C1   100 ohm,     |                  |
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

=======  =========  =========================================================
Pin      Direction  Function
=======  =========  =========================================================
rfac     input      RF input after the gate coil Lg, DC-blocked by Cc (south)
deg      analog     source of M1, degeneration coil Ls to vss_in (south)
drain    analog     cascode drain, drain coil Ld to vdd (east)
tap      output     RF output into 50 ohm, DC-blocked by C1 and C2 (east)
iref     input      reference current from cgm_bias, 250 uA typical (south)
vdd      supply     1.8 V rail, 1.62 to 1.98 V (east)
vss      supply     ground of C2 and Cret, metal only (east)
vss_in   supply     ground of the input stage, the bypass and the snubber,
                    and the substrate tie (south)
=======  =========  =========================================================

The edge of each pin is given in parentheses. The reference cgm_bias has
three pins (vdd, iref and vss) and sources its current into iref, and its
vss joins vss_in. The top cell lna of circuit/lna.spice joins the core,
the coils and the reference, with its own pins rfin, rfout, vdd, vss_in
and vss.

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

Every figure in the tables of this section is from ``signoff run
signoff/lna.toml``, with lna_core extracted from its layout (capacitance
only) and cgm_bias on its schematic, unless the source column says model.
The model's figures come from the model bench of the same run.

4.2 Specification rows
~~~~~~~~~~~~~~~~~~~~~~

Each row of the specification is listed below with its limit.

=====================================  ===========  ========  ========  ========  ================  =========
Parameter                              Limit        Min       Typ       Max       Corner of worst   Source
=====================================  ===========  ========  ========  ========  ================  =========
S21 at 2.44 GHz (dB)                   >= 10        10.36     12.05     13.14     ss_105C_1v62      extracted
S21 drift, 1.62 to 1.98 V, -40 to      <= 1.5                 0.32                tt_027C_1v80      extracted
105 C (dB)
S21 over 20 mismatch samples, sigma    <= 0.5                 0.19                tt_027C_1v80      extracted
(dB)
Drift plus 3 sigma (dB)                <= 1.5                 0.90                                  extracted
NF at 2.44 GHz (dB)                    <= 5.0       1.67      2.41      3.37      ss_105C_1v62      extracted
S11, 2.400 to 2.484 GHz (dB)           <= -8        -10.60    -10.36    -10.14    ss_n40C_1v62      extracted
IIP3, two -30 dBm tones at 2.44 and    >= -10       -4.52     +0.77     +0.77     ss_n40C_1v62_low  extracted
2.46 GHz (dBm)
Rollett K, 0.1 to 10 GHz, lowest       > 1          3.23      4.07      5.10      ff_n40C_1v98      extracted
abs(Delta), 0.1 to 10 GHz, highest     < 1          0.9938    0.9941    0.9941    tt_027C_1v80      extracted
Gain after power-up, -30 dBm (dB)      >= 10        10.34     12.04     13.14     ss_105C_1v62      extracted
Start-up, supply at 90 % to core       <= 10        0.80      1.13      1.53      ss_105C_1v62      extracted
current within 1 % (us)
Supply power, no signal (mW)           <= 12                  9.43                tt_027C_1v80      extracted
Model S21 against the transistors      <= 0.5       0.0063    0.0063    0.013     ss_n40C_1v62_low  model
(dB)
SFDR in 20 MHz, stretch (dB)           >= 60                  66.18               tt_027C_1v80      model
S11 over the band, stretch (dB)        <= -10       -10.60    -10.36    -10.14    ss_n40C_1v62      extracted
=====================================  ===========  ========  ========  ========  ================  =========

The specification asks for IIP3 on schematic transistors. The iip3 row
above runs on the extracted core, and the iip3_schematic row of section 4.3
runs the same bench and measurement on the schematic core at every corner.
The schematic is the lower of the two at every corner, and
both are worst at ss_n40C_1v62_low. abs(Delta) is highest at 0.1 GHz, where
both ports are nearly reflective.

The two are compared below (``signoff sim signoff/lna.toml twotone`` and
``signoff sim signoff/lna.toml twotone_schematic``, each with ``--corner
tt_027C_1v80,ss_105C_1v62,ss_n40C_1v62,ff_n40C_1v98,ss_n40C_1v62_low
--samples 0 -j 2``).

================  ================  =================  ===========  ============
Corner            IIP3, extracted   IIP3, schematic    Core (mA),   Core (mA),
                  (dBm)             (dBm)              extracted    schematic
================  ================  =================  ===========  ============
tt_027C_1v80      +0.77             -0.04              4.90         4.92
ss_105C_1v62      -2.16             -3.30              4.80         4.84
ss_n40C_1v62      -2.65             -3.41              3.55         3.61
ff_n40C_1v98      +0.76             +0.45              5.15         5.14
ss_n40C_1v62_low  -4.52             -4.99              5.02         5.07
================  ================  =================  ===========  ============

4.3 Design rows
~~~~~~~~~~~~~~~

The sign-off also holds the rows below, whose bounds are the design's own.
The schematic IIP3 figures are from the ``signoff sim`` runs named in
section 4.2, not yet from a whole ``signoff run``.

=====================================  ===========  ========  ========  ========  ================
Parameter                              Bound        Min       Typ       Max       Corner of worst
=====================================  ===========  ========  ========  ========  ================
Reference after a 1 ms ramp or a dip   >= 125       181.8     252.5     263.5     ss_n40C_1v62
to 0.6 V (uA)
Start-up current once the loop runs    <= 2         0.15      0.27      0.47      ff_n40C_1v98
(uA)
M1 margin over saturation (mV)         >= 50        83.9      257       402       ss_n40C_1v62_low
Mr2 margin over saturation (mV)        >= 50        297       392       654       ff_n40C_1v98
M1 margin, worst of 1.62 to 1.98 V     >= 50        65.2      139       153       ss_n40C_1v62_low
and -40 to 105 C (mV)
Mr2 margin, worst of the same sweep    >= 50        193       225       314       ff_n40C_1v98
(mV)
S21, bench supply against a stiff      <= 0.3                 0.078               tt_027C_1v80
rail (dB)
Power-up gain against S21 (dB)         <= 0.3                 0.0069              tt_027C_1v80
Rollett K, 10 to 40 GHz, lowest        > 1          4.94      6.86      9.74      ff_n40C_1v98
abs(Delta), 10 to 40 GHz, highest      < 1          0.9976    0.9981    0.9984    ss_105C_1v62
Kick, ringing 30 to 40 ns after a      <= 0.1       9.7e-5    1.06e-4   1.21e-4   ss_n40C_1v62_low
1 mV step over the first 10 ns
S21 in the package (dB)                >= 10        10.63     12.06     12.86     ss_105C_1v62
S11 in the package, over the band      <= -8        -12.74    -10.90    -9.43     ss_n40C_1v62
(dB)
Rollett K in the package, 0.1 to       > 1          1.004     1.004     1.005     ss_105C_1v62
40 GHz, lowest
abs(Delta) in the package, 0.1 to      < 1          0.9997    0.9998    0.9998    ss_105C_1v62
40 GHz, highest
NF in the package (dB)                 <= 5.0       1.75      2.52      3.53      ss_105C_1v62
Mirror ratio with diffusion stress     <= 3         0.33      0.43      0.43      tt_027C_1v80
against without (%)
IIP3 on the schematic core, two        >= -10       -4.99     -0.04     +0.45     ss_n40C_1v62_low
-30 dBm tones (dBm)
=====================================  ===========  ========  ========  ========  ================

4.4 Model figures
~~~~~~~~~~~~~~~~~

The model bench prints the following figures of the model at each corner,
beside the transistors' S21 at the same corner. NF is from the model's
noise-floor run, and SFDR = 2/3 (IIP3 - MDS) with MDS = -174 dBm/Hz + NF +
10 log10(20 MHz).

================  =========  =========  ==========  ==========  ======  =========  ===========
Corner            S21,       S21,       IIP3 (dBm)  P1dB (dBm)  NF      SFDR (dB)  Settling
                  model      trans-                             (dB)               (us)
                  (dB)       istors
                             (dB)
================  =========  =========  ==========  ==========  ======  =========  ===========
tt_027C_1v80      12.053     12.047     +0.68       -8.98       2.40    66.18      1.11
ss_105C_1v62      10.365     10.356     -1.56       -11.18      3.37    64.04      1.52
ss_n40C_1v62      10.514     10.508     -2.14       -11.76      2.20    64.43      1.51
ff_n40C_1v98      13.153     13.145     +0.58       -9.04       1.67    66.60      0.80
ss_n40C_1v62_low  12.503     12.489     -3.35       -12.95      1.92    63.81      1.08
================  =========  =========  ==========  ==========  ======  =========  ===========

The model's IIP3 is the input stage's own, with the drain held at the
supply. It lies from 0.18 dB below to 1.17 dB above the transistors'
twotone bench, the most at ss_n40C_1v62_low, because the tank's swing adds
its own distortion. Its P1dB follows from the cubic term at about 9.6 dB
below IIP3.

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
typical. The model's IIP3 is +0.68 dBm and its P1dB -8.95 dBm
(runs/linearity.md). Above P1dB the curves show the model's saturation,
not the transistors'.

.. image:: plots/powerup.png

Supply voltage, core current and output from a 0 V supply at typical. The
core current settles within 1 % 1.13 us after the supply reaches 90 %.

.. image:: plots/stability.png

Input stability circle and unilateral source gain circles at 2.44 GHz,
typical, from scikit-rf. The stability circle lies outside the Smith chart.
Noise circles are not drawn, because the benches give no noise parameters.

.. image:: plots/source_sweep.png

NF, gain, IIP3, Rollett K and SFDR against source impedance at typical, on
the schematic of the first drawing of the core (``make sweep``), which was
not run again on the second. 50 + j0 ohm is the point chosen.

.. image:: plots/lna_core_layout.png

The drawn core (``make layout-plot``).

6. Application information
--------------------------

6.1 Coils
~~~~~~~~~

The core needs three coils, each with a Q of 8 or more at 2.44 GHz. The
figures were designed with a lumped coil whose series resistance is held
at its 2.44 GHz value. Wiring from the core's pins to the coils adds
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
carries as an estimate. Lg and Ld leave the core on different edges.
Coupling between them lowers S21 and K. At k = 0.05, S21 falls from 12.05
to 10.71 dB and K from 4.07 to 1.37 at typical, and band S11 reaches
-8.49 dB at ff_n40C_1v98 (``make coupling``, runs/coupling.md). The extra capacitance that each coil pin takes
(runs/coil_margin.md) was measured on the first drawing, with Lg at 6 nH
and Ls at 0.41 nH, and was not run again on this one.

6.2 Supply and bypass
~~~~~~~~~~~~~~~~~~~~~

The core holds 100 pF of stacked MIM capacitance (Cret) from vdd to vss,
which returns the tank's RF current. Every figure was taken with 1 nH and
0.5 ohm of supply wiring. Against a stiff rail S21 moves by 0.078 dB at
typical (the supply_return row) and by 0.208 dB at ss_105C_1v62_low
(``signoff sim crossings/crossings.toml sparam --corner
tt_027C_1v80,ss_105C_1v62_low --samples 0``). Supply wiring of more than
1 nH should be checked with the sparam bench.

6.3 Bias
~~~~~~~~

cgm_bias sources 250 uA at typical into iref, where the replica sets the
input device's gate through the 20 kohm choke, and the core draws 4.9 mA.
The reference starts from its own start-up after a 1 us or a 1 ms supply
ramp and after a dip to 0.6 V, and there is no enable pin. The core
current follows the reference over corners, 3.7 mA at ss_n40C_1v62 and
5.4 mA at ff_n40C_1v98.

6.4 Package and grounds
~~~~~~~~~~~~~~~~~~~~~~~

The package bench places a 0.1 pF pad and a 1 nH bond on rfin, rfout and
vdd, and a 0.2 nH bond on each ground pin, vss_in and vss. The figures
below are from its run in ``signoff run signoff/lna.toml``.

==================  ===========  ========  ========  ========  ================
Parameter           Bound        Min       Typ       Max       Corner of worst
==================  ===========  ========  ========  ========  ================
S21 (dB)            >= 10        10.63     12.06     12.86     ss_105C_1v62
S11, band (dB)      <= -8        -12.74    -10.90    -9.43     ss_n40C_1v62
Rollett K, 0.1 to   > 1          1.004     1.004     1.005     ss_105C_1v62
40 GHz
abs(Delta), 0.1 to  < 1          0.9997    0.9998    0.9998    ss_105C_1v62
40 GHz
NF (dB)             <= 5.0       1.75      2.52      3.53      ss_105C_1v62
==================  ===========  ========  ========  ========  ================

K approaches 1 from above at 40 GHz, where the pads and bonds make both
ports nearly lossless reflections. The amplifier needs 0.2 nH or less on
each ground pin. With 0.3 nH on each, K falls to 0.82 at ff_n40C_1v98,
and with 0.5 nH to 0.06 at typical (``signoff sim signoff/lna.toml package
--corner tt_027C_1v80,ff_n40C_1v98,ss_105C_1v62 --samples 0 --at
lground=0.3n,0.5n``).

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
signoff/lna.toml``. The files of that run hold the values below.

=============  ============  ============  ============  ============  ================
Parameter      tt_027C_1v80  ss_105C_1v62  ss_n40C_1v62  ff_n40C_1v98  ss_n40C_1v62_low
=============  ============  ============  ============  ============  ================
gm_s (mS)      55.21         48.51         49.19         64.25         57.88
gm_deg         62.1          59.5          59.0          64.6          61.3
input_f_hz     2.118e9       2.118e9       2.111e9       2.130e9       2.122e9
input_q        1.302         1.339         1.335         1.266         1.291
zt_ohm         45.84         45.51         45.64         43.71         44.92
zt_deg         21.4          7.2           7.3           35.5          33.6
tank_f_hz      2.552e9       2.446e9       2.447e9       2.665e9       2.644e9
tank_q         2.742         2.611         2.620         2.875         2.926
ip3_current_a  0.03736       0.02421       0.02315       0.03809       0.02280
noise_v2_hz    4.769e-19     7.109e-19     4.099e-19     3.082e-19     3.618e-19
bias_on_v      1.620         1.458         1.458         1.782         1.458
bias_delay_s   409e-9        627e-9        657e-9        244e-9        554e-9
bias_tau_s     145e-9        188e-9        176e-9        111e-9        110e-9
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

Both configurations were run whole with ``signoff run``. The release bars
were not run on the second drawing, because an item is pending.

=======================  ===============  ==================================================
Configuration            Verdict          Checks
=======================  ===============  ==================================================
signoff/lna_core.toml    SIGNOFF PASS     DRC (KLayout deck and Magic's full rules), LVS,
                                          core_s21 on the extracted core at four corners
                                          (worst 10.36 dB), layout fault caught by LVS
signoff/lna.toml         SIGNOFF OPEN     every row of section 4 and section 6.4 at five
                                          corners with lna_core extracted, mismatch run of
                                          20 samples, two goals, circuit fault and open
                                          bypass caught by s21, model fault caught by
                                          model_s21, open bypass not caught by kick
=======================  ===============  ==================================================

signoff/pending holds one item: the open cascode bypass leaves the
amplifier stable, so the kick row, which looks for ringing, does not
catch it. Every row of the specification is met. The model's
testbench passes in Verilator (``make model``). DRC's antenna and density
rules are not run, the extraction holds capacitance only, and cgm_bias is
simulated from its schematic because it is not drawn.
