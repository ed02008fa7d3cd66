"""Constraint searches of the drawn cells"""

import math
from collections import Counter
from dataclasses import dataclass, field, replace
from pathlib import Path

from anquo.crosscheck import CORNERS, corner_header
from anquo.library import CharacteriseError, read_trials
from anquo.ngspice import ngspice_folder, run_deck

# A straight input ramp takes its whole swing in this many times the 20 to 80 % slew
RAMP_PER_SLEW = 1 / 0.6

# Setup and hold tables, on this grid of constrained slews (index_1) by clock slews (index_2), in ns
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 2.5074)
SEARCH_RESOLUTION_NS = 0.001
SEARCH_ROUNDS = 100
REFERENCE_NS = 1.5

# Gear integration with the truncation tolerance of signoff's own decks at a 100 ps maximum step.
# A tolerance of 1 took 30 % less processor time, but it moved limits where the push-out grows
# slowly by tens of picoseconds (benches/characterise/transient_cost.txt). The larger
# current tolerance stops ngspice finding its step too small at the start of a slow SLEEP ramp.
TRUNCATION = 0.15
STEP_PS = 100


def options(truncation=TRUNCATION):
    return f".option method=gear reltol=1e-3 chgtol=1e-16 trtol={truncation:g} abstol=1.2e-9"


# A capture holds where the bit is right and clock-to-Q grows by less than this share, which
# leaves room under the 1 % that signoff's arcs check allows at the limit
PUSH_OUT = 0.005

# The push-out of a hold of D is not monotonic: D leaving the bit while the slave closes slows
# Q by up to 0.93 % on ANQ_TGFF_1 at a slow CLK before the capture fails at a shorter hold, so a
# search at 0.5 % stops on that bump, far above where signoff's arcs check, which allows 1 %,
# finds the cell working. The hold searches therefore take signoff's own bound, and start from
# the failing side.
HOLD_PUSH_OUT = 0.01

# A held bit keeps Q, and for the bound of the second review's case S2 also S, within this share
# of VDD of their levels before the edges
HELD_BOUND = 0.1

# The share of VDD by which S has crossed the trip point
TRIP = 0.5

# A held trial whose S ends between its bound and VDD/2, still moving towards VDD/2 by more than
# DRIFT of VDD over its last LATE_NS, has not decided the bit yet; it runs again with its window
# longer by EXTEND_NS, doubled each time, up to a count. A stored 0 asleep creeps up for
# milliseconds to where the feedback pmos holds it, past the bound but far slower than the drift.
EXTEND_NS = 2.0
EXTENSIONS = 3
LATE_NS = 0.5
DRIFT = 0.01

# The push-out of the hold of D must resolve a tenth of the 0.07 % between its bump and signoff's
# 1 %. At the 100 ps maximum step the bump read 0.926 %, against 0.944 % at a 2 ps maximum step
# (benches/characterise/hold_push_out.txt), so the hold's trials take a breakpoint every FINE_PS
# from half to 1.2 times the reference clock-to-Q after the edge, where the slave switches.
FINE_PS = 2
FINE_WINDOW = (0.5, 1.2)

# A bracket wider than NARROW_NS keeps its next probe END_SHARE of its width from either end
NARROW_NS = 0.008
END_SHARE = 0.1

# Signoff's arcs check wants the cell working a twentieth past a limit. A push-out that is not
# monotonic can fail again above the crossing found, so a capture's limit is tried once more that
# far above it, and the search goes on upward where it fails there; the hold of D, which the plan
# takes nearest the failure, is not
CONFIRM = 0.05

# Start brackets: half widths around an estimate, and their growth with the ramps
FIRST_WIDTH_NS = 0.05
NEIGHBOUR_WIDTH_NS = 0.015
RAMP_WIDTH = 0.1

# D edges that only set up a trial, and the slews at which the late wake of case S1 is measured
SETUP_RAMP_NS = 0.0186 * RAMP_PER_SLEW
WAKE_SLEW_NS = CONSTRAINT_SLEWS_NS[0]

# Trials of one ngspice process
CHUNK = 12

VALUES = ("qend", "qheld", "qmin", "qmax", "sheld", "smin", "smax", "slate", "send", "delay", "master")


class SearchError(CharacteriseError):
    pass


@dataclass(frozen=True)
class Bit:
    """The data input and output of one bit; a bank's bit i has its own nets Mi and Si"""
    data: str
    output: str

    @property
    def suffix(self):
        return self.data[1:]

    @property
    def master(self):
        return f"m{self.suffix}"

    @property
    def storage(self):
        return f"s{self.suffix}"


SINGLE = (Bit("D", "Q"),)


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
    capture: bool = True
    master: bool = False
    fine: tuple = None
    title: str = ""
    offsets: tuple = ()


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


@dataclass(frozen=True)
class Outcome:
    """How a trial did under one criterion: whether it holds, and the margin to the criterion
    where there is a figure; a failed capture has none. The finder interpolates on the guide,
    which is the margin unless a criterion's figure moves too late to steer by."""
    holds: bool
    margin: float = None
    figure: float = None

    @property
    def guide(self):
        return self.margin if self.figure is None else self.figure


