# ----------------------------------------------------------------------------
# spectrum.py : coherent FFT of a uniform transient window
# ----------------------------------------------------------------------------

import numpy as np
from scipy.interpolate import CubicSpline

from rfmeasure.common import MeasureError

MIN_POINTS_PER_CYCLE = 40


def sample_window(time, start, stop):
    if not stop > start:
        raise MeasureError(f"window stop {stop:.6e} s is not after its start {start:.6e} s")
    first = int(np.argmin(np.abs(time - start)))
    last = int(np.argmin(np.abs(time - stop)))
    count = last - first
    if count < 2:
        raise MeasureError(f"window {start:.6e} to {stop:.6e} s holds no samples")
    step = (stop - start) / count
    if time[0] > start + 0.02 * step or time[-1] < stop - 0.02 * step:
        raise MeasureError(
            f"data span {time[0]:.6e} to {time[-1]:.6e} s does not cover "
            f"the window {start:.6e} to {stop:.6e} s")

    # ngspice prints times to nine digits, so a sample late in a long run sits
    # up to 5e-9 of its time off the grid. The bound allows for that and still
    # rejects the simulator's own time steps.
    grid = start + step * np.arange(count + 1)
    error = np.max(np.abs(time[first:last + 1] - grid))
    if error > 0.02 * step + 1e-8 * abs(stop):
        raise MeasureError(
            f"samples from {start:.6e} to {stop:.6e} s are not uniform "
            f"(off the {step:.4e} s grid by up to {error / step:.1%} of a step)")
    return slice(first, last)


def whole_cycles(frequency, duration, what):
    cycles = frequency * duration
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(
            f"window of {duration:.6e} s holds {cycles:.6f} {what} periods "
            f"at {frequency:.6e} Hz, not a whole number")
    return int(round(cycles))


def points_per_cycle(window, cycles):
    points = (window.stop - window.start) / cycles
    if points < MIN_POINTS_PER_CYCLE:
        raise MeasureError(
            f"{points:.2f} samples a cycle, at least {MIN_POINTS_PER_CYCLE} are needed")
    return points


def amplitudes(values, bins):
    spectrum = np.fft.rfft(values)
    return 2 * np.abs(spectrum[bins]) / values.size


def resampled_window(time, values, start, stop, cycles):
    # A start-up run cannot hold a uniform grid over microseconds, so its tone
    # window comes from forced time points. Each raw step must still be at
    # most a 40th of a cycle before the window is splined onto a uniform grid.
    if not stop > start:
        raise MeasureError(f"window stop {stop:.6e} s is not after its start {start:.6e} s")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(
            f"data span {time[0]:.6e} to {time[-1]:.6e} s does not cover "
            f"the window {start:.6e} to {stop:.6e} s")
    first = int(np.searchsorted(time, start, side="right")) - 1
    last = int(np.searchsorted(time, stop, side="left"))
    span = time[first:last + 1]
    widest = float(np.max(np.diff(span)))
    period = (stop - start) / cycles
    if widest > period / MIN_POINTS_PER_CYCLE:
        raise MeasureError(
            f"raw steps up to {widest:.4e} s give {period / widest:.2f} samples a cycle, "
            f"at least {MIN_POINTS_PER_CYCLE} are needed")
    points = (last - first) / cycles
    count = cycles * 64
    grid = start + (stop - start) * np.arange(count) / count
    return CubicSpline(span, values[first:last + 1])(grid), points
