"""Constraint search tests"""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from anquo.constraints import (CONSTRAINT_SLEWS_NS, DRIFT, EXTEND_NS, EXTENSIONS, HELD_BOUND, HOLD_PUSH_OUT, PUSH_OUT,
                               SEARCH_RESOLUTION_NS, SEARCH_ROUNDS, VALUES, Bit, DataHold, DataSetup, Outcome, Point,
                               PulseWidth, SearchError, SleepHold, SleepSetup, Trial, WakeHold, WakeSetup, combine,
                               point_text, pulse, search, trials_deck, value_names, worst)
from anquo.crosscheck import CORNERS
from anquo.library import CharacteriseError, read_trials

CASES = Path(__file__).parent / "cases" / "constraints"
GDFF = ("ANQ_GDFF_1", ("CLK", "D", "SLEEP"))
VDD = CORNERS["tt"][1]
REFERENCE_S = 300e-12
HOLDS = {(CONSTRAINT_SLEWS_NS[0], CONSTRAINT_SLEWS_NS[0], "fall"): 0.040,
         (CONSTRAINT_SLEWS_NS[0], CONSTRAINT_SLEWS_NS[0], "rise"): -0.020}

# The bisection before the root finder took this many trials a point
BISECTION_TRIALS = 14


class FakeCell:
    """Stands in for the runner of trials; the values of each trial are a function of the trial,
    and every batch is kept"""

    def __init__(self, behaviour):
        self.behaviour = behaviour
        self.batches = []

    def __call__(self, task, trials, name):
        self.batches.append((task, name, list(trials)))
        values = {}
        for index, trial in enumerate(trials):
            row = self.behaviour(trial)
            values.update({(index, key): row[key] for key in VALUES})
        return values

    def searched(self):
        return [trial for task, _, trials in self.batches if task == "searches" for trial in trials]


def level(bit, share):
    """A level a share of VDD away from a bit, toward the other rail"""
    return abs(bit - share) * VDD


def captures(trial, push_out=0.0, master=0.0):
    """Q takes the captured bit with clock-to-Q longer than the reference by a share"""
    bit = trial.captured
    return {"qend": level(bit, 0), "qheld": level(bit, 1), "qmin": 0.0, "qmax": VDD, "sheld": level(bit, 1),
            "smin": 0.0, "smax": VDD, "slate": level(bit, 0), "send": level(bit, 0),
            "delay": REFERENCE_S * (1 + push_out),
            "master": master}


def misses(trial):
    row = captures(trial)
    row.update(qend=level(trial.captured, 1), slate=level(trial.captured, 1), send=level(trial.captured, 1),
               delay=-1.0)
    return row


def keeps(trial, q_move=0.0, s_move=0.0, s_end=None, s_late=None):
    """A held bit whose Q and S move toward the other rail by shares of VDD; each ends back at
    its level unless it moved past VDD/2, and S ends where given, having come from s_late"""
    bit = trial.captured
    q_end = 1.0 if q_move > 0.5 else 0.0
    if s_end is None:
        s_end = 1.0 if s_move > 0.5 else 0.0
    if s_late is None:
        s_late = s_end
    return {"qend": level(bit, q_end), "qheld": level(bit, 0), "qmin": min(level(bit, 0), level(bit, q_move)),
            "qmax": max(level(bit, 0), level(bit, q_move)), "sheld": level(bit, 0),
            "smin": min(level(bit, 0), level(bit, s_move)), "smax": max(level(bit, 0), level(bit, s_move)),
            "slate": level(bit, s_late), "send": level(bit, s_end), "delay": 0.0, "master": 0.0}


def ramped(limit, offset, slope=5.0):
    """The share of VDD that a held bit moves by: the bound at the limit, more below it"""
    return min(max(HELD_BOUND + slope * (limit - offset), 0.0), 1.0)


def held_cell(limit):
    """A held bit that moves further the earlier the edge comes; the limit is a function of the point"""
    return FakeCell(lambda trial: keeps(trial, q_move=ramped(limit(trial.point), trial.offset)))


def within(found, limit):
    """A limit is the holding end of a bracket no wider than the resolution"""
    return limit - 1e-9 <= found <= limit + SEARCH_RESOLUTION_NS + 1e-9


def read_curve(name):
    """Offsets in ns and push-out shares of a curve file, after its title and column names"""
    lines = (CASES / name).read_text().splitlines()
    assert lines[0].startswith("# ") and lines[1].split() == ["offset_ps", "push_out_percent"]
    curve = []
    for line in lines[2:]:
        offset, share = line.split()
        curve.append((float(offset) * 1e-3, float(share) / 100))
    assert len(curve) >= 2
    return curve


def push_out_at(curve, offset):
    """Linear between the rows; no capture before the first, none past the last"""
    if offset < curve[0][0]:
        return None
    for (x0, y0), (x1, y1) in zip(curve, curve[1:]):
        if offset <= x1:
            return y0 + (y1 - y0) * (offset - x0) / (x1 - x0)
    return 0.0


