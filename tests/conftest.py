# ----------------------------------------------------------------------------
# conftest.py : shared paths and file writers for the tests
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def root():
    return ROOT


def _write_wrdata(path, columns):
    names = list(columns)
    data = [columns[name] for name in names]
    lines = [" " + "".join(f"{name:<16}" for name in names).rstrip() + "\n"]
    for values in zip(*data):
        lines.append("".join(f"{value: .8e} " for value in values) + "\n")
    path.write_text("".join(lines))
    return path


@pytest.fixture
def write_wrdata():
    return _write_wrdata