def combine(outcomes):
    """One outcome for several bits: it holds where all hold, with the least margin and figure;
    a failed capture leaves no margin"""
    if len(outcomes) == 1:
        return outcomes[0]
    holds = all(outcome.holds for outcome in outcomes)
    margins = [outcome.margin for outcome in outcomes]
    if any(margin is None for margin in margins):
        return Outcome(holds)
    figures = [outcome.figure for outcome in outcomes]
    figure = None if any(figure is None for figure in figures) else min(figures)
    return Outcome(holds, min(margins), figure)


class Arc:
    """One kind of search; a subclass gives the waves of a trial and how it is judged.

    A trial starts from the DC point with CLK low, where the open slave stores the level of D, so
    that no capture is spent on setting the stored bit, unless its subclass says otherwise.
    """
    push_out = PUSH_OUT
    pin = "D"
    related = "CLK"
    timing_type = ""
    table = ""
    capture = True
    watch_s = False
    from_failing_side = False
    measures_master = False
    fine_edge = False
    confirms = True
    title = ""
    lane = None

    def __init__(self, cell, pins, bits=SINGLE):
        self.cell = cell
        self.pins = pins
        self.bits = tuple(bits)

    def judged(self):
        """The bits whose outputs judge a trial: every bit, since the constrained pin is shared"""
        return self.bits

    def bundle(self):
        """Arcs with the same bundle but different shares run in one transient, each on its own bit"""
        return self.shares()

    def points(self):
        return [Point(constrained, clock, case) for constrained in CONSTRAINT_SLEWS_NS
                for clock in CONSTRAINT_SLEWS_NS for case in (0, 1)]

    def half(self, point):
        return 2 * (ramp(point.constrained_slew) + ramp(point.clock_slew)) + 4.0

    def reference(self, point):
        return None

    def estimate(self, point, known):
        """The first point's start: zero, or what a subclass knows better"""
        return 0.0

    def filler(self, point, vdd):
        """The D wave of a bit that asks no offset in a bundled transient"""
        return None

    def trial(self, point, offset, vdd):
        raise NotImplementedError

    def shares(self):
        """Arcs with the same key run the same trials and judge them each by its own criterion"""
        return type(self).__name__

    def judge(self, values, index, trial, vdd, reference):
        """The outcome of the worst judged bit: every bit must hold, and the margin and figure are
        the least of any bit's; a reference gives each judged bit's clock-to-Q, or one for all"""
        if reference is not None and not isinstance(reference, tuple):
            reference = (reference,) * len(self.judged())
        outcomes = [self.judge_bit(values, index, trial, vdd, None if reference is None else reference[number],
                                   bit.suffix) for number, bit in enumerate(self.judged())]
        return combine(outcomes)

    def judge_bit(self, values, index, trial, vdd, reference, suffix):
        """The right bit at the end, clock-to-Q within the push-out of the reference, or a held
        bit that stays within its bound; the margin is the push-out, or the share of VDD, left"""
        def value(name):
            return values[(index, f"{name}{suffix}")]

        right = abs(value("qend") - trial.captured * vdd) < HELD_BOUND * vdd
        if self.capture:
            delay = value("delay")
            if not right or not delay > 0:
                return Outcome(False)
            if reference is None:
                return Outcome(True)
            margin = self.push_out - (delay / reference - 1)
            return Outcome(margin >= 0, margin)
        moved = max(abs(value("qmin") - value("qheld")), abs(value("qmax") - value("qheld")))
        if self.watch_s:
            moved = max(moved, abs(value("smin") - value("sheld")), abs(value("smax") - value("sheld")))
        margin = HELD_BOUND - moved / vdd
        if self.watch_s:
            return Outcome(right and margin >= 0, margin)

        # Q barely moves until S crosses the trip point and then flips, so on Q alone the finder
        # steers by how far S has moved towards VDD/2
        reach = max(abs(value("smin") - value("sheld")), abs(value("smax") - value("sheld")))
        return Outcome(right and margin >= 0, margin, TRIP - reach / vdd)

    def undecided(self, values, index, vdd):
        """A held bit whose S has left its bound without reaching VDD/2 and still moves towards it"""
        if self.capture:
            return False
        for bit in self.judged():
            held, late, end = (values[(index, f"{name}{bit.suffix}")] for name in ("sheld", "slate", "send"))
            moving = (end - late) * math.copysign(1, end - held) > DRIFT * vdd
            if HELD_BOUND * vdd < abs(end - held) < vdd / 2 and moving:
                return True
        return False

    def passes(self, values, index, trial, vdd, reference):
        return self.judge(values, index, trial, vdd, reference).holds

    def name(self):
        return f"{self.title} of {self.cell}"