def first_crossing(curve, bound):
    for (x0, y0), (x1, y1) in zip(curve, curve[1:]):
        if y0 > bound >= y1:
            return x0 + (x1 - x0) * (y0 - bound) / (y0 - y1)
    raise AssertionError(f"the curve never falls to {bound}")


class StartedHold(DataHold):
    """A hold of D whose first point starts its bracket at a given offset"""

    def __init__(self, cell, pins, centre):
        super().__init__(cell, pins)
        self.centre = centre

    def estimate(self, point, known):
        return self.centre


@pytest.mark.parametrize("centre", [0.0, 0.1, 0.25, 0.5], ids=lambda centre: f"from {centre} ns")
def test_the_hold_search_finds_the_crossing_nearest_the_failure(tmp_path, centre):
    curve = read_curve("hold_push_out.txt")
    crossing = first_crossing(curve, HOLD_PUSH_OUT)
    bump = max(share for offset, share in curve if offset > crossing)
    assert PUSH_OUT < bump < HOLD_PUSH_OUT
    assert crossing < min(offset for offset, share in curve if share < PUSH_OUT)

    def behaviour(trial):
        share = push_out_at(curve, trial.offset)
        return misses(trial) if share is None else captures(trial, share)

    cell = FakeCell(behaviour)
    found = search({"hold": StartedHold(*GDFF, centre)}, "tt", None, tmp_path, runner=cell)
    for point, limit in found["hold"].items():
        assert within(limit, crossing), f"{point_text(DataHold(*GDFF), point)}: {limit} ns, not {crossing:.5f} ns"


@pytest.fixture
def dip_values():
    return read_trials((CASES / "dip_recovers.out").read_text(), 3, VALUES)


@pytest.mark.parametrize("arc", [SleepSetup(*GDFF, False), SleepSetup(*GDFF, True), WakeHold(*GDFF, False),
                                 WakeHold(*GDFF, True)], ids=lambda arc: f"{arc.title}, S {arc.watch_s}")
def test_a_dip_of_q_that_recovers_fails(dip_values, arc):
    for index, bit in ((0, 1), (1, 0)):
        trial = arc.trial(Point(0.0186, 0.0186, bit), 0.1, VDD)
        assert abs(dip_values[(index, "qend")] - trial.captured * VDD) < 1e-9
        outcome = arc.judge(dip_values, index, trial, VDD, None)
        assert not outcome.holds
        assert outcome.margin == pytest.approx(HELD_BOUND - 0.12)


@pytest.mark.parametrize("watch_s", [False, True])
def test_a_dip_of_s_that_recovers_fails_where_s_is_watched(dip_values, watch_s):
    arc = SleepSetup(*GDFF, watch_s)
    trial = arc.trial(Point(0.0186, 0.0186, 1), 0.1, VDD)
    assert arc.judge(dip_values, 2, trial, VDD, None).holds is not watch_s


def dipping(clean):
    """A held bit that flips below 50 ps and from there dips by 12 % of VDD and recovers, up to
    the clean offset"""
    def behaviour(trial):
        if trial.offset < 0.050:
            return keeps(trial, q_move=ramped(0.050, trial.offset))
        return keeps(trial, q_move=0.12 if trial.offset < clean else 0.0)
    return FakeCell(behaviour)


@pytest.mark.parametrize("arc", [SleepSetup(*GDFF, False), WakeHold(*GDFF, False)], ids=lambda arc: arc.title)
def test_offsets_where_q_dips_and_recovers_are_not_accepted(tmp_path, arc):
    found = search({"arc": arc}, "tt", None, tmp_path, runner=dipping(0.090))
    for point, limit in found["arc"].items():
        assert within(limit, 0.090), point_text(arc, point)


def test_a_search_where_q_always_dips_fails(tmp_path):
    arc = SleepSetup(*GDFF, False)
    with pytest.raises(SearchError, match=f"{arc.title}: the search ended after {SEARCH_ROUNDS} rounds with no"
                       " crossing yet for a stored"):
        search({"setup": arc}, "tt", None, tmp_path, runner=dipping(math.inf))


def all_arcs():
    return [DataSetup(*GDFF), DataHold(*GDFF), SleepSetup(*GDFF, False), SleepSetup(*GDFF, True), SleepHold(*GDFF),
            WakeHold(*GDFF, False), WakeHold(*GDFF, True), PulseWidth(*GDFF, True), PulseWidth(*GDFF, False),
            WakeSetup(*GDFF, HOLDS)]


def always(works):
    def behaviour(trial):
        if trial.capture:
            return captures(trial) if works else misses(trial)
        return keeps(trial) if works else keeps(trial, q_move=1.0)
    return FakeCell(behaviour)


