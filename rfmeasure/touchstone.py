# ----------------------------------------------------------------------------
# touchstone.py : strict two-port Touchstone reader
# ----------------------------------------------------------------------------

import numpy as np
import skrf

from rfmeasure.common import MeasureError, parse_number, read_lines

OPTION_LINE = ["hz", "s", "ri", "r", "50"]


def read_s2p(path, start, stop, points):
    lines = read_lines(path)
    option_seen = False
    rows = []

    # Rows and option line
    for number, text in enumerate(lines, start=1):
        line = text.split("!", 1)[0].strip()
        if not line:
            continue
        where = f"{path}, line {number}"
        if line.startswith("#"):
            if option_seen:
                raise MeasureError(f"{where}: second option line")
            if line[1:].lower().split() != OPTION_LINE:
                raise MeasureError(f"{where}: option line '{line}' is not '# Hz S RI R 50'")
            option_seen = True
            continue
        if not option_seen:
            raise MeasureError(f"{where}: data before the option line")
        tokens = line.split()
        if len(tokens) != 9:
            raise MeasureError(f"{where}: {len(tokens)} numbers, a two-port row holds 9")
        rows.append([parse_number(token, where) for token in tokens])
    if not option_seen:
        raise MeasureError(f"{path} has no option line")
    if not rows:
        raise MeasureError(f"{path} holds no data rows")

    # Frequency grid
    data = np.array(rows)
    frequency = data[:, 0]
    falls = np.flatnonzero(np.diff(frequency) <= 0)
    if falls.size:
        row = int(falls[0]) + 1
        raise MeasureError(
            f"{path}: frequency {frequency[row]:.6e} Hz at data row {row + 1} "
            f"does not rise past {frequency[row - 1]:.6e} Hz")
    if frequency.size != points:
        raise MeasureError(f"{path} holds {frequency.size} points, expected {points}")
    if not np.isclose(frequency[0], start, rtol=1e-6, atol=0):
        raise MeasureError(f"{path} starts at {frequency[0]:.6e} Hz, expected {start:.6e} Hz")
    if not np.isclose(frequency[-1], stop, rtol=1e-6, atol=0):
        raise MeasureError(f"{path} stops at {frequency[-1]:.6e} Hz, expected {stop:.6e} Hz")

    # Two-port rows are ordered S11 S21 S12 S22, unlike every other port count.
    pairs = data[:, 1::2] + 1j * data[:, 2::2]
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = pairs[:, 0]
    s[:, 1, 0] = pairs[:, 1]
    s[:, 0, 1] = pairs[:, 2]
    s[:, 1, 1] = pairs[:, 3]
    return frequency, s


def to_network(frequency, s, name=""):
    grid = skrf.Frequency.from_f(frequency, unit="hz")
    return skrf.Network(frequency=grid, s=s, z0=50, name=name)
