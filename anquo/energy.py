"""Internal power and leakage of the drawn cells"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from anquo.constraints import RAMP_PER_SLEW
from anquo.crosscheck import CORNERS, EXTRACTED, CrossCheckError, agree, corner_header, ngspice_folder, run_deck
from anquo.library import BUILD, CELLS, CHARACTERISED, LIBRARY_CORNERS, SLEWS_NS, CharacteriseError, read_trials, text_list

POWER_TEMPLATE = "passive_power_5"

# The when of each input's internal power; "" is a group without when
WHENS = {
    "ANQ_GDFF_1": {"CLK": ("SLEEP", "!SLEEP"), "D": ("SLEEP | CLK", "!SLEEP & !CLK"), "SLEEP": ("CLK",)},
    "ANQ_TGFF_1": {"CLK": ("",), "D": ("CLK", "!CLK")},
}

# Where an input starts its two edges; D starts at the stored bit, and SLEEP rises first,
# since it may change only while CLK is high
FIRST_LEVEL = {"CLK": 1, "SLEEP": 0}

# SLEEP's trial cycles CLK at this fixed slew of the grid rather than at SLEEP's own, so that its
# table varies with SLEEP's slew alone, as its index says; the footer is off while CKB recharges,
# so the CLK slew moves that energy by only a few per cent over the grid
CLOCK_SLEW_NS = SLEWS_NS[1]

# States in which a node floats and drifts until the bit is lost: awake with CLK low, the
# master node M of ANQ_GDFF_1 has no keeper, and with D opposite the stored bit Q flips after
# 30 to 130 us at ss and 220 to 470 us at tt, so these states have no settled leakage
DYNAMIC = {"ANQ_GDFF_1": "!CLK & !SLEEP & (D & !Q | !D & Q)", "ANQ_TGFF_1": None}

# Asleep CLK cycles before the two measured CLK edges under SLEEP. The first fall recharges CKB,
# and after it the footer's node ckf charges from CKB through the CLK nmos in subthreshold, so the
# energy of a cycle falls roughly as one over its number (at 100 MHz, 0.47 fJ in the second
# cycle, 0.018 fJ in the third and 0.004 fJ in the tenth). The fifth cycle lies at the mean of
# cycles 3 to 10. The cycles take the trial's own ramp, since the CLK slew sets how far CKB is
# kicked above VDD at each rise
ASLEEP_CYCLES = 4

# A fast CLK rise kicks the floating CKB above VDD, and the pmos returns that charge, so an asleep
# CLK cycle may take slightly less than nothing (-0.018 fJ a cycle at 18.6 ps in a run of ten
# cycles); it may fall below zero by this share of its larger edge
ASLEEP_RETURN = 0.02

# Setting steps and measured edges, in ns
STEP_NS = 1.5
SETTING_RAMP_NS = 0.05
BEFORE_NS = 0.05
SETTLE_NS = 2.0
QUIET_NS = 0.5
FIRST_NS = 6 * STEP_NS + QUIET_NS + BEFORE_NS
HOLD_NS = SETTLE_NS + QUIET_NS + BEFORE_NS
ENERGY_STEP_PS = 5
ASLEEP_STEP_PS = 5
LOAD_FF = 1

# A stored 0 on S creeps up to where the feedback pmos holds it, and a floating M to where its
# leakages balance, for up to 5 ms at tt, and the leakage grows by up to a factor of 10000 on
# the way; it is the mean over the last half of a 20 ms hold, which must agree with the quarter
# before it. A dynamic state is held for ten times the clock-stop bound of the plan instead
STATIC_HOLD_NS = 2e7
DYNAMIC_HOLD_NS = 1000.0
SETTLED = 0.02

# Q may move by this share of VDD in a state
Q_BOUND = 0.1

# Leakage currents are below the default abstol of 1 pA, and trapezoidal steps ring on them
OPTIONS = ".option abstol=1e-15 reltol=1e-4 method=gear"

# How far the second simulation of a sleeping cell may lie from the characteriser's figures,
# tight enough to catch a factor of 2 in either the asleep CLK cycle or SLEEP's rise
ASLEEP_TOLERANCE = 0.3
ENTRY_TOLERANCE = 0.2

TOKEN = re.compile(r"\s*([A-Za-z_]\w*|[!&|()])")


def cell_whens(cell):
    """The whens of each input of a cell; a bank's data inputs take those of ANQ_GDFF_1's D, and its
    CLK and SLEEP those of ANQ_GDFF_1, since its shared stage is that cell's"""
    if cell in WHENS:
        return WHENS[cell]
    base = WHENS["ANQ_GDFF_1"]
    return {pin: base["D"] if pin in data_pins(cell) else base[pin] for pin in CELLS[cell]["inputs"]}


