# ----------------------------------------------------------------------------
# test_kick.py : ringing ratio on sinusoids of known decay
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from rfmeasure.common import MeasureError
from rfmeasure.kick import kick, ringing

STEP       = 2e-9
STOP       = 42e-9
WINDOW     = 10e-9
MAX_STEP   = 2e-12
SPAN       = 1e-12 * np.arange(42001)

# 2.5 GHz puts exactly 75 cycles between the two windows, so the last
# window is the first one scaled by the growth over 30 ns.
FREQUENCY  = 2.5e9
SHIFT      = STOP - WINDOW - STEP


def response(time, growth, offset=0.0, frequency=FREQUENCY):
    rate = np.log(growth) / SHIFT
    after = np.clip(time - STEP, 0, None)
    ring = 1e-3 * np.exp(rate * after) * np.sin(2 * np.pi * frequency * after)
    return offset + np.where(time >= STEP, ring, 0.0)


def ratio(time, voltage, max_step=MAX_STEP):
    return kick(time, voltage, STEP, STOP, WINDOW, max_step).kick_ratio


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("growth", [0.05, 0.001, 1.0, 4.0])
def test_ratio_is_the_growth_over_30_ns(growth):
    assert ratio(SPAN, response(SPAN, growth)) == pytest.approx(growth, rel=1e-6)


def test_decaying_and_growing_read_apart():
    decaying = kick(SPAN, response(SPAN, 0.05), STEP, STOP, WINDOW, MAX_STEP)
    growing = kick(SPAN, response(SPAN, 20.0), STEP, STOP, WINDOW, MAX_STEP)
    assert decaying.kick_ratio < 0.1 < 1 < growing.kick_ratio
    assert growing.ringing_last_mv == pytest.approx(20 * growing.ringing_first_mv, rel=1e-6)

    # 25 whole cycles of 1 mV peak in each window
    lasting = kick(SPAN, response(SPAN, 1.0), STEP, STOP, WINDOW, MAX_STEP)
    assert lasting.ringing_first_mv == pytest.approx(1 / np.sqrt(2), rel=1e-6)
    assert lasting.ringing_last_mv == pytest.approx(1 / np.sqrt(2), rel=1e-6)


def test_ringing_is_rms_about_the_mean():
    # 1 mV peak is 0.7071 mV RMS, whatever the offset
    time = 1e-12 * np.arange(10001)
    tone = 0.25 + 1e-3 * np.sin(2 * np.pi * FREQUENCY * time)
    assert ringing(time, tone, 0.0, 10e-9) == pytest.approx(1e-3 / np.sqrt(2), rel=1e-6)
    assert ratio(SPAN, response(SPAN, 0.05, offset=0.3)) == pytest.approx(0.05, rel=1e-6)


def test_uneven_time_steps():
    # Random steps of 0.2 to 2 ps, as the simulator's own
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.2e-12, 2e-12, 40000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < STOP]
    time = np.append(time, STOP)
    assert ratio(time, response(time, 0.05)) == pytest.approx(0.05, rel=1e-3)

    # A step that crowds samples into the first window must not weigh them
    dense = np.union1d(SPAN, np.linspace(STEP, STEP + 1e-9, 20001))
    assert ratio(dense, response(dense, 0.05)) == pytest.approx(0.05, rel=1e-4)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_short_run_fails():
    short = SPAN[SPAN <= 30e-9]
    with pytest.raises(MeasureError, match="short"):
        ratio(short, response(short, 0.05))


def test_late_start_fails():
    late = SPAN[SPAN >= 3e-9]
    with pytest.raises(MeasureError, match="after the step"):
        ratio(late, response(late, 0.05))


def test_coarse_or_gapped_run_fails():
    coarse = SPAN[::3]
    with pytest.raises(MeasureError, match="exceeds"):
        ratio(coarse, response(coarse, 0.05))

    gapped = np.delete(SPAN, np.arange(36000, 36010))
    with pytest.raises(MeasureError, match="exceeds"):
        ratio(gapped, response(gapped, 0.05))


def test_still_output_and_bad_windows_fail():
    with pytest.raises(MeasureError, match="does not move"):
        ratio(SPAN, np.full(SPAN.size, 0.2))
    with pytest.raises(MeasureError, match="do not fit"):
        kick(SPAN, response(SPAN, 0.05), STEP, STOP, 25e-9, MAX_STEP)
    with pytest.raises(MeasureError, match="time points"):
        ratio(SPAN, response(SPAN, 0.05)[:-1])
