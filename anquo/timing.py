"""Timing of a routed block"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build" / "block"
DEMO_TOP = "demo"
SCRIPT = ROOT / "blocks" / "demo" / "timing.tcl"
CONSTRAINTS = ROOT / "blocks" / "demo" / "constraint.sdc"
SLEEP_TIMING = ROOT / "doc" / "sleep_timing.csv"
SLEEP_PIN = "SLEEP"
S1_FIGURE = "setup of SLEEP falling to CLK falling"

KIT_LIBRARIES = {
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
LIBRARIES = {
    "ss": "anquo_ss_1p08V_125C.lib",
    "tt": "anquo_tt_1p20V_25C.lib",
}

# Bisection steps of the frequency search, between these periods in ns
SEARCH_STEPS = 10
SEARCH_LOW_NS = 1.0
SEARCH_HIGH_NS = 2.5

# timing.tcl prints the clock period to 1 fs
PERIOD_TOLERANCE_NS = 1e-5
LOG_TAIL_LINES = 20
STA_TIMEOUT_S = 600

NUMBER = r"-?\d+(?:\.\d+)?"
SLACK_ROW = re.compile(rf"^(\S+) \((\S+)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
ARRIVAL_ROW = re.compile(r"^(?:\((\S+) ([\^v])\) )?r (\S+):(\S+) f (\S+):(\S+)$")
DATA_ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time$")
WORST = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
CLOCK = re.compile(rf"^summary: clock (\S+) period ({NUMBER})$")

VERILOG_COMMENT = re.compile(r"/\*.*?\*/|//[^\n]*", re.S)
VERILOG_MODULE = re.compile(r"\bmodule\s+(\\\S+|[A-Za-z_][\w$]*)")
LIBERTY_SCAN = re.compile(r"""
    (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<library>\blibrary\s*\([^)]*\)\s*\{)
  | (?P<cell>\bcell\s*\(\s*"?(?P<cell_name>[^")\s]+)"?\s*\)\s*\{)
  | (?P<pin>\bpin\s*\((?P<pin_names>[^)]*)\)\s*\{)
  | (?P<voltage>\bnom_voltage\s*:\s*"?(?P<volts>[^;"\s]+))
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<open>\{)
  | (?P<close>\})
