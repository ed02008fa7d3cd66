"""Characterisation of the drawn cells"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from anquo.crosscheck import (CORNERS, EXTRACTED, CrossCheckError, corner_header, ngspice_folder,
                              run_deck, run_ngspice)
from anquo.power import ReportError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "characterise"

# Index points within the kit's ranges: input slews from 20 to 80 % (ns) and loads (pF)
SLEWS_NS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.0648, 0.18, 0.3)
TEMPLATE = "delay_5x5"
MAX_CAPACITANCE_PF = 0.3

# A straight input ramp takes its whole swing in this many times the 20 to 80 % slew
RAMP_PER_SLEW = 1 / 0.6

LIBRARIES = {"tt": "anquo_tt_1p20V_25C", "ss": "anquo_ss_1p08V_125C"}
LIBRARY_CORNERS = tuple(LIBRARIES)

# The pins of each cell, and the inputs that clock a capture on their falling edge
CELLS = {
    "ANQ_GDFF_1": {"inputs": ("CLK", "D", "SLEEP"), "clocks": ("CLK", "SLEEP"),
                   "clocked_on": "!CLK & !SLEEP"},
    "ANQ_TGFF_1": {"inputs": ("CLK", "D"), "clocks": ("CLK",), "clocked_on": "!CLK"},
}

TRIAL = re.compile(r"^trial (\d+) (\w+) = (\S+)$")


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    slew: float
    load: float


def points():
    return [Point(slew, load) for slew in SLEWS_NS for load in LOADS_PF]


def half_period(point):
    """Half a clock period long enough for the ramp, the capture and the slowest output swing"""
    return point.slew * RAMP_PER_SLEW + 1.0 + 10.0 * point.load


def max_step_ps(point):
    """A tenth of the fastest output edge that the load allows, and no more than a fiftieth of
    the input ramp. At 2 ps ngspice stopped with a time step too small at the start of a slow
    rising CLK ramp, so the step is at least 3 ps."""
    output = 15 + 3 * point.load * 1e3
    return max(3.0, min(point.slew * RAMP_PER_SLEW * 1e3 / 50, output / 10))


def edge_deck(cell, clock, corner, netlist):
    """Captures of a 1 and then a 0 on falling edges of one clock input, one trial a point.

    The other clock input is held low. Each trial sets its ramp and half period by alterparam,
    so the whole table runs in one ngspice process.
    """
    vdd = CORNERS[corner][1]
    lines = [f"{cell} {clock} to Q, written by python3 -m anquo.characterise"] + corner_header(corner)
    lines += [f".include {netlist}", ".param ramp=0.1n half=2n load=1f", "VSS vss 0 0", "VDD vdd 0 {vdd}"]
    clock_wave = ("PWL(0 {vdd} {half} {vdd} {half+ramp} 0 {2*half} 0 {2*half+ramp} {vdd}"
                  " {3*half} {vdd} {3*half+ramp} 0 {4*half} 0 {4*half+ramp} {vdd}"
                  " {5*half} {vdd} {5*half+ramp} 0)")
    # D changes midway between the end of a rising clock ramp and the next fall, since a slow
    # rising edge leaves the slave open while the master already passes D
    data_wave = ("PWL(0 0 {2.5*half+ramp/2} 0 {2.5*half+ramp/2+50p} {vdd}"
                 " {4.5*half+ramp/2} {vdd} {4.5*half+ramp/2+50p} 0)")
    pins = {name: "vss" for name in CELLS[cell]["inputs"]}
    pins[clock] = "ck"
    pins["D"] = "d"
    lines += [f"VCK ck 0 {clock_wave}", f"VD d 0 {data_wave}"]
    ports = [pins[name] for name in CELLS[cell]["inputs"]]
    lines += [f"X1 {' '.join(ports)} q vdd vss {cell}", "CQ q 0 {load}"]

    lines += [".control", "set num_threads=1"]
    for index, point in enumerate(points()):
        ramp = point.slew * RAMP_PER_SLEW
        half = half_period(point)
        lines += [f"alterparam ramp={ramp:.6g}n", f"alterparam half={half:.6g}n",
                  f"alterparam load={point.load * 1e3:.6g}f", "reset",
                  f"tran 1p {6 * half:.6g}n 0 {max_step_ps(point):.3g}p"]
        for sense, edge in (("rise", 3), ("fall", 5)):
            start = edge * half
            level = 0.5 * vdd
            lines += [f"meas tran {sense}50 when v(q)={level} {sense}=1 td={start:.6g}n",
                      f"meas tran {sense}20 when v(q)={0.2 * vdd} {sense}=1 td={start:.6g}n",
                      f"meas tran {sense}80 when v(q)={0.8 * vdd} {sense}=1 td={start:.6g}n",
                      f"let delay_{sense} = {sense}50 - {(start + ramp / 2) * 1e-9:.9g}",
                      f"echo \"trial {index} cell_{sense} = $&delay_{sense}\""]
            transition = f"{sense}80 - {sense}20" if sense == "rise" else f"{sense}20 - {sense}80"
            lines += [f"let slew_{sense} = {transition}", f"echo \"trial {index} {sense}_transition = $&slew_{sense}\""]
        lines.append("destroy all")

    # Quit at once, since batch mode would otherwise run the last transient again
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_trials(text, count, names):
    """Values of every trial by name; a missing, doubled or garbled trial line is an error"""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = TRIAL.match(line.strip())
        if not match:
            if line.strip().startswith("trial "):
                raise CharacteriseError(f"line {number} of the ngspice output is not understood: {line.strip()}")
            continue
        index, name, word = int(match.group(1)), match.group(2), match.group(3)
        try:
            value = float(word)
        except ValueError:
            raise CharacteriseError(f"trial {index}: {name} is '{word}', not a number") from None
        if (index, name) in values:
            raise CharacteriseError(f"trial {index}: {name} given twice")
        values[(index, name)] = value
    missing = [(index, name) for index in range(count) for name in names if (index, name) not in values]
    if missing:
        index, name = missing[0]
        raise CharacteriseError(f"the ngspice output has no {name} for trial {index}"
                                f" ({len(missing)} values missing in all)")
    return values


TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def edge_tables(cell, clock, corner, folder, netlist):
    log = run_deck(ngspice_folder(folder), edge_deck(cell, clock, corner, netlist), timeout=3600)
    values = read_trials(log, len(points()), TABLE_NAMES)
    tables = {}
    for name in TABLE_NAMES:
        rows = []
        for row, slew in enumerate(SLEWS_NS):
            cells = []
            for column, load in enumerate(LOADS_PF):
                value = values[(row * len(LOADS_PF) + column, name)] * 1e9
                if not value > 0:
                    raise CharacteriseError(f"{cell} {corner} {clock} to Q {name} at slew {slew} ns and"
                                            f" load {load} pF is {value:.4g} ns")
                cells.append(value)
            rows.append(cells)
        tables[name] = rows
    return tables


def capacitance_deck(cell, corner, netlist):
    """Charge into each input over a rise and a fall, with the other inputs low and the cell awake"""
    ramp = SLEWS_NS[1] * RAMP_PER_SLEW
    lines = [f"{cell} pin capacitance, written by python3 -m anquo.characterise"] + corner_header(corner)
    lines += [f".include {netlist}", "VSS vss 0 0", "VDD vdd 0 {vdd}"]
    measures = []
    for pin in CELLS[cell]["inputs"]:
        nodes = []
        for other in CELLS[cell]["inputs"]:
            nodes.append(f"in_{pin}" if other == pin else "vss")
        wave = f"PWL(0 0 2n 0 {2 + ramp:.6g}n {{vdd}} 6n {{vdd}} {6 + ramp:.6g}n 0)"
        lines += [f"V{pin} in_{pin} 0 {wave}", f"X{pin} {' '.join(nodes)} q_{pin} vdd vss {cell}",
                  f"CQ{pin} q_{pin} 0 1f"]
        measures += [f".meas tran q_{pin.lower()}_rise integ i(v{pin.lower()}) from=1.9n to=5.9n",
                     f".meas tran q_{pin.lower()}_fall integ i(v{pin.lower()}) from=5.9n to=9.9n"]
    lines += [".option trtol=1", ".tran 1p 10n 0 5p"] + measures
    lines += [".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pin_capacitances(cell, corner, folder, netlist):
    """Capacitance of each input in pF, the mean of the charges of a rise and a fall over VDD"""
    vdd = CORNERS[corner][1]
    measures = run_ngspice(ngspice_folder(folder), capacitance_deck(cell, corner, netlist))
    result = {}
    for pin in CELLS[cell]["inputs"]:
        charges = [abs(measures[f"q_{pin.lower()}_{sense}"]) for sense in ("rise", "fall")]
        result[pin] = sum(charges) / 2 / vdd * 1e12
    return result


def cell_area(cell, root=ROOT):
    """Area in um2 from the SIZE line of the cell's LEF"""
    path = Path(root) / "cells" / cell / f"{cell}.lef"
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read ({error})") from None
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{path}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def characterise_cell(cell, corner, build, netlist):
    """Every table and figure of one cell at one corner"""
    folder = Path(build) / corner / cell
    with ThreadPoolExecutor(max_workers=len(CELLS[cell]["clocks"]) + 3) as pool:
        jobs = {clock: pool.submit(edge_tables, cell, clock, corner, folder / clock, netlist)
                for clock in CELLS[cell]["clocks"]}
        searches = {kind: pool.submit(search_constraint, cell, "CLK", corner, netlist, kind, folder / kind)
                    for kind in ("setup", "hold")}
        capacitance = pool.submit(pin_capacitances, cell, corner, folder / "capacitance", netlist)
        arcs = {clock: job.result() for clock, job in jobs.items()}
        constraints = {kind: job.result() for kind, job in searches.items()}
        return {"arcs": arcs, "constraints": constraints, "capacitance": capacitance.result(),
                "area": cell_area(cell)}


