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
```

The core (lna_core: cascode_core, replica_bias and cascode_bias) is drawn
in Magic. The coils, each a lumped model with a Q of 8 at 2.44 GHz, and the
bias (cgm_bias) sit outside it, in the top cell lna.

| File | Contents |
|---|---|
| circuit/cascode_core.spice | M1 and M2 (480/0.15, 120 fingers), tap capacitors C1 and C2, drain snubber |
| circuit/replica_bias.spice | replica Mr1 and Mr2 (24/0.15), choke, coupling capacitor |
| circuit/cascode_bias.spice | res_high_po divider, cascode bypass, RF return Cret |
| circuit/cgm_bias.spice | beta multiplier (K = 4), cascodes, start-up, 250 uA output |
| circuit/lna_core.spice | the drawn core, kit devices only |
| circuit/lna.spice | the top: input network and tank (coils and wiring estimates), core and bias |
| circuit/coil.spice | lumped coil with its series loss |
| layout/lna_core.tcl | Magic script that draws the core from the kit's generators |
| model/lna_model.sv | real-number envelope model for chip simulations |
| model/lna_model_tb.sv | self-checking testbench of the model |
| model/lna_model_measure.sv | the model's figures and sweeps for the model bench |
| benches/model/ | block decks from which the model bench derives the model's parameters |

## 2. Results

The extracted figures are from `signoff run signoff/lna.toml`, the run
that CI makes, with lna_core extracted from its layout (capacitance only)
and cgm_bias on its schematic. The schematic figures are from `signoff sim
signoff/lna.toml sparam noise twotone drift powerup bias_start --schematic
--samples 0` on the same sources, with every MOS's junction areas and the
wire estimates of lna.spice. Corners are the four locked ones and
ss_n40C_1v62_low (slow transistors, low passives), the worst crossing for
IIP3. The model rows are marked (model), with the model's parameters taken
from block simulations of the extracted core in the same run.

| Row | Limit | Schematic, typical | Schematic, worst | Extracted, typical | Extracted, worst | Worst corner (extracted) |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 14.66 dB | 13.84 dB | 14.09 dB | 12.89 dB | ss_105C_1v62 |
| NF at 2.44 GHz | at most 5.0 dB | 1.87 dB | 2.50 dB | 2.03 dB | 2.76 dB | ss_105C_1v62 |
| S11, 2.400 to 2.484 GHz | at most -8 dB | -12.2 dB | -11.3 dB | -12.8 dB | -12.2 dB | ss_n40C_1v62 |
| IIP3 | at least -10 dBm | +0.2 dBm | -5.1 dBm | +0.5 dBm | -4.7 dBm | ss_n40C_1v62_low |
| Rollett K, 0.1 to 10 GHz | above 1 | 10.1 | 7.20 | 9.37 | 6.72 | ff_n40C_1v98 |
| Delta, 0.1 to 10 GHz | below 1 | 0.994 | 0.994 | 0.994 | 0.994 | tt_027C_1v80 |
| S21 drift, supply and temperature | at most 1.5 dB | 0.30 dB | | 0.33 dB | | tt_027C_1v80 |
| S21 sigma over 20 mismatch samples | at most 0.5 dB | not run | | 0.15 dB | | tt_027C_1v80 |
| Drift plus three sigma | at most 1.5 dB | not run | | 0.78 dB | | |
| Gain after power-up | at least 10 dB | 14.66 dB | 13.82 dB | 14.08 dB | 12.88 dB | ss_105C_1v62 |
| Start-up | at most 10 us | 1.02 us | 1.44 us | 1.08 us | 1.50 us | ss_105C_1v62 |
| Supply power | at most 12 mW | 9.57 mW | | 9.57 mW | | tt_027C_1v80 |
| Model S21 against the transistors (model) | at most 0.5 dB | not run | | 0.0014 dB | 0.011 dB | ss_n40C_1v62_low |
| SFDR in 20 MHz, stretch (model) | at least 60 dB | not run | | 66.36 dB | | tt_027C_1v80 |

The project adds rows of its own to the same run, with bounds that are the
design's rather than the specification's.

| Row | Bound | Schematic, typical | Schematic, worst | Extracted, typical | Extracted, worst | Worst corner (extracted) |
|---|---|---|---|---|---|---|
| Reference after a 1 ms ramp or a dip to 0.6 V | at least 125 uA | 252 uA | 182 uA | 252 uA | 182 uA | ss_n40C_1v62 |
| Start-up current once the loop runs | at most 2 uA | 0.27 uA | 0.47 uA | 0.27 uA | 0.47 uA | ff_n40C_1v98 |
| M1 margin over saturation | at least 50 mV | 280 mV | 117 mV | 280 mV | 113 mV | ss_n40C_1v62_low |
| Mr2 margin over saturation | at least 50 mV | 367 mV | 259 mV | 367 mV | 255 mV | ff_n40C_1v98 |
| M1 margin, worst of the drift sweep | at least 50 mV | 163 mV | 91 mV | 163 mV | 87 mV | ss_n40C_1v62_low |
| Mr2 margin, worst of the drift sweep | at least 50 mV | 200 mV | 165 mV | 200 mV | 161 mV | ff_n40C_1v98 |
| S21, bench supply against a stiff rail | at most 0.3 dB | 0.26 dB | | 0.17 dB | | tt_027C_1v80 |
| Power-up gain against S21 | at most 0.3 dB | 0.004 dB | | 0.011 dB | | tt_027C_1v80 |

The drawn core measures 366.5 x 278.9 um (102,206 um2), and its extraction
holds 6,068 fF of wiring capacitance, 4.6 pF of it between the plates of
Cret (`signoff run signoff/lna_core.toml`). The same run passes DRC, LVS,
core_s21 at the four locked corners (worst 12.89 dB at ss_105C_1v62) and
its layout fault, and ends in SIGNOFF PASS. `signoff run signoff/lna.toml`
also ends in SIGNOFF PASS: every row, both goals and both faults pass
(the circuit fault caught by s21, the model fault by model_s21 at 30.3 to
32.2 dB), and signoff/pending is empty. With nothing pending, `signoff run
signoff/lna_core.toml --release` and `signoff run signoff/lna.toml
--release` were run on the same sources and both end in SIGNOFF PASS, with
the release bars set and no check left out. The datasheet
(doc/datasheet.rst) gives every figure with its run, the model's
parameters at each corner and the typical curves.

## 3. Tools

The project needs:

- ngspice 45 and the SKY130 kit under `$PDK_ROOT`;
- Magic and Netgen, which draw, extract and compare the core, and KLayout
  with its Python module (`$PYTHON_EXE`) for the kit's DRC deck and the
  layout plot;
- `signoff`, the sign-off command installed on the machine (`signoff help`).
  It judges every row of the specification. Only a run whose last line
  reads SIGNOFF PASS is signed off. While any row is open the run ends in
  SIGNOFF OPEN, which is not a sign-off;
- Verilator 5, which builds and runs the real-number model;
- Python 3 with numpy, scipy, scikit-rf, matplotlib, pillow and pytest, as
  pinned in requirements.txt. scikit-rf computes Rollett K, |Delta| and the
  stability circles.

## 4. Use

| Command | Does |
|---|---|
| `make` | draws the core, then runs every bench at typical (tt_027C_1v80) and prints its figures and rows |
| `make layout` | runs layout/lna_core.tcl in Magic and writes build/layout/lna_core.gds |
| `make layout-plot` | draws doc/plots/lna_core_layout.png from that GDS |
| `make check` | runs the pytest suite and the model's testbench, draws the core, then `signoff run` whole on every configuration in signoff/, and prints signoff/pending |
| `make model` | builds the model's testbench in Verilator, runs it, and checks that a missing or bad parameter file stops it |
| `make sweep` | source-impedance sweep at typical on the schematic, writes doc/source_sweep.csv and doc/plots/source_sweep.png |
| `make crossings` | every bench at the crossings of process, passives, supply and temperature, writes runs/crossings.md |
| `make gate-path` | S-parameters with an estimated inductance in the cascode gate's bypass path, writes runs/gate_path.md |
| `make cputime` | CPU time of each bench, writes runs/bench_cpu.md |
| `make coil-margin` | largest extra capacitance at each coil pin for which S11 and S21 meet their rows, writes runs/coil_margin.md |
| `make linearity` | compression and IM3 against input power from the model at typical, writes runs/linearity.csv and runs/linearity.md |
| `make plots` | the datasheet's typical curves in doc/plots/ from its own run (after `make linearity`) |

CI runs `.ci/run`, which installs the Python packages, stops with a message
where Magic, Netgen, KLayout or the kit is missing, and runs `make check`.

## 5. Documents

The datasheet (doc/datasheet.rst) gives the pins, the electrical
characteristics over the corners with the run of each figure, the typical
curves, the coils and the model's ports and parameters. The design note
(doc/design_note.rst) gives the reasons for the band, the
device, the supply, the coil Q and the bias, the point chosen on the
source-impedance sweep, the core's layout and the model's equations.
doc/design_review.rst keeps the review's findings
and the runs that cover them, and doc/failures/ holds a short note for each
design failure met on the way.
