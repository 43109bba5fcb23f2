#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py : typical curves of the datasheet from their own runs
# ----------------------------------------------------------------------------

import argparse
import io
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rfmeasure import noise, stability, touchstone
from rfmeasure.common import MeasureError, db20, grid_index, parse_number, read_lines
from rfmeasure.post import BAND_START, BAND_STOP, F0, GRID_POINTS, GRID_START, GRID_STOP
from rfmeasure.wrdata import column, read_table

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CONFIG          = "signoff/lna.toml"
TYPICAL         = "tt_027C_1v80"
CORNERS         = ["tt_027C_1v80", "ss_105C_1v62", "ss_n40C_1v62", "ff_n40C_1v98", "ss_n40C_1v62_low"]
COLOURS         = ["black", "tab:red", "tab:blue", "tab:green", "tab:purple"]

# The machine is shared, so no more than two corners run at once
JOBS            = 2

RUN_DIR         = ROOT / "build" / "plots"
PLOT_DIR        = ROOT / "doc" / "plots"
LINEARITY       = ROOT / "runs" / "linearity.csv"

SPARAM_VIEW     = (1e9, 5e9)
NOISE_START     = 2.2e9
NOISE_STOP      = 2.7e9
NOISE_POINTS    = 51

POWERUP_STOP    = 15.035e-6
TONE_START      = 15.0e-6
TONE_WINDOW     = (15.010e-6, 15.035e-6)
POWERUP_FIGURES = ["gain_db", "power_mw", "settle_us", "core_ma"]

CSV_HEADER      = ["pin_dbm", "single_out_dbm", "fund_out_dbm", "im3_out_dbm"]
SMALL_SIGNAL    = 10.0
LINE_TOLERANCE  = 0.2
MIN_ROWS        = 8

SOURCE_GAINS    = [0.0, -1.0, -2.0, -3.0]

SIZE            = (6, 4)
DPI             = 100


