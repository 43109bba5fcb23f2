# ----------------------------------------------------------------------------
# post.py : figures of the LNA testbenches
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from rfmeasure import kick, noise, powerup, stability, touchstone, twotone
from rfmeasure.common import print_figures
from rfmeasure.spectrum import sample_window
from rfmeasure.wrdata import column, read_table

F0           = 2.44e9
GRID_START   = 0.1e9
GRID_STOP    = 10e9
GRID_POINTS  = 991
BAND_START   = 2.400e9
BAND_STOP    = 2.484e9
BAND_POINTS  = 22
WIDE_START   = 10e9
WIDE_STOP    = 40e9
WIDE_POINTS  = 301


def bench_file(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR") or os.getcwd(), name)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def sparam(options):
    frequency, s = touchstone.read_s2p(bench_file("lna.s2p"), GRID_START, GRID_STOP, GRID_POINTS)
    k_min, delta_max = stability.worst_stability(frequency, s, GRID_START, GRID_STOP)

    # The 10 MHz grid misses 2.484 GHz, so the band has a 4 MHz grid of its own
    band, s_band = touchstone.read_s2p(bench_file("band.s2p"), BAND_START, BAND_STOP, BAND_POINTS)

    wide, s_wide = touchstone.read_s2p(bench_file("lna40.s2p"), WIDE_START, WIDE_STOP, WIDE_POINTS)
    k_min_40g, delta_max_40g = stability.worst_stability(wide, s_wide, WIDE_START, WIDE_STOP)
    return {
        "s21_db":        stability.s21_db(frequency, s, F0),
        "s11_max_db":    stability.s11_max_db(band, s_band, min_points=BAND_POINTS),
        "k_min":         k_min,
        "delta_max":     delta_max,
        "k_min_40g":     k_min_40g,
        "delta_max_40g": delta_max_40g,
    }


def noise_figure(options):
    table = read_table(bench_file("noise.txt"), "frequency")
    inoise = column(table, "inoise_spectrum")
    return {"nf_db": noise.noise_figure_db(table["frequency"], inoise, F0)}


def package(options):
    two_port = sparam(options)
    return {
        "s21_db":     two_port["s21_db"],
        "s11_max_db": two_port["s11_max_db"],
        "k_min":      min(two_port["k_min"], two_port["k_min_40g"]),
        "delta_max":  max(two_port["delta_max"], two_port["delta_max_40g"]),
        "nf_db":      noise_figure(options)["nf_db"],
    }


def kick_response(options):
    table = read_table(bench_file("kick.txt"), "time")
    result = kick.kick(table["time"], column(table, "v(rfout)"),
                       options.step, options.stop, options.window, options.max_step)
    return result._asdict()


def two_tone(options):
    table = read_table(bench_file("twotone.txt"), "time")
    time = table["time"]
    result = twotone.iip3(time, column(table, "v(rfout)"), options.f1, options.f2,
                          options.pin, options.tstart, options.tstop)
    core = np.mean(column(table, options.core)[sample_window(time, options.tstart, options.tstop)])
    return {
        "iip3_dbm":   result.iip3_dbm,
        "p_fund_dbm": result.p_fund_dbm,
        "p_im3_dbm":  result.p_im3_dbm,
        "core_ma":    abs(core) * 1e3,
    }


def power_up(options):
    table = read_table(bench_file("powerup.txt"), "time")
    result = powerup.powerup(
        table["time"], column(table, "v(vdd)"), column(table, "i(vsup)"),
        column(table, "v(rfout)"), column(table, options.core),
        options.quiet_start, options.quiet_stop, options.tone_start, options.tone_stop,
        options.freq, options.amplitude)
    return result._asdict()


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m rfmeasure.post",
        description="Prints the figures of one LNA testbench as 'name = value' lines. "
                    "Files are read from $SIGNOFF_DIR, or from the current folder when it is unset. "
                    "Times are in s, frequencies in Hz.")
    benches = top.add_subparsers(dest="bench", required=True, metavar="BENCH")

    benches.add_parser(
        "sparam", help="lna.s2p, band.s2p and lna40.s2p: s21_db at 2.44 GHz, s11_max_db, k_min, delta_max, "
                       "k_min_40g, delta_max_40g",
        description="Reads lna.s2p (0.1 to 10 GHz, 991 points), band.s2p (2.400 to 2.484 GHz, 22 points) "
                    "and lna40.s2p (10 to 40 GHz, 301 points).")

    benches.add_parser(
        "noise", help="noise.txt: nf_db at 2.44 GHz",
        description="Reads noise.txt (frequency, inoise_spectrum).")

    benches.add_parser(
        "package", help="the sparam files and noise.txt: s21_db, s11_max_db, k_min and delta_max "
                        "over 0.1 to 40 GHz, nf_db",
        description="Reads lna.s2p, band.s2p and lna40.s2p as sparam does, and noise.txt as noise does.")

    step = benches.add_parser(
        "kick", help="kick.txt: kick_ratio, ringing_first_mv, ringing_last_mv",
        description="Reads kick.txt (time, v(rfout)). Ringing is the RMS of v(rfout) about its mean over "
                    "a window, and kick_ratio that of the last window before --stop over the first after "
                    "--step. The run must cover both and keep every time step from --step to --stop "
                    "within --max-step.")
    step.add_argument("--step", type=float, required=True, help="time of the input step, s")
    step.add_argument("--stop", type=float, required=True, help="end of the last window, s")
    step.add_argument("--window", type=float, required=True, help="window length, s")
    step.add_argument("--max-step", type=float, required=True, help="largest time step allowed, s")

    tone = benches.add_parser(
        "twotone", help="twotone.txt: iip3_dbm, p_fund_dbm, p_im3_dbm, core_ma",
        description="Reads twotone.txt (time, v(rfout) and the core current). "
                    "The window must hold whole beat periods at 40 or more samples a cycle of the higher tone.")
    tone.add_argument("--f1", type=float, required=True, help="first tone frequency, Hz")
    tone.add_argument("--f2", type=float, required=True, help="second tone frequency, Hz")
    tone.add_argument("--pin", type=float, required=True, help="available power of each tone, dBm")
    tone.add_argument("--tstart", type=float, required=True, help="FFT window start, s")
    tone.add_argument("--tstop", type=float, required=True, help="FFT window stop, s")
    tone.add_argument("--core", default="core_i",
                      help="core current column (default core_i), A, whose mean magnitude is core_ma")

    start = benches.add_parser(
        "powerup", help="powerup.txt: gain_db, power_mw, settle_us, core_ma, points_per_cycle",
        description="Reads powerup.txt (time, v(vdd), i(vsup), v(rfout) and the core current). "
                    "Settling and power come from the quiet window, whose last half must be settled. "
                    "The tone window must hold whole cycles at 40 or more samples a cycle.")
    start.add_argument("--quiet-start", type=float, required=True, help="quiet window start, s")
    start.add_argument("--quiet-stop", type=float, required=True, help="quiet window stop, s")
    start.add_argument("--tone-start", type=float, required=True, help="tone FFT window start, s")
    start.add_argument("--tone-stop", type=float, required=True, help="tone FFT window stop, s")
    start.add_argument("--freq", type=float, required=True, help="tone frequency, Hz")
    start.add_argument("--amplitude", type=float, required=True,
                       help="open-circuit amplitude of the tone source, V peak")
    start.add_argument("--core", default="core_i", help="core current column (default core_i), A")
    return top


BENCHES = {"sparam": sparam, "noise": noise_figure, "package": package, "kick": kick_response,
           "twotone": two_tone, "powerup": power_up}


def main(arguments=None):
    options = parser().parse_args(arguments)
    return print_figures(f"post {options.bench}", lambda: BENCHES[options.bench](options))


if __name__ == "__main__":
    sys.exit(main())
