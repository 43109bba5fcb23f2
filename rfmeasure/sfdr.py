# ----------------------------------------------------------------------------
# sfdr.py : noise floor and spurious-free dynamic range
# ----------------------------------------------------------------------------

import math

from rfmeasure.common import MeasureError

THERMAL_FLOOR_DBM_HZ = -174.0
CHANNEL_BANDWIDTH    = 20e6


# J. S. Fairbanks and L. E. Larson, "A 5 GHz Low-Power, High-Linearity
# Low-Noise Amplifier in a Digital 0.35 um CMOS Process", section II-A,
# equations (1) and (2)
def mds_dbm(nf_db, bandwidth=CHANNEL_BANDWIDTH):
    if not bandwidth > 0:
        raise MeasureError(f"bandwidth {bandwidth} Hz is not positive")
    return THERMAL_FLOOR_DBM_HZ + nf_db + 10 * math.log10(bandwidth)


def sfdr_db(iip3_dbm, mds):
    return 2 / 3 * (iip3_dbm - mds)
