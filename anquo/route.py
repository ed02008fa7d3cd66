"""Grid router for cell wiring on Metal1 and poly"""

import heapq
import random
from collections import Counter, defaultdict
from dataclasses import dataclass, field

METAL1 = 0
POLY = 1
LAYER_NAMES = ("metal1", "poly")

STEP_COST = {METAL1: 1.0, POLY: 3.0}
VIA_COST = 2.0
HINT_COST = 0.7
HISTORY_STEP = 0.5
PRESSURE_GROWTH = 1.1
DETOUR_COST = 1.2


class RouteError(Exception):
    pass


@dataclass
class Grid:
    """Routing grid: slots along x, levels along y, two layers"""
    slots: int
    levels: int
    poly_ok: set = field(default_factory=set)
    via_ok: set = field(default_factory=set)

    def nodes(self):
        for h in range(self.slots):
            for level in range(self.levels):
                yield (h, level, METAL1)
                if (h, level) in self.poly_ok:
                    yield (h, level, POLY)

    def valid(self, node):
        h, level, layer = node
        if not (0 <= h < self.slots and 0 <= level < self.levels):
            return False
        if layer == POLY:
            return (h, level) in self.poly_ok
        return True

    def neighbours(self, node):
        h, level, layer = node
        for dh, dl in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            other = (h + dh, level + dl, layer)
            if self.valid(other):
                yield other, STEP_COST[layer], dl == 0
        if (h, level) in self.via_ok:
            yield (h, level, 1 - layer), VIA_COST, False


@dataclass
class Net:
    name: str
    groups: list
    fixed: set
    pin: bool = False
    hint: int | None = None


@dataclass
class Result:
    nodes: dict
    edges: dict
    pins: dict
    iterations: int


