"""Geometry and rule values of the row template"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "row_template.toml"

# Contact rows sit this far from the rail-side edge of a diffusion, so that a
# single contact is centred in the narrowest routed device (0.42 um).
CONTACT_OFFSET = 210
NARROW_DEVICE = 420
PIN_WIDTH = 290
PIN_HEIGHT = 210
TRACKS = 5

# Router passes before a cell is given up as unroutable
ROUTER_PASSES = 1000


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