def text_list(values):
    return EscapedString(", ".join(f"{value:g}" for value in values))


def table_group(kind, rows):
    group = Group(kind, [TEMPLATE])
    group.attributes += [Attribute("index_1", [text_list(SLEWS_NS)]),
                         Attribute("index_2", [text_list(LOADS_PF)])]
    group.set_array("values", np.array(rows))
    return group


def library_group(corner, figures):
    section, vdd, temperature = CORNERS[corner]
    name = LIBRARIES[corner]
    attributes = [
        ("delay_model", "table_lookup"),
        ("capacitive_load_unit", [1, "pf"]),
        ("current_unit", EscapedString("1uA")),
        ("leakage_power_unit", EscapedString("1pW")),
        ("pulling_resistance_unit", EscapedString("1kohm")),
        ("time_unit", EscapedString("1ns")),
        ("voltage_unit", EscapedString("1V")),
        ("default_max_transition", SLEWS_NS[-1]),
        ("input_threshold_pct_fall", 50),
        ("input_threshold_pct_rise", 50),
        ("output_threshold_pct_fall", 50),
        ("output_threshold_pct_rise", 50),
        ("slew_derate_from_library", 1),
        ("slew_lower_threshold_pct_fall", 20),
        ("slew_lower_threshold_pct_rise", 20),
        ("slew_upper_threshold_pct_fall", 80),
        ("slew_upper_threshold_pct_rise", 80),
        ("nom_process", 1),
        ("nom_temperature", temperature),
        ("nom_voltage", vdd),
        ("default_operating_conditions", name),
    ]
    library = Group("library", [name], attributes=[Attribute(key, value) for key, value in attributes])
    library.groups.append(Group("operating_conditions", [name], attributes=[
        Attribute("process", 1), Attribute("temperature", temperature), Attribute("voltage", vdd)]))
    library.groups.append(Group("lu_table_template", [CONSTRAINT_TEMPLATE], attributes=[
        Attribute("variable_1", "constrained_pin_transition"),
        Attribute("variable_2", "related_pin_transition"),
        Attribute("index_1", [text_list(CONSTRAINT_SLEWS_NS)]),
        Attribute("index_2", [text_list(CONSTRAINT_SLEWS_NS)])]))
    library.groups.append(Group("lu_table_template", [TEMPLATE], attributes=[
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [text_list(SLEWS_NS)]),
        Attribute("index_2", [text_list(LOADS_PF)])]))
    for cell, values in figures.items():
        library.groups.append(cell_group(cell, values))
    return library


