# ----------------------------------------------------------------------------
# wrdata.py : reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

import numpy as np

from rfmeasure.common import MeasureError, parse_number, read_lines


def read_table(path, scale):
    lines = read_lines(path)
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != scale:
        raise MeasureError(f"{path}: first column must be '{scale}', header is '{lines[0].strip()}'")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in '{lines[0].strip()}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            continue
        where = f"{path}, line {number}"
        if len(tokens) != len(names):
            raise MeasureError(f"{where}: {len(tokens)} numbers under {len(names)} names")
        rows.append([parse_number(token, where) for token in tokens])
    if not rows:
        raise MeasureError(f"{path} holds no data rows")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        row = int(np.flatnonzero(np.diff(data[:, 0]) <= 0)[0]) + 1
        raise MeasureError(f"{path}: {scale} does not rise at data row {row + 1}")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column '{name}', the table has {', '.join(table)}") from None
