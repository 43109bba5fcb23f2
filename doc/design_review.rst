Design review record
====================

1. Findings
-----------

The plan was reviewed before the circuit was designed, and a second reading
of the plan and the specification added three cases later. Each finding is
listed below with its failing case, its severity, the fix and the run or
test that covers it. Figures come from ``signoff run signoff/lna.toml`` on
the schematic unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The constant-gm bias lowers the core current at ss_n40C_1v62, so M1
       falls below the current density of its third-order zero and IIP3
       drops below -10 dBm.
     - serious
     - IIP3 is judged at every corner and the large-signal benches print the
       core current. The bias was found to give 0.71 of its typical current
       at ss_n40C_1v62 (3.68 mA), not 0.53. M1 was not narrowed to hold a
       density, because the source degeneration sets IIP3 here and the
       width sets NF.
     - twotone at five corners: worst -7.9 dBm at ss_n40C_1v62_low,
       -5.6 dBm with 3.68 mA at ss_n40C_1v62.
   * - DR2
     - Eleven microseconds in 150,000 points give too few points a cycle,
       and a settling measure reads the tone's start.
     - serious
     - Power and settling come from a quiet window before the tone. A pulse
       source forces time points in the tone window, and the post refuses a
       raw step over a 40th of a cycle before it splines the window onto a
       uniform grid.
     - goal powerup_gain_error_db: 0.007 dB at typical. The gain is within
       0.05 dB of S21 at all five corners. Moving the tone was not run; the
       quiet window ends before the tone in every case.
   * - DR3
     - A log grid misses the band, and a Touchstone file cut at a line
       boundary still reads.
     - serious
     - Linear 10 MHz grid from 0.1 to 10 GHz for K, Delta and S21, and a
       4 MHz grid from 2.400 to 2.484 GHz for S11, because the 10 MHz grid
       cannot hold 2.484 GHz. The reader checks the option line, the row
       width, rising frequencies, the end points and the count.
     - tests/test_touchstone.py with the four cut files, tests/test_post.py.
   * - DR4
     - The MIM corners detune an all-MIM tank by 6 to 7 %, which costs over
       1 dB at a loaded Q of 4.
     - serious
     - Loaded Q of 3.2, tank centred at 2.47 GHz, typical S21 of 15.9 dB.
     - sparam at five corners: lowest S21 14.7 dB at ss_105C_1v62.
       make crossings with high and low passives.
   * - DR5
     - The tank's RF return runs through the 1 nH bench supply.
     - serious
     - Cret of 100 pF inside the core, twenty MIM units.
     - supply_return row: 0.19 dB at tt between bench supply and stiff rail.
   * - DR6
     - The model's input factor leaves out the degeneration.
     - serious
     - The model takes the transconductance of the input network, M1 and Ls
       together, with the drain held at the supply, and the tank's
       transimpedance with the same supply network. The bench prints each
       factor and the model's S21.
     - tests/test_modelparams.py holds the derivation on a degenerated stage
       in ngspice to omega_T / (2 omega_0 Rs). Row model_s21: 0.0014 dB at
       typical.
   * - DR7
     - A fault that moves model and transistors together cannot fail
       model_s21.
     - serious
     - The model fault puts the tank's supply pin on vss in the top cell.
       The input-stage block holds the drain at the supply itself, so the
       transistors move and the model does not.
     - [[fault]] tests/faults/drain_coil_to_ground.patch, fails
       spec:model_s21, in the faults check of signoff run.
   * - DR8
     - The drawn core had no locked configuration.
     - serious
     - The core's limits are locked and copied.
     - signoff lock check passes. ``signoff run signoff/lna_core.toml``
       ends in SIGNOFF PASS (DRC, LVS, core_s21 at four corners and the
       layout fault).
   * - DR9
     - Drift plus three sigma of mismatch exceed 1.5 dB, and the replica
       cascode loses headroom at ff_n40C_1v98.
     - minor
     - The drift bench prints the saturation margins of M1, M2, Mr1 and Mr2
       at every corner. The divider held vcas at 0.62 of vdd, and holds it
       at 0.65 since R1.
     - headroom_m1 (worst 74 mV at ss_n40C_1v62_low), headroom_mr2 (worst
       313 mV at ff_n40C_1v98), goal s21_spread_db 0.93 dB.
   * - DR10
     - A noisy load reads F high, a 5 kohm choke adds up to 0.11, and the
       model has no gate resistance.
     - minor
     - Noiseless source and load, a 20 kohm res_high_po choke (about
       17 kohm at the low corner), the gate resistance estimated in the
       design note.
     - tests/test_noise.py reads 3.0103 dB on a 3 dB pad at 290 K.
   * - DR11
     - A sweep of the source termination alone leaves K flat.
     - minor
     - The sweep retunes the gate coil at each point and plots the input
       stability circle.
     - make sweep.
   * - DR12
     - The extracted core costs about 3,000 core seconds.
     - minor
     - Coarse start-up steps in powerup, and the CPU time of each bench in
       runs/bench_cpu.md.
     - make cputime: 90 CPU seconds over every bench on the schematic of
       the first circuit, and 2,089 CPU seconds with the core extracted and
       the model bench added, 1,209 of them in powerup and 293 in the model
       bench (runs/bench_cpu.md). .ci/run from a clean clone with an empty
       HOME took 9 min 30 s on 8 cores and 2,976 CPU seconds, both
       configurations, faults, the model's testbench and pytest included.
       These figures are history. The second drawing's benches take
       5,419 CPU seconds, 2,632 of them in powerup and 893 in kick
       (runs/bench_cpu.md).
   * - SR1
     - Fast transistors with high resistors at -40 C give the least core
       current (2.2 mA estimated) and IIP3 near -19 dBm.
     - serious
     - The case does not hold: the bias gives 3.73 mA there and IIP3 reads
       +0.2 dBm (make crossings). The lowest IIP3 of the crossings is slow
       transistors with low passives at -40 C, 1.62 V, which is kept as a
       corner of signoff/lna.toml.
     - runs/crossings.md, signoff run at ss_n40C_1v62_low.
   * - SR2
     - Only S21 is held on the extracted core, so S11, NF, K and drift can
       pass on a schematic without wire loads.
     - serious
     - Once the core is drawn, the sparam, noise, drift and mismatch rows
       join core_s21 on the extracted core, and the estimated wire loads
       stay in the schematic simulation outside the LVS netlist.
     - Every row of ``signoff run signoff/lna.toml`` runs with lna_core
       extracted, and the wire estimates stand in lna.spice (R3).
   * - SR3
     - A capacitive start-up path starts the bias on a 1 us ramp and not on
       a 1 ms ramp or after a partial dip.
     - serious
     - The start-up conducts at DC while the loop is dead (a weak pull-up,
       a sense device on the cascode bias and a kick device). The
       bias_start bench runs a 1 ms ramp and a dip to 0.6 V at every
       corner.
     - bias_start_slow and bias_start_dip (worst 182 uA at ss_n40C_1v62),
       startup_release (worst 0.47 uA).