def constraint_group(kind, limits):
    timing = Group("timing", [], attributes=[
        Attribute("related_pin", EscapedString("CLK")),
        Attribute("timing_type", f"{kind}_falling")])
    for sense, name in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
        table = Group(name, [CONSTRAINT_TEMPLATE])
        table.attributes += [Attribute("index_1", [text_list(CONSTRAINT_SLEWS_NS)]),
                             Attribute("index_2", [text_list(CONSTRAINT_SLEWS_NS)])]
        rows = [[limits[(d, c, sense)] for c in CONSTRAINT_SLEWS_NS] for d in CONSTRAINT_SLEWS_NS]
        table.set_array("values", np.array(rows))
        timing.groups.append(table)
    return timing


def cell_group(cell, values):
    group = Group("cell", [cell], attributes=[Attribute("area", values["area"])])
    group.groups.append(Group("ff", ["IQ", "IQN"], attributes=[
        Attribute("clocked_on", EscapedString(CELLS[cell]["clocked_on"])),
        Attribute("next_state", EscapedString("D"))]))
    for pin in CELLS[cell]["inputs"]:
        attributes = [Attribute("direction", EscapedString("input"))]
        if pin in CELLS[cell]["clocks"]:
            attributes.append(Attribute("clock", "true"))
        attributes.append(Attribute("capacitance", round(values["capacitance"][pin], 6)))
        pin_group = Group("pin", [pin], attributes=attributes)
        if pin == "D":
            for kind, limits in values["constraints"].items():
                pin_group.groups.append(constraint_group(kind, limits))
        group.groups.append(pin_group)
    output = Group("pin", ["Q"], attributes=[
        Attribute("direction", EscapedString("output")),
        Attribute("function", EscapedString("IQ")),
        Attribute("max_capacitance", MAX_CAPACITANCE_PF)])
    for clock, tables in values["arcs"].items():
        timing = Group("timing", [], attributes=[
            Attribute("related_pin", EscapedString(clock)),
            Attribute("timing_sense", "non_unate"),
            Attribute("timing_type", "falling_edge")])
        for kind in TABLE_NAMES:
            timing.groups.append(table_group(kind, tables[kind]))
        output.groups.append(timing)
    group.groups.append(output)
    return group