def data_pins(cell):
    return tuple(data for data, _ in CELLS[cell]["bits"])


def output_pins(cell):
    return tuple(output for _, output in CELLS[cell]["bits"])


def suffix(output):
    return output[1:]


def dynamic_when(cell):
    """The states of a cell in which a node floats: those of ANQ_GDFF_1 for any bit of a bank"""
    if cell in DYNAMIC:
        return DYNAMIC[cell]
    floating = " | ".join(f"{data} & !{output} | !{data} & {output}" for data, output in CELLS[cell]["bits"])
    return f"!CLK & !SLEEP & ({floating})"


@dataclass(frozen=True)
class State:
    """The inputs and the stored bit of a cell, or of each output of a bank as a tuple"""
    levels: tuple
    stored: object
    outputs: tuple = ("Q",)

    def level(self, pin):
        return dict(self.levels)[pin]

    def bits(self):
        return self.stored if isinstance(self.stored, tuple) else (self.stored,) * len(self.outputs)

    def values(self):
        return {**dict(self.levels), **dict(zip(self.outputs, self.bits()))}

    def label(self):
        return " ".join(f"{pin}={level}" for pin, level in self.values().items())

    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.values().items())


@dataclass(frozen=True)
class Edge:
    """A rise and a fall of one input, out of a state and back, under one when"""
    pin: str
    when: str
    state: State

    def senses(self):
        return ("fall", "rise") if self.state.level(self.pin) else ("rise", "fall")

    def subject(self):
        when = f" under '{self.when}'" if self.when else ""
        return f"{self.pin}{when} in state {self.state.label()}"


def holds(when, values):
    """Whether a when of pin names, !, &, | and parentheses holds for pins at 0 or 1"""
    if not when.strip():
        return True
    tokens = TOKEN.findall(when)
    if "".join(tokens) != re.sub(r"\s", "", when):
        raise CharacteriseError(f"when '{when}' is not understood")
    tokens.append(None)
    position = 0

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def factor():
        token = take()
        if token == "!":
            return not factor()
        if token == "(":
            result = either()
            if take() != ")":
                raise CharacteriseError(f"when '{when}' has an unclosed parenthesis")
            return result
        if token is None:
            raise CharacteriseError(f"when '{when}' ends early")
        if token not in values:
            raise CharacteriseError(f"when '{when}' names '{token}', which is no pin of the state")
        return bool(values[token])

    def both():
        result = factor()
        while tokens[position] == "&":
            take()
            right = factor()
            result = result and right
        return result

    def either():
        result = both()
        while tokens[position] == "|":
            take()
            right = both()
            result = result or right
        return result

    result = either()
    if tokens[position] is not None:
        raise CharacteriseError(f"when '{when}' is not understood at '{tokens[position]}'")
    return result


def edge_states(cell, pin, when):
    """Every state that a when allows for the edges of a pin, with D at the stored bit. Every bit
    of a bank stores the same bit, since the bits share no node that its D or its stored bit moves."""
    inputs = CELLS[cell]["inputs"]
    data = data_pins(cell)
    sides = [name for name in inputs if name != pin and name not in data]
    states = []
    for values in product((0, 1), repeat=len(sides) + 1):
        levels = dict(zip(sides, values))
        levels.update(dict.fromkeys(data, values[-1]))
        if pin not in data:
            levels[pin] = FIRST_LEVEL[pin]
        state = State(tuple((name, levels[name]) for name in inputs), values[-1], output_pins(cell))
        if not holds(when, state.values()):
            continue
        if pin == "SLEEP" and not levels["CLK"]:
            raise CharacteriseError(f"{cell} SLEEP under '{when}' would change while CLK is low")
        states.append(state)
    if not states:
        raise CharacteriseError(f"{cell} {pin}: no state satisfies '{when}'")
    return states


