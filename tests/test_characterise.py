"""Characteriser tests"""

import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from anquo import characterise
from anquo.characterise import (TABLE_NAMES, Point, arcs_of, cell_area, cell_bits, data_name, edge_deck,
                                liberty_text, max_step_ps, sleep_rows, sleep_table, sleep_table_name)
from anquo.constraints import CONSTRAINT_SLEWS_NS, Bit, DataSetup, PulseWidth, SleepSetup, WakeSetup
from anquo.constraints import Point as LimitPoint
from anquo.library import CELLS, CHARACTERISED, LOADS_PF, SLEWS_NS, CharacteriseError, read_trials

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"


def test_trials_are_read_by_index_and_name():
    values = read_trials((CASES / "two_trials.out").read_text(), 2, TABLE_NAMES)
    assert values[(1, "cell_fall")] == pytest.approx(2.44396e-10)
    assert values[(0, "rise_transition")] == pytest.approx(1.7887e-11)


@pytest.mark.parametrize("case, words", [
    ("failed_measure.out", "is not understood"),
    ("truncated.out", "no rise_transition for trial 1"),
    ("garbled.out", "is not understood"),
])
def test_bad_ngspice_output_fails(case, words):
    with pytest.raises(CharacteriseError, match=words):
        read_trials((CASES / case).read_text(), 2, TABLE_NAMES)


def test_a_trial_given_twice_fails():
    text = (CASES / "two_trials.out").read_text() + "trial 1 cell_fall = 2.5E-10\n"
    with pytest.raises(CharacteriseError, match="given twice"):
        read_trials(text, 2, TABLE_NAMES)


def test_a_value_that_is_no_number_fails():
    text = (CASES / "two_trials.out").read_text().replace("2.8946E-10", "nan-ish")
    with pytest.raises(CharacteriseError, match="not a number"):
        read_trials(text, 2, TABLE_NAMES)


def test_max_step_follows_the_faster_edge_within_its_floor():
    assert max_step_ps(Point(0.0186, 0.001)) == 30.0
    assert max_step_ps(Point(2.5074, 0.3)) == pytest.approx(min(2.5074 / 0.6 * 1e3 / 5, 15 + 900))
    assert max_step_ps(Point(1.263, 0.001)) == 30.0
    assert max_step_ps(Point(0.3294, 0.18)) == pytest.approx(min(0.3294 / 0.6 * 1e3 / 5, 15 + 540))


def test_area_comes_from_the_lef(tmp_path):
    folder = tmp_path / "cells" / "ANQ_X"
    folder.mkdir(parents=True)
    (folder / "ANQ_X.lef").write_text("MACRO ANQ_X\n  SIZE 20.16 BY 3.78 ;\nEND ANQ_X\n")
    assert cell_area("ANQ_X", tmp_path) == pytest.approx(76.2048)
    (folder / "ANQ_X.lef").write_text("MACRO ANQ_X\nEND ANQ_X\n")
    with pytest.raises(CharacteriseError, match="no SIZE line"):
        cell_area("ANQ_X", tmp_path)


def test_both_criteria_of_a_sleep_constraint_share_their_trials():
    arcs = arcs_of("ANQ_GDFF_1")
    for kind in ("sleep_setup", "wake_hold"):
        assert not arcs[f"{kind}_q"].watch_s and arcs[f"{kind}_s2"].watch_s
        assert arcs[f"{kind}_q"].shares() == arcs[f"{kind}_s2"].shares()
    assert len({arc.shares() for arc in arcs.values()}) == len(arcs) - 2
    assert sorted(arcs_of("ANQ_TGFF_1")) == ["hold", "pulse_high", "pulse_low", "setup"]