""", re.X | re.S)


class TimingError(Exception):
    pass


@dataclass
class Arrival:
    instance: str
    sleep_fall: float
    clock_rise: float
    clock_fall: float
    clock: str = None


@dataclass
class Report:
    period: float
    setup_slack: float
    hold_slack: float
    gated: int
    sleep_setup: dict = field(default_factory=dict)
    sleep_hold: dict = field(default_factory=dict)
    arrivals: list = field(default_factory=list)
    clock: str = None


@dataclass
class Block:
    netlist: Path
    top: str
    constraints: Path
    parasitics: Path
    libraries: list
    gated_cells: list = field(default_factory=list)


@dataclass
class Liberty:
    path: Path
    cells: dict
    gated: list
    voltage: tuple


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise TimingError(f"{where}: '{text}' is not a number") from None


# Report

def sections(text):
    """Lines of the report by section, with the summary lines apart"""
    parts = {"head": []}
    current = "head"
    for line in text.splitlines():
        if line.startswith("section: "):
            current = line[len("section: "):].strip()
            if current in parts:
                raise TimingError(f"section '{current}' appears twice")
            parts[current] = []
            continue
        parts[current].append(line)
    for name in ("sleep checks", "sleep arrivals", "paths", "end"):
        if name not in parts:
            raise TimingError(f"the report has no section '{name}'")
    return parts


def parse_head(lines):
    clocks = {}
    gated = None
    worst = {}
    for line in lines:
        line = line.strip()
        if line.startswith("summary: clock "):
            match = CLOCK.match(line)
            if not match:
                raise TimingError(f"clock line not understood: {line}")
            clocks[match.group(1)] = number(match.group(2), f"clock {match.group(1)} period")
        elif line.startswith("summary: ") and line.endswith(" gated instances"):
            gated = int(number(line.split()[1], "gated instances"))
        elif WORST.match(line):
            kind, value = WORST.match(line).groups()
            worst[kind] = float(value)
    if not clocks:
        raise TimingError("the report names no clock; the SDC must create the clock of CLK")
    if gated is None or set(worst) != {"max", "min"}:
        raise TimingError("the report lacks its count of gated instances or a worst slack")
    return clocks, worst["max"], worst["min"], gated


def parse_checks(lines, gated):
    """Slack of every SLEEP check, hold and setup, by instance"""
    groups = {"hold": {}, "setup": {}}
    current = None
    for line in lines:
        text = line.strip()
        if not text or set(text) == {"-"} or text.startswith("Required") or text.startswith("Endpoint"):
            continue
        if text.startswith("min_delay/hold group"):
            current = "hold"
            continue
        if text.startswith("max_delay/setup group"):
            current = "setup"
            continue
        match = SLACK_ROW.match(text)
        if not match or current is None:
            raise TimingError(f"sleep checks: line not understood: {text}")
        pin = match.group(1)
        if not pin.endswith(f"/{SLEEP_PIN}"):
            raise TimingError(f"sleep checks: {pin} is not a SLEEP pin")
        groups[current][pin[: -len(SLEEP_PIN) - 1]] = float(match.group(5))
    for kind, found in groups.items():
        if len(found) != gated:
            raise TimingError(f"sleep checks: {len(found)} {kind} checks on SLEEP for {gated} gated instances;"
                              " the Liberty's SLEEP checks are missing")
    return groups["setup"], groups["hold"]


def parse_clock_arrival(instance, lines):
    """The clock at an instance's CLK, and its earliest rise and fall"""
    rows = []
    for line in lines:
        text = line.strip()
        if not text:
            continue
        match = ARRIVAL_ROW.match(text)
        if not match:
            raise TimingError(f"{instance}: clock arrival line not understood: {text}")
        rows.append(match.groups())
    names = sorted({row[0] for row in rows if row[1]})
    if len(names) > 1:
        raise TimingError(f"{instance}: clocks {', '.join(names)} reach its CLK; the arrival check takes one clock")
    rise = fall = None
    for _, edge, rise_min, _, fall_min, _ in rows:
        if edge == "^":
            if rise is not None:
                raise TimingError(f"{instance}: CLK has two rise arrivals")
            rise = number(rise_min, f"{instance} CLK rise")
        elif edge == "v":
            if fall is not None:
                raise TimingError(f"{instance}: CLK has two fall arrivals")
            fall = number(fall_min, f"{instance} CLK fall")
    if rise is None or fall is None:
        raise TimingError(f"{instance}: no clock rise or fall at CLK")
    return names[0], rise, fall


def parse_arrivals(lines):
    blocks = []
    for line in lines:
        if line.startswith("gated: "):
            blocks.append((line[len("gated: "):].strip(), []))
        elif blocks:
            blocks[-1][1].append(line)
        elif line.strip():
            raise TimingError(f"sleep arrivals: line before the first instance: {line.strip()}")
    arrivals = []
    for instance, body in blocks:
        if "clock arrival:" not in [line.strip() for line in body]:
            raise TimingError(f"{instance}: no clock arrival")
        split = [line.strip() for line in body].index("clock arrival:")
        path, clock = body[:split], body[split + 1:]
        if any("No paths found" in line for line in path):
            raise TimingError(f"{instance}: OpenSTA found no path to the SLEEP fall, so its arrival is unknown")
        if not any(line.startswith("Endpoint: ") and line.split()[1] == instance for line in path):
            raise TimingError(f"{instance}: the path report does not end at this instance")
        found = [DATA_ARRIVAL.match(line) for line in path]
        found = [match for match in found if match]
        if len(found) != 1:
            raise TimingError(f"{instance}: {len(found)} data arrival times in its path report")
        sleep_fall = float(found[0].group(1))
        name, rise, fall = parse_clock_arrival(instance, clock)
        arrivals.append(Arrival(instance, sleep_fall, rise, fall, name))
    return arrivals


def gated_clock(arrivals, clocks):
    """The one clock that reaches the gated instances, and its period"""
    reached = {}
    for arrival in arrivals:
        reached.setdefault(arrival.clock, arrival.instance)
    if len(reached) > 1:
        named = ", ".join(f"{name} (at {instance})" for name, instance in sorted(reached.items()))
        raise TimingError(f"clocks {named} reach the gated instances; the arrival check takes one clock")
    name = next(iter(reached))
    if name not in clocks:
        raise TimingError(f"clock {name} reaches the gated instances but has no period in the report")
    return name, clocks[name]


