"""Cell layout generator"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from anquo import route
from anquo.floorplan import FloorplanError, Gap, Space, read_floorplan
from anquo.topology import TopologyError, read_topology

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "row_template.toml"

# Contact rows sit this far from the rail-side edge of a diffusion, so that a
# single contact is centred in the narrowest routed device (0.42 um).
CONTACT_OFFSET = 210
NARROW_DEVICE = 420
PIN_WIDTH = 290
PIN_HEIGHT = 210
TRACKS = 5


class LayoutError(Exception):
    pass


def nm(value):
    return int(round(value * 1000))


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


@dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def distance(self, other):
        dx = max(other.x1 - self.x2, self.x1 - other.x2, 0)
        dy = max(other.y1 - self.y2, self.y1 - other.y2, 0)
        return math.hypot(dx, dy)

    def width(self):
        return self.x2 - self.x1

    def height(self):
        return self.y2 - self.y1


def span_box(x1, y1, x2, y2, half):
    return Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


class Template:
    def __init__(self, path=TEMPLATE):
        path = Path(path)
        if not path.is_file():
            raise LayoutError(f"{path}: row template not found; run python3 -m anquo.template")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise LayoutError(f"{path}: {error}") from None
        try:
            rules = {key: nm(value) for key, value in data["rules"].items() if key != "grid"}
            self.rules = rules
            self.grid = nm(data["rules"]["grid"])
            self.site_width = nm(data["site"]["width"])
            self.height = nm(data["site"]["height"])
            self.site = data["site"]["name"]
            self.rail = nm(data["rail"]["width"])
            self.nwell = (nm(data["nwell"]["bottom"]), nm(data["nwell"]["top"]), nm(data["nwell"]["overhang"]))
            self.psd_tap = tuple(nm(value) for value in data["psd"]["tap"])
            self.psd_pmos = tuple(nm(value) for value in data["psd"]["pmos"])
            self.psd_overhang = nm(data["psd"]["overhang"])
            self.tap_vss = tuple(nm(value) for value in data["tap"]["vss"])
            self.tap_vdd = tuple(nm(value) for value in data["tap"]["vdd"])
            self.tap_pitch = nm(data["tap"]["contact_pitch"])
            self.tap_offset = nm(data["tap"]["contact_offset"])
            self.edge = {key: nm(value) for key, value in data["edge"].items()}
            self.layers = {key: tuple(value) for key, value in data["layers"].items()}
        except KeyError as error:
            raise LayoutError(f"{path}: missing key {error}") from None

    def rule(self, name):
        return self.rules[name]


def snap_up(value, grid):
    return -(-value // grid) * grid


@dataclass
class Diffusion:
    net: str
    contact: bool
    left_device: object = None
    right_device: object = None
    extent: tuple = (0, 0)
    height: int = 0
    rows: list = field(default_factory=list)
    stub: Box | None = None


@dataclass
class Slot:
    kind: str
    x: int = 0
    gates: dict = field(default_factory=dict)
    diffusions: dict = field(default_factory=dict)


class CellLayout:
    """Placement, wiring and shapes of one cell"""

    def __init__(self, cell, plan, template):
        self.cell = cell
        self.plan = plan
        self.t = template
        self.shapes = []
        self.labels = []
        rules = template.rules
        self.contact = rules["Cnt_a"]
        self.step = (self.contact + 2 * rules["Cnt_c"] + rules["Act_b"] + 1) // 2
        self.y_nmos = template.tap_vss[1] + rules["pSD_j"] + rules["pSD_c1"]
        self.y_pmos = template.tap_vdd[0] - rules["pSD_i"] - rules["pSD_d1"]
        self.levels_y = self.level_positions()

    # vertical grid
    def level_positions(self):
        rules = self.t.rules
        half = self.contact // 2
        stub_top = self.y_nmos + CONTACT_OFFSET + half + rules["M1_c1"]
        active_top = self.y_nmos + NARROW_DEVICE
        low = max(stub_top + rules["M1_b"] + rules["M1_a"] // 2, active_top + rules["Cnt_e"] + half)
        stub_bottom = self.y_pmos - CONTACT_OFFSET - half - rules["M1_c1"]
        active_bottom = self.y_pmos - NARROW_DEVICE
        high = min(stub_bottom - rules["M1_b"] - rules["M1_a"] // 2, active_bottom - rules["Cnt_e"] - half)
        pitch = (high - low) // (TRACKS - 1) // self.t.grid * self.t.grid
        if pitch < PIN_HEIGHT // 2 + rules["M1_a"] // 2 + rules["M1_b"]:
            raise LayoutError("the row leaves too little room for five tracks")
        tracks = [low + index * pitch for index in range(TRACKS)]
        return [self.y_nmos + CONTACT_OFFSET] + tracks + [self.y_pmos - CONTACT_OFFSET]

    # device orientation
    def orient(self, strip):
        devices = []
        gaps = 0
        for column in self.plan.columns:
            if isinstance(column, Gap):
                gaps += 1
                continue
            if isinstance(column, Space):
                continue
            name = column.pmos if strip == "p" else column.nmos
            if name:
                devices.append((self.cell.device(name), gaps))
            gaps = 0
        return best_orientation(devices)

    # horizontal placement
    def place(self):
        rules = self.t.rules
        sides = {"p": self.orient("p"), "n": self.orient("n")}
        slots = []
        previous = {"p": None, "n": None}
        gaps = 0
        spaces = 0

        def section(following):
            shared = {}
            broken = gaps > 0
            for strip in "pn":
                left, right = previous[strip], following.get(strip)
                if left and right and gaps == 0 and sides[strip][left.name][1] == sides[strip][right.name][0]:
                    shared[strip] = sides[strip][left.name][1]
                elif left and right:
                    broken = True
            count = (3 + 2 * gaps if broken else 1) + spaces
            first = len(slots)
            for _ in range(count):
                slots.append(Slot("diff"))
            for strip in "pn":
                left, right = previous[strip], following.get(strip)
                if strip in shared:
                    self.add_diffusion(slots, first + count // 2, strip, shared[strip], left, right)
                    continue
                if left:
                    self.add_diffusion(slots, first, strip, sides[strip][left.name][1], left, None)
                if right:
                    self.add_diffusion(slots, first + count - 1, strip, sides[strip][right.name][0], None, right)

        for column in self.plan.columns:
            if isinstance(column, Gap):
                gaps += 1
                continue
            if isinstance(column, Space):
                spaces += 1
                continue
            following = {}
            if column.pmos:
                following["p"] = self.cell.device(column.pmos)
            if column.nmos:
                following["n"] = self.cell.device(column.nmos)
            section(following)
            gate = Slot("gate")
            gate.gates = dict(following)
            slots.append(gate)
            previous = {strip: following.get(strip) for strip in "pn"}
            gaps = spaces = 0
        section({})

        # positions
        margin_active = max(rules["Act_b"] - self.t.edge["activ"], (rules["Act_b"] + 1) // 2)
        margin_metal = max(rules["M1_b"] - self.t.edge["metal1"], (rules["M1_b"] + 1) // 2)
        half_active = self.contact // 2 + rules["Cnt_c"]
        pad_half = self.contact // 2 + rules["M1_c1"]
        x = snap_up(max(margin_active + half_active, margin_metal + PIN_WIDTH // 2, margin_metal + pad_half), self.t.grid)
        for index, slot in enumerate(slots):
            if index:
                x += self.distance(slots[index - 1], slot)
            slot.x = x
        right_edge = x + max(half_active, PIN_WIDTH // 2)
        needed = right_edge + max(margin_active, margin_metal)
        sites = -(-needed // self.t.site_width)
        if self.plan.width_sites is not None:
            if self.plan.width_sites < sites:
                raise LayoutError(f"{self.cell.name} needs {sites} sites, the floorplan allows {self.plan.width_sites}")
            sites = self.plan.width_sites
        self.width = sites * self.t.site_width

        # spare slots on the right for wiring
        while slots[-1].x + self.step + PIN_WIDTH // 2 + margin_metal <= self.width:
            slots.append(Slot("free", slots[-1].x + self.step))
        self.slots = slots
        self.sites = sites
        self.resolve_diffusions()

    def add_diffusion(self, slots, index, strip, net, left, right):
        users = [device for device in self.cell.devices if net in (device.drain, device.source)]
        gates = [device for device in self.cell.devices if device.gate == net]
        local = {device.name for device in (left, right) if device}
        contact = bool(gates) or net in (self.cell.power, self.cell.ground) or net in self.cell.ports \
            or any(device.name not in local for device in users)
        slots[index].diffusions[strip] = Diffusion(net, contact, left, right)

    def distance(self, first, second):
        rules = self.t.rules
        if first.kind == "gate" or second.kind == "gate":
            gate, other, side = (first, second, 1) if first.kind == "gate" else (second, first, 0)
            length = max(device.l_nm for device in gate.gates.values())
            space = rules["Cnt_f"]
            for strip, device in gate.gates.items():
                diffusion = other.diffusions.get(strip)
                if diffusion and self.diffusion_height(diffusion) > device.w_nm:
                    space = max(space, rules["Gat_d"] + rules["Cnt_c"])
            return length // 2 + space + self.contact // 2
        return self.step

    def diffusion_height(self, diffusion):
        widths = [device.w_nm for device in (diffusion.left_device, diffusion.right_device) if device]
        height = max(widths)
        if diffusion.contact:
            height = max(height, CONTACT_OFFSET + self.contact // 2 + self.t.rules["Cnt_c"])
        return height

    def resolve_diffusions(self):
        rules = self.t.rules
        half_active = self.contact // 2 + rules["Cnt_c"]
        for index, slot in enumerate(self.slots):
            for strip, diffusion in slot.diffusions.items():
                left_x = right_x = None
                if diffusion.left_device:
                    gate = self.find_gate(index, -1, strip)
                    left_x = self.slots[gate].x + diffusion.left_device.l_nm // 2
                if diffusion.right_device:
                    gate = self.find_gate(index, +1, strip)
                    right_x = self.slots[gate].x - diffusion.right_device.l_nm // 2
                if left_x is None:
                    left_x = slot.x - half_active
                if right_x is None:
                    right_x = slot.x + half_active
                diffusion.extent = (left_x, right_x)
                diffusion.height = self.diffusion_height(diffusion)
                if diffusion.contact:
                    diffusion.rows = self.contact_rows(diffusion.height)

    def find_gate(self, index, direction, strip):
        index += direction
        while 0 <= index < len(self.slots):
            if strip in self.slots[index].gates:
                return index
            index += direction
        raise LayoutError("diffusion without its gate")

    def contact_rows(self, height):
        """One contact row, so that Metal1 can pass over the rest of a wide diffusion"""
        return [CONTACT_OFFSET]

    # strip geometry
    def strip_y(self, strip, offset, size=0):
        """Rail-side offset into a strip, measured away from its rail"""
        if strip == "n":
            return self.y_nmos + offset, self.y_nmos + offset + size
        return self.y_pmos - offset - size, self.y_pmos - offset

    def active_boxes(self):
        rules = self.t.rules
        boxes = []
        for slot in self.slots:
            for strip, device in slot.gates.items():
                y1, y2 = self.strip_y(strip, 0, device.w_nm)
                boxes.append((strip, "gate", Box(slot.x - device.l_nm // 2, y1, slot.x + device.l_nm // 2, y2), device))
            for strip, diffusion in slot.diffusions.items():
                x1, x2 = diffusion.extent
                inner1, inner2 = x1, x2
                for device, side in ((diffusion.left_device, 0), (diffusion.right_device, 1)):
                    if device and device.w_nm < diffusion.height:
                        y1, y2 = self.strip_y(strip, 0, device.w_nm)
                        if side == 0:
                            inner1 = x1 + rules["Gat_d"]
                            boxes.append((strip, "diff", Box(x1, y1, inner1, y2), diffusion))
                        else:
                            inner2 = x2 - rules["Gat_d"]
                            boxes.append((strip, "diff", Box(inner2, y1, x2, y2), diffusion))
                y1, y2 = self.strip_y(strip, 0, diffusion.height)
                boxes.append((strip, "diff", Box(inner1, y1, inner2, y2), diffusion))
        return boxes

    # routing grid
    def build_grid(self):
        rules = self.t.rules
        actives = [box for _, _, box, _ in self.active_boxes()]
        half = self.contact // 2
        line = rules["Gat_a"] // 2
        poly_ok, via_ok = set(), set()
        for h, slot in enumerate(self.slots):
            length = max([device.l_nm for device in slot.gates.values()] or [rules["Gat_a"]])
            for level in range(1, TRACKS + 1):
                y = self.levels_y[level]
                body = Box(slot.x - max(line, length // 2), y - line, slot.x + max(line, length // 2), y + line)
                if any(body.distance(box) < rules["Gat_d"] for box in actives):
                    continue
                poly_ok.add((h, level))
                pad = Box(slot.x - max(150, length // 2), y - 150, slot.x + max(150, length // 2), y + 150)
                cut = Box(slot.x - half, y - half, slot.x + half, y + half)
                if all(pad.distance(box) >= rules["Gat_d"] and cut.distance(box) >= rules["Cnt_e"] for box in actives):
                    via_ok.add((h, level))
        return route.Grid(len(self.slots), TRACKS + 2, poly_ok, via_ok)

    def build_nets(self, grid):
        rules = self.t.rules
        half = self.contact // 2
        fixed = {}
        groups = {}
        supply_groups = {}

        def own(node, net):
            if node in fixed and fixed[node] != net:
                raise LayoutError(f"{self.cell.name}: {net} and {fixed[node]} meet at slot {node[0]}")
            fixed[node] = net

        # diffusion stubs
        for h, slot in enumerate(self.slots):
            for strip, diffusion in slot.diffusions.items():
                if not diffusion.contact:
                    continue
                rows = diffusion.rows
                low = min(rows) - half - rules["M1_c1"]
                high = max(rows) + half + rules["M1_c1"]
                y1, _ = self.strip_y(strip, low, high - low)
                diffusion.stub = Box(slot.x - half, y1, slot.x + half, y1 + high - low)
                level = 0 if strip == "n" else TRACKS + 1
                nodes = [(h, level, route.METAL1)]
                for track in range(1, TRACKS + 1):
                    y = self.levels_y[track]
                    if strip == "n" and diffusion.stub.y2 + rules["M1_b"] > y - PIN_HEIGHT // 2:
                        nodes.append((h, track, route.METAL1))
                    if strip == "p" and diffusion.stub.y1 - rules["M1_b"] < y + PIN_HEIGHT // 2:
                        nodes.append((h, track, route.METAL1))
                for node in nodes:
                    own(node, diffusion.net)
                rail = (strip == "n" and diffusion.net == self.cell.ground) or \
                    (strip == "p" and diffusion.net == self.cell.power)
                if rail:
                    supply_groups.setdefault(diffusion.net, set()).update(nodes)
                else:
                    groups.setdefault(diffusion.net, []).append(set(nodes))

        # gate lines
        self.gate_terminals = {}
        for h, slot in enumerate(self.slots):
            for strip, device in slot.gates.items():
                legal = [level for level in range(1, TRACKS + 1) if (h, level) in grid.poly_ok]
                if not legal:
                    raise LayoutError(f"{self.cell.name}: no room for the gate contact of {device.name}")
                level = min(legal) if strip == "n" else max(legal)
                self.gate_terminals[device.name] = (h, level)
                inner = range(0, level) if strip == "n" else range(level + 1, TRACKS + 2)
                for passed in inner:
                    own((h, passed, route.POLY), device.gate)
                own((h, level, route.POLY), device.gate)
                groups.setdefault(device.gate, []).append({(h, level, route.POLY)})

        nets = []
        for name in self.cell.nets():
            net_groups = []
            if name in supply_groups:
                net_groups.append(supply_groups[name])
            net_groups += groups.get(name, [])
            pin = name in self.cell.inputs or name in self.cell.outputs
            if not net_groups:
                continue
            hint = self.plan.tracks.get(name, (None, 0))[0]
            if hint is not None:
                if not 0 <= hint < TRACKS:
                    raise LayoutError(f"{self.cell.name}: track {hint} of {name} is outside 0 to {TRACKS - 1}")
                hint += 1
            owned = {node for node, owner in fixed.items() if owner == name}
            nets.append(route.Net(name, net_groups, owned, pin, hint))
        return nets

    def wire(self):
        grid = self.build_grid()
        nets = self.build_nets(grid)
        router = route.Router(grid, nets, range(1, TRACKS + 1))
        try:
            self.result = router.run()
        except route.RouteError as error:
            raise LayoutError(f"{self.cell.name}: {error}") from None
        self.grid = grid
        self.nets = nets
        self.router = router

    # shapes
    def add(self, layer, box, net=None, note=None):
        self.shapes.append((layer, box, net, note))

    def node_xy(self, node):
        return self.slots[node[0]].x, self.levels_y[node[1]]

    def draw(self):
        rules = self.t.rules
        half = self.contact // 2
        line = rules["Gat_a"] // 2
        wire = rules["M1_a"] // 2
        width = self.width

        # rails and taps
        rail = self.t.rail // 2
        self.add("metal1", Box(0, -rail, width, rail), self.cell.ground, "VSS rail")
        self.add("metal1", Box(0, self.t.height - rail, width, self.t.height + rail), self.cell.power, "VDD rail")
        self.add("psd", Box(0, self.t.tap_vss[0], width, self.t.tap_vss[1]), self.cell.ground, "substrate tap")
        self.add("nsd", Box(0, self.t.tap_vdd[0], width, self.t.tap_vdd[1]), self.cell.power, "well tap")
        x = self.t.tap_offset
        while x + half <= width:
            self.add("psc", Box(x - half, -half, x + half, half), self.cell.ground)
            self.add("nsc", Box(x - half, self.t.height - half, x + half, self.t.height + half), self.cell.power)
            x += self.t.tap_pitch
        bottom, top, overhang = self.t.nwell
        self.add("nwell", Box(-overhang, bottom, width + overhang, top), self.cell.power, "n-well")

        # devices
        for strip, kind, box, owner in self.active_boxes():
            if kind == "gate":
                self.add("nmos" if strip == "n" else "pmos", box, owner.gate, owner.name)
            else:
                self.add("ndiff" if strip == "n" else "pdiff", box, owner.net)
        for h, slot in enumerate(self.slots):
            for strip, device in slot.gates.items():
                level = self.gate_terminals[device.name][1]
                y_end = self.levels_y[level]
                length = device.l_nm // 2
                if strip == "n":
                    self.add("poly", Box(slot.x - length, self.y_nmos - rules["Gat_c"], slot.x + length, self.y_nmos), device.gate)
                    self.add("poly", Box(slot.x - length, self.y_nmos + device.w_nm, slot.x + length, y_end + line), device.gate)
                else:
                    self.add("poly", Box(slot.x - length, self.y_pmos, slot.x + length, self.y_pmos + rules["Gat_c"]), device.gate)
                    self.add("poly", Box(slot.x - length, y_end - line, slot.x + length, self.y_pmos - device.w_nm), device.gate)
            for strip, diffusion in slot.diffusions.items():
                if not diffusion.contact:
                    continue
                kind = "ndiffc" if strip == "n" else "pdiffc"
                for row in diffusion.rows:
                    y1, y2 = self.strip_y(strip, row - half, self.contact)
                    self.add(kind, Box(slot.x - half, y1, slot.x + half, y2), diffusion.net)
                stub = diffusion.stub
                if strip == "n" and diffusion.net == self.cell.ground:
                    stub = Box(stub.x1, 0, stub.x2, stub.y2)
                if strip == "p" and diffusion.net == self.cell.power:
                    stub = Box(stub.x1, stub.y1, stub.x2, self.t.height)
                self.add("metal1", stub, diffusion.net)

        # wires
        for net in self.nets:
            nodes = self.result.nodes[net.name] | net.fixed
            edges = set(self.result.edges[net.name])
            self.close_gaps(nodes, edges)
            for first, second in sorted(edges):
                (x1, y1), (x2, y2) = self.node_xy(first), self.node_xy(second)
                if first[2] != second[2]:
                    continue
                layer = "metal1" if first[2] == route.METAL1 else "poly"
                self.add(layer, span_box(x1, y1, x2, y2, wire if layer == "metal1" else line), net.name)
            for node in sorted(nodes):
                x, y = self.node_xy(node)
                if node[2] == route.METAL1:
                    self.add("metal1", span_box(x, y, x, y, wire), net.name)
                elif node[1] not in (0, TRACKS + 1):
                    self.add("poly", span_box(x, y, x, y, line), net.name)
            # one contact where two sit side by side, since both layers are joined there anyway
            contacts = sorted({first[:2] for first, second in edges if first[2] != second[2]})
            kept = []
            for place in contacts:
                if (place[0] - 1, place[1]) not in kept:
                    kept.append(place)
            for place in kept:
                x, y = self.node_xy((*place, route.METAL1))
                poly_half = max(150, max([d.l_nm for d in self.slots[place[0]].gates.values()] or [0]) // 2)
                self.add("poly", Box(x - poly_half, y - 150, x + poly_half, y + 150), net.name, f"{net.name} contact")
                self.add("metal1", Box(x - half - rules["M1_c1"], y - wire, x + half + rules["M1_c1"], y + wire), net.name)
                self.add("polycont", Box(x - half, y - half, x + half, y + half), net.name, f"{net.name} poly contact")

        # pins
        for name, node in sorted(self.result.pins.items()):
            x, y = self.node_xy(node)
            box = Box(x - PIN_WIDTH // 2, y - PIN_HEIGHT // 2, x + PIN_WIDTH // 2, y + PIN_HEIGHT // 2)
            self.add("metal1", box, name, f"{name} pin")
            self.labels.append((name, box))
        self.fill_notches("metal1", self.t.rules["M1_b"])
        self.fill_notches("poly", self.t.rules["Gat_b"])

    def fill_notches(self, layer, space):
        """Close same-net notches narrower than the spacing rule"""
        import klayout.db as db
        half = space // 2
        for net in sorted({shape[2] for shape in self.shapes if shape[0] == layer and shape[2]}):
            region = db.Region()
            for kind, box, owner, _ in self.shapes:
                if kind == layer and owner == net:
                    region.insert(db.Box(box.x1, box.y1, box.x2, box.y2))
            region.merge()
            closed = region.sized(half).sized(-half)
            for polygon in (closed - region).each():
                for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    bbox = part.bbox()
                    self.add(layer, Box(bbox.left, bbox.bottom, bbox.right, bbox.top), net)

    def finish(self):
        """Draw, lengthening Metal1 pieces under the minimum area"""
        for attempt in range(8):
            self.shapes, self.labels = [], []
            self.draw()
            small = self.small_metal()
            if not small:
                return
            for net, bbox in small:
                nodes = sorted(node for node in self.result.nodes[net]
                               if node[2] == route.METAL1 and bbox.left <= self.node_xy(node)[0] <= bbox.right
                               and bbox.bottom <= self.node_xy(node)[1] <= bbox.top)
                if not any(self.router.grow(net, node) for node in nodes):
                    raise LayoutError(f"{self.cell.name}: Metal1 of {net} at {bbox} is under the M1.d area "
                                      "and cannot be lengthened")
        raise LayoutError(f"{self.cell.name}: Metal1 still under the M1.d area after 8 passes")

    def close_gaps(self, nodes, edges):
        """Join same-net nodes closer than a spacing"""
        for node in sorted(nodes):
            h, level, layer = node
            right = (h + 1, level, layer)
            if right in nodes:
                edges.add((node, right))
            if layer == route.POLY:
                up = (h, level + 1, layer)
                if up in nodes and level + 1 <= TRACKS and level >= 1:
                    edges.add((node, up))

    def small_metal(self):
        import klayout.db as db
        least = self.t.rules["M1_d"] * 1000
        small = []
        for net in sorted({shape[2] for shape in self.shapes if shape[0] == "metal1" and shape[2]}):
            region = db.Region()
            for layer, box, owner, _ in self.shapes:
                if layer == "metal1" and owner == net:
                    region.insert(db.Box(box.x1, box.y1, box.x2, box.y2))
            for polygon in region.merged().each():
                if polygon.area() < least:
                    small.append((net, polygon.bbox()))
        return small

    # magic script
    def tcl(self, source_names):
        cell = self.cell.name
        lines = [f"# {cell} layout, generated by anquo.layout from {source_names}; do not edit", ""]
        lines += [
            "# start the cell",
            "drc off",
            "snap internal",
            f"cellname rename (UNNAMED) {cell}",
            f"load {cell}",
            "proc paint_box {type x1 y1 x2 y2} {",
            "    box ${x1}um ${y1}um ${x2}um ${y2}um",
            "    paint $type",
            "}",
            "",
        ]
        last_note = None
        for layer, box, net, note in self.shapes:
            if note and note != last_note:
                lines.append("")
                lines.append(f"# {note}")
            last_note = note if note else last_note
            lines.append(f"paint_box {layer} {um(box.x1)} {um(box.y1)} {um(box.x2)} {um(box.y2)}")
        lines += ["", "# ports"]
        index = 1
        classes = {name: "input" for name in self.cell.inputs}
        classes.update({name: "output" for name in self.cell.outputs})
        for name in self.cell.ports:
            boxes = [box for label, box in self.labels if label == name]
            if name == self.cell.ground:
                boxes = [Box(0, -self.t.rail // 2, self.width, self.t.rail // 2)]
                use = "ground"
            elif name == self.cell.power:
                boxes = [Box(0, self.t.height - self.t.rail // 2, self.width, self.t.height + self.t.rail // 2)]
                use = "power"
            else:
                use = "signal"
            for box in boxes:
                lines.append(f"box {um(box.x1)}um {um(box.y1)}um {um(box.x2)}um {um(box.y2)}um")
                lines.append(f"label {name} c metal1")
                lines.append(f"port make {index}")
                lines.append(f"port class {classes.get(name, 'inout')}")
                lines.append(f"port use {use}")
            index += 1
        lines += [
            "",
            "# rail straps as further ports",
        ]
        for layer, box, net, _ in self.shapes:
            if layer == "metal1" and net in (self.cell.power, self.cell.ground) and box.height() > self.t.rail:
                port = self.cell.ports.index(net) + 1
                lines.append(f"box {um(box.x1)}um {um(box.y1)}um {um(box.x2)}um {um(box.y2)}um")
                lines.append(f"label {net} c metal1")
                lines.append(f"port make {port}")
                lines.append(f"port class inout")
                lines.append(f"port use {'ground' if net == self.cell.ground else 'power'}")
        lines += [
            "",
            "# abstract properties",
            f"property FIXED_BBOX \"0 0 {um(self.width)} {um(self.t.height)}\"",
            "property LEFclass CORE",
            f"property LEFsite {self.t.site}",
            "property LEFsymmetry \"X Y\"",
            "",
            "# check rules",
            "select top cell",
            "drc on",
            "drc style drc(full)",
            "drc check",
            "drc catchup",
            "set count [drc list count total]",
            "puts \"DRC count: $count\"",
            "if {$count > 0} { puts \"DRC errors: [drc listall why]\" }",
            "",
            "# write views",
            f"gds write build/magic/{cell}.gds",
            f"lef write build/magic/{cell}.lef -pinonly",
            f"save build/magic/{cell}.mag",
            "quit -noprompt",
            "",
        ]
        return "\n".join(lines)


def best_orientation(devices):
    """Pick each device's left and right terminals so that neighbours share or face the same net"""
    if not devices:
        return {}
    options = [((device.source, device.drain), (device.drain, device.source)) for device, _ in devices]
    score = [[0.0, 0.0]]
    back = [[None, None]]
    for index in range(1, len(devices)):
        weight = 1.0 if devices[index][1] == 0 else 0.6
        row, links = [], []
        for this in range(2):
            best, pick = None, None
            for before in range(2):
                value = score[-1][before] + weight * (options[index - 1][before][1] == options[index][this][0])
                if best is None or value > best:
                    best, pick = value, before
            row.append(best)
            links.append(pick)
        score.append(row)
        back.append(links)
    choice = 0 if score[-1][0] >= score[-1][1] else 1
    picks = [choice]
    for index in range(len(devices) - 1, 0, -1):
        choice = back[index][choice]
        picks.append(choice)
    picks.reverse()
    return {device.name: options[index][picks[index]] for index, (device, _) in enumerate(devices)}