def without_crossing():
    cases = []
    for works in (False, True):
        for arc in all_arcs():
            cases.append(pytest.param(arc, works, id=f"{arc.title}{', S' if arc.watch_s else ''} always"
                                         f" {'holds' if works else 'fails'}"))
    return cases


@pytest.mark.parametrize("arc, works", without_crossing())
def test_a_bracket_without_a_crossing_fails_naming_the_point(tmp_path, arc, works):
    rounds = 20
    cell = always(works)
    with pytest.raises(SearchError) as raised:
        search({"arc": arc}, "tt", None, tmp_path, rounds=rounds, runner=cell)
    message = str(raised.value)
    assert arc.title in message
    assert any(point_text(arc, point) in message for point in arc.points()), message
    assert len([batch for batch in cell.batches if batch[0] == "searches"]) <= rounds


def stored_limits(larger):
    """Limits of a stored bit that differ with the slews, larger for one bit"""
    def limit(point):
        base = 0.040 + 0.020 * CONSTRAINT_SLEWS_NS.index(point.constrained_slew) + 0.007 * CONSTRAINT_SLEWS_NS.index(
            point.clock_slew)
        return base + (0.033 if point.case == larger else 0.0)
    return limit


@pytest.mark.parametrize("arc", [SleepSetup(*GDFF, False), WakeHold(*GDFF, True)], ids=lambda arc: arc.title)
@pytest.mark.parametrize("larger", [0, 1], ids=["stored 0 larger", "stored 1 larger"])
def test_the_worse_stored_bit_is_taken(tmp_path, arc, larger):
    limit = stored_limits(larger)
    found = search({"sleep": arc}, "tt", None, tmp_path, runner=held_cell(limit))["sleep"]
    assert set(found) == set(arc.points())
    for point, value in found.items():
        assert within(value, limit(point))
    taken = worst(found)
    assert len(taken) == len(CONSTRAINT_SLEWS_NS) ** 2
    for (sleep, clock), value in taken.items():
        assert value == found[Point(sleep, clock, larger)]
        assert value > found[Point(sleep, clock, 1 - larger)]


def shared_search(folder):
    """Both criteria of the setup of SLEEP on a cell whose S leaves its bound below 80 ps and Q below 50 ps"""
    def behaviour(trial):
        return keeps(trial, q_move=ramped(0.050, trial.offset), s_move=min(ramped(0.080, trial.offset), 0.45))

    cell = FakeCell(behaviour)
    arcs = {"q": SleepSetup(*GDFF, False), "s2": SleepSetup(*GDFF, True)}
    assert arcs["q"].shares() == arcs["s2"].shares()
    return arcs, search(arcs, "tt", None, folder, runner=cell), cell


def test_arcs_that_share_trials_judge_them_by_their_own_criterion(tmp_path):
    arcs, found, _ = shared_search(tmp_path)
    for point in arcs["q"].points():
        assert within(found["q"][point], 0.050)
        assert within(found["s2"][point], 0.080)


def test_arcs_that_share_trials_run_each_once(tmp_path):
    _, _, cell = shared_search(tmp_path)
    runs = [(trial.point, round(trial.offset, 7)) for trial in cell.searched()]
    again = sorted({run for run in runs if runs.count(run) > 1}, key=str)
    assert not again, f"{len(again)} offsets ran twice, the first {again[0]}"


def capture_values(delay, end=0.0):
    """Values of a capture of a 1 whose Q ends a share of VDD short of it"""
    return {(0, "qend"): VDD * (1 - end), (0, "delay"): delay}


@pytest.mark.parametrize("arc, push_out", [(DataSetup(*GDFF), PUSH_OUT), (DataHold(*GDFF), HOLD_PUSH_OUT),
                                           (SleepHold(*GDFF), PUSH_OUT), (PulseWidth(*GDFF, True), PUSH_OUT)],
                         ids=lambda value: getattr(value, "title", str(value)))
def test_push_out_one_step_inside_and_past_its_bound(arc, push_out):
    trial = Trial({}, 10.0, 5.0, 6.0, 1, "rise")
    step = 1e-6
    inside = arc.judge(capture_values(REFERENCE_S * (1 + push_out - step)), 0, trial, VDD, REFERENCE_S)
    past = arc.judge(capture_values(REFERENCE_S * (1 + push_out + step)), 0, trial, VDD, REFERENCE_S)
    assert inside.holds and inside.margin == pytest.approx(step, rel=1e-3)
    assert not past.holds and past.margin == pytest.approx(-step, rel=1e-3)
    assert arc.judge(capture_values(REFERENCE_S, HELD_BOUND - step), 0, trial, VDD, REFERENCE_S).holds
    assert not arc.judge(capture_values(REFERENCE_S, HELD_BOUND + step), 0, trial, VDD, REFERENCE_S).holds
    assert arc.judge(capture_values(-1.0), 0, trial, VDD, REFERENCE_S) == Outcome(False, None)


