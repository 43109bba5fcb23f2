# ----------------------------------------------------------------------------
# test_powerup.py : start-up, supply power and tone gain on a synthetic run
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rfmeasure.common import MeasureError
from rfmeasure.powerup import powerup, settle_time, supply_power, tone_gain
from rfmeasure.wrdata import read_table

F0          = 2.44e9
RAMP        = 1e-6
CORE_ON     = 0.5e-6
TAU         = 0.5e-6
CORE        = 5e-3
OTHER       = 0.4e-3
VDD         = 1.8
TONE_ON     = 10e-6
VOUT        = 0.05
VS          = 0.02
WINDOW      = dict(quiet_start=4e-6, quiet_stop=10e-6, tone_start=10.05e-6, tone_stop=10.10e-6,
                   frequency=F0, source_amplitude=VS)

# Hand values
#   supply at 90 % at 0.9 us on the linear ramp
#   core inside 1 % once exp(-(t - 0.5 us) / 0.5 us) = 0.01, at 0.5 + 0.5 ln 100 = 2.802585 us
#   settle_us = 2.802585 - 0.9 = 1.902585
#   power_mw  = 1.8 V x 5.4 mA = 9.72
#   gain_db   = 20 log10(2 x 0.05 / 0.02) = 13.9794
#   points_per_cycle = 5000 samples / 122 cycles = 40.9836
SETTLE_US = 0.5 + 0.5 * math.log(100) - 0.9


def run(write_wrdata, tmp_path, fine_step=10e-12, sign=1.0):
    coarse = np.linspace(0.0, TONE_ON, 2001)
    fine = TONE_ON + fine_step * np.arange(1, round(0.1e-6 / fine_step) + 1)
    time = np.concatenate([coarse, fine])

    vdd = VDD * np.minimum(time / RAMP, 1.0)
    core = CORE * np.where(time > CORE_ON, 1 - np.exp(-(time - CORE_ON) / TAU), 0.0)
    tone = np.where(time > TONE_ON, VOUT * np.sin(2 * np.pi * F0 * (time - TONE_ON) + 0.7), 0.0)
    columns = {"time": time, "v(vdd)": vdd, "i(vsup)": -sign * (core + OTHER),
               "v(rfout)": 0.3 + tone, "core_i": core}

    # Through the text format, so times carry nine digits as ngspice prints them
    table = read_table(write_wrdata(tmp_path / "powerup.txt", columns), "time")
    return table


def measure(table, **changes):
    return powerup(table["time"], table["v(vdd)"], table["i(vsup)"], table["v(rfout)"],
                   table["core_i"], **{**WINDOW, **changes})


def test_hand_values(write_wrdata, tmp_path):
    result = measure(run(write_wrdata, tmp_path))
    assert result.settle_us == pytest.approx(SETTLE_US, abs=0.005)
    assert result.power_mw == pytest.approx(9.72, abs=1e-3)
    assert result.gain_db == pytest.approx(13.9794, abs=1e-3)
    assert result.core_ma == pytest.approx(5.0, abs=1e-3)
    assert result.points_per_cycle == pytest.approx(5000 / 122, rel=1e-9)


def test_core_sense_direction_does_not_matter(write_wrdata, tmp_path):
    table = run(write_wrdata, tmp_path)
    window = (WINDOW["quiet_start"], WINDOW["quiet_stop"])
    assert settle_time(table["time"], table["v(vdd)"], -table["core_i"], *window) == \
        pytest.approx(SETTLE_US * 1e-6, abs=5e-9)


def test_core_settled_before_supply_reads_zero():
    time = np.linspace(0, 10e-6, 1001)
    vdd = VDD * np.minimum(time / RAMP, 1.0)
    core = CORE * np.minimum(time / 0.5e-6, 1.0)
    assert settle_time(time, vdd, core, 4e-6, 10e-6) == 0.0


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_partial_tone_cycles_fail(write_wrdata, tmp_path):
    with pytest.raises(MeasureError, match="not a whole number"):
        measure(run(write_wrdata, tmp_path), tone_stop=10.0999e-6)


def test_coarse_tone_sampling_fails(write_wrdata, tmp_path):
    with pytest.raises(MeasureError, match="samples a cycle"):
        measure(run(write_wrdata, tmp_path, fine_step=20e-12))


def test_short_quiet_window_fails(write_wrdata, tmp_path):
    with pytest.raises(MeasureError, match="before the supply settles"):
        measure(run(write_wrdata, tmp_path), quiet_start=1e-6, quiet_stop=4e-6)


def test_sinking_supply_fails(write_wrdata, tmp_path):
    table = run(write_wrdata, tmp_path, sign=-1.0)
    with pytest.raises(MeasureError, match="sign of i\\(vsup\\)"):
        measure(table)


def test_missing_ramp_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError, match="ramp is missing"):
        settle_time(time, np.full(time.size, VDD), CORE * (1 - np.exp(-time / TAU)), 4e-6, 10e-6)


def test_tone_inside_quiet_window_fails(write_wrdata, tmp_path):
    with pytest.raises(MeasureError, match="inside the quiet window"):
        measure(run(write_wrdata, tmp_path), tone_start=9e-6)


def test_quiet_window_past_the_data_fails():
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(MeasureError, match="before the quiet window ends"):
        supply_power(time, np.full(time.size, VDD), np.full(time.size, -1e-3), 4e-6, 10e-6)


def pulse_edge_time(rise, width):
    # Time points at the edges of a step-forcing pulse with equal rise and fall
    period = 2 * (rise + width)
    edges = np.array([0.0, rise, rise + width, 2 * rise + width])
    count = int(np.ceil(40e-9 / period))
    return (15e-6 + (period * np.arange(count))[:, None] + edges).ravel()


def test_pulse_edge_grid_is_splined():
    # Edges 9, 1, 9 and 1 ps apart: uneven, but never wider than a 40th of a cycle
    time = pulse_edge_time(9e-12, 1e-12)
    tone = VOUT * np.sin(2 * np.pi * F0 * time + 0.3)
    gain, points = tone_gain(time, tone, 15.010e-6, 15.035e-6, F0, VS)
    assert gain == pytest.approx(13.9794, abs=2e-3)
    assert points == pytest.approx(5000 / 61, rel=0.01)


def test_pulse_edge_grid_with_wide_gap_fails():
    # Edges 12, 1, 12 and 1 ps apart: a 12 ps step is under 40 points a cycle
    time = pulse_edge_time(12e-12, 1e-12)
    with pytest.raises(MeasureError, match="samples a cycle"):
        tone_gain(time, np.sin(2 * np.pi * F0 * time), 15.010e-6, 15.035e-6, F0, VS)


def test_late_window_with_printed_times(tmp_path, write_wrdata):
    # 5 ps steps at 15 us, read back from nine-digit text
    time = 15e-6 + 5e-12 * np.arange(7001)
    tone = VOUT * np.cos(2 * np.pi * F0 * time)
    table = read_table(write_wrdata(tmp_path / "late.txt", {"time": time, "v(rfout)": tone}), "time")
    gain, points = tone_gain(table["time"], table["v(rfout)"], 15.010e-6, 15.035e-6, F0, VS)
    assert gain == pytest.approx(13.9794, abs=1e-3)
    assert points == pytest.approx(5000 / 61, rel=1e-9)