def parse_report(text):
    parts = sections(text)
    clocks, setup, hold, gated = parse_head(parts["head"])
    if gated == 0:
        raise TimingError("the block has no gated instance, an instance of a cell with a SLEEP pin")
    sleep_setup, sleep_hold = parse_checks(parts["sleep checks"], gated)
    arrivals = parse_arrivals(parts["sleep arrivals"])
    if len(arrivals) != gated:
        raise TimingError(f"sleep arrivals: {len(arrivals)} instances for {gated} gated instances")
    clock, period = gated_clock(arrivals, clocks)
    return Report(period, setup, hold, gated, sleep_setup, sleep_hold, arrivals, clock)


# Checks

def fall_margins(arrivals, period, setup_ns):
    """Time from each instance's latest SLEEP fall to the CLK fall that ends the high phase it falls in,
    less the setup of case S1 where that is positive"""
    need = max(setup_ns, 0.0)
    margins = []
    for arrival in arrivals:
        cycle = math.floor((arrival.sleep_fall - arrival.clock_rise) / period)
        clock_fall = arrival.clock_fall + cycle * period
        margins.append((clock_fall - arrival.sleep_fall - need, arrival.instance))
    return margins


def read_setup(path, corner):
    """The SLEEP falling setup of case S1 at one corner, in ns"""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TimingError(f"{path}: cannot read ({error})") from None
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    found = [row for row in rows if row.get("corner") == corner and row.get("figure") == S1_FIGURE]
    if len(found) != 1:
        raise TimingError(f"{path}: {len(found)} rows of the {S1_FIGURE} at {corner}")
    return number(found[0].get("limit_ns", ""), f"{path} {corner}")


def judge(report, setup_ns):
    """Pass or fail of every check of a report, and the lines that say so"""
    margins = fall_margins(report.arrivals, report.period, setup_ns)
    worst_margin, worst_instance = min(margins)
    worst_setup = min(report.sleep_setup.items(), key=lambda item: (item[1], item[0]))
    worst_hold = min(report.sleep_hold.items(), key=lambda item: (item[1], item[0]))
    checks = [
        ("setup slack", report.setup_slack, "all paths"),
        ("hold slack", report.hold_slack, "all paths"),
        ("SLEEP setup slack", worst_setup[1], worst_setup[0]),
        ("SLEEP hold slack", worst_hold[1], worst_hold[0]),
        ("SLEEP fall before CLK fall", worst_margin, worst_instance),
    ]
    lines = [f"{name} {value:.4f} ns at {where} ({'met' if value >= 0 else 'VIOLATED'})"
             for name, value, where in checks]
    failed = [f"{instance}: SLEEP falls {-margin:.4f} ns too late for its CLK fall"
              for margin, instance in sorted(margins) if margin < 0]
    return all(value >= 0 for _, value, _ in checks), lines, failed


# Inputs

def flow_home():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def corner_libraries(corner):
    if corner not in LIBRARIES:
        raise TimingError(f"no corner {corner}; the corners are {', '.join(LIBRARIES)}")
    kit = flow_home() / "platforms" / "ihp-sg13g2" / "lib" / KIT_LIBRARIES[corner]
    return [kit, ROOT / "lib" / LIBRARIES[corner]]


def demo_block(corner, folder=BLOCK):
    folder = Path(folder)
    return Block(folder / "6_final.v", DEMO_TOP, CONSTRAINTS, folder / "6_final.spef", corner_libraries(corner))