def liberty_text(corner, figures):
    header = (f"/* {LIBRARIES[corner]}, written by python3 -m anquo.characterise from the netlists"
              " of signoff extract; do not edit */\n")
    return header + str(library_group(corner, figures)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.characterise",
                                     description="Characterise the drawn cells and write their Liberty.")
    parser.add_argument("--corner", action="append", choices=LIBRARY_CORNERS, help="repeated; default both")
    parser.add_argument("--out", type=Path, default=ROOT / "lib", metavar="DIR")
    parser.add_argument("--build", type=Path, default=BUILD, metavar="DIR")
    parser.add_argument("--netlists", type=Path, default=EXTRACTED, metavar="DIR",
                        help="folder of CELL.spice; without --no-extract, signoff extract writes it first")
    parser.add_argument("--no-extract", action="store_true", help="use the netlists as they are")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(LIBRARY_CORNERS)

    try:
        if not arguments.no_extract:
            print(f"characterise: signoff extract of {' '.join(CELLS)}", flush=True)
            result = subprocess.run(["signoff", "extract", "signoff/anquo.toml", *CELLS], cwd=ROOT,
                                    capture_output=True, text=True, timeout=1800)
            if result.returncode != 0:
                raise CharacteriseError(f"signoff extract failed: {result.stdout}{result.stderr}")
        for cell in CELLS:
            if not (arguments.netlists / f"{cell}.spice").is_file():
                raise CharacteriseError(f"{arguments.netlists / f'{cell}.spice'} does not exist")
        jobs = [(corner, cell) for corner in corners for cell in CELLS]
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            futures = {job: pool.submit(characterise_cell, job[1], job[0], arguments.build,
                                        arguments.netlists / f"{job[1]}.spice") for job in jobs}
            results = {}
            for job, future in futures.items():
                results[job] = future.result()
                print(f"characterise: {job[1]} at {job[0]} done", flush=True)
        arguments.out.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            figures = {cell: results[(corner, cell)] for cell in CELLS}
            path = arguments.out / f"{LIBRARIES[corner]}.lib"
            path.write_text(liberty_text(corner, figures))
            print(f"characterise: wrote {path}")
    except (CharacteriseError, CrossCheckError, ReportError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0



# Setup and hold of D, on this grid of D slews (index_1) by clock slews (index_2), in ns
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 2.5074)
CONSTRAINT_TEMPLATE = "constraint_3x3"

