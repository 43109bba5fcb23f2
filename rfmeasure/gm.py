# ----------------------------------------------------------------------------
# gm.py : effective transconductance of the matched input stage
# ----------------------------------------------------------------------------

import math

from rfmeasure.common import MeasureError


# Inductively degenerated stage matched to rs at f0
def effective_gm(ft, f0, rs=50.0):
    if not (ft > 0 and f0 > 0 and rs > 0):
        raise MeasureError("ft, f0 and rs must be positive")
    omega_t = 2 * math.pi * ft
    omega_0 = 2 * math.pi * f0
    return omega_t / (2 * omega_0 * rs)
