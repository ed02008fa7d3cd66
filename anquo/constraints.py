"""Constraint searches of the drawn cells"""

import math
from dataclasses import dataclass, replace
from pathlib import Path

from anquo.crosscheck import CORNERS, corner_header, ngspice_folder, run_deck
from anquo.library import read_trials

# A straight input ramp takes its whole swing in this many times the 20 to 80 % slew
RAMP_PER_SLEW = 1 / 0.6

# Setup and hold tables, on this grid of constrained slews (index_1) by clock slews (index_2), in ns
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 2.5074)
SEARCH_RESOLUTION_NS = 0.001
SEARCH_RUNS = 14
REFERENCE_NS = 1.5

# Gear integration with a tight truncation error, the options of signoff's own decks, stays within
# 0.6 ps of a 10 ps-step trapezoidal run at a 100 ps maximum step and costs 40 % of its time. The
# larger current tolerance also stops ngspice finding its step too small at the start of a slow
# SLEEP ramp.
OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-9"
STEP_PS = 100

# A capture holds where the bit is right and clock-to-Q grows by less than this share, which
# leaves room under the 1 % that signoff's arcs check allows at the limit
PUSH_OUT = 0.005

# The push-out of a hold of D is not monotonic: D leaving the bit while the slave closes slows
# Q by up to 0.93 % on ANQ_TGFF_1 at a slow CLK before the capture fails at a shorter hold, so a
# search at 0.5 % stops on that bump, far above where signoff's arcs check, which allows 1 %,
# finds the cell working. The hold searches therefore take signoff's own bound.
HOLD_PUSH_OUT = 0.01

# A held bit keeps Q, and for the bound of the second review's case S2 also S, within this share
# of VDD of their levels before the edges
HELD_BOUND = 0.1

# D edges that only set up a trial, and the slews at which the late wake of case S1 is measured
SETUP_RAMP_NS = 0.0186 * RAMP_PER_SLEW
WAKE_SLEW_NS = CONSTRAINT_SLEWS_NS[0]

VALUES = ("qend", "qheld", "qmin", "qmax", "sheld", "smin", "smax", "delay")


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """A grid point of a search: the slews of the constrained and the related pin, and the case,
    which is the sense of D for the constraints of D and the stored bit for the others"""
    constrained_slew: float
    clock_slew: float
    case: object


@dataclass(frozen=True)
class Trial:
    """The input waves of one transient, in ns and V, and what its measures judge"""
    waves: dict
    stop: float
    held: float
    edge: float
    captured: int
    sense: str
    point: Point = None
    offset: float = None


def ramp(slew):
    return slew * RAMP_PER_SLEW


def wave(start, changes, vdd):
    """PWL points of a wave that starts at a level and changes at the given 50 % times"""
    points = [(0.0, start * vdd)]
    level = start
    for time, new, width in changes:
        points += [(time - width / 2, level * vdd), (time + width / 2, new * vdd)]
        level = new
    return points


def pulse(start, first, width, edge_ramp, vdd):
    """A clock that leaves its level at a 50 % time and comes back a pulse width later; a pulse
    narrower than the ramp is a triangle that turns where the two ramps meet"""
    other = 1 - start
    if width >= edge_ramp:
        return wave(start, [(first, other, edge_ramp), (first + width, start, edge_ramp)], vdd)
    depth = width / edge_ramp
    turn = start + (other - start) * (0.5 + depth / 2)
    return [(0.0, start * vdd), (first - edge_ramp / 2, start * vdd), (first + width / 2, turn * vdd),
            (first + width + edge_ramp / 2, start * vdd)]