def test_a_hold_of_d_takes_signoffs_bound_and_a_setup_does_not():
    trial = Trial({}, 10.0, 5.0, 6.0, 1, "rise")
    values = capture_values(REFERENCE_S * (1 + 0.0093))
    assert DataHold(*GDFF).judge(values, 0, trial, VDD, REFERENCE_S).holds
    assert not DataSetup(*GDFF).judge(values, 0, trial, VDD, REFERENCE_S).holds


@pytest.mark.parametrize("kind", [SleepSetup, WakeHold], ids=lambda kind: kind.title)
@pytest.mark.parametrize("watch_s", [False, True], ids=["Q", "Q and S"])
@pytest.mark.parametrize("bit", [0, 1])
def test_the_held_bound_one_step_inside_and_past(kind, watch_s, bit):
    arc = kind(*GDFF, watch_s)
    trial = arc.trial(Point(0.0186, 0.0186, bit), 0.1, VDD)
    step = 1e-6
    for q_move, s_move, holds in ((HELD_BOUND - step, 0.0, True), (HELD_BOUND + step, 0.0, False),
                                  (0.0, HELD_BOUND - step, True), (0.0, HELD_BOUND + step, not watch_s)):
        outcome = arc.judge({(0, key): value for key, value in keeps(trial, q_move, s_move).items()}, 0, trial,
                            VDD, None)
        assert outcome.holds is holds, (q_move, s_move)


def slow_s(settles, limit=0.050):
    """A held bit whose S ends 30 % of VDD from its level near the limit, in the first window, or
    in every window; where it settles, Q and S keep the bit above the limit and take the other below"""
    def behaviour(trial):
        move = ramped(limit, trial.offset)
        if abs(trial.offset - limit) < 0.010:
            base = SleepSetup(*GDFF, True).trial(trial.point, trial.offset, VDD).stop
            if not settles or trial.stop < base + EXTEND_NS / 2:
                return keeps(trial, q_move=min(move, 0.45), s_move=0.3, s_end=0.3, s_late=0.2)
        return keeps(trial, q_move=move, s_move=move)
    return FakeCell(behaviour)


def test_an_undecided_s_fails_after_its_longer_windows(tmp_path):
    arc = SleepSetup(*GDFF, True)
    cell = slow_s(settles=False)
    with pytest.raises(SearchError, match=f"after {EXTENSIONS} longer windows") as raised:
        search({"setup": arc}, "tt", None, tmp_path, runner=cell)

    # The named offset ran in the first window and then in each longer one
    windows = {}
    for trial in cell.searched():
        base = arc.trial(trial.point, trial.offset, VDD).stop
        windows.setdefault((trial.point, trial.offset), []).append(trial.stop - base)
    named = [(point, offset) for point, offset in windows
             if f"at {offset:.4g} ns for {point_text(arc, point)}" in str(raised.value)]
    assert len(named) == 1, str(raised.value)
    assert windows[named[0]] == pytest.approx([0.0] + [EXTEND_NS * 2 ** count for count in range(EXTENSIONS)])


def test_an_s_that_settles_in_the_second_window_passes(tmp_path):
    arc = SleepSetup(*GDFF, True)
    cell = slow_s(settles=True)
    found = search({"setup": arc}, "tt", None, tmp_path, runner=cell)
    for limit in found["setup"].values():
        assert within(limit, 0.050)

    # Every undecided offset ran again in a longer window
    searched = cell.searched()
    for trial in searched:
        base = arc.trial(trial.point, trial.offset, VDD).stop
        if abs(trial.offset - 0.050) < 0.010 and trial.stop < base + EXTEND_NS / 2:
            assert any(other.point == trial.point and other.offset == trial.offset
                       and other.stop == pytest.approx(base + EXTEND_NS) for other in searched), trial.offset


@pytest.mark.parametrize("drift", [DRIFT * 0.9, DRIFT * 1.1])
def test_an_s_past_its_bound_is_undecided_only_while_it_still_moves(drift):
    # A stored 0 asleep creeps up past the bound for milliseconds; that is a kept bit, not an open one
    arc = SleepSetup(*GDFF, False)
    trial = arc.trial(arc.points()[0], 0.1, VDD)
    row = keeps(trial, s_move=0.3, s_end=0.3, s_late=0.3 - drift)
    values = {(0, name): value for name, value in row.items()}
    assert arc.undecided(values, 0, VDD) is (drift > DRIFT)
    row = keeps(trial, s_move=0.3, s_end=0.3, s_late=0.3 + drift)
    values = {(0, name): value for name, value in row.items()}
    assert not arc.undecided(values, 0, VDD)


