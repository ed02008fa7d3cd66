"""Floorplan search"""

import argparse
import random
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from anquo.floorplan import Column, FloorplanError, Gap, Space, read_floorplan
from anquo.geometry import TEMPLATE, LayoutError, Template
from anquo.layout import CellLayout, run_magic
from anquo.topology import TopologyError, read_topology

ROOT = Path(__file__).resolve().parent.parent
TRIES = 120
PASSES = 1000
SEED = 1
CANDIDATES = 24

# Rounds in a row whose random changes hold no narrower floorplan not yet tried, before the
# search ends
EMPTY_ROUNDS = 8


class SearchError(Exception):
    pass


def moves(columns, generator):
    """One changed column list: a free column or a diffusion break taken out, or a device
    column moved elsewhere"""
    kind = generator.choice(("space", "gap", "move", "swap"))
    result = list(columns)
    if kind in ("space", "gap"):
        wanted = Space if kind == "space" else Gap
        places = [index for index, column in enumerate(result) if isinstance(column, wanted)]
        if not places:
            return None
        del result[generator.choice(places)]
        return result
    devices = [index for index, column in enumerate(result) if isinstance(column, Column)]
    if kind == "swap":
        first = generator.randrange(len(devices) - 1)
        a, b = devices[first], devices[first + 1]
        result[a], result[b] = result[b], result[a]
        return result
    source = generator.choice(devices)
    column = result.pop(source)
    result.insert(generator.randrange(len(result) + 1), column)
    return result


def width_of(cell, plan, template):
    layout = CellLayout(cell, plan, template)
    layout.place()
    return layout.sites


def attempt(cell, plan, template, passes):
    """Sites of a floorplan, or why it failed: no route within the passes, or Magic's DRC"""
    layout = CellLayout(cell, plan, template)
    try:
        layout.place()
        layout.wire(limit=passes)
        layout.finish()
    except LayoutError:
        return "unrouted"
    with tempfile.TemporaryDirectory(prefix="floorplan-") as folder:
        root = Path(folder)
        script = root / f"{cell.name}.tcl"
        script.write_text(layout.tcl("a trial of the floorplan search"))
        try:
            run_magic(root, cell.name, script, template, layout.width, root / "out", quiet=True)
        except LayoutError:
            return "refused by Magic"
    return layout.sites


def floorplan_text(plan, cell, seed, tries, passes, workers):
    lines = [f"# {cell.name} floorplan, written by python3 -m anquo.floorplans {cell.name} --seed {seed}"
             f" --tries {tries} --passes {passes} --workers {workers}; do not edit",
             f"cell {cell.name}"]
    for column in plan.columns:
        if isinstance(column, Column):
            lines.append(f"column {column.pmos or '-'} {column.nmos or '-'}")
        else:
            lines.append("gap" if isinstance(column, Gap) else "space")
    for net, (track, _) in sorted(plan.tracks.items()):
        lines.append(f"track {net} {track}")
    return "\n".join(lines) + "\n"


def search(cell, start, template, seed=SEED, tries=TRIES, passes=PASSES, workers=1, report=print):
    """Greedy descent from the starting floorplan: each round places many changed floorplans, which
    costs no routing, and routes the narrowest few; a round's narrowest that routes and passes
    Magic's DRC becomes the next start"""
    generator = random.Random(seed)
    best = attempt(cell, start, template, passes)
    if isinstance(best, str):
        raise SearchError(f"{cell.name}: the starting floorplan failed ({best}) with {passes} passes")
    plan = start
    report(f"floorplans: {cell.name} starts at {best} sites", flush=True)
    used = 0
    empty = 0
    failed = set()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        while used < tries:
            candidates = {}
            for _ in range(CANDIDATES * 8):
                columns = moves(plan.columns, generator)
                if columns is None:
                    continue
                trial = replace(plan, columns=columns)
                try:
                    sites = width_of(cell, trial, template)
                except LayoutError:
                    continue
                key = tuple(map(describe, columns))
                if sites < best and key not in failed:
                    candidates.setdefault(key, (sites, trial))
            # Try the smallest steps first, since a change that saves several sites seldom routes
            ranked = sorted(candidates.values(), key=lambda item: -item[0])[:min(workers, tries - used)]
            if not ranked:
                empty += 1
                if empty == EMPTY_ROUNDS:
                    report(f"floorplans: {cell.name} found no narrower change to try in {EMPTY_ROUNDS} rounds"
                           f" after {used} tries", flush=True)
                    break
                continue
            empty = 0
            results = list(pool.map(attempt, [cell] * len(ranked), [trial for _, trial in ranked],
                                    [template] * len(ranked), [passes] * len(ranked)))
            used += len(ranked)
            failed.update(tuple(map(describe, trial.columns)) for sites, (_, trial) in zip(results, ranked)
                          if isinstance(sites, str))
            routed = [(sites, trial) for sites, (_, trial) in zip(results, ranked) if not isinstance(sites, str)]
            if routed:
                best, plan = min(routed, key=lambda item: item[0])
            failures = ", ".join(f"{results.count(reason)} {reason}" for reason in ("unrouted", "refused by Magic"))
            report(f"floorplans: {cell.name} try {used} of {tries}: {len(routed)} of {len(results)} clean"
                   f" ({failures}), best {best} sites", flush=True)
    return plan, best


def describe(column):
    if isinstance(column, Column):
        return (column.pmos, column.nmos)
    return "gap" if isinstance(column, Gap) else "space"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.floorplans",
                                     description="Search the narrowest floorplan of a cell that routes.")
    parser.add_argument("cell")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--tries", type=int, default=TRIES, help="routing tries in all")
    parser.add_argument("--passes", type=int, default=PASSES, help="router passes a try")
    parser.add_argument("--workers", type=int, default=1, help="routing tries at once, which also sets the path")
    parser.add_argument("--start", type=Path, help="floorplan to start from (default: the committed one)")
    parser.add_argument("--out", type=Path, help="where to write the floorplan (default: over the committed one)")
    arguments = parser.parse_args(argv)
    folder = ROOT / "cells" / arguments.cell
    try:
        if arguments.tries < 1 or arguments.passes < 1:
            raise SearchError("tries and passes must be at least 1")
        cell = read_topology(folder / f"{arguments.cell}.topology")
        start = read_floorplan(arguments.start or folder / f"{arguments.cell}.floorplan", cell)
        plan, sites = search(cell, start, Template(TEMPLATE), arguments.seed, arguments.tries,
                             arguments.passes, arguments.workers)
        out = arguments.out or folder / f"{arguments.cell}.floorplan"
        out.write_text(floorplan_text(plan, cell, arguments.seed, arguments.tries, arguments.passes,
                                      arguments.workers))
        print(f"floorplans: {arguments.cell} is {sites} sites; wrote {out}")
    except (SearchError, LayoutError, FloorplanError, TopologyError, OSError) as error:
        print(f"floorplans: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
