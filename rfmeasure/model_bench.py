# ----------------------------------------------------------------------------
# model_bench.py : real-number model against the transistors, one corner
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rfmeasure import modelparams, ngspice, sfdr
from rfmeasure.common import MeasureError, db20, print_figures
from rfmeasure.wrdata import column, read_table

ROOT          = Path(__file__).resolve().parent.parent
BLOCKS        = ROOT / "benches" / "model"
CIRCUITS      = [ROOT / "circuit" / "coil.spice", ROOT / "circuit" / "lna.spice"]
CARRIER       = 2.44e9
TONE_2        = 2.46e9
TONE_START    = 10e-9
TONE_STOP     = 60e-9
QUIET_START   = 10e-6
QUIET_STOP    = 15e-6
SPICE_TIMEOUT = 900
MODEL_TIMEOUT = 600
MODEL_TOP     = "lna_model_measure"
MODEL_FIGURES = ["s21_db", "iip3_dbm", "p1db_dbm", "nf_db", "settle_us"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set, the model bench runs under signoff")
    return value


# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

def write_deck(folder, name, header, netlist):
    # The block decks hold no includes, so the corner's header and cells go in here
    text = (BLOCKS / f"{name}.sp").read_text()
    title, body = text.split("\n", 1)
    includes = [header, netlist, *map(str, CIRCUITS)]
    deck = folder / f"{name}.sp"
    deck.write_text(title + "\n" + "".join(f".include {path}\n" for path in includes) + body)
    return deck


def spice(folder, name, header, netlist, outputs):
    deck = write_deck(folder, name, header, netlist)
    return ngspice.run(folder, deck, outputs, SPICE_TIMEOUT)


def complex_column(table, real, imaginary):
    return column(table, real) + 1j * column(table, imaginary)


def printed(text, name, where):
    values = [match[1] for match in re.finditer(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)]
    if len(values) != 1:
        raise MeasureError(f"{where}: expected one '{name} = value' line, found {len(values)}")
    value = float(values[0])
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {name} is {value}")
    return value


def blocks(folder, header, netlist):
    spice(folder, "input_stage", header, netlist, ["input_ac.txt", "input_noise.txt"])
    spice(folder, "tank", header, netlist, ["tank_ac.txt", "tank_noise.txt"])
    spice(folder, "input_twotone", header, netlist, ["input_twotone.txt"])
    spice(folder, "bias_settle", header, netlist, ["bias_settle.txt"])

    # input stage and tank
    table = read_table(folder / "input_ac.txt", "frequency")
    gm = modelparams.one_pole(table["frequency"], complex_column(table, "gm_re", "gm_im"), CARRIER)
    table = read_table(folder / "tank_ac.txt", "frequency")
    zt = modelparams.one_pole(table["frequency"], complex_column(table, "zt_re", "zt_im"), CARRIER)

    # third order
    table = read_table(folder / "input_twotone.txt", "time")
    intercept = modelparams.two_tone_intercept(table["time"], column(table, "drain_i"),
                                               CARRIER, TONE_2, TONE_START, TONE_STOP)

    # noise
    table = read_table(folder / "input_noise.txt", "frequency")
    input_noise = float(column(table, "inoise_spectrum")[0])
    table = read_table(folder / "tank_noise.txt", "frequency")
    density = modelparams.source_noise_density(float(column(table, "onoise_spectrum")[0]),
                                               gm.value, zt.value)

    # bias
    table = read_table(folder / "bias_settle.txt", "time")
    bias = modelparams.bias_settling(table["time"], column(table, "v(vdd)"), column(table, "core_i"),
                                     QUIET_START, QUIET_STOP)
    return gm, zt, intercept, input_noise, density, bias


def transistor_s21(folder, header, netlist):
    text = spice(folder, "lna_s21", header, netlist, [])
    s21 = complex(printed(text, "s21_re", "lna_s21"), printed(text, "s21_im", "lna_s21"))
    return float(db20(abs(s21)))


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def run_model(folder, parameters, vdd):
    build = folder / "model"
    with open(folder / "model_build.log", "w") as stream:
        try:
            made = subprocess.run([str(ROOT / "model" / "build.sh"), str(build), MODEL_TOP],
                                  cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=MODEL_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"the model build ran past {MODEL_TIMEOUT} s") from None
    binary = build / f"V{MODEL_TOP}"
    if made.returncode != 0 or not binary.is_file():
        raise MeasureError(f"the model build failed (exit {made.returncode}), see model_build.log")

    try:
        run = subprocess.run([str(binary), f"+lna_params={parameters}", f"+vdd={vdd}", "+mode=figures"],
                             cwd=folder, capture_output=True, text=True, timeout=MODEL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the model ran past {MODEL_TIMEOUT} s") from None
    (folder / "model_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"the model run failed (exit {run.returncode}), see model_run.log")
    return {name: printed(run.stdout, name, "model") for name in MODEL_FIGURES}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")

    gm, zt, intercept, input_noise, density, bias = blocks(folder, header, netlist)
    values = {
        "carrier_hz":    CARRIER,
        "gm_s":          abs(gm.value),
        "gm_deg":        math.degrees(np.angle(gm.value)),
        "input_f_hz":    gm.frequency,
        "input_q":       gm.q,
        "zt_ohm":        abs(zt.value),
        "zt_deg":        math.degrees(np.angle(zt.value)),
        "tank_f_hz":     zt.frequency,
        "tank_q":        zt.q,
        "ip3_current_a": intercept,
        "noise_v2_hz":   density,
        "bias_on_v":     bias.on_v,
        "bias_delay_s":  bias.delay_s,
        "bias_tau_s":    bias.tau_s,
    }
    parameters = folder / "lna_model.params"
    parameters.write_text(modelparams.parameter_text(values, f"lna_model parameters at {corner}"))

    model = run_model(folder, parameters, vdd)
    s21 = transistor_s21(folder, header, netlist)
    mds = sfdr.mds_dbm(model["nf_db"])
    return {
        "s21_error_db":      abs(model["s21_db"] - s21),
        "sfdr_db":           sfdr.sfdr_db(model["iip3_dbm"], mds),
        "s21_transistor_db": s21,
        "model_s21_db":      model["s21_db"],
        "model_iip3_dbm":    model["iip3_dbm"],
        "model_p1db_dbm":    model["p1db_dbm"],
        "model_nf_db":       model["nf_db"],
        "model_mds_dbm":     mds,
        "model_settle_us":   model["settle_us"],
        "gm_ms":             abs(gm.value) * 1e3,
        "gm_deg":            values["gm_deg"],
        "input_f_ghz":       gm.frequency / 1e9,
        "input_q":           gm.q,
        "zt_ohm":            abs(zt.value),
        "zt_deg":            values["zt_deg"],
        "tank_f_ghz":        zt.frequency / 1e9,
        "tank_q":            zt.q,
        "ip3_current_ma":    intercept * 1e3,
        "iip3_block_dbm":    modelparams.intercept_dbm(intercept, gm.value),
        "nf_block_db":       modelparams.noise_figure_db(density),
        "nf_input_db":       modelparams.noise_figure_db(input_noise ** 2),
        "bias_on_v":         bias.on_v,
        "bias_delay_us":     bias.delay_s * 1e6,
        "bias_tau_us":       bias.tau_s * 1e6,
        "settle_block_us":   bias.settle_s * 1e6,
    }


def main():
    return print_figures("model bench", bench)


if __name__ == "__main__":
    sys.exit(main())
