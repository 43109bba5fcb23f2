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

* 14.1 dB gain at 2.44 GHz, 12.9 dB at the slowest corner
* 2.0 dB noise figure typical, 2.8 dB at 105 C and 1.62 V
* +0.5 dBm IIP3 typical, -4.7 dBm at the worst corner
* S11 of -12.2 dB or lower over the band at every corner
* unconditionally stable from 0.1 to 10 GHz (Rollett K of 6.7 or more)
* 9.6 mW from 1.8 V, 1.62 to 1.98 V, -40 to 105 C
* settles within 1.5 us of the supply reaching 90 %
* core of 366.5 x 278.9 um, clean in DRC and LVS
* real-number model for Verilator, within 0.011 dB of the transistors' S21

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
          drain ------+---- snubber     |                  |
            |         C1   100 ohm,     |                  |
            |         |    0.2 pF       |                  |
            |         +---- tap = rfout (50 ohm)           |
           M2 <-------|-----------------|------------------+
            |         C2                |
           M1         |                 +--> replica_bias: Mr2 over Mr1, 1:20
            |        vss                          |
 rfin -Lg (6 nH)- rfac --Cc 5 pF-- rfg ----Rchoke 20 kohm---- vbias
                          |
              deg -Ls (0.41 nH)- vss

3.2 Pins
~~~~~~~~

The drawn core lna_core has the following pins, which the chip connects to
the coils, the reference and the pads.

=======  =========  =========================================================
Pin      Direction  Function
=======  =========  =========================================================
rfac     input      RF input after the gate coil Lg, DC-blocked by Cc
deg      analog     source of M1, degeneration coil Ls to vss
drain    analog     cascode drain, drain coil Ld to vdd
tap      output     RF output into 50 ohm, DC-blocked by C1 and C2
iref     input      reference current from cgm_bias, 250 uA typical
vdd      supply     1.8 V rail, 1.62 to 1.98 V
vss      supply     ground and substrate
=======  =========  =========================================================

The reference cgm_bias has three pins (vdd, iref and vss) and sources its
current into iref. The top cell lna of circuit/lna.spice joins the core,
the coils and the reference, with its own pins rfin, rfout, vdd and vss.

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
S21 at 2.44 GHz (dB)                   >= 10        12.89     14.09     14.98     ss_105C_1v62      extracted
S21 drift, 1.62 to 1.98 V, -40 to      <= 1.5                 0.33                tt_027C_1v80      extracted
105 C (dB)
S21 over 20 mismatch samples, sigma    <= 0.5                 0.15                tt_027C_1v80      extracted
(dB)
Drift plus 3 sigma (dB)                <= 1.5                 0.78                                  extracted
NF at 2.44 GHz (dB)                    <= 5.0       1.42      2.03      2.76      ss_105C_1v62      extracted
S11, 2.400 to 2.484 GHz (dB)           <= -8        -13.46    -12.81    -12.16    ss_n40C_1v62      extracted
IIP3, two -30 dBm tones at 2.44 and    >= -10       -4.67     +0.45     +0.45     ss_n40C_1v62_low  extracted
2.46 GHz (dBm)
Rollett K, 0.1 to 10 GHz, lowest       > 1          6.72      9.37      13.57     ff_n40C_1v98      extracted
abs(Delta), 0.1 to 10 GHz, highest     < 1          0.9937    0.9940    0.9940    tt_027C_1v80      extracted
Gain after power-up, -30 dBm (dB)      >= 10        12.88     14.08     14.97     ss_105C_1v62      extracted
Start-up, supply at 90 % to core       <= 10        0.75      1.08      1.50      ss_105C_1v62      extracted
current within 1 % (us)
Supply power, no signal (mW)           <= 12                  9.57                tt_027C_1v80      extracted
Model S21 against the transistors      <= 0.5       0.0014    0.0014    0.011     ss_n40C_1v62_low  model
(dB)
SFDR in 20 MHz, stretch (dB)           >= 60                  66.36               tt_027C_1v80      model
S11 over the band, stretch (dB)        <= -10       -13.46    -12.81    -12.16    ss_n40C_1v62      extracted
=====================================  ===========  ========  ========  ========  ================  =========

The specification asks for IIP3 on schematic transistors. The extracted
figure above is the lower of the two at typical, and the schematic reads
+0.2 dBm typical and -5.1 dBm worst (``signoff sim signoff/lna.toml sparam
noise twotone drift powerup bias_start --schematic --samples 0``, recorded
in the README). abs(Delta) is highest at
0.1 GHz, where both ports are nearly reflective.

4.3 Design rows
~~~~~~~~~~~~~~~

The sign-off also holds the rows below, whose bounds are the design's own.