class Arc:
    """One kind of search; a subclass gives the waves of a trial and how it is judged"""
    push_out = PUSH_OUT
    pin = "D"
    related = "CLK"
    timing_type = ""
    table = ""
    capture = True
    watch_s = False
    title = ""

    def __init__(self, cell, pins):
        self.cell = cell
        self.pins = pins

    def points(self):
        return [Point(constrained, clock, case) for constrained in CONSTRAINT_SLEWS_NS
                for clock in CONSTRAINT_SLEWS_NS for case in (0, 1)]

    def half(self, point):
        return 2 * (ramp(point.constrained_slew) + ramp(point.clock_slew)) + 4.0

    def bracket(self, point):
        raise NotImplementedError

    def reference(self, point):
        return None

    def trial(self, point, offset, vdd):
        raise NotImplementedError

    def passes(self, values, index, trial, vdd, reference):
        """The right bit at the end, clock-to-Q within the push-out of the reference, or a held
        bit that stays within its bound"""
        if abs(values[(index, "qend")] - trial.captured * vdd) > HELD_BOUND * vdd:
            return False
        if self.capture:
            delay = values[(index, "delay")]
            return delay > 0 and (reference is None or delay <= reference * (1 + self.push_out))
        moved = max(abs(values[(index, "qmin")] - values[(index, "qheld")]),
                    abs(values[(index, "qmax")] - values[(index, "qheld")]))
        if self.watch_s:
            moved = max(moved, abs(values[(index, "smin")] - values[(index, "sheld")]),
                        abs(values[(index, "smax")] - values[(index, "sheld")]))
        return moved <= HELD_BOUND * vdd

    def name(self):
        return f"{self.title} of {self.cell}"


class DataSetup(Arc):
    """D changes to the captured bit by its setup before the falling CLK"""
    timing_type = "setup_falling"
    title = "setup of D"

    def points(self):
        return [Point(d, c, sense) for d in CONSTRAINT_SLEWS_NS for c in CONSTRAINT_SLEWS_NS
                for sense in ("rise", "fall")]

    def half(self, point):
        return (point.constrained_slew + point.clock_slew) * RAMP_PER_SLEW + REFERENCE_NS + 0.5

    def bracket(self, point):
        return [-0.5 - ramp(point.constrained_slew) / 2, 1.0 + ramp(point.constrained_slew) / 2]

    def reference(self, point):
        return REFERENCE_NS + ramp(point.constrained_slew) / 2

    def clock(self, point, half, vdd):
        edge = ramp(point.clock_slew)
        return wave(1, [(half, 0, edge), (2 * half, 1, edge), (3 * half, 0, edge)], vdd)

    def trial(self, point, offset, vdd):
        half = self.half(point)
        edge = 3 * half
        captured = 1 if point.case == "rise" else 0
        dramp = ramp(point.constrained_slew)
        data = wave(1 - captured, [(edge - offset, captured, dramp)], vdd)
        stop = edge + ramp(point.clock_slew) / 2 + REFERENCE_NS
        return Trial({"CLK": self.clock(point, half, vdd), "D": data}, stop, edge - half / 2, edge,
                     captured, point.case)


class DataHold(DataSetup):
    """D takes the captured bit soon after the first capture and leaves it by its hold after the
    falling CLK; the case names the edge of D at the hold time, as Liberty does"""
    timing_type = "hold_falling"
    title = "hold of D"
    push_out = HOLD_PUSH_OUT

    def bracket(self, point):
        return [-1.0 - ramp(point.constrained_slew) / 2, 1.0 + ramp(point.constrained_slew) / 2]

    def trial(self, point, offset, vdd):
        half = self.half(point)
        edge = 3 * half
        captured = 0 if point.case == "rise" else 1
        dramp = ramp(point.constrained_slew)
        arrive = half + ramp(point.clock_slew) / 2 + 0.5 + dramp / 2
        leave = edge + offset
        if leave - dramp / 2 < arrive + dramp / 2:
            raise SearchError(f"{self.name()} trial at {offset} ns: D would leave the captured bit"
                              " before it has settled there")
        data = wave(1 - captured, [(arrive, captured, dramp), (leave, 1 - captured, dramp)], vdd)
        stop = edge + ramp(point.clock_slew) / 2 + max(offset, 0) + dramp + REFERENCE_NS
        return Trial({"CLK": self.clock(point, half, vdd), "D": data}, stop, edge - half / 2, edge,
                     captured, "rise" if captured else "fall")


class SleepArc(Arc):
    """A SLEEP edge against CLK; the cell stores a bit and then sees D opposite to it"""
    pin = "SLEEP"

    def sense(self, point):
        return "fall" if point.case else "rise"

    def waves(self, point, half, vdd, clock_changes, sleep_changes, data_time):
        bit = point.case
        clock = wave(1, [(time, level, ramp(point.clock_slew)) for time, level in clock_changes], vdd)
        sleep = wave(0, [(time, level, ramp(point.constrained_slew) if slewed else SETUP_RAMP_NS)
                         for time, level, slewed in sleep_changes], vdd)
        data = wave(bit, [(data_time, 1 - bit, SETUP_RAMP_NS)], vdd)
        return {"CLK": clock, "D": data, "SLEEP": sleep}


