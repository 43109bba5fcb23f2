# ----------------------------------------------------------------------------
# test_plots.py : IIP3 and P1dB of the linearity plot
# ----------------------------------------------------------------------------

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from rfmeasure.common import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "runs" / "plots.py"


@pytest.fixture(scope="module")
def plots():
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cubic_rows(gain, intercept, pin):
    # y = a1 x + a3 x^3 with a3 < 0. With u the input over IIP3 in power,
    # one tone gives a1 x (1 - u), each of two tones a1 x (1 - 3 u) and IM3 a1 x u.
    u = 10 ** ((pin - intercept) / 10)
    return np.column_stack([pin,
                            pin + gain + 20 * np.log10(1 - u),
                            pin + gain + 20 * np.log10(1 - 3 * u),
                            pin + gain + 20 * np.log10(u)])


def write_csv(path, rows, header="pin_dbm,single_out_dbm,fund_out_dbm,im3_out_dbm"):
    lines = [header] + [",".join(f"{value:.6f}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Known cubics
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gain, intercept", [(14.0, 0.0), (14.0, 3.0), (10.0, -6.0)])
def test_cubic_gives_its_iip3_and_p1db(plots, tmp_path, gain, intercept):
    pin = np.arange(intercept - 40, intercept - 7.5, 1.0)
    table = plots.read_linearity(write_csv(tmp_path / "cubic.csv", cubic_rows(gain, intercept, pin)))

    found, fitted_gain, third = plots.iip3(table)
    assert found == pytest.approx(intercept, abs=0.02)
    assert fitted_gain == pytest.approx(gain, abs=0.02)
    assert third == pytest.approx(gain - 2 * intercept, abs=0.05)

    # 1 - u = 10^(-1/20) puts P1dB 9.64 dB under IIP3
    compression, single_gain = plots.p1db(table)
    expected = intercept + 10 * math.log10(1 - 10 ** (-1 / 20))
    assert expected == pytest.approx(intercept - 9.64, abs=0.01)
    assert compression == pytest.approx(expected, abs=0.05)
    assert single_gain == pytest.approx(gain, abs=0.02)


def test_exchanged_columns_fail(plots, tmp_path):
    # Fundamental and IM3 columns exchanged give no slope-3 line
    rows = cubic_rows(14.0, 0.0, np.arange(-40.0, -7.5, 1.0))[:, [0, 1, 3, 2]]
    table = plots.read_linearity(write_csv(tmp_path / "swapped.csv", rows))
    with pytest.raises(MeasureError, match="slope"):
        plots.iip3(table)


def test_input_that_starts_compressed_fails(plots, tmp_path):
    table = plots.read_linearity(write_csv(tmp_path / "late.csv", cubic_rows(14.0, 0.0, np.arange(-20.0, -7.5, 1.0))))
    with pytest.raises(MeasureError, match="small enough"):
        plots.iip3(table)


def test_no_compression_in_range_fails(plots, tmp_path):
    table = plots.read_linearity(write_csv(tmp_path / "short.csv", cubic_rows(14.0, 0.0, np.arange(-40.0, -19.5, 1.0))))
    with pytest.raises(MeasureError, match="above the last input"):
        plots.p1db(table)


# ----------------------------------------------------------------------------
# Missing and garbled tables
# ----------------------------------------------------------------------------

def test_missing_csv_fails(plots, tmp_path, capsys):
    with pytest.raises(MeasureError, match="make linearity"):
        plots.read_linearity(tmp_path / "absent.csv")
    assert plots.main(["--no-run", "--linearity", str(tmp_path / "absent.csv")]) == 1
    assert "absent.csv is missing" in capsys.readouterr().err


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("im3_out_dbm", "im3_dbm"), "header"),
    (lambda text: text.replace("-40.000000,", "-40.000000,,", 1), "5 values"),
    (lambda text: re.sub(r"^(-30\.000000,)[^,]+", r"\1nan", text, flags=re.M), "non-finite"),
    (lambda text: text.replace("-25.000000,", "-25.0x,", 1), "not a number"),
    (lambda text: text.replace("-25.000000,", "-35.000000,", 1), "does not rise"),
    (lambda text: text[:-5], "ends mid-line"),
    (lambda text: text.splitlines(keepends=True)[0], "holds 0 rows"),
    (lambda text: "", "empty"),
])
def test_garbled_csv_fails(plots, tmp_path, edit, reason):
    good = write_csv(tmp_path / "good.csv", cubic_rows(14.0, 0.0, np.arange(-40.0, -7.5, 1.0)))
    plots.read_linearity(good)
    bad = tmp_path / "bad.csv"
    bad.write_text(edit(good.read_text()))
    with pytest.raises(MeasureError, match=reason):
        plots.read_linearity(bad)


# ----------------------------------------------------------------------------
# Runs and bench files
# ----------------------------------------------------------------------------

def test_every_corner_must_print_figures(plots):
    good = "noise tt_027C_1v80: nf_db=2.0313\nnoise ss_105C_1v62: nf_db=2.7633\n"
    plots.check_corners("noise", ["tt_027C_1v80", "ss_105C_1v62"], good)
    with pytest.raises(MeasureError, match="no line for the corner"):
        plots.check_corners("noise", ["tt_027C_1v80", "ff_n40C_1v98"], good)
    with pytest.raises(MeasureError, match="ngspice failed"):
        plots.check_corners("noise", ["tt_027C_1v80"], "noise tt_027C_1v80: ngspice failed at tt_027C_1v80\n")
    with pytest.raises(MeasureError, match="none"):
        plots.check_corners("noise", ["tt_027C_1v80"], "noise tt_027C_1v80: nf_db=none\n")
    with pytest.raises(MeasureError, match="nan"):
        plots.check_corners("noise", ["tt_027C_1v80"], "noise tt_027C_1v80: nf_db=nan\n")


def test_noise_figure_over_the_grid(plots, tmp_path, monkeypatch, write_wrdata):
    monkeypatch.setattr(plots, "RUN_DIR", tmp_path)
    frequency = np.linspace(2.2e9, 2.7e9, 51)

    # inoise^2 of k times 4 k T0 Rs gives F = 1 + k
    source = 4 * 1.380649e-23 * 290 * 50
    ratio = 1 + (frequency - 2.44e9) / 1e9
    for corner in plots.CORNERS:
        folder = tmp_path / "noise" / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        write_wrdata(folder / "noise.txt", {"frequency": frequency, "inoise_spectrum": np.sqrt(ratio * source),
                                            "onoise_spectrum": np.ones(51)})
    data = plots.load_noise()
    grid, nf = data["tt_027C_1v80"]
    assert np.allclose(nf, 10 * np.log10(1 + ratio), atol=1e-6)
    assert nf[24] == pytest.approx(10 * np.log10(2.0), abs=1e-6)

    write_wrdata(tmp_path / "noise" / "spec" / "noise" / "ff_n40C_1v98" / "noise.txt",
                 {"frequency": np.array([2.44e9]), "inoise_spectrum": np.array([1e-9]),
                  "onoise_spectrum": np.array([1.0])})
    with pytest.raises(MeasureError, match="expected 51"):
        plots.load_noise()

    (tmp_path / "noise" / "spec" / "noise" / "ff_n40C_1v98" / "noise.txt").unlink()
    with pytest.raises(FileNotFoundError):
        plots.load_noise()
