"""Characterisation of the drawn cells"""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from anquo.constraints import (CONSTRAINT_SLEWS_NS, RAMP_PER_SLEW, TRUNCATION, Bit, DataHold, DataSetup, PulseWidth,
                               Runner, SleepHold, SleepSetup, WakeHold, WakeSetup, options, search, worst)
from anquo import energy
from anquo.crosscheck import CORNERS, EXTRACTED, CrossCheckError, corner_header
from anquo.library import (BUILD, CELLS, CHARACTERISED, LIBRARIES, LIBRARY_CORNERS, LOADS_PF, SLEWS_NS,
                           CharacteriseError, read_trials, text_list)
from anquo.ngspice import Ledger, RunError, Session, ngspice_folder, run_deck
from anquo.power import ReportError, read_measures
from anquo.topology import TopologyError, read_topology

ROOT = Path(__file__).resolve().parent.parent

TEMPLATE = "delay_5x5"
MAX_CAPACITANCE_PF = 0.3

# Transients that one cell at one corner may take, for each of its devices; the build stops at
# the first run past it (the characterisation guide, section Cost and budget)
TRANSIENTS_PER_DEVICE = 50

CONSTRAINT_TEMPLATE = "constraint_3x3"
PULSE_TEMPLATE = "pulse_width_3"

# The SLEEP constraints that guard the stored bit go to Liberty with the criterion on Q alone.
# With the bound on S of the second review's case S2 as well, signoff's arcs check found the
# cell still working 30 % short of the setup at tt and of the hold at tt and ss, and refused
# them as too much, so those limits go to doc/sleep_timing.csv and the pending list instead.
LIBERTY_WATCHES_S = {"setup_falling": False, "hold_rising": False}

@dataclass(frozen=True)
class Point:
    slew: float
    load: float


def points():
    return [Point(slew, load) for slew in SLEWS_NS for load in LOADS_PF]


def half_period(point):
    """Half a clock period long enough for the ramp, the capture and the slowest output swing"""
    return point.slew * RAMP_PER_SLEW + 1.0 + 10.0 * point.load


def listed_bits(cell):
    """The bits of a cell as CELLS lists them; cell_bits checks them against the topology table"""
    return tuple(Bit(data, output) for data, output in CELLS[cell]["bits"])


def max_step_ps(point):
    """One output edge that the load allows, and no more than a fifth of the input ramp, at least
    30 ps. With Gear and the constraint decks' truncation tolerance this stayed closer to a run at
    a thirtieth of it than ngspice's defaults at a tenth of it (benches/characterise/edge_step.txt)."""
    output = 15 + 3 * point.load * 1e3
    return max(30.0, min(point.slew * RAMP_PER_SLEW * 1e3 / 5, output))