def read_liberty(path):
    """Cell names, cells with a SLEEP pin and nominal voltage of a Liberty file"""
    try:
        text = Path(path).read_text()
    except (OSError, ValueError) as error:
        raise TimingError(f"{path}: cannot read the Liberty ({error})") from None
    cells, gated, voltage = {}, [], None
    stack = []
    line, counted = 1, 0
    for match in LIBERTY_SCAN.finditer(text):
        kind = match.lastgroup
        line += text.count("\n", counted, match.start())
        counted = match.start()
        if kind == "library":
            stack.append(("library", None))
        elif kind == "cell":
            name = match.group("cell_name")
            if name in cells:
                raise TimingError(f"{path}:{line}: cell {name} is defined twice in this file, first at line"
                                  f" {cells[name]}")
            cells[name] = line
            stack.append(("cell", name))
        elif kind == "pin":
            names = [name.strip().strip('"') for name in match.group("pin_names").split(",")]
            owner = next((name for group, name in reversed(stack) if group == "cell"), None)
            if SLEEP_PIN in names and owner is not None and owner not in gated:
                gated.append(owner)
            stack.append(("pin", None))
        elif kind == "open":
            stack.append(("group", None))
        elif kind == "close":
            if not stack:
                raise TimingError(f"{path}:{line}: '}}' without its group")
            stack.pop()
        elif kind == "voltage" and voltage is None and len(stack) == 1:
            voltage = (number(match.group("volts"), f"{path}:{line} nom_voltage"), line)
    if not text.strip() or not re.search(r"\blibrary\s*\(", text):
        raise TimingError(f"{path}: no library group, so this is not a Liberty file")
    if stack:
        raise TimingError(f"{path}: {len(stack)} groups are not closed at the end of the file")
    return Liberty(Path(path), cells, gated, voltage)


def one_corner(libraries):
    """Refuse Liberty files of two corners: OpenSTA keeps the last of two cells of one name"""
    defined = {}
    for library in libraries:
        for name, line in library.cells.items():
            if name in defined:
                path, first = defined[name]
                raise TimingError(f"cell {name} is defined in {path}:{first} and in {library.path}:{line};"
                                  " give the Liberty files of one corner")
            defined[name] = (library.path, line)
    rated = [library for library in libraries if library.voltage is not None]
    for library in rated[1:]:
        if library.voltage[0] != rated[0].voltage[0]:
            raise TimingError(f"{rated[0].path} is at {rated[0].voltage[0]:g} V and {library.path} at"
                              f" {library.voltage[0]:g} V; give the Liberty files of one corner")
    return rated[0].voltage[0] if rated else None


def modules(path):
    try:
        text = Path(path).read_text()
    except (OSError, ValueError) as error:
        raise TimingError(f"{path}: cannot read the netlist ({error})") from None
    return [name.lstrip("\\") for name in VERILOG_MODULE.findall(VERILOG_COMMENT.sub(" ", text))]


def check_block(block, corner=None):
    """Refuse a block whose inputs are missing or disagree, and list its gated cells"""
    inputs = [("netlist", block.netlist), ("SDC", block.constraints)]
    if block.parasitics is not None:
        inputs.append(("SPEF", block.parasitics))
    inputs += [("Liberty", path) for path in block.libraries]
    if not block.libraries:
        raise TimingError("no Liberty file given")
    for what, path in inputs:
        if not Path(path).is_file():
            raise TimingError(f"{path}: the {what} file is not found")

    # Find the top module
    found = modules(block.netlist)
    if block.top not in found:
        defined = ", ".join(found) if found else "no module"
        raise TimingError(f"{block.netlist}: no module {block.top} (it defines {defined}); give the top with --top")

    # Read the Liberty of one corner
    libraries = [read_liberty(path) for path in block.libraries]
    voltage = one_corner(libraries)
    if corner is not None and voltage is not None:
        own = read_liberty(corner_libraries(corner)[1]).voltage
        if own is not None and own[0] != voltage:
            raise TimingError(f"the Liberty files are at {voltage:g} V, but corner {corner} is at {own[0]:g} V")
    block.gated_cells = sorted(name for library in libraries for name in library.gated)
    if not block.gated_cells:
        raise TimingError(f"no cell with a SLEEP pin in {', '.join(str(path) for path in block.libraries)}")
    return block


# OpenSTA

def tcl_word(value):
    text = str(value)
    if any(character in text for character in "{}\\\n"):
        raise TimingError(f"{text}: the OpenSTA driver takes no braces, backslashes or line breaks in a name")
    return "{" + text + "}"


def log_tail(text):
    lines = [line for line in text.splitlines() if line.strip()]
    # Skip OpenSTA's banner
    ends = [index for index, line in enumerate(lines) if "ABSOLUTELY NO WARRANTY" in line]
    lines = lines[ends[0] + 1 if ends else 0:][-LOG_TAIL_LINES:]
    if not lines:
        return "    (the log is empty)"
    return "\n".join(f"    {line}" for line in lines)