class DataSetup(Arc):
    """D changes to the captured bit by its setup before the falling CLK"""
    timing_type = "setup_falling"
    title = "setup of D"
    measures_master = True

    def __init__(self, cell, pins, bits=SINGLE, lane=None):
        super().__init__(cell, pins, bits)
        self.lane = lane or self.bits[0]
        if self.lane.data != "D":
            self.pin = self.lane.data

    def judged(self):
        return (self.lane,)

    def shares(self):
        return f"{type(self).__name__} {self.lane.data}"

    def filler(self, point, vdd):
        """Another bit's D held at the level that its trial starts from. A bit whose D comes near
        its limit slows the shared GCK, which pushed the other bit's clock-to-Q out by about 0.7 %
        however early that bit's own D came, so each bit is searched with the others at rest."""
        start = self.trial(point, self.reference(point), vdd).waves["D"][0][1]
        return [(0.0, start), (1.0, start)]

    def points(self):
        return [Point(d, c, sense) for d in CONSTRAINT_SLEWS_NS for c in CONSTRAINT_SLEWS_NS
                for sense in ("rise", "fall")]

    def half(self, point):
        return (point.constrained_slew + point.clock_slew) * RAMP_PER_SLEW + REFERENCE_NS + 0.5

    def reference(self, point):
        return REFERENCE_NS + ramp(point.constrained_slew) / 2

    def estimate(self, point, known):
        return known.get(("master", self.lane.data, point.constrained_slew, point.clock_slew, point.case), 0.0)

    def clock(self, point, half, vdd):
        edge = ramp(point.clock_slew)
        return wave(0, [(half, 1, edge), (2 * half, 0, edge)], vdd)

    def trial(self, point, offset, vdd):
        half = self.half(point)
        edge = 2 * half
        captured = 1 if point.case == "rise" else 0
        dramp = ramp(point.constrained_slew)
        data = wave(1 - captured, [(edge - offset, captured, dramp)], vdd)
        stop = edge + ramp(point.clock_slew) / 2 + REFERENCE_NS
        return Trial({"CLK": self.clock(point, half, vdd), "D": data}, stop, edge - half / 2, edge,
                     captured, point.case)


class DataHold(DataSetup):
    """D takes the captured bit soon after the CLK rise and leaves it by its hold after the
    falling CLK; the case names the edge of D at the hold time, as Liberty does"""
    timing_type = "hold_falling"
    title = "hold of D"
    push_out = HOLD_PUSH_OUT
    from_failing_side = True
    measures_master = False
    fine_edge = True
    confirms = False

    def trial(self, point, offset, vdd):
        half = self.half(point)
        edge = 2 * half
        captured = 0 if point.case == "rise" else 1
        dramp = ramp(point.constrained_slew)
        arrive = ramp(point.clock_slew) + 0.5 + dramp / 2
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
        clock = wave(0, [(time, level, ramp(point.clock_slew)) for time, level in clock_changes], vdd)
        sleep = wave(0, [(time, level, ramp(point.constrained_slew) if slewed else SETUP_RAMP_NS)
                         for time, level, slewed in sleep_changes], vdd)
        data = wave(bit, [(data_time, 1 - bit, SETUP_RAMP_NS)], vdd)
        return {"CLK": clock, "D": data, "SLEEP": sleep}


class HeldArc(SleepArc):
    """A SLEEP edge that must leave the held bit alone, judged on Q and, for case S2, also on S"""
    capture = False
    confirms = False

    def __init__(self, cell, pins, watch_s, bits=SINGLE):
        super().__init__(cell, pins, bits)
        self.watch_s = watch_s


class SleepSetup(HeldArc):
    """SLEEP rises by its setup before the falling CLK, so that D opposite to Q is not stored"""
    timing_type = "setup_falling"
    table = "rise_constraint"
    title = "setup of SLEEP rising"

    def trial(self, point, offset, vdd):
        half = self.half(point)
        edge = 2 * half
        changes = [(half, 1), (edge, 0)]
        waves = self.waves(point, half, vdd, changes, [(edge - offset, 1, True)], 1.5 * half)
        held = min(edge - ramp(point.clock_slew) / 2, edge - offset - ramp(point.constrained_slew) / 2) - 0.05
        stop = edge + ramp(point.clock_slew) / 2 + REFERENCE_NS
        return Trial(waves, stop, held, edge, point.case, self.sense(point), capture=False)


class SleepHold(SleepArc):
    """SLEEP rises by its hold after the falling CLK, late enough for D to be captured in time"""
    timing_type = "hold_falling"
    table = "rise_constraint"
    title = "hold of SLEEP rising"

    def reference(self, point):
        return 2.0 + (ramp(point.constrained_slew) + ramp(point.clock_slew)) / 2

    def trial(self, point, offset, vdd):
        half = self.half(point)
        edge = 2 * half
        changes = [(half, 1), (edge, 0)]
        waves = self.waves(point, half, vdd, changes, [(edge + offset, 1, True)], 1.5 * half)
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
        edge = 3 * half
        changes = [(half, 1), (2 * half, 0), (edge, 1)]
        waves = self.waves(point, half, vdd, changes, [(1.5 * half, 1, False), (edge + offset, 0, True)],
                           1.75 * half)
        held = min(edge - ramp(point.clock_slew) / 2, edge + offset - ramp(point.constrained_slew) / 2) - 0.05
        stop = edge + max(offset, 0) + (ramp(point.constrained_slew) + ramp(point.clock_slew)) / 2 + REFERENCE_NS
        return Trial(waves, stop, held, edge, point.case, self.sense(point), capture=False)