def edge_deck(cell, clock, corner, netlist, truncation=TRUNCATION, step=max_step_ps, bits=None):
    """Captures of a 1 and then a 0 on falling edges of one clock input, one trial a point, on
    every bit at once with each output loaded.

    The other clock input is held low. Each trial sets its ramp and half period by alterparam,
    so the whole table runs in one ngspice process.
    """
    bits = bits or listed_bits(cell)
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
    for bit in bits:
        pins[bit.data] = "d"
    lines += [f"VCK ck 0 {clock_wave}", f"VD d 0 {data_wave}"]
    ports = [pins[name] for name in CELLS[cell]["inputs"]]
    outputs = " ".join(f"q{bit.suffix}" for bit in bits)
    lines += [f"X1 {' '.join(ports)} {outputs} vdd vss {cell}"]
    lines += [f"CQ{bit.suffix} q{bit.suffix} 0 {{load}}" for bit in bits]
    if truncation is not None:
        lines.append(options(truncation))

    lines += [".control", "set num_threads=1"]
    for index, point in enumerate(points()):
        ramp = point.slew * RAMP_PER_SLEW
        half = half_period(point)
        lines += [f"alterparam ramp={ramp:.6g}n", f"alterparam half={half:.6g}n",
                  f"alterparam load={point.load * 1e3:.6g}f", "reset",
                  f"tran 1p {6 * half:.6g}n 0 {step(point):.3g}p"]
        for bit in bits:
            q, x = f"v(q{bit.suffix})", bit.suffix
            for sense, edge in (("rise", 3), ("fall", 5)):
                start = edge * half
                level = 0.5 * vdd
                lines += [f"meas tran {sense}50{x} when {q}={level} {sense}=1 td={start:.6g}n",
                          f"meas tran {sense}20{x} when {q}={0.2 * vdd} {sense}=1 td={start:.6g}n",
                          f"meas tran {sense}80{x} when {q}={0.8 * vdd} {sense}=1 td={start:.6g}n",
                          f"let delay_{sense}{x} = {sense}50{x} - {(start + ramp / 2) * 1e-9:.9g}",
                          f"echo \"trial {index} cell_{sense}{x} = $&delay_{sense}{x}\""]
                transition = f"{sense}80{x} - {sense}20{x}" if sense == "rise" else f"{sense}20{x} - {sense}80{x}"
                lines += [f"let slew_{sense}{x} = {transition}",
                          f"echo \"trial {index} {sense}_transition{x} = $&slew_{sense}{x}\""]
        lines.append("destroy all")

    # Quit at once, since batch mode would otherwise run the last transient again
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def edge_tables(cell, clock, corner, folder, netlist, ledger=None, bits=None):
    """The delay and transition tables of one clock input to each output, by output"""
    bits = bits or listed_bits(cell)
    log = run_deck(ngspice_folder(folder), edge_deck(cell, clock, corner, netlist, bits=bits), timeout=3600,
                   ledger=ledger, task=f"{clock} to Q")
    values = read_trials(log, len(points()), [f"{name}{bit.suffix}" for bit in bits for name in TABLE_NAMES])
    result = {}
    for bit in bits:
        tables = {}
        for name in TABLE_NAMES:
            rows = []
            for row, slew in enumerate(SLEWS_NS):
                cells = []
                for column, load in enumerate(LOADS_PF):
                    value = values[(row * len(LOADS_PF) + column, f"{name}{bit.suffix}")] * 1e9
                    if not value > 0:
                        raise CharacteriseError(f"{cell} {corner} {clock} to {bit.output} {name} at slew {slew} ns"
                                                f" and load {load} pF is {value:.4g} ns")
                    cells.append(value)
                rows.append(cells)
            tables[name] = rows
        result[bit.output] = tables
    return result


