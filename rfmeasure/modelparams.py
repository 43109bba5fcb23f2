# ----------------------------------------------------------------------------
# modelparams.py : real-number model parameters from block simulations
# ----------------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy as np

from rfmeasure import noise, powerup
from rfmeasure.common import MeasureError, grid_index
from rfmeasure.twotone import tone_amplitudes

SOURCE_OHM    = 50.0
FIT_ERROR     = 0.02
RISE_LEVEL    = 0.10


class Resonance(NamedTuple):
    value: complex
    frequency: float
    q: float


class Settling(NamedTuple):
    on_v: float
    delay_s: float
    tau_s: float
    settle_s: float


# ----------------------------------------------------------------------------
# Band shape
# ----------------------------------------------------------------------------

# One resonance, H(f) = H_r / (1 + j 2Q (f - f_r) / f_r), has 1/H linear in
# f. The fit gives f_r and Q only, and the value at the carrier is the
# simulated one, so the model is exact there.
def one_pole(frequency, response, carrier):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 3 or frequency.size != response.size:
        raise MeasureError("a band-shape fit needs three or more points of frequency and response")
    if np.any(response == 0) or not np.all(np.isfinite(response)):
        raise MeasureError("the response is zero or not finite")
    value = complex(response[grid_index(frequency, carrier)])

    offset = frequency / carrier - 1
    basis = np.column_stack([np.ones_like(offset), offset]).astype(complex)
    (c0, c1), *_ = np.linalg.lstsq(basis, 1 / response, rcond=None)
    if c1 == 0:
        raise MeasureError("the response does not change over the band, no resonance is seen")
    ratio = c0 / c1
    resonance = carrier * (1 - ratio.real)
    if not (resonance > 0 and ratio.imag < 0):
        raise MeasureError(f"the fit gives no passive resonance (c0/c1 = {ratio:.4g})")
    q = -resonance / (2 * carrier * ratio.imag)

    fitted = 1 / (c0 + c1 * offset)
    error = float(np.max(np.abs(fitted - response) / np.abs(response)))
    if error > FIT_ERROR:
        raise MeasureError(f"one resonance fits the band to {error:.1%} only, {FIT_ERROR:.0%} is allowed")
    return Resonance(value, float(resonance), float(q))


def band_shape(frequency, resonance, carrier):
    # Normalised to 1 at the carrier, as the model applies it
    def pole(f):
        return 1 + 2j * resonance.q * (f - resonance.frequency) / resonance.frequency
    return pole(carrier) / pole(np.asarray(frequency, dtype=float))


# ----------------------------------------------------------------------------
# Third order
# ----------------------------------------------------------------------------

# Envelope cubic i (1 - |i|^2 / I^2): two tones of I1 and I2 give I1^2 I2 / I^2
# at 2 f1 - f2 and I2^2 I1 / I^2 at 2 f2 - f1. The lower intercept is kept.
def intercept_amplitude(fund_1, fund_2, im3_low, im3_high):
    values = (fund_1, fund_2, im3_low, im3_high)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError("tone and product amplitudes must be positive and finite")
    low = math.sqrt(fund_1 ** 2 * fund_2 / im3_low)
    high = math.sqrt(fund_2 ** 2 * fund_1 / im3_high)
    return min(low, high)


def two_tone_intercept(time, current, f1, f2, start, stop):
    amplitudes = tone_amplitudes(time, np.asarray(current), f1, f2, start, stop)
    return intercept_amplitude(*(float(amplitude) for amplitude in amplitudes))


def intercept_dbm(current_amplitude, gm, rs=SOURCE_OHM):
    # Available power of the source voltage that drives the intercept current
    if not (current_amplitude > 0 and abs(gm) > 0):
        raise MeasureError("intercept current and Gm must be non-zero")
    source = current_amplitude / abs(gm)
    return 10 * math.log10(source ** 2 / (8 * rs) / 1e-3)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

