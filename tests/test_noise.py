# ----------------------------------------------------------------------------
# test_noise.py : noise figure method, by hand and on a 3 dB pad
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from rfmeasure.common import MeasureError
from rfmeasure.noise import noise_figure_db
from rfmeasure.wrdata import column, read_table

SOURCE_NOISE = 4 * 1.380649e-23 * 290 * 50


def test_noise_figure_by_hand():
    # inoise^2 equal to 4 k T0 Rs gives F = 2, twice that gives F = 3
    frequency = np.array([2.43e9, 2.44e9, 2.45e9])
    inoise = np.sqrt(SOURCE_NOISE * np.array([5.0, 1.0, 5.0]))
    assert noise_figure_db(frequency, inoise, 2.44e9) == pytest.approx(3.0103, abs=1e-4)
    assert noise_figure_db(frequency, inoise * math.sqrt(2), 2.44e9) == pytest.approx(4.7712, abs=1e-4)
    assert noise_figure_db(frequency, inoise, 2.43e9) == pytest.approx(7.7815, abs=1e-4)


def test_off_grid_and_zero_noise_fail():
    frequency = np.array([2.44e9])
    with pytest.raises(MeasureError, match="not a point"):
        noise_figure_db(frequency, np.array([1e-9]), 2.45e9)
    with pytest.raises(MeasureError, match="not positive"):
        noise_figure_db(frequency, np.array([0.0]), 2.44e9)


# ----------------------------------------------------------------------------
# 3 dB pad in ngspice
# ----------------------------------------------------------------------------

def test_pad_reads_its_loss(cases, root, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, the noise figure method cannot be checked"
    run = subprocess.run([ngspice, "-b", str(cases / "pad_3db.sp")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr

    table = read_table(tmp_path / "noise.txt", "frequency")
    nf = noise_figure_db(table["frequency"], column(table, "inoise_spectrum"), 2.44e9)
    assert nf == pytest.approx(3.01, abs=0.02)

    post = subprocess.run([sys.executable, "-m", "rfmeasure.post", "noise"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60,
                          env={**os.environ, "PYTHONPATH": str(root), "SIGNOFF_DIR": str(tmp_path)})
    assert post.returncode == 0, post.stderr
    assert post.stdout == f"nf_db = {nf:.6g}\n"


def test_ports_are_noiseless_ends(cases, tmp_path):
    # The package bench takes its noise figure between its S-parameter ports
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, the noise figure method cannot be checked"
    run = subprocess.run([ngspice, "-b", str(cases / "pad_ports.sp")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr

    table = read_table(tmp_path / "noise.txt", "frequency")
    nf = noise_figure_db(table["frequency"], column(table, "inoise_spectrum"), 2.44e9)
    assert nf == pytest.approx(10 * math.log10(2), abs=0.002)
