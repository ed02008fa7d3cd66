"""Routing of the committed floorplans without their free columns"""

import argparse
import sys
import time
from dataclasses import replace
from pathlib import Path

from anquo.floorplan import Space, read_floorplan
from anquo.geometry import ROUTER_PASSES, LayoutError, Template
from anquo.layout import CellLayout
from anquo.topology import read_topology

ROOT = Path(__file__).resolve().parents[2]


def study(name, template, passes):
    folder = ROOT / "cells" / name
    cell = read_topology(folder / f"{name}.topology")
    plan = read_floorplan(folder / f"{name}.floorplan", cell)
    spaces = sum(isinstance(column, Space) for column in plan.columns)
    bare = replace(plan, columns=[column for column in plan.columns if not isinstance(column, Space)])

    # place and route without free columns
    layout = CellLayout(cell, bare, template)
    layout.place()
    gates = sum(1 for slot in layout.slots if slot.kind == "gate")
    placed = sum(1 for slot in layout.slots if slot.kind != "free")
    print(f"free_columns: {name}: {spaces} free columns taken out, {layout.sites} sites, routing", flush=True)
    start = time.monotonic()
    try:
        layout.wire(limit=passes)
        outcome = f"routed in {layout.result.iterations} passes"
    except LayoutError as error:
        outcome = f"not routed: {str(error).split(';')[0]}"
    seconds = time.monotonic() - start
    return (f"{name}: committed floorplan with its {spaces} free columns taken out is {layout.sites} sites,"
            f" {placed} slots for {gates} gate columns where fully shared diffusion needs {2 * gates + 1};"
            f" {outcome} ({seconds:.0f} s)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Route each cell's committed floorplan without its free columns.")
    parser.add_argument("cells", nargs="*", default=["ANQ_GDFF_1", "ANQ_TGFF_1"])
    parser.add_argument("--passes", type=int, default=ROUTER_PASSES)
    arguments = parser.parse_args(argv)
    template = Template()
    lines = [study(name, template, arguments.passes) for name in arguments.cells]
    for line in lines:
        print(f"free_columns: {line}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
