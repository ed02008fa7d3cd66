"""Constraint search tests"""

import math

import pytest

from anquo.constraints import (CONSTRAINT_SLEWS_NS, HELD_BOUND, PUSH_OUT, SEARCH_RESOLUTION_NS, VALUES,
                               DataHold, DataSetup, Point, PulseWidth, SearchError, SleepHold, SleepSetup,
                               Trial, WakeHold, WakeSetup, pulse, search, trials_deck, worst)

GDFF = ("ANQ_GDFF_1", ("CLK", "D", "SLEEP"))
VDD = 1.2


def fake_runner(limit, reference=0.2e-9, slope=1e-14):
    """A cell that works from the limit upward, with clock-to-Q rising as a capture nears it; the
    limit may depend on the trial's point"""
    def run(arc, corner, netlist, trials, folder):
        values = {}
        for index, trial in enumerate(trials):
            margin = trial.offset - (limit(trial.point) if callable(limit) else limit)
            works = margin >= 0
            held = (1 - trial.captured) * VDD if arc.capture else trial.captured * VDD
            end = trial.captured * VDD if works else held if arc.capture else (1 - trial.captured) * VDD
            row = {"qend": end, "qheld": held, "qmin": min(held, end), "qmax": max(held, end),
                   "sheld": held, "smin": min(held, end), "smax": max(held, end),
                   "delay": reference + slope / max(margin, 1e-6) if works else -1.0}
            values.update({(index, name): row[name] for name in VALUES})
        return values
    return run


def runs_needed(arc):
    width = max(high - low for low, high in (arc.bracket(point) for point in arc.points()))
    return math.ceil(math.log2(width / SEARCH_RESOLUTION_NS))


def test_a_capture_search_finds_the_push_out_limit(tmp_path):
    # Clock-to-Q grows by the push-out 2 ps past the limit of 0.1234 ns
    slope = PUSH_OUT * 0.2e-9 * 0.002
    found = search(DataSetup(*GDFF), "tt", None, tmp_path, runner=fake_runner(0.1234, slope=slope))
    for value in found.values():
        assert 0.1254 - SEARCH_RESOLUTION_NS <= value <= 0.1254 + SEARCH_RESOLUTION_NS


@pytest.mark.parametrize("arc", [DataSetup(*GDFF), DataHold(*GDFF), SleepSetup(*GDFF, True),
                                 SleepHold(*GDFF), WakeHold(*GDFF, False), PulseWidth(*GDFF, True)],
                         ids=lambda arc: arc.title)
def test_a_search_just_inside_and_one_run_short_of_its_limit(tmp_path, arc):
    runs = runs_needed(arc)
    search(arc, "tt", None, tmp_path, runs=runs, runner=fake_runner(0.1234))
    with pytest.raises(SearchError, match=f"ended after {runs - 1} runs without a crossing"):
        search(arc, "tt", None, tmp_path, runs=runs - 1, runner=fake_runner(0.1234))


def test_a_search_without_a_crossing_fails(tmp_path):
    with pytest.raises(SearchError, match="no crossing between"):
        search(SleepSetup(*GDFF, True), "tt", None, tmp_path, runner=fake_runner(-9.0))
    with pytest.raises(SearchError, match="no crossing between"):
        search(WakeHold(*GDFF, True), "tt", None, tmp_path, runner=fake_runner(9.0))
    with pytest.raises(SearchError, match="no capture"):
        search(SleepHold(*GDFF), "tt", None, tmp_path, runner=fake_runner(9.0))


@pytest.mark.parametrize("larger", [0, 1])
def test_the_worse_stored_bit_is_taken(tmp_path, larger):
    def limit(point):
        return 0.150 if point.case == larger else 0.050
    found = search(WakeHold(*GDFF, True), "tt", None, tmp_path, runner=fake_runner(limit))
    for key, value in worst(found).items():
        assert value == pytest.approx(0.150, abs=SEARCH_RESOLUTION_NS)
    assert len(worst(found)) == len(CONSTRAINT_SLEWS_NS) ** 2


def held_values(q_move, s_move):
    names = {"qend": VDD + q_move, "qheld": VDD, "qmin": VDD, "qmax": VDD + q_move,
             "sheld": VDD, "smin": VDD - s_move, "smax": VDD, "delay": 0.0}
    return {(0, name): value for name, value in names.items()}


def held_trial():
    return Trial({}, 10.0, 5.0, 6.0, 1, "fall")