class WakeSetup(SleepArc):
    """SLEEP falls by this setup before the falling CLK, early enough that D reversed at its hold
    time is never stored (second review, case S1); one point, not a Liberty table, and judged on
    the final level alone, so that its search bisects"""
    title = "setup of SLEEP falling"
    capture = False
    confirms = False

    def __init__(self, cell, pins, holds, bits=SINGLE):
        super().__init__(cell, pins, bits)
        self.holds = holds

    def points(self):
        return [Point(WAKE_SLEW_NS, WAKE_SLEW_NS, bit) for bit in (0, 1)]

    def judge_bit(self, values, index, trial, vdd, reference, suffix):
        return Outcome(abs(values[(index, f"qend{suffix}")] - trial.captured * vdd) < HELD_BOUND * vdd)

    def undecided(self, values, index, vdd):
        return False

    def trial(self, point, offset, vdd):
        half = self.half(point)
        edge = 2 * half
        bit = point.case
        changes = [(half, 1), (edge, 0)]
        waves = self.waves(point, half, vdd, changes, [(1.25 * half, 1, False), (edge - offset, 0, True)],
                           1.5 * half)

        # Each bit's D takes the new bit before the edge and reverses to the stored one at that bit's
        # hold time; holds are given by data pin where the cell has several bits
        del waves["D"]
        dramp = ramp(WAKE_SLEW_NS)
        for lane in self.bits:
            holds = self.holds[lane.data] if lane.data in self.holds else self.holds
            hold = holds[(WAKE_SLEW_NS, WAKE_SLEW_NS, "fall" if bit == 0 else "rise")]
            waves[lane.data] = wave(bit, [(1.5 * half, 1 - bit, SETUP_RAMP_NS), (edge + hold, bit, dramp)], vdd)
        stop = edge + max(-offset, 0) + ramp(WAKE_SLEW_NS) + REFERENCE_NS
        return Trial(waves, stop, edge - half / 2, edge, 1 - bit, "rise" if bit == 0 else "fall", capture=False)


class PulseWidth(Arc):
    """The shortest CLK pulse, high or low, around which the cell still captures D in time. Its
    trials start with CLK high and store their bit on a first fall, as signoff's arcs check does:
    from the DC point with CLK low, ANQ_GDFF_1 captured at ss after a high pulse of 374 ps, where
    after a first capture it needs 524 ps (benches/characterise/pulse_start.txt)."""
    pin = "CLK"
    timing_type = "min_pulse_width"

    def __init__(self, cell, pins, high, bits=SINGLE):
        super().__init__(cell, pins, bits)
        self.high = high
        self.table = "rise_constraint" if high else "fall_constraint"
        self.title = f"pulse width of CLK {'high' if high else 'low'}"

    def points(self):
        return [Point(clock, clock, bit) for clock in CONSTRAINT_SLEWS_NS for bit in (0, 1)]

    def half(self, point):
        return 2 * ramp(point.clock_slew) + 4.0

    def reference(self, point):
        return self.half(point)

    def estimate(self, point, known):
        return known.get(("delay", self.shares(), point), 0.0)

    def shares(self):
        return f"{type(self).__name__} {'high' if self.high else 'low'}"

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


def breakpoints(trial):
    """A flat wave with a corner every FINE_PS over a trial's fine window, which bounds the step"""
    if trial.fine is None:
        return [(0.0, 0.0), (1.0, 0.0)]
    begin, end = trial.fine
    count = max(int(math.ceil((end - begin) * 1e3 / FINE_PS)), 1)
    return [(0.0, 0.0)] + [(begin + (end - begin) * step / count, 0.0) for step in range(count + 1)]


def starting_data(trial, bits=SINGLE):
    """The level of each bit's D at the start of a trial"""
    return tuple(trial.waves[bit.data][0][1] if bit.data in trial.waves else 0.0 for bit in bits)


def value_names(bits=SINGLE):
    return [f"{name}{bit.suffix}" for bit in bits for name in VALUES]


