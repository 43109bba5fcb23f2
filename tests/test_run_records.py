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
    assert table_row(text, "typical") == ["1.243", "1.199", "0.977", TYPICAL]
    assert table_row(text, "high") == ["1.827", "1.721", "1.369", HOT]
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


def test_drawn_gate_resistance_by_hand():
    # finger 48.2 (1.5 / 0.45 + 0.11 / 0.15 + 0.08 / 0.33) + 152 + 9.3 = 369.00,
    # bar 369.00 / 8 + 4.5 / 23 = 46.320, M1 ((46.320 + 3.41 / 2) / 2 + 3.41 / 4) / 20
    # and M2 (46.320 parallel with 46.320 + 3.41) / 20
    assert gate_resistance.bar_resistance("typical") == pytest.approx(46.3204, abs=1e-4)
    assert gate_resistance.drawn_gate_resistance(M1, "typical") == pytest.approx(1.24326, abs=1e-5)
    assert gate_resistance.drawn_gate_resistance(M2, "typical") == pytest.approx(1.19912, abs=1e-5)
    assert gate_resistance.drawn_gate_resistance(M1, "high") == pytest.approx(1.82708, abs=1e-5)
    assert gate_resistance.drawn_gate_resistance(M2, "high") == pytest.approx(1.72129, abs=1e-5)


# ----------------------------------------------------------------------------
# Gate path
# ----------------------------------------------------------------------------

def test_gate_path_cases():
    assert gate_path.CASES == pytest.approx([0.0, 0.1e-9, 0.2e-9])
    assert gate_path.CASES[gate_path.KICK_CASE] == pytest.approx(2 * gate_path.LOOP)
    assert gate_path.KICK_CORNERS == [TYPICAL, FAST]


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
                            bypass, signed, {TYPICAL: 0.977, FAST: 0.977}, reruns, kicks)


def test_gate_path_record_with_kick():
    signed, reruns = gate_path_inputs()
    kicks = {TYPICAL: ("signoff sim kick tt", "extracted", 0.0012, 0.0034),
             FAST: ("signoff sim kick ff", "extracted", 0.0021, 0.0043)}
    text = gate_path_record(reruns, signed, kicks)
    sparam, kick_part = text.split("## 3. Kick")
    assert table_row(sparam, TYPICAL, "0.1", "0.977") == ["14.1", "9", "0.994", "10", "0.997"]
    assert table_row(sparam, FAST, "0.2", "0.977") == ["14.1", "9", "0.994", "-1", "0.997"]
    assert table_row(sparam, TYPICAL, "signoff sim", "none")[3] == "20"
    assert table_row(sparam, "0.2") == ["-1", FAST]
    assert table_row(kick_part, FAST, "signoff sim", "none") == ["0.0021"]
    assert table_row(kick_part, TYPICAL, "0.2", "0.977") == ["0.0034"]
    assert "`signoff sim sparam`, `signoff sim kick tt` and `signoff sim kick ff`" in text
    assert "between vcas and M2's gates" in text and "about 25 ohm" in text
    assert "(60 on net_125_665_44_21 and 60 on net_7_575_44_43)" in text
    assert "Kick was not run with 0 and 0.1 nH." in text


def test_gate_path_record_without_kick():
    signed, reruns = gate_path_inputs()
    text = gate_path_record(reruns, signed, {})
    assert "The kick bench was not run." in text and "kick_ratio" not in text
    del reruns[(FAST, 2)]["delta_max_40g"]
    with pytest.raises(RunError, match="no delta_max_40g at ff_n40C_1v98 with 0.2 nH"):
        gate_path_record(reruns, signed, {})