class HeldArc(SleepArc):
    """A SLEEP edge that must leave the held bit alone, judged on Q and, for case S2, also on S"""
    capture = False

    def __init__(self, cell, pins, watch_s):
        super().__init__(cell, pins)
        self.watch_s = watch_s

    def bracket(self, point):
        width = (ramp(point.constrained_slew) + ramp(point.clock_slew)) / 2
        return [-0.5 - width, 1.0 + width]


class SleepSetup(HeldArc):
    """SLEEP rises by its setup before the falling CLK, so that D opposite to Q is not stored"""
    timing_type = "setup_falling"
    table = "rise_constraint"
    title = "setup of SLEEP rising"

    def trial(self, point, offset, vdd):
        half = self.half(point)
        edge = 3 * half
        changes = [(half, 0), (2 * half, 1), (edge, 0)]
        waves = self.waves(point, half, vdd, changes, [(edge - offset, 1, True)], 2.5 * half)
        held = min(edge - ramp(point.clock_slew) / 2, edge - offset - ramp(point.constrained_slew) / 2) - 0.05
        stop = edge + ramp(point.clock_slew) / 2 + REFERENCE_NS
        return Trial(waves, stop, held, edge, point.case, self.sense(point))


class SleepHold(SleepArc):
    """SLEEP rises by its hold after the falling CLK, late enough for D to be captured in time"""
    timing_type = "hold_falling"
    table = "rise_constraint"
    title = "hold of SLEEP rising"

    def bracket(self, point):
        width = (ramp(point.constrained_slew) + ramp(point.clock_slew)) / 2
        return [-0.5 - width, 1.5 + width]

    def reference(self, point):
        return self.bracket(point)[1] + 0.5

    def trial(self, point, offset, vdd):
        half = self.half(point)
        edge = 3 * half
        changes = [(half, 0), (2 * half, 1), (edge, 0)]
        waves = self.waves(point, half, vdd, changes, [(edge + offset, 1, True)], 2.5 * half)
        stop = edge + max(offset, 0) + (ramp(point.constrained_slew) + ramp(point.clock_slew)) / 2 + REFERENCE_NS
        sense = "rise" if point.case == 0 else "fall"
        return Trial(waves, stop, edge - half / 2, edge, 1 - point.case, sense)


class WakeHold(HeldArc):
    """SLEEP falls by its hold after the rising CLK, so that the waking cell does not store D
    opposite to Q at the end of the low phase"""
    timing_type = "hold_rising"
    table = "fall_constraint"
    title = "hold of SLEEP falling"

    def trial(self, point, offset, vdd):
        half = self.half(point)
        edge = 4 * half
        changes = [(half, 0), (2 * half, 1), (3 * half, 0), (edge, 1)]
        waves = self.waves(point, half, vdd, changes, [(2.5 * half, 1, False), (edge + offset, 0, True)],
                           2.75 * half)
        held = min(edge - ramp(point.clock_slew) / 2, edge + offset - ramp(point.constrained_slew) / 2) - 0.05
        stop = edge + max(offset, 0) + (ramp(point.constrained_slew) + ramp(point.clock_slew)) / 2 + REFERENCE_NS
        return Trial(waves, stop, held, edge, point.case, self.sense(point))


class WakeSetup(SleepArc):
    """SLEEP falls by this setup before the falling CLK, early enough that D reversed at its hold
    time is never stored (second review, case S1); one point, not a Liberty table"""
    title = "setup of SLEEP falling"
    capture = False

    def __init__(self, cell, pins, holds):
        super().__init__(cell, pins)
        self.holds = holds

    def points(self):
        return [Point(WAKE_SLEW_NS, WAKE_SLEW_NS, bit) for bit in (0, 1)]

    def bracket(self, point):
        return [-1.0, 1.0]

    def passes(self, values, index, trial, vdd, reference):
        return abs(values[(index, "qend")] - trial.captured * vdd) <= HELD_BOUND * vdd

    def trial(self, point, offset, vdd):
        half = self.half(point)
        edge = 3 * half
        bit = point.case
        changes = [(half, 0), (2 * half, 1), (edge, 0)]
        waves = self.waves(point, half, vdd, changes, [(2.25 * half, 1, False), (edge - offset, 0, True)],
                           2.5 * half)

        # D takes the new bit before the edge and reverses to the stored one at its hold time
        hold = self.holds[(WAKE_SLEW_NS, WAKE_SLEW_NS, "fall" if bit == 0 else "rise")]
        dramp = ramp(WAKE_SLEW_NS)
        waves["D"] = wave(bit, [(2.5 * half, 1 - bit, SETUP_RAMP_NS), (edge + hold, bit, dramp)], vdd)
        stop = edge + max(-offset, 0) + ramp(WAKE_SLEW_NS) + REFERENCE_NS
        return Trial(waves, stop, edge - half / 2, edge, 1 - bit, "rise" if bit == 0 else "fall")


