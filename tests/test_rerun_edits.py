# ----------------------------------------------------------------------------
# test_rerun_edits.py : gate estimates, finger selection and run readers
# ----------------------------------------------------------------------------

import re

import pytest

from runs.rerun import (M1, M2, RunError, bypass_fingers, core_netlist, gate_resistance, post_figures,
                        resistance_level, signoff_values, with_gate_series)


HALF_A = "net_125_665_44_21"
HALF_B = "net_7_575_44_43"


def device_lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith(("x", "X"))}


def full_core(cases):
    # M1's and M2's four fingers become 320 each, and the two bypass fingers 120
    text = re.sub(r"\n\+", " ", (cases / "runs" / "extracted_core.spice").read_text())
    copies = {f"X{index}": 80 for index in range(8)} | {"X8": 60, "X9": 60}
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        for copy in range(copies.get(name, 1)):
            lines.append(line.replace(name, f"{name}_{copy}", 1) if name in copies else line)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def test_gate_resistance_by_hand():
    # (48.2 x 1.5 / 0.45 + 152) / 320 and (55.8 x 1.5 / 0.45 + 252) / 320
    assert gate_resistance("typical") == pytest.approx(0.977083, rel=1e-5)
    assert gate_resistance("high") == pytest.approx(1.36875, rel=1e-5)


def test_only_the_high_corner_takes_high_values():
    assert resistance_level({"res": "high"}) == "high"
    assert resistance_level({"res": "low"}) == "typical"
    assert resistance_level({}) == "typical"


# ----------------------------------------------------------------------------
# Finger selection on an extracted-style netlist
# ----------------------------------------------------------------------------

def test_input_device_fingers_move_behind_the_resistor(cases):
    text = (cases / "runs" / "extracted_core.spice").read_text()
    edited, placed = with_gate_series(text, M1, 0.977, fingers=4)
    lines = device_lines(edited)
    assert [name for name, fields in lines.items() if fields[2] == "m1_gates"] == ["X0", "X1", "X2", "X3"]
    assert lines["X13"][1] == "rfg" and lines["X14"][2] == "rfg"
    assert "rgate_m1 rfg m1_gates 0.977" in edited.splitlines()
    assert "C0 rfg xcore_mid 28f" in edited.splitlines()
    assert placed == "4 device lines in lna_core"

    # the resistor sits inside lna_core, ahead of its .ends
    body = edited.split(".ends lna_core")[0]
    assert "rgate_m1" in body


def test_bypass_and_replica_keep_their_gates(cases):
    text = (cases / "runs" / "extracted_core.spice").read_text()
    edited, _ = with_gate_series(text, M2, 1.369, 2e-11, fingers=4)
    lines = device_lines(edited)
    assert [name for name, fields in lines.items() if fields[2] == "m2_gates"] == ["X4", "X5", "X6", "X7"]
    assert [lines[name][2] for name in ("X8", "X9", "X10")] == [HALF_A, HALF_B, "vcas"]
    assert "lgate_m2 vcas m2_path 2e-11" in edited.splitlines()
    assert "rgate_m2 m2_path m2_gates 1.369" in edited.splitlines()


def test_both_devices_in_turn(cases):
    text = (cases / "runs" / "extracted_core.spice").read_text()
    edited, _ = with_gate_series(text, M1, 1.0, fingers=4)
    edited, _ = with_gate_series(edited, M2, 1.0, fingers=4)
    gates = [fields[2] for fields in device_lines(edited).values()]
    assert gates.count("m1_gates") == 4 and gates.count("m2_gates") == 4


def test_schematic_counts_fingers_by_nf(cases):
    text = (cases / "runs" / "schematic_core.spice").read_text()
    edited, placed = with_gate_series(text, M2, 1.0)
    lines = device_lines(edited)
    assert lines["xm2"][2] == "m2_gates" and lines["xcba"][2] == "vcas_a" and lines["xm1"][2] == "rfg"
    assert placed == "1 device line in cascode_core"


def test_wrong_finger_count_fails(cases):
    text = (cases / "runs" / "extracted_core.spice").read_text()
    with pytest.raises(ValueError, match="found 4 fingers of M1"):
        with_gate_series(text, M1, 1.0)
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("X2 "))
    with pytest.raises(ValueError, match="found 3 fingers of M1"):
        with_gate_series(missing, M1, 1.0, fingers=4)


def test_other_finger_geometry_fails(cases):
    text = (cases / "runs" / "extracted_core.spice").read_text()
    wide = text.replace("X0 xcore_mid rfg deg vss_in sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 "
                        "ps=1.83 w=1.5", "X0 xcore_mid rfg deg vss_in sky130_fd_pr__nfet_01v8 ad=0.2475 "
                        "pd=1.83 as=0.2475 ps=1.83 w=3")
    assert wide != text
    with pytest.raises(ValueError, match="finger of 3 x 0.15 um"):
        with_gate_series(wide, M1, 1.0, fingers=4)


def test_garbled_netlists_fail(cases):
    text = (cases / "runs" / "extracted_core.spice").read_text()
    with pytest.raises(ValueError, match="has no .ends"):
        with_gate_series(text.replace(".ends cgm_bias", ""), M1, 1.0, fingers=4)
    with pytest.raises(ValueError, match="found 0 fingers"):
        with_gate_series("", M1, 1.0, fingers=4)
    with pytest.raises(ValueError, match="cannot read w, l and nf"):
        with_gate_series(text.replace("w=1.5 l=0.15\nX1", "w=1.5 l=short\nX1"), M1, 1.0, fingers=4)


