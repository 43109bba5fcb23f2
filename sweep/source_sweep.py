#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# source_sweep.py : source-impedance sweep of the compromise match
# ----------------------------------------------------------------------------

import argparse
import io
import math
import os
import re
import shutil
import string
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rfmeasure import noise, sfdr, stability, touchstone, twotone
from rfmeasure.common import MeasureError, grid_index
from rfmeasure.spectrum import sample_window
from rfmeasure.wrdata import column, read_table

# Each point copies lna.spice with the gate coil at Lg - X/omega and drives it
# from 50 ohm through an ideal transformer to R and an ideal series X.

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

F0            = 2.44e9
F1            = 2.44e9
F2            = 2.46e9
OMEGA         = 2 * math.pi * F0
PIN_DBM       = -30.0
SETTLE        = 10e-9
WINDOW        = 50e-9
Z0            = 50.0
LG_MIN        = 0.5e-9
GRID_START    = 0.1e9
GRID_STOP     = 10e9
GRID_POINTS   = 991

RESISTANCES   = (15, 25, 35, 50, 70, 100, 140, 200)
REACTANCES    = (-40, -20, 0, 20, 40)
CHOSEN        = (50, 0)

GT_TOLERANCE  = 0.05
BIAS_SPREAD   = 0.02
WORKERS       = 2
TIMEOUT       = 600

SWEEP_DIR     = ROOT / "sweep"
CIRCUIT_DIR   = ROOT / "circuit"
RUN_DIR       = ROOT / "build" / "sweep"
TABLE         = ROOT / "doc" / "source_sweep.csv"
PLOT          = ROOT / "doc" / "plots" / "source_sweep.png"
DECKS         = ("source_drive.sp", "source_ports.sp")

GATE_COIL     = re.compile(r"^(xlg\s+\S+\s+\S+\s+coil\b[^\n]*?\bl=)(\S+)", re.IGNORECASE | re.MULTILINE)
SPICE_NUMBER  = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?")
SUFFIXES      = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
                 "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
LOG_TROUBLE   = re.compile(r"error|abort|too many iterations|singular|timestep too small|transient op",
                           re.IGNORECASE)


class Point(NamedTuple):
    resistance: float
    reactance: float
    lg: float

    @property
    def name(self):
        sign = "m" if self.reactance < 0 else "p"
        return f"r{self.resistance:03.0f}_x{sign}{abs(self.reactance):02.0f}"


