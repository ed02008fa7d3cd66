"""Timing of the demo block"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build" / "block"
SCRIPT = ROOT / "blocks" / "demo" / "timing.tcl"
CONSTRAINTS = ROOT / "blocks" / "demo" / "constraint.sdc"
SLEEP_TIMING = ROOT / "doc" / "sleep_timing.csv"
GATED_CELL = "ANQ_GDFF_1"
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

NUMBER = r"-?\d+(?:\.\d+)?"
SLACK_ROW = re.compile(rf"^(\S+) \((\S+)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
ARRIVAL_ROW = re.compile(r"^(?:\((\S+) ([\^v])\) )?r (\S+):(\S+) f (\S+):(\S+)$")
DATA_ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time$")
WORST = re.compile(rf"^worst slack (max|min) ({NUMBER})$")


class TimingError(Exception):
    pass


@dataclass
class Arrival:
    instance: str
    sleep_fall: float
    clock_rise: float
    clock_fall: float


@dataclass
class Report:
    period: float
    setup_slack: float
    hold_slack: float
    gated: int
    sleep_setup: dict = field(default_factory=dict)
    sleep_hold: dict = field(default_factory=dict)
    arrivals: list = field(default_factory=list)


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise TimingError(f"{where}: '{text}' is not a number") from None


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
    period = gated = None
    worst = {}
    for line in lines:
        line = line.strip()
        if line.startswith("summary: clock period "):
            period = number(line.split()[-1], "clock period")
        elif line.startswith("summary: ") and line.endswith(" gated instances"):
            gated = int(number(line.split()[1], "gated instances"))
        elif WORST.match(line):
            kind, value = WORST.match(line).groups()
            worst[kind] = float(value)
    if period is None or gated is None or set(worst) != {"max", "min"}:
        raise TimingError("the report lacks its clock period, its count of gated instances or a worst slack")
    return period, worst["max"], worst["min"], gated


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
        if not pin.endswith("/SLEEP"):
            raise TimingError(f"sleep checks: {pin} is not a SLEEP pin")
        groups[current][pin[: -len("/SLEEP")]] = float(match.group(5))
    for kind, found in groups.items():
        if len(found) != gated:
            raise TimingError(f"sleep checks: {len(found)} {kind} checks on SLEEP for {gated} gated instances;"
                              " the Liberty's SLEEP checks are missing")
    return groups["setup"], groups["hold"]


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
        rise = fall = None
        for line in clock:
            text = line.strip()
            if not text:
                continue
            match = ARRIVAL_ROW.match(text)
            if not match:
                raise TimingError(f"{instance}: clock arrival line not understood: {text}")
            _, edge, rise_min, _, fall_min, _ = match.groups()
            if edge == "^":
                if rise is not None:
                    raise TimingError(f"{instance}: more than one clock reaches CLK")
                rise = number(rise_min, f"{instance} CLK rise")
            elif edge == "v":
                if fall is not None:
                    raise TimingError(f"{instance}: more than one clock reaches CLK")
                fall = number(fall_min, f"{instance} CLK fall")
        if rise is None or fall is None:
            raise TimingError(f"{instance}: no clock rise or fall at CLK")
        arrivals.append(Arrival(instance, sleep_fall, rise, fall))
    return arrivals


def parse_report(text):
    parts = sections(text)
    period, setup, hold, gated = parse_head(parts["head"])
    sleep_setup, sleep_hold = parse_checks(parts["sleep checks"], gated)
    arrivals = parse_arrivals(parts["sleep arrivals"])
    if len(arrivals) != gated:
        raise TimingError(f"sleep arrivals: {len(arrivals)} instances for {gated} gated instances")
    return Report(period, setup, hold, gated, sleep_setup, sleep_hold, arrivals)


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


def flow_home():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def run_sta(block, corner, report_path, period=None, more_constraints=None, script=SCRIPT):
    """Time the routed block at one corner with OpenSTA, and return the report's text"""
    if corner not in LIBRARIES:
        raise TimingError(f"no corner {corner}; the corners are {', '.join(LIBRARIES)}")
    kit = flow_home() / "platforms" / "ihp-sg13g2" / "lib" / KIT_LIBRARIES[corner]
    libraries = [kit, ROOT / "lib" / LIBRARIES[corner]]
    inputs = libraries + [block / "6_final.v", block / "6_final.spef", CONSTRAINTS, script]
    if more_constraints is not None:
        inputs.append(more_constraints)
    for path in inputs:
        if not path.is_file():
            raise TimingError(f"{path}: not found")
    driver = report_path.with_suffix(".tcl")
    lines = [f"set libraries {{{' '.join(str(path) for path in libraries)}}}",
             f"set netlist {block / '6_final.v'}",
             f"set parasitics {block / '6_final.spef'}",
             f"set constraints {CONSTRAINTS}",
             f"set gated_cell {GATED_CELL}"]
    if period is not None:
        lines.append(f"set search_period {period:.6f}")
    if more_constraints is not None:
        lines.append(f"set more_constraints {more_constraints}")
    lines.append(f"source {script}")
    driver.write_text("\n".join(lines) + "\n")
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", str(driver)], capture_output=True, text=True,
                              timeout=600, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise TimingError("sta not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise TimingError("sta did not finish in 600 s") from None
    report_path.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TimingError(f"sta exited with {done.returncode} (see {report_path})")
    errors = [line for line in (done.stdout + done.stderr).splitlines() if line.startswith("Error")]
    if errors:
        raise TimingError(f"sta: {errors[0]} (see {report_path})")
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.timing",
                                     description="Time the routed demo block with OpenSTA and check its SLEEP arrivals.")
    parser.add_argument("--corner", default="ss", choices=sorted(LIBRARIES))
    parser.add_argument("--block", type=Path, default=BLOCK)
    parser.add_argument("--search", action="store_true", help="find the highest frequency that passes")
    arguments = parser.parse_args(argv)
    block = arguments.block.resolve()
    folder = block / "timing"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        setup_ns = read_setup(SLEEP_TIMING, arguments.corner)
        if arguments.search:
            trials = []

            def passes(period):
                path = folder / f"search_{arguments.corner}_{len(trials) + 1:02d}.rpt"
                verdict = judge(parse_report(run_sta(block, arguments.corner, path, period)), setup_ns)[0]
                trials.append((period, verdict))
                return verdict

            period = search(passes)
            summary = (f"timing: highest frequency at {arguments.corner} {1000 / period:.1f} MHz"
                       f" (period {period:.4f} ns, {len(trials)} OpenSTA runs)")
            print(summary, flush=True)
            (block / f"fmax_{arguments.corner}.txt").write_text(summary + "\n")
            return 0

        path = block / f"timing_{arguments.corner}.rpt"
        print(f"timing: OpenSTA at {arguments.corner}, report in {os.path.relpath(path, ROOT)}", flush=True)
        report = parse_report(run_sta(block, arguments.corner, path))
        passed, lines, failed = judge(report, setup_ns)
    except TimingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    print(f"timing: {arguments.corner} at {report.period} ns, {report.gated} gated instances,"
          f" S1 setup {setup_ns:.4f} ns", flush=True)
    for line in lines:
        print(f"timing: {line}", flush=True)
    for line in failed:
        print(f"timing: {line}", file=sys.stderr)
    (block / f"timing_{arguments.corner}.txt").write_text("\n".join(lines) + "\n")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
