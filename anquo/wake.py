"""Wake and sleep testbench of ANQ_GDFF_1"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from anquo.benches import RAMP_PS, format_ns
from anquo.crosscheck import CORNERS, CrossCheckError, corner_header, ngspice_folder, run_ngspice
from anquo.ngspice import RunError
from anquo.power import ReportError
from anquo.topology import TopologyError, read_topology

ROOT = Path(__file__).resolve().parent.parent
TOPOLOGY = ROOT / "cells" / "ANQ_GDFF_1" / "ANQ_GDFF_1.topology"
BUILD = ROOT / "build" / "wake"

PERIOD_NS = 2.5
LOAD_FF = 10

# GCK must stay above this share of VDD, and S and Q within this share of their held levels
GCK_BOUND = 0.9
HELD_BOUND = 0.1

# Where the SLEEP edge starts, as a share of the part of the high phase that the rule allows
POSITIONS = (0.0, 0.25, 0.5, 0.75, 1.0)

# A case that is awake at the CLK rise of cycle 1, where the rising-edge overlap is measured
OVERLAP_CASE = "sleep0_4"


class WakeError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One cell of the testbench: it stores a bit, then SLEEP changes once at a given time"""
    name: str
    kind: str
    bit: int
    edge: float
    start: float
    stop: float
    legal: bool
    clock_start: float


def ramp_ns():
    return RAMP_PS / 1000


def rise(cycle):
    return PERIOD_NS / 2 + cycle * PERIOD_NS


def fall(cycle):
    return rise(cycle) + PERIOD_NS / 2


def allowed_edge(cycle, position):
    """A SLEEP edge that starts after the CLK rise has ended and ends before the CLK fall starts"""
    first = rise(cycle) + ramp_ns()
    last = fall(cycle) - ramp_ns()
    return first + position * (last - first)


def cases():
    """Legal SLEEP edges across the high phase, and one planted edge in the low phase a kind and bit.

    A wake case is put to sleep in cycle 1, sees D reversed, and wakes in cycle 2; a sleep case sees
    D reversed before cycle 1 and goes to sleep in its high phase. Both must hold the stored bit
    until the capture that follows.
    """
    result = []
    for bit in (0, 1):
        for index, position in enumerate(POSITIONS):
            edge = allowed_edge(2, position)
            result.append(Case(f"wake{bit}_{index}", "wake", bit, edge, edge, fall(2), True, edge))

            # The cell is judged once it has followed the CLK rise, when the slave has closed and
            # a stored 0 has settled where the feedback pmos holds it
            edge = allowed_edge(1, position)
            start = max(edge, rise(1) + PERIOD_NS / 4)
            result.append(Case(f"sleep{bit}_{index}", "sleep", bit, edge, start, rise(3), True, start))

        # Planted past the rule, a wake and a sleep in the middle of the low phase; the late sleep
        # is judged from before the CLK fall that it comes too late to gate
        edge = fall(1) + 3 * PERIOD_NS / 8
        result.append(Case(f"wake{bit}_low", "wake", bit, edge, edge, fall(2), False, edge))
        start = fall(1) - PERIOD_NS / 8
        result.append(Case(f"sleep{bit}_low", "sleep", bit, edge, start, rise(3), False, start))
    return result


def level(value):
    return "{vdd}" if value else "0"


def pwl(points):
    return "PWL(" + " ".join(f"{format_ns(time)} {level(value)}" for time, value in points) + ")"


def edges(start, changes):
    """PWL points of a wave that starts at a level and changes at the given times"""
    points = [(0.0, start)]
    value = start
    for time, new in changes:
        points += [(time, value), (time + ramp_ns(), new)]
        value = new
    return points


