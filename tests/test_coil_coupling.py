# ----------------------------------------------------------------------------
# test_coil_coupling.py : coil couplings against a K card
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess

import numpy as np
import pytest

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

FREQUENCIES = "sp lin 41 0.1e9 20e9"


def s_parameters(folder, root, cases, lna_text, extra):
    (folder / "lna.spice").write_text(lna_text)
    deck = folder / "deck.sp"
    deck.write_text("\n".join([
        "coupling check",
        f".include {folder / 'lna.spice'}",
        f".include {root / 'circuit' / 'coil.spice'}",
        f".include {cases / 'coupling' / 'stub_cells.spice'}",
        "xdut rfin rfout vdd 0 0 lna",
        "vsup  vdd   0 1.8",
        "vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50",
        "vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50",
        *extra,
        ".control",
        "set num_threads=1",
        FREQUENCIES,
        f"wrdata {folder / 's.txt'} S_1_1 S_2_1 S_1_2 S_2_2",
        ".endc",
        ".end", ""]))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr

    # wrdata repeats the frequency before each complex column
    table = np.loadtxt(folder / "s.txt")
    assert table.shape == (41, 12)
    return table[:, 1::3] + 1j * table[:, 2::3]


def run_case(tmp_path, name, root, cases, lna_text, extra):
    folder = tmp_path / name
    folder.mkdir()
    return s_parameters(folder, root, cases, lna_text, extra)


# parameter, the other coil's inductor, smallest change that k = 0.05 makes
PAIRS = [pytest.param("coil_coupling",    "l.xdut.xtank.xld.lcoil",  1e-2, id="lg_to_ld"),
         pytest.param("coil_coupling_ls", "l.xdut.xinput.xls.lcoil", 1e-3, id="lg_to_ls")]


@pytest.mark.parametrize("parameter, other, change", PAIRS)
def test_coupling_matches_a_k_card(tmp_path, root, cases, parameter, other, change):
    lna_text = (root / "circuit" / "lna.spice").read_text()
    coupled = run_case(tmp_path, "g", root, cases, lna_text, [f".param {parameter}=0.05"])

    # At the top level ngspice takes the flattened inductor names as written.
    card = run_case(tmp_path, "k", root, cases, lna_text, [f"kcheck l.xdut.xinput.xlg.lcoil {other} 0.05"])
    uncoupled = run_case(tmp_path, "none", root, cases, lna_text, [])

    assert np.max(np.abs(coupled - card)) < 1e-9
    assert np.max(np.abs(coupled - uncoupled)) > change


@pytest.mark.parametrize("parameter, other, change", PAIRS)
def test_coupling_sign_follows_the_dots(tmp_path, root, cases, parameter, other, change):
    # a negative k is the same as the K card with its sign reversed
    lna_text = (root / "circuit" / "lna.spice").read_text()
    coupled = run_case(tmp_path, "g", root, cases, lna_text, [f".param {parameter}=-0.03"])
    card = run_case(tmp_path, "k", root, cases, lna_text, [f"kcheck l.xdut.xinput.xlg.lcoil {other} -0.03"])
    assert np.max(np.abs(coupled - card)) < 1e-9


def test_zero_coupling_leaves_the_circuit_as_it_was(tmp_path, root, cases):
    lna_text = (root / "circuit" / "lna.spice").read_text()
    removed, count = re.subn(r"(?m)^gcouple_\w+ .*\n", "", lna_text)
    assert count == 4
    default = run_case(tmp_path, "default", root, cases, lna_text, [])
    without = run_case(tmp_path, "without", root, cases, removed, [])
    assert np.array_equal(default, without)
