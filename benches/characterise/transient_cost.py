"""Cost and limits of the constraint searches under the finder and truncation choices"""

import argparse
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from liberty.parser import parse_liberty

from anquo import constraints
from anquo.constraints import CONSTRAINT_SLEWS_NS, DataSetup, Runner, SleepSetup, search
from anquo.crosscheck import EXTRACTED
from anquo.ngspice import Ledger

ROOT = Path(__file__).resolve().parent.parent.parent
REPORT = Path(__file__).with_suffix(".txt")

# The choices tried: whether the finder interpolates, and the truncation tolerance
VARIANTS = (("root finder, trtol 0.15", True, 0.15),
            ("root finder, trtol 1", True, 1.0),
            ("bisection, trtol 0.15", False, 0.15))


def before_tables(path, cell):
    """The setup tables of D and SLEEP of a Liberty file, by name and sense"""
    library = parse_liberty(Path(path).read_text())
    found = next(group for group in library.get_groups("cell") if group.args[0] == cell)
    tables = {}
    for pin in found.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if str(timing["timing_type"]) != "setup_falling":
                continue
            for kind in ("rise_constraint", "fall_constraint"):
                for table in timing.get_groups(kind):
                    tables[(pin.args[0], kind)] = table.get_array("values")
    return tables


def largest_change(limits, tables):
    """The largest difference in ps of the searched limits from the tables before"""
    changes = []
    for point, value in limits["setup"].items():
        kind = "rise_constraint" if point.case == "rise" else "fall_constraint"
        row, column = CONSTRAINT_SLEWS_NS.index(point.constrained_slew), CONSTRAINT_SLEWS_NS.index(point.clock_slew)
        changes.append(abs(value - tables[("D", kind)][row][column]) * 1e3)
    worst = {}
    for point, value in limits["sleep_setup_q"].items():
        key = (point.constrained_slew, point.clock_slew)
        worst[key] = max(worst.get(key, value), value)
    for (sleep, clock), value in worst.items():
        row, column = CONSTRAINT_SLEWS_NS.index(sleep), CONSTRAINT_SLEWS_NS.index(clock)
        changes.append(abs(value - tables[("SLEEP", "rise_constraint")][row][column]) * 1e3)
    return max(changes)


def run_variant(name, interpolate, truncation, cell, corner, build):
    pins = ("CLK", "D", "SLEEP")
    arcs = {"setup": DataSetup(cell, pins), "sleep_setup_q": SleepSetup(cell, pins, False),
            "sleep_setup_s2": SleepSetup(cell, pins, True)}
    ledger = Ledger(cell, corner)
    folder = build / name.replace(",", "").replace(" ", "_")
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=4) as pool:
        runner = Runner(cell, pins, corner, EXTRACTED / f"{cell}.spice", folder, ledger=ledger, pool=pool,
                        truncation=truncation)
        limits = search(arcs, corner, None, folder, runner=runner, interpolate=interpolate)
    return limits, ledger, time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the cost and limits of the search choices.")
    parser.add_argument("--cell", default="ANQ_GDFF_1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--before", type=Path, required=True, metavar="LIB",
                        help="the Liberty of the bisecting characteriser, whose limits the variants are held to")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "transient_cost")
    arguments = parser.parse_args(argv)

    tables = before_tables(arguments.before, arguments.cell)
    lines = [f"Written by python3 benches/characterise/transient_cost.py: the setup of D and of SLEEP rising"
             f" of {arguments.cell} at {arguments.corner}, on the extracted netlist, against {arguments.before.name}"
             f" from the bisecting characteriser (truncation 0.15, a capture to set the stored bit)",
             "variant, transients, ngspice processes, processor s, wall s, largest change from before in ps"]
    with ThreadPoolExecutor(max_workers=len(VARIANTS)) as pool:
        jobs = {name: pool.submit(run_variant, name, interpolate, truncation, arguments.cell, arguments.corner,
                                  arguments.build)
                for name, interpolate, truncation in VARIANTS}
        for name, job in jobs.items():
            limits, ledger, wall = job.result()
            line = (f"{name}, {ledger.transients}, {ledger.processes}, {ledger.seconds:.1f}, {wall:.0f},"
                    f" {largest_change(limits, tables):.1f}")
            print(f"transient cost: {line}", flush=True)
            lines.append(line)
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"transient cost: wrote {REPORT}")


if __name__ == "__main__":
    main()