def deck_text(all_cases, cell_include):
    lines = ["ANQ_GDFF_1 wake and sleep, written by python3 -m anquo.wake", ".include corner.inc",
             f".include {cell_include}", "", "VSS vss 0 0", "VDD vdd 0 {vdd}"]
    clock = []
    for cycle in range(4):
        clock += [(rise(cycle), 1), (fall(cycle), 0)]
    lines.append(f"VCLK clk 0 {pwl(edges(0, clock))}")

    # D stores the bit in cycle 0 and is reversed in the low phase of cycle 0 or 1
    for bit in (0, 1):
        for kind, cycle in (("wake", 1), ("sleep", 0)):
            change = fall(cycle) + PERIOD_NS / 8
            lines.append(f"VD_{kind}{bit} d_{kind}{bit} 0 {pwl(edges(bit, [(change, 1 - bit)]))}")

    for case in all_cases:
        if case.kind == "wake":
            sleep = edges(0, [(allowed_edge(1, 0.5), 1), (case.edge, 0)])
        else:
            sleep = edges(0, [(case.edge, 1)])
        lines += [f"VSLEEP_{case.name} sleep_{case.name} 0 {pwl(sleep)}",
                  f"X{case.name} clk d_{case.kind}{case.bit} sleep_{case.name} q_{case.name} vdd vss ANQ_GDFF_1",
                  f"CQ_{case.name} q_{case.name} 0 {LOAD_FF}f"]

    lines += ["", ".option trtol=1", f".tran 2p {format_ns(rise(4))} 0 5p", ""]
    for case in all_cases:
        window = f"from={format_ns(case.start)} to={format_ns(case.stop)}"
        clock = f"from={format_ns(case.clock_start)} to={format_ns(case.stop)}"
        lines.append(f".meas tran gck_min_{case.name} min v(x{case.name}.gck) {clock}")
        for node, name in ((f"x{case.name}.s", "s"), (f"q_{case.name}", "q")):
            lines.append(f".meas tran {name}_min_{case.name} min v({node}) {window}")
            lines.append(f".meas tran {name}_max_{case.name} max v({node}) {window}")
        before = format_ns(case.start - 0.01)
        lines.append(f".meas tran q_stored_{case.name} find v(q_{case.name}) at={before}")
        lines.append(f".meas tran s_held_{case.name} find v(x{case.name}.s) at={before}")

    # Both pmos pass devices conduct from GCKB falling until GCK has risen
    node = f"x{OVERLAP_CASE}"
    before = format_ns(rise(1) - 0.1)
    lines.append(f".meas tran overlap trig v({node}.gckb) val={{vdd/2}} td={before} fall=1"
                 f" targ v({node}.gck) val={{vdd/2}} td={before} rise=1")
    lines += ["", ".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def judge(case, measures, vdd):
    """Figures of one case and whether it keeps the bounds"""
    def value(name):
        key = f"{name}_{case.name}"
        if key not in measures:
            raise WakeError(f"the ngspice log has no measure {key}")
        return measures[key]

    # A stored 0 sits on S a little above VSS, where the feedback pmos leaves it, so S is judged
    # against its own level just before the SLEEP edge
    stored = value("q_stored")
    if abs(stored - case.bit * vdd) > HELD_BOUND * vdd:
        raise WakeError(f"{case.name} does not store {case.bit} before its SLEEP edge (Q = {stored:.3f} V)")
    gck = value("gck_min")
    held = value("s_held")
    s = max(abs(value("s_min") - held), abs(value("s_max") - held))
    q = max(abs(value("q_min") - stored), abs(value("q_max") - stored))
    keeps = gck >= GCK_BOUND * vdd and s <= HELD_BOUND * vdd and q <= HELD_BOUND * vdd
    return {"gck": gck, "s": s, "q": q, "keeps": keeps}


def verdicts(all_cases, measures, vdd):
    """Each case with its figures; a legal case must keep the bounds and a planted one must not"""
    results = []
    for case in all_cases:
        figures = judge(case, measures, vdd)
        figures["pass"] = figures["keeps"] == case.legal
        results.append((case, figures))
    return results


def schematic_text(table):
    cell = read_topology(table)
    ports = list(cell.inputs) + list(cell.outputs) + [cell.power, cell.ground]
    lines = [f"* {cell.name} from {table.name}", f".subckt {cell.name} {' '.join(ports)}"]
    for device in cell.devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk}"
                     f" {device.type} w={device.w:.3f}u l={device.l:.3f}u ng={device.nf} m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run_cell_deck(corner, netlist_text, folder, deck):
    """Measures of a deck that includes corner.inc and cell.spice, written beside it"""
    folder = ngspice_folder(folder)
    (folder / "corner.inc").write_text("\n".join(corner_header(corner)) + "\n")
    (folder / "cell.spice").write_text(netlist_text)
    return run_ngspice(folder, deck)


