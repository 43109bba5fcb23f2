# ----------------------------------------------------------------------------
# test_schematic_twotone.py : schematic two-tone bench, deck and failures
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import numpy as np
import pytest

from rfmeasure import schematic_twotone
from rfmeasure.common import MeasureError

import test_twotone

HEADER  = "* tt_027C_1v80\n.temp 27\n.param vdd=1.8\n"
NETLIST = "* The cells of bench twotone_schematic\n.subckt cgm_bias vdd iref vss\n.ends cgm_bias\n"
CORE    = ["lna_core", "cascode_core", "replica_bias", "cascode_bias"]


@pytest.fixture
def corner(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    return folder, header, netlist


def includes(deck):
    return re.findall(r"^\.include (\S+)$", deck.read_text(), re.M)


def fake_ngspice(folder, script):
    bin_folder = folder.parent / "bin"
    bin_folder.mkdir(exist_ok=True)
    program = bin_folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return bin_folder


def bench(root, corner, bin_folder=None, drop=()):
    folder, header, netlist = corner
    env = {**os.environ, "PYTHONPATH": str(root), "SIGNOFF_DIR": str(folder),
           "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    if bin_folder:
        env["PATH"] = f"{bin_folder}:{env['PATH']}"
    for name in drop:
        env.pop(name)
    return subprocess.run([sys.executable, "-m", "rfmeasure.schematic_twotone"], cwd=root, env=env,
                          capture_output=True, text=True, timeout=120)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_holds_the_schematic_core(root, corner):
    folder, header, netlist = corner
    source, _ = schematic_twotone.extracted_bench()
    deck = schematic_twotone.write_deck(folder, source, str(header), str(netlist))
    paths = includes(deck)
    assert paths[:2] == [str(header), str(netlist)]
    assert [os.path.basename(path) for path in paths[2:]] == [f"{cell}.spice" for cell in CORE + ["lna", "coil"]]
    assert all(os.path.dirname(path) == str(root / "circuit") for path in paths[2:])
    assert deck.read_text().splitlines()[0] == "LNA two-tone bench, schematic core"


def test_deck_keeps_the_stimulus_and_drops_the_supply(root, corner):
    folder, header, netlist = corner
    source, _ = schematic_twotone.extracted_bench()
    text = schematic_twotone.write_deck(folder, source, str(header), str(netlist)).read_text()
    for line in ["vtone1 sig1 0   dc 0 sin(0 {tone_amplitude} 2.44e9)", "tran 10p 60n 0 10p",
                 "xdut rfin rfout vdd 0 0 lna", "wrdata twotone.txt v(rfout) core_i"]:
        assert line in text
        assert line in source.read_text()
    assert not re.search(r"^\.param vdd", text, re.M)


def test_extracted_core_in_the_netlist_fails(root, corner):
    folder, header, netlist = corner
    netlist.write_text(NETLIST + ".subckt lna_core rfac deg drain tap iref vdd vss vss_in\n.ends\n")
    source, _ = schematic_twotone.extracted_bench()
    with pytest.raises(MeasureError, match="defines lna_core"):
        schematic_twotone.write_deck(folder, source, str(header), str(netlist))


def test_header_without_supply_fails(root, corner):
    folder, header, netlist = corner
    header.write_text("* tt_027C_1v80\n.temp 27\n")
    source, _ = schematic_twotone.extracted_bench()
    with pytest.raises(MeasureError, match="sets no supply parameter vdd"):
        schematic_twotone.write_deck(folder, source, str(header), str(netlist))


def test_post_options_are_the_twotone_bench_own():
    _, command = schematic_twotone.extracted_bench()
    options = schematic_twotone.post_options(command)
    assert (options.f1, options.f2, options.pin) == (2.44e9, 2.46e9, -30.0)
    assert (options.tstart, options.tstop, options.core) == (10e-9, 60e-9, "core_i")
    with pytest.raises(MeasureError, match="not the two-tone post"):
        schematic_twotone.post_options("python3 -m rfmeasure.post sparam")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_missing_header_fails(root, corner):
    run = bench(root, corner, drop=["SIGNOFF_HEADER"])
    assert run.returncode == 1 and run.stdout == ""
    assert "SIGNOFF_HEADER is not set" in run.stderr


def test_failed_simulation_fails(root, corner):
    folder, _, _ = corner
    run = bench(root, corner, fake_ngspice(folder, "echo 'Error: no such vector'\nexit 1\n"))
    assert run.returncode == 1 and run.stdout == ""
    assert "ngspice failed (exit 1)" in run.stderr


def test_missing_output_fails(root, corner):
    folder, _, _ = corner
    (folder / "twotone.txt").write_text("left from an earlier run\n")
    run = bench(root, corner, fake_ngspice(folder, "exit 0\n"))
    assert run.returncode == 1 and run.stdout == ""
    assert "wrote no twotone.txt" in run.stderr


def test_figures_come_from_the_twotone_post(root, corner, write_wrdata):
    # tones at -10 dBm and products at -50 and -70 dBm, so the worse side
    # gives -30 + (-10 + 50) / 2 = -10 dBm
    folder, _, _ = corner
    time = test_twotone.STEP * np.arange(6001)
    parts = [(test_twotone.amplitude_of(power), frequency, 0.0) for power, frequency in
             [(-10, 2.44e9), (-10, 2.46e9), (-70, 2.42e9), (-50, 2.48e9)]]
    ready = write_wrdata(folder.parent / "ready.txt", {"time": time, "v(rfout)": test_twotone.tones(time, parts),
                                                       "core_i": np.full(time.size, 4.9e-3)})
    run = bench(root, corner, fake_ngspice(folder, f"cp {ready} twotone.txt\n"))
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(figures) == ["iip3_dbm", "p_fund_dbm", "p_im3_dbm", "core_ma"]
    assert float(figures["iip3_dbm"]) == pytest.approx(-10.0, abs=1e-3)
    assert float(figures["core_ma"]) == pytest.approx(4.9, abs=1e-4)
    assert (folder / ".spiceinit").read_text().splitlines()[-1] == "set ngbehavior=hsa"