def limits_of(arc, rise_first):
    """Limits in which the rise, or the stored 0, is the larger or the smaller of each pair"""
    limits = {}
    for index, point in enumerate(arc.points()):
        base = 0.05 + 0.01 * (index // 2)
        larger = (point.case in ("rise", 0)) == rise_first
        limits[point] = base + (0.02 if larger else 0.0)
    return limits


def synthetic_limits(rise_first):
    pins = ("CLK", "D", "SLEEP")
    data = limits_of(DataSetup("ANQ_GDFF_1", pins), rise_first)
    sleep = limits_of(SleepSetup("ANQ_GDFF_1", pins, True), rise_first)
    pulses = limits_of(PulseWidth("ANQ_GDFF_1", pins, True), rise_first)
    limits = {"setup": data, "hold": {key: -value for key, value in data.items()},
              "pulse_high": pulses, "pulse_low": {key: value / 2 for key, value in pulses.items()}}
    for number, name in enumerate(("sleep_setup_q", "sleep_setup_s2", "sleep_hold", "wake_hold_q",
                                   "wake_hold_s2")):
        limits[name] = {key: value + number for key, value in sleep.items()}
    limits["wake_setup"] = limits_of(WakeSetup("ANQ_GDFF_1", pins, {}), rise_first)
    return limits


def synthetic_power(whens):
    energy = {"rise": [0.01 + 0.001 * index for index in range(len(SLEWS_NS))],
              "fall": [0.02 + 0.001 * index for index in range(len(SLEWS_NS))]}
    return {pin: {when: energy for when in pin_whens} for pin, pin_whens in whens.items()}


def synthetic_figures(rise_first=False):
    rows = [[0.1 + 0.01 * row + load for load in LOADS_PF] for row in range(len(SLEWS_NS))]
    tables = {name: rows for name in TABLE_NAMES}
    limits = synthetic_limits(rise_first)
    return {
        "ANQ_GDFF_1": {"arcs": {"CLK": {"Q": tables}, "SLEEP": {"Q": tables}}, "limits": limits,
                       "capacitance": {"CLK": 0.0025, "D": 0.0016, "SLEEP": 0.005}, "area": 76.2048,
                       "internal_power": synthetic_power({"CLK": ("SLEEP", "!SLEEP"),
                                                          "D": ("SLEEP | CLK", "!SLEEP & !CLK"),
                                                          "SLEEP": ("CLK",)}),
                       "leakage": {"states": {"CLK&D&SLEEP&Q": 258.8, "!CLK&!D&!SLEEP&!Q": 512.0},
                                   "mean": 385.4}},
        "ANQ_TGFF_1": {"arcs": {"CLK": {"Q": tables}}, "limits": limits,
                       "capacitance": {"CLK": 0.0027, "D": 0.0018}, "area": 58.0608,
                       "internal_power": synthetic_power({"CLK": ("",), "D": ("CLK", "!CLK")}),
                       "leakage": {"states": {"CLK&D&Q": 311.3}, "mean": 311.3}},
    }


@pytest.mark.parametrize("rise_first", [True, False])
def test_liberty_round_trip(rise_first):
    figures = synthetic_figures(rise_first)
    text = liberty_text("tt", figures)
    assert text.startswith("/* anquo_tt_1p20V_25C, written by python3 -m anquo.characterise")
    library = parse_liberty(text)
    cell = next(group for group in library.get_groups("cell") if group.args[0] == "ANQ_GDFF_1")
    assert float(cell["area"]) == pytest.approx(76.2048)
    ff = cell.get_groups("ff")[0]
    assert str(ff["clocked_on"]).strip('"') == "!CLK & !SLEEP"
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    assert float(pins["SLEEP"]["capacitance"]) == pytest.approx(0.005)
    timings = pins["Q"].get_groups("timing")
    assert sorted(str(timing["related_pin"]).strip('"') for timing in timings) == ["CLK", "SLEEP"]
    table = timings[0].get_groups("cell_rise")[0].get_array("values")
    assert table.shape == (len(SLEWS_NS), len(LOADS_PF))
    assert table[2][3] == pytest.approx(0.1 + 0.02 + LOADS_PF[3])
    setup = next(t for t in pins["D"].get_groups("timing") if str(t["timing_type"]) == "setup_falling")
    limits = figures["ANQ_GDFF_1"]["limits"]
    d, c = CONSTRAINT_SLEWS_NS[2], CONSTRAINT_SLEWS_NS[1]
    assert setup.get_groups("rise_constraint")[0].get_array("values")[2][1] == pytest.approx(
        limits["setup"][LimitPoint(d, c, "rise")])
    assert setup.get_groups("fall_constraint")[0].get_array("values")[2][1] == pytest.approx(
        limits["setup"][LimitPoint(d, c, "fall")])

    # SLEEP constraints take the worse stored bit
    sleep = {str(t["timing_type"]): t for t in pins["SLEEP"].get_groups("timing")}
    assert sorted(sleep) == ["hold_falling", "hold_rising", "setup_falling"]
    assert not sleep["setup_falling"].get_groups("fall_constraint")
    assert not sleep["hold_rising"].get_groups("rise_constraint")
    wake = limits["wake_hold_q"]
    expected = max(wake[LimitPoint(d, c, 0)], wake[LimitPoint(d, c, 1)])
    assert sleep["hold_rising"].get_groups("fall_constraint")[0].get_array("values")[2][1] == pytest.approx(expected)
    assert expected == pytest.approx(wake[LimitPoint(d, c, 0 if rise_first else 1)])

    # Leakage and internal power by state
    assert float(cell["cell_leakage_power"]) == pytest.approx(385.4)
    assert len(cell.get_groups("leakage_power")) == 2
    whens = [str(group["when"]).strip('"') for group in pins["D"].get_groups("internal_power")]
    assert whens == ["SLEEP | CLK", "!SLEEP & !CLK"]

    # Pulse widths of CLK, high as rise_constraint
    pulse = pins["CLK"].get_groups("timing")[0]
    assert str(pulse["timing_type"]) == "min_pulse_width"
    high = pulse.get_groups("rise_constraint")[0].get_array("values")
    assert high.shape == (1, len(CONSTRAINT_SLEWS_NS))
    c = CONSTRAINT_SLEWS_NS[1]
    assert high[0][1] == pytest.approx(max(limits["pulse_high"][LimitPoint(c, c, bit)] for bit in (0, 1)))


def test_the_sleep_table_marks_the_criterion_in_liberty():
    limits = synthetic_limits(True)
    text = sleep_table(sleep_rows("tt", limits))
    lines = text.splitlines()
    assert lines[0].startswith("# SLEEP timing of ANQ_GDFF_1, written by python3 -m anquo.characterise")
    assert len(lines) == 2 + 1 + 2 * 2 * len(CONSTRAINT_SLEWS_NS) ** 2
    late = [line for line in lines if line.startswith("tt,setup of SLEEP falling")]
    assert late == ["tt,setup of SLEEP falling to CLK falling,D reversed at its hold time is not stored,,"
                    "0.0186,0.0186,0.0700"]
    used = [line for line in lines if ",yes," in line]
    assert len(used) == 2 * len(CONSTRAINT_SLEWS_NS) ** 2
    assert all(",Q within 10 % of VDD," in line for line in used)


def test_missing_netlist_fails(tmp_path, capsys):
    assert characterise.main(["--no-extract", "--netlists", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "ANQ_GDFF_1.spice does not exist" in capsys.readouterr().err


def test_unknown_corner_is_refused(capsys):
    with pytest.raises(SystemExit):
        characterise.main(["--corner", "nokit"])
    assert "invalid choice: 'nokit'" in capsys.readouterr().err


def bank_limits(cell, rise_first):
    """Limits of every search of a bank, each bit's D a little later than the bit before"""
    pins = CELLS[cell]["inputs"]
    bits = tuple(Bit(data, output) for data, output in CELLS[cell]["bits"])
    limits = {}
    for number, bit in enumerate(bits):
        data = {key: value + 0.001 * number for key, value in limits_of(DataSetup(cell, pins, bits, bit), rise_first).items()}
        limits[data_name("setup", bit)] = data
        limits[data_name("hold", bit)] = {key: -value for key, value in data.items()}
    single = synthetic_limits(rise_first)
    limits.update({name: values for name, values in single.items() if name not in ("setup", "hold")})
    return limits


def bank_figures(cell, rise_first=False):
    """Figures of a bank with its own tables for each output, each a little slower than the one before"""
    bits = CELLS[cell]["bits"]
    outputs = {}
    for number, (_, output) in enumerate(bits):
        rows = [[0.1 + 0.01 * row + load + 0.002 * number for load in LOADS_PF] for row in range(len(SLEWS_NS))]
        outputs[output] = {name: rows for name in TABLE_NAMES}
    data = {pin: ("SLEEP | CLK", "!SLEEP & !CLK") for pin, _ in bits}
    capacitance = {pin: 0.0012 for pin, _ in bits}
    capacitance.update({"CLK": 0.006, "SLEEP": 0.0064})
    return {"arcs": {"CLK": outputs, "SLEEP": outputs}, "limits": bank_limits(cell, rise_first),
            "capacitance": capacitance, "area": 97.9776,
            "internal_power": synthetic_power({"CLK": ("SLEEP", "!SLEEP"), **data, "SLEEP": ("CLK",)}),
            "leakage": {"states": {"CLK&SLEEP": 600.0, "!CLK&!SLEEP": 1300000.0, "CLK&!SLEEP": 900.0,
                                   "!CLK&SLEEP": 700.0}, "mean": 325550.0}}


@pytest.mark.parametrize("cell", ["ANQ_GDFF2_1", "ANQ_GDFF4_1"])
def test_a_bank_has_an_ff_group_and_its_own_arcs_for_every_bit(cell):
    figures = {"ANQ_GDFF_1": synthetic_figures()["ANQ_GDFF_1"], cell: bank_figures(cell)}
    library = parse_liberty(liberty_text("tt", figures))
    group = next(group for group in library.get_groups("cell") if group.args[0] == cell)
    bits = CELLS[cell]["bits"]
    print(f"characterise: reading back {cell} with {len(bits)} ff groups")
    ffs = group.get_groups("ff")
    assert [list(ff.args) for ff in ffs] == [[f"IQ{index}", f"IQN{index}"] for index in range(len(bits))]
    for ff, (data, _) in zip(ffs, bits):
        assert str(ff["clocked_on"]).strip('"') == "!CLK & !SLEEP"
        assert str(ff["next_state"]).strip('"') == data
    pins = {pin.args[0]: pin for pin in group.get_groups("pin")}
    assert sorted(pins) == sorted(CELLS[cell]["inputs"] + tuple(output for _, output in bits))
    limits = figures[cell]["limits"]
    d, c = CONSTRAINT_SLEWS_NS[1], CONSTRAINT_SLEWS_NS[2]
    for number, (data, output) in enumerate(bits):
        assert str(pins[output]["function"]).strip('"') == f"IQ{number}"
        timings = pins[output].get_groups("timing")
        assert sorted(str(timing["related_pin"]).strip('"') for timing in timings) == ["CLK", "SLEEP"]
        rise = timings[0].get_groups("cell_rise")[0].get_array("values")
        assert rise[1][2] == pytest.approx(0.1 + 0.01 + LOADS_PF[2] + 0.002 * number)
        kinds = {str(timing["timing_type"]): timing for timing in pins[data].get_groups("timing")}
        assert sorted(kinds) == ["hold_falling", "setup_falling"]
        bit = Bit(data, output)
        assert kinds["setup_falling"].get_groups("rise_constraint")[0].get_array("values")[1][2] == pytest.approx(
            limits[data_name("setup", bit)][LimitPoint(d, c, "rise")])
        whens = [str(power["when"]).strip('"') for power in pins[data].get_groups("internal_power")]
        assert whens == ["SLEEP | CLK", "!SLEEP & !CLK"]
    sleep = {str(timing["timing_type"]) for timing in pins["SLEEP"].get_groups("timing")}
    assert sleep == {"setup_falling", "hold_falling", "hold_rising"}
    assert {str(leak["when"]).strip('"') for leak in group.get_groups("leakage_power")} == {
        "CLK&SLEEP", "!CLK&!SLEEP", "CLK&!SLEEP", "!CLK&SLEEP"}


def test_opensta_reads_a_library_with_banks(tmp_path):
    figures = {"ANQ_GDFF_1": synthetic_figures()["ANQ_GDFF_1"], "ANQ_TGFF_1": synthetic_figures()["ANQ_TGFF_1"],
               "ANQ_GDFF2_1": bank_figures("ANQ_GDFF2_1"), "ANQ_GDFF4_1": bank_figures("ANQ_GDFF4_1")}
    path = tmp_path / "banks.lib"
    path.write_text(liberty_text("tt", figures))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      "foreach cell {ANQ_GDFF2_1 ANQ_GDFF4_1} {\n"
                      "  puts \"$cell [llength [get_lib_pins anquo_tt_1p20V_25C/$cell/*]] pins\"\n"
                      "}\n")
    print("characterise: reading a library with both banks in OpenSTA")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120,
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not [line for line in log.splitlines() if line.startswith(("Warning", "Error"))], log

    # OpenSTA lists each ff group's IQ and IQN among the pins
    assert "ANQ_GDFF2_1 10 pins" in log and "ANQ_GDFF4_1 18 pins" in log, log


def bank_table(tmp_path, name, drop=(), rename=None):
    """A copy of ANQ_GDFF2_1's topology table under a cell of another name, without the lines that
    hold any of the given words and with words renamed"""
    lines = []
    for line in (ROOT / "cells" / "ANQ_GDFF2_1" / "ANQ_GDFF2_1.topology").read_text().splitlines():
        words = line.split()
        if any(word in words for word in drop) and not line.startswith(("inputs", "outputs")):
            continue
        if line.startswith(("inputs", "outputs")):
            words = [word for word in words if word not in drop]
            line = " ".join(words)
        for old, new in (rename or {}).items():
            line = " ".join(new if word == old else word for word in line.split())
        lines.append(line.replace("ANQ_GDFF2_1", name))
    folder = tmp_path / "cells" / name
    folder.mkdir(parents=True)
    (folder / f"{name}.topology").write_text("\n".join(lines) + "\n")


def bank_cells(name, bits):
    return {name: {"inputs": ("CLK", *[data for data, _ in bits], "SLEEP"), "clocks": ("CLK", "SLEEP"),
                   "clocked_on": "!CLK & !SLEEP", "bits": bits}}


def test_the_bits_of_a_bank_are_read_from_its_table(tmp_path):
    bank_table(tmp_path, "ANQ_X")
    bits = (("D0", "Q0"), ("D1", "Q1"))
    assert cell_bits("ANQ_X", tmp_path, bank_cells("ANQ_X", bits)) == (Bit("D0", "Q0"), Bit("D1", "Q1"))
    assert [bit.master for bit in cell_bits("ANQ_GDFF4_1")] == ["m0", "m1", "m2", "m3"]
    assert cell_bits("ANQ_GDFF_1") == (Bit("D", "Q"),)


@pytest.mark.parametrize("drop, bits, words", [
    (("D1", "Q1", "DB1", "M1", "N1", "S1", "SB1", "F1"), (("D0", "Q0"), ("D1", "Q1")),
     "ANQ_X.topology: ANQ_X has no input D1 for the bit D1 to Q1"),
    ((), (("D0", "Q0"), ("D0", "Q0")), "ANQ_X.topology: ANQ_X names D0 in more than one bit"),
    ((), (("D0", "Q0"),), "ANQ_X.topology: ANQ_X has the ports D1, Q1, which are in no bit of the cell"),
    ((), (("D0", "Q1"), ("D1", "Q0")), "the bit D0 to Q1 is not named D and Q with one index"),
])
def test_a_missing_doubled_or_stray_bit_fails_naming_the_table(tmp_path, drop, bits, words):
    bank_table(tmp_path, "ANQ_X", drop)
    with pytest.raises(CharacteriseError, match=re.escape(words)):
        cell_bits("ANQ_X", tmp_path, bank_cells("ANQ_X", bits))


def test_a_bit_without_its_own_storage_net_fails(tmp_path):
    bank_table(tmp_path, "ANQ_X", rename={"S1": "S0"})
    with pytest.raises(CharacteriseError, match=r"ANQ_X\.topology: ANQ_X has no net S1 for the bit D1 to Q1"):
        cell_bits("ANQ_X", tmp_path, bank_cells("ANQ_X", (("D0", "Q0"), ("D1", "Q1"))))


def test_a_missing_table_fails_naming_it(tmp_path):
    with pytest.raises(CharacteriseError, match=r"ANQ_X\.topology: topology file not found"):
        cell_bits("ANQ_X", tmp_path, bank_cells("ANQ_X", (("D0", "Q0"),)))


def test_a_bank_captures_on_every_output_at_once():
    deck = edge_deck("ANQ_GDFF4_1", "CLK", "tt", "cell.spice")
    lines = deck.splitlines()
    instance = next(line for line in lines if line.startswith("X1 "))
    assert instance == "X1 ck d d d d vss q0 q1 q2 q3 vdd vss ANQ_GDFF4_1"
    assert [line for line in lines if line.startswith("CQ")] == [f"CQ{bit} q{bit} 0 {{load}}" for bit in range(4)]
    for bit in range(4):
        assert f"echo \"trial 24 cell_fall{bit} = $&delay_fall{bit}\"" in lines


def test_arcs_of_a_bank_give_each_bit_its_own_d_search():
    arcs = arcs_of("ANQ_GDFF2_1")
    assert sorted(name for name in arcs if name.startswith(("setup", "hold"))) == [
        "hold_D0", "hold_D1", "setup_D0", "setup_D1"]
    assert arcs["setup_D0"].bundle() != arcs["setup_D1"].bundle() != arcs["hold_D0"].bundle()
    assert arcs["setup_D1"].pin == "D1" and arcs["setup_D1"].judged() == (Bit("D1", "Q1"),)
    assert arcs["sleep_setup_q"].judged() == (Bit("D0", "Q0"), Bit("D1", "Q1"))


def test_a_cell_list_characterises_only_those_cells(tmp_path, capsys):
    assert characterise.main(["--no-extract", "--cell", "ANQ_GDFF2_1", "--netlists", str(tmp_path),
                              "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "ANQ_GDFF2_1.spice does not exist" in error and "ANQ_GDFF_1" not in error
    with pytest.raises(SystemExit):
        characterise.main(["--cell", "ANQ_NONE_1"])
    assert "invalid choice: 'ANQ_NONE_1'" in capsys.readouterr().err


def test_each_bank_has_a_sleep_table_of_its_own():
    text = sleep_table(sleep_rows("tt", synthetic_limits(True)), "ANQ_GDFF4_1")
    assert text.startswith("# SLEEP timing of ANQ_GDFF4_1, written by python3 -m anquo.characterise")
    assert sleep_table_name("ANQ_GDFF_1") == "sleep_timing.csv"
    assert sleep_table_name("ANQ_GDFF4_1") == "sleep_timing_ANQ_GDFF4_1.csv"


def test_the_makefile_characterises_the_cells_that_the_library_names():
    text = (ROOT / "Makefile").read_text()
    line = next(line for line in text.splitlines() if line.startswith("CHARACTERISED :="))
    assert tuple(line.split(":=")[1].split()) == CHARACTERISED