def test_an_undecided_s_while_the_bracket_widens_runs_again(tmp_path):
    arc = SleepSetup(*GDFF, True)
    first = arc.points()[0]
    seen = []

    # S of the first point stays undecided in the first window of the third offset it sees, the
    # first that widens the bracket, since the two start offsets fail far below the limit of 1 ns
    def behaviour(trial):
        if trial.point == first and trial.offset not in seen:
            seen.append(trial.offset)
        base = arc.trial(trial.point, trial.offset, VDD).stop
        if trial.point == first and seen.index(trial.offset) == 2 and trial.stop < base + EXTEND_NS / 2:
            return keeps(trial, q_move=0.45, s_move=0.3, s_end=0.3, s_late=0.2)
        move = ramped(1.0, trial.offset)
        return keeps(trial, q_move=move, s_move=move)

    cell = FakeCell(behaviour)
    found = search({"setup": arc}, "tt", None, tmp_path, runner=cell)
    assert within(found["setup"][first], 1.0)
    assert seen[2] > max(seen[:2])
    base = arc.trial(first, seen[2], VDD).stop
    again = [trial.stop for trial in cell.searched() if trial.point == first and trial.offset == seen[2]]
    assert again == pytest.approx([base, base + EXTEND_NS])


def test_the_first_setup_point_starts_from_the_delay_to_the_master(tmp_path):
    master = 0.200e-9
    arc = DataSetup(*GDFF)
    cell = FakeCell(lambda trial: captures(trial, master=master))
    with pytest.raises(SearchError, match="after 1 rounds"):
        search({"setup": arc}, "tt", None, tmp_path, rounds=1, runner=cell)
    first = [trial.offset for trial in cell.searched() if trial.point == arc.points()[0]]
    assert len(first) == 2
    assert sum(first) / 2 == pytest.approx(master * 1e9, abs=1e-6)


def setup_failure(point):
    return 0.030 + 0.040 * point.constrained_slew + 0.020 * point.clock_slew + (0.005 if point.case == "rise" else 0)


def test_a_smooth_setup_curve_takes_few_trials_a_point(tmp_path):
    # Clock-to-Q grows as 1/x from where the capture fails
    scale = 0.0002

    def behaviour(trial):
        gap = trial.offset - setup_failure(trial.point)
        return captures(trial, scale / gap) if gap > 0 else misses(trial)

    arc = DataSetup(*GDFF)
    cell = FakeCell(behaviour)
    found = search({"setup": arc}, "tt", None, tmp_path, runner=cell)
    for point, limit in found["setup"].items():
        reference = 1 + scale / (arc.reference(point) - setup_failure(point))
        crossing = setup_failure(point) + scale / (reference * (1 + PUSH_OUT) - 1)
        assert within(limit, crossing), point_text(arc, point)
    points = len(arc.points())
    mean = len(cell.searched()) / points
    total = sum(len(trials) for _, _, trials in cell.batches) / points
    assert total < BISECTION_TRIALS, (f"{mean:.2f} search trials a point, {total:.2f} with the reference,"
                                      f" against {BISECTION_TRIALS} of the bisection")


def crossings(points, level):
    """Times at which a PWL wave passes a level, and whether it rises there"""
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            times.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), v1 > v0))
    return times


def times(points, level):
    return [time for time, _ in crossings(points, level)]


@pytest.mark.parametrize("width", [0.5, 2.0])
def test_a_pulse_is_its_width_apart_at_half_swing_as_trapezoid_and_triangle(width):
    points = pulse(1, 10.0, width, 1.0, VDD)
    assert times(points, VDD / 2) == pytest.approx([10.0, 10.0 + width])
    assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))


@pytest.mark.parametrize("arc", all_arcs(), ids=lambda arc: f"{arc.title}{', S' if arc.watch_s else ''}")
def test_each_trial_starts_from_its_clk_level_and_its_edge_is_a_clk_edge(arc):
    # A pulse width starts with CLK high and a first capture, as signoff's arcs check does
    start = VDD if isinstance(arc, PulseWidth) else 0.0
    for point in arc.points():
        trial = arc.trial(point, 0.1, VDD)
        clock = trial.waves["CLK"]
        assert clock[0] == (0.0, start)
        edges = [time for time, rising in crossings(clock, VDD / 2) if rising == isinstance(arc, WakeHold)]
        assert any(time == pytest.approx(trial.edge) for time in edges), point
        assert trial.held < trial.edge < trial.stop


@pytest.mark.parametrize("arc, offset, clock, sleep, edge", [
    (SleepSetup(*GDFF, True), 0.2, False, True, -0.2),
    (SleepHold(*GDFF), 0.2, False, True, 0.2),
    (WakeHold(*GDFF, True), 0.2, True, False, 0.2),
], ids=["setup", "hold", "wake hold"])
def test_sleep_edges_sit_their_offset_from_the_clock_edge(arc, offset, clock, sleep, edge):
    point = Point(0.0186, 0.51636, 0)
    trial = arc.trial(point, offset, VDD)
    clock_edges = crossings(trial.waves["CLK"], VDD / 2)
    sleep_edges = crossings(trial.waves["SLEEP"], VDD / 2)
    assert any(time == pytest.approx(trial.edge) and rising == clock for time, rising in clock_edges)
    assert sleep_edges[-1][0] == pytest.approx(trial.edge + edge)
    assert sleep_edges[-1][1] == sleep