# ----------------------------------------------------------------------------
# Full-size core
# ----------------------------------------------------------------------------

def test_full_core_has_320_fingers_each(cases):
    text = full_core(cases)
    edited, m1_placed = with_gate_series(text, M1, 0.977)
    edited, m2_placed = with_gate_series(edited, M2, 0.977, 1e-11)
    assert m1_placed == m2_placed == "320 device lines in lna_core"
    assert bypass_fingers(edited) == {HALF_A: 60, HALF_B: 60}
    gates = [line.split()[2] for line in edited.splitlines() if "nfet_01v8" in line]
    assert gates.count("m1_gates") == 320 and gates.count("m2_gates") == 320
    assert gates.count("vcas") == 1


def test_full_core_one_finger_short_fails(cases):
    text = full_core(cases)
    short = "\n".join(line for line in text.splitlines() if not line.startswith("X5_79 "))
    with pytest.raises(ValueError, match="found 319 fingers of M2"):
        with_gate_series(short, M2, 0.977)
    extra = next(line for line in text.splitlines() if line.startswith("X0_0 ")).replace("X0_0", "X0_extra")
    with pytest.raises(ValueError, match="found 321 fingers of M1"):
        with_gate_series(text.replace(".ends lna_core", f"{extra}\n.ends lna_core"), M1, 0.977)


# ----------------------------------------------------------------------------
# Bypass
# ----------------------------------------------------------------------------

def test_bypass_fingers_are_counted_by_gate_net(cases):
    text = (cases / "runs" / "extracted_core.spice").read_text()
    assert bypass_fingers(text, expected=2) == {HALF_A: 1, HALF_B: 1}
    assert bypass_fingers((cases / "runs" / "schematic_core.spice").read_text()) == {"vcas_a": 60, "vcas_b": 60}

    # a dummy of the bypass's size has its gate on vss_in
    dummy = "X17 vss_in vss_in vss_in vss_in sky130_fd_pr__nfet_01v8 w=5 l=1\n.ends lna_core"
    assert bypass_fingers(text.replace(".ends lna_core", dummy), expected=2) == {HALF_A: 1, HALF_B: 1}


def test_bypass_missing_finger_fails(cases):
    with pytest.raises(ValueError, match="found 2 bypass fingers"):
        bypass_fingers((cases / "runs" / "extracted_core.spice").read_text())
    short = "\n".join(line for line in full_core(cases).splitlines() if not line.startswith("X9_59 "))
    with pytest.raises(ValueError, match="found 119 bypass fingers"):
        bypass_fingers(short)


@pytest.mark.parametrize("gate", ["vcas", "m2_gates"])
def test_bypass_finger_on_the_cascode_gates_fails(cases, gate):
    text = (cases / "runs" / "extracted_core.spice").read_text()
    edited, _ = with_gate_series(text, M2, 1.369, 2e-10, fingers=4)
    moved = edited.replace(f"X9 vss_in {HALF_B} vss_in", f"X9 vss_in {gate} vss_in")
    assert moved != edited
    with pytest.raises(ValueError, match=f"bypass finger has its gate on {gate},"):
        bypass_fingers(moved, expected=2)


def test_bypass_finger_of_another_size_fails(cases):
    text = (cases / "runs" / "extracted_core.spice").read_text()
    short = text.replace("w=5 l=1\nX9", "w=5 l=0.5\nX9")
    with pytest.raises(ValueError, match="bypass finger is 5 x 0.5 um"):
        bypass_fingers(short, expected=2)
    narrow = text.replace("w=5 l=1\nX10", "w=2.5 l=1\nX10")
    with pytest.raises(ValueError, match="bypass finger is 2.5 x 1 um"):
        bypass_fingers(narrow, expected=2)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def test_values_map_rows_to_figures(cases):
    values = signoff_values(cases / "runs" / "values_good")
    assert values[("tt_027C_1v80", (("coil_coupling", 0.05),))] == {"sparam.s21_db": 14.3278,
                                                                     "sparam.k_min": 1.13514}
    assert values[("tt_027C_1v80", (("coil_coupling", 0.0),))] == {"sparam.s21_db": 14.2423}
    assert values[("ff_n40C_1v98", ())] == {"noise.nf_db": 1.373}


def test_cells_tell_the_core_netlist(cases):
    assert core_netlist(cases / "runs" / "cells_extracted") == "extracted"
    assert core_netlist(cases / "runs" / "values_good") == "schematic"
    for case in ["cells_mixed", "values_garbled"]:
        with pytest.raises(RunError):
            core_netlist(cases / "runs" / case)


@pytest.mark.parametrize("case", ["values_garbled", "values_unknown_row", "absent"])
def test_bad_values_fail(cases, case):
    with pytest.raises((RunError, OSError)):
        signoff_values(cases / "runs" / case)


def test_post_figures_are_read_strictly():
    assert post_figures("s21_db = 14.2423\nk_min = 8.23335\n", "here") == {"s21_db": 14.2423, "k_min": 8.23335}
    for text in ["", "s21_db = 14.2\nWarning: something\n", "k_min = nan\n", "k_min = fast\n"]:
        with pytest.raises(RunError):
            post_figures(text, "here")
