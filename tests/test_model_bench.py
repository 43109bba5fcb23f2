# ----------------------------------------------------------------------------
# test_model_bench.py : model bench's block decks and environment
# ----------------------------------------------------------------------------

import re
import subprocess
import sys

import pytest

from rfmeasure import model_bench

TOP_ONLY = {"input_stage": {"xtank"}, "input_twotone": {"xtank"}, "bias_settle": {"xtank"}, "tank": set()}


def instances(text):
    return {line.split()[0]: " ".join(line.split()) for line in text.splitlines() if re.match(r"x\w+\s", line)}


def top_instances(root):
    text = (root / "circuit" / "lna.spice").read_text()
    body = re.search(r"^\.subckt lna rfin rfout vdd vss_in vss\n(.*?)^\.ends", text, re.M | re.S)
    assert body, "no subcircuit lna in circuit/lna.spice"
    return {name: re.sub(r"(?<=\s)vss(_in)?(?=\s|$)", "0", line) for name, line in instances(body[1]).items()}


# The blocks are the top cell's own instances, less the tank where the drain
# is held, so the block simulations follow every cell that the LNA uses.
@pytest.mark.parametrize("block", sorted(TOP_ONLY))
def test_block_decks_hold_the_top_cell(root, block):
    top = top_instances(root)
    assert sorted(top) == ["xbias", "xcore", "xinput", "xtank"]
    deck = instances((root / "benches" / "model" / f"{block}.sp").read_text())
    assert deck == {name: line for name, line in top.items() if name not in TOP_ONLY[block]}


def test_whole_lna_deck_instantiates_the_top_cell(root):
    deck = instances((root / "benches" / "model" / "lna_s21.sp").read_text())
    assert deck == {"xdut": "xdut rfin rfout vdd 0 0 lna"}


def test_includes_follow_the_title_line(tmp_path):
    deck = model_bench.write_deck(tmp_path, "tank", "/corner/header.spice", "/corner/cells.spice")
    lines = deck.read_text().splitlines()
    assert lines[0] == "LNA model block, tank"
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert lines[3].endswith("circuit/coil.spice") and lines[4].endswith("circuit/lna.spice")


def test_bench_fails_outside_signoff(root, tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(root)}
    run = subprocess.run([sys.executable, "-m", "rfmeasure.model_bench"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60, env=environment)
    assert run.returncode == 1
    assert "SIGNOFF_DIR is not set" in run.stderr
    assert run.stdout == ""