def test_the_late_wake_reverses_d_at_its_hold_time():
    arc = WakeSetup(*GDFF, HOLDS)
    for point in arc.points():
        trial = arc.trial(point, 0.1, VDD)
        hold = HOLDS[(0.0186, 0.0186, "fall" if point.case == 0 else "rise")]
        assert times(trial.waves["D"], VDD / 2)[-1] == pytest.approx(trial.edge + hold)
        assert times(trial.waves["SLEEP"], VDD / 2)[-1] == pytest.approx(trial.edge - 0.1)
        assert trial.captured == 1 - point.case


def test_a_wave_that_goes_back_in_time_is_refused():
    trial = Trial({"CLK": [(0.0, 0.0), (2.0, 1.2), (1.0, 0.0)]}, 10.0, 5.0, 6.0, 1, "rise")
    with pytest.raises(SearchError, match="the wave of CLK goes back in time"):
        trials_deck(*GDFF, "tt", "cell.spice", [trial])


def test_a_deck_names_every_value_of_every_trial():
    setup, held = DataSetup(*GDFF), SleepSetup(*GDFF, True)
    point = setup.points()[1]
    trials = [replace(setup.trial(point, 0.1, VDD), point=point, offset=0.1, master=True),
              replace(setup.trial(point, 0.2, VDD), point=point, offset=0.2)]
    point = held.points()[1]
    trials.append(replace(held.trial(point, 0.1, VDD), point=point, offset=0.1, capture=False))
    text = trials_deck(*GDFF, "tt", "cell.spice", trials)
    assert ".nodeset v(x1.m)=0" in text
    for index in range(len(trials)):
        for name in VALUES:
            assert f'echo "trial {index} {name} = ' in text, (index, name)
    assert text.count("\ntran ") == len(trials)
    assert ".include cell.spice" in text
    assert text.rstrip().endswith(".end")
    assert "quit" in text


def test_a_deck_of_trials_from_both_levels_of_d_is_refused():
    setup = DataSetup(*GDFF)
    trials = [replace(setup.trial(point, 0.1, VDD), point=point, offset=0.1) for point in setup.points()[:2]]
    with pytest.raises(SearchError, match="start from D at"):
        trials_deck(*GDFF, "tt", "cell.spice", trials)


@pytest.mark.parametrize("case, before, after", [("rise", 0, 1), ("fall", 1, 0)])
def test_a_hold_is_named_by_the_edge_of_d_after_the_clock(case, before, after):
    # Liberty's rise_constraint of a hold is D rising at the hold time, so the captured bit is 0
    arc = DataHold(*GDFF)
    trial = arc.trial(Point(0.0186, 0.0186, case), 0.1, VDD)
    data = trial.waves["D"]
    assert trial.captured == before
    assert times(data, VDD / 2)[-1] == pytest.approx(trial.edge + 0.1)
    assert data[-1][1] == after * VDD
    assert trial.sense == ("rise" if before else "fall")


@pytest.mark.parametrize("gap", [0.080, 0.160])
def test_a_pulse_that_fails_again_above_its_first_crossing_takes_the_upper_one(tmp_path, gap):
    # Captures from 0.2 ns, fails again between 0.3 ns and 0.3 ns plus the gap, and works above
    lower, upper = 0.200, 0.300 + gap

    def behaviour(trial):
        if trial.offset < lower or 0.300 <= trial.offset < upper:
            return misses(trial)
        return captures(trial)

    arc = PulseWidth(*GDFF, True)
    found = search({"pulse_high": arc}, "tt", None, tmp_path, runner=FakeCell(behaviour))
    for point, limit in found["pulse_high"].items():
        assert within(limit, upper), (point_text(arc, point), limit)


def test_the_hold_of_d_keeps_the_crossing_nearest_the_failure_without_trying_above_it(tmp_path):
    # A second failing band above the first crossing, which the hold passes over as the plan asks
    def behaviour(trial):
        if trial.offset < 0.070 or 0.150 <= trial.offset < 0.200:
            return misses(trial)
        return captures(trial)

    arc = DataHold(*GDFF)
    cell = FakeCell(behaviour)
    found = search({"hold": arc}, "tt", None, tmp_path, runner=cell)
    for point, limit in found["hold"].items():
        assert within(limit, 0.070), (point_text(arc, point), limit)


BANK = ("ANQ_GDFF2_1", ("CLK", "D0", "D1", "SLEEP"))
BANK_BITS = (Bit("D0", "Q0"), Bit("D1", "Q1"))