# A constraint holds where the capture is right and clock-to-Q grows by less than this share,
# which leaves room under the 1 % that signoff's arcs check allows at the limit
PUSH_OUT = {"setup": 0.005, "hold": 0.005}
SEARCH_START_NS = {"setup": (-0.5, 1.0), "hold": (-1.0, 1.0)}
SEARCH_RESOLUTION_NS = 0.001
SEARCH_RUNS = 14
REFERENCE_NS = 1.5

# The push-out compares delays of one step setting, so a coarser step than the delay tables' serves
CONSTRAINT_STEP_PS = 10


@dataclass(frozen=True)
class ConstraintTrial:
    d_slew: float
    clock_slew: float
    sense: str
    offset: float


def constraint_half(trial):
    return (trial.d_slew + trial.clock_slew) * RAMP_PER_SLEW + REFERENCE_NS + 0.5


def start_bracket(kind, d_slew):
    """The start bracket of a search, widened by half the D ramp, which D needs to settle"""
    low, high = SEARCH_START_NS[kind]
    half_ramp = d_slew * RAMP_PER_SLEW / 2
    return [low - half_ramp, high + half_ramp]


def constraint_deck(cell, clock, corner, netlist, kind, trials):
    """One trial a point: D changes by its setup before, or its hold after, the falling clock edge
    at three half periods, and the trial prints the final Q and, when Q is right, clock-to-Q"""
    vdd = CORNERS[corner][1]
    lines = [f"{cell} {kind} of D against {clock}, written by python3 -m anquo.characterise"]
    lines += corner_header(corner)
    lines += [f".include {netlist}", ".param cramp=0.1n dramp=0.1n half=3n first=0 d1=1n d2=2n level=0",
              "VSS vss 0 0", "VDD vdd 0 {vdd}"]
    lines.append("VCK ck 0 PWL(0 {vdd} {half} {vdd} {half+cramp} 0 {2*half} 0 {2*half+cramp} {vdd}"
                 " {3*half} {vdd} {3*half+cramp} 0 {5*half} 0)")
    lines.append("VD d 0 PWL(0 {first*vdd} {d1} {first*vdd} {d1+dramp} {(1-first)*vdd}"
                 " {d2} {(1-first)*vdd} {d2+dramp} {level*vdd})")
    pins = {name: "vss" for name in CELLS[cell]["inputs"]}
    pins[clock] = "ck"
    pins["D"] = "d"
    lines += [f"X1 {' '.join(pins[name] for name in CELLS[cell]['inputs'])} q vdd vss {cell}", "CQ q 0 1f"]

    lines += [".control", "set num_threads=1"]
    for index, trial in enumerate(trials):
        half = constraint_half(trial)
        cramp, dramp = trial.clock_slew * RAMP_PER_SLEW, trial.d_slew * RAMP_PER_SLEW
        edge = 3 * half + cramp / 2
        captured = 1 if trial.sense == "rise" else 0
        if kind == "setup":
            # D holds the other bit, then changes to the captured one by the setup before the edge
            first, d1 = 1 - captured, edge - trial.offset - dramp / 2
            d2, level = 5 * half, captured
        else:
            # D takes the captured bit soon after the first capture, so that a slow D has settled
            # long before a hold that begins well ahead of the edge, and leaves it by the hold
            first, d1 = 1 - captured, half + cramp + 0.5
            d2, level = edge + trial.offset - dramp / 2, 1 - captured
        if d2 < d1 + dramp:
            raise CharacteriseError(f"{cell} {kind} trial at {trial.offset} ns: D would leave the"
                                    " captured bit before it has settled there")
        stop = edge + max(trial.offset, 0) + dramp + 1.5
        lines += [f"alterparam cramp={cramp:.6g}n", f"alterparam dramp={dramp:.6g}n",
                  f"alterparam half={half:.6g}n", f"alterparam first={first}",
                  f"alterparam d1={d1:.6g}n", f"alterparam d2={d2:.6g}n",
                  f"alterparam level={level}", "reset",
                  f"tran 1p {stop:.6g}n 0 {CONSTRAINT_STEP_PS}p",
                  f"meas tran qend find v(q) at={stop - 0.01:.6g}n",
                  f"echo \"trial {index} qend = $&qend\"",
                  f"if abs(qend - {captured * vdd}) < {0.1 * vdd}",
                  f"  meas tran tq when v(q)={0.5 * vdd} {trial.sense}=1 td={3 * half:.6g}n",
                  f"  let delay = tq - {edge * 1e-9:.9g}",
                  f"  echo \"trial {index} delay = $&delay\"",
                  "else",
                  f"  echo \"trial {index} delay = -1\"",
                  "end",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trial_passes(values, index, sense, vdd, reference, push_out=0.0):
    """The right bit at the end, and clock-to-Q within the push-out of the reference"""
    captured = 1 if sense == "rise" else 0
    if abs(values[(index, "qend")] - captured * vdd) > 0.1 * vdd:
        return False
    delay = values[(index, "delay")]
    if delay <= 0:
        return False
    return reference is None or delay <= reference * (1 + push_out)


def run_trials(cell, clock, corner, netlist, kind, trials, folder):
    log = run_deck(ngspice_folder(folder), constraint_deck(cell, clock, corner, netlist, kind, trials),
                   timeout=3600)
    return read_trials(log, len(trials), ("qend", "delay"))


def constraint_points():
    return [(d_slew, clock_slew, sense) for d_slew in CONSTRAINT_SLEWS_NS
            for clock_slew in CONSTRAINT_SLEWS_NS for sense in ("rise", "fall")]


def search_constraint(cell, clock, corner, netlist, kind, folder, runs=SEARCH_RUNS, runner=None):
    """Bisection of every grid point at once, one ngspice process a step, to the search resolution.

    A setup holds from its limit upward and a hold from its limit upward, so each point keeps a
    bracket whose upper end passes; a point whose bracket does not close within the runs fails.
    """
    vdd = CORNERS[corner][1]
    points = constraint_points()
    run_trials_here = runner or run_trials

    # Reference clock-to-Q, far from the limit
    trials = [ConstraintTrial(d, c, sense, REFERENCE_NS + d * RAMP_PER_SLEW / 2) for d, c, sense in points]
    values = run_trials_here(cell, clock, corner, netlist, kind, trials, Path(folder) / "reference")
    references = []
    for index, (d, c, sense) in enumerate(points):
        if not trial_passes(values, index, sense, vdd, None):
            raise CharacteriseError(f"{cell} {corner} {kind} of D against {clock}: no capture at"
                                    f" {REFERENCE_NS} ns for D {sense} at slews {d} and {c} ns")
        references.append(values[(index, "delay")])

    # Both ends of the start bracket, of which the upper must hold and the lower must not
    brackets = [start_bracket(kind, d) for d, _, _ in points]
    trials = [ConstraintTrial(d, c, sense, bracket[end])
              for end in (1, 0) for (d, c, sense), bracket in zip(points, brackets)]
    values = run_trials_here(cell, clock, corner, netlist, kind, trials, Path(folder) / "ends")
    for index, (d, c, sense) in enumerate(points):
        holds = trial_passes(values, index, sense, vdd, references[index], PUSH_OUT[kind])
        fails = not trial_passes(values, index + len(points), sense, vdd, references[index], PUSH_OUT[kind])
        if not (holds and fails):
            low, high = brackets[index]
            raise CharacteriseError(f"{cell} {corner} {kind} of D against {clock}: no crossing between"
                                    f" {low:.4g} and {high:.4g} ns for D {sense} at slews {d} and {c} ns")

    for step in range(runs):
        open_points = [index for index, (lo, hi) in enumerate(brackets) if hi - lo > SEARCH_RESOLUTION_NS]
        if not open_points:
            break
        probes = [sum(bracket) / 2 for bracket in brackets]
        trials = [ConstraintTrial(d, c, sense, probe) for (d, c, sense), probe in zip(points, probes)]
        values = run_trials_here(cell, clock, corner, netlist, kind, trials, Path(folder) / f"step{step}")
        for index, (d, c, sense) in enumerate(points):
            passes = trial_passes(values, index, sense, vdd, references[index], PUSH_OUT[kind])
            brackets[index][1 if passes else 0] = probes[index]
    unfinished = [index for index, (lo, hi) in enumerate(brackets) if hi - lo > SEARCH_RESOLUTION_NS]
    if unfinished:
        d, c, sense = points[unfinished[0]]
        raise CharacteriseError(f"{cell} {corner} {kind} of D against {clock}: the search ended after"
                                f" {runs} runs without a crossing for D {sense} at slews {d} and {c} ns")
    return {(d, c, sense): brackets[index][1] for index, (d, c, sense) in enumerate(points)}


if __name__ == "__main__":
    sys.exit(main())
