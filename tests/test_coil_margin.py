# ----------------------------------------------------------------------------
# test_coil_margin.py : coil pin margin search and deck edit
# ----------------------------------------------------------------------------

import math

import pytest

from runs import coil_margin

DECK = """\
* run at tt, 1.8 V, 27 C
.include cells.spice
.subckt lna_input rfin rfac deg vss
xlg rfin     rfac  coil l=6n
xls coil_deg vss   coil l=0.41n
cwire_rfac  rfac  vss 20f
cwire_deg   deg   vss 30f
lwire_deg   deg   coil_deg 0.04n
.ends lna_input
.subckt lna_tank drain rfout vdd vss
xld drain vdd coil l=2n
cwire_drain drain vss 30f
.ends lna_tank
.subckt lna rfin rfout vdd vss
xinput rfin  rfac deg vss                  lna_input
xcore  rfac  deg  drain rfout iref vdd vss lna_core
xtank  drain rfout vdd vss                 lna_tank
xbias  vdd   iref vss                      cgm_bias
.ends lna
.subckt coil a b l=1n q=8 f0=2.44e9
lcoil a mid {l}
rloss mid b {6.283185307*f0*l/q}
.ends coil
xdut rfin rfout vdd 0 lna
.end
"""

ROWS = {"s11": -8.0, "s21": 10.0}


# ----------------------------------------------------------------------------
# Deck edit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pin", ["rfac", "deg", "drain"])
def test_capacitor_lands_in_the_top_cell(pin):
    edited = coil_margin.with_capacitor(DECK, pin, 137.5)
    card = f"cextra_{pin} {pin} vss 137.5f"
    assert edited.count(card) == 1
    assert card in coil_margin.top_cell(edited)
    assert edited.replace(card + "\n", "") == DECK


def test_real_top_cell_takes_each_pin(root):
    deck = (root / "circuit" / "lna.spice").read_text()
    for pin in coil_margin.PINS:
        assert f"cextra_{pin} {pin} vss 10f" in coil_margin.top_cell(coil_margin.with_capacitor(deck, pin, 10))


def test_deck_without_top_cell_fails():
    start = DECK.index(".subckt lna rfin")
    end = DECK.index(".ends lna\n") + len(".ends lna\n")
    with pytest.raises(ValueError):
        coil_margin.with_capacitor(DECK[:start] + DECK[end:], "rfac", 100)


def test_unknown_net_fails():
    with pytest.raises(ValueError):
        coil_margin.with_capacitor(DECK, "coil_deg", 100)


# ----------------------------------------------------------------------------
# Coil table
# ----------------------------------------------------------------------------

def test_coil_table():
    coils = {coil["pin"]: coil for coil in coil_margin.coil_table(DECK)}
    assert coils["rfac"]["resistance"] == pytest.approx(2 * math.pi * 2.44e9 * 6e-9 / 8, rel=1e-9)
    assert coils["drain"]["resistance"] == pytest.approx(2 * math.pi * 2.44e9 * 2e-9 / 8, rel=1e-9)
    assert all(coil["q"] == pytest.approx(8.0, rel=1e-8) for coil in coils.values())
    assert coils["deg"]["henries"] == pytest.approx(0.41e-9)
    assert coils["deg"]["wire_l"] == pytest.approx(0.04e-9)
    assert coils["deg"]["wire_c"] == pytest.approx(30e-15)
    assert coils["rfac"]["wire_l"] == 0


def test_missing_coil_fails():
    with pytest.raises(ValueError):
        coil_margin.coil_table(DECK.replace("xld drain vdd coil l=2n\n", ""))


# ----------------------------------------------------------------------------
# Judging and search
# ----------------------------------------------------------------------------

def test_rows_hold_at_their_bounds():
    assert coil_margin.failures({"s11_max_db": -8.0, "s21_db": 10.0}, ROWS) == []
    assert coil_margin.failures({"s11_max_db": -7.99, "s21_db": 9.99}, ROWS) == [("s11", -7.99), ("s21", 9.99)]


def test_boundary_single_region():
    verdicts = {0: True, 10: True, 20: True, 30: False, 50: False}
    assert coil_margin.boundary(verdicts) == (20, 30, [])


def test_boundary_with_a_gap():
    verdicts = {0: True, 10: True, 20: False, 30: True, 50: False, 75: True}
    assert coil_margin.boundary(verdicts) == (10, 20, [30, 75])


def test_boundary_nothing_passes():
    assert coil_margin.boundary({0: False, 10: False, 20: False}) == (None, 0, [])
    assert coil_margin.boundary({0: False, 10: True}) == (None, 0, [10])
    assert coil_margin.probes({"rfac": {0: False, 10: False}}) == {}


def test_boundary_nothing_fails():
    assert coil_margin.boundary({0: True, 10: True}) == (10, None, [])
    assert coil_margin.probes({"deg": {0: True, 10: True}}) == {}


def test_bisection_narrows_to_the_threshold():
    verdicts = {"rfac": {value: value < 137 for value in (0, 50, 100, 150, 200)},
                "drain": {value: value < 520 for value in (0, 300, 500, 750)}}
    for _ in range(4):
        for pin, value in coil_margin.probes(verdicts).items():
            verdicts[pin][value] = value < (137 if pin == "rfac" else 520)
    last, first, _ = coil_margin.boundary(verdicts["rfac"])
    assert last < 137 <= first and first - last <= 50 / 16 + 0.1
    last, first, _ = coil_margin.boundary(verdicts["drain"])
    assert last < 520 <= first and first - last <= 250 / 16 + 0.1
    assert all(value == round(value, 1) for value in verdicts["rfac"])


# ----------------------------------------------------------------------------
# Post output
# ----------------------------------------------------------------------------

def test_figures_are_read():
    figures = coil_margin.read_figures("s21_db = 14.0864\ns11_max_db = -12.8147\nk_min = 9.36843\n", "here")
    assert figures == {"s21_db": 14.0864, "s11_max_db": -12.8147, "k_min": 9.36843}


@pytest.mark.parametrize("text", ["s21_db = 14.0864\nk_min = 9.3\n",
                                  "s21_db = nan\ns11_max_db = -12.8\nk_min = 9.3\n",
                                  "s21_db = 14.1\ns11_max_db = -12.8\nk_min = x\n"])
def test_bad_post_output_fails(text):
    with pytest.raises(coil_margin.RunError):
        coil_margin.read_figures(text, "here")