2. First circuit and layout plan
--------------------------------

The first circuit, its waveforms and the layout plan were read again
before the core was drawn. Figures in this table come from ``signoff run
signoff/lna.toml`` with lna_core extracted (capacitance only) and cgm_bias
on its schematic, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With vcas at 0.62 of vdd, M1 had 74 mV over saturation at
       ss_n40C_1v62_low, where IIP3 was worst (-7.9 dBm), so M1's triode
       edge set the worst IIP3.
     - serious
     - The divider is centred between M1 at ss_n40C_1v62_low and Mr2 at
       its hot worst case (LR5): 0.648 of vdd, R1 21.66 um and R2 40.74 um
       of res_high_po, 28 uA. On the schematic, M1's margin there rose
       from 74 to 117 mV and IIP3 from -7.9 to -5.7 dBm, while Mr2's
       margin at ff_105C_1v98_high fell from 171 to 116 mV (``signoff sim``
       of twotone and drift at those corners).
     - headroom_m1 113 mV and headroom_m1_sweep 87 mV, both at
       ss_n40C_1v62_low. IIP3 worst -4.7 dBm at ss_n40C_1v62_low.
   * - R2
     - The core's capacitors were larger than the 30 x 30 um that the
       kit's MIM generator draws.
     - serious
     - Every capacitor is repeated units of at most 30 um: C1 three of
       22.67 um, C2 two of 23.37 um, Cc three of 29 um, Cb six and Cret
       fifty-five of 30 um. The tank was retuned on the extracted core
       (see X2).
     - LVS of the drawn core (``signoff run signoff/lna_core.toml``), s21
       and s11 at five corners.
   * - R3
     - lna_core.spice held four ideal wire capacitors, which fail LVS and
       double the extraction's own wiring.
     - serious
     - lna_core.spice holds kit devices only. The estimates for the
       wiring from the core's pins to the coils and the output pad, and
       0.04 nH for the deg bus, stand in lna.spice.
     - LVS of the drawn core.
   * - R4
     - A held-out rerun without the simulator's compatibility mode read
       S21 0.5 dB low.
     - minor
     - make crossings runs through ``signoff sim``, and make sweep gives
       ngspice the kit's start-up file, both of which set it. The sweep's
       50 + j0 point read 15.928 dB and 1.959 dB against 15.928 dB and
       1.959 dB from ``signoff sim`` sparam and noise at typical, on the
       schematic after the divider change. Without the mode the same point
       read 15.418 dB.
     - One run of the sweep's own point functions against ``signoff sim``.
   * - LR1
     - C1 and Cc would have been drawn with their plates reversed.
     - serious
     - C1 is ``drain tap`` with its bottom plate on the tap, Cc is ``rfg
       rfac`` with its bottom plate on rfac, and every bypass unit has its
       bottom plate on vss.
     - LVS of the drawn core.
   * - LR2
     - The generator's res_high_po_0p35 and res_high_po_5p73 cells might
       not match the schematic's res_high_po with w = 0.35 or 5.73.
     - checked
     - No change. LVS matches them, and it compares the resistors'
       lengths (a divider of the wrong length failed it while the core
       was drawn).
     - LVS of the drawn core.
   * - LR3
     - Device probes do not survive extraction, so the headroom rows had
       no method on the extracted core.
     - serious
     - The drift bench owns one 4 x 0.15 um finger for each of M1, M2, Mr1
       and Mr2, held at its device's node voltages by controlled sources,
       and reads that finger's saturation voltage. On the schematic at
       typical the fingers read within 0.001 mV of the devices' own
       probes. On the extracted core every margin at typical equals the
       schematic's to 0.01 mV (M1 279.75 mV), as it should, because the
       extraction adds capacitance only.
     - drift at five corners, rows headroom_m1 and headroom_mr2.
   * - LR4
     - The swapped-divider fault sat inside the drawn core, whose
       extraction is what runs, so it could no longer be caught.
     - serious
     - The circuit fault now exchanges the drain and tap pins of the
       core's instance in the top cell.
     - faults check of ``signoff run signoff/lna.toml``.
   * - LR5
     - The replica cascode is worst at ff, high passives, 105 C and
       1.98 V, a case that no corner or crossing ran.
     - serious
     - The case is a corner of make crossings, and the drift bench prints
       the worst margin over its own supply and temperature sweep at every
       corner, held by headroom_m1_sweep and headroom_mr2_sweep.
     - headroom_mr2_sweep 161 mV at ff_n40C_1v98. make crossings on the
       extracted core: Mr2 113 mV at ff_105C_1v98_high, M1 87 mV at the
       worst point of the sweep at ss_n40C_1v62_low (runs/crossings.md).