class Result(NamedTuple):
    resistance: float
    reactance: float
    lg_nh: float
    nf_db: float
    gt_db: float
    iip3_dbm: float
    p_fund_dbm: float
    p_im3_dbm: float
    mds_dbm: float
    sfdr_db: float
    k_min: float
    f_k_min_ghz: float
    delta_max: float
    supply_ma: float

    @property
    def stable(self):
        return self.k_min > 1 and self.delta_max < 1


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def spice_value(text):
    match = SPICE_NUMBER.fullmatch(text.lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def gate_coil(text):
    matches = list(GATE_COIL.finditer(text))
    if len(matches) != 1:
        raise MeasureError(f"lna.spice holds {len(matches)} gate coil lines (xlg ... coil l=...), one is expected")
    return matches[0], spice_value(matches[0].group(2))


def grid(lg):
    points = []
    for resistance in RESISTANCES:
        for reactance in REACTANCES:
            retuned = lg - reactance / OMEGA
            if retuned < LG_MIN:
                raise MeasureError(
                    f"X = {reactance} ohm needs Lg' = {retuned * 1e9:.3f} nH, below {LG_MIN * 1e9:.1f} nH")
            points.append(Point(resistance, reactance, retuned))
    return points


def reactance_lines(reactance):
    if reactance > 0:
        return f"lsource sec rfin {reactance / OMEGA:.6e}"
    if reactance < 0:
        # The series capacitor leaves rfin and rfac without a DC path, so
        # 1 Gohm (noiseless) returns them.
        return (f"csource sec rfin {-1 / (OMEGA * reactance):.6e}\n"
                f"rreturn sec rfin 1e9 noisy=0")
    return "vsource sec rfin dc 0"


def prepare(point, lna_text, coil, bias):
    folder = RUN_DIR / point.name
    folder.mkdir(parents=True)

    start, end = coil.span(2)
    (folder / "lna.spice").write_text(lna_text[:start] + f"{point.lg:.6e}" + lna_text[end:])

    fields = {
        "PDK_ROOT":  os.environ["PDK_ROOT"],
        "LNA":       str(folder / "lna.spice"),
        "CIRCUIT":   str(CIRCUIT_DIR),
        "BIAS":      str(bias),
        "AMPLITUDE": f"{math.sqrt(8 * Z0 * 1e-3 * 10 ** (PIN_DBM / 10)):.9e}",
        "TURNS":     f"{math.sqrt(point.resistance / Z0):.9e}",
        "REACTANCE": reactance_lines(point.reactance),
    }
    for deck in DECKS:
        template = string.Template((SWEEP_DIR / deck).read_text())
        (folder / deck).write_text(template.substitute(fields))
    return folder


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(job):
    folder, deck = job
    log = folder / (Path(deck).stem + ".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(RUN_DIR))
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, env=environment, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            return f"{log}: ngspice ran past {TIMEOUT} s"
    if result.returncode != 0:
        return f"{log}: ngspice exit status {result.returncode}"

    # ngspice carries on after a failed analysis, so its log is read as well
    for line in log.read_text(errors="replace").splitlines():
        if LOG_TROUBLE.search(line):
            return f"{log}: {line.strip()}"
    return None


def run_all(folders):
    jobs = [(folder, deck) for folder in folders for deck in DECKS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        failures = [failure for failure in pool.map(simulate, jobs) if failure]
    if failures:
        raise MeasureError("simulation failed:\n  " + "\n  ".join(failures))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def transducer_gain_db(folder):
    table = read_table(folder / "gain.txt", "frequency")
    gain = column(table, "gain_mag")[grid_index(table["frequency"], F0)]

    # 1 V open circuit behind the 50 ohm primary has 1 / (8 Z0) W available
    delivered = gain ** 2 / (2 * Z0)
    return 10 * math.log10(delivered * 8 * Z0)


def two_port_gain_db(frequency, s, point):
    index = grid_index(frequency, F0)
    source = complex(point.resistance, point.reactance)
    gamma = (source - Z0) / (source + Z0)
    s11, s21 = s[index, 0, 0], s[index, 1, 0]
    return 10 * math.log10(abs(s21) ** 2 * (1 - abs(gamma) ** 2) / abs(1 - s11 * gamma) ** 2)


def measure(point, folder):
    table = read_table(folder / "noise.txt", "frequency")
    nf = noise.noise_figure_db(table["frequency"], column(table, "inoise_spectrum"), F0, rs=Z0)

    gt = transducer_gain_db(folder)

    table = read_table(folder / "twotone.txt", "time")
    tones = twotone.iip3(table["time"], column(table, "v(rfout)"), F1, F2, PIN_DBM,
                         SETTLE, SETTLE + WINDOW)
    window = sample_window(table["time"], SETTLE, SETTLE + WINDOW)
    supply = -float(np.mean(column(table, "i(vsup)")[window])) * 1e3

    mds = sfdr.mds_dbm(nf)
    dynamic_range = sfdr.sfdr_db(tones.iip3_dbm, mds)

    frequency, s = touchstone.read_s2p(folder / "lna.s2p", GRID_START, GRID_STOP, GRID_POINTS)
    k_min, delta_max = stability.worst_stability(frequency, s, GRID_START, GRID_STOP)
    f_k_min = frequency[int(np.argmin(stability.rollett_k(s)))]

    # The driven bench and the two-port must agree on GT, which shows that
    # the source network presents exactly R + jX.
    gt_ports = two_port_gain_db(frequency, s, point)
    if abs(gt_ports - gt) > GT_TOLERANCE:
        raise MeasureError(
            f"{point.name}: GT {gt:.3f} dB from the driven bench, {gt_ports:.3f} dB from the two-port")

    values = [nf, gt, tones.iip3_dbm, dynamic_range, k_min, delta_max, supply]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{point.name}: a figure is not finite ({values})")

    result = Result(point.resistance, point.reactance, point.lg * 1e9, nf, gt,
                    tones.iip3_dbm, tones.p_fund_dbm, tones.p_im3_dbm, mds, dynamic_range,
                    k_min, f_k_min / 1e9, delta_max, supply)
    return result, (frequency, s)


def check_bias(results):
    currents = np.array([result.supply_ma for result in results])
    spread = (currents.max() - currents.min()) / np.median(currents)
    if not currents.min() > 0 or spread > BIAS_SPREAD:
        raise MeasureError(
            f"supply current ranges {currents.min():.3f} to {currents.max():.3f} mA over the grid, "
            f"but the retuned gate network cannot move the bias")


def best_stable(results):
    stable = [result for result in results if result.stable]
    return max(stable, key=lambda result: result.sfdr_db) if stable else None


# ----------------------------------------------------------------------------
# Table and summary
# ----------------------------------------------------------------------------

COLUMNS = [
    ("r_ohm",       "resistance",  "{:.1f}"),
    ("x_ohm",       "reactance",   "{:.1f}"),
    ("lg_nh",       "lg_nh",       "{:.4f}"),
    ("nf_db",       "nf_db",       "{:.3f}"),
    ("gt_db",       "gt_db",       "{:.3f}"),
    ("iip3_dbm",    "iip3_dbm",    "{:.3f}"),
    ("p_fund_dbm",  "p_fund_dbm",  "{:.3f}"),
    ("p_im3_dbm",   "p_im3_dbm",   "{:.3f}"),
    ("mds_dbm",     "mds_dbm",     "{:.3f}"),
    ("sfdr_db",     "sfdr_db",     "{:.3f}"),
    ("k_min",       "k_min",       "{:.4f}"),
    ("f_k_min_ghz", "f_k_min_ghz", "{:.2f}"),
    ("delta_max",   "delta_max",   "{:.4f}"),
    ("supply_ma",   "supply_ma",   "{:.4f}"),
]


def write_table(results, command, bias, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [
        f"# generated by {command}",
        f"# typical (tt, 27 C, 1.80 V), bias block {display(bias)}",
        ",".join([name for name, _, _ in COLUMNS] + ["stable"]),
    ]
    for result in results:
        cells = [form.format(getattr(result, field)) for _, field, form in COLUMNS]
        lines.append(",".join(cells + [str(int(result.stable))]))
    path.write_text("\n".join(lines) + "\n")


def print_summary(results, best, chosen):
    print(f"{'R':>6} {'X':>6} {'Lg_nH':>7} {'NF_dB':>7} {'GT_dB':>7} {'IIP3':>7} "
          f"{'SFDR':>7} {'K_min':>7} {'|D|max':>7}")
    for result in results:
        mark = "  chosen" if result is chosen else ""
        mark += "  best" if result is best else ""
        print(f"{result.resistance:6.0f} {result.reactance:6.0f} {result.lg_nh:7.3f} "
              f"{result.nf_db:7.2f} {result.gt_db:7.2f} {result.iip3_dbm:7.2f} "
              f"{result.sfdr_db:7.2f} {result.k_min:7.3f} {result.delta_max:7.3f}{mark}")

    print()
    print(f"chosen 50 + j0: SFDR {chosen.sfdr_db:.2f} dB, NF {chosen.nf_db:.2f} dB, "
          f"IIP3 {chosen.iip3_dbm:.2f} dBm, GT {chosen.gt_db:.2f} dB, "
          f"K {chosen.k_min:.3f}, |Delta| {chosen.delta_max:.3f}")
    if best is None:
        print("best SFDR with K > 1 and |Delta| < 1: no point of the grid is unconditionally stable")
    else:
        print(f"best SFDR with K > 1 and |Delta| < 1: {best.resistance:.0f} {best.reactance:+.0f}j ohm, "
              f"SFDR {best.sfdr_db:.2f} dB ({best.sfdr_db - chosen.sfdr_db:+.2f} dB against 50 + j0)")


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

VIEW = 1.3


def circle_points(centre, radius):
    angle = np.linspace(0, 2 * np.pi, 721)
    return centre + radius * np.exp(1j * angle)


def smith_panel(axis, frequency, s):
    skrf.plotting.smith(ax=axis, draw_labels=False)
    index_f0 = grid_index(frequency, F0)
    index_k = int(np.argmin(stability.rollett_k(s)))

    for index, style in ((index_f0, "-"), (index_k, "--")):
        centre, radius = stability.input_stability_circle(s[[index]])
        points = circle_points(centre[0], radius[0])

        # Gamma_s = 0 sees |S22| at the output, which tells the stable side
        origin_inside = abs(centre[0]) < radius[0]
        origin_stable = abs(s[index, 1, 1]) < 1
        side = "outside" if origin_inside == origin_stable else "inside"
        label = f"{frequency[index] / 1e9:.2f} GHz, unstable {side}"
        if np.all(np.maximum(np.abs(points.real), np.abs(points.imag)) > VIEW):
            label += f"\n  off view, centre {centre[0].real:.1f} {centre[0].imag:+.1f}j, radius {radius[0]:.2f}"
        axis.plot(points.real, points.imag, style, color="crimson", lw=1.2, label=label)

    axis.plot(0, 0, "*", color="crimson", ms=11)
    axis.set_xlim(-VIEW, VIEW)
    axis.set_ylim(-VIEW, VIEW)
    axis.set_aspect("equal")
    axis.set_title("input stability circles, 50 + j0", fontsize=10)
    axis.legend(loc="lower left", fontsize=7, framealpha=0.9)


def plot(results, chosen, best, chosen_sp, path):
    figure, axes = plt.subplots(2, 3, figsize=(10, 7), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 0.85, len(REACTANCES)))
    panels = [("sfdr_db", "SFDR (dB)"), ("nf_db", "NF (dB)"),
              ("iip3_dbm", "IIP3 (dBm)"), ("gt_db", "GT (dB)")]

    # Figures against R, one line for each X
    for axis, (field, label) in zip(axes.flat, panels):
        for reactance, colour in zip(REACTANCES, colours):
            row = sorted((result for result in results if result.reactance == reactance),
                         key=lambda result: result.resistance)
            axis.plot([result.resistance for result in row], [getattr(result, field) for result in row],
                      "o-", color=colour, ms=3, lw=1.2, label=f"X = {reactance:+.0f} ohm")
            unstable = [result for result in row if not result.stable]
            if unstable:
                axis.plot([result.resistance for result in unstable],
                          [getattr(result, field) for result in unstable], "x", color="black", ms=7)
        axis.plot(chosen.resistance, getattr(chosen, field), "*", color="crimson", ms=13,
                  label="chosen 50 + j0", zorder=5)
        if best is not None and best is not chosen:
            axis.plot(best.resistance, getattr(best, field), "s", mfc="none", mec="black", ms=10,
                      label="best stable SFDR", zorder=5)
        axis.set_xlabel("source R (ohm)")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0, 0].legend(fontsize=7, loc="best")

    # Stability against X, all R share one two-port
    axis = axes[1, 1]
    reference = sorted((result for result in results if result.resistance == chosen.resistance),
                       key=lambda result: result.reactance)
    axis.plot([result.reactance for result in reference], [result.k_min for result in reference],
              "o-", color="tab:blue", ms=3)
    axis.plot(chosen.reactance, chosen.k_min, "*", color="crimson", ms=13, zorder=5)
    axis.set_xlabel("source X (ohm), Lg' = Lg - X / omega")
    axis.set_ylabel("K, lowest 0.1 to 10 GHz")
    axis.set_ylim(0, max(result.k_min for result in reference) * 1.15)
    axis.grid(alpha=0.3)

    twin = axis.twinx()
    twin.plot([result.reactance for result in reference], [result.delta_max for result in reference],
              "s-", color="tab:orange", ms=3)
    twin.axhline(1, color="tab:orange", lw=0.8, ls=":")
    twin.set_ylim(0.9, 1.01)
    twin.set_ylabel("|Delta|, highest 0.1 to 10 GHz", color="tab:orange")
    twin.tick_params(axis="y", colors="tab:orange")

    smith_panel(axes[1, 2], *chosen_sp)

    figure.suptitle("Source-impedance sweep at 2.44 GHz, tt, 27 C, 1.80 V", fontsize=11)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)

    # A 256-colour palette keeps the plot small enough for the repository
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def display(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Sweeps the source impedance of the LNA at typical and writes "
                    "doc/source_sweep.csv and doc/plots/source_sweep.png.")
    parser.add_argument("--bias", type=Path, default=CIRCUIT_DIR / "cgm_bias.spice",
                        help="netlist of the cgm_bias subcircuit (default circuit/cgm_bias.spice)")
    options = parser.parse_args(arguments)
    command = " ".join(["python3 sweep/source_sweep.py"] + (sys.argv[1:] if arguments is None else arguments))

    try:
        if "PDK_ROOT" not in os.environ:
            raise MeasureError("PDK_ROOT is not set")
        if not options.bias.is_file():
            raise MeasureError(f"{options.bias} is missing, the bias block is needed")
        bias = options.bias.resolve()

        lna_text = (CIRCUIT_DIR / "lna.spice").read_text()
        coil, lg = gate_coil(lna_text)
        points = grid(lg)

        if RUN_DIR.exists():
            shutil.rmtree(RUN_DIR)

        # The kit's start-up file sets ngbehavior=hsa, without which nf and w
        # are read differently and every device is sized wrong.
        RUN_DIR.mkdir(parents=True)
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/spinit", RUN_DIR / ".spiceinit")
        folders = [prepare(point, lna_text, coil, bias) for point in points]
        run_all(folders)

        measured = [measure(point, folder) for point, folder in zip(points, folders)]
        results = [result for result, _ in measured]
        check_bias(results)
        position = [(result.resistance, result.reactance) for result in results].index(CHOSEN)
        chosen, chosen_sp = measured[position]
    except (MeasureError, OSError, ValueError) as error:
        print(f"source_sweep: {error}", file=sys.stderr)
        return 1

    best = best_stable(results)
    write_table(results, command, bias, TABLE)
    plot(results, chosen, best, chosen_sp, PLOT)
    print_summary(results, best, chosen)
    print(f"\nwrote {display(TABLE)} and {display(PLOT)}, bias block {display(bias)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
