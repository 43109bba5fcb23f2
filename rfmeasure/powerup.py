# ----------------------------------------------------------------------------
# powerup.py : start-up time, supply power and tone gain
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from rfmeasure.common import MeasureError, db20
from rfmeasure.spectrum import amplitudes, resampled_window, whole_cycles

SUPPLY_LEVEL  = 0.90
CORE_BAND     = 0.01


class PowerUp(NamedTuple):
    gain_db: float
    power_mw: float
    settle_us: float
    core_ma: float
    points_per_cycle: float


def time_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples from {start:.6e} to {stop:.6e} s")
    span = time[inside]
    return float(np.trapezoid(values[inside], span) / (span[-1] - span[0]))


def _crossing(time, excess, index):
    # Linear interpolation between index - 1 and index
    before, after = excess[index - 1], excess[index]
    fraction = before / (before - after)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def _check_quiet(time, quiet_start, quiet_stop):
    if not quiet_stop > quiet_start:
        raise MeasureError("quiet window stop is not after its start")
    if time[-1] < quiet_stop:
        raise MeasureError(f"data ends at {time[-1]:.6e} s, before the quiet window ends")
    return quiet_stop - (quiet_stop - quiet_start) / 2


def quiet_mean(time, values, quiet_start, quiet_stop):
    # Settled value, over the last half of the quiet window
    return time_mean(time, values, _check_quiet(time, quiet_start, quiet_stop), quiet_stop)


def settle_time(time, vdd, core, quiet_start, quiet_stop):
    final_start = _check_quiet(time, quiet_start, quiet_stop)

    # Supply at 90 %
    vdd_final = quiet_mean(time, vdd, quiet_start, quiet_stop)
    if not vdd_final > 0:
        raise MeasureError(f"final supply {vdd_final:.4g} V is not positive")
    supply_excess = vdd - SUPPLY_LEVEL * vdd_final
    first_above = int(np.argmax(supply_excess >= 0))
    if first_above == 0:
        raise MeasureError("supply is above 90 % at the first sample, the ramp is missing")
    supply_time = _crossing(time, supply_excess, first_above)

    # Core current inside 1 %
    core_final = quiet_mean(time, core, quiet_start, quiet_stop)
    if core_final == 0:
        raise MeasureError("final core current is zero")
    core_excess = np.abs(core - core_final) - CORE_BAND * abs(core_final)
    outside = np.flatnonzero((core_excess > 0) & (time <= quiet_stop))
    if outside.size == 0:
        raise MeasureError("core current never leaves its final 1 % band, start-up is not in the data")
    last_outside = int(outside[-1])
    if time[last_outside] >= final_start:
        raise MeasureError(
            f"core current leaves its final 1 % band at {time[last_outside]:.6e} s, "
            f"inside the last half of the quiet window, so the quiet window ends "
            f"before the supply settles")
    core_time = _crossing(time, core_excess, last_outside + 1)

    # A core that settles before the supply reaches 90 % starts up in no time
    # by this definition, so the figure is held at zero.
    return max(float(core_time - supply_time), 0.0)


def supply_power(time, vdd, isup, quiet_start, quiet_stop):
    # ngspice counts a sourcing supply's current as negative
    power = quiet_mean(time, -vdd * isup, quiet_start, quiet_stop)
    if not power > 0:
        raise MeasureError(f"supply power {power:.4g} W is not positive, check the sign of i(vsup)")
    return power


def tone_gain(time, vout, start, stop, frequency, source_amplitude):
    if not source_amplitude > 0:
        raise MeasureError("source amplitude must be positive")
    cycles = whole_cycles(frequency, stop - start, "tone")
    uniform, points = resampled_window(time, vout, start, stop, cycles)
    amplitude = amplitudes(uniform, [cycles])[0]
    return float(db20(2 * amplitude / source_amplitude)), points


def powerup(time, vdd, isup, vout, core, quiet_start, quiet_stop,
            tone_start, tone_stop, frequency, source_amplitude):
    if tone_start < quiet_stop:
        raise MeasureError("tone window starts inside the quiet window")
    gain, points = tone_gain(time, vout, tone_start, tone_stop, frequency, source_amplitude)
    power = supply_power(time, vdd, isup, quiet_start, quiet_stop)
    settle = settle_time(time, vdd, core, quiet_start, quiet_stop)
    core_final = abs(quiet_mean(time, core, quiet_start, quiet_stop))
    return PowerUp(gain, power * 1e3, settle * 1e6, core_final * 1e3, points)