class BankCell(FakeCell):
    """Stands in for a two-bit bank; each bit's values are a function of the trial and the bit"""

    def __call__(self, task, trials, name):
        self.batches.append((task, name, list(trials)))
        values = {}
        for index, trial in enumerate(trials):
            for bit in BANK_BITS:
                row = self.behaviour(trial, bit)
                values.update({(index, f"{key}{bit.suffix}"): row[key] for key in VALUES})
        return values


def lane_offset(trial, bit):
    """The offset that a bit's own search asked for in a trial, or None where the bit had none"""
    offsets = dict(trial.offsets)
    return offsets.get(bit.data, offsets.get(""))


def bank_setup_cell(limits):
    """Each bit captures with a push-out that grows as its own D comes later than its limit"""
    def behaviour(trial, bit):
        offset = lane_offset(trial, bit)
        if offset is None or trial.offset is None:
            return captures(trial)
        if offset < limits[bit.data] - 0.02:
            return misses(trial)
        return captures(trial, max(PUSH_OUT + 0.2 * (limits[bit.data] - offset), 0.0))
    return BankCell(behaviour)


def wave_offset(trial, bit):
    """How long before the CLK edge a bit's D reaches its captured level, or None where it rests"""
    points = trial.waves[bit.data]
    if trial.offset is None or points[0][1] == points[-1][1]:
        return None
    return trial.edge - times(points, VDD / 2)[-1]


def crosstalk_cell(limits, crosstalk):
    """Each bit captures with a push-out that grows as its D comes later than its limit, and
    while another bit's D is near its own limit, that bit's master slows GCK for all"""
    def behaviour(trial, bit):
        offset = wave_offset(trial, bit)
        if offset is None:
            return captures(trial)
        if offset < limits[bit.data] - 0.02:
            return misses(trial)
        push_out = max(PUSH_OUT + 0.2 * (limits[bit.data] - offset), 0.0)
        for other in BANK_BITS:
            near = wave_offset(trial, other)
            if other != bit and near is not None and abs(near - limits[other.data]) < 0.05:
                push_out += crosstalk
        return captures(trial, push_out)
    return BankCell(behaviour)


@pytest.mark.parametrize("limits", [{"D0": 0.050, "D1": 0.080}, {"D0": 0.080, "D1": 0.050}],
                         ids=["bit 1 later", "bit 0 later"])
def test_each_bit_of_a_bank_finds_its_own_setup_with_the_others_at_rest(tmp_path, limits):
    # A push-out of 0.2 % from the other bit near its limit, about what GCK's slowing gave the bank
    arcs = {bit.data: DataSetup(*BANK, BANK_BITS, bit) for bit in BANK_BITS}
    cell = crosstalk_cell(limits, 0.002)
    found = search(arcs, "tt", None, tmp_path, runner=cell)
    for bit in BANK_BITS:
        for point, value in found[bit.data].items():
            assert within(value, limits[bit.data]), (bit, point, value)

    # Every transient moves one bit's D and holds the other's
    searched = cell.searched()
    print(f"constraints: {len(searched)} transients for the setups of two bits")
    assert all(len(trial.offsets) == 1 for trial in searched)
    for trial in searched:
        (moved, _), = trial.offsets
        rest = [bit for bit in BANK_BITS if bit.data != moved]
        assert all(trial.waves[bit.data][0][1] == trial.waves[bit.data][-1][1] for bit in rest)


def test_bits_searched_in_shared_transients_go_astray_with_crosstalk(tmp_path):
    # Both lanes in one transient, as an earlier characteriser ran them
    class Shared(DataSetup):
        def bundle(self):
            return "shared"

    limits = {"D0": 0.050, "D1": 0.080}
    arcs = {bit.data: Shared(*BANK, BANK_BITS, bit) for bit in BANK_BITS}
    found = search(arcs, "tt", None, tmp_path, runner=crosstalk_cell(limits, 0.002))
    wrong = [(bit.data, value) for bit in BANK_BITS for value in found[bit.data].values()
             if not within(value, limits[bit.data])]
    print(f"constraints: {len(wrong)} limits astray in shared transients")
    assert wrong


def bank_held_cell(limits):
    """Both bits hold at once; each moves further the earlier SLEEP comes before its own limit"""
    return BankCell(lambda trial, bit: keeps(trial, q_move=ramped(limits[bit.data], trial.offset)))


@pytest.mark.parametrize("limits", [{"D0": 0.040, "D1": 0.070}, {"D0": 0.070, "D1": 0.040}],
                         ids=["bit 1 worse", "bit 0 worse"])
def test_a_sleep_search_of_a_bank_takes_the_worst_bit(tmp_path, limits):
    arc = SleepSetup(*BANK, False, BANK_BITS)
    cell = bank_held_cell(limits)
    found = search({"sleep": arc}, "tt", None, tmp_path, runner=cell)["sleep"]
    for value in found.values():
        assert within(value, max(limits.values()))
    assert all(trial.waves["D0"] == trial.waves["D1"] for trial in cell.searched())