@pytest.mark.parametrize("watch_s", [True, False])
def test_the_bound_on_s_one_step_inside_and_past(watch_s):
    arc = SleepSetup(*GDFF, watch_s)
    step = 1e-4
    assert arc.passes(held_values(0.0, HELD_BOUND * VDD - step), 0, held_trial(), VDD, None)
    assert arc.passes(held_values(0.0, HELD_BOUND * VDD + step), 0, held_trial(), VDD, None) is not watch_s
    assert arc.passes(held_values(-HELD_BOUND * VDD + step, 0.0), 0, held_trial(), VDD, None)
    assert not arc.passes(held_values(-HELD_BOUND * VDD - step, 0.0), 0, held_trial(), VDD, None)


def test_a_capture_within_the_push_out_passes_and_one_past_fails():
    arc = SleepHold(*GDFF)
    trial = Trial({}, 10.0, 5.0, 6.0, 1, "rise")
    reference = 0.3e-9
    values = {(0, "qend"): VDD, (0, "delay"): reference * (1 + PUSH_OUT) - 1e-15}
    assert arc.passes(values, 0, trial, VDD, reference)
    values[(0, "delay")] = reference * (1 + PUSH_OUT) + 1e-15
    assert not arc.passes(values, 0, trial, VDD, reference)
    values[(0, "qend")] = 0.0
    assert not arc.passes(values, 0, trial, VDD, None)


def crossings(points, level):
    """Times at which a PWL wave passes a level"""
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return times


@pytest.mark.parametrize("width", [0.5, 2.0])
def test_a_pulse_is_its_width_apart_at_half_swing_as_trapezoid_and_triangle(width):
    points = pulse(1, 10.0, width, 1.0, VDD)
    assert crossings(points, VDD / 2) == pytest.approx([10.0, 10.0 + width])
    assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))


@pytest.mark.parametrize("arc, offset, clock, sleep, edge", [
    (SleepSetup(*GDFF, True), 0.2, "fall", "rise", -0.2),
    (SleepHold(*GDFF), 0.2, "fall", "rise", 0.2),
    (WakeHold(*GDFF, True), 0.2, "rise", "fall", 0.2),
], ids=["setup", "hold", "wake hold"])
def test_sleep_edges_sit_their_offset_from_the_clock_edge(arc, offset, clock, sleep, edge):
    point = Point(0.0186, 0.51636, 0)
    trial = arc.trial(point, offset, VDD)
    clock_times = crossings(trial.waves["CLK"], VDD / 2)
    sleep_times = crossings(trial.waves["SLEEP"], VDD / 2)
    assert trial.edge in [pytest.approx(time) for time in clock_times]
    assert sleep_times[-1] == pytest.approx(trial.edge + edge)


def test_the_late_wake_reverses_d_at_its_hold_time():
    holds = {(0.0186, 0.0186, "fall"): 0.040, (0.0186, 0.0186, "rise"): -0.020}
    arc = WakeSetup(*GDFF, holds)
    for point in arc.points():
        trial = arc.trial(point, 0.1, VDD)
        hold = holds[(0.0186, 0.0186, "fall" if point.case == 0 else "rise")]
        assert crossings(trial.waves["D"], VDD / 2)[-1] == pytest.approx(trial.edge + hold)
        assert crossings(trial.waves["SLEEP"], VDD / 2)[-1] == pytest.approx(trial.edge - 0.1)
        assert trial.captured == 1 - point.case


def test_a_wave_that_goes_back_in_time_is_refused():
    arc = DataSetup(*GDFF)
    trial = Trial({"CLK": [(0.0, 0.0), (2.0, 1.2), (1.0, 0.0)]}, 10.0, 5.0, 6.0, 1, "rise")
    with pytest.raises(SearchError, match="goes back in time"):
        trials_deck(arc, "tt", "cell.spice", [trial])


def test_a_deck_names_every_value_of_every_trial():
    arc = SleepSetup(*GDFF, True)
    trials = [arc.trial(point, 0.1, VDD) for point in arc.points()[:2]]
    text = trials_deck(arc, "tt", "cell.spice", trials)
    for index in range(2):
        for name in VALUES:
            assert f'echo "trial {index} {name} = ' in text
    assert text.rstrip().endswith(".end")
    assert "quit" in text


@pytest.mark.parametrize("case, before, after", [("rise", 0, 1), ("fall", 1, 0)])
def test_a_hold_is_named_by_the_edge_of_d_after_the_clock(case, before, after):
    # Liberty's rise_constraint of a hold is D rising at the hold time, so the captured bit is 0
    arc = DataHold(*GDFF)
    trial = arc.trial(Point(0.0186, 0.0186, case), 0.1, VDD)
    data = trial.waves["D"]
    assert trial.captured == before
    assert crossings(data, VDD / 2)[-1] == pytest.approx(trial.edge + 0.1)
    assert data[-1][1] == after * VDD
    assert trial.sense == ("rise" if before else "fall")