=====================================  ===========  ========  ========  ========  ================
Parameter                              Bound        Min       Typ       Max       Corner of worst
=====================================  ===========  ========  ========  ========  ================
Reference after a 1 ms ramp or a dip   >= 125       181.8     252.5     263.5     ss_n40C_1v62
to 0.6 V (uA)
Start-up current once the loop runs    <= 2         0.15      0.27      0.47      ff_n40C_1v98
(uA)
M1 margin over saturation (mV)         >= 50        113       280       441       ss_n40C_1v62_low
Mr2 margin over saturation (mV)        >= 50        255       367       616       ff_n40C_1v98
M1 margin, worst of 1.62 to 1.98 V     >= 50        86.5      163       189       ss_n40C_1v62_low
and -40 to 105 C (mV)
Mr2 margin, worst of the same sweep    >= 50        161       200       287       ff_n40C_1v98
(mV)
S21, bench supply against a stiff      <= 0.3                 0.17                tt_027C_1v80
rail (dB)
Power-up gain against S21 (dB)         <= 0.3                 0.011               tt_027C_1v80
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
tt_027C_1v80      14.085     14.086     +0.58       -9.05       2.03    66.36      1.08
ss_105C_1v62      12.898     12.891     -2.03       -11.69      2.77    64.13      1.49
ss_n40C_1v62      13.042     13.037     -2.54       -12.19      1.80    64.43      1.47
ff_n40C_1v98      14.988     14.978     -0.65       -10.19      1.41    65.95      0.76
ss_n40C_1v62_low  14.317     14.306     -4.21       -13.74      1.62    63.44      1.06
================  =========  =========  ==========  ==========  ======  =========  ===========

The model's IIP3 is the input stage's own, with the drain held at the
supply, and lies 0.13 to 0.46 dB above the transistors' twotone bench,
whose tank swing adds its own distortion. Its P1dB follows from the cubic term at about 9.6 dB below IIP3.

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
typical. The model's IIP3 is +0.57 dBm and its P1dB -9.0 dBm
(runs/linearity.md). Above P1dB the curves show the model's saturation,
not the transistors'.

.. image:: plots/powerup.png

Supply voltage, core current and output from a 0 V supply at typical. The
core current settles within 1 % 1.08 us after the supply reaches 90 %.

.. image:: plots/stability.png

Input stability circle and unilateral source gain circles at 2.44 GHz,
typical, from scikit-rf. The stability circle lies outside the Smith chart.
Noise circles are not drawn, because the benches give no noise parameters.

.. image:: plots/source_sweep.png

NF, gain, IIP3, Rollett K and SFDR against source impedance at typical, on
the schematic of the core as tuned for its extraction (``make sweep``).
50 + j0 ohm is the point chosen.

.. image:: plots/lna_core_layout.png

The drawn core (``make layout-plot``).

6. Application information
--------------------------

6.1 Coils
~~~~~~~~~

The core needs three coils, each with a Q of 8 or more at 2.44 GHz. The
figures were designed with a lumped coil whose series resistance is held
at its 2.44 GHz value. Wiring from the core's pins to the coils adds
capacitance to vss, and the estimates of circuit/lna.spice already hold
20 fF at rfac and 30 fF at deg and drain. The largest extra capacitance
that each pin takes while S11 and S21 still meet their rows at every
corner is given below (``make coil-margin``, runs/coil_margin.md).

=====  =========  ========  ===========  ==============  ==============  =========================
Pin    Coil       L (nH)    Q at         Series R        Largest extra   Set by
                            2.44 GHz     (ohm)           C (fF)
=====  =========  ========  ===========  ==============  ==============  =========================
rfac   Lg to      6         8            11.50           128             S11 at ss_n40C_1v62
       rfin
deg    Ls to vss  0.41      8            0.79            2000            Rollett K at ff_n40C_1v98
drain  Ld to vdd  2         8            3.83            722             S21 at ss_105C_1v62
=====  =========  ========  ===========  ==============  ==============  =========================

At deg, S11 and S21 hold up to 5.8 pF, but Rollett K falls to 2.17 at
2 pF and to 0.18 at 3 pF (ff_n40C_1v98), so 2 pF is the largest value
swept that keeps the amplifier stable. The core's deg bus adds about
0.04 nH in series with Ls, which lna.spice carries as an estimate. S11 of
-10 dB, the stretch row, holds with up to 50 fF extra at rfac but not with
75 fF.

6.2 Supply and bypass
~~~~~~~~~~~~~~~~~~~~~

The core holds 100 pF of MIM capacitance (Cret) from vdd to vss, which
returns the tank's RF current. Every figure was taken with 1 nH and
0.5 ohm of supply wiring. Against a stiff rail S21 moves by 0.17 dB at
typical and by 0.30 dB at ff_n40C_1v98 (sparam bench of ``make plots``).
Supply wiring of more than 1 nH should be checked with the sparam bench.

6.3 Bias
~~~~~~~~

cgm_bias sources 250 uA at typical into iref, where the replica sets the
input device's gate through the 20 kohm choke, and the core draws 4.9 mA.
The reference starts from its own start-up after a 1 us or a 1 ms supply
ramp and after a dip to 0.6 V, and there is no enable pin. The core
current follows the reference over corners, 3.7 mA at ss_n40C_1v62 and
5.4 mA at ff_n40C_1v98.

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

Both configurations were run whole with ``signoff run`` and, with nothing
pending, with ``signoff run --release``. Every run ends in SIGNOFF PASS.

=======================  ===============  ==================================================
Configuration            Verdict          Checks
=======================  ===============  ==================================================
signoff/lna_core.toml    SIGNOFF PASS     DRC (KLayout deck and Magic's full rules), LVS,
                                          core_s21 on the extracted core at four corners
                                          (worst 12.89 dB), layout fault caught
signoff/lna.toml         SIGNOFF PASS     every row of section 4 at five corners with
                                          lna_core extracted, mismatch run of 20 samples,
                                          two goals, circuit fault caught by s21 and model
                                          fault caught by model_s21
=======================  ===============  ==================================================

signoff/pending is empty: no row of the specification is open. The model's
testbench passes in Verilator (``make model``). DRC's antenna and density
rules are not run, the extraction holds capacitance only, and cgm_bias is
simulated from its schematic because it is not drawn.
