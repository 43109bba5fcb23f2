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
       together. A pytest holds rfmeasure.gm to omega_T / (2 omega_0 Rs).
     - tests/test_gm.py. The model is not built yet (signoff/pending).
   * - DR7
     - A fault that moves model and transistors together cannot fail
       model_s21.
     - serious
     - The model fault is a slip at an interface that the block simulations
       hold ideal.
     - Not built yet (signoff/pending).
   * - DR8
     - The drawn core had no locked configuration.
     - serious
     - The core's limits are locked and copied.
     - signoff lock check passes. The core's configuration waits for the
       drawn core (signoff/pending).
   * - DR9
     - Drift plus three sigma of mismatch exceed 1.5 dB, and the replica
       cascode loses headroom at ff_n40C_1v98.
     - minor
     - The drift bench prints the saturation margins of M1, M2, Mr1 and Mr2
       at every corner. The divider holds vcas at 0.62 of vdd.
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
     - make cputime: 90 CPU seconds over every bench on the schematic.
       .ci/run from a clean clone took 31 s and 134 CPU seconds, pytest
       included. The extracted core is not drawn yet.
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
     - Not built yet (signoff/pending, key lna_core).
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