def cell_edges(cell):
    return [Edge(pin, when, state) for pin, whens in cell_whens(cell).items() for when in whens
            for state in edge_states(cell, pin, when)]


def leakage_states(cell):
    """Every state of the inputs and the stored bit; for a bank, every state of its shared inputs
    with every bit holding the same D and the same stored bit"""
    inputs = CELLS[cell]["inputs"]
    data = data_pins(cell)
    if len(data) == 1:
        return [State(tuple(zip(inputs, values[:-1])), values[-1], output_pins(cell))
                for values in product((0, 1), repeat=len(inputs) + 1)]
    shared = [pin for pin in inputs if pin not in data]
    states = []
    for values in product((0, 1), repeat=len(shared) + 2):
        levels = {**dict(zip(shared, values)), **dict.fromkeys(data, values[-2])}
        states.append(State(tuple((pin, levels[pin]) for pin in inputs), values[-1], output_pins(cell)))
    return states


def setting_events(cell, state):
    """The start levels, and the input changes by time in ns that store the bit awake and then
    bring the inputs to the state, SLEEP only while CLK is high"""
    inputs = CELLS[cell]["inputs"]
    data = data_pins(cell)
    start = {"CLK": 1, "SLEEP": 0, **dict(zip(data, state.bits()))}
    steps = [("CLK", 0), ("CLK", 1), ("SLEEP", None), ("CLK", None), (data, None)]
    events = []
    for number, (pins, level) in enumerate(steps, start=1):
        for pin in (pins if isinstance(pins, tuple) else (pins,)):
            if pin in inputs:
                events.append((number * STEP_NS, pin, state.level(pin) if level is None else level))
    return {pin: start[pin] for pin in inputs}, events


def level_text(level):
    return "{vdd}" if level else "0"


def asleep_clock(edge):
    return edge.pin == "CLK" and dict(edge.state.levels).get("SLEEP") == 1


def trial_edges(edge):
    """The pin and ramp parameter of each edge of an input's trial. SLEEP's trial takes CLK
    through an asleep fall and rise between SLEEP's rise and fall, and an asleep CLK trial runs
    its asleep cycles before the two measured edges"""
    if edge.pin == "SLEEP":
        return (("SLEEP", "ramp"), ("CLK", "clockramp"), ("CLK", "clockramp"), ("SLEEP", "ramp"))
    if asleep_clock(edge):
        return (("CLK", "ramp"),) * (2 * ASLEEP_CYCLES + 2)
    return ((edge.pin, "ramp"), (edge.pin, "ramp"))


def measured_edges(edge):
    """The numbers of the measured edges of a trial, from 1"""
    count = len(trial_edges(edge))
    return (count - 1, count) if asleep_clock(edge) else tuple(range(1, count + 1))


def start_expressions(ramps):
    """Each edge's start in a trial as a deck expression of the ramp parameters, where edge_times
    places it"""
    return ["+".join([f"{(FIRST_NS + number * HOLD_NS) * 1e-9:.6g}", *ramps[:number]])
            for number in range(len(ramps))]


def wave(start, events, pin, edges=()):
    """The PWL of one input: its setting steps, then its own edges among the edges of a trial,
    given as pins and ramp parameters"""
    level = start[pin]
    points = [f"0 {level_text(level)}"]
    for moment, name, new in events:
        if name != pin or new == level:
            continue
        points += [f"{moment:.6g}n {level_text(level)}", f"{moment + SETTING_RAMP_NS:.6g}n {level_text(new)}"]
        level = new
    for moment, (name, ramp) in zip(start_expressions([ramp for _, ramp in edges]), edges):
        if name != pin:
            continue
        points += [f"{{{moment}}} {level_text(level)}", f"{{{moment}+{ramp}}} {level_text(1 - level)}"]
        level = 1 - level
    return f"PWL({' '.join(points)})"