def trials_deck(cell, pins, corner, netlist, trials, truncation=TRUNCATION, step=STEP_PS, bits=SINGLE):
    """Every trial in one ngspice process, all starting from the same levels of D; each prints, for
    every bit, Q at the end, Q and S around the held levels and S at the end, and where it captures
    clock-to-Q and the delay from D to the master"""
    vdd = CORNERS[corner][1]
    levels = {starting_data(trial, bits) for trial in trials}
    if len(levels) != 1:
        raise SearchError(f"{cell}: the trials of one deck start from D at {sorted(levels)} V")
    starts = levels.pop()

    # The master of ANQ_TGFF_1 has a keeper, so with CLK low at the DC point it would hold either
    # level; the node set puts it where D drives it, as it is in ANQ_GDFF_1 without a keeper
    lines = [f"{cell} constraint trials, written by python3 -m anquo.characterise"] + corner_header(corner)
    lines += [f".include {netlist}", "VSS vss 0 0", "VDD vdd 0 {vdd}"]
    for pin in pins:
        lines.append(f"V{pin} in_{pin.lower()} 0 PWL(0 0 1n 0)")
    outputs = " ".join(f"q{bit.suffix}" for bit in bits)
    lines += [f"X1 {' '.join(f'in_{pin.lower()}' for pin in pins)} {outputs} vdd vss {cell}"]
    lines += [f"CQ{bit.suffix} q{bit.suffix} 0 1f" for bit in bits]
    nodesets = " ".join(f"v(x1.{bit.master})={vdd - start:.6g}" for bit, start in zip(bits, starts))
    lines += [f".nodeset {nodesets}", "VFINE fine 0 PWL(0 0 1n 0)", "RFINE fine 0 1k", options(truncation)]

    lines += [".control", "set num_threads=1"]
    for index, trial in enumerate(trials):
        for pin in pins:
            points = trial.waves.get(pin, [(0.0, 0.0), (1.0, 0.0)])
            if any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
                raise SearchError(f"{cell} trial {index}: the wave of {pin} goes back in time")
            lines.append(f"alter @v{pin.lower()}[pwl] = {pwl_vector(points)}")
        lines.append(f"alter @vfine[pwl] = {pwl_vector(breakpoints(trial))}")
        window = f"from={trial.held:.6g}n to={trial.stop:.6g}n"
        lines.append(f"tran 1p {trial.stop:.6g}n 0 {step:g}p")
        for bit in bits:
            q, s, x = f"v(q{bit.suffix})", f"v(x1.{bit.storage})", bit.suffix
            lines += [f"meas tran qend{x} find {q} at={trial.stop - 0.01:.6g}n",
                      f"meas tran qheld{x} find {q} at={trial.held:.6g}n",
                      f"meas tran qmin{x} min {q} {window}",
                      f"meas tran qmax{x} max {q} {window}",
                      f"meas tran sheld{x} find {s} at={trial.held:.6g}n",
                      f"meas tran smin{x} min {s} {window}",
                      f"meas tran smax{x} max {s} {window}",
                      f"meas tran slate{x} find {s} at={trial.stop - 0.01 - LATE_NS:.6g}n",
                      f"meas tran send{x} find {s} at={trial.stop - 0.01:.6g}n"]
            lines += [f"echo \"trial {index} {name}{x} = $&{name}{x}\"" for name in VALUES[:-2]]
            if trial.capture:
                lines += [f"if abs(qend{x} - {trial.captured * vdd}) < {HELD_BOUND * vdd}",
                          f"  meas tran tq{x} when {q}={0.5 * vdd} {trial.sense}=1 td={trial.held:.6g}n",
                          f"  let delay{x} = tq{x} - {trial.edge * 1e-9:.9g}",
                          f"  echo \"trial {index} delay{x} = $&delay{x}\"",
                          "else",
                          f"  echo \"trial {index} delay{x} = -1\"",
                          "end"]
            else:
                lines.append(f"echo \"trial {index} delay{x} = 0\"")
            # A bit at rest has no D edge to time its master from
            data = trial.waves.get(bit.data, [])
            if trial.master and len({level for _, level in data}) > 1:
                lines += [f"meas tran master{x} trig v(in_{bit.data.lower()}) val={0.5 * vdd} cross=1"
                          f" targ v(x1.{bit.master}) val={0.5 * vdd} cross=1",
                          f"echo \"trial {index} master{x} = $&master{x}\""]
            else:
                lines.append(f"echo \"trial {index} master{x} = 0\"")
        lines.append("destroy all")

    # Quit at once, since batch mode would otherwise run the last transient again
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Runner:
    """Runs the trials of one cell at one corner in chunks, each chunk an ngspice process in its
    own folder; a ledger counts them"""

    def __init__(self, cell, pins, corner, netlist, folder, ledger=None, pool=None, truncation=TRUNCATION,
                 step=STEP_PS, bits=SINGLE):
        self.cell = cell
        self.pins = pins
        self.corner = corner
        self.netlist = netlist
        self.folder = Path(folder)
        self.ledger = ledger
        self.pool = pool
        self.truncation = truncation
        self.step = step
        self.bits = tuple(bits)

    def chunk(self, task, trials, folder):
        deck = trials_deck(self.cell, self.pins, self.corner, self.netlist, trials, self.truncation, self.step,
                           self.bits)
        shares = Counter(trial.title or task for trial in trials)
        log = run_deck(ngspice_folder(folder), deck, timeout=3600, ledger=self.ledger, task=task, shares=shares)
        return read_trials(log, len(trials), value_names(self.bits))

    def __call__(self, task, trials, name):
        groups = {}
        for index, trial in enumerate(trials):
            groups.setdefault(starting_data(trial, self.bits), []).append(index)
        chunks = [indexes[start:start + CHUNK] for indexes in groups.values()
                  for start in range(0, len(indexes), CHUNK)]
        folders = [self.folder / f"{name}_{number}" for number in range(len(chunks))]
        parts = [[trials[index] for index in chunk] for chunk in chunks]
        if self.pool is None or len(chunks) == 1:
            results = [self.chunk(task, part, folder) for part, folder in zip(parts, folders)]
        else:
            jobs = [self.pool.submit(self.chunk, task, part, folder) for part, folder in zip(parts, folders)]
            results = [job.result() for job in jobs]
        values = {}
        for chunk, result in zip(chunks, results):
            for (index, key), value in result.items():
                values[(chunk[index], key)] = value
        return values


@dataclass(eq=False)
class Subject:
    """One limit to find: a point of an arc, with its bracket of a failing and a holding offset"""
    name: str
    arc: Arc
    point: Point
    parent: object = None
    reference: float = None
    low: tuple = None
    high: tuple = None
    centre: float = None
    width: float = None
    previous: tuple = None
    confirm: float = None
    tried: list = field(default_factory=list)
    widths: list = field(default_factory=list)
    asked: list = field(default_factory=list)
    taken: list = field(default_factory=list)
    retry: bool = False
    interpolate: bool = True
    limit: float = None


def grid_index(point):
    return CONSTRAINT_SLEWS_NS.index(point.constrained_slew), CONSTRAINT_SLEWS_NS.index(point.clock_slew)