def run_sta(block, corner, report_path, period=None, more_constraints=None, script=SCRIPT):
    """Time a block with OpenSTA, write its log to report_path and return the report's text"""
    if not isinstance(block, Block):
        block = check_block(demo_block(corner, block), corner)
    for path in [script] + ([more_constraints] if more_constraints is not None else []):
        if not Path(path).is_file():
            raise TimingError(f"{path}: not found")
    report_path = Path(report_path)
    driver = report_path.with_suffix(".tcl")
    lines = [f"set libraries [list {' '.join(tcl_word(path) for path in block.libraries)}]",
             f"set netlist {tcl_word(block.netlist)}",
             f"set top {tcl_word(block.top)}",
             f"set constraints {tcl_word(block.constraints)}",
             f"set gated_cells [list {' '.join(tcl_word(name) for name in block.gated_cells)}]"]
    if block.parasitics is not None:
        lines.append(f"set parasitics {tcl_word(block.parasitics)}")
    # sta_means.tcl reads one gated cell
    if len(block.gated_cells) == 1:
        lines.append(f"set gated_cell {tcl_word(block.gated_cells[0])}")
    if period is not None:
        lines.append(f"set search_period {period:.6f}")
    if more_constraints is not None:
        lines.append(f"set more_constraints {tcl_word(more_constraints)}")
    lines.append(f"source {tcl_word(script)}")
    driver.write_text("\n".join(lines) + "\n")
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", str(driver)], capture_output=True, text=True,
                              timeout=STA_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise TimingError("sta not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise TimingError(f"sta did not finish in {STA_TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    report_path.write_text(log)
    if done.returncode != 0:
        raise TimingError(f"sta exited with {done.returncode}; the end of its log:\n{log_tail(log)}")
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    if errors:
        raise TimingError(f"sta: {errors[0]}; the end of its log:\n{log_tail(log)}")
    return done.stdout


def search(passes, low=SEARCH_LOW_NS, high=SEARCH_HIGH_NS, steps=SEARCH_STEPS, report=print):
    """Shortest passing period by bisection between low and high, in a fixed count of steps"""
    if not passes(high):
        raise TimingError(f"the block fails at the search's longest period, {high} ns")
    if passes(low):
        raise TimingError(f"the block passes at the search's shortest period, {low} ns; widen the search")
    for step in range(1, steps + 1):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
        report(f"timing: step {step} of {steps}, passing period between {low:.4f} and {high:.4f} ns", flush=True)
    return high


# Command

def shown(path):
    path = Path(path)
    return os.path.relpath(path, ROOT) if path.is_relative_to(ROOT) else str(path)


def time_once(block, corner, setup_ns, scratch):
    """One OpenSTA run and its verdict; its files are written in scratch"""
    print(f"timing: OpenSTA at {corner} on {block.top} ({shown(block.netlist)})", flush=True)
    report = parse_report(run_sta(block, corner, scratch / f"timing_{corner}.rpt"))
    passed, lines, failed = judge(report, setup_ns)
    print(f"timing: {corner} at {report.period} ns on clock {report.clock}, {report.gated} gated instances,"
          f" S1 setup {setup_ns:.4f} ns", flush=True)
    for line in lines:
        print(f"timing: {line}", flush=True)
    for line in failed:
        print(f"timing: {line}", file=sys.stderr)
    (scratch / f"timing_{corner}.txt").write_text("\n".join(lines) + "\n")
    return passed


def check_searched(report, period, constraints):
    """Refuse a report timed at another period than the searched one"""
    if abs(report.period - period) > PERIOD_TOLERANCE_NS:
        raise TimingError(f"OpenSTA timed clock {report.clock} at {report.period} ns, not at the searched"
                          f" {period:.6f} ns; {constraints} must take its period from search_period")


def time_search(block, corner, setup_ns, scratch):
    """The highest frequency that passes every check; its files are written in scratch"""
    (scratch / "timing").mkdir()
    trials = []

    def passes(period):
        path = scratch / "timing" / f"search_{corner}_{len(trials) + 1:02d}.rpt"
        report = parse_report(run_sta(block, corner, path, period))
        check_searched(report, period, block.constraints)
        verdict = judge(report, setup_ns)[0]
        trials.append((period, verdict))
        return verdict

    print(f"timing: frequency search at {corner} on {block.top} ({shown(block.netlist)})", flush=True)
    period = search(passes)
    summary = (f"timing: highest frequency at {corner} {1000 / period:.1f} MHz"
               f" (period {period:.4f} ns, {len(trials)} OpenSTA runs)")
    print(summary, flush=True)
    (scratch / f"fmax_{corner}.txt").write_text(summary + "\n")
    return True


def deliver(scratch, out):
    """Move a completed run's files from scratch into out"""
    written = sorted(path for path in scratch.rglob("*") if path.is_file())
    for path in written:
        target = out / path.relative_to(scratch)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.move(path, target)
    return [out / path.relative_to(scratch) for path in written]


def arguments_block(arguments):
    """The block and output folder that the command line names"""
    libraries = arguments.liberty or corner_libraries(arguments.corner)
    if arguments.netlist is not None:
        block = Block(arguments.netlist, arguments.top, arguments.sdc, arguments.spef, libraries)
        out = arguments.out or arguments.netlist.parent
    else:
        folder = arguments.block or BLOCK
        spef = arguments.spef or folder / "6_final.spef"
        block = Block(folder / "6_final.v", arguments.top, arguments.sdc, spef, libraries)
        out = arguments.out or folder
    block.netlist, block.constraints = block.netlist.resolve(), block.constraints.resolve()
    block.libraries = [Path(path).resolve() for path in block.libraries]
    if block.parasitics is not None:
        block.parasitics = block.parasitics.resolve()
    return block, out.resolve()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.timing",
                                     description="Time a routed block with OpenSTA and check its SLEEP arrivals."
                                                 " Without --block or --netlist it times the demo block.")
    parser.add_argument("--corner", default="ss", choices=sorted(LIBRARIES),
                        help="corner of the default Liberty files and of the S1 setup (default ss)")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--block", type=Path,
                        help="folder of a routed demo block, with 6_final.v and 6_final.spef (default build/block)")
    source.add_argument("--netlist", type=Path, help="gate-level netlist of your block")
    parser.add_argument("--top", default=DEMO_TOP, help=f"top module (default {DEMO_TOP})")
    parser.add_argument("--sdc", type=Path, default=CONSTRAINTS,
                        help="constraints (default blocks/demo/constraint.sdc)")
    parser.add_argument("--spef", type=Path,
                        help="parasitics (default 6_final.spef of the block folder; none with --netlist)")
    parser.add_argument("--liberty", type=Path, action="append",
                        help="Liberty file of one corner, given once for each file"
                             " (default the kit's and the library's of the corner)")
    parser.add_argument("--out", type=Path,
                        help="folder for the reports (default the block folder or the netlist's folder)")
    parser.add_argument("--search", action="store_true", help="find the highest frequency that passes")
    arguments = parser.parse_args(argv)

    try:
        block, out = arguments_block(arguments)
        check_block(block, arguments.corner)
        setup_ns = read_setup(SLEEP_TIMING, arguments.corner)
    except TimingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    print(f"timing: gated cells {', '.join(block.gated_cells)}", flush=True)
    if block.parasitics is None:
        print("timing: no SPEF given, so the block is timed without parasitics", flush=True)

    # Write into a scratch folder, and keep its files only when the run completes.
    with tempfile.TemporaryDirectory(prefix="anquo_timing_") as scratch:
        scratch = Path(scratch)
        try:
            if arguments.search:
                passed = time_search(block, arguments.corner, setup_ns, scratch)
            else:
                passed = time_once(block, arguments.corner, setup_ns, scratch)
        except TimingError as error:
            print(f"timing: {error}", file=sys.stderr)
            return 1
        try:
            written = deliver(scratch, out)
        except OSError as error:
            print(f"timing: cannot move the reports into {out} ({error})", file=sys.stderr)
            return 1
    reports = [path for path in written if path.suffix in (".rpt", ".txt") and path.parent == out]
    print(f"timing: {', '.join(shown(path) for path in reports)} written", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
