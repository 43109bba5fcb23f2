# ----------------------------------------------------------------------------
# test_sfdr.py : noise floor and SFDR against hand values
# ----------------------------------------------------------------------------

import pytest

from rfmeasure.common import MeasureError
from rfmeasure.sfdr import mds_dbm, sfdr_db


def test_mds_in_a_channel():
    # -174 + 3 + 10 log10(2e7) = -174 + 3 + 73.0103
    assert mds_dbm(3.0) == pytest.approx(-97.9897, abs=1e-4)
    assert mds_dbm(0.0, bandwidth=1e6) == pytest.approx(-114.0, abs=1e-9)


def test_sfdr():
    # 2/3 (-4 + 97.9897) = 62.6598 and 2/3 (-10 + 95.9897) = 57.3265
    assert sfdr_db(-4.0, mds_dbm(3.0)) == pytest.approx(62.6598, abs=1e-4)
    assert sfdr_db(-10.0, mds_dbm(5.0)) == pytest.approx(57.3265, abs=1e-4)


def test_zero_bandwidth_fails():
    with pytest.raises(MeasureError):
        mds_dbm(3.0, bandwidth=0)