# implants and files
def add_implants(template, source, target, cell_name, width):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{source}: cell {cell_name} not found")
    layer = layout.layer(*template.layers["psd"])
    overhang = template.psd_overhang
    region = db.Region(cell.shapes(layer))
    for y1, y2 in (template.psd_tap, template.psd_pmos):
        region.insert(db.Box(-overhang, y1, width + overhang, y2))
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(region.merged())
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


def magic_rc():
    pdk_root = os.environ.get("PDK_ROOT", "")
    rc = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not pdk_root or not rc.is_file():
        raise LayoutError(f"{rc}: the kit's magicrc not found (set PDK_ROOT)")
    return rc


def run_magic(root, cell_name, tcl_path, template, width, out):
    """Run Magic on a cell script and add the implants"""
    build = root / "build" / "magic"
    build.mkdir(parents=True, exist_ok=True)
    outputs = [build / f"{cell_name}.gds", build / f"{cell_name}.lef", build / f"{cell_name}.mag",
               root / "build" / "gds" / f"{cell_name}.gds"]

    # delete old views first
    for path in outputs:
        path.unlink(missing_ok=True)

    print(f"layout: magic {os.path.relpath(tcl_path, root)}", flush=True)
    log = build / f"{cell_name}.log"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(tcl_path)]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise LayoutError("magic not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise LayoutError(f"{cell_name}: magic did not finish in 600 s") from None
    log.write_text(done.stdout + done.stderr)
    found = re.findall(r"^DRC count: (\d+)$", done.stdout, re.MULTILINE)
    if not found:
        raise LayoutError(f"{cell_name}: no DRC count in Magic's output (see {log})")
    if int(found[-1]):
        errors = re.findall(r"^DRC errors: (.*)$", done.stdout, re.MULTILINE)
        raise LayoutError(f"{cell_name}: Magic finds {found[-1]} DRC errors: {errors[-1][:2000] if errors else ''}")

    # check every view
    for path in outputs[:3]:
        if not path.is_file() or path.stat().st_mtime < tcl_path.stat().st_mtime:
            raise LayoutError(f"{cell_name}: Magic did not write {path} (see {log})")
    add_implants(template, outputs[0], outputs[3], cell_name, width)
    if not outputs[3].is_file():
        raise LayoutError(f"{cell_name}: {outputs[3]} not written")

    # abstract beside the script
    lef = out / cell_name / f"{cell_name}.lef"
    lef.parent.mkdir(parents=True, exist_ok=True)
    text = outputs[1].read_text()
    lef.write_text(f"# {cell_name} abstract, generated by Magic from {cell_name}.tcl; do not edit\n" + text)
    return outputs[3]


def script_width(tcl_text):
    found = re.search(r'property FIXED_BBOX "0 0 ([0-9.]+) ', tcl_text)
    if not found:
        raise LayoutError("the cell script has no FIXED_BBOX")
    return nm(float(found.group(1)))


def generate(root, cell_name, template, out):
    folder = root / "cells" / cell_name
    cell = read_topology(folder / f"{cell_name}.topology")
    plan = read_floorplan(folder / f"{cell_name}.floorplan", cell)
    layout = CellLayout(cell, plan, template)
    layout.place()
    layout.wire()
    layout.finish()
    tcl_path = out / cell_name / f"{cell_name}.tcl"
    tcl_path.parent.mkdir(parents=True, exist_ok=True)
    tcl_path.write_text(layout.tcl(f"{cell_name}.topology and {cell_name}.floorplan"))
    print(f"layout: {cell_name} is {layout.sites} sites ({um(layout.width)} um) wide, "
          f"wired in {layout.result.iterations} passes", flush=True)
    return tcl_path, layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.layout", description="Generate cell layouts with Magic")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".")
    parser.add_argument("--template", default=str(TEMPLATE))
    parser.add_argument("--out", help="folder for the generated script and abstract (default: cells)")
    parser.add_argument("--script-only", action="store_true", help="write the Magic script and stop")
    parser.add_argument("--from-script", action="store_true", help="run Magic on the committed script as it is")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root).resolve()
    out = Path(arguments.out).resolve() if arguments.out else root / "cells"
    try:
        template = Template(arguments.template)
        for cell_name in arguments.cells:
            if arguments.from_script:
                tcl_path = out / cell_name / f"{cell_name}.tcl"
                if not tcl_path.is_file():
                    raise LayoutError(f"{tcl_path}: cell script not found")
                width = script_width(tcl_path.read_text())
            else:
                tcl_path, layout = generate(root, cell_name, template, out)
                width = layout.width
            if not arguments.script_only:
                gds = run_magic(root, cell_name, tcl_path, template, width, out)
                print(f"layout: wrote {os.path.relpath(gds, root)}", flush=True)
    except (LayoutError, TopologyError, FloorplanError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