def instance_lines(cell, index, state, edges=()):
    """One cell with its own supply and input sources"""
    inputs = CELLS[cell]["inputs"]
    start, events = setting_events(cell, state)
    lines = [f"VDD{index} vdd{index} 0 {{vdd}}"]
    for pin in inputs:
        source = wave(start, events, pin, edges)
        lines.append(f"V{pin}{index} {pin.lower()}{index} 0 {source}")
    ports = " ".join(f"{pin.lower()}{index}" for pin in inputs)
    outputs = [output_node(index, output) for output in output_pins(cell)]
    lines.append(f"X{index} {ports} {' '.join(outputs)} vdd{index} vss {cell}")
    lines += [f"C{node.upper()} {node} 0 {LOAD_FF}f" for node in outputs]
    return lines


def output_node(index, output):
    return f"q{index}_{suffix(output)}" if suffix(output) else f"q{index}"


def output_names(outputs):
    """The measures of the range of each output"""
    return tuple(f"{kind}{suffix(output)}" for output in outputs for kind in ("qlow", "qhigh"))


@dataclass(frozen=True)
class EdgeTimes:
    """Start and ramp in ns of each measured edge of one trial"""
    edges: tuple

    @property
    def window(self):
        return BEFORE_NS + self.edges[0][1] + SETTLE_NS

    @property
    def stop(self):
        start, ramp = self.edges[-1]
        return start + ramp + SETTLE_NS + QUIET_NS

    def windows(self):
        """Each edge's window, from just before its ramp to a settling time after it, and the
        quiet windows before the first edge and after each edge"""
        first = self.edges[0][0] - BEFORE_NS
        windows = {"quiet0": (first - QUIET_NS, first)}
        for number, (start, ramp) in enumerate(self.edges, start=1):
            end = start + ramp + SETTLE_NS
            windows[f"edge{number}"] = (start - BEFORE_NS, end)
            windows[f"quiet{number}"] = (end, end + QUIET_NS)
        return windows


def edge_times(slew, ramps=("ramp", "ramp")):
    """The measured edges of a trial at one slew, one a ramp parameter. The first comes a step and
    a quiet window after the last setting step, and each later one a quiet window and a short
    lead after the window of the one before it"""
    values = {"ramp": slew * RAMP_PER_SLEW, "clockramp": CLOCK_SLEW_NS * RAMP_PER_SLEW}
    edges = []
    start = FIRST_NS
    for ramp in ramps:
        edges.append((start, values[ramp]))
        start += values[ramp] + HOLD_NS
    return EdgeTimes(tuple(edges))


def trial_times(edge, slew):
    return edge_times(slew, [ramp for _, ramp in trial_edges(edge)])


def window_names(edge):
    names = []
    for number in measured_edges(edge):
        names += [name for name in (f"quiet{number - 1}", f"edge{number}", f"quiet{number}") if name not in names]
    return tuple(names)


def energy_names(edge):
    return (*window_names(edge), *output_names(edge.state.outputs))


def energy_deck(cell, corner, netlist, edges, slews=SLEWS_NS, indices=None, step=None):
    """Both edges of an input in each state, one cell a state, one trial a slew, which prints the
    supply charge of each measured edge's window and of the quiet windows around them; the
    instances are those of the given indices into the edges, numbered by them"""
    indices = range(len(edges)) if indices is None else indices
    title = "asleep CLK energy" if all(asleep_clock(edges[index]) for index in indices) else "internal energy"
    lines = [f"{cell} {title}, written by python3 -m anquo.energy"] + corner_header(corner)
    lines += [f".include {netlist}", ".param ramp=0.1n", f".param clockramp={CLOCK_SLEW_NS * RAMP_PER_SLEW:.6g}n",
              "VSS vss 0 0"]
    for index in indices:
        lines += instance_lines(cell, index, edges[index].state, trial_edges(edges[index]))

    # One trial a slew
    lines += [OPTIONS, ".control", "set num_threads=1"]
    for trial, slew in enumerate(slews):
        timelines = {index: trial_times(edges[index], slew) for index in indices}
        lines += [f"alterparam ramp={slew * RAMP_PER_SLEW:.6g}n", "reset",
                  f"tran 1p {max(times.stop for times in timelines.values()):.6g}n 0 {step or ENERGY_STEP_PS}p"]
        for index, times in timelines.items():
            windows = times.windows()
            names = energy_names(edges[index])
            measures = [f"integ i(vdd{index}) from={windows[name][0]:.6g}n to={windows[name][1]:.6g}n"
                        for name in window_names(edges[index])]
            measures += [f"{kind} v({output_node(index, output)}) from={windows['quiet0'][0]:.6g}n to={times.stop:.6g}n"
                         for output in edges[index].state.outputs for kind in ("min", "max")]
            for name, measure in zip(names, measures):
                lines += [f"meas tran s{index}_{name} {measure}",
                          f"echo \"trial {trial} s{index}_{name} = $&s{index}_{name}\""]
        lines.append("destroy all")

    # Quit at once, since batch mode would otherwise run the last transient again
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_values(text, cell, corner, count, names, subjects):
    """Trial values of a run whose names begin with s and the number of a subject, given the names
    of each subject; a garbled line or a missing value fails with the subject named"""
    try:
        values = read_trials(text, 0, ())
    except CharacteriseError as error:
        match = re.search(r"\bs(\d+)_", str(error))
        number = int(match.group(1)) if match else len(subjects)
        subject = subjects[number] if number < len(subjects) else "; ".join(subjects)
        raise CharacteriseError(f"{cell} {corner} {subject}: {error}") from None
    missing = [(trial, index, name) for trial in range(count) for index in range(len(subjects))
               for name in names[index] if (trial, f"s{index}_{name}") not in values]
    if missing:
        trial, index, name = missing[0]
        raise CharacteriseError(f"{cell} {corner} {subjects[index]}: the ngspice output has no {name} for"
                                f" trial {trial} ({len(missing)} values missing in all)")
    return values


