"""Characteriser tests"""

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from anquo import characterise
from anquo.characterise import (CONSTRAINT_SLEWS_NS, LOADS_PF, SEARCH_RESOLUTION_NS, SLEWS_NS,
                                TABLE_NAMES, CharacteriseError, Point, cell_area, constraint_points,
                                liberty_text, max_step_ps, read_trials, search_constraint)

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
    assert max_step_ps(Point(0.0186, 0.001)) == 3.0
    assert max_step_ps(Point(2.5074, 0.3)) == pytest.approx(min(2.5074 / 0.6 * 1e3 / 50, (15 + 900) / 10))
    assert max_step_ps(Point(1.263, 0.001)) == 3.0


def test_area_comes_from_the_lef(tmp_path):
    folder = tmp_path / "cells" / "ANQ_X"
    folder.mkdir(parents=True)
    (folder / "ANQ_X.lef").write_text("MACRO ANQ_X\n  SIZE 20.16 BY 3.78 ;\nEND ANQ_X\n")
    assert cell_area("ANQ_X", tmp_path) == pytest.approx(76.2048)
    (folder / "ANQ_X.lef").write_text("MACRO ANQ_X\nEND ANQ_X\n")
    with pytest.raises(CharacteriseError, match="no SIZE line"):
        cell_area("ANQ_X", tmp_path)


def synthetic_limits(rise_first):
    """Constraints in which the rise is the larger or the smaller of each pair"""
    limits = {}
    for index, (d, c, sense) in enumerate(constraint_points()):
        base = 0.05 + 0.01 * (index // 2)
        larger = (sense == "rise") == rise_first
        limits[(d, c, sense)] = base + (0.02 if larger else 0.0)
    return limits


def synthetic_figures(rise_first=False):
    rows = [[0.1 + 0.01 * row + load for load in LOADS_PF] for row in range(len(SLEWS_NS))]
    tables = {name: rows for name in TABLE_NAMES}
    limits = synthetic_limits(rise_first)
    constraints = {"setup": limits, "hold": {key: -value for key, value in limits.items()}}
    return {
        "ANQ_GDFF_1": {"arcs": {"CLK": tables, "SLEEP": tables}, "constraints": constraints,
                       "capacitance": {"CLK": 0.0025, "D": 0.0016, "SLEEP": 0.005}, "area": 76.2048},
        "ANQ_TGFF_1": {"arcs": {"CLK": tables}, "constraints": constraints,
                       "capacitance": {"CLK": 0.0027, "D": 0.0018}, "area": 58.0608},
    }


def fake_runner(limit, reference=0.2e-9, slope=1e-11):
    """A cell whose capture holds from the limit upward, with clock-to-Q rising as it nears it"""
    def run(cell, clock, corner, netlist, kind, trials, folder):
        values = {}
        for index, trial in enumerate(trials):
            margin = trial.offset - limit
            right = margin >= 0
            bit = 1 if trial.sense == "rise" else 0
            values[(index, "qend")] = (bit if right else 1 - bit) * 1.2
            values[(index, "delay")] = reference + slope / max(margin, 1e-6) if right else -1.0
        return values
    return run


def widest_runs(kind):
    """Bisection runs that the widest start bracket needs to reach the resolution"""
    import math
    width = max(high - low for low, high in (characterise.start_bracket(kind, d) for d in CONSTRAINT_SLEWS_NS))
    return math.ceil(math.log2(width / SEARCH_RESOLUTION_NS))


def test_search_finds_the_push_out_limit(tmp_path):
    # Clock-to-Q grows by the push-out 0.01 ns past the limit of 0.1234 ns
    found = search_constraint("ANQ_GDFF_1", "CLK", "tt", None, "setup", tmp_path,
                              runner=fake_runner(0.1234, slope=1e-14))
    for value in found.values():
        assert 0.1234 + 0.01 - SEARCH_RESOLUTION_NS <= value <= 0.1234 + 0.01 + SEARCH_RESOLUTION_NS


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_search_just_inside_and_one_run_short_of_its_limit(tmp_path, kind):
    runs = widest_runs(kind)
    search_constraint("ANQ_GDFF_1", "CLK", "tt", None, kind, tmp_path, runs=runs,
                      runner=fake_runner(0.1234, slope=1e-14))
    with pytest.raises(CharacteriseError, match=f"ended after {runs - 1} runs without a crossing"):
        search_constraint("ANQ_GDFF_1", "CLK", "tt", None, kind, tmp_path, runs=runs - 1,
                          runner=fake_runner(0.1234, slope=1e-14))


def test_search_without_a_crossing_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no crossing between"):
        search_constraint("ANQ_GDFF_1", "CLK", "tt", None, "setup", tmp_path, runner=fake_runner(-9.0))
    with pytest.raises(CharacteriseError, match="no capture"):
        search_constraint("ANQ_GDFF_1", "CLK", "tt", None, "setup", tmp_path, runner=fake_runner(9.0))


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
    limits = figures["ANQ_GDFF_1"]["constraints"]["setup"]
    d, c = CONSTRAINT_SLEWS_NS[2], CONSTRAINT_SLEWS_NS[1]
    assert setup.get_groups("rise_constraint")[0].get_array("values")[2][1] == pytest.approx(limits[(d, c, "rise")])
    assert setup.get_groups("fall_constraint")[0].get_array("values")[2][1] == pytest.approx(limits[(d, c, "fall")])


def test_missing_netlist_fails(tmp_path, capsys):
    assert characterise.main(["--no-extract", "--netlists", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "ANQ_GDFF_1.spice does not exist" in capsys.readouterr().err


def test_unknown_corner_is_refused(capsys):
    with pytest.raises(SystemExit):
        characterise.main(["--corner", "nokit"])
    assert "invalid choice: 'nokit'" in capsys.readouterr().err