def display(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_bench(bench, corners):
    folder = RUN_DIR / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(JOBS), "--out", display(folder)]
    print(" ".join(command), flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(run.stdout, end="", flush=True)
    check_corners(bench, corners, run.stdout, run.stderr)


def check_corners(bench, corners, stdout, stderr=""):
    # signoff sim exits non-zero when a row misses its limit at a corner the
    # row does not name (supply_return at ff_n40C_1v98), so each corner's own
    # line is read instead. It carries figures only when the deck and the post ran.
    for corner in corners:
        line = re.search(rf"^{bench} {corner}: (.*)$", stdout, re.M)
        if line is None or not re.fullmatch(r"\w+=[-+0-9.eE]+(, \w+=[-+0-9.eE]+)*", line[1]):
            reason = line[1] if line else "no line for the corner"
            raise MeasureError(f"{bench} at {corner} failed: {reason}\n{stderr[-2000:]}".rstrip())


def corner_folder(bench, corner):
    folder = RUN_DIR / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{display(folder)} is missing, run without --no-run first")
    return folder


def post_figures(folder, names):
    figures = {}
    for number, line in enumerate(read_lines(folder / "post.log"), start=1):
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = parse_number(value.strip(), f"{folder / 'post.log'}, line {number}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{display(folder / 'post.log')} holds no {', '.join(missing)}")
    return figures


# ----------------------------------------------------------------------------
# Bench data
# ----------------------------------------------------------------------------

def load_sparam():
    data = {}
    for corner in CORNERS:
        path = corner_folder("sparam", corner) / "lna.s2p"
        data[corner] = touchstone.read_s2p(path, GRID_START, GRID_STOP, GRID_POINTS)
    return data


def load_noise():
    expected = np.linspace(NOISE_START, NOISE_STOP, NOISE_POINTS)
    data = {}
    for corner in CORNERS:
        path = corner_folder("noise", corner) / "noise.txt"
        table = read_table(path, "frequency")
        frequency = table["frequency"]
        if frequency.size != expected.size or not np.allclose(frequency, expected, rtol=1e-9, atol=0):
            raise MeasureError(
                f"{display(path)}: {frequency.size} points from {frequency[0]:.4e} to {frequency[-1]:.4e} Hz, "
                f"expected {NOISE_POINTS} from {NOISE_START:.4e} to {NOISE_STOP:.4e} Hz")
        inoise = column(table, "inoise_spectrum")
        nf = np.array([noise.noise_figure_db(frequency, inoise, point) for point in frequency])
        data[corner] = (frequency, nf)
    return data


def load_powerup():
    folder = corner_folder("powerup", TYPICAL)
    table = read_table(folder / "powerup.txt", "time")
    time = table["time"]
    if not np.isclose(time[-1], POWERUP_STOP, rtol=1e-6, atol=0):
        raise MeasureError(f"{display(folder / 'powerup.txt')} ends at {time[-1]:.6e} s, "
                           f"expected {POWERUP_STOP:.6e} s")
    columns = {name: column(table, name) for name in ["v(vdd)", "v(rfout)", "core_i"]}
    return time, columns, post_figures(folder, POWERUP_FIGURES)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def read_linearity(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{display(path)} is missing, it is written by make linearity")
    lines = read_lines(path)
    header = [name.strip() for name in lines[0].split(",")]
    if header != CSV_HEADER:
        raise MeasureError(f"{display(path)}: header is '{lines[0].strip()}', "
                           f"expected '{','.join(CSV_HEADER)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        where = f"{display(path)}, line {number}"
        tokens = [token.strip() for token in line.split(",")]
        if len(tokens) != len(header):
            raise MeasureError(f"{where}: {len(tokens)} values under {len(header)} names")
        rows.append([parse_number(token, where) for token in tokens])
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{display(path)} holds {len(rows)} rows, at least {MIN_ROWS} are needed")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{display(path)}: pin_dbm does not rise from row to row")
    return {name: data[:, index] for index, name in enumerate(header)}


def extrapolated_line(pin, out, slope, name):
    # Fixed-slope fit over the lowest 10 dB of input, which must follow that slope
    low = pin <= pin[0] + SMALL_SIGNAL
    if np.count_nonzero(low) < 3:
        raise MeasureError(f"fewer than three inputs in the lowest {SMALL_SIGNAL:g} dB, no {name} line can be fitted")
    offset = out[low] - slope * pin[low]
    intercept = float(np.mean(offset))
    worst = float(np.max(np.abs(offset - intercept)))
    if worst > LINE_TOLERANCE:
        raise MeasureError(f"{name} strays {worst:.2f} dB from a line of slope {slope} over the lowest "
                           f"{SMALL_SIGNAL:g} dB of input, so the input does not start small enough")
    return intercept


def iip3(table):
    pin = table["pin_dbm"]
    gain = extrapolated_line(pin, table["fund_out_dbm"], 1, "the fundamental")
    third = extrapolated_line(pin, table["im3_out_dbm"], 3, "IM3")

    # pin + gain = 3 pin + third where the two lines cross
    intercept = (gain - third) / 2
    if intercept <= pin[0] + SMALL_SIGNAL:
        raise MeasureError(f"IIP3 of {intercept:.1f} dBm lies inside the fitted inputs")
    return intercept, gain, third


def p1db(table):
    # The single-tone gain is compared with its own small-signal line, and the
    # input at 1 dB of compression is interpolated linearly in dB between the
    # two rows that bracket it.
    pin = table["pin_dbm"]
    gain = extrapolated_line(pin, table["single_out_dbm"], 1, "the single tone")
    drop = table["single_out_dbm"] - pin - gain
    below = np.flatnonzero(drop <= -1)
    if below.size == 0:
        raise MeasureError(f"single-tone gain falls at most {-drop.min():.2f} dB up to "
                           f"{pin[-1]:.1f} dBm, so P1dB lies above the last input")
    row = int(below[0])
    fraction = (-1 - drop[row - 1]) / (drop[row] - drop[row - 1])
    return float(pin[row - 1] + fraction * (pin[row] - pin[row - 1])), gain


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def finish(figure, title, source, path):
    figure.suptitle(title, fontsize=11)
    figure.text(0.01, 0.01, source, fontsize=7, color="dimgray", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # A 256-colour palette keeps each plot small enough for the repository
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)
    print(f"wrote {display(path)}, {path.stat().st_size / 1024:.0f} KB")


def shade_band(axis):
    axis.axvspan(BAND_START / 1e9, BAND_STOP / 1e9, color="gold", alpha=0.25, lw=0)


def plot_sparam(data, path):
    figure, (top, bottom) = new_figure(2, 1, sharex=True)
    for (corner, (frequency, s)), colour in zip(data.items(), COLOURS):
        view = (frequency >= SPARAM_VIEW[0]) & (frequency <= SPARAM_VIEW[1])
        gigahertz = frequency[view] / 1e9
        top.plot(gigahertz, db20(np.abs(s[view, 1, 0])), color=colour, lw=1.2)
        bottom.plot(gigahertz, db20(np.abs(s[view, 0, 0])), color=colour, lw=1.2, label=corner)
        bottom.plot(gigahertz, db20(np.abs(s[view, 1, 1])), color=colour, lw=1.0, ls="--")

    for axis in (top, bottom):
        shade_band(axis)
        axis.grid(alpha=0.3)
    top.set_ylabel("S21 (dB)")
    bottom.set_ylabel("S11, S22 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xlim(SPARAM_VIEW[0] / 1e9, SPARAM_VIEW[1] / 1e9)
    corners = bottom.legend(fontsize=7, loc="lower left")
    styles = [plt.Line2D([], [], color="gray", lw=1.2), plt.Line2D([], [], color="gray", lw=1.0, ls="--")]
    bottom.legend(styles, ["S11", "S22"], fontsize=7, loc="lower right")
    bottom.add_artist(corners)
    finish(figure, "S-parameters at five corners, band shaded",
           f"signoff sim {CONFIG} sparam --samples 0, make plots", path)


def plot_nf(data, path):
    figure, axis = new_figure()
    for (corner, (frequency, nf)), colour in zip(data.items(), COLOURS):
        axis.plot(frequency / 1e9, nf, color=colour, lw=1.2, label=corner)
    shade_band(axis)
    axis.set_xlim(NOISE_START / 1e9, NOISE_STOP / 1e9)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper left", ncol=2)
    finish(figure, "Noise figure at five corners, 50 ohm source at 290 K",
           f"signoff sim {CONFIG} noise --samples 0, make plots", path)


def plot_powerup(time, columns, figures, path):
    figure, (start, tone) = new_figure(2, 1, gridspec_kw={"height_ratios": [3, 2]})

    # Supply and core current, up to the tone
    quiet = time <= TONE_START
    start.plot(time[quiet] * 1e6, columns["v(vdd)"][quiet], color="tab:blue", lw=1.2)
    start.set_ylabel("vdd (V)", color="tab:blue")
    start.tick_params(axis="y", colors="tab:blue")
    start.set_xlabel("time (us)")
    start.set_xlim(0, TONE_START * 1e6)
    start.grid(alpha=0.3)
    current = start.twinx()
    current.plot(time[quiet] * 1e6, np.abs(columns["core_i"][quiet]) * 1e3, color="tab:red", lw=1.2)
    current.set_ylabel("core current (mA)", color="tab:red")
    current.tick_params(axis="y", colors="tab:red")
    start.text(0.98, 0.08, f"start-up {figures['settle_us']:.2f} us, core {figures['core_ma']:.2f} mA, "
               f"supply {figures['power_mw']:.2f} mW", transform=start.transAxes, ha="right", fontsize=7,
               bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})

    # Output once the tone is applied
    near = time >= TONE_START - 5e-9
    tone.plot((time[near] - TONE_START) * 1e9, columns["v(rfout)"][near] * 1e3, color="black", lw=0.6)
    tone.axvspan((TONE_WINDOW[0] - TONE_START) * 1e9, (TONE_WINDOW[1] - TONE_START) * 1e9,
                 color="gold", alpha=0.25, lw=0)
    tone.set_xlim(-5, (time[-1] - TONE_START) * 1e9)
    tone.set_xlabel(f"time from the tone's start at {TONE_START * 1e6:g} us (ns)")
    tone.set_ylabel("rfout (mV)")
    tone.grid(alpha=0.3)
    tone.set_title(f"-30 dBm at 2.44 GHz, gain {figures['gain_db']:.2f} dB over the shaded window", fontsize=8)
    finish(figure, f"Power-up from a 0 V supply, {TYPICAL}",
           f"signoff sim {CONFIG} powerup --samples 0, make plots", path)


def signed(value):
    # Adding zero turns a rounded -0.0 into +0.0
    return f"{round(value, 1) + 0.0:+.1f}"


def plot_linearity(table, source, path):
    pin = table["pin_dbm"]
    intercept, gain, third = iip3(table)
    compression, single_gain = p1db(table)
    reach = np.array([pin[0], intercept + 3])

    figure, axis = new_figure()
    axis.plot(pin, table["single_out_dbm"], "o-", color="tab:green", ms=3, lw=1.2, label="single tone")
    axis.plot(pin, table["fund_out_dbm"], "o-", color="tab:blue", ms=3, lw=1.2, label="fundamental, each of two")
    axis.plot(pin, table["im3_out_dbm"], "o-", color="tab:red", ms=3, lw=1.2, label="IM3, each of two")
    axis.plot(reach, reach + gain, ":", color="tab:blue", lw=1.0)
    axis.plot(reach, 3 * reach + third, ":", color="tab:red", lw=1.0)

    axis.plot(intercept, intercept + gain, "D", color="black", ms=6,
              label=f"IIP3 {signed(intercept)} dBm, OIP3 {signed(intercept + gain)} dBm")
    axis.plot(compression, compression + single_gain - 1, "s", mfc="none", mec="black", ms=8,
              label=f"P1dB {signed(compression)} dBm in, {signed(compression + single_gain - 1)} dBm out")
    axis.set_xlabel("input power per tone (dBm)")
    axis.set_ylabel("output power per tone (dBm)")
    axis.set_xlim(pin[0], intercept + 3)
    axis.set_ylim(min(table["im3_out_dbm"].min(), 3 * pin[0] + third) - 5, intercept + gain + 8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    finish(figure, "Linearity, one tone and two tones", source, path)


def plot_stability(frequency, s, path):
    index = grid_index(frequency, F0)
    two_port = stability.network(s[[index]])
    centre, radius = stability.input_stability_circle(s[[index]])
    centre, radius = complex(centre[0]), float(radius[0])
    conjugate = np.conj(s[index, 0, 0])

    # Gamma_s = 0 sees |S22| at the output, which tells the stable side
    unstable = "inside" if (abs(centre) < radius) != (abs(s[index, 1, 1]) < 1) else "outside"
    circle = two_port.stability_circle(target_port=0)[:, 0]
    view = 1.15 * max(abs(centre) + radius, 1.0)

    figure, (chart, wide) = new_figure(1, 2)
    skrf.plotting.smith(ax=chart, draw_labels=True)
    for label in chart.texts:
        label.set_fontsize(6)
    colours = plt.cm.viridis(np.linspace(0, 0.8, len(SOURCE_GAINS)))
    for gain, colour in zip(SOURCE_GAINS, colours):
        locus = two_port.gain_circle(target_port=0, gain=gain)[:, 0]
        chart.plot(locus.real, locus.imag, color=colour, lw=1.0, label=f"G_S {gain:+.0f} dB")
    chart.plot(conjugate.real, conjugate.imag, "*", color="crimson", ms=10, label="S11*")
    chart.plot(0, 0, "+", color="black", ms=8)
    chart.set_title("source plane, unilateral G_S circles", fontsize=8)
    chart.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.02), ncol=3, frameon=False)

    angle = np.linspace(0, 2 * np.pi, 361)
    wide.plot(np.cos(angle), np.sin(angle), color="gray", lw=1.0, label="|Gamma| = 1")
    wide.fill(circle.real, circle.imag, color="crimson", alpha=0.15 if unstable == "inside" else 0)
    wide.plot(circle.real, circle.imag, color="crimson", lw=1.2, label=f"input stability circle,\nunstable {unstable}")
    wide.plot(0, 0, "+", color="black", ms=8)
    wide.set_xlim(-view, view)
    wide.set_ylim(-view, view)
    wide.set_aspect("equal")
    wide.grid(alpha=0.3)
    wide.set_xlabel("Re Gamma_S")
    wide.set_ylabel("Im Gamma_S")
    wide.set_title(f"centre {centre.real:.2f} {centre.imag:+.2f}j, radius {radius:.2f}", fontsize=8)
    wide.legend(fontsize=6, loc="upper left", framealpha=0.9)
    finish(figure, f"Input stability at {F0 / 1e9:.2f} GHz, {TYPICAL}",
           f"signoff sim {CONFIG} sparam --samples 0, make plots", path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Runs the sparam and noise benches at five corners and powerup at typical "
                    "into build/plots, and draws the datasheet's typical curves in doc/plots.")
    parser.add_argument("--no-run", action="store_true",
                        help="plot from the runs already in build/plots")
    parser.add_argument("--linearity", type=Path, default=LINEARITY,
                        help="linearity table (default runs/linearity.csv, from make linearity)")
    options = parser.parse_args(arguments)

    # Inputs are read whole before any plot is written, so a failure leaves
    # no mix of old and new plots.
    try:
        linearity = read_linearity(options.linearity)
        iip3(linearity)
        p1db(linearity)
        if not options.no_run:
            run_bench("sparam", CORNERS)
            run_bench("noise", CORNERS)
            run_bench("powerup", [TYPICAL])
        sparam = load_sparam()
        nf = load_noise()
        powerup = load_powerup()
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    if options.linearity.resolve() == LINEARITY.resolve():
        source = "model, make linearity"
    else:
        source = f"from {display(options.linearity)}"

    plot_sparam(sparam, PLOT_DIR / "sparam_corners.png")
    plot_nf(nf, PLOT_DIR / "nf.png")
    plot_powerup(*powerup, PLOT_DIR / "powerup.png")
    plot_linearity(linearity, source, PLOT_DIR / "linearity.png")
    plot_stability(*sparam[TYPICAL], PLOT_DIR / "stability.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
