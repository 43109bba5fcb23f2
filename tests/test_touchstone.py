# ----------------------------------------------------------------------------
# test_touchstone.py : strict Touchstone reader, good and cut files
# ----------------------------------------------------------------------------

import numpy as np
import pytest
import skrf

from rfmeasure.common import MeasureError
from rfmeasure.touchstone import read_s2p, to_network

GOOD = (1.0e9, 3.0e9, 9)


def test_good_file_matches_columns_and_skrf(cases):
    frequency, s = read_s2p(cases / "fet_good.s2p", *GOOD)
    raw = np.loadtxt(cases / "fet_good.s2p", comments=["!", "#"])

    assert s.shape == (9, 2, 2)
    assert np.array_equal(frequency, np.linspace(1.0e9, 3.0e9, 9))
    assert np.array_equal(s[:, 0, 0], raw[:, 1] + 1j * raw[:, 2])
    assert np.array_equal(s[:, 1, 0], raw[:, 3] + 1j * raw[:, 4])
    assert np.array_equal(s[:, 0, 1], raw[:, 5] + 1j * raw[:, 6])
    assert np.array_equal(s[:, 1, 1], raw[:, 7] + 1j * raw[:, 8])

    reference = skrf.Network(str(cases / "fet_good.s2p"))
    assert np.allclose(reference.f, frequency)
    assert np.allclose(reference.s, s)
    assert np.allclose(to_network(frequency, s).s, s)


def test_hand_two_port_values(cases):
    frequency, s = read_s2p(cases / "unilateral_amp.s2p", 2.38e9, 2.50e9, 13)
    assert frequency.size == 13
    assert np.all(s[:, 0, 0] == 0.5)
    assert np.all(s[:, 1, 0] == 4j)
    assert np.all(s[:, 0, 1] == -0.025j)
    assert np.all(s[:, 1, 1] == 0.6)


# ----------------------------------------------------------------------------
# Cut files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, reason", [
    ("cut_mid_line.s2p",      "ends mid-line"),
    ("cut_line_boundary.s2p", "holds 6 points, expected 9"),
    ("repeated_line.s2p",     "does not rise"),
    ("wrong_unit.s2p",        "starts at 1.000000e\\+00 Hz"),
])
def test_cut_files_fail(cases, name, reason):
    with pytest.raises(MeasureError, match=reason):
        read_s2p(cases / name, *GOOD)


def test_every_cut_of_the_good_file_fails(cases, tmp_path):
    text = (cases / "fet_good.s2p").read_text()
    cut = tmp_path / "cut.s2p"
    for length in range(len(text)):
        cut.write_text(text[:length])
        with pytest.raises(MeasureError):
            read_s2p(cut, *GOOD)
    cut.write_text(text)
    read_s2p(cut, *GOOD)


# ----------------------------------------------------------------------------
# Malformed content
# ----------------------------------------------------------------------------

def edited(cases, tmp_path, old, new):
    text = (cases / "fet_good.s2p").read_text()
    assert old in text
    path = tmp_path / "edited.s2p"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("option", ["#  hz   s  ri r   50", "#HZ S RI R 50"])
def test_option_line_case_and_spacing(cases, tmp_path, option):
    read_s2p(edited(cases, tmp_path, "# Hz S RI R 50", option), *GOOD)


@pytest.mark.parametrize("option", [
    "# GHz S RI R 50", "# Hz S MA R 50", "# Hz S DB R 50", "# Hz Y RI R 50",
    "# Hz S RI R 75", "# Hz S RI", "# Hz S RI R 50 60",
])
def test_option_line_rejected(cases, tmp_path, option):
    with pytest.raises(MeasureError, match="option line"):
        read_s2p(edited(cases, tmp_path, "# Hz S RI R 50", option), *GOOD)


def test_missing_and_repeated_option_line(cases, tmp_path):
    with pytest.raises(MeasureError, match="data before the option line"):
        read_s2p(edited(cases, tmp_path, "# Hz S RI R 50\n", ""), *GOOD)
    with pytest.raises(MeasureError, match="second option line"):
        read_s2p(edited(cases, tmp_path, "# Hz S RI R 50\n", "# Hz S RI R 50\n# Hz S RI R 50\n"), *GOOD)


def test_split_and_long_rows(cases, tmp_path):
    with pytest.raises(MeasureError, match="5 numbers"):
        read_s2p(edited(cases, tmp_path, "  1.140008e-03", "\n  1.140008e-03"), *GOOD)
    with pytest.raises(MeasureError, match="10 numbers"):
        read_s2p(edited(cases, tmp_path, "-5.686723e-02", "-5.686723e-02  1.0"), *GOOD)


@pytest.mark.parametrize("token", ["nan", "-nan", "inf", "-inf", "1e999", "0x10", "1.2.3", "1_0"])
def test_bad_numbers(cases, tmp_path, token):
    with pytest.raises(MeasureError):
        read_s2p(edited(cases, tmp_path, "-3.603595e+00", token), *GOOD)


def test_expected_grid(cases):
    with pytest.raises(MeasureError, match="expected 10"):
        read_s2p(cases / "fet_good.s2p", 1.0e9, 3.0e9, 10)
    with pytest.raises(MeasureError, match="starts at"):
        read_s2p(cases / "fet_good.s2p", 0.9e9, 3.0e9, 9)
    with pytest.raises(MeasureError, match="stops at"):
        read_s2p(cases / "fet_good.s2p", 1.0e9, 3.1e9, 9)


def test_missing_and_empty_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_s2p(tmp_path / "absent.s2p", *GOOD)
    (tmp_path / "empty.s2p").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_s2p(tmp_path / "empty.s2p", *GOOD)
