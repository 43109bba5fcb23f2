# nahant-front

nahant-front is a 2.4 GHz WLAN low-noise amplifier IP for a Wi-Fi
microcontroller in SKY130. It is a cascode common-source stage in
nfet_01v8 with inductive source degeneration and an LC tank tapped
capacitively to 50 ohm, biased by a constant-gm reference through a
replica mirror and a res_high_po choke. It runs from the 1.8 V rail
(1.62 to 1.98 V) from -40 to 105 C, for 20 MHz channels from 2.400 to
2.484 GHz. Its source impedance follows the compromise match of
J. S. Fairbanks and L. E. Larson, "A 5 GHz Low-Power, High-Linearity
Low-Noise Amplifier in a Digital 0.35 um CMOS Process" (sections II-A and
II-D): near 50 ohm, where SFDR stays high while the amplifier is
unconditionally stable.

## 1. Block diagram

```
              vdd ----+-----------------+------------------+
                      |                 |                  |
                  Ld (2 nH)         cgm_bias          cascode_bias
                      |   Cret 100 pF   | iref              | vcas (0.62 vdd)
          drain ------+                 |                  |
            |         C1                |                  |
            |         +---- tap = rfout (50 ohm)           |
           M2 <-------|-----------------|------------------+
            |         C2                |
           M1         |                 +--> replica_bias: Mr2 over Mr1, 1:20
            |        vss                          |
 rfin -Lg (7 nH)- rfac --Cc 5 pF-- rfg ----Rchoke 20 kohm---- vbias
                          |
                deg -Ls (0.4 nH)- vss
```

The core (lna_core: cascode_core, replica_bias and cascode_bias) is the
part that will be drawn. The coils, each a lumped model with a Q of 8 at
2.44 GHz, and the bias (cgm_bias) sit outside it, in the top cell lna.

| File | Contents |
|---|---|
| circuit/cascode_core.spice | M1 and M2 (480/0.15, 120 fingers), tap capacitors C1 and C2 |
| circuit/replica_bias.spice | replica Mr1 and Mr2 (24/0.15), choke, coupling capacitor |
| circuit/cascode_bias.spice | res_high_po divider, cascode bypass, RF return Cret |
| circuit/cgm_bias.spice | beta multiplier (K = 4), cascodes, start-up, 250 uA output |
| circuit/lna_core.spice | the core, with estimated wire capacitances |
| circuit/lna.spice | the top: coils, core and bias |
| circuit/coil.spice | lumped coil with its series loss |

## 2. Results

The table below is from `signoff run signoff/lna.toml`, the run that CI
makes, on the schematic with junction areas and estimated wire loads. No
figure is from an extracted layout or from the model yet. Corners are the
four locked ones and ss_n40C_1v62_low (slow transistors, low passives),
the worst crossing for IIP3.

| Row | Limit | Typical | Worst | Worst corner |
|---|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 15.90 dB | 14.72 dB | ss_105C_1v62 |
| NF at 2.44 GHz | at most 5.0 dB | 1.97 dB | 2.61 dB | ss_105C_1v62 |
| S11, 2.400 to 2.484 GHz | at most -8 dB | -18.0 dB | -16.9 dB | ss_n40C_1v62 |
| IIP3 | at least -10 dBm | -0.5 dBm | -7.9 dBm | ss_n40C_1v62_low |
| Rollett K, 0.1 to 10 GHz | above 1 | 6.33 | 4.48 | ff_n40C_1v98 |
| Delta, 0.1 to 10 GHz | below 1 | 0.993 | 0.993 | ff_n40C_1v98 |
| S21 drift, supply and temperature | at most 1.5 dB | 0.41 dB | | tt_027C_1v80 |
| S21 sigma over 20 mismatch samples | at most 0.5 dB | 0.17 dB | | tt_027C_1v80 |
| Drift plus three sigma | at most 1.5 dB | 0.93 dB | | |
| Gain after power-up | at least 10 dB | 15.90 dB | 14.69 dB | ss_105C_1v62 |
| Start-up | at most 10 us | 1.04 us | 1.43 us | ss_105C_1v62 |
| Supply power | at most 12 mW | 9.58 mW | | tt_027C_1v80 |

The project adds rows of its own to the same run, with bounds that are the
design's rather than the specification's.

| Row | Bound | Typical | Worst | Worst corner |
|---|---|---|---|---|
| Reference after a 1 ms ramp or a dip to 0.6 V | at least 125 uA | 252 uA | 182 uA | ss_n40C_1v62 |
| M1 margin over saturation | at least 50 mV | 234 mV | 74 mV | ss_n40C_1v62_low |
| Mr2 margin over saturation | at least 50 mV | 414 mV | 313 mV | ff_n40C_1v98 |
| S21, bench supply against a stiff rail | at most 0.3 dB | 0.19 dB | | tt_027C_1v80 |
| Power-up gain against S21 | at most 0.3 dB | 0.007 dB | | tt_027C_1v80 |

The model rows (model S21 agreement and SFDR on the model) are not built
yet. They, the drawn core and the rest of the work still open are listed in
signoff/pending, which every CI run prints.

## 3. Tools

The project needs:

- ngspice 45 and the SKY130 kit under `$PDK_ROOT`;
- `signoff`, the sign-off command installed on the machine (`signoff help`).
  It judges every row of the specification. Only a run whose last line
  reads SIGNOFF PASS is signed off. While any row is open the run ends in
  SIGNOFF OPEN, which is not a sign-off;
- Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, as pinned in
  requirements.txt.

## 4. Use

| Command | Does |
|---|---|
| `make` | runs every bench at typical (tt_027C_1v80) and prints its figures and rows |
| `make check` | runs the pytest suite, then `signoff run signoff/lna.toml` whole, and prints signoff/pending |
| `make sweep` | source-impedance sweep at typical, writes doc/source_sweep.csv and doc/plots/source_sweep.png |
| `make crossings` | every bench at the crossings of process, passives, supply and temperature, writes runs/crossings.md |
| `make cputime` | CPU time of each bench, writes runs/bench_cpu.md |

CI runs `.ci/run`, which installs the Python packages and runs
`make check`.

## 5. Documents

The design note (doc/design_note.rst) gives the reasons for the band, the
device, the supply, the coil Q and the bias, and the point chosen on the
source-impedance sweep. doc/design_review.rst keeps the review's findings
and the runs that cover them, and doc/failures/ holds a short note for each
design failure met on the way.