def edge_energies(values, vdd, trial, index, times, numbers):
    """Supply energy in pJ of the measured edges of one state, given by number, each less the mean
    current of the quiet windows on either side of it over its window"""
    def charge(name):
        return -values[(trial, f"s{index}_{name}")]

    windows = times.windows()
    energies = []
    for number in numbers:
        begin, end = windows[f"edge{number}"]
        currents = [charge(f"quiet{part}") / (QUIET_NS * 1e-9) for part in (number - 1, number)]
        energy = charge(f"edge{number}") - sum(currents) / 2 * (end - begin) * 1e-9
        energies.append(energy * vdd * 1e12)
    return energies


def asleep_twin(edges, edge):
    """The index of the asleep CLK trial whose steady fall is taken off a SLEEP trial's rise: the
    same state with SLEEP asserted"""
    levels = tuple((pin, 1 if pin == "SLEEP" else level) for pin, level in edge.state.levels)
    for index, other in enumerate(edges):
        if other.pin == "CLK" and other.state == State(levels, edge.state.stored, edge.state.outputs):
            return index
    raise CharacteriseError(f"{edge.subject()} has no asleep CLK trial in the same state")


def pin_energies(edges, index, raw, slews):
    """The rise and fall of the input of one state at each slew, in its senses' order. SLEEP's
    rise carries the CKB recharge of the following asleep CLK fall, less that CLK fall's steady
    energy, and its fall is the last measured edge"""
    edge = edges[index]
    if edge.pin != "SLEEP":
        return [tuple(energies) for energies in raw[index]]
    if CLOCK_SLEW_NS not in slews:
        raise CharacteriseError(f"{edge.subject()}: the slews {slews} leave out the CLK slew {CLOCK_SLEW_NS} ns"
                                " of its trial")
    twin = raw[asleep_twin(edges, edge)][slews.index(CLOCK_SLEW_NS)][0]
    return [(rise + fall - twin, sleep_fall) for rise, fall, _, sleep_fall in raw[index]]