def neighbours(subjects):
    """Each subject waits for the one at the previous clock slew, or in the first column for the one
    at the previous constrained slew, of the same arc and case"""
    found = {(subject.name, subject.point): subject for subject in subjects}
    for subject in subjects:
        row, column = grid_index(subject.point)
        if column > 0:
            before = (CONSTRAINT_SLEWS_NS[row], CONSTRAINT_SLEWS_NS[column - 1])
        elif row > 0:
            before = (CONSTRAINT_SLEWS_NS[row - 1], CONSTRAINT_SLEWS_NS[0])
        else:
            continue
        key = (subject.name, Point(*before, subject.point.case))
        subject.parent = found.get(key)


def start(subject, known):
    """The centre and half width of the start bracket: from the solved neighbours, shifted as the
    neighbours of the row before moved, or for the first point from what the arc knows"""
    point = subject.point
    if subject.parent is None:
        width = FIRST_WIDTH_NS + RAMP_WIDTH * (ramp(point.constrained_slew) + ramp(point.clock_slew)) / 2
        return subject.arc.estimate(point, known), width
    row, column = grid_index(point)
    parent = subject.parent.point
    centre = subject.parent.limit
    if column > 0 and row > 0:
        above = known.get(("limit", subject.name, Point(CONSTRAINT_SLEWS_NS[row - 1], point.clock_slew, point.case)))
        corner = known.get(("limit", subject.name, Point(CONSTRAINT_SLEWS_NS[row - 1], parent.clock_slew,
                                                         point.case)))
        if above is not None and corner is not None:
            return centre + above - corner, NEIGHBOUR_WIDTH_NS
    moved = abs(ramp(point.constrained_slew) - ramp(parent.constrained_slew)) + abs(
        ramp(point.clock_slew) - ramp(parent.clock_slew))
    return centre, NEIGHBOUR_WIDTH_NS + RAMP_WIDTH * moved


def next_offsets(subject):
    """The offsets that a subject asks for in this round; a bracket without a crossing moves
    outward by its width, which doubles each time"""
    if subject.low is None and subject.high is None:
        if subject.arc.from_failing_side:
            return [subject.centre - subject.width]
        return [subject.centre - subject.width, subject.centre + subject.width]
    if subject.low is None or subject.high is None:

        # Step up from a failure without doubling where the crossing nearest the failure counts,
        # so that a working band above it is not stepped over
        if subject.high is not None or not subject.arc.from_failing_side:
            subject.width *= 2
        if subject.low is None:
            return [subject.high[0] - subject.width]
        return [subject.low[0] + subject.width]
    low, low_margin = subject.low
    high, high_margin = subject.high
    middle = (low + high) / 2
    if not subject.interpolate or low_margin is None or high_margin is None or not low_margin < 0 <= high_margin:
        return [middle]

    # Bisect where interpolation has not halved the bracket over the last two trials, which
    # bounds the trials at twice those of bisection, as in Brent's method
    widths = subject.widths
    if len(widths) >= 3 and widths[-1] > widths[-3] / 2:
        return [middle]

    # Interpolate inversely through both ends and the end replaced last, else take the secant
    points = [(low, low_margin), (high, high_margin)]
    previous = subject.previous
    if previous is not None and previous[1] is not None and len({low_margin, high_margin, previous[1]}) == 3:
        points.append(previous)
        offset = 0.0
        for index, (x, g) in enumerate(points):
            others = [other for number, other in enumerate(points) if number != index]
            offset += x * others[0][1] * others[1][1] / ((g - others[0][1]) * (g - others[1][1]))
    else:
        offset = high - high_margin * (high - low) / (high_margin - low_margin)

    # Keep a wide bracket's probe off its ends, where a figure that turns late would hold it, and
    # a narrow one's half the resolution inside, so that a good estimate closes it in one more trial
    width = high - low
    guard = SEARCH_RESOLUTION_NS / 2 if width < NARROW_NS else width * END_SHARE
    if not low < offset < high:
        return [middle]
    return [min(max(offset, low + guard), high - guard)]


def update(subject, offset, outcome):
    """Take a trial into a subject's bracket"""
    entry = (offset, outcome.guide)
    subject.taken.append((offset, outcome.margin))
    if subject.low is not None and subject.high is not None:
        if not subject.low[0] < offset < subject.high[0]:
            return
        side = "high" if outcome.holds else "low"
        subject.previous = getattr(subject, side)
        setattr(subject, side, entry)
        subject.widths.append(subject.high[0] - subject.low[0])
        return

    # Bracket the crossing that counts among every offset tried so far
    subject.tried.append((offset, outcome.guide, outcome.holds))
    subject.low, subject.high = start_bracket(subject.arc, subject.tried)
    if subject.low is not None and subject.high is not None:
        subject.widths.append(subject.high[0] - subject.low[0])


def start_bracket(arc, tried):
    """The failing and the working end of a bracket from the offsets tried. A limit that must
    hold above itself takes the highest failure and the lowest working offset above it; the hold
    of D, whose crossing nearest the failure counts, takes the lowest working offset and the
    highest failure below it; any other takes both extremes and is reported if they cross."""
    holding = [(offset, guide) for offset, guide, holds in tried if holds]
    failing = [(offset, guide) for offset, guide, holds in tried if not holds]
    if arc.confirms and failing:
        low = max(failing)
        above = [entry for entry in holding if entry[0] > low[0]]
        return low, min(above) if above else None
    if arc.from_failing_side and holding:
        high = min(holding)
        below = [entry for entry in failing if entry[0] < high[0]]
        return max(below) if below else None, high
    return max(failing) if failing else None, min(holding) if holding else None