class Router:
    """Negotiated-congestion router over the cell grid"""

    def __init__(self, grid, nets, pin_levels, limit=1000, verbose=False):
        self.verbose = verbose
        self.grid = grid
        self.nets = nets
        self.pin_levels = pin_levels
        self.limit = limit
        self.fixed_owner = {}
        for net in nets:
            for node in net.fixed:
                owner = self.fixed_owner.get(node)
                if owner is not None and owner != net.name:
                    raise RouteError(f"{node} is fixed to both {owner} and {net.name}")
                self.fixed_owner[node] = net.name

        self.cover = defaultdict(Counter)
        self.blocked = defaultdict(set)
        for node, owner in self.fixed_owner.items():
            for key in self.exposure(node):
                self.blocked[key].add(owner)

        self.history = defaultdict(float)
        self.routes = {net.name: set() for net in nets}
        self.edges = {net.name: set() for net in nets}

    # what a used node or contact denies to other nets
    def exposure(self, item):
        if item[0] == "via":
            h, level = item[1]
            return [(kind, (h + dh, level + dl)) for kind in ("poly", "via")
                    for dh in (-1, 0, 1) for dl in (-1, 0, 1)]
        h, level, layer = item
        if layer == METAL1:
            return [("metal1", (h + dh, level)) for dh in (-1, 0, 1)]
        line = [("poly", (h + dh, level)) for dh in (-1, 0, 1)]
        return line + [("via", (h + dh, level + dl)) for dh in (-1, 0, 1) for dl in (-1, 0, 1)]

    @staticmethod
    def key(item):
        if item[0] == "via":
            return item
        h, level, layer = item
        return ("metal1" if layer == METAL1 else "poly", (h, level))

    def usable(self, item, name):
        if item[0] != "via" and not self.grid.valid(item):
            return False
        return not (self.blocked[self.key(item)] - {name})

    def conflicts(self, item, name):
        return sum(1 for other, count in self.cover[self.key(item)].items() if count and other != name)

    def items(self, nodes, edges):
        found = list(nodes)
        for first, second in edges:
            if first[2] != second[2]:
                found.append(("via", first[:2]))
        return found

    def occupy(self, name, nodes, edges, sign):
        for item in self.items(nodes, edges):
            for key in self.exposure(item):
                self.cover[key][name] += sign

    def search(self, net, sources, targets, pressure):
        distance = {node: 0.0 for node in sources}
        previous = {}
        queue = [(0.0, node) for node in sorted(sources)]
        heapq.heapify(queue)
        while queue:
            cost, node = heapq.heappop(queue)
            if cost > distance.get(node, float("inf")):
                continue
            if node in targets:
                path = [node]
                while path[-1] in previous:
                    path.append(previous[path[-1]])
                return path
            for other, step, horizontal in self.grid.neighbours(node):
                if not self.usable(other, net.name):
                    continue
                penalty = self.conflicts(other, net.name)
                extra = self.history[self.key(other)]
                if other[2] != node[2]:
                    via = ("via", node[:2])
                    if not self.usable(via, net.name):
                        continue
                    penalty += self.conflicts(via, net.name)
                    extra += self.history[via]
                if horizontal and other[2] == METAL1 and net.hint is not None:
                    step *= HINT_COST if other[1] == net.hint else DETOUR_COST
                total = cost + (step + extra) * (1.0 + pressure * penalty)
                if total < distance.get(other, float("inf")):
                    distance[other] = total
                    previous[other] = node
                    heapq.heappush(queue, (total, other))
        return None

    def route_net(self, net, pressure):
        groups = [set(group) for group in net.groups if group]
        tree = set(groups[0]) if groups else set()
        edges = set()
        remaining = groups[1:]

        # connect every terminal group to the tree
        while remaining:
            targets = set().union(*remaining)
            path = self.search(net, tree, targets, pressure)
            if path is None:
                raise RouteError(f"net {net.name}: no path to its terminals")
            join(path, tree, edges)
            remaining = [group for group in remaining if not (group & tree)]

        # reach a Metal1 track for the pin, two slots long for the area rule
        if net.pin and not self.has_pin_run(tree):
            tracks = {node for node in self.grid.nodes() if node[2] == METAL1 and node[1] in self.pin_levels}
            path = self.search(net, tree, tracks, pressure)
            if path is None:
                raise RouteError(f"net {net.name}: no Metal1 track for its pin")
            join(path, tree, edges)
            if not self.has_pin_run(tree):
                start = path[0]
                options = []
                for dh in (-1, 1):
                    other = (start[0] + dh, start[1], METAL1)
                    if self.usable(other, net.name):
                        options.append((self.conflicts(other, net.name) + self.history[self.key(other)], other))
                if not options:
                    raise RouteError(f"net {net.name}: no room beside its pin")
                other = min(options)[1]
                tree.add(other)
                edges.add(tuple(sorted((start, other))))
        return tree, edges

    def has_pin_run(self, tree):
        return any(node[2] == METAL1 and node[1] in self.pin_levels and (node[0] + 1, node[1], METAL1) in tree
                   for node in tree)

    def run(self):
        order = sorted(self.nets, key=lambda net: (-span(net), net.name))
        shuffle = random.Random(1)
        pressure = 0.5
        for iteration in range(1, self.limit + 1):
            for net in order:
                self.occupy(net.name, self.routes[net.name], self.edges[net.name], -1)
                nodes, edges = self.route_net(net, pressure)
                self.routes[net.name] = nodes
                self.edges[net.name] = edges
                self.occupy(net.name, nodes, edges, +1)

            clashes = self.clashes()
            if self.verbose:
                print(f"route: pass {iteration}, {len(clashes)} clashes", flush=True)
            if not clashes:
                return Result(self.routes, self.edges, self.place_pins(), iteration)
            for _, item in clashes:
                self.history[self.key(item)] += HISTORY_STEP
            pressure = min(pressure * PRESSURE_GROWTH, 100.0)

            # vary the order of nets that clash, so that none always loses
            clashing = {name for name, _ in clashes}
            order = [net for net in order if net.name in clashing] + [net for net in order if net.name not in clashing]
            head = [net for net in order if net.name in clashing]
            shuffle.shuffle(head)
            order = head + order[len(head):]

        shown = ", ".join(f"{name} at {item}" for name, item in sorted(self.clashes(), key=str)[:12])
        raise RouteError(f"no legal wiring after {self.limit} passes; clashes: {shown}")

    def clashes(self):
        found = []
        for name in self.routes:
            for item in self.items(self.routes[name], self.edges[name]):
                if self.conflicts(item, name) or (self.blocked[self.key(item)] - {name}):
                    found.append((name, item))
        return found

    def grow(self, name, node):
        """Lengthen a short Metal1 piece by one slot where no other net is near"""
        for dh in (1, -1, 2, -2):
            step = 1 if dh > 0 else -1
            path = [(node[0] + step * k, node[1], METAL1) for k in range(1, abs(dh) + 1)]
            if all(self.usable(other, name) and not self.conflicts(other, name) for other in path):
                chain = [node] + path
                new_edges = {tuple(sorted(pair)) for pair in zip(chain, chain[1:])}
                self.routes[name].update(path)
                self.edges[name].update(new_edges)
                self.occupy(name, path, set(), +1)
                return True
        return False

    def place_pins(self):
        """Pick a pin node of every port net, keeping pin pads a level apart"""
        pins = {}
        for net in self.nets:
            if not net.pin:
                continue
            candidates = sorted(node for node in self.routes[net.name]
                                if node[2] == METAL1 and node[1] in self.pin_levels)
            candidates = [node for node in candidates
                          if not any(abs(node[0] - other[0]) <= 1 and abs(node[1] - other[1]) <= 1
                                     for other in pins.values())]
            if not candidates:
                raise RouteError(f"net {net.name}: no room for its pin pad")
            ranked = sorted(candidates, key=lambda node: (node[1] != net.hint, node))
            pins[net.name] = ranked[len(ranked) // 2] if net.hint is None else ranked[0]
        return pins


def join(path, tree, edges):
    """Add a path's nodes and steps to a net's tree"""
    for first, second in zip(path, path[1:]):
        edges.add(tuple(sorted((first, second))))
    tree.update(path)


def span(net):
    slots = [node[0] for group in net.groups for node in group]
    return max(slots) - min(slots) if slots else 0