3. Extracted core
-----------------

These faults were met on the first extracted core. X3 and X4 were found
when the stability fix was reviewed against the specification, the plan
and the change alone.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Rollett K read -1.52 at 10 GHz at typical on the first extracted
       core. Full-length source and drain metal put 95 fF from M2's drain
       to its source.
     - serious
     - Source and drain metal on opposite quarters of each finger (38 fF),
       and a drain snubber of 100 ohm and 0.2 pF.
     - k_factor at five corners: worst 6.72 at ff_n40C_1v98.
   * - X2
     - The extraction moved the tank from 2.47 to 2.34 GHz and raised band
       S11 to -9.0 dB.
     - serious
     - C1 and C2 units reduced, Lg 6 nH, Ls 0.41 nH plus 0.04 nH of deg
       wiring.
     - s21 worst 12.89 dB at ss_105C_1v62, s11 worst -12.16 dB at
       ss_n40C_1v62.
   * - X3
     - The path from M2's gates to Cb carries an estimated 0.15 to 0.2 nH
       that Magic does not extract. With a 0.1 pF snubber, 0.25 nH made K
       fall below 1 at ff_n40C_1v98.
     - serious
     - The snubber capacitor was raised to 0.2 pF. The path is simulated
       with an added inductance and 3.6 ohm of gate resistance by make
       gate-path: K stays at 5.49 or more up to 0.2 nH and 1.68 at
       0.3 nH, and falls below 1 at 0.4 nH, twice the estimate. Cb was
       not moved to M2's gate strap. These figures are history: the grid
       stopped at 10 GHz, and finding L2 in section 4 replaces this fix.
     - make gate-path on the first drawing.
   * - X4
     - The generator contacts each 0.15 um gate at one end only, so M1's
       gate resistance is about 3.6 ohm, not 0.9 ohm, and the source
       metal on a quarter of each finger adds about 0.7 ohm of local
       interconnect in M1's source.
     - minor
     - The design note's noise estimate was corrected. Neither resistance
       is simulated, because the extraction holds capacitance only. They
       add about 0.1 to the noise factor at 105 C, which would take the
       worst NF from 2.76 dB to about 3.0 dB. History: the contacts were
       left out of this estimate, and finding L4 in section 4 replaces it.
     - Estimate in the design note of the first drawing, not simulated.
   * - X5
     - A res_high_po of the kit's minimum length (0.5 um) fails Magic's
       full rules, which take the contact surround off each end of the
       body.
     - minor
     - The snubber resistor is 0.51 um in the schematic and the layout.
     - DRC of the drawn core.

