"""Second-method calculation tests"""

from pathlib import Path

import pytest

from anquo.crosscheck import (CrossCheckError, agree, cycle_energy, net_capacitance, plain_deck,
                              read_extracted, spice_number)

CASES = Path(__file__).parent / "cases" / "crosscheck"

# Round unit values, so that each sum below can be worked by hand
UNIT = {"gate": 1e-9, "area": 1e-3, "perimeter": 1e-10, "width": 5e-10}
UNITS = {"sg13_lv_nmos": UNIT, "sg13_lv_pmos": UNIT}


def pair():
    return read_extracted(CASES / "two_inverters.spice", "ANQ_PAIR")


def test_net_capacitance_by_part():
    transistors, capacitors = pair()
    parts = net_capacitance(transistors, capacitors, "mid", UNITS)
    assert parts["wire"] == pytest.approx(1.7e-15)
    assert parts["gate"] == pytest.approx(1.5e-15)
    assert parts["junction"] == pytest.approx(0.45e-15 + 0.9e-15)


@pytest.mark.parametrize("phases, femtofarads", [
    ({"A": 1, "mid": -1, "Y": 1}, 5.25),
    ({"A": 1, "mid": -1}, 4.75),
    ({"mid": -1, "Y": -1}, 4.05),
], ids=["opposite", "static output", "in phase"])
def test_cycle_energy_follows_the_phases(phases, femtofarads):
    transistors, capacitors = pair()
    energy = cycle_energy(transistors, capacitors, phases, ("mid",), UNITS, 1.2)
    assert energy["mid"] == pytest.approx(femtofarads * 1e-15 * 1.44)


@pytest.mark.parametrize("case, words", [
    ("no_width.spice", "without w"),
    ("bad_number.spice", "not a SPICE number"),
    ("resistor.spice", "not understood"),
    ("missing.spice", "cannot read"),
])
def test_bad_netlists_fail(case, words):
    with pytest.raises(CrossCheckError, match=words):
        read_extracted(CASES / case, "ANQ_PAIR")


def test_another_cell_has_no_transistors():
    with pytest.raises(CrossCheckError, match="no transistors of ANQ_GDFF_1"):
        read_extracted(CASES / "two_inverters.spice", "ANQ_GDFF_1")


def test_spice_numbers():
    assert spice_number("0.1428p") == pytest.approx(0.1428e-12)
    assert spice_number("1.5052e-16") == pytest.approx(1.5052e-16)
    assert spice_number("60.89999f") == pytest.approx(60.89999e-15)
    with pytest.raises(CrossCheckError):
        spice_number("1.2meg")


@pytest.mark.parametrize("measured", [0.851, 1.149])
def test_agree_just_inside(measured):
    assert agree(measured, 1.0, 0.15, "case") == pytest.approx(measured)


@pytest.mark.parametrize("measured", [0.849, 1.151, 2.0, 0.5])
def test_agree_just_outside_and_a_factor_of_two(measured):
    with pytest.raises(CrossCheckError, match="outside"):
        agree(measured, 1.0, 0.15, "case")


def test_agree_refuses_a_zero_second_method():
    with pytest.raises(CrossCheckError, match="cannot be compared"):
        agree(1.0, 0.0, 0.15, "case")


def test_plain_deck_puts_the_corner_after_the_title(tmp_path):
    (tmp_path / "ANQ_PAIR.spice").write_text("* cell\n")
    text = plain_deck("pair bench\nX1 a y vdd vss ANQ_PAIR\n.end\n", "ss", ["ANQ_PAIR"], tmp_path)
    lines = text.splitlines()
    assert lines[0] == "pair bench"
    assert lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert lines[2:4] == [".temp 125", ".param vdd=1.08"]
    assert lines[4] == f".include {tmp_path / 'ANQ_PAIR.spice'}"
    with pytest.raises(CrossCheckError, match="no corner nokit"):
        plain_deck("pair bench\n.end\n", "nokit", [], tmp_path)
    with pytest.raises(CrossCheckError, match="run signoff extract"):
        plain_deck("pair bench\n.end\n", "tt", ["ANQ_MISSING"], tmp_path)
