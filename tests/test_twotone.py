# ----------------------------------------------------------------------------
# test_twotone.py : IIP3 on synthetic two-tone waveforms
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rfmeasure.common import MeasureError
from rfmeasure.twotone import iip3

F1      = 2.44e9
F2      = 2.46e9
STEP    = 10e-12
START   = 10e-9
STOP    = 60e-9
LOAD    = 50.0


def amplitude_of(dbm):
    return math.sqrt(2 * LOAD * 1e-3 * 10 ** (dbm / 10))


def tones(time, parts):
    return sum(a * np.cos(2 * np.pi * f * time + phase) for a, f, phase in parts)


@pytest.fixture
def time():
    return STEP * np.arange(6001)


# ----------------------------------------------------------------------------
# Cubic amplifier with a closed-form intercept
# ----------------------------------------------------------------------------

def test_cubic_intercept(time):
    # y = a1 x + a3 x^3 with x two tones of amplitude A. The products are
    # a1 A + (9/4) a3 A^3 at each tone and (3/4) a3 A^3 at 2 f1 - f2 and
    # 2 f2 - f1, so the input intercept amplitude is sqrt(4/3 |a1/a3|).
    pin, intercept = -30.0, -5.0
    a1 = 10.0
    a3 = -4 / 3 * a1 / amplitude_of(intercept) ** 2
    a = amplitude_of(pin)
    x = tones(time, [(a, F1, 0.3), (a, F2, 1.1)])
    y = a1 * x + a3 * x ** 3

    result = iip3(time, y, F1, F2, pin, START, STOP)

    fund = a1 * a + 9 / 4 * a3 * a ** 3
    im3 = 3 / 4 * abs(a3) * a ** 3
    assert result.iip3_dbm == pytest.approx(intercept, abs=0.1)
    assert result.iip3_dbm == pytest.approx(pin + 10 * math.log10(fund / im3), abs=1e-3)
    assert result.p_fund_dbm == pytest.approx(10 * math.log10(fund ** 2 / (2 * LOAD) / 1e-3), abs=1e-3)
    assert result.p_im3_dbm == pytest.approx(10 * math.log10(im3 ** 2 / (2 * LOAD) / 1e-3), abs=1e-3)
    assert result.p_fund_dbm == pytest.approx(-10.08, abs=0.01)


# ----------------------------------------------------------------------------
# Unequal sides
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lower, upper", [(-50.0, -70.0), (-70.0, -50.0)])
@pytest.mark.parametrize("swap", [False, True])
def test_worse_side_is_taken(time, lower, upper, swap):
    # Fundamentals at -10 dBm, so the sides read -30 + 40/2 = -10 dBm and
    # -30 + 60/2 = 0 dBm
    y = tones(time, [
        (amplitude_of(-10), F1, 0.0), (amplitude_of(-10), F2, 0.5),
        (amplitude_of(lower), 2 * F1 - F2, 1.0), (amplitude_of(upper), 2 * F2 - F1, 2.0),
    ])
    f1, f2 = (F2, F1) if swap else (F1, F2)
    result = iip3(time, y, f1, f2, -30.0, START, STOP)
    assert result.iip3_dbm == pytest.approx(-10.0, abs=1e-6)
    assert result.p_fund_dbm == pytest.approx(-10.0, abs=1e-6)
    assert result.p_im3_dbm == pytest.approx(-50.0, abs=1e-6)


def test_each_tone_pairs_with_its_own_product(time):
    # Sides -30 + (-10 + 50)/2 = -10 dBm and -30 + (-16.02 + 43.98)/2 = -16.02 dBm.
    # Crossed pairs would give -13.01 dBm on both sides.
    y = tones(time, [
        (0.1, F1, 0.0), (0.05, F2, 0.0), (0.001, 2 * F1 - F2, 0.0), (0.002, 2 * F2 - F1, 0.0),
    ])
    result = iip3(time, y, F1, F2, -30.0, START, STOP)
    assert result.iip3_dbm == pytest.approx(-30 + 10 * math.log10(0.05 / 0.002), abs=1e-6)
    assert result.iip3_dbm == pytest.approx(-16.02, abs=0.01)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def plain(time):
    return tones(time, [(0.1, F1, 0), (0.1, F2, 0), (1e-3, 2 * F1 - F2, 0), (1e-3, 2 * F2 - F1, 0)])


def test_non_uniform_samples_fail(time):
    jittered = time.copy()
    jittered[3000] += 0.3 * STEP
    with pytest.raises(MeasureError, match="not uniform"):
        iip3(jittered, plain(time), F1, F2, -30.0, START, STOP)


def test_extra_sample_fails(time):
    extra = np.insert(time, 3000, time[3000] - 0.5 * STEP)
    with pytest.raises(MeasureError, match="not uniform"):
        iip3(extra, plain(extra), F1, F2, -30.0, START, STOP)


def test_partial_beat_fails(time):
    with pytest.raises(MeasureError, match="beat periods"):
        iip3(time, plain(time), F1, F2, -30.0, START, 59e-9)


def test_tone_off_its_bin_fails(time):
    with pytest.raises(MeasureError, match="tone periods"):
        iip3(time, plain(time), 2.445e9, 2.465e9, -30.0, START, STOP)


def test_coarse_sampling_fails():
    coarse = 12.5e-12 * np.arange(4801)
    with pytest.raises(MeasureError, match="samples a cycle"):
        iip3(coarse, plain(coarse), F1, F2, -30.0, START, STOP)


def test_window_past_the_data_fails(time):
    with pytest.raises(MeasureError, match="does not cover"):
        iip3(time, plain(time), F1, F2, -30.0, START, 110e-9)


def test_reversed_window_fails(time):
    with pytest.raises(MeasureError, match="not after"):
        iip3(time, plain(time), F1, F2, -30.0, STOP, START)
