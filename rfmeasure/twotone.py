# ----------------------------------------------------------------------------
# twotone.py : IIP3 from a two-tone transient
# ----------------------------------------------------------------------------

from typing import NamedTuple

from rfmeasure.common import dbm
from rfmeasure.spectrum import amplitudes, points_per_cycle, sample_window, whole_cycles


class TwoTone(NamedTuple):
    iip3_dbm: float
    p_fund_dbm: float
    p_im3_dbm: float


def tone_amplitudes(time, values, f1, f2, start, stop):
    # Tones f1 and f2 and the products 2 f1 - f2 and 2 f2 - f1, in that order
    window = sample_window(time, start, stop)
    duration = stop - start
    whole_cycles(abs(f2 - f1), duration, "beat")
    frequencies = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    bins = [whole_cycles(frequency, duration, "tone") for frequency in frequencies]
    points_per_cycle(window, max(bins[0], bins[1]))
    return amplitudes(values[window], bins)


def iip3(time, vout, f1, f2, pin_dbm, start, stop, load=50.0):
    fund_1, fund_2, im3_1, im3_2 = (dbm(amplitude, load)
                                    for amplitude in tone_amplitudes(time, vout, f1, f2, start, stop))

    # Each side pairs a tone with the product next to it
    sides = [
        TwoTone(pin_dbm + (fund_1 - im3_1) / 2, fund_1, im3_1),
        TwoTone(pin_dbm + (fund_2 - im3_2) / 2, fund_2, im3_2),
    ]
    return min(sides, key=lambda side: side.iip3_dbm)
