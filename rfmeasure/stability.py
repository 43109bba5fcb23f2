# ----------------------------------------------------------------------------
# stability.py : Rollett K, |Delta|, S21 and S11 figures
# ----------------------------------------------------------------------------

import numpy as np
import skrf

from rfmeasure.common import MeasureError, band_indices, db20, grid_index

BAND_LOW       = 2.400e9
BAND_HIGH      = 2.484e9
BAND_POINTS    = 9
Z0             = 50.0
CIRCLE_POINTS  = 181


def network(s):
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or not len(s):
        raise MeasureError(f"S-parameters of shape {s.shape} are not a two-port over frequency")
    if not np.all(np.isfinite(s)):
        raise MeasureError("S-parameters hold a non-finite value")

    # K, Delta and the circles are figures of each point alone, so no grid is given
    return skrf.Network(s=s.astype(complex), z0=Z0)


def delta(s):
    # scikit-rf has no figure for the determinant of S
    return np.abs(np.linalg.det(network(s).s))


def rollett_k(s):
    # scikit-rf returns inf where S12 S21 is zero
    k = network(s).stability
    if not np.all(np.isfinite(k)):
        raise MeasureError("S12 S21 is zero, Rollett K is undefined")
    return k


def worst_stability(frequency, s, low, high):
    inside = band_indices(frequency, low, high)
    return float(np.min(rollett_k(s[inside]))), float(np.max(delta(s[inside])))


def s21_db(frequency, s, target):
    return float(db20(abs(s[grid_index(frequency, target), 1, 0])))


def s11_max_db(frequency, s, low=BAND_LOW, high=BAND_HIGH, min_points=BAND_POINTS):
    inside = band_indices(frequency, low, high, min_points)
    return float(np.max(db20(np.abs(s[inside, 0, 0]))))


# ----------------------------------------------------------------------------
# Input stability circle
# ----------------------------------------------------------------------------

def circle_through(first, second, third):
    # Circumcentre of three points in the complex plane, taken about the third
    a = first - third
    b = second - third
    turn = np.conj(a) * b - a * np.conj(b)
    point = turn == 0
    centre = third + (np.abs(a) ** 2 * b - np.abs(b) ** 2 * a) / np.where(point, 1, turn)

    # A circle of zero radius leaves three equal points
    centre = np.where(point, third, centre)
    return centre, np.abs(first - centre)


def input_stability_circle(s):
    # scikit-rf gives only points on the circle, so the circle is fitted
    # through three of them a third of a turn apart.
    with np.errstate(divide="ignore", invalid="ignore"):
        points = network(s).stability_circle(target_port=0, npoints=CIRCLE_POINTS)
    if not np.all(np.isfinite(points)):
        raise MeasureError("|S11| equals |Delta|, the stability circle is a line")
    step = CIRCLE_POINTS // 3
    return circle_through(points[0], points[step], points[2 * step])
