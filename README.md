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
II-D). It sits at 50 ohm, where the amplifier is unconditionally stable.
Section 1 of the datasheet says how SFDR and the noise figure vary around
that point.

On a machine with the tools of section 3, two commands install the Python
packages and run the tests and the whole sign-off, as CI does:

```
python3 -m pip install -r requirements.txt
make check
```

Where python3 is an externally managed system Python, pip refuses to
install, so create a virtual environment first (`python3 -m venv
build/venv`, then `. build/venv/bin/activate`). `.ci/run` also installs
ngspice, make, patch, Verilator and g++ with apt-get where they are missing.

## 1. Block diagram

```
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
```

The core (lna_core: cascode_core, replica_bias and cascode_bias) is drawn
in Magic. The coils, each a lumped model with a Q of 8 at 2.44 GHz, and the
bias (cgm_bias) sit outside it, in the top cell lna (pins rfin, rfout,
vdd, vss_in and vss). The core has two grounds: vss_in, beside deg, for
Ls's return, the input stage, the substrate and the cascode bypass, and
vss, on the output edge, for C2 and Cret. Each ground pin needs a bond of
0.1 nH or less (section 2).

| File | Contents |
|---|---|
| circuit/cascode_core.spice | M1 and M2 (480/0.15, 20 islands of 16 fingers), local cascode bypass with its damping resistors, tap capacitors C1 and C2, drain snubber |
| circuit/replica_bias.spice | replica Mr1 and Mr2 (24/0.15, one 16-finger island each), choke, coupling capacitor |
| circuit/cascode_bias.spice | res_high_po divider with its MIM bypass behind Rdiv, RF return Cret in stacked MIM |
| circuit/cgm_bias.spice | beta multiplier (K = 4), cascodes, start-up, 280 uA output |
| circuit/lna_core.spice | the drawn core, kit devices only |
| circuit/lna.spice | the top: input network and tank (coils and wiring estimates), core and bias, with the coils and the couplings of Lg to Ld and to Ls as parameters |
| circuit/coil.spice | lumped coil with its series loss |
| layout/lna_core.tcl | Magic script that draws the core from the kit's generators |
| layout/island.tcl | the transistor islands and their gate wiring, for the core and the capacitance probes |
| model/lna_model.sv | real-number envelope model for chip simulations |
| model/lna_model_tb.sv | self-checking testbench of the model |
| model/lna_model_measure.sv | the model's figures and sweeps for the model bench |
| benches/model/ | block decks from which the model bench derives the model's parameters |

## 2. Results

The figures are from `signoff run signoff/lna.toml` on the third drawing
of the core, with lna_core extracted from its layout (capacitance
only) and cgm_bias on its schematic. Corners are the four locked ones and
ss_n40C_1v62_low (slow transistors, low passives), the worst crossing for
IIP3. The model rows are marked (model), with the model's parameters taken
from block simulations of the extracted core in the same run. Every row of
the specification is met.

| Row | Limit | Typical | Worst | Worst corner |
|---|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 13.33 dB | 11.74 dB | ss_105C_1v62 |
| NF at 2.44 GHz | at most 5.0 dB | 2.09 dB | 2.91 dB | ss_105C_1v62 |
| S11, 2.400 to 2.484 GHz | at most -8 dB | -11.71 dB | -11.28 dB | ff_n40C_1v98 |
| IIP3 | at least -10 dBm | +0.66 dBm | -3.78 dBm | ss_n40C_1v62_low |
| Rollett K, 0.1 to 10 GHz | above 1 | 3.85 | 3.07 | ff_n40C_1v98 |
| Delta, 0.1 to 10 GHz | below 1 | 0.994 | 0.994 | tt_027C_1v80 |
| S21 drift, supply and temperature | at most 1.5 dB | 0.29 dB | | tt_027C_1v80 |
| S21 sigma over 20 mismatch samples | at most 0.5 dB | 0.17 dB | | tt_027C_1v80 |
| Drift plus three sigma | at most 1.5 dB | 0.79 dB | | |
| Gain after power-up | at least 10 dB | 13.32 dB | 11.72 dB | ss_105C_1v62 |
| Start-up | at most 10 us | 1.09 us | 1.50 us | ss_105C_1v62 |
| Supply power | at most 12 mW | 10.92 mW | | tt_027C_1v80 |
| Model S21 against the transistors (model) | at most 0.5 dB | 0.0065 dB | 0.012 dB | ss_n40C_1v62_low |
| SFDR in 20 MHz, stretch (model) | at least 60 dB | 66.36 dB | | tt_027C_1v80 |
| S11 over the band, stretch | at most -10 dB | -11.71 dB | -11.28 dB | ff_n40C_1v98 |

The project adds rows of its own to the same run, with bounds that are the
design's rather than the specification's. All are met except K in the
package.

