# ----------------------------------------------------------------------------
# test_rerun_edits.py : gate estimates, finger selection and run readers
# ----------------------------------------------------------------------------

import re

import pytest

from runs.rerun import (ISLANDS, M1, M2, RunError, bypass_fingers, core_netlist, divider_bypass, gate_resistance,
                        island_path, line_resistance, post_figures, resistance_level, signoff_values,
                        wiring_resistance, with_gate_series)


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

def test_island_paths_by_hand():
    # finger 48.2 (1.5 / 0.45 + 0.11 / 0.15 + 0.08 / 0.33) + 152 + 9.3 = 369.00, a bar's 8 in parallel 46.125.
    # Lower bar run, feed at the track, contacts 0.96 apart from -2.88 to 3.84:
    # 0.125 / 0.26 x 0.96 (9 + 4 + 1 + 16 + 9 + 4 + 1) / 64 = 0.3173.
    # Upper bar run, contacts from -2.40 to 4.32:
    # 0.125 / 0.26 (0.48 (9 + 25) + 0.96 (4 + 1 + 16 + 9 + 4 + 1)) / 64 = 0.375.
    steps, _ = island_path(M1, "typical")
    assert steps["fingers"] == pytest.approx(46.1248, abs=1e-4)
    assert steps["lower bar run"] == pytest.approx(0.31731, abs=1e-5)
    assert steps["upper bar run"] == pytest.approx(0.375, abs=1e-6)

    # M1: (46.125 + 0.3173 + 4.5 + 3.41 + 0.047 x 0.625 / 0.4) parallel with
    # (46.125 + 0.375 + 4.5 + 3.41 + 0.0734), plus 3.41 / 2
    lower = 46.12477 + 0.31731 + 4.5 + 3.41 + 0.0734375
    upper = 46.12477 + 0.375 + 4.5 + 3.41 + 0.0734375
    assert island_path(M1, "typical")[1] == pytest.approx(lower * upper / (lower + upper) + 1.705, abs=1e-4)

    # M2: the lower bar climbs the track, 4.5 + 2 x 3.41 + 0.047 x 2.05 / 0.4, and
    # the upper bar joins the plate through 23 via 1 cuts
    lower = 46.12477 + 0.31731 + 4.5 + 6.82 + 0.2408750
    upper = 46.12477 + 4.5 / 23
    assert island_path(M2, "typical")[1] == pytest.approx(lower * upper / (lower + upper), abs=1e-4)


def test_strip_resistance_by_hand():
    # 10 squares end to end, then fed in the middle to both ends: 2 x 5 x 0.5^2
    assert line_resistance([(0, 10, 1)], 1.0, [(0, 1), (10, -1)]) == pytest.approx(10.0)
    assert line_resistance([(0, 10, 1)], 1.0, [(5, 1), (0, -0.5), (10, -0.5)]) == pytest.approx(2.5)

    # evenly loaded strip fed at one end tends to a third of its resistance
    sinks = [((index + 0.5) / 100, -0.01) for index in range(100)]
    assert line_resistance([(0, 1, 0.5)], 1.0, [(0, 1)] + sinks) == pytest.approx(2 / 3, rel=1e-3)

    # a metal 1 bar over part of the strip adds its width there
    assert line_resistance([(0, 10, 1), (0, 5, 1)], 1.0, [(0, 1), (10, -1)]) == pytest.approx(7.5)


def test_strip_faults_fail():
    with pytest.raises(ValueError, match="balance"):
        line_resistance([(0, 10, 1)], 1.0, [(0, 1), (10, -0.5)])
    with pytest.raises(ValueError, match="no metal between 4 and 6"):
        line_resistance([(0, 4, 1), (6, 10, 1)], 1.0, [(0, 1), (10, -1)])


def test_gate_resistance_is_islands_and_wiring():
    for device in (M1, M2):
        for level in ("typical", "high"):
            expected = island_path(device, level)[1] / ISLANDS + wiring_resistance(device, level)
            assert gate_resistance(device, level) == pytest.approx(expected)

    # Cc's three drops alone: 3 x 0.047 x (0.595 / 3 + 8.15) / 9
    assert wiring_resistance(M1, "typical") > 0.047 * (0.595 / 3 + 8.15) / 3
    assert gate_resistance(M1, "typical") == pytest.approx(1.8876, abs=1e-4)
    assert gate_resistance(M2, "typical") == pytest.approx(4.8727, abs=1e-4)
    assert gate_resistance(M2, "high") > gate_resistance(M2, "typical")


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
# Divider bypass
# ----------------------------------------------------------------------------

DIVIDER = """.subckt lna_core vdd vss_in
X1 xcascode_vdiv vss_in sky130_fd_pr__cap_mim_m3_1 l=30 w=16
X2 vss_in xcascode_vdiv sky130_fd_pr__cap_mim_m3_1 l=15.5 w=30
X3 vcas xcascode_vdiv vss_in sky130_fd_pr__res_high_po_0p35 l=2
X4 xcascode_vdiv vdd vss_in sky130_fd_pr__res_high_po_0p35 l=19.97
X5 net_1 vcas vss_in sky130_fd_pr__res_high_po_5p73 l=0.51
X6 drain tap sky130_fd_pr__cap_mim_m3_1 l=22.45 w=22.45
.ends lna_core
"""


def test_divider_bypass_is_found_by_its_terminals():
    found = divider_bypass(DIVIDER)
    assert found["tap"] == "xcascode_vdiv" and found["units"] == [(16.0, 30.0), (30.0, 15.5)]
    assert found["series"] == ("sky130_fd_pr__res_high_po_0p35", {"l": "2"})
    renamed = DIVIDER.replace("xcascode_vdiv", "net_3_1_9_7")
    assert divider_bypass(renamed)["tap"] == "net_3_1_9_7"


def test_divider_bypass_on_vcas_is_reported():
    shorted = DIVIDER.replace("X3 vcas xcascode_vdiv", "X3 vcas vcas").replace("xcascode_vdiv", "vcas")
    found = divider_bypass(shorted)
    assert found["tap"] == "vcas" and found["series"] is None


def test_divider_bypass_faults_fail():
    with pytest.raises(ValueError, match="no sky130_fd_pr__cap_mim_m3_1 with a plate on vss_in"):
        divider_bypass(DIVIDER.replace("vss_in sky130_fd_pr__cap", "vdd sky130_fd_pr__cap").replace(
            "X2 vss_in", "X2 vdd"))
    with pytest.raises(ValueError, match="several nets"):
        divider_bypass(DIVIDER.replace("X2 vss_in xcascode_vdiv", "X2 vss_in other"))
    with pytest.raises(ValueError, match="through 0 poly resistors"):
        divider_bypass(DIVIDER.replace("X3 vcas xcascode_vdiv", "X3 vdd xcascode_vdiv"))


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
