"""Grid router for cell wiring on Metal1 and poly"""

import heapq
from collections import Counter, defaultdict
from dataclasses import dataclass, field

METAL1 = 0
POLY = 1
LAYER_NAMES = ("metal1", "poly")

STEP_COST = {METAL1: 1.0, POLY: 3.0}
VIA_COST = 2.0
HINT_COST = 0.7
DETOUR_COST = 1.2


class RouteError(Exception):
    pass


@dataclass
class Grid:
    """Routing grid: slots along x, levels along y, two layers"""
    slots: int
    levels: int
    poly_ok: set = field(default_factory=set)
    metal1_levels: range | None = None
    via_levels: range | None = None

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
        if level in self.via_levels:
            other = (h, level, 1 - layer)
            if self.valid(other):
                yield other, VIA_COST, False


def halo(node):
    """Nodes that another net may not use beside this one"""
    h, level, layer = node
    if layer == METAL1:
        return [(h + dh, level, METAL1) for dh in (-1, 0, 1)]
    return [(h + dh, level + dl, POLY) for dh in (-1, 0, 1) for dl in (-1, 0, 1)]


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
    def __init__(self, grid, nets, pin_levels, limit=80):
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

        # mark nodes blocked by fixed shapes
        self.blocked = defaultdict(set)
        for node, owner in self.fixed_owner.items():
            for near in halo(node):
                self.blocked[near].add(owner)

        self.cover = defaultdict(Counter)
        self.history = defaultdict(float)
        self.routes = {net.name: set() for net in nets}
        self.edges = {net.name: set() for net in nets}

    def usable(self, node, name):
        return self.grid.valid(node) and not (self.blocked[node] - {name})

    def conflicts(self, node, name):
        return sum(1 for other, count in self.cover[node].items() if count and other != name)

    def occupy(self, name, nodes, sign):
        for node in nodes:
            for near in halo(node):
                self.cover[near][name] += sign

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
                if horizontal and other[2] == METAL1 and net.hint is not None:
                    step *= HINT_COST if other[1] == net.hint else DETOUR_COST
                penalty = pressure * self.conflicts(other, net.name) + self.history[other]
                total = cost + step + penalty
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
            for first, second in zip(path, path[1:]):
                edges.add(tuple(sorted((first, second))))
            tree.update(path)
            remaining = [group for group in remaining if not (group & tree)]

        # reach a Metal1 track for the pin
        if net.pin and not any(node[2] == METAL1 and node[1] in self.pin_levels for node in tree):
            targets = {node for node in self.grid.nodes()
                       if node[2] == METAL1 and node[1] in self.pin_levels}
            path = self.search(net, tree, targets, pressure)
            if path is None:
                raise RouteError(f"net {net.name}: no Metal1 track for its pin")
            for first, second in zip(path, path[1:]):
                edges.add(tuple(sorted((first, second))))
            tree.update(path)
        return tree, edges

    def run(self):
        order = sorted(self.nets, key=lambda net: (-span(net), net.name))
        pressure = 0.5
        for iteration in range(1, self.limit + 1):
            for net in order:
                self.occupy(net.name, self.routes[net.name], -1)
                nodes, edges = self.route_net(net, pressure)
                self.routes[net.name] = nodes
                self.edges[net.name] = edges
                self.occupy(net.name, nodes, +1)

            clashes = self.clashes()
            if not clashes:
                return Result(self.routes, self.edges, self.place_pins(), iteration)
            for _, node in clashes:
                self.history[node] += 1.0
            pressure *= 1.6

        shown = ", ".join(f"{name} at {node}" for name, node in sorted(self.clashes())[:8])
        raise RouteError(f"no legal wiring after {self.limit} passes; clashes: {shown}")

    def clashes(self):
        found = []
        for name, nodes in self.routes.items():
            for node in nodes:
                if self.conflicts(node, name) or (self.blocked[node] - {name}):
                    found.append((name, node))
        return found

    def grow(self, name, node):
        """Lengthen a short Metal1 piece by one slot where no other net is near"""
        for dh in (1, -1, 2, -2):
            step = 1 if dh > 0 else -1
            path = [(node[0] + step * k, node[1], METAL1) for k in range(1, abs(dh) + 1)]
            if all(self.usable(other, name) and not self.conflicts(other, name) for other in path):
                chain = [node] + path
                self.routes[name].update(path)
                for first, second in zip(chain, chain[1:]):
                    self.edges[name].add(tuple(sorted((first, second))))
                self.occupy(name, path, +1)
                return True
        return False

    def place_pins(self):
        pins = {}
        for net in self.nets:
            if not net.pin:
                continue
            candidates = sorted(node for node in self.routes[net.name]
                                if node[2] == METAL1 and node[1] in self.pin_levels)
            if not candidates:
                raise RouteError(f"net {net.name}: no Metal1 track for its pin")
            middle = sorted(candidates, key=lambda node: (node[1] != net.hint, node))
            pins[net.name] = middle[len(middle) // 2] if net.hint is None else middle[0]
        return pins


def span(net):
    slots = [node[0] for group in net.groups for node in group]
    return max(slots) - min(slots) if slots else 0