def energy_tables(cell, corner, vdd, edges, values, slews=SLEWS_NS):
    """Each state's energies, and for each pin and when the largest over its states and the
    spread between its largest and smallest, by sense and slew"""
    raw = []
    for index, edge in enumerate(edges):
        raw.append([])
        for trial, slew in enumerate(slews):

            # Check that every output held
            for output, bit in zip(edge.state.outputs, edge.state.bits()):
                stored = bit * vdd
                low, high = (values[(trial, f"s{index}_{kind}{suffix(output)}")] for kind in ("qlow", "qhigh"))
                if max(abs(low - stored), abs(high - stored)) > Q_BOUND * vdd:
                    raise CharacteriseError(f"{cell} {corner} {edge.subject()}: {output} moved between {low:.3f}"
                                            f" and {high:.3f} V at slew {slew} ns, where it holds {stored:.2f} V")
            raw[index].append(edge_energies(values, vdd, trial, index, trial_times(edge, slew),
                                            measured_edges(edge)))

    figures = {}
    for index, edge in enumerate(edges):
        tables = {"rise": [], "fall": []}
        for slew, energies in zip(slews, pin_energies(edges, index, raw, slews)):

            # A rising input returns the charge of its capacitance to VDD, so one edge may be
            # below zero, but the cycle must not be
            floor = -ASLEEP_RETURN * max(abs(energy) for energy in energies) if asleep_clock(edge) else 0.0
            if sum(energies) < floor:
                bound = f"{floor * 1e3:.4g} fJ" if floor else "zero"
                raise CharacteriseError(f"{cell} {corner} {edge.subject()}: a rise and a fall at slew {slew} ns"
                                        f" take {sum(energies) * 1e3:.4g} fJ, below {bound}; the window or the"
                                        " leakage taken off is wrong")
            for sense, energy in zip(edge.senses(), energies):
                tables[sense].append(energy)
        entry = figures.setdefault(edge.pin, {}).setdefault(edge.when, {"states": {}})
        entry["states"][edge.state.label()] = {sense: tuple(table) for sense, table in tables.items()}

    # Take the largest state of each when
    for whens in figures.values():
        for entry in whens.values():
            for sense in ("rise", "fall"):
                tables = np.array([state[sense] for state in entry["states"].values()])
                entry[sense] = tuple(float(value) for value in tables.max(axis=0))
                entry[f"{sense}_spread"] = tuple(float(value) for value in tables.max(axis=0) - tables.min(axis=0))
    return figures


def asleep_cycle_agrees(measured, characterised):
    """The ratio of an asleep CLK cycle of a long run to the characteriser's CLK rise and fall
    under SLEEP, in the same unit"""
    return agree(measured, characterised, ASLEEP_TOLERANCE, "asleep CLK cycle")


def sleep_entry_agrees(pair, awake, asleep, sleep_fall, sleep_rise):
    """The ratio to SLEEP's rise of what an awake and an asleep cycle with a sleep entry and a
    wake draw beyond the CLK cycles and SLEEP's fall, in the same unit"""
    return agree(pair - awake - asleep - sleep_fall, sleep_rise, ENTRY_TOLERANCE, "sleep entry")


def run_in_folder(folder, deck):
    return run_deck(ngspice_folder(folder), deck, timeout=3600)


def check_netlist(cell, corner, netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"{cell} {corner}: the netlist {netlist} does not exist")
    return netlist


def internal_energy(cell, corner, folder, netlist, pins=None, runner=run_in_folder, slews=SLEWS_NS):
    """Internal energy in pJ of the rise and fall of every input, or of the given pins, by pin and
    when, at each slew of the grid or of those given: the largest over the states that the when
    allows, with the spread and each state's figures"""
    netlist = check_netlist(cell, corner, netlist)
    edges = cell_edges(cell)
    if pins is not None:

        # Keep the asleep CLK trials that SLEEP's rise is taken from
        twins = {asleep_twin(edges, edge) for edge in edges if edge.pin == "SLEEP" and edge.pin in pins}
        edges = [edge for index, edge in enumerate(edges) if edge.pin in pins or index in twins]
    slews = tuple(slews)

    # Run the asleep CLK trials in a deck of their own, since their asleep cycles would lengthen
    # every trial of the other deck. A bank's data inputs get a deck each, since each holds a whole
    # bank for every state, and one deck of all of them took ANQ_GDFF4_1 past an hour.
    parts = {"main": [], "asleep": []}
    data = data_pins(cell)
    for index, edge in enumerate(edges):
        if asleep_clock(edge):
            parts["asleep"].append(index)
        elif len(data) > 1 and edge.pin in data:
            parts.setdefault(f"main_{edge.pin}", []).append(index)
        else:
            parts["main"].append(index)
    parts = {part: indices for part, indices in parts.items() if indices}
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        jobs = []
        for part, indices in parts.items():
            step = ASLEEP_STEP_PS if part == "asleep" else ENERGY_STEP_PS
            jobs.append(pool.submit(runner, None if folder is None else Path(folder) / part,
                                    energy_deck(cell, corner, netlist, edges, slews, indices, step)))
        log = "".join(job.result() for job in jobs)
    values = read_values(log, cell, corner, len(slews), [energy_names(edge) for edge in edges],
                         [edge.subject() for edge in edges])
    return energy_tables(cell, corner, CORNERS[corner][1], edges, values, slews)