4. Drawn core, second pass
--------------------------

The drawn core met every row on ideal benches, and a review of its layout
with independent decks on the same extraction found the cases below. The
second drawing fixes each of them, and the rows and runs in the last
column hold the fixes. Figures are from ``signoff run signoff/lna.toml``
and ``signoff run signoff/lna_core.toml`` on the second drawing unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Mr1 was its own 6-finger island beside 60-finger halves of M1. With
       the diffusion ends of the drawing (sa = sb = 0.31 um,
       sd = 0.33 um) the core current rose 24 % against the simulation
       without them.
     - serious
     - M1 and M2 are each 20 islands of the replica's own 16 fingers of
       1.5 um, with the replica in the middle of each row and a dummy
       island at each end, so every island has the same ends. The layout
       script prints sa, sb and sd.
     - mirror_stress at tt_027C_1v80, ss_n40C_1v62 and ss_105C_1v62:
       0.33 % to 0.43 %, worst at tt_027C_1v80.
   * - L2
     - Cb sat about 90 um from M2's gates. With 0.2 nH in the gate path K
       fell to -4.5 between 13 and 18 GHz, and a 1 mV kick grew into an
       18 GHz oscillation.
     - serious
     - A local MOS-capacitor bypass (l = 1 um, about 5 pF) in two halves
       directly over M2's row, each reaching vcas through about 50 ohm.
       The series resistance damps the loop, which Magic does not
       extract and whose return through the ring may reach 0.1 nH
       (failure note "Cascode gate loop under 0.1 nH"). The snubber is kept at
       100 ohm and 0.2 pF: opened, it gave back 0.53 dB of S21 at typical
       but left K at 0.97 in the package at ff_n40C_1v98.
     - k_factor_40g and delta_40g at five corners: K 4.94 or more
       (ff_n40C_1v98), abs(Delta) 0.9984 or less. kick at five corners: 1.2e-4
       or less. make gate-path to 0.2 nH: K from 10 to 40 GHz 3.55 or more at
       0.2 nH, kick 1.17e-4 at ff_n40C_1v98 (runs/gate_path.md). A layout slip
       that leaves the bypass open is caught by s21 (7.22 dB at ss_105C_1v62).
       The amplifier stays stable without the bypass, so the kick row does not
       catch it, and that fault entry stands in signoff/pending.
   * - L3
     - One vss pin 160 um from M1's ring carried Ls's return, C2, Cret and
       the snubber. 1 nH bonds took K to -0.58, and 0.1 nH on ground
       alone to 0.21.
     - serious
     - Two ground pins with wide straps: vss_in beside deg for Ls, the
       rings, the substrate, the bypass and the snubber, and vss on the
       east edge for C2 and Cret. The snubber first returned on vss, which
       left K at 0.54 near 8 GHz in the package (failure note "Drain
       snubber returned across the ground bonds").
     - package bench at five corners: S21 10.63 dB, S11 -9.43 dB, NF 3.53 dB
       at worst, K 1.004 or more and abs(Delta) 0.9998 or less from 0.1 to 40
       GHz. The datasheet asks for 0.2 nH or less on each ground pin.
   * - L4
     - One poly contact a 4 um finger gave R_g of about 5.3 ohm at typical
       and 6.9 ohm at the high corner, for M1 and for M2.
     - serious
     - Fingers of 1.5 um, 320 of them a device. Counted along the drawn
       gate path (channel, poly neck, contact head, licon, mcon and the
       via 1, 2 and 3 cuts), R_g is 1.24 ohm for M1 and 1.20 ohm for M2
       at typical, and 1.83 and 1.72 ohm at the high corner. History: the
       estimate first left out the neck, the head, the mcon and the vias,
       and gave 0.98 and 1.37 ohm (T7).
     - make gate-resistance: worst NF 3.371 to 3.463 dB and S21 10.356 to
       10.273 dB at ss_105C_1v62 with the estimate inserted
       (runs/gate_resistance.md). History: with 0.98 and 1.37 ohm the same
       run gave 3.44 dB and 10.29 dB.
   * - L5
     - rfac, deg, drain, tap and vdd left within 107 um of each other on
       the west edge, so Lg and Ld must sit side by side.
     - serious
     - rfac, deg, iref and vss_in leave on the south edge, and drain, tap,
       vdd and vss on the east edge. lna.spice carries a coupling k
       between Lg and Ld, zero by default.
     - make coupling: at k = 0.05, S21 12.05 to 10.71 dB and K 4.07 to 1.37 at
       typical, band S11 -8.49 dB at ff_n40C_1v98 (runs/coupling.md).
   * - L7
     - Cret's 55 units took 56 % of a 102,206 um2 cell.
     - minor
     - Cret is thirty stacks of a 30 um cap_mim_m3_1 under a 26 um
       cap_mim_m3_2, and the cell measures 218.1 x 244.0 um
       (53,219 um2).
     - The area figure of ``signoff run signoff/lna_core.toml``.
       supply_return at typical: 0.078 dB.
   * - P5
     - Long-gate MOS capacitors in Cret would add loss to Ld's return.
     - minor
     - Cret is MIM alone. The only MOS capacitors are the cascode bypass's,
       at l = 1 um.
     - supply_return at typical 0.078 dB, and 0.208 dB at
       ss_105C_1v62_low (``signoff sim crossings/crossings.toml sparam
       --corner tt_027C_1v80,ss_105C_1v62_low --samples 0``).

5. Second drawing and the third-pass plan
-----------------------------------------

The second drawing met every row at five corners. It was then reviewed
with independent decks on the same extraction, and the plan for its third
pass was read against the specification. The failing cases below come
from those decks unless a run is named. The fixes of T1, T2, T6, T8, T9
and T10 belong to the third drawing, so their last column names the runs
and rows that will hold them, without figures.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - S21 at ss_105C_1v62 is 10.36 dB against the 10 dB limit and the
       11.5 dB budget. With the same coils the schematic core reads
       1.48 dB (tt) and 2.26 dB (ss_105C_1v62) higher. Removing the
       extracted capacitance of M1's gate wiring gives back 1.74 and
       1.82 dB, and most of it is side coupling from the gate bars to each
       island's guard ring and to the deg and mid straps.
     - serious
     - The gate capacitance is split by feature before the redraw, and the
       drawing is changed where that split shows the capacitance. Current
       is added only for what the drawing leaves, with typical power at
       11 mW or less. A row of the project's own, s21_margin, holds S21 at
       11.5 dB or more at every corner on the extracted core.
     - make gate-capacitance (the capacitance split by feature, records in
       runs/), sparam at every corner, row s21_margin.
   * - T2
     - The specification bypasses the cascode-gate divider with
       cap_mim_m3_1. The second drawing moved the whole bypass into
       nfet_01v8 capacitors beside M2, behind res_high_po dampers of about
       25 ohm, and vcas keeps only 123 fF of wiring to ground at the
       divider. No document recorded the departure.
     - serious
     - A cap_mim_m3_1 bypass on the divider's own tap, bottom plate on
       vss_in, joined to vcas through a res_high_po (T8). The damped local
       bypass beside M2 stays.
     - k_factor_40g at every corner, make gate-path with the MIM in place,
       LVS of the drawn core (``signoff run signoff/lna_core.toml``).
   * - T6
     - drain and tap sit near the south-east corner, so an Ld on the east
       edge and an Lg on the south edge meet there. Lg and Ls land 45 um
       apart on the south edge, and no run covered their coupling. With
       k = 0.05 between Lg and Ld, K falls from 4.07 to 1.37 at typical and
       band S11 reaches -8.49 dB at ff_n40C_1v98 (make coupling,
       runs/coupling.md).
     - minor
     - drain and tap move north on the east edge, away from the south edge
       where Lg and Ls land. The coupling run adds Lg to Ls beside Lg to Ld.
     - make coupling with Lg to Ld and Lg to Ls.
   * - T7
     - The gate resistance from the drawing is larger than the 0.98 and
       1.37 ohm in the documents. Failure notes gave superseded coil values
       and a 0.1 pF snubber as current. The README had no set-up command
       on its first screen. The iip3 row runs on the extracted core, where
       the specification names schematic transistors, and the schematic's
       worst figure sat only in a side run.
     - minor
     - The gate resistance is estimated from the drawn gate path (L4) in
       make gate-resistance, the design note and this record. Superseded
       figures in the failure notes are marked as history. The README
       starts with the two set-up commands. A command bench,
       twotone_schematic, runs the twotone deck and post on the schematic
       core, and the row iip3_schematic holds it at -10 dBm or more at
       every corner beside the extracted iip3 row.
     - iip3_schematic at five corners: worst -4.99 dBm at
       ss_n40C_1v62_low, against -4.52 dBm extracted (``signoff sim
       signoff/lna.toml twotone_schematic`` and ``twotone``, each at the
       five corners with ``--samples 0 -j 2``). make gate-resistance
       (runs/gate_resistance.md). The documents were read.
   * - T8
     - A few pF of cap_mim_m3_1 joined directly to vcas is about
       -j2.7 ohm at 20 GHz beside the 25 ohm dampers, so M2's gates would
       see about 0.3 - j2.6 ohm. That is the case that oscillates: with the
       dampers shorted and 0.1 nH in the loop the amplifier oscillates
       near 20 GHz (K -8.8 at tt). The extraction holds capacitance only
       and shows the MIM as an ideal ground, so k_factor_40g would pass.
     - serious
     - The MIM sits on the divider's own tap and reaches vcas through a
       res_high_po of 1 kohm or more, which adds about 6 ns to vcas's
       settling and carries no DC. The 5 GHz variant takes the same
       arrangement.
     - make gate-path at 0.1 and 0.2 nH with the MIM in place,
       k_factor_40g at every corner, kick in the package, and a planted
       layout fault that shorts the divider's series resistor, held to
       fail k_factor_40g or kick.
   * - T9
     - The generator contacts alternate fingers at opposite ends when L is
       below 0.26 um, so one gate bar per island would leave half of M1's
       320 fingers unconnected. Spacing the ring and strap edges to 0.5 um
       returns about 21 of the gate's 237 fF, about 0.16 dB at
       ss_105C_1v62, and closing the rest with current would need 12.3 to
       12.7 mW. Shared diffusion between M1 and M2 would split their
       common node into 320 nets.
     - serious
     - Both gate bars stay, and M1 and M2 keep separate islands. The gate
       capacitance is split by feature by probe extractions (bar fringe,
       poly heads and pads, metal 3 tracks, metal 4 and metal 5 bus)
       before the redraw, and changes are chosen that return at least
       0.65 dB at ss_105C_1v62 on their own.
     - make gate-capacitance, with the table by feature before and after
       the redraw in runs/. sparam at every corner. LVS of the drawn core.
   * - T10
     - headroom_m1_sweep is worst at 65.2 mV (ss, low passives, 105 C,
       1.62 V). M1 loses about 112 mV of margin per e-fold of core current
       (runs/crossings.md), so 11 mW instead of 9.43 mW costs about 17 mV,
       and Rset at 0.82 of its value about 23 mV, leaving 42 to 48 mV
       against the 50 mV bound.
     - serious
     - Any current step re-centres the divider in the same change (about
       0.665 of vdd for 17 % more current). Mr2 has room for it, 145 mV at
       its worst.
     - drift at every corner, with ss_n40C_1v62_low and ff_n40C_1v98 read
       for the new Rset and ratio (rows headroom_m1_sweep and
       headroom_mr2_sweep), and make crossings.

6. Third drawing
----------------

The third drawing takes the fixes of section 5. The results are listed
below by finding. Figures are from ``signoff run signoff/lna.toml`` and
``signoff run signoff/lna_core.toml`` on the third drawing unless another
run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 47 47

   * - Finding
     - Result
     - Run
   * - T1, T9
     - The probe extractions split rfg's capacitance by feature. The metal 2
       over every gate bar, the second gate track of each island, the
       metal 5 strap over the gate bus and the source and drain straps'
       side coupling took most of it, and the rings' metal 1 only about
       4 fF. The third drawing keeps both metal 1 gate bars and separate
       M1 and M2 islands, and drops the metal 2 bars, the second track and
       the metal 5 strap, with a 0.9 um metal 4 bus and narrower Cc drops
       over the deg bus. rfg's extracted capacitance fell from 247.7 to
       164.5 fF (89.9 fF to vss_in, 39.6 fF to deg, 31.7 fF to the M1-M2
       node). The drawing alone took S21 at ss_105C_1v62 from 10.36 to
       11.12 dB, 0.76 dB. Every finger keeps sa = sb = 0.31 um and
       sd = 0.33 um, and mirror_stress is 0.33 % to 0.43 %.
     - make gate-capacitance (runs/gate_capacitance.md, both drawings).
       ``signoff sim signoff/lna.toml sparam --corner ss_105C_1v62
       --samples 0`` on the third drawing with the second drawing's Rset.
       Row mirror_stress.
   * - T1, T10
     - Rset went from 10.95 to 9.5 um, for 16 % more core current (5.63 mA
       at typical) and 10.92 mW typical power. The divider moved from 0.65
       to 0.68 of vdd in the same change (R1 19.97 um, R2 42.43 um). S21 is
       11.74 dB at ss_105C_1v62 and 11.74 to 14.34 dB over the five
       corners, so s21_margin is met. headroom_m1_sweep is 79.2 mV at
       ss_n40C_1v62_low and headroom_mr2_sweep 165.9 mV at ff_n40C_1v98.
       Over the nine crossings Mr2 keeps 115.0 mV or more (fast, high
       passives) and M1 79.2 mV or more (slow, low passives), and S21 is
       12.04 dB or more. Supply power reaches 14.13 mW at
       ss_105C_1v62_low, where the specification does not bound it.
     - Rows s21, s21_margin, power, headroom_m1_sweep and
       headroom_mr2_sweep. ``signoff sim crossings/crossings.toml drift
       --corner ff_105C_1v98_high --samples 0``. make crossings
       (runs/crossings.md).
   * - T2, T8
     - Cdiv is three cap_mim_m3_1 units (16 x 30, 16 x 30 and 30 x 15.5 um,
       about 2.9 pF) on the divider's own tap, bottom plates on vss_in,
       joined to vcas through Rdiv, a 0.35 x 2 um res_high_po of about
       2.9 kohm. LVS is clean. k_factor_40g is 4.73 or more at every
       corner. With M2's drawn gate resistance and 0, 0.1 and 0.2 nH in the
       gate loop, K from 10 to 40 GHz is at least 4.35, 3.86 and 3.20 over
       the four locked corners, each lowest at ff_n40C_1v98, and the kick ratio with 0.2 nH is 1.05e-4 at
       typical and 1.18e-4 at ff_n40C_1v98. The planted slip that shorts
       Rdiv fails LVS. With Rdiv shorted the capacitance-only extraction
       raises K from 10 to 40 GHz to 9.4 to 17.0, so k_factor_40g does not
       catch it, and that entry stands as a listed miss.
     - ``signoff run signoff/lna_core.toml`` (lvs, fault
       divider_resistor_shorted). Row k_factor_40g. make gate-path
       (runs/gate_path.md). Fault divider_resistor_shorted_k40 and its row
       in signoff/pending.
   * - T6
     - drain and tap leave the east edge 188 and 134 um north of the south
       edge, on metal 5 straps beside Cret. At k = 0.05 between Lg and Ld,
       S21 at typical falls from 13.33 to 11.93 dB and K from 3.85 to
       1.30, and band S11 is -10.33 dB at ff_n40C_1v98. At k = 0.05
       between Lg and Ls, S21 falls by 0.42 dB at typical, K stays at 3.85
       or more and band S11 improves.
     - make coupling (runs/coupling.md).
   * - T7
     - iip3_schematic is -3.47 dBm at its worst corner (ss_n40C_1v62_low),
       beside -3.78 dBm for iip3 on the extracted core. M1's drawn gate
       resistance is 1.89 ohm at typical and 2.92 ohm at the high corner,
       M2's 4.87 and 6.10 ohm. With both in place NF at ss_105C_1v62 rises
       from 2.91 to 3.09 dB and S21 falls from 11.74 to 11.58 dB.
     - Rows iip3 and iip3_schematic. make gate-resistance
       (runs/gate_resistance.md).

The runs of the third pass found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - In the package, K falls to 0.885 at 4.15 GHz at ss_n40C_1v62_low.
       The same drawing before the current step reads 0.945, and with
       0.1 nH instead of 0.2 nH on each ground pin K is 1.018, so the loop
       through the shared ground bonds is the cause.
     - serious
     - None in this drawing. The package work removes the ground loop,
       with coupled bonds and damping on the supply. The core was not made
       slower to hide the case.
     - Row package_k, open in signoff/pending with its figure.
   * - U2
     - M2's gate resistance is 4.87 ohm at typical, 3.59 ohm of it in the
       metal 2 vcas plate, which is 0.3 um tall over several stretches and
       fed only at its ends. Each island's bars reach their track through
       one via 1 and one via 2 cut, 7.9 ohm of a 29 ohm path at typical.
     - minor
     - Left as drawn. The estimate costs 0.16 dB of S21 at the slow
       corners with M1's, and K from 10 to 40 GHz stays above 3.2 with
       0.2 nH in the gate loop. A later drawing can widen the plate's
       narrow stretches and double the cuts, checking the gate
       capacitance that this adds.
     - make gate-resistance and make gate-path.
   * - U3
     - The replica input device Mr1 keeps 49.3 mV over its saturation
       voltage at the worst point of the drift sweep at ss_n40C_1v62_low.
       No row bounds Mr1, and M1 keeps 79.2 mV at the same point.
     - minor
     - None yet. Mr1's margin sets how well the replica tracks M1 at the
       cold slow corner, and the mirror's error there is not measured at
       the sweep's worst point.
     - The drift bench's figure mr1_margin_worst_mv, printed but not
       judged.
   * - U4
     - Four statements of the datasheet claimed more than the circuit holds,
       on supply power, SFDR at 50 ohm, coil Q and the sign of coil coupling.
     - minor
     - The datasheet states each limit.
     - Datasheet sections 1, 2 and 6.
   * - U5
     - SFDR at 50 ohm lay within 0.7 dB of the retuned sweep's best on the
       first drawing only. The sweep stops on the present netlist.
     - minor
     - Datasheet and design note scope it to that drawing.
     - None. make sweep is outside CI.
