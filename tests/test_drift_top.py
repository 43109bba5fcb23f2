# ----------------------------------------------------------------------------
# test_drift_top.py : drift bench's written-out top against lna.spice
# ----------------------------------------------------------------------------

import re

import pytest


def element_lines(text):
    # continuation lines joined, comments and blank lines dropped, white space folded
    text = re.sub(r"\n\+", " ", text)
    return [" ".join(line.split()) for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith(("*", "."))]


def top_cell(text):
    body = re.search(r"^\.subckt lna rfin rfout vdd vss_in vss\n(.*?)^\.ends", text, re.M | re.S)
    if body is None:
        raise AssertionError("no subcircuit lna in circuit/lna.spice")
    return [re.sub(r"(?<=\s)vss(_in)?(?=\s|$)", "0", line) for line in element_lines(body[1])]


def test_drift_bench_holds_the_top_cell(root):
    top = top_cell((root / "circuit" / "lna.spice").read_text())
    bench = element_lines((root / "benches" / "drift.sp").read_text())
    assert len(top) == 8
    assert [line for line in top if line not in bench] == []
    assert not any(line.split()[-1] == "lna" for line in bench)


def test_a_changed_top_cell_is_seen(root):
    text = re.sub(r"(xtank\s+drain\s+rfout\s+)vdd", r"\1vss", (root / "circuit" / "lna.spice").read_text())
    top = top_cell(text)
    bench = element_lines((root / "benches" / "drift.sp").read_text())
    assert [line for line in top if line not in bench] == ["xtank drain rfout 0 0 lna_tank"]


def test_missing_top_cell_fails():
    with pytest.raises(AssertionError):
        top_cell("* nothing here\n")
