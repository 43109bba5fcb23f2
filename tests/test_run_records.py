# ----------------------------------------------------------------------------
# test_run_records.py : coupling, gate resistance and gate-path records
# ----------------------------------------------------------------------------

import pytest

from runs import coupling, gate_path, gate_resistance
from runs.rerun import M1, M2, RunError

TYPICAL = "tt_027C_1v80"
HOT     = "ss_105C_1v62"
FAST    = "ff_n40C_1v98"


def table_row(text, *first):
    start = "| " + " | ".join(first) + " |"
    rows = [line for line in text.splitlines() if line.startswith(start)]
    assert len(rows) == 1, f"{len(rows)} rows start with {start}"
    return [cell.strip() for cell in rows[0].strip("|").split("|")][len(first):]


# ----------------------------------------------------------------------------
# Coupling
# ----------------------------------------------------------------------------

def coupling_values(parameter):
    values = {}
    for offset, corner in enumerate([TYPICAL, FAST]):
        for k in coupling.COUPLINGS:
            values[(corner, ((parameter, k),))] = {
                "sparam.s21_db": 14.0 + offset - 30 * k, "sparam.s11_max_db": -12.0 + 20 * k,
                "sparam.k_min": 7.0 - 100 * k, "sparam.k_min_40g": 20.0 - 200 * k,
                "sparam.delta_max_40g": 0.99 + k}
    return values


def both_couplings():
    return {parameter: coupling_values(parameter) for parameter, _, _ in coupling.PAIRS}


def section(text, heading):
    start = text.index(heading)
    end = text.find("\n## ", start + 1)
    return text[start:] if end < 0 else text[start:end]


def test_coupling_sweep_and_corners():
    assert coupling.COUPLINGS == pytest.approx([0.0, 0.01, 0.02, 0.03, 0.04, 0.05])
    assert coupling.CORNERS == [TYPICAL, FAST]
    assert [parameter for parameter, _, _ in coupling.PAIRS] == ["coil_coupling", "coil_coupling_ls"]


def test_coupling_figures_land_in_their_columns():
    values = both_couplings()
    values["coil_coupling_ls"][(FAST, (("coil_coupling_ls", 0.03),))]["sparam.s21_db"] = 9.5
    text = coupling.record("", ["signoff sim a", "signoff sim b"], [TYPICAL, FAST], "extracted", values)
    drain, degeneration = section(text, "## 1. Lg to Ld"), section(text, "## 2. Lg to Ls")
    assert table_row(drain, FAST, "0.03") == ["14.100", "-11.400", "4", "14", "1.02"]
    assert table_row(drain, TYPICAL, "0") == ["14.000", "-12.000", "7", "20", "0.99"]
    assert table_row(degeneration, FAST, "0.03") == ["9.500", "-11.400", "4", "14", "1.02"]
    assert "extracted netlist of lna_core at tt_027C_1v80, ff_n40C_1v98" in text
    assert "`signoff sim a` and `signoff sim b`" in text


def test_coupling_missing_figure_or_point_fails():
    values = both_couplings()
    del values["coil_coupling"][(FAST, (("coil_coupling", 0.05),))]["sparam.delta_max_40g"]
    with pytest.raises(RunError, match="no sparam.delta_max_40g"):
        coupling.record("", ["signoff sim"], [TYPICAL, FAST], "extracted", values)
    values = both_couplings()
    del values["coil_coupling_ls"][(TYPICAL, (("coil_coupling_ls", 0.02),))]
    with pytest.raises(RunError, match="coil_coupling_ls=0.02"):
        coupling.record("", ["signoff sim"], [TYPICAL, FAST], "extracted", values)


# ----------------------------------------------------------------------------
# Gate resistance
# ----------------------------------------------------------------------------

def gate_figures(nf, s21):
    return {"nf_db": nf, "s21_db": s21, "s11_max_db": -12.0, "k_min": 8.0, "k_min_40g": 30.0}


def gate_resistance_inputs():
    plain = gate_figures(2.5, 13.0)
    signed = {(corner, ()): {f"{bench}.{figure}": plain[figure] for figure, bench, _, _ in gate_resistance.FIGURES}
              for corner in (TYPICAL, HOT)}
    reruns = {}
    for corner in (TYPICAL, HOT):
        for bench in ("sparam", "noise"):
            reruns[(corner, bench, "plain")] = dict(plain)
            reruns[(corner, bench, "gate")] = gate_figures(2.62, 12.9)
    levels = {TYPICAL: "typical", HOT: "high"}
    return levels, signed, reruns


def test_gate_resistance_record_states_the_estimate_and_the_change():
    levels, signed, reruns = gate_resistance_inputs()
    placed = ["320 device lines in lna_core", "320 device lines in lna_core"]
    text = gate_resistance.record("", "signoff sim", [TYPICAL, HOT], levels, "extracted", placed, signed, reruns)
    assert table_row(text, "typical") == ["1.447", "0.441", "1.888", "1.288", "3.585", "4.873", TYPICAL]
    assert table_row(text, "high") == ["2.398", "0.525", "2.923", "1.940", "4.159", "6.099", HOT]
    assert table_row(text, "island") == ["28.932", "47.960", "25.754", "38.801"]
    assert table_row(text, "via 3") == ["1.705", "4.000", "none", "none"]
    assert table_row(text, "neck") == ["0.11 um long, 0.15 um wide", "35.35", "40.92"]
    assert table_row(text, "finger") == ["sum of the above", "369.00", "515.45"]
    assert table_row(text, HOT, "NF at 2.44 GHz") == ["dB", "2.500", "2.500", "2.620", "+0.120"]
    assert table_row(text, TYPICAL, "S21 at 2.44 GHz") == ["dB", "13.000", "13.000", "12.900", "-0.100"]
    assert "rgate_m1 from rfg to a net m1_gates" in text and "(320 device lines in lna_core)" in text
    assert "reach vcas through about 25 ohm together" in text