# The tank block's output noise holds every device of the LNA, the input
# stage's share through the tank. Referred through Gm Zt it is the source
# voltage density that the model adds.
def source_noise_density(output_noise, gm, zt):
    if not (output_noise > 0 and math.isfinite(output_noise)):
        raise MeasureError(f"output noise {output_noise} V/sqrt(Hz) is not positive")
    gain = abs(gm * zt)
    if not gain > 0:
        raise MeasureError("Gm Zt is zero, no noise can be referred to the source")
    return (output_noise / gain) ** 2


def noise_figure_db(density, rs=SOURCE_OHM):
    if not density > 0:
        raise MeasureError(f"noise density {density} V^2/Hz is not positive")
    return 10 * math.log10(1 + density / (4 * noise.BOLTZMANN * noise.T0 * rs))


# ----------------------------------------------------------------------------
# Bias settling
# ----------------------------------------------------------------------------

# The bias is timed from the supply's 90 % point, as the start-up row is. A
# first-order rise after a dead time reaches 10 % after tau ln(1/0.9) and
# stays within 1 % after tau ln(100), so those two times give tau and the
# dead time.
def bias_settling(time, vdd, core, quiet_start, quiet_stop):
    time = np.asarray(time, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    core = np.abs(np.asarray(core, dtype=float))
    settle = powerup.settle_time(time, vdd, core, quiet_start, quiet_stop)
    final = powerup.quiet_mean(time, core, quiet_start, quiet_stop)
    on = powerup.SUPPLY_LEVEL * powerup.quiet_mean(time, vdd, quiet_start, quiet_stop)
    supplied = _first_reach(time, vdd, on, "supply")

    # last exit from the 1 % band
    outside = np.flatnonzero((np.abs(core - final) > powerup.CORE_BAND * final) & (time <= quiet_stop))
    if outside.size == 0 or outside[-1] + 1 >= time.size:
        raise MeasureError("core current never leaves its final 1 % band")
    settled = float(time[outside[-1] + 1])

    rise = _first_reach(time, core, RISE_LEVEL * final, "core current")
    tau = (settled - rise) / math.log((1 - RISE_LEVEL) / powerup.CORE_BAND)
    if not tau > 0:
        raise MeasureError("core current settles before it rises")
    delay = max(rise - tau * math.log(1 / (1 - RISE_LEVEL)) - supplied, 0.0)
    return Settling(float(on), float(delay), float(tau), settle)


def _first_reach(time, values, level, what):
    above = np.flatnonzero(values >= level)
    if above.size == 0:
        raise MeasureError(f"{what} never reaches {level:.4g}")
    index = int(above[0])
    if index == 0:
        raise MeasureError(f"{what} starts at or above {level:.4g}, the ramp is missing")
    before, after = values[index - 1], values[index]
    fraction = (level - before) / (after - before)
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

PARAMETERS = [
    ("carrier_hz",    "envelope carrier"),
    ("gm_s",          "input stage Gm at the carrier"),
    ("gm_deg",        "phase of Gm"),
    ("input_f_hz",    "input resonance"),
    ("input_q",       "input resonance Q"),
    ("zt_ohm",        "tank transimpedance at the carrier"),
    ("zt_deg",        "phase of Zt"),
    ("tank_f_hz",     "tank resonance"),
    ("tank_q",        "tank resonance Q"),
    ("ip3_current_a", "drain-current intercept, peak"),
    ("noise_v2_hz",   "source-referred noise density, one-sided"),
    ("bias_on_v",     "supply from which the bias is timed"),
    ("bias_delay_s",  "bias dead time"),
    ("bias_tau_s",    "bias settling time constant"),
]


def parameter_text(values, heading):
    names = [name for name, _ in PARAMETERS]
    if sorted(values) != sorted(names):
        missing = sorted(set(names) - set(values))
        extra = sorted(set(values) - set(names))
        raise MeasureError(f"parameters missing {missing} or unknown {extra}")
    lines = [f"# {heading}"]
    for name, about in PARAMETERS:
        value = float(values[name])
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is {value}")
        lines.append(f"{name:<15} {value:<16.9e} # {about}")
    return "\n".join(lines) + "\n"