def capacitance_deck(cell, corner, netlist):
    """Charge into each input over a rise and a fall, with the other inputs low and the cell awake"""
    ramp = SLEWS_NS[1] * RAMP_PER_SLEW
    lines = [f"{cell} pin capacitance, written by python3 -m anquo.characterise"] + corner_header(corner)
    lines += [f".include {netlist}", "VSS vss 0 0", "VDD vdd 0 {vdd}"]
    measures = []
    suffixes = [output[1:] for _, output in CELLS[cell]["bits"]]
    for pin in CELLS[cell]["inputs"]:
        nodes = []
        for other in CELLS[cell]["inputs"]:
            nodes.append(f"in_{pin}" if other == pin else "vss")
        wave = f"PWL(0 0 2n 0 {2 + ramp:.6g}n {{vdd}} 6n {{vdd}} {6 + ramp:.6g}n 0)"
        outputs = " ".join(f"q_{pin}{suffix}" for suffix in suffixes)
        lines += [f"V{pin} in_{pin} 0 {wave}", f"X{pin} {' '.join(nodes)} {outputs} vdd vss {cell}"]
        lines += [f"CQ{pin}{suffix} q_{pin}{suffix} 0 1f" for suffix in suffixes]
        measures += [f".meas tran q_{pin.lower()}_rise integ i(v{pin.lower()}) from=1.9n to=5.9n",
                     f".meas tran q_{pin.lower()}_fall integ i(v{pin.lower()}) from=5.9n to=9.9n"]
    lines += [".option trtol=1", ".tran 1p 10n 0 5p"] + measures
    lines += [".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pin_capacitances(cell, corner, folder, netlist, ledger=None):
    """Capacitance of each input in pF, the mean of the charges of a rise and a fall over VDD"""
    vdd = CORNERS[corner][1]
    run_deck(ngspice_folder(folder), capacitance_deck(cell, corner, netlist), ledger=ledger, task="pin capacitance")
    measures = read_measures(Path(folder) / "run.log")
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


def device_count(cell, root=ROOT):
    """Transistors of a cell's topology table, which weight its budget"""
    try:
        return len(read_topology(Path(root) / "cells" / cell / f"{cell}.topology").devices)
    except TopologyError as error:
        raise CharacteriseError(str(error)) from None


def budget(cell, root=ROOT):
    return TRANSIENTS_PER_DEVICE * device_count(cell, root)


def cell_bits(cell, root=ROOT, cells=CELLS):
    """The bits of a cell as CELLS gives them, checked against the ports and nets of its topology
    table: every input but the shared ones is one bit's D, every output one bit's Q, and bit i of
    a bank has its own master and storage nets Mi and Si"""
    path = Path(root) / "cells" / cell / f"{cell}.topology"
    try:
        table = read_topology(path)
    except TopologyError as error:
        raise CharacteriseError(str(error)) from None
    bits = [Bit(data, output) for data, output in cells[cell]["bits"]]
    where = f"{path}: {cell}"

    # Check each bit against the table's ports
    for kind, names in (("D", [bit.data for bit in bits]), ("Q", [bit.output for bit in bits])):
        doubled = sorted({name for name in names if names.count(name) > 1})
        if doubled:
            raise CharacteriseError(f"{where} names {', '.join(doubled)} in more than one bit")
    shared = [pin for pin in cells[cell]["inputs"] if pin not in {bit.data for bit in bits}]
    for bit in bits:
        if bit.data not in table.inputs:
            raise CharacteriseError(f"{where} has no input {bit.data} for the bit {bit.data} to {bit.output}")
        if bit.output not in table.outputs:
            raise CharacteriseError(f"{where} has no output {bit.output} for the bit {bit.data} to {bit.output}")
        if bit.data[1:] != bit.output[1:] or not bit.data.startswith("D") or not bit.output.startswith("Q"):
            raise CharacteriseError(f"{where}: the bit {bit.data} to {bit.output} is not named D and Q with one index")
    extra = [pin for pin in table.inputs if pin not in cells[cell]["inputs"]]
    extra += [pin for pin in table.outputs if pin not in {bit.output for bit in bits}]
    if extra:
        raise CharacteriseError(f"{where} has the ports {', '.join(extra)}, which are in no bit of the cell")
    missing = [pin for pin in shared if pin not in table.inputs]
    if missing:
        raise CharacteriseError(f"{where} has no input {', '.join(missing)}")

    # Check the nets that the searches watch
    nets = {net.lower() for net in table.nets()}
    for bit in bits:
        for net in (bit.master, bit.storage):
            if net not in nets:
                raise CharacteriseError(f"{where} has no net {net.upper()} for the bit {bit.data} to {bit.output}")
    return tuple(bits)


def data_name(kind, bit):
    """The name of a search of one bit's D: the kind alone for a single bit"""
    return kind if bit.data == "D" else f"{kind}_{bit.data}"


def arcs_of(cell, bits=None):
    """Every constraint search of one cell but the late wake, which needs the hold of D. Each bit
    has its own setup and hold of D, searched with the other bits' D at rest; the searches of the
    shared pins judge every bit."""
    pins = CELLS[cell]["inputs"]
    bits = bits or listed_bits(cell)
    arcs = {}
    for kind, arc in (("setup", DataSetup), ("hold", DataHold)):
        for bit in bits:
            arcs[data_name(kind, bit)] = arc(cell, pins, bits, bit)
    arcs.update({"pulse_high": PulseWidth(cell, pins, True, bits), "pulse_low": PulseWidth(cell, pins, False, bits)})
    if "SLEEP" in pins:
        for watch_s, criterion in ((True, "s2"), (False, "q")):
            arcs[f"sleep_setup_{criterion}"] = SleepSetup(cell, pins, watch_s, bits)
            arcs[f"wake_hold_{criterion}"] = WakeHold(cell, pins, watch_s, bits)
        arcs["sleep_hold"] = SleepHold(cell, pins, bits)
    return arcs


def constraint_limits(cell, corner, netlist, folder, ledger, pool, bits):
    """The limits of every constraint of one cell, and then the late wake of case S1, which
    reverses each bit's D at that bit's hold time just found"""
    pins = CELLS[cell]["inputs"]

    def report(line):
        print(f"characterise: {line}", flush=True)

    runner = Runner(cell, pins, corner, netlist, folder / "searches", ledger=ledger, pool=pool, bits=bits)
    limits = search(arcs_of(cell, bits), corner, netlist, folder / "searches", runner=runner, report=report)
    if "SLEEP" in pins:
        holds = {bit.data: {(point.constrained_slew, point.clock_slew, point.case): value
                            for point, value in limits[data_name("hold", bit)].items()} for bit in bits}
        runner = Runner(cell, pins, corner, netlist, folder / "wake_setup", ledger=ledger, pool=pool, bits=bits)
        limits.update(search({"wake_setup": WakeSetup(cell, pins, holds, bits)}, corner, netlist,
                             folder / "wake_setup", runner=runner, report=report))
    return limits


def characterise_cell(cell, corner, build, netlist, session=None, lef_root=ROOT):
    """Every table and figure of one cell at one corner, and the ledger of its ngspice runs"""
    folder = Path(build) / corner / cell
    bits = cell_bits(cell)
    area = cell_area(cell, lef_root)
    ledger = Ledger(cell, corner, budget(cell), session)

    def runner(task):
        return lambda where, deck: run_deck(ngspice_folder(where), deck, timeout=3600, ledger=ledger, task=task)

    with ThreadPoolExecutor(max_workers=16) as pool:
        try:
            jobs = {clock: pool.submit(edge_tables, cell, clock, corner, folder / clock, netlist, ledger, bits)
                    for clock in CELLS[cell]["clocks"]}
            capacitance = pool.submit(pin_capacitances, cell, corner, folder / "capacitance", netlist, ledger)
            internal = pool.submit(energy.internal_energy, cell, corner, folder / "energy", netlist,
                                   runner=runner("internal energy"))
            leakage = pool.submit(energy.leakage, cell, corner, folder / "leakage", netlist, runner=runner("leakage"))
            limits = constraint_limits(cell, corner, netlist, folder, ledger, pool, bits)
            figures = {"arcs": {clock: job.result() for clock, job in jobs.items()}, "limits": limits,
                       "capacitance": capacitance.result(), "internal_power": internal.result(),
                       "leakage": leakage.result(), "area": area}
        except Exception as error:
            # Stop the runs of every cell, so that the pool does not wait for them
            ledger.session.fail(f"{cell} {corner}: {error}")
            raise
    return figures, ledger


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
    library.groups.append(Group("lu_table_template", [PULSE_TEMPLATE], attributes=[
        Attribute("variable_1", "related_pin_transition"),
        Attribute("index_1", [text_list(CONSTRAINT_SLEWS_NS)])]))
    library.groups.append(Group("lu_table_template", [TEMPLATE], attributes=[
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [text_list(SLEWS_NS)]),
        Attribute("index_2", [text_list(LOADS_PF)])]))
    library.groups.append(energy.power_template())
    for cell, values in figures.items():
        library.groups.append(cell_group(cell, values))
    return library


