"""Rising-edge race of ANQ_GDFF_1"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from anquo.benches import format_ns
from anquo.crosscheck import CORNERS, CrossCheckError
from anquo.ngspice import RunError
from anquo.power import ReportError
from anquo.topology import TopologyError
from anquo.wake import (HELD_BOUND, LOAD_FF, add_netlist_arguments, edges, fall, pwl, rise, run_cell_deck,
                        run_corners)

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "race"

# D reverses this long before the CLK rise of cycle 1 (ns); the master opens at that rise while
# the slave closes, so a D that waits in DB reaches N at once
OFFSETS_NS = (1.0, 0.5, 0.3, 0.2, 0.1, 0.05, 0.0)

# A stored 0 rises on S after the slave closes, to where the feedback pmos holds it, with or
# without a race, so each case is judged against a cell that holds the same bit with D held
CONTROL = "hold"


class RaceError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    bit: int
    change: float


def cases():
    result = []
    for bit in (0, 1):
        for index, offset in enumerate(OFFSETS_NS):
            result.append(Case(f"race{bit}_{index}", bit, rise(1) - offset))
    return result


def deck_text(all_cases, cell_include):
    lines = ["ANQ_GDFF_1 rising-edge race, written by python3 -m anquo.race", ".include corner.inc",
             f".include {cell_include}", "", "VSS vss 0 0", "VDD vdd 0 {vdd}"]
    clock = []
    for cycle in range(3):
        clock += [(rise(cycle), 1), (fall(cycle), 0)]
    lines.append(f"VCLK clk 0 {pwl(edges(0, clock))}")
    for bit in (0, 1):
        lines += [f"X{CONTROL}{bit} clk {'vdd' if bit else 'vss'} vss q_{CONTROL}{bit} vdd vss ANQ_GDFF_1",
                  f"CQ_{CONTROL}{bit} q_{CONTROL}{bit} 0 {LOAD_FF}f"]
    for case in all_cases:
        lines += [f"VD_{case.name} d_{case.name} 0 {pwl(edges(case.bit, [(case.change, 1 - case.bit)]))}",
                  f"X{case.name} clk d_{case.name} vss q_{case.name} vdd vss ANQ_GDFF_1",
                  f"CQ_{case.name} q_{case.name} 0 {LOAD_FF}f"]
    lines += ["", ".option trtol=1", f".tran 2p {format_ns(fall(1))} 0 5p", ""]

    # S is judged against the control from the CLK rise to the next CLK fall, where D is captured
    before = format_ns(rise(1) - 0.01)
    window = f"from={format_ns(rise(1))} to={format_ns(fall(1) - 0.01)}"
    for case in all_cases:
        difference = f"par('v(x{case.name}.s)-v(x{CONTROL}{case.bit}.s)')"
        lines += [f".meas tran q_held_{case.name} find v(q_{case.name}) at={before}",
                  f".meas tran s_min_{case.name} min {difference} {window}",
                  f".meas tran s_max_{case.name} max {difference} {window}",
                  f".meas tran q_min_{case.name} min v(q_{case.name}) {window}",
                  f".meas tran q_max_{case.name} max v(q_{case.name}) {window}"]
    lines += ["", ".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def judge(case, measures, vdd):
    def value(name):
        key = f"{name}_{case.name}"
        if key not in measures:
            raise RaceError(f"the ngspice log has no measure {key}")
        return measures[key]

    stored = value("q_held")
    if abs(stored - case.bit * vdd) > HELD_BOUND * vdd:
        raise RaceError(f"{case.name} does not store {case.bit} before the CLK rise (Q = {stored:.3f} V)")
    change = max(abs(value("s_min")), abs(value("s_max")))
    q = max(abs(value("q_min") - stored), abs(value("q_max") - stored))
    return {"s": change, "q": q, "keeps": change <= HELD_BOUND * vdd and q <= HELD_BOUND * vdd}


def run_corner(corner, netlist_text, folder):
    all_cases = cases()
    measures = run_cell_deck(corner, netlist_text, folder, deck_text(all_cases, "cell.spice"))
    vdd = CORNERS[corner][1]
    return [(case, judge(case, measures, vdd)) for case in all_cases]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.race",
                                     description="Simulate D reversed before the CLK rise of ANQ_GDFF_1.")
    add_netlist_arguments(parser, BUILD)
    arguments = parser.parse_args(argv)

    try:
        corners, source, runs = run_corners(arguments, run_corner, "race", len(cases()))
    except (OSError, RaceError, CrossCheckError, RunError, ReportError, TopologyError) as error:
        print(f"race: {error}", file=sys.stderr)
        return 1

    failed = 0
    for corner, results in zip(corners, runs):
        vdd = CORNERS[corner][1]
        for case, figures in results:
            state = "pass" if figures["keeps"] else "FAIL"
            print(f"race: {corner:<7} {source:<10} {case.name:<9} {state}  D reversed"
                  f" {(rise(1) - case.change) * 1e3:5.0f} ps before the CLK rise, S departs"
                  f" {figures['s'] * 1e3:6.1f} mV from the held cell's, of the {HELD_BOUND * vdd * 1e3:.0f} mV allowed")
        for bit in (0, 1):
            worst = max(figures["s"] for case, figures in results if case.bit == bit)
            q = max(figures["q"] for case, figures in results if case.bit == bit)
            print(f"race: {corner:<7} {source:<10} stored {bit}: largest S departure {worst * 1e3:.1f} mV,"
                  f" margin {(HELD_BOUND * vdd - worst) * 1e3:.1f} mV, largest Q change {q * 1e3:.1f} mV")
        failed += sum(not figures["keeps"] for _, figures in results)
    print(f"race: {failed} of {sum(len(results) for results in runs)} cases failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