def test_gate_resistance_missing_figure_fails():
    levels, signed, reruns = gate_resistance_inputs()
    del reruns[(HOT, "sparam", "gate")]["k_min_40g"]
    with pytest.raises(RunError, match="no k_min_40g at ss_105C_1v62"):
        gate_resistance.record("", "signoff sim", [TYPICAL, HOT], levels, "extracted", ["", ""], signed, reruns)
    levels, signed, reruns = gate_resistance_inputs()
    del signed[(TYPICAL, ())]["noise.nf_db"]
    with pytest.raises(RunError, match="noise.nf_db at tt_027C_1v80"):
        gate_resistance.record("", "signoff sim", [TYPICAL, HOT], levels, "extracted", ["", ""], signed, reruns)


# ----------------------------------------------------------------------------
# Gate path
# ----------------------------------------------------------------------------

def test_gate_path_cases():
    assert gate_path.CASES == pytest.approx([0.0, 0.1e-9, 0.2e-9])
    assert gate_path.CASES[gate_path.KICK_CASE] == pytest.approx(2 * gate_path.LOOP)
    assert gate_path.KICK_CORNERS == [TYPICAL, FAST]


DIVIDER = {"tap": "xcascode_vdiv", "units": [(16.0, 30.0), (16.0, 30.0), (30.0, 15.5)],
           "series": ("sky130_fd_pr__res_high_po_0p35", {"l": "2"})}


def gate_path_inputs():
    figures = {"s21_db": 14.1, "k_min": 9.0, "delta_max": 0.994, "k_min_40g": 20.0, "delta_max_40g": 0.997}
    signed = {(corner, ()): {f"sparam.{name}": value for name, value in figures.items()}
              for corner in (TYPICAL, FAST)}
    reruns = {(corner, case): dict(figures, k_min_40g=20.0 - 10 * case - offset)
              for offset, corner in enumerate([TYPICAL, FAST]) for case in range(3)}
    return signed, reruns


def gate_path_record(reruns, signed, kicks, corners=(TYPICAL, FAST)):
    bypass = {"net_125_665_44_21": 60, "net_7_575_44_43": 60}
    return gate_path.record("", "signoff sim sparam", list(corners), "extracted", "320 device lines in lna_core",
                            bypass, DIVIDER, signed, {TYPICAL: 4.873, FAST: 4.873}, reruns, kicks)


def test_gate_path_record_with_kick():
    signed, reruns = gate_path_inputs()
    kicks = {TYPICAL: ("signoff sim kick tt", "extracted", 0.0012, 0.0034),
             FAST: ("signoff sim kick ff", "extracted", 0.0021, 0.0043)}
    text = gate_path_record(reruns, signed, kicks)
    sparam, kick_part = text.split("## 3. Kick")
    assert table_row(sparam, TYPICAL, "0.1", "4.873") == ["14.1", "9", "0.994", "10", "0.997"]
    assert table_row(sparam, FAST, "0.2", "4.873") == ["14.1", "9", "0.994", "-1", "0.997"]
    assert table_row(sparam, TYPICAL, "signoff sim", "none")[3] == "20"
    assert table_row(sparam, "0.2") == ["-1", FAST]
    assert table_row(kick_part, FAST, "signoff sim", "none") == ["0.0021"]
    assert table_row(kick_part, TYPICAL, "0.2", "4.873") == ["0.0034"]
    assert "`signoff sim sparam`, `signoff sim kick tt` and `signoff sim kick ff`" in text
    assert "between vcas and M2's gates" in text and "about 25 ohm" in text
    assert "(60 on net_125_665_44_21 and 60 on net_7_575_44_43)" in text
    assert "Kick was not run with 0 and 0.1 nH." in text
    assert "at its estimate of 0.1 nH and at twice that, 0.2 nH." in text
    assert "3 cap_mim_m3_1 units (16 x 30 um, 16 x 30 um and 30 x 15.5 um) from its tap (xcascode_vdiv)" in text
    assert "only through Rdiv, a res_high_po of 0.35 x 2 um, about 2.9 kohm" in text


def test_gate_path_record_with_the_divider_on_vcas():
    signed, reruns = gate_path_inputs()
    bypass = {"net_125_665_44_21": 60, "net_7_575_44_43": 60}
    direct = dict(DIVIDER, tap="vcas", series=None)
    text = gate_path.record("", "signoff sim sparam", [TYPICAL, FAST], "extracted", "320 device lines in lna_core",
                            bypass, direct, signed, {TYPICAL: 4.873, FAST: 4.873}, reruns, {})
    assert "The tap is vcas itself, so the MIM sits on the cascode gates with no series resistor" in text


def test_gate_path_record_without_kick():
    signed, reruns = gate_path_inputs()
    text = gate_path_record(reruns, signed, {})
    assert "The kick bench was not run." in text and "kick_ratio" not in text
    del reruns[(FAST, 2)]["delta_max_40g"]
    with pytest.raises(RunError, match="no delta_max_40g at ff_n40C_1v98 with 0.2 nH"):
        gate_path_record(reruns, signed, {})
