# ----------------------------------------------------------------------------
# noise.py : noise figure from an input-referred density
# ----------------------------------------------------------------------------

import math

from rfmeasure.common import MeasureError, grid_index

BOLTZMANN  = 1.380649e-23
T0         = 290.0
RS         = 50.0


# The bench's source and load resistors are noiseless, so the 290 K source
# noise is added here and inoise holds the amplifier's share alone.
def noise_figure_db(frequency, inoise, target, rs=RS):
    density = inoise[grid_index(frequency, target)]
    if not density > 0:
        raise MeasureError(f"input-referred noise {density} V/sqrt(Hz) is not positive")
    factor = 1 + density ** 2 / (4 * BOLTZMANN * T0 * rs)
    return 10 * math.log10(factor)
