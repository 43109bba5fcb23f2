# ----------------------------------------------------------------------------
# test_post.py : command line of the post scripts
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf

from rfmeasure.stability import rollett_k

import test_kick
import test_powerup
import test_twotone


def post(root, arguments, directory, cwd):
    env = {**os.environ, "PYTHONPATH": str(root)}
    env.pop("SIGNOFF_DIR", None)
    if directory is not None:
        env["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, "-m", "rfmeasure.post", *arguments], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(run):
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    pairs = [line.split(" = ") for line in run.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def failed(run, reason):
    assert run.returncode != 0
    assert run.stdout == ""
    assert reason in run.stderr


@pytest.fixture
def bench(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


@pytest.fixture
def elsewhere(tmp_path):
    folder = tmp_path / "elsewhere"
    folder.mkdir()
    return folder


# The hand two-port gives K = 2.15 and |Delta| = 0.2. With S12 doubled to
# -0.05j it gives K = (1 - 0.25 - 0.36 + 0.01) / 0.4 = 1.0 and |Delta| =
# |0.3 - 0.2| = 0.1.
HAND   = [0.5, 0.0, 0.0, 4.0, 0.0, -0.025, 0.6, 0.0]
TIGHT  = [0.5, 0.0, 0.0, 4.0, 0.0, -0.05, 0.6, 0.0]


def hand_s2p(cases, folder, points=991, band_points=22, wide_points=301, grid=HAND, wide=HAND):
    header = [line for line in (cases / "unilateral_amp.s2p").read_text().splitlines(keepends=True)
              if not line.startswith(" ")]
    for name, frequencies, numbers in (("lna.s2p", np.linspace(0.1e9, 10e9, points), grid),
                                       ("band.s2p", np.linspace(2.400e9, 2.484e9, band_points), HAND),
                                       ("lna40.s2p", np.linspace(10e9, 40e9, wide_points), wide)):
        values = "  ".join(f"{value: e}" for value in numbers)
        rows = header + [f"{frequency: e}  {values}  \n" for frequency in frequencies]
        (folder / name).write_text("".join(rows))


# ----------------------------------------------------------------------------
# sparam
# ----------------------------------------------------------------------------

def test_sparam_hand_values(root, cases, bench, elsewhere):
    hand_s2p(cases, bench)
    result = figures(post(root, ["sparam"], bench, elsewhere))
    assert list(result) == ["s21_db", "s11_max_db", "k_min", "delta_max", "k_min_40g", "delta_max_40g"]
    assert result["s21_db"] == pytest.approx(12.0412, abs=1e-4)
    assert result["s11_max_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert result["k_min"] == pytest.approx(2.15, abs=1e-5)
    assert result["delta_max"] == pytest.approx(0.2, abs=1e-6)
    assert result["k_min_40g"] == pytest.approx(2.15, abs=1e-5)
    assert result["delta_max_40g"] == pytest.approx(0.2, abs=1e-6)


def test_sparam_keeps_the_two_grids_apart(root, cases, bench, elsewhere):
    hand_s2p(cases, bench, wide=TIGHT)
    result = figures(post(root, ["sparam"], bench, elsewhere))
    assert result["k_min"] == pytest.approx(2.15, abs=1e-5)
    assert result["delta_max"] == pytest.approx(0.2, abs=1e-6)
    assert result["k_min_40g"] == pytest.approx(1.0, abs=1e-5)
    assert result["delta_max_40g"] == pytest.approx(0.1, abs=1e-6)


def test_sparam_reads_the_current_folder(root, cases, bench):
    hand_s2p(cases, bench)
    assert figures(post(root, ["sparam"], None, bench))["k_min"] == pytest.approx(2.15, abs=1e-5)


def test_sparam_on_ngspice_output(root, cases, bench, elsewhere):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = subprocess.run([ngspice, "-b", str(cases / "sp_format.sp")], cwd=bench,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    result = figures(post(root, ["sparam"], bench, elsewhere))
    reference = skrf.Network(str(bench / "lna.s2p"))
    band = skrf.Network(str(bench / "band.s2p"))
    centre = np.argmin(np.abs(reference.f - 2.44e9))
    assert band.f[0] == 2.400e9 and band.f[-1] == 2.484e9
    assert result["s21_db"] == pytest.approx(reference.s_db[centre, 1, 0], abs=1e-4)
    assert result["s11_max_db"] == pytest.approx(band.s_db[:, 0, 0].max(), abs=1e-4)
    assert result["k_min"] == pytest.approx(reference.stability.min(), rel=1e-5)
    assert result["k_min"] == pytest.approx(rollett_k(reference.s).min(), rel=1e-5)

    wide = skrf.Network(str(bench / "lna40.s2p"))
    assert wide.f[0] == 10e9 and wide.f[-1] == 40e9 and wide.f.size == 301
    assert result["k_min_40g"] == pytest.approx(wide.stability.min(), rel=1e-5)
    assert result["delta_max_40g"] == pytest.approx(np.abs(np.linalg.det(wide.s)).max(), rel=1e-5)


def test_sparam_refuses_wrong_grid_and_cut_file(root, cases, bench, elsewhere):
    hand_s2p(cases, bench, points=990)
    failed(post(root, ["sparam"], bench, elsewhere), "holds 990 points, expected 991")

    hand_s2p(cases, bench, band_points=21)
    failed(post(root, ["sparam"], bench, elsewhere), "holds 21 points, expected 22")

    hand_s2p(cases, bench)
    text = (bench / "lna.s2p").read_text()
    (bench / "lna.s2p").write_text(text[:-40])
    failed(post(root, ["sparam"], bench, elsewhere), "ends mid-line")

    hand_s2p(cases, bench)
    (bench / "band.s2p").unlink()
    failed(post(root, ["sparam"], bench, elsewhere), "band.s2p")

    hand_s2p(cases, bench, wide_points=300)
    failed(post(root, ["sparam"], bench, elsewhere), "holds 300 points, expected 301")

    hand_s2p(cases, bench)
    text = (bench / "lna40.s2p").read_text().splitlines(keepends=True)
    (bench / "lna40.s2p").write_text("".join(text[:-1]))
    failed(post(root, ["sparam"], bench, elsewhere), "holds 300 points, expected 301")

    hand_s2p(cases, bench)
    (bench / "lna40.s2p").unlink()
    failed(post(root, ["sparam"], bench, elsewhere), "lna40.s2p")


def test_missing_file_fails(root, bench, elsewhere):
    for name in ["sparam", "noise", "package", "kick"]:
        arguments = KICK if name == "kick" else [name]
        failed(post(root, arguments, bench, elsewhere), "No such file")


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------

def test_noise_refuses_nan_and_missing_column(root, bench, elsewhere, write_wrdata):
    write_wrdata(bench / "noise.txt", {"frequency": np.array([2.44e9]), "onoise_spectrum": np.array([1e-9])})
    failed(post(root, ["noise"], bench, elsewhere), "no column 'inoise_spectrum'")

    (bench / "noise.txt").write_text(" frequency       inoise_spectrum\n 2.44000000e+09  nan \n")
    failed(post(root, ["noise"], bench, elsewhere), "non-finite")


# ----------------------------------------------------------------------------
# package
# ----------------------------------------------------------------------------

# inoise^2 of 4 k T0 Rs gives F = 2
SOURCE_NOISE = np.sqrt(4 * 1.380649e-23 * 290 * 50)


def write_noise(folder, write_wrdata):
    frequency = np.linspace(2.2e9, 2.7e9, 51)
    inoise = np.where(np.isclose(frequency, 2.44e9), SOURCE_NOISE, 3 * SOURCE_NOISE)
    write_wrdata(folder / "noise.txt", {"frequency": frequency, "inoise_spectrum": inoise,
                                        "onoise_spectrum": 5 * inoise})


@pytest.mark.parametrize("grid, wide", [(HAND, TIGHT), (TIGHT, HAND)])
def test_package_worst_of_both_grids(root, cases, bench, elsewhere, write_wrdata, grid, wide):
    hand_s2p(cases, bench, grid=grid, wide=wide)
    write_noise(bench, write_wrdata)
    result = figures(post(root, ["package"], bench, elsewhere))
    assert list(result) == ["s21_db", "s11_max_db", "k_min", "delta_max", "nf_db"]
    assert result["s21_db"] == pytest.approx(12.0412, abs=1e-4)
    assert result["s11_max_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert result["k_min"] == pytest.approx(1.0, abs=1e-5)
    assert result["delta_max"] == pytest.approx(0.2, abs=1e-6)
    assert result["nf_db"] == pytest.approx(3.0103, abs=1e-4)


def test_package_needs_every_file(root, cases, bench, elsewhere, write_wrdata):
    hand_s2p(cases, bench)
    failed(post(root, ["package"], bench, elsewhere), "noise.txt")

    write_noise(bench, write_wrdata)
    (bench / "lna40.s2p").unlink()
    failed(post(root, ["package"], bench, elsewhere), "lna40.s2p")


# ----------------------------------------------------------------------------
# kick
# ----------------------------------------------------------------------------

KICK = ["kick", "--step", "2e-9", "--stop", "42e-9", "--window", "10e-9", "--max-step", "2e-12"]


def write_kick(folder, write_wrdata, growth, stop=42e-9):
    time = test_kick.SPAN[::2]
    time = time[time <= stop]
    write_wrdata(folder / "kick.txt", {"time": time, "v(rfout)": test_kick.response(time, growth)})


@pytest.mark.parametrize("growth", [0.02, 3.0])
def test_kick_figures(root, bench, elsewhere, write_wrdata, growth):
    write_kick(bench, write_wrdata, growth)
    result = figures(post(root, KICK, bench, elsewhere))
    assert list(result) == ["kick_ratio", "ringing_first_mv", "ringing_last_mv"]
    assert result["kick_ratio"] == pytest.approx(growth, rel=1e-5)


def test_kick_refusals(root, bench, elsewhere, write_wrdata):
    write_kick(bench, write_wrdata, 0.02, stop=35e-9)
    failed(post(root, KICK, bench, elsewhere), "short")

    write_kick(bench, write_wrdata, 0.02)
    text = (bench / "kick.txt").read_text()
    (bench / "kick.txt").write_text(text[:len(text) // 2])
    failed(post(root, KICK, bench, elsewhere), "ends mid-line")

    write_kick(bench, write_wrdata, 0.02)
    (bench / "kick.txt").write_text((bench / "kick.txt").read_text().replace("v(rfout)", "v(tap)"))
    failed(post(root, KICK, bench, elsewhere), "no column 'v(rfout)'")

    write_kick(bench, write_wrdata, 0.02)
    failed(post(root, KICK[:-1] + ["1e-12"], bench, elsewhere), "exceeds")


# ----------------------------------------------------------------------------
# twotone
# ----------------------------------------------------------------------------

TWOTONE = ["twotone", "--f1", "2.44e9", "--f2", "2.46e9", "--pin", "-30", "--tstart", "10e-9", "--tstop", "60e-9"]


def write_twotone(folder, write_wrdata):
    time = test_twotone.STEP * np.arange(6001)
    parts = [(test_twotone.amplitude_of(power), frequency, 0.0) for power, frequency in
             [(-10, 2.44e9), (-10, 2.46e9), (-70, 2.42e9), (-50, 2.48e9)]]
    write_wrdata(folder / "twotone.txt", {"time": time, "v(rfout)": test_twotone.tones(time, parts),
                                          "i(vcore)": np.full(time.size, -4.5e-3)})


def test_twotone_figures(root, bench, elsewhere, write_wrdata):
    write_twotone(bench, write_wrdata)
    result = figures(post(root, TWOTONE + ["--core", "i(vcore)"], bench, elsewhere))
    assert list(result) == ["iip3_dbm", "p_fund_dbm", "p_im3_dbm", "core_ma"]
    assert result["iip3_dbm"] == pytest.approx(-10.0, abs=1e-4)
    assert result["p_fund_dbm"] == pytest.approx(-10.0, abs=1e-4)
    assert result["p_im3_dbm"] == pytest.approx(-50.0, abs=1e-4)
    assert result["core_ma"] == pytest.approx(4.5, abs=1e-6)


def test_twotone_refusals(root, bench, elsewhere, write_wrdata):
    write_twotone(bench, write_wrdata)
    failed(post(root, TWOTONE, bench, elsewhere), "no column 'core_i'")
    short = TWOTONE[:-1] + ["59e-9", "--core", "i(vcore)"]
    failed(post(root, short, bench, elsewhere), "beat periods")

    run = post(root, TWOTONE[:-2], bench, elsewhere)
    assert run.returncode != 0 and run.stdout == "" and "--tstop" in run.stderr


# ----------------------------------------------------------------------------
# powerup
# ----------------------------------------------------------------------------

POWERUP = ["powerup", "--quiet-start", "4e-6", "--quiet-stop", "10e-6", "--tone-start", "10.05e-6",
           "--tone-stop", "10.1e-6", "--freq", "2.44e9", "--amplitude", "0.02"]


def test_powerup_figures(root, bench, elsewhere, write_wrdata):
    test_powerup.run(write_wrdata, bench)
    result = figures(post(root, POWERUP, bench, elsewhere))
    assert list(result) == ["gain_db", "power_mw", "settle_us", "core_ma", "points_per_cycle"]
    assert result["gain_db"] == pytest.approx(13.9794, abs=1e-3)
    assert result["power_mw"] == pytest.approx(9.72, abs=1e-3)
    assert result["settle_us"] == pytest.approx(test_powerup.SETTLE_US, abs=0.005)
    assert result["points_per_cycle"] == pytest.approx(40.9836, abs=1e-3)


def test_powerup_refusals(root, bench, elsewhere, write_wrdata):
    test_powerup.run(write_wrdata, bench)
    early = POWERUP.copy()
    early[early.index("--quiet-stop") + 1] = "2.5e-6"
    early[early.index("--quiet-start") + 1] = "1e-6"
    failed(post(root, early, bench, elsewhere), "before the supply settles")

    text = (bench / "powerup.txt").read_text().splitlines(keepends=True)
    (bench / "powerup.txt").write_text("".join(text[:500] + [text[500].replace("e-0", "x-0", 1)] + text[501:]))
    failed(post(root, POWERUP, bench, elsewhere), "is not a number")
