"""Clock-net wiring of the banks"""

import argparse
import sys
import time
from pathlib import Path

from anquo import route
from anquo.floorplan import FloorplanError, read_floorplan
from anquo.geometry import TEMPLATE, TRACKS, LayoutError, Template
from anquo.layout import CellLayout
from anquo.topology import TopologyError, read_topology

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parents[1]
REPORT = BENCHES / "clock_wiring.txt"
CELLS = ("ANQ_GDFF_1", "ANQ_GDFF2_1", "ANQ_GDFF4_1")
NETS = ("GCK", "GCKB")


class WiringError(Exception):
    pass


def edge_length(layout, first, second):
    (x1, y1), (x2, y2) = layout.node_xy(first), layout.node_xy(second)
    return abs(x2 - x1) + abs(y2 - y1)


def net_wiring(layout, name):
    """Centre-line lengths in nm of a net's routed Metal1 and poly, its gate poly between the strips
    and the first contact, its poly contacts, and the span of its Metal1 along the row"""
    nets = {net.name: net for net in layout.nets}
    if name not in nets:
        raise WiringError(f"{layout.cell.name}: no net {name} in the layout")
    net = nets[name]
    nodes = layout.result.nodes[name] | net.fixed
    edges = set(layout.result.edges[name])
    layout.close_gaps(nodes, edges)
    lengths = {"metal1": 0, "poly": 0}
    contacts = set()
    for first, second in edges:
        if first[2] != second[2]:
            contacts.add(first[:2])
            continue
        layer = "metal1" if first[2] == route.METAL1 else "poly"
        lengths[layer] += edge_length(layout, first, second)

    # gate poly from each strip to the device's gate contact level
    gates = 0
    for slot in layout.slots:
        for strip, device in slot.gates.items():
            if device.gate != name:
                continue
            level = layout.gate_terminals[device.name][1]
            y = layout.levels_y[level]
            edge = layout.y_nmos + device.w_nm if strip == "n" else layout.y_pmos - device.w_nm
            gates += abs(y - edge)
    metal = [layout.slots[node[0]].x for node in nodes if node[2] == route.METAL1 and 0 < node[1] <= TRACKS]
    if not metal:
        raise WiringError(f"{layout.cell.name}: {name} has no Metal1 in the channel")
    return {"metal1": lengths["metal1"], "poly": lengths["poly"], "gate_poly": gates,
            "contacts": len(contacts), "span": max(metal) - min(metal)}


def study(name, template):
    folder = ROOT / "cells" / name
    cell = read_topology(folder / f"{name}.topology")
    plan = read_floorplan(folder / f"{name}.floorplan", cell)
    print(f"clock_wiring: {name}: routing the committed floorplan", flush=True)
    layout = CellLayout(cell, plan, template)
    layout.place()
    layout.wire()
    layout.finish()
    return layout, {net: net_wiring(layout, net) for net in NETS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/banks/clock_wiring.py",
                                     description="Length and layers of GCK and GCKB in the generated layouts")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    lines = ["Written by python3 benches/banks/clock_wiring.py from the routes of anquo.layout on the committed"
             " floorplans, lengths in um along the wire centre lines",
             "cell, sites, net, Metal1 in the channel, routed poly, gate poly to the contacts, poly contacts,"
             " Metal1 span along the row"]
    try:
        template = Template(TEMPLATE)
        for name in arguments.cells:
            start = time.process_time()
            layout, wiring = study(name, template)
            for net, figures in wiring.items():
                lines.append(f"{name}, {layout.sites}, {net}, {figures['metal1'] / 1000:.2f},"
                             f" {figures['poly'] / 1000:.2f}, {figures['gate_poly'] / 1000:.2f},"
                             f" {figures['contacts']}, {figures['span'] / 1000:.2f}")
                print(f"clock_wiring: {lines[-1]}", flush=True)
            print(f"clock_wiring: {name}: {time.process_time() - start:.0f} s of processor time", flush=True)
    except (WiringError, LayoutError, FloorplanError, TopologyError) as error:
        print(f"clock_wiring: {error}", file=sys.stderr)
        return 1
    arguments.report.write_text("\n".join(lines) + "\n")
    print(f"clock_wiring: wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