class PulseWidth(Arc):
    """The shortest CLK pulse, high or low, around which the cell still captures D in time"""
    pin = "CLK"
    timing_type = "min_pulse_width"

    def __init__(self, cell, pins, high):
        super().__init__(cell, pins)
        self.high = high
        self.table = "rise_constraint" if high else "fall_constraint"
        self.title = f"pulse width of CLK {'high' if high else 'low'}"

    def points(self):
        return [Point(clock, clock, bit) for clock in CONSTRAINT_SLEWS_NS for bit in (0, 1)]

    def half(self, point):
        return 2 * ramp(point.clock_slew) + 4.0

    def bracket(self, point):
        return [0.01, 1.5 + ramp(point.clock_slew)]

    def reference(self, point):
        return self.half(point)

    def trial(self, point, offset, vdd):
        half = self.half(point)
        edge = 3 * half
        bit = point.case
        edge_ramp = ramp(point.clock_slew)
        if self.high:
            clock = wave(1, [(half, 0, edge_ramp)], vdd) + pulse(0, edge - offset, offset, edge_ramp, vdd)[1:]
            data = wave(bit, [(1.5 * half, 1 - bit, SETUP_RAMP_NS)], vdd)
            stop = edge + edge_ramp / 2 + REFERENCE_NS
        else:
            clock = wave(1, [(half, 0, edge_ramp), (2 * half, 1, edge_ramp)], vdd)
            clock += pulse(1, edge, offset, edge_ramp, vdd)[1:]
            data = wave(bit, [(2.5 * half, 1 - bit, SETUP_RAMP_NS)], vdd)
            stop = edge + max(offset, edge_ramp) + REFERENCE_NS
        waves = {"CLK": clock, "D": data}
        return Trial(waves, stop, edge - half / 2, edge, 1 - bit, "rise" if bit == 0 else "fall")


def pwl_vector(points):
    return "[ " + " ".join(f"{time * 1e-9:.9g} {level:.6g}" for time, level in points) + " ]"


def trials_deck(arc, corner, netlist, trials):
    """Every trial in one ngspice process; each prints Q at the end, Q and S around the held levels,
    and clock-to-Q where it captures"""
    vdd = CORNERS[corner][1]
    lines = [f"{arc.name()}, written by python3 -m anquo.characterise"] + corner_header(corner)
    lines += [f".include {netlist}", "VSS vss 0 0", "VDD vdd 0 {vdd}"]
    for pin in arc.pins:
        lines.append(f"V{pin} in_{pin.lower()} 0 PWL(0 0 1n 0)")
    lines += [f"X1 {' '.join(f'in_{pin.lower()}' for pin in arc.pins)} q vdd vss {arc.cell}", "CQ q 0 1f", OPTIONS]

    lines += [".control", "set num_threads=1"]
    for index, trial in enumerate(trials):
        for pin in arc.pins:
            points = trial.waves.get(pin, [(0.0, 0.0), (1.0, 0.0)])
            if any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
                raise SearchError(f"{arc.name()} trial {index}: the wave of {pin} goes back in time")
            lines.append(f"alter @v{pin.lower()}[pwl] = {pwl_vector(points)}")
        window = f"from={trial.held:.6g}n to={trial.stop:.6g}n"
        lines += [f"tran 1p {trial.stop:.6g}n 0 {STEP_PS}p",
                  f"meas tran qend find v(q) at={trial.stop - 0.01:.6g}n",
                  f"meas tran qheld find v(q) at={trial.held:.6g}n",
                  f"meas tran qmin min v(q) {window}",
                  f"meas tran qmax max v(q) {window}",
                  f"meas tran sheld find v(x1.s) at={trial.held:.6g}n",
                  f"meas tran smin min v(x1.s) {window}",
                  f"meas tran smax max v(x1.s) {window}"]
        lines += [f"echo \"trial {index} {name} = $&{name}\"" for name in VALUES[:-1]]
        if arc.capture:
            lines += [f"if abs(qend - {trial.captured * vdd}) < {HELD_BOUND * vdd}",
                      f"  meas tran tq when v(q)={0.5 * vdd} {trial.sense}=1 td={trial.held:.6g}n",
                      f"  let delay = tq - {trial.edge * 1e-9:.9g}",
                      f"  echo \"trial {index} delay = $&delay\"",
                      "else",
                      f"  echo \"trial {index} delay = -1\"",
                      "end"]
        else:
            lines.append(f"echo \"trial {index} delay = 0\"")
        lines.append("destroy all")

    # Quit at once, since batch mode would otherwise run the last transient again
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_trials(arc, corner, netlist, trials, folder):
    log = run_deck(ngspice_folder(folder), trials_deck(arc, corner, netlist, trials), timeout=3600)
    return read_trials(log, len(trials), VALUES)