def constraint_table(name, template, rows, indexes):
    table = Group(name, [template])
    table.attributes += [Attribute(f"index_{number}", [text_list(index)]) for number, index in enumerate(indexes, 1)]
    table.set_array("values", np.array(rows))
    return table


def constraint_group(timing_type, tables, related="CLK"):
    timing = Group("timing", [], attributes=[
        Attribute("related_pin", EscapedString(related)),
        Attribute("timing_type", timing_type)])
    timing.groups += tables
    return timing


def data_groups(limits, bit=Bit("D", "Q")):
    """Setup and hold of one bit's D, a table for each sense of D"""
    groups = []
    for kind, timing_type in (("setup", "setup_falling"), ("hold", "hold_falling")):
        values = {(point.constrained_slew, point.clock_slew, point.case): value
                  for point, value in limits[data_name(kind, bit)].items()}
        tables = []
        for sense in ("rise", "fall"):
            rows = [[values[(d, c, sense)] for c in CONSTRAINT_SLEWS_NS] for d in CONSTRAINT_SLEWS_NS]
            tables.append(constraint_table(f"{sense}_constraint", CONSTRAINT_TEMPLATE, rows,
                                           (CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS)))
        groups.append(constraint_group(timing_type, tables))
    return groups


def sleep_name(kind, watches_s):
    return f"{kind}_{'s2' if watches_s else 'q'}"


def sleep_groups(limits):
    """The three SLEEP constraints, each the worse of a stored 0 and a stored 1"""
    groups = []
    for timing_type, name, table in (
            ("setup_falling", sleep_name("sleep_setup", LIBERTY_WATCHES_S["setup_falling"]), "rise_constraint"),
            ("hold_falling", "sleep_hold", "rise_constraint"),
            ("hold_rising", sleep_name("wake_hold", LIBERTY_WATCHES_S["hold_rising"]), "fall_constraint")):
        values = worst(limits[name])
        rows = [[values[(s, c)] for c in CONSTRAINT_SLEWS_NS] for s in CONSTRAINT_SLEWS_NS]
        groups.append(constraint_group(timing_type, [constraint_table(
            table, CONSTRAINT_TEMPLATE, rows, (CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS))]))
    return groups


