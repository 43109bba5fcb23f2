# ----------------------------------------------------------------------------
# stability.py : Rollett K, |Delta|, S21 and S11 figures
# ----------------------------------------------------------------------------

import numpy as np

from rfmeasure.common import MeasureError, band_indices, db20, grid_index

BAND_LOW     = 2.400e9
BAND_HIGH    = 2.484e9
BAND_POINTS  = 9


def _terms(s):
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


def delta(s):
    s11, s12, s21, s22 = _terms(s)
    return np.abs(s11 * s22 - s12 * s21)


def rollett_k(s):
    s11, s12, s21, s22 = _terms(s)
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12 S21 is zero, Rollett K is undefined")
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta(s) ** 2) / (2 * loop)


def worst_stability(frequency, s, low, high):
    inside = band_indices(frequency, low, high)
    return float(np.min(rollett_k(s[inside]))), float(np.max(delta(s[inside])))


def s21_db(frequency, s, target):
    return float(db20(abs(s[grid_index(frequency, target), 1, 0])))


def s11_max_db(frequency, s, low=BAND_LOW, high=BAND_HIGH, min_points=BAND_POINTS):
    inside = band_indices(frequency, low, high, min_points)
    return float(np.max(db20(np.abs(s[inside, 0, 0]))))


def input_stability_circle(s):
    s11, s12, s21, s22 = _terms(s)
    determinant = s11 * s22 - s12 * s21
    denominator = np.abs(s11) ** 2 - np.abs(determinant) ** 2
    if np.any(denominator == 0):
        raise MeasureError("|S11| equals |Delta|, the stability circle is a line")
    centre = np.conj(s11 - determinant * np.conj(s22)) / denominator
    radius = np.abs(s12 * s21) / np.abs(denominator)
    return centre, radius