def dynamic(cell, state):
    when = dynamic_when(cell)
    return when is not None and holds(when, state.values())


LEAKAGE_NAMES = ("early", "late", "qlow", "qhigh")


def leakage_names(cell):
    return ("early", "late", *output_names(output_pins(cell)))


def leakage_deck(cell, corner, netlist, states):
    """Every state set by its sequence and held, one cell a state; each prints the mean power of
    all its sources over two windows at the end of its hold, and the range of each output in the
    later. A short transient with fine steps serves the dynamic states, and a long one the others."""
    vdd = CORNERS[corner][1]
    lines = [f"{cell} leakage, written by python3 -m anquo.energy"] + corner_header(corner)
    lines += [f".include {netlist}", "VSS vss 0 0"]
    for index, state in enumerate(states):
        lines += instance_lines(cell, index, state)

    lines += [OPTIONS, ".control", "set num_threads=1"]
    for hold, kind in ((DYNAMIC_HOLD_NS, True), (STATIC_HOLD_NS, False)):
        chosen = [(index, state) for index, state in enumerate(states) if dynamic(cell, state) == kind]
        if not chosen:
            continue
        lines.append(f"tran {hold * 1e-12:.6g} {hold * 1.01e-9:.6g} 0 {hold * 1e-11:.6g}")
        quarter, half, end = (f"{hold * share * 1e-9:.6g}" for share in (0.25, 0.5, 1.0))
        # Add the inputs at VDD, which supply the gate leakage
        for index, state in chosen:
            sources = [f"vdd{index}"] + [f"v{pin.lower()}{index}" for pin, level in state.levels if level]
            lines.append(f"let power{index} = -{vdd} * ({' + '.join(f'i({source})' for source in sources)})")
            measures = [f"avg power{index} from={quarter} to={half}", f"avg power{index} from={half} to={end}"]
            measures += [f"{kind} v({output_node(index, output)}) from={half} to={end}"
                         for output in state.outputs for kind in ("min", "max")]
            for name, measure in zip(leakage_names(cell), measures):
                lines += [f"meas tran s{index}_{name} {measure}",
                          f"echo \"trial 0 s{index}_{name} = $&s{index}_{name}\""]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def state_leakage(cell, corner, folder, netlist, states, runner=run_in_folder):
    """Leakage in pW of each of the given states, in their order"""
    netlist = check_netlist(cell, corner, netlist)
    vdd = CORNERS[corner][1]
    log = runner(folder, leakage_deck(cell, corner, netlist, states))
    subjects = [f"leakage in state {state.label()}" for state in states]
    values = read_values(log, cell, corner, 1, [leakage_names(cell)] * len(states), subjects)
    powers = []
    for index, state in enumerate(states):
        for output, bit in zip(state.outputs, state.bits()):
            low, high = (values[(0, f"s{index}_{kind}{suffix(output)}")] for kind in ("qlow", "qhigh"))
            if max(abs(low - bit * vdd), abs(high - bit * vdd)) > Q_BOUND * vdd:
                raise CharacteriseError(f"{cell} {corner} {subjects[index]}: {output} lies between {low:.3f} and"
                                        f" {high:.3f} V at the end of the hold")
        early, late = (values[(0, f"s{index}_{name}")] * 1e12 for name in ("early", "late"))
        if not late > 0:
            raise CharacteriseError(f"{cell} {corner} {subjects[index]}: {late:.4g} pW, not above zero")
        if not dynamic(cell, state) and abs(early - late) > SETTLED * late:
            raise CharacteriseError(f"{cell} {corner} {subjects[index]}: not settled, {early:.4g} pW and then"
                                    f" {late:.4g} pW at the end of the hold")
        powers.append(late)
    return powers


def shared_when(cell, state):
    """The when of a bank's shared inputs in a state, in the kit's style"""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.levels if pin not in data_pins(cell))