def pulse_group(limits):
    """The shortest CLK pulse, high as rise_constraint and low as fall_constraint"""
    tables = []
    for kind, table in (("pulse_high", "rise_constraint"), ("pulse_low", "fall_constraint")):
        values = worst(limits[kind])
        tables.append(constraint_table(table, PULSE_TEMPLATE, [[values[(c, c)] for c in CONSTRAINT_SLEWS_NS]],
                                       (CONSTRAINT_SLEWS_NS,)))
    return constraint_group("min_pulse_width", tables)


def cell_group(cell, values):
    leaks, cell_leakage = energy.leakage_groups(values["leakage"])
    group = Group("cell", [cell], attributes=[Attribute("area", values["area"]),
                                              Attribute("cell_leakage_power", cell_leakage)])
    group.groups += leaks
    bits = listed_bits(cell)
    for bit in bits:
        group.groups.append(Group("ff", [f"IQ{bit.suffix}", f"IQN{bit.suffix}"], attributes=[
            Attribute("clocked_on", EscapedString(CELLS[cell]["clocked_on"])),
            Attribute("next_state", EscapedString(bit.data))]))
    data = {bit.data: bit for bit in bits}
    for pin in CELLS[cell]["inputs"]:
        attributes = [Attribute("direction", EscapedString("input"))]
        if pin in CELLS[cell]["clocks"]:
            attributes.append(Attribute("clock", "true"))
        attributes.append(Attribute("capacitance", round(values["capacitance"][pin], 6)))
        pin_group = Group("pin", [pin], attributes=attributes)
        if pin == "CLK":
            pin_group.groups.append(pulse_group(values["limits"]))
        elif pin in data:
            pin_group.groups += data_groups(values["limits"], data[pin])
        elif pin == "SLEEP":
            pin_group.groups += sleep_groups(values["limits"])
        pin_group.groups += energy.internal_power_groups(values["internal_power"][pin])
        group.groups.append(pin_group)
    for bit in bits:
        output = Group("pin", [bit.output], attributes=[
            Attribute("direction", EscapedString("output")),
            Attribute("function", EscapedString(f"IQ{bit.suffix}")),
            Attribute("max_capacitance", MAX_CAPACITANCE_PF)])
        for clock, outputs in values["arcs"].items():
            timing = Group("timing", [], attributes=[
                Attribute("related_pin", EscapedString(clock)),
                Attribute("timing_sense", "non_unate"),
                Attribute("timing_type", "falling_edge")])
            for kind in TABLE_NAMES:
                timing.groups.append(table_group(kind, outputs[bit.output][kind]))
            output.groups.append(timing)
        group.groups.append(output)
    return group


CRITERIA = {"q": "Q within 10 % of VDD", "s2": "Q and S within 10 % of VDD"}


def sleep_rows(corner, limits):
    """Rows of the SLEEP timing table: the late wake of case S1, and both criteria of the two
    SLEEP constraints that guard the stored bit"""
    rows = []
    for point, value in worst(limits["wake_setup"]).items():
        rows.append((corner, "setup of SLEEP falling to CLK falling", "D reversed at its hold time is not stored",
                     "", *point, value))
    for timing_type, kind, title in (("setup_falling", "sleep_setup", "setup of SLEEP rising to CLK falling"),
                                     ("hold_rising", "wake_hold", "hold of SLEEP falling to CLK rising")):
        for criterion in ("q", "s2"):
            used = "yes" if LIBERTY_WATCHES_S[timing_type] == (criterion == "s2") else "no"
            for point, value in worst(limits[f"{kind}_{criterion}"]).items():
                rows.append((corner, title, CRITERIA[criterion], used, *point, value))
    return rows


def sleep_table(rows, cell="ANQ_GDFF_1"):
    lines = [f"# SLEEP timing of {cell}, written by python3 -m anquo.characterise from the netlists of"
             " signoff extract; do not edit",
             "corner,figure,criterion,in_liberty,sleep_slew_ns,clock_slew_ns,limit_ns"]
    for corner, figure, criterion, used, sleep, clock, value in rows:
        lines.append(f"{corner},{figure},{criterion},{used},{sleep:g},{clock:g},{value:.4f}")
    return "\n".join(lines) + "\n"


def sleep_table_name(cell):
    """The block's arrival check and the second method of the SLEEP limits read sleep_timing.csv
    as the table of ANQ_GDFF_1 alone, so each bank has a table of its own"""
    return "sleep_timing.csv" if cell == "ANQ_GDFF_1" else f"sleep_timing_{cell}.csv"


