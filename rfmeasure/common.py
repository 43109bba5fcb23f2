# ----------------------------------------------------------------------------
# common.py : errors, number parsing and grid lookup
# ----------------------------------------------------------------------------

import math
import re
import sys

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NON_FINITE = {"nan", "inf", "infinity"}


class MeasureError(ValueError):
    pass


def read_lines(path):
    # Title comments copy the deck's own bytes, so no encoding is assumed
    with open(path, encoding="latin-1") as stream:
        text = stream.read()
    if not text:
        raise MeasureError(f"{path} is empty")

    # A writer killed mid-row can leave a row that still parses, so the
    # last row must be closed by a newline.
    if not text.endswith("\n"):
        raise MeasureError(f"{path} ends mid-line, so the file is cut")
    return text.splitlines()


def parse_number(token, where):
    if token.lstrip("+-").lower() in NON_FINITE:
        raise MeasureError(f"{where}: non-finite value '{token}'")
    if not NUMBER.fullmatch(token):
        raise MeasureError(f"{where}: '{token}' is not a number")
    value = float(token)
    if not math.isfinite(value):
        raise MeasureError(f"{where}: '{token}' overflows")
    return value


def grid_index(frequency, target):
    matches = np.flatnonzero(np.abs(frequency - target) <= 1e-9 * abs(target))
    if matches.size != 1:
        raise MeasureError(f"{target:.6e} Hz is not a point of the frequency grid")
    return int(matches[0])


def band_indices(frequency, low, high, min_points=1):
    inside = np.flatnonzero((frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9)))
    if inside.size < min_points:
        raise MeasureError(
            f"{low:.6e} to {high:.6e} Hz holds {inside.size} grid points, "
            f"at least {min_points} are needed")
    return inside


def db20(magnitude):
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("magnitude is zero or not finite, no dB value exists")
    return 20 * np.log10(magnitude)


def dbm(amplitude, load):
    if not amplitude > 0:
        raise MeasureError("tone amplitude is zero, no power in dBm exists")
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


# Figures as 'name = value' lines, or a message and exit status 1 when they
# cannot all be computed or one is not finite
def print_figures(label, compute):
    try:
        figures = compute()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
    except Exception as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