def leakage(cell, corner, folder, netlist, runner=run_in_folder):
    """Leakage in pW by when in the kit's style, and the mean of every state. A single bit has a
    when for every state. A bank has one for each state of its shared inputs, the mean over the
    data and stored bits of its bits, which is the mean of the states in which every bit holds
    the same D and stored bit, since a bank's leakage is that of its shared stage and of each bit."""
    states = leakage_states(cell)
    powers = state_leakage(cell, corner, folder, netlist, states, runner)
    measured = {state.when(): power for state, power in zip(states, powers)}
    if len(data_pins(cell)) == 1:
        figures = measured
    else:
        groups = {}
        for state, power in zip(states, powers):
            groups.setdefault(shared_when(cell, state), []).append(power)
        figures = {when: sum(group) / len(group) for when, group in groups.items()}
    return {"states": figures, "mean": sum(powers) / len(powers), "measured": measured}


def cell_power(cell, corner, folder, netlist):
    """Internal energy and leakage of one cell at one corner, one ngspice run each"""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        internal = pool.submit(internal_energy, cell, corner, folder / "energy", netlist)
        leaks = pool.submit(leakage, cell, corner, folder / "leakage", netlist)
        return {"internal": internal.result(), "leakage": leaks.result()}


def power_template():
    """The power_lut_template of the internal power tables, for the library header"""
    return Group("power_lut_template", [POWER_TEMPLATE], attributes=[
        Attribute("variable_1", "input_transition_time"),
        Attribute("index_1", [text_list(SLEWS_NS)])])


def internal_power_groups(pin_figures):
    """The internal_power groups of one input pin, from its entry of internal_energy"""
    groups = []
    for when, entry in pin_figures.items():
        group = Group("internal_power", [])
        if when:
            group.attributes.append(Attribute("when", EscapedString(when)))
        for sense in ("rise", "fall"):
            table = Group(f"{sense}_power", [POWER_TEMPLATE])
            table.attributes.append(Attribute("index_1", [text_list(SLEWS_NS)]))
            table.set_array("values", np.array(entry[sense]))
            group.groups.append(table)
        groups.append(group)
    return groups


def leakage_groups(figures):
    """The leakage_power groups of a cell and its cell_leakage_power, from leakage"""
    groups = [Group("leakage_power", [], attributes=[Attribute("value", round(value, 4)),
                                                     Attribute("when", EscapedString(when))])
              for when, value in figures["states"].items()]
    return groups, round(figures["mean"], 4)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.energy",
                                     description="Print the internal energy and leakage of the drawn cells.")
    parser.add_argument("--corner", action="append", choices=LIBRARY_CORNERS, help="repeated; default both")
    parser.add_argument("--cell", action="append", choices=list(CHARACTERISED), help="repeated; default every cell")
    parser.add_argument("--build", type=Path, default=BUILD, metavar="DIR")
    parser.add_argument("--netlists", type=Path, default=EXTRACTED, metavar="DIR")
    arguments = parser.parse_args(argv)
    jobs = [(corner, cell) for corner in arguments.corner or LIBRARY_CORNERS for cell in arguments.cell or CHARACTERISED]

    start = time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            futures = {job: pool.submit(cell_power, job[1], job[0], arguments.build / job[0] / job[1] / "power",
                                        arguments.netlists / f"{job[1]}.spice") for job in jobs}
            for (corner, cell), future in futures.items():
                figures = future.result()
                print(f"energy: {cell} at {corner}, {time.monotonic() - start:.0f} s", flush=True)
                for pin, whens in figures["internal"].items():
                    for when, entry in whens.items():
                        for sense in ("rise", "fall"):
                            values = " ".join(f"{value * 1e3:7.3f}" for value in entry[sense])
                            spread = max(entry[f"{sense}_spread"]) * 1e3
                            print(f"  {pin:5} {when or '(any)':14} {sense} fJ {values}  spread up to {spread:.3f} fJ")
                leaks = figures["leakage"]["states"]
                print(f"  leakage {min(leaks.values()):.4g} to {max(leaks.values()):.4g} pW,"
                      f" mean {figures['leakage']['mean']:.4g} pW")
    except (CharacteriseError, CrossCheckError, OSError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