def run_corner(corner, netlist_text, folder):
    all_cases = cases()
    measures = run_cell_deck(corner, netlist_text, folder, deck_text(all_cases, "cell.spice"))
    if "overlap" not in measures:
        raise WakeError(f"the ngspice log at {corner} has no rising-edge overlap")
    return verdicts(all_cases, measures, CORNERS[corner][1]), measures["overlap"]


def report(corner, source, results):
    lines = []
    for case, figures in results:
        state = "pass" if figures["pass"] else "FAIL"
        expected = "keeps" if case.legal else "planted past the rule, must break"
        lines.append(f"wake: {corner:<7} {source:<10} {case.name:<11} {state}  GCK min {figures['gck']:.3f} V,"
                     f" S {figures['s'] * 1e3:6.1f} mV, Q {figures['q'] * 1e3:6.1f} mV from held ({expected})")
    return lines


def add_netlist_arguments(parser, build):
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="repeated; default tt and ss")
    parser.add_argument("--topology", type=Path, default=TOPOLOGY, metavar="FILE")
    parser.add_argument("--extracted", type=Path, metavar="SPICE",
                        help="simulate this extracted netlist instead of the schematic")
    parser.add_argument("--build", type=Path, default=build, metavar="DIR",
                        help=f"run folders, one a corner (default: {build.relative_to(ROOT)})")


def run_corners(arguments, run, name, count):
    """The netlist that the arguments name, run at each corner in a folder of its own"""
    corners = arguments.corner or ["tt", "ss"]
    if arguments.extracted:
        text, source = arguments.extracted.read_text(), "extracted"
    else:
        text, source = schematic_text(arguments.topology), "schematic"
    print(f"{name}: {count} cases at {', '.join(corners)} on the {source}", flush=True)
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        runs = list(pool.map(lambda corner: run(corner, text, arguments.build / f"{source}_{corner}"), corners))
    return corners, source, runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.wake",
                                     description="Simulate SLEEP edges of ANQ_GDFF_1 against their bounds.")
    add_netlist_arguments(parser, BUILD)
    arguments = parser.parse_args(argv)

    try:
        corners, source, runs = run_corners(arguments, run_corner, "wake", len(cases()))
    except (OSError, WakeError, CrossCheckError, RunError, ReportError, TopologyError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    failed = 0
    for corner, (results, overlap) in zip(corners, runs):
        for line in report(corner, source, results):
            print(line)
        legal = [figures for case, figures in results if case.legal]
        print(f"wake: {corner:<7} {source:<10} legal edges: lowest GCK {min(f['gck'] for f in legal):.3f} V,"
              f" largest S change {max(f['s'] for f in legal) * 1e3:.1f} mV,"
              f" largest Q change {max(f['q'] for f in legal) * 1e3:.1f} mV")
        print(f"wake: {corner:<7} {source:<10} rising-edge overlap, GCKB falling to GCK rising through"
              f" half VDD, {overlap * 1e12:.1f} ps")
        failed += sum(not figures["pass"] for _, figures in results)
    print(f"wake: {failed} of {sum(len(results) for results, _ in runs)} cases failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