def liberty_text(corner, figures):
    header = (f"/* {LIBRARIES[corner]}, written by python3 -m anquo.characterise from the netlists"
              " of signoff extract; do not edit */\n")
    return header + str(library_group(corner, figures)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.characterise",
                                     description="Characterise the drawn cells and write their Liberty.")
    parser.add_argument("--corner", action="append", choices=LIBRARY_CORNERS, help="repeated; default both")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "lib", metavar="DIR")
    parser.add_argument("--build", type=Path, default=BUILD, metavar="DIR")
    parser.add_argument("--netlists", type=Path, default=EXTRACTED, metavar="DIR",
                        help="folder of CELL.spice; without --no-extract, signoff extract writes it first")
    parser.add_argument("--no-extract", action="store_true", help="use the netlists as they are")
    parser.add_argument("--cell", action="append", choices=list(CELLS),
                        help="repeated; default the cells that the library builds")
    parser.add_argument("--lef-root", type=Path, default=ROOT, metavar="DIR",
                        help="folder whose cells/CELL/CELL.lef gives each cell's area")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(LIBRARY_CORNERS)
    cells = list(dict.fromkeys(arguments.cell or CHARACTERISED))
    session = Session()
    start = time.monotonic()

    try:
        if not arguments.no_extract:
            print(f"characterise: signoff extract of {' '.join(cells)}", flush=True)
            result = subprocess.run(["signoff", "extract", "signoff/anquo.toml", *cells], cwd=ROOT,
                                    capture_output=True, text=True, timeout=1800)
            if result.returncode != 0:
                raise CharacteriseError(f"signoff extract failed: {result.stdout}{result.stderr}")
        for cell in cells:
            if not (arguments.netlists / f"{cell}.spice").is_file():
                raise CharacteriseError(f"{arguments.netlists / f'{cell}.spice'} does not exist")
        jobs = [(corner, cell) for corner in corners for cell in cells]
        results = {}
        ledgers = []
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            futures = {pool.submit(characterise_cell, cell, corner, arguments.build,
                                   arguments.netlists.resolve() / f"{cell}.spice", session, arguments.lef_root):
                       (corner, cell)
                       for corner, cell in jobs}

            # Stop every run at the first failure, and report that one
            try:
                for future in as_completed(futures):
                    corner, cell = futures[future]
                    results[(corner, cell)], ledger = future.result()
                    ledgers.append(ledger)
                    print(f"characterise: {ledger.summary()}", flush=True)
                    for task, count in ledger.by_task.items():
                        print(f"characterise:   {task}: {count} transients", flush=True)
            except Exception as error:
                session.fail(str(error))
                raise
        for corner, cell in jobs:
            for pin, whens in results[(corner, cell)]["internal_power"].items():
                for when, entry in whens.items():
                    spread = max(entry["rise_spread"] + entry["fall_spread"]) * 1e3
                    print(f"characterise: {cell} at {corner}, internal energy of {pin} under"
                          f" '{when or 'any state'}' spreads by up to {spread:.3f} fJ over its states", flush=True)
        arguments.out.mkdir(parents=True, exist_ok=True)
        gated = [cell for cell in cells if "SLEEP" in CELLS[cell]["inputs"]]
        rows = {cell: [] for cell in gated}
        for corner in corners:
            figures = {cell: results[(corner, cell)] for cell in cells}
            path = arguments.out / f"{LIBRARIES[corner]}.lib"
            path.write_text(liberty_text(corner, figures))
            print(f"characterise: wrote {path}")
            for cell in gated:
                rows[cell] += sleep_rows(corner, figures[cell]["limits"])
        for cell in gated:
            path = arguments.out / sleep_table_name(cell)
            path.write_text(sleep_table(rows[cell], cell))
            print(f"characterise: wrote {path}")
        print(f"characterise: {sum(ledger.transients for ledger in ledgers)} transients in"
              f" {sum(ledger.processes for ledger in ledgers)} ngspice processes,"
              f" {sum(ledger.seconds for ledger in ledgers) / 60:.1f} processor-minutes of ngspice,"
              f" {time.monotonic() - start:.0f} s in all", flush=True)
    except (CharacteriseError, CrossCheckError, RunError, ReportError, OSError) as error:
        # Name the first failure, which stopped the others
        print(f"characterise: {session.failure or error}", file=sys.stderr)
        return 1
    return 0



if __name__ == "__main__":
    sys.exit(main())
