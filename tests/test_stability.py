# ----------------------------------------------------------------------------
# test_stability.py : K, |Delta|, S21 and S11 against hand values
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from rfmeasure import stability
from rfmeasure.common import MeasureError
from rfmeasure.touchstone import read_s2p


@pytest.fixture
def hand(cases):
    return read_s2p(cases / "unilateral_amp.s2p", 2.38e9, 2.50e9, 13)


def two_port(s11, s21, s12, s22):
    s = np.empty((len(s11), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


# ----------------------------------------------------------------------------
# Hand-worked two-port
# ----------------------------------------------------------------------------

def test_hand_k_and_delta(hand):
    frequency, s = hand
    assert np.allclose(stability.rollett_k(s), 2.15, rtol=1e-9)
    assert np.allclose(stability.delta(s), 0.2, rtol=1e-9)
    k_min, delta_max = stability.worst_stability(frequency, s, 2.38e9, 2.50e9)
    assert k_min == pytest.approx(2.15, rel=1e-9)
    assert delta_max == pytest.approx(0.2, rel=1e-9)


def test_hand_s21_and_s11(hand):
    frequency, s = hand
    assert stability.s21_db(frequency, s, 2.44e9) == pytest.approx(12.0412, abs=1e-4)
    assert stability.s11_max_db(frequency, s) == pytest.approx(-6.0206, abs=1e-4)


def test_hand_stability_circle(hand):
    centre, radius = stability.input_stability_circle(hand[1])
    assert np.allclose(centre, 0.38 / 0.21, rtol=1e-9)
    assert np.allclose(radius, 0.1 / 0.21, rtol=1e-9)
    assert np.all(np.abs(centre) - radius > 1)


def test_circle_of_a_rotated_s11():
    # Complex centre, so a missing conjugate shows
    s = two_port([0.5j], [4j], [-0.025j], [0.6])
    determinant = 0.5j * 0.6 - 0.1
    expected = np.conj(0.5j - determinant * 0.6) / (0.25 - abs(determinant) ** 2)
    centre, radius = stability.input_stability_circle(s)
    assert centre[0] == pytest.approx(expected, rel=1e-12)
    assert radius[0] == pytest.approx(0.1 / (0.25 - abs(determinant) ** 2), rel=1e-12)


# ----------------------------------------------------------------------------
# Worst over a band, both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_worst_k_and_delta_both_orders(order):
    frequency = np.array([1e9, 2e9, 3e9, 4e9])
    s11 = np.array([0.5, 0.5, 0.3, 0.9])
    s = two_port(s11[order], np.full(4, 4j), np.full(4, -0.025j), np.full(4, 0.6))
    k = stability.rollett_k(s)
    magnitude = stability.delta(s)
    k_min, delta_max = stability.worst_stability(frequency, s, 1e9, 4e9)
    assert k_min == pytest.approx(k.min())
    assert delta_max == pytest.approx(magnitude.max())
    assert k_min == pytest.approx((1 - 0.81 - 0.36 + (0.54 - 0.1) ** 2) / 0.2)
    assert delta_max == pytest.approx(0.44)


def test_worst_ignores_points_outside_the_band():
    frequency = np.array([1e9, 2e9, 3e9, 4e9])
    s = two_port(np.array([0.9, 0.5, 0.5, 0.9]), np.full(4, 4j), np.full(4, -0.025j), np.full(4, 0.6))
    k_min, delta_max = stability.worst_stability(frequency, s, 2e9, 3e9)
    assert k_min == pytest.approx(2.15)
    assert delta_max == pytest.approx(0.2)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_s11_max_both_orders_and_band_edges(order):
    frequency = 2.38e9 + 10e6 * np.arange(13)
    s11 = np.full(13, 0.1)
    s11[[2, 10]] = [0.2, 0.4]
    s11[[0, 12]] = 0.9
    s = two_port(s11[order], np.full(13, 4j), np.full(13, -0.025j), np.full(13, 0.95))
    assert stability.s11_max_db(frequency, s) == pytest.approx(20 * np.log10(0.4))


def test_bench_grid_holds_the_band_and_centre():
    frequency = np.linspace(0.1e9, 10e9, 991)
    s = two_port(np.full(991, 0.5), np.full(991, 4j), np.full(991, -0.025j), np.full(991, 0.6))
    assert stability.s21_db(frequency, s, 2.44e9) == pytest.approx(12.0412, abs=1e-4)
    assert stability.s11_max_db(frequency, s) == pytest.approx(-6.0206, abs=1e-4)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_off_grid_frequency_fails(hand):
    with pytest.raises(MeasureError, match="not a point"):
        stability.s21_db(*hand, 2.445e9)


def test_thin_band_fails(hand):
    frequency, s = hand
    with pytest.raises(MeasureError, match="holds 5 grid points"):
        stability.s11_max_db(frequency[::2], s[::2])


def test_empty_band_fails(hand):
    with pytest.raises(MeasureError, match="holds 0 grid points"):
        stability.worst_stability(*hand, 3e9, 4e9)


def test_unilateral_two_port_has_no_k():
    with pytest.raises(MeasureError, match="undefined"):
        stability.rollett_k(two_port([0.5], [4j], [0], [0.6]))


def test_dead_s21_fails():
    with pytest.raises(MeasureError):
        stability.s21_db(np.array([2.44e9]), two_port([0.5], [0], [0.1], [0.6]), 2.44e9)


# ----------------------------------------------------------------------------
# Library figures against closed forms
# ----------------------------------------------------------------------------

def test_fet_against_closed_forms(cases):
    # Complex terms that move with frequency, so a conjugate or port slip shows
    frequency, s = read_s2p(cases / "fet_good.s2p", 1.0e9, 3.0e9, 9)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    determinant = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(determinant) ** 2) / (2 * abs(s12 * s21))
    denominator = abs(s11) ** 2 - abs(determinant) ** 2
    assert np.allclose(stability.rollett_k(s), k, rtol=1e-12, atol=0)
    assert np.allclose(stability.delta(s), abs(determinant), rtol=1e-12, atol=0)

    centre, radius = stability.input_stability_circle(s)
    assert np.allclose(centre, np.conj(s11 - determinant * np.conj(s22)) / denominator, rtol=1e-10, atol=0)
    assert np.allclose(radius, abs(s12 * s21 / denominator), rtol=1e-10, atol=0)


def test_circle_through_three_points():
    centre, radius = stability.circle_through(np.array([3 + 2j]), np.array([1 + 4j]), np.array([-1 + 2j]))
    assert centre[0] == pytest.approx(1 + 2j, abs=1e-12)
    assert radius[0] == pytest.approx(2.0, abs=1e-12)


def test_unilateral_circle_is_a_point():
    # With S12 zero the circle shrinks onto 1 / S11
    centre, radius = stability.input_stability_circle(two_port([0.5], [4j], [0], [0.6]))
    assert centre[0] == pytest.approx(2.0, rel=1e-12)
    assert radius[0] == 0


# ----------------------------------------------------------------------------
# Refusals of the library path
# ----------------------------------------------------------------------------

def test_circle_as_a_line_fails():
    # |Delta| = |S12 S21| = 0.5 = |S11| with S22 zero
    with pytest.raises(MeasureError, match="line"):
        stability.input_stability_circle(two_port([0.5], [5.0], [0.1], [0.0]))


def test_zero_loop_inside_a_band_fails():
    frequency = np.array([1e9, 2e9, 3e9])
    s = two_port(np.full(3, 0.5), np.full(3, 4j), np.array([-0.025j, 0, -0.025j]), np.full(3, 0.6))
    with pytest.raises(MeasureError, match="undefined"):
        stability.worst_stability(frequency, s, 1e9, 3e9)


@pytest.mark.parametrize("figure", [stability.rollett_k, stability.delta, stability.input_stability_circle])
def test_garbled_s_fails(figure):
    with pytest.raises(MeasureError, match="non-finite"):
        figure(two_port([0.5], [np.nan], [-0.025j], [0.6]))
    with pytest.raises(MeasureError, match="not a two-port"):
        figure(np.full((2, 2), 0.5))
    with pytest.raises(MeasureError, match="not a two-port"):
        figure(np.full((4, 3, 3), 0.5))
    with pytest.raises(MeasureError, match="not a two-port"):
        figure(np.empty((0, 2, 2)))