| Row | Bound | Typical | Worst | Worst corner |
|---|---|---|---|---|
| Reference after a 1 ms ramp or a dip to 0.6 V | at least 125 uA | 295 uA | 212 uA | ss_n40C_1v62 |
| Start-up current once the loop runs | at most 2 uA | 0.27 uA | 0.47 uA | ff_n40C_1v98 |
| M1 margin over saturation | at least 50 mV | 283 mV | 106 mV | ss_n40C_1v62_low |
| Mr2 margin over saturation | at least 50 mV | 366 mV | 265 mV | ff_n40C_1v98 |
| M1 margin, worst of the drift sweep | at least 50 mV | 157 mV | 79 mV | ss_n40C_1v62_low |
| Mr2 margin, worst of the drift sweep | at least 50 mV | 198 mV | 166 mV | ff_n40C_1v98 |
| S21, bench supply against a stiff rail | at most 0.3 dB | 0.077 dB | | tt_027C_1v80 |
| Power-up gain against S21 | at most 0.3 dB | 0.0073 dB | | tt_027C_1v80 |
| S21 against the architecture's 11.5 dB budget | at least 11.5 dB | 13.33 dB | 11.74 dB | ss_105C_1v62 |
| Rollett K, 10 to 40 GHz | above 1 | 6.37 | 4.73 | ff_n40C_1v98 |
| Delta, 10 to 40 GHz | below 1 | 0.998 | 0.998 | ss_105C_1v62 |
| Kick, late over early ringing | at most 0.1 | 1.05e-4 | 1.21e-4 | ss_n40C_1v62_low |
| S21 in the package | at least 10 dB | 13.31 dB | 12.06 dB | ss_105C_1v62 |
| S11 in the package, over the band | at most -8 dB | -13.78 dB | -12.29 dB | ss_105C_1v62 |
| Rollett K in the package, 0.1 to 40 GHz (open) | above 1 | 1.004 | 0.885 | ss_n40C_1v62_low |
| Delta in the package, 0.1 to 40 GHz | below 1 | 0.9998 | 0.9998 | ss_105C_1v62 |
| NF in the package | at most 5.0 dB | 2.14 dB | 2.98 dB | ss_105C_1v62 |
| Mirror ratio under diffusion stress | at most 3 % | 0.43 % | 0.43 % | tt_027C_1v80 |
| IIP3 on the schematic core | at least -10 dBm | +0.37 dBm | -3.47 dBm | ss_n40C_1v62_low |

The specification holds IIP3 on schematic transistors, and the iip3 row
runs on the extracted core, so the iip3_schematic row runs the same bench
on the schematic core in the same run. Both are worst at ss_n40C_1v62_low,
where the extracted core reads 0.30 dB lower.

In the package K is 0.885 at 4.15 GHz at ss_n40C_1v62_low, with the
bench's 0.2 nH on each ground pin. With 0.1 nH on each it is 1.014 or more
at tt_027C_1v80, ss_105C_1v62, ff_n40C_1v98 and ss_n40C_1v62_low, and with
0.3 nH it falls to 0.415 at ff_n40C_1v98 (`signoff sim signoff/lna.toml
package --corner tt_027C_1v80,ff_n40C_1v98,ss_105C_1v62,ss_n40C_1v62_low
--samples 0 --at lground=0.1n,0.3n -j 3`), so each ground pin needs
0.1 nH or less. The package_k row stays open in signoff/pending until the
package's ground loop is removed.

The drawn core measures 227.2 x 244.0 um (55,439 um2), and its extraction
holds 5,610 fF of wiring capacitance (`signoff run
signoff/lna_core.toml`). The same run passes DRC, LVS, core_s21 at the
four locked corners (worst 11.74 dB at ss_105C_1v62) and both of its
layout faults, and ends in SIGNOFF PASS.

`signoff run signoff/lna.toml` passes 32 of its 33 spec items, with
package_k missed, and both goals. It catches three of its five faults: the
exchanged core pins by s21, the open cascode bypass by s21 (8.61 dB at
ss_105C_1v62) and the grounded drain coil by model_s21. The open bypass
leaves the amplifier stable (kick ratio 9.3e-5 to 1.2e-4), so the kick row
does not catch it, and that fault entry stands in signoff/pending. With
the divider's series resistor shorted, the capacitance-only extraction
shows Cdiv as a ground on vcas and raises K from 10 to 40 GHz to 9.36 or
more, so k_factor_40g does not catch that slip either. That entry,
divider_resistor_shorted_k40, stands in signoff/pending, and LVS of the
drawn core catches the same slip. The run therefore ends in SIGNOFF OPEN,
which is not a sign-off. The datasheet (doc/datasheet.rst) gives every figure with
its run, the model's parameters at each corner and the typical curves.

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
| `make sweep` | source-impedance sweep at typical on the schematic, which wrote doc/source_sweep.csv and doc/plots/source_sweep.png on the first drawing; it stops on the present netlist, whose gate coil takes the parameter lg |
| `make crossings` | every bench at the crossings of process, passives, supply and temperature, writes runs/crossings.md |
| `make gate-path` | sparam to 40 GHz at the four locked corners, and kick at tt_027C_1v80 and ff_n40C_1v98, with an estimated loop inductance and M2's gate resistance between vcas and M2's gates, writes runs/gate_path.md |
| `make gate-resistance` | sparam and noise at the four locked corners with the gate resistance of M1 and M2, estimated from the drawn gate path, in a copy of the extracted netlist, writes runs/gate_resistance.md |
| `make coupling` | sparam at tt_027C_1v80 and ff_n40C_1v98 with Lg to Ld and, apart, Lg to Ls coupling k from 0 to 0.05 on the extracted core, writes runs/coupling.md |
| `make gate-capacitance` | probe extractions of one island pair, one drawn feature a step, for the second and the current drawing, writes runs/gate_capacitance.md |
| `make cputime` | CPU time of each bench, writes runs/bench_cpu.md |
| `make coil-margin` | largest extra capacitance at each coil pin for which S11 and S21 meet their rows, writes runs/coil_margin.md (its record is from the first drawing; the script reads coil values that are now parameters of lna.spice and has not been run on the second or the third) |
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
