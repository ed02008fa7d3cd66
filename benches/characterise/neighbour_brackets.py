"""Bisection from the neighbouring point's answer against the wide bracket"""

import argparse
import time
from dataclasses import replace
from pathlib import Path

from anquo import constraints
from anquo.constraints import CONSTRAINT_SLEWS_NS, SEARCH_RESOLUTION_NS, SEARCH_RUNS, SearchError
from anquo.crosscheck import CORNERS, EXTRACTED

ROOT = Path(__file__).resolve().parent.parent.parent
NEIGHBOUR_NS = 0.008


def indexes(point):
    return CONSTRAINT_SLEWS_NS.index(point.constrained_slew), CONSTRAINT_SLEWS_NS.index(point.clock_slew)


def nearest(points, index, solved):
    """The nearest solved point of the same case"""
    here = indexes(points[index])
    found = [(abs(here[0] - indexes(points[other])[0]) + abs(here[1] - indexes(points[other])[1]), other)
             for other in solved if points[other].case == points[index].case]
    return min(found)[1] if found else None


def neighbour_search(arc, corner, netlist, folder, run):
    """Every point of a wave at once; the fastest slews from the wide bracket, each later point
    from NEIGHBOUR_NS either side of its nearest solved neighbour, moved outward by doubling"""
    vdd = CORNERS[corner][1]
    points = arc.points()

    def make(point, offset):
        return replace(arc.trial(point, offset, vdd), point=point, offset=offset)

    # Reference clock-to-Q, far from the limit
    references = [None] * len(points)
    if arc.capture:
        offsets = [arc.reference(point) for point in points]
        values = run(arc, corner, netlist, [make(p, o) for p, o in zip(points, offsets)], folder / "reference")
        references = [values[(index, "delay")] for index in range(len(points))]

    def passes(values, slot, index, offset):
        return arc.passes(values, slot, make(points[index], offset), vdd, references[index])

    answers = {}
    for wave in sorted({sum(indexes(point)) for point in points}):
        members = [index for index, point in enumerate(points) if sum(indexes(point)) == wave]
        brackets = {}
        for index in members:
            wide = arc.bracket(points[index])
            near = nearest(points, index, answers)
            brackets[index] = list(wide) if near is None else [max(wide[0], answers[near] - NEIGHBOUR_NS),
                                                               min(wide[1], answers[near] + NEIGHBOUR_NS)]

        # Both ends, then the brackets that missed moved outward
        values = run(arc, corner, netlist, [make(points[index], brackets[index][end])
                                            for end in (1, 0) for index in members], folder / f"wave{wave}_ends")
        moving = {}
        for slot, index in enumerate(members):
            holds = passes(values, slot, index, brackets[index][1])
            fails = not passes(values, slot + len(members), index, brackets[index][0])
            if not (holds and fails):
                moving[index] = "up" if not holds else "down"
        used = 0
        while moving:
            if used == SEARCH_RUNS:
                raise SearchError(f"{arc.name()}: no crossing within {SEARCH_RUNS} moves")
            probes = {}
            for index, direction in moving.items():
                low, high = brackets[index]
                wide = arc.bracket(points[index])
                brackets[index] = [high, min(wide[1], high + 2 * (high - low))] if direction == "up" else \
                    [max(wide[0], low - 2 * (high - low)), low]
                probes[index] = brackets[index][1 if direction == "up" else 0]
            order = list(probes)
            values = run(arc, corner, netlist, [make(points[index], probes[index]) for index in order],
                         folder / f"wave{wave}_move{used}")
            used += 1
            for slot, index in enumerate(order):
                if (moving[index] == "up") == passes(values, slot, index, probes[index]):
                    del moving[index]

        # Halve the open brackets
        for step in range(SEARCH_RUNS):
            open_points = [index for index in members if brackets[index][1] - brackets[index][0] > SEARCH_RESOLUTION_NS]
            if not open_points:
                break
            probes = {index: sum(brackets[index]) / 2 for index in open_points}
            values = run(arc, corner, netlist, [make(points[index], probes[index]) for index in open_points],
                         folder / f"wave{wave}_step{step}")
            for slot, index in enumerate(open_points):
                brackets[index][1 if passes(values, slot, index, probes[index]) else 0] = probes[index]
        answers.update({index: brackets[index][1] for index in members})
    return {point: answers[index] for index, point in enumerate(points)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare neighbour brackets with the wide bracket on one search.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "neighbour_brackets")
    arguments = parser.parse_args(argv)
    arc = constraints.DataSetup("ANQ_GDFF_1", ("CLK", "D", "SLEEP"))
    netlist = EXTRACTED / "ANQ_GDFF_1.spice"

    results = {}
    for name in ("wide", "neighbour"):
        processes, trials = [], []

        def run(arc, corner, netlist, chosen, folder):
            processes.append(folder)
            trials.append(len(chosen))
            return constraints.run_trials(arc, corner, netlist, chosen, folder)
        print(f"brackets: {name} search of the setup of D of ANQ_GDFF_1 at {arguments.corner}", flush=True)
        start = time.monotonic()
        folder = arguments.build / name
        if name == "wide":
            results[name] = constraints.search(arc, arguments.corner, netlist, folder, runner=run)
        else:
            results[name] = neighbour_search(arc, arguments.corner, netlist, folder, run)
        print(f"brackets: {name}: {len(processes)} ngspice processes, {sum(trials)} trials,"
              f" {time.monotonic() - start:.0f} s", flush=True)

    worst = max(abs(results["wide"][point] - results["neighbour"][point]) for point in results["wide"])
    print(f"brackets: the two searches differ by at most {worst * 1e3:.2f} ps")


if __name__ == "__main__":
    main()
