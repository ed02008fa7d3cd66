"""Geometry and rule values of the row template"""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from anquo.errors import SourceError
from anquo.template import KIT, LIBRARY

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "row_template.toml"
DEFAULT_PDK_ROOT = "/opt/pdk"

TABLE_LINE = re.compile(r"^\s*\[\s*([A-Za-z0-9_-]+)\s*\]\s*(#.*)?$")
KEY_LINE = re.compile(r"^\s*([A-Za-z0-9_-]+)\s*=")
TOML_LOCATION = re.compile(r"(.*) \(at line (\d+), column \d+\)", re.S)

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


class TemplateFileError(SourceError, LayoutError):
    pass


def toml_lines(text):
    """Line of each table header and of each key in the template's flat tables"""
    tables, keys = {}, {}
    table = None
    for number, line in enumerate(text.splitlines(), start=1):
        header = TABLE_LINE.match(line)
        if header:
            table = header.group(1)
            tables.setdefault(table, number)
            continue
        key = KEY_LINE.match(line)
        if key and table is not None:
            keys.setdefault((table, key.group(1)), number)
    return tables, keys


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


class Template:
    def __init__(self, path=TEMPLATE, pdk_root=None):
        self.path = Path(path)
        if not self.path.is_file():
            raise TemplateFileError(self.path, None, "row template not found; run python3 -m anquo.template")
        try:
            text = self.path.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise TemplateFileError(self.path, None, f"cannot read ({error})") from None

        # Parse, keeping the line that tomllib names
        try:
            self.data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            message = str(error)
            located = TOML_LOCATION.fullmatch(message)
            if located:
                raise TemplateFileError(self.path, int(located.group(2)), located.group(1)) from None
            raise TemplateFileError(self.path, None, message) from None
        self.tables, self.keys = toml_lines(text)

        self.check_kit(pdk_root)

        # Read the values
        self.grid = self.length("rules", "grid")
        self.rules = {key: self.length("rules", key) for key in self.table("rules") if key != "grid"}
        self.site_width = self.length("site", "width")
        self.height = self.length("site", "height")
        self.site = self.text("site", "name")
        self.rail = self.length("rail", "width")
        self.nwell = (self.length("nwell", "bottom"), self.length("nwell", "top"), self.length("nwell", "overhang"))
        self.psd_tap = self.pair("psd", "tap")
        self.psd_pmos = self.pair("psd", "pmos")
        self.psd_overhang = self.length("psd", "overhang")
        self.tap_vss = self.pair("tap", "vss")
        self.tap_vdd = self.pair("tap", "vdd")
        self.tap_pitch = self.length("tap", "contact_pitch")
        self.tap_offset = self.length("tap", "contact_offset")
        self.edge = {key: self.length("edge", key) for key in self.table("edge")}
        self.layers = {key: self.layer(key) for key in self.table("layers")}

    def rule(self, name):
        return self.rules[name]

    # Kit of the template

    def check_kit(self, pdk_root):
        name = self.text("kit", "name")
        if name != KIT:
            self.fail("kit", "name", f"kit {name} is not {KIT}, the kit the layout generator draws for")
        root = Path(pdk_root or os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)
        if not (root / name).is_dir():
            self.fail("kit", "name", f"kit {name} not found under the PDK root {root}")
        library = self.text("kit", "library")
        if library != LIBRARY:
            self.fail("kit", "library", f"library {library} is not {LIBRARY}, the library the template is read from")
        if not (root / name / "libs.ref" / library).is_dir():
            self.fail("kit", "library", f"library {library} not found in {root / name}")

    # Values with the line of their key

    def fail(self, table, key, reason):
        line = self.keys.get((table, key), self.tables.get(table))
        raise TemplateFileError(self.path, line, reason)

    def table(self, table):
        entries = self.data.get(table)
        if entries is None:
            raise TemplateFileError(self.path, None, f"no [{table}] table")
        if not isinstance(entries, dict):
            self.fail(table, None, f"{table} is not a table")
        return entries

    def value(self, table, key):
        entries = self.table(table)
        if key not in entries:
            self.fail(table, key, f"[{table}] has no key {key}")
        return entries[key]

    def text(self, table, key):
        value = self.value(table, key)
        if not isinstance(value, str):
            self.fail(table, key, f"[{table}] {key} is not a string ({value!r})")
        return value

    def length(self, table, key):
        value = self.value(table, key)
        if not is_number(value):
            self.fail(table, key, f"[{table}] {key} is not a length in um ({value!r})")
        return nm(value)

    def pair(self, table, key):
        value = self.value(table, key)
        if not isinstance(value, list) or len(value) != 2 or not all(is_number(item) for item in value):
            self.fail(table, key, f"[{table}] {key} is not a pair of lengths in um ({value!r})")
        return tuple(nm(item) for item in value)

    def layer(self, key):
        value = self.value("layers", key)
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(item, int) and not isinstance(item, bool) and item >= 0 for item in value)):
            self.fail("layers", key, f"[layers] {key} is not a GDS layer and datatype ({value!r})")
        return tuple(value)


def snap_up(value, grid):
    return -(-value // grid) * grid
