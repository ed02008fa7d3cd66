"""Device placement of a cell"""

from dataclasses import dataclass, field

from anquo.floorplan import Gap, Space
from anquo.geometry import CONTACT_OFFSET, NARROW_DEVICE, PIN_HEIGHT, PIN_WIDTH, TRACKS, Box, LayoutError, snap_up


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


class Placement:
    """Columns, slots and diffusions of a cell along its row"""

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