def close(subject, known):
    subject.limit = subject.high[0]
    known[("limit", subject.name, subject.point)] = subject.limit


def confirmed(subject, outcome, known):
    """Close a subject whose limit also holds a twentieth above it, or go on upward from there"""
    subject.taken.append((subject.confirm, outcome.margin))
    if outcome.holds:
        close(subject, known)
        return
    subject.width = max(subject.confirm - subject.high[0], NEIGHBOUR_WIDTH_NS)
    subject.tried = [(subject.confirm, outcome.guide, False)]
    subject.low = (subject.confirm, outcome.guide)
    subject.high = None
    subject.previous = None
    subject.widths = []
    subject.confirm = None


def search(arcs, corner, netlist, folder, rounds=SEARCH_ROUNDS, runner=None, known=None, report=None,
           interpolate=True):
    """Every point of every arc of one cell, each by a root finder on its margin inside a bracket
    that starts from what is known; arcs that share trials run each trial once. All subjects step
    together, one batch of ngspice processes a round. Without interpolation the finder bisects."""
    vdd = CORNERS[corner][1]
    first = next(iter(arcs.values()))
    bits = first.bits
    run = runner or Runner(first.cell, first.pins, corner, netlist, folder, bits=bits)
    known = dict(known or {})
    subjects = [Subject(name, arc, point, interpolate=interpolate) for name, arc in arcs.items()
                for point in arc.points()]
    neighbours(subjects)
    where = f"{first.cell} {corner}"
    seen = {}

    def make(subject, offset):
        try:
            trial = subject.arc.trial(subject.point, offset, vdd)
        except SearchError as error:
            raise SearchError(f"{where} {subject.arc.title}: no crossing found before {error}, for"
                              f" {point_text(subject.arc, subject.point)}") from None
        trial = replace(trial, point=subject.point, offset=offset, capture=subject.arc.capture,
                        title=subject.arc.title)
        if subject.arc.fine_edge and subject.reference is not None:
            trial = replace(trial, fine=tuple(trial.edge + share * max(subject.reference) * 1e9
                                              for share in FINE_WINDOW))
        return trial

    def assemble(lanes):
        """One transient from the trials of its lanes, each a subject and offset. A lane of an arc
        of one bit gives that bit's D, a bit that no lane asks for takes its arc's filler, and a
        shared arc's D goes to every bit."""
        trials = [make(subject, offset) for subject, offset in lanes]
        head, arc = trials[0], lanes[0][0].arc
        own = {subject.arc.lane.data: trial.waves["D"] for (subject, _), trial in zip(lanes, trials)
               if subject.arc.lane is not None}
        waves = {pin: points for pin, points in head.waves.items() if pin != "D"}
        for bit in bits:
            if bit.data in own:
                waves[bit.data] = own[bit.data]
            elif bit.data in head.waves and arc.lane is None:
                waves[bit.data] = head.waves[bit.data]
            elif arc.lane is None and "D" in head.waves:
                waves[bit.data] = head.waves["D"]
            elif arc.lane is not None:
                waves[bit.data] = arc.filler(head.point, vdd)
        fines = [trial.fine for trial in trials if trial.fine is not None]
        fine = (min(begin for begin, _ in fines), max(end for _, end in fines)) if fines else None
        offsets = tuple((subject.arc.lane.data if subject.arc.lane else "", offset) for subject, offset in lanes)
        return replace(head, waves=waves, stop=max(trial.stop for trial in trials),
                       held=min(trial.held for trial in trials), master=any(trial.master for trial in trials),
                       fine=fine, offsets=offsets)

    def transients(keys, subject_of):
        """Keys in transients: those of arcs with one bundle at one point share a transient, one key
        for each lane, in the order of each transient's first key"""
        groups = {}
        for key in keys:
            subject = subject_of(key)
            lanes = groups.setdefault((subject.arc.bundle(), subject.point), {})
            lanes.setdefault(subject.arc.shares(), []).append(key)
        result = []
        for lanes in groups.values():
            for number in range(max(len(queue) for queue in lanes.values())):
                result.append([queue[number] for queue in lanes.values() if number < len(queue)])
        order = {key: position for position, key in enumerate(keys)}
        return sorted(result, key=lambda group: order[group[0]])

    def references(chosen, name):
        groups = transients(list(range(len(chosen))), lambda number: chosen[number])
        trials = [replace(assemble([(chosen[number], chosen[number].arc.reference(chosen[number].point))
                                    for number in group]),
                          master=any(chosen[number].arc.measures_master for number in group)) for group in groups]
        values = run("references", trials, name)
        where_run = {}
        for index, group in enumerate(groups):
            for number in group:
                subject = chosen[number]
                where_run[number] = index
                if not subject.arc.judge(values, index, trials[index], vdd, None).holds:
                    offset = subject.arc.reference(subject.point)
                    raise SearchError(f"{where} {subject.arc.title}: no capture at {offset:.4g} ns for"
                                      f" {point_text(subject.arc, subject.point)}")
                subject.reference = tuple(values[(index, f"delay{bit.suffix}")] for bit in subject.arc.judged())
        return values, where_run

    # Reference clock-to-Q, far from the limit, and the delay from D to the master
    capturing = [subject for subject in subjects if subject.arc.capture and subject.arc.reference(subject.point)]
    if capturing:
        values, where_run = references(capturing, "reference")
        for number, subject in enumerate(capturing):
            point = subject.point
            known.setdefault(("delay", subject.arc.shares(), point), max(subject.reference) * 1e9)
            if subject.arc.measures_master:
                lane = subject.arc.lane
                known.setdefault(("master", lane.data, point.constrained_slew, point.clock_slew, point.case),
                                 values[(where_run[number], f"master{lane.suffix}")] * 1e9)

    # Run the references again with the breakpoints that their trials will have
    fine = [subject for subject in capturing if subject.arc.fine_edge]
    if fine:
        references(fine, "fine_reference")

    extensions = {}
    for number in range(rounds):
        open_subjects = [subject for subject in subjects if subject.limit is None]
        if not open_subjects:
            break

        # Start the subjects whose neighbour is solved, with the trials that sharing arcs ran there
        for subject in open_subjects:
            if subject.width is None and (subject.parent is None or subject.parent.limit is not None):
                subject.centre, subject.width = start(subject, known)
                for offset, trial, row in seen.get((subject.arc.shares(), subject.point), []):
                    update(subject, offset, subject.arc.judge(row, 0, trial, vdd, subject.reference))

        # Gather the offsets, one trial for arcs that share them
        requests = {}
        for subject in open_subjects:
            closed = (subject.low is not None and subject.high is not None
                      and subject.high[0] - subject.low[0] <= SEARCH_RESOLUTION_NS)
            if subject.width is None or (closed and subject.confirm is None):
                continue
            if subject.confirm is not None:
                subject.asked = [subject.confirm]
            elif not subject.retry:
                subject.asked = next_offsets(subject)
            subject.retry = False
            for offset in subject.asked:
                key = (subject.arc.shares(), subject.point, round(offset, 7))
                requests.setdefault(key, (subject, offset))
        if not requests:
            raise SearchError(f"{where}: no subject can start")
        groups = transients(list(requests), lambda key: requests[key][0])
        trials = [assemble([requests[key] for key in group]) for group in groups]
        for index, group in enumerate(groups):
            count = max(extensions.get(key, 0) for key in group)
            if count:
                trials[index] = replace(trials[index], stop=trials[index].stop + EXTEND_NS * 2 ** (count - 1))
        values = run("searches", trials, f"round{number}")

        # Judge each trial under every arc that shares it
        for index, key in ((index, key) for index, group in enumerate(groups) for key in group):
            subject, offset = requests[key]
            if subject.arc.undecided(values, index, vdd):
                count = extensions.get(key, 0) + 1
                if count > EXTENSIONS:
                    raise SearchError(f"{where} {subject.arc.title}: S is still between its bound and VDD/2"
                                      f" after {EXTENSIONS} longer windows at {offset:.4g} ns for"
                                      f" {point_text(subject.arc, subject.point)}")
                extensions[key] = count
                for other in open_subjects:
                    if other.arc.shares() == key[0] and other.point == key[1] and offset in other.asked:
                        other.retry = True
                continue
            row = {(0, name): values[(index, name)] for name in value_names(bits)}
            seen.setdefault(key[:2], []).append((offset, trials[index], row))
            for other in open_subjects:
                if other.width is None or other.arc.shares() != key[0] or other.point != key[1]:
                    continue
                outcome = other.arc.judge(values, index, trials[index], vdd, other.reference)
                if other.confirm is not None and offset == other.confirm:
                    confirmed(other, outcome, known)
                else:
                    update(other, offset, outcome)

        # Close the brackets at the resolution
        for subject in open_subjects:
            if subject.low is not None and subject.high is not None:
                if subject.low[0] > subject.high[0]:
                    raise SearchError(f"{where} {subject.arc.title}: holds at {subject.high[0]:.4g} ns but fails at"
                                      f" {subject.low[0]:.4g} ns above it for {point_text(subject.arc, subject.point)}")
                if subject.high[0] - subject.low[0] <= SEARCH_RESOLUTION_NS and subject.confirm is None:
                    if subject.arc.confirms:
                        limit = subject.high[0]
                        subject.confirm = limit + max(CONFIRM * abs(limit), SEARCH_RESOLUTION_NS)
                    else:
                        close(subject, known)
        if report:
            report(f"{where}: round {number}, {len(trials)} trials, {sum(s.limit is None for s in subjects)}"
                   " limits open")

    write_trials(Path(folder) / "subjects.txt", subjects)
    unfinished = [subject for subject in subjects if subject.limit is None]
    if unfinished:
        subject = unfinished[0]
        bracket = "no crossing yet" if subject.low is None or subject.high is None else (
            f"the bracket {subject.low[0]:.4g} to {subject.high[0]:.4g} ns")
        raise SearchError(f"{where} {subject.arc.title}: the search ended after {rounds} rounds with {bracket} for"
                          f" {point_text(subject.arc, subject.point)}")
    results = {name: {} for name in arcs}
    for subject in subjects:
        results[subject.name][subject.point] = subject.limit
    return results


def write_trials(path, subjects):
    """Each subject's trials in the order they came, as offset in ps and margin, for reading a
    search that took long"""
    lines = []
    for subject in subjects:
        trials = " ".join(f"{offset * 1e3:.2f}:{'none' if margin is None else f'{margin:.5f}'}"
                          for offset, margin in subject.taken)
        lines.append(f"{subject.name} {point_text(subject.arc, subject.point)}: {len(subject.taken)} trials,"
                     f" limit {subject.limit}; {trials}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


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