def search(arc, corner, netlist, folder, runs=SEARCH_RUNS, runner=None):
    """Bisection of every grid point at once, one ngspice process a step, to the search resolution.

    Every limit holds from itself upward, so each point keeps a bracket whose upper end passes; a
    point whose bracket does not close within the runs fails.
    """
    vdd = CORNERS[corner][1]
    points = arc.points()
    run = runner or run_trials
    where = f"{arc.cell} {corner} {arc.title}"

    def make(point, offset):
        return replace(arc.trial(point, offset, vdd), point=point, offset=offset)

    def judge(values, index, point, offset, reference):
        return arc.passes(values, index, make(point, offset), vdd, reference)

    # Reference clock-to-Q, far from the limit
    references = [None] * len(points)
    if arc.capture:
        offsets = [arc.reference(point) for point in points]
        values = run(arc, corner, netlist, [make(p, o) for p, o in zip(points, offsets)],
                     Path(folder) / "reference")
        for index, (point, offset) in enumerate(zip(points, offsets)):
            if not judge(values, index, point, offset, None):
                raise SearchError(f"{where}: no capture at {offset:.4g} ns for {point_text(arc, point)}")
            references[index] = values[(index, "delay")]

    # Both ends of the start bracket, of which the upper must hold and the lower must not
    brackets = [arc.bracket(point) for point in points]
    trials = [make(point, bracket[end]) for end in (1, 0) for point, bracket in zip(points, brackets)]
    values = run(arc, corner, netlist, trials, Path(folder) / "ends")
    for index, point in enumerate(points):
        low, high = brackets[index]
        holds = judge(values, index, point, high, references[index])
        fails = not judge(values, index + len(points), point, low, references[index])
        if not (holds and fails):
            raise SearchError(f"{where}: no crossing between {low:.4g} and {high:.4g} ns for"
                              f" {point_text(arc, point)}")

    # Halve the open brackets only
    for step in range(runs):
        open_points = [index for index, (low, high) in enumerate(brackets) if high - low > SEARCH_RESOLUTION_NS]
        if not open_points:
            break
        probes = {index: sum(brackets[index]) / 2 for index in open_points}
        values = run(arc, corner, netlist, [make(points[index], probes[index]) for index in open_points],
                     Path(folder) / f"step{step}")
        for slot, index in enumerate(open_points):
            passes = judge(values, slot, points[index], probes[index], references[index])
            brackets[index][1 if passes else 0] = probes[index]
    unfinished = [index for index, (low, high) in enumerate(brackets) if high - low > SEARCH_RESOLUTION_NS]
    if unfinished:
        raise SearchError(f"{where}: the search ended after {runs} runs without a crossing for"
                          f" {point_text(arc, points[unfinished[0]])}")
    return {point: bracket[1] for point, bracket in zip(points, brackets)}


def point_text(arc, point):
    case = f"D {point.case}" if isinstance(point.case, str) else f"a stored {point.case}"
    return (f"{case} at slews {point.constrained_slew} ns on {arc.pin} and {point.clock_slew} ns"
            f" on {arc.related}")


def worst(limits):
    """The larger limit of each pair of cases at a slew point"""
    result = {}
    for point, value in limits.items():
        key = (point.constrained_slew, point.clock_slew)
        result[key] = max(result.get(key, -math.inf), value)
    return result
