# ----------------------------------------------------------------------------
# test_gm.py : effective transconductance against hand values
# ----------------------------------------------------------------------------

import pytest

from rfmeasure.common import MeasureError
from rfmeasure.gm import effective_gm


def test_effective_gm():
    # 24.4 / (2 x 2.44 x 50) = 0.1 S and 30 / (2 x 2.44 x 50) = 0.122951 S
    assert effective_gm(24.4e9, 2.44e9) == pytest.approx(0.1, rel=1e-12)
    assert effective_gm(30e9, 2.44e9) == pytest.approx(0.122951, abs=1e-6)
    assert effective_gm(24.4e9, 2.44e9, rs=25.0) == pytest.approx(0.2, rel=1e-12)


def test_bad_inputs_fail():
    with pytest.raises(MeasureError):
        effective_gm(0.0, 2.44e9)