@pytest.mark.parametrize("first, second", [(0.004, 0.001), (0.001, 0.004)])
def test_the_outcome_of_several_bits_is_the_least(first, second):
    combined = combine([Outcome(True, first, 0.3), Outcome(True, second, 0.2)])
    assert combined.holds and combined.margin == min(first, second) and combined.figure == 0.2
    failed = combine([Outcome(first > second, first - 0.002), Outcome(second > first, second - 0.002)])
    assert not failed.holds and failed.margin == pytest.approx(min(first, second) - 0.002)
    assert combine([Outcome(True, first), Outcome(False)]) == Outcome(False)


def test_a_bit_of_a_bank_that_misses_fails_the_shared_capture():
    arc = SleepHold(*BANK, BANK_BITS)
    trial = Trial({}, 10.0, 5.0, 6.0, 1, "rise")
    values = {(0, "qend0"): VDD, (0, "delay0"): REFERENCE_S, (0, "qend1"): 0.0, (0, "delay1"): -1.0}
    assert not arc.judge(values, 0, trial, VDD, (REFERENCE_S, REFERENCE_S)).holds
    values.update({(0, "qend1"): VDD, (0, "delay1"): REFERENCE_S * (1 + PUSH_OUT + 1e-6)})
    assert not arc.judge(values, 0, trial, VDD, (REFERENCE_S, REFERENCE_S)).holds
    values[(0, "delay1")] = REFERENCE_S * (1 + PUSH_OUT - 1e-6)
    assert arc.judge(values, 0, trial, VDD, (REFERENCE_S, REFERENCE_S)).holds


def test_a_bank_deck_holds_every_bits_own_d_source(tmp_path):
    cell = bank_setup_cell({"D0": 0.050, "D1": 0.080})
    arcs = {bit.data: DataSetup(*BANK, BANK_BITS, bit) for bit in BANK_BITS}
    search(arcs, "tt", None, tmp_path, runner=cell)
    trial = next(trial for trial in cell.searched() if trial.offsets[0][0] == "D1")
    text = trials_deck(*BANK, "tt", "cell.spice", [trial], bits=BANK_BITS)
    lines = text.splitlines()
    print(f"constraints: a bank trial with D1 at {trial.offsets[0][1]:.4f} ns and D0 at rest")
    for pin in BANK[1]:
        assert f"V{pin} in_{pin.lower()} 0 PWL(0 0 1n 0)" in lines
    sources = {pin: next(line for line in lines if line.startswith(f"alter @v{pin}[pwl]")) for pin in ("d0", "d1")}
    assert sources["d0"] != sources["d1"]
    edge = times(trial.waves["D1"], VDD / 2)[-1]
    assert edge == pytest.approx(trial.edge - trial.offsets[0][1])
    assert trial.waves["D0"][0][1] == trial.waves["D0"][-1][1]
    assert "X1 in_clk in_d0 in_d1 in_sleep q0 q1 vdd vss ANQ_GDFF2_1" in lines
    assert any(line.startswith(".nodeset v(x1.m0)=") and " v(x1.m1)=" in line for line in lines)
    for name in value_names(BANK_BITS):
        assert f'echo "trial 0 {name} = ' in text, name
    assert "meas tran smin1 min v(x1.s1)" in text

    # Time the master of the moving bit only, since the bit at rest has no D edge
    text = trials_deck(*BANK, "tt", "cell.spice", [replace(trial, master=True)], bits=BANK_BITS)
    assert "meas tran master1 trig v(in_d1)" in text and "meas tran master0" not in text
    assert 'echo "trial 0 master0 = 0"' in text


def test_a_bank_output_without_a_bits_value_fails_naming_it():
    log = "".join(f"trial 0 {name} = 0\n" for name in value_names(BANK_BITS) if name != "delay1")
    with pytest.raises(CharacteriseError, match="no delay1 for trial 0"):
        read_trials(log, 1, value_names(BANK_BITS))


def test_the_late_wake_of_a_bank_reverses_each_bits_d_at_its_own_hold():
    later = {key: value + 0.015 for key, value in HOLDS.items()}
    arc = WakeSetup(*BANK, {"D0": HOLDS, "D1": later}, BANK_BITS)
    for point in arc.points():
        trial = arc.trial(point, 0.1, VDD)
        key = (0.0186, 0.0186, "fall" if point.case == 0 else "rise")
        assert times(trial.waves["D0"], VDD / 2)[-1] == pytest.approx(trial.edge + HOLDS[key])
        assert times(trial.waves["D1"], VDD / 2)[-1] == pytest.approx(trial.edge + later[key])
        assert "D" not in trial.waves
