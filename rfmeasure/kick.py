# ----------------------------------------------------------------------------
# kick.py : ringing after a small input step
# ----------------------------------------------------------------------------

from collections import namedtuple

import numpy as np

from rfmeasure.common import MeasureError

Kick = namedtuple("Kick", "kick_ratio ringing_first_mv ringing_last_mv")

# Times are printed to about nine digits, so spans are compared with some
# slack rather than exactly.
SLACK       = 1e-6
STEP_SLACK  = 0.01


# The simulator's time points are unevenly spaced, so the mean and the RMS
# are time integrals over the window rather than sums over its samples.
def ringing(time, voltage, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, voltage)
    span = stop - start
    mean = np.trapezoid(values, points) / span
    return float(np.sqrt(np.trapezoid((values - mean) ** 2, points) / span))


def check_grid(time, start, stop, max_step):
    if time[0] > start:
        raise MeasureError(f"the run starts at {time[0]:.6e} s, after the step at {start:.6e} s")
    if time[-1] < stop * (1 - SLACK):
        raise MeasureError(f"the run ends at {time[-1]:.6e} s, before {stop:.6e} s, so the file is short")

    # Steps are checked from the last point before the step to the first at
    # or after the stop, so a gap across either end shows as well.
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, stop * (1 - SLACK)))
    widest = float(np.max(np.diff(time[first:last + 1])))
    if widest > max_step * (1 + STEP_SLACK):
        raise MeasureError(f"a time step of {widest:.3e} s after the step exceeds {max_step:.3e} s")


# Ringing of the output over the first and the last window after the step,
# and their ratio. A decaying response reads far below 1, and a lasting or
# growing oscillation 1 or more.
def kick(time, voltage, step, stop, window, max_step):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size != voltage.size or time.size < 2:
        raise MeasureError(f"{time.size} time points against {voltage.size} values")
    if not window > 0 or step + 2 * window > stop * (1 + SLACK):
        raise MeasureError(f"two {window:.3e} s windows do not fit between {step:.3e} and {stop:.3e} s")
    check_grid(time, step, stop, max_step)

    first = ringing(time, voltage, step, step + window)
    last = ringing(time, voltage, stop - window, stop)
    # A flat output still leaves rounding noise about its mean
    if not first > 1e-9 * np.max(np.abs(voltage)):
        raise MeasureError("the output does not move after the step")
    return Kick(last / first, first * 1e3, last * 1e3)
