# ----------------------------------------------------------------------------
# sfdr.py : noise floor and spurious-free dynamic range
# ----------------------------------------------------------------------------

import math

from rfmeasure.common import MeasureError

THERMAL_FLOOR_DBM_HZ = -174.0
CHANNEL_BANDWIDTH    = 20e6


# Fairbanks and Larson, section II-A, equations (1) and (2)
def mds_dbm(nf_db, bandwidth=CHANNEL_BANDWIDTH):
    if not bandwidth > 0:
        raise MeasureError(f"bandwidth {bandwidth} Hz is not positive")
    return THERMAL_FLOOR_DBM_HZ + nf_db + 10 * math.log10(bandwidth)


def sfdr_db(iip3_dbm, mds):
    return 2 / 3 * (iip3_dbm - mds)
