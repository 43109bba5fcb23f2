# ----------------------------------------------------------------------------
# test_modelparams.py : model parameters against known stages
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from rfmeasure import modelparams
from rfmeasure.common import MeasureError
from rfmeasure.gm import effective_gm
from rfmeasure.wrdata import column, read_table

CARRIER = 2.44e9


# ----------------------------------------------------------------------------
# Degenerated stage in ngspice
# ----------------------------------------------------------------------------

def test_degenerated_stage_gm(cases, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, the Gm derivation cannot be checked"
    run = subprocess.run([ngspice, "-b", str(cases / "degenerated_stage.sp")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr

    table = read_table(tmp_path / "input_ac.txt", "frequency")
    response = column(table, "gm_re") + 1j * column(table, "gm_im")
    fit = modelparams.one_pole(table["frequency"], response, CARRIER)

    # omega_T = 0.1 S / 0.5 pF
    assert abs(fit.value) == pytest.approx(effective_gm(2e11 / (2 * math.pi), CARRIER), rel=1e-5)

    # series Q of 100 ohm in all, and the Gm peak below f0 by a^2 / 4
    loss = 2 * math.pi * CARRIER * 100 * 0.5e-12
    assert fit.q == pytest.approx(1 / loss, rel=1e-3)
    assert fit.frequency == pytest.approx(CARRIER / (1 + loss ** 2 / 4), rel=2e-3)


# ----------------------------------------------------------------------------
# Band shape
# ----------------------------------------------------------------------------

def one_resonance(frequency, value, resonance, q):
    return value / (1 + 2j * q * (frequency - resonance) / resonance)


def test_one_pole_recovers_its_resonance():
    frequency = np.linspace(2.34e9, 2.54e9, 21)
    response = one_resonance(frequency, 40 * np.exp(0.3j), 2.47e9, 3.0)
    fit = modelparams.one_pole(frequency, response, CARRIER)
    assert fit.frequency == pytest.approx(2.47e9, rel=1e-9)
    assert fit.q == pytest.approx(3.0, rel=1e-9)
    assert fit.value == pytest.approx(response[10], rel=1e-12)

    shape = modelparams.band_shape(frequency, fit, CARRIER)
    assert shape[10] == pytest.approx(1.0, rel=1e-12)
    assert np.allclose(shape * fit.value, response, rtol=1e-9)


def test_one_pole_refuses_two_resonances():
    frequency = np.linspace(2.34e9, 2.54e9, 21)
    response = one_resonance(frequency, 1, 2.36e9, 30) + one_resonance(frequency, 1, 2.52e9, 30)
    with pytest.raises(MeasureError, match="fits the band"):
        modelparams.one_pole(frequency, response, CARRIER)


def test_one_pole_needs_the_carrier_on_its_grid():
    frequency = np.linspace(2.345e9, 2.545e9, 21)
    with pytest.raises(MeasureError, match="not a point"):
        modelparams.one_pole(frequency, one_resonance(frequency, 1, 2.44e9, 2), CARRIER)


def test_one_pole_refuses_a_flat_or_active_response():
    frequency = np.linspace(2.34e9, 2.54e9, 21)
    with pytest.raises(MeasureError):
        modelparams.one_pole(frequency, np.ones(21, dtype=complex), CARRIER)
    with pytest.raises(MeasureError, match="passive"):
        modelparams.one_pole(frequency, one_resonance(frequency, 1, 2.44e9, -2), CARRIER)


# ----------------------------------------------------------------------------
# Third order
# ----------------------------------------------------------------------------

def test_intercept_of_a_cubic():
    # y = a1 x + a3 x^3, two 20 mV tones, 10 ps steps over one beat period
    a1, a3, amplitude = 0.05, -0.5, 0.02
    time = np.arange(0, 60e-9 + 5e-12, 10e-12)
    tones = amplitude * (np.sin(2 * np.pi * 2.44e9 * time) + np.sin(2 * np.pi * 2.46e9 * time))
    current = a1 * tones + a3 * tones ** 3
    intercept = modelparams.two_tone_intercept(time, current, 2.44e9, 2.46e9, 10e-9, 60e-9)

    # exact tone and product amplitudes of the cubic
    fundamental = a1 * amplitude + 9 / 4 * a3 * amplitude ** 3
    product = 3 / 4 * abs(a3) * amplitude ** 3
    assert intercept == pytest.approx(math.sqrt(abs(fundamental) ** 3 / product), rel=1e-6)
    assert intercept == pytest.approx(a1 * math.sqrt(4 * a1 / (3 * abs(a3))), rel=0.02)

    # Gm 0.05 S drives the intercept from sqrt(4 a1 / 3 |a3|) of source voltage
    assert modelparams.intercept_dbm(a1 * math.sqrt(4 * a1 / (3 * abs(a3))), a1) == pytest.approx(
        10 * math.log10(4 * a1 / (3 * abs(a3)) / 400 / 1e-3), abs=1e-9)


@pytest.mark.parametrize("order", [(1e-5, 2e-5), (2e-5, 1e-5)])
def test_intercept_keeps_the_lower_side(order):
    low, high = order
    intercept = modelparams.intercept_amplitude(1e-3, 1e-3, low, high)
    assert intercept == pytest.approx(math.sqrt(1e-9 / 2e-5), rel=1e-12)


def test_unequal_tones_pair_with_their_own_product():
    # 2 f1 - f2 carries I1^2 I2 / I^2 and 2 f2 - f1 carries I2^2 I1 / I^2, here with I = 0.1 A
    assert modelparams.intercept_amplitude(2e-3, 1e-3, 4e-7, 2e-7) == pytest.approx(0.1, rel=1e-12)
    assert modelparams.intercept_amplitude(1e-3, 2e-3, 2e-7, 4e-7) == pytest.approx(0.1, rel=1e-12)


def test_intercept_refuses_missing_products():
    with pytest.raises(MeasureError):
        modelparams.intercept_amplitude(1e-3, 1e-3, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        modelparams.intercept_amplitude(1e-3, float("nan"), 1e-6, 1e-6)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_referred_through_gm_and_zt():
    assert modelparams.source_noise_density(1e-9, 0.05j, 40.0) == pytest.approx(2.5e-19, rel=1e-12)

    # 4 k T0 Rs of excess noise is a noise factor of 2
    thermal = 4 * 1.380649e-23 * 290 * 50
    assert modelparams.noise_figure_db(thermal) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_noise_refuses_zero():
    with pytest.raises(MeasureError):
        modelparams.source_noise_density(0.0, 0.05, 40.0)
    with pytest.raises(MeasureError):
        modelparams.source_noise_density(1e-9, 0.0, 40.0)
    with pytest.raises(MeasureError):
        modelparams.noise_figure_db(0.0)


# ----------------------------------------------------------------------------
# Bias settling
# ----------------------------------------------------------------------------

def settling_run(delay, tau):
    time = np.arange(0, 15e-6 + 0.5e-9, 1e-9)
    vdd = 1.8 * np.clip(time / 1e-6, 0, 1)
    start = 0.9e-6 + delay
    core = np.where(time > start, 5e-3 * (1 - np.exp(-(time - start) / tau)), 1e-8)
    return time, vdd, core


@pytest.mark.parametrize("delay, tau", [(0.4e-6, 0.15e-6), (0.1e-6, 0.6e-6)])
def test_settling_of_a_first_order_rise(delay, tau):
    bias = modelparams.bias_settling(*settling_run(delay, tau), 10e-6, 15e-6)
    assert bias.on_v == pytest.approx(1.62, rel=1e-9)
    assert bias.tau_s == pytest.approx(tau, rel=0.01)
    assert bias.delay_s == pytest.approx(delay, abs=2e-9)
    assert bias.settle_s == pytest.approx(delay + tau * math.log(100), abs=2e-9)


def test_settling_refuses_a_missing_ramp():
    time, vdd, core = settling_run(0.4e-6, 0.15e-6)
    with pytest.raises(MeasureError):
        modelparams.bias_settling(time, np.full_like(vdd, 1.8), np.full_like(core, 5e-3), 10e-6, 15e-6)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def every_parameter():
    return {name: 1.0 for name, _ in modelparams.PARAMETERS}


def test_parameter_file_holds_every_name_once():
    text = modelparams.parameter_text(every_parameter(), "test")
    names = [line.split()[0] for line in text.splitlines() if not line.startswith("#")]
    assert names == [name for name, _ in modelparams.PARAMETERS]


def test_parameter_file_refuses_missing_unknown_and_non_finite():
    values = every_parameter()
    del values["tank_q"]
    with pytest.raises(MeasureError, match="tank_q"):
        modelparams.parameter_text(values, "test")
    with pytest.raises(MeasureError, match="unknown"):
        modelparams.parameter_text({**every_parameter(), "gain_db": 1.0}, "test")
    with pytest.raises(MeasureError, match="inf"):
        modelparams.parameter_text({**every_parameter(), "gm_s": float("inf")}, "test")
