"""Cell floorplans"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from anquo.errors import SourceError

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NUMBER = re.compile(r"[0-9]+")


class FloorplanError(SourceError):
    pass


@dataclass(frozen=True)
class Column:
    pmos: str | None
    nmos: str | None
    line: int


@dataclass(frozen=True)
class Gap:
    line: int


@dataclass(frozen=True)
class Space:
    line: int


@dataclass
class Floorplan:
    cell: str
    columns: list
    tracks: dict = field(default_factory=dict)
    width_sites: int | None = None
    path: Path | None = None
    line: int = 0

    def devices(self):
        names = []
        for column in self.columns:
            if isinstance(column, Column):
                names += [name for name in (column.pmos, column.nmos) if name]
        return names


def read_floorplan(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(path, None, "floorplan file not found")

    name = None
    name_line = 0
    columns = []
    tracks = {}
    width = None
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        keyword = fields[0]

        # header
        if keyword == "cell":
            if name is not None:
                raise FloorplanError(path, number, "cell given twice")
            if len(fields) != 2:
                raise FloorplanError(path, number, "cell takes one name")
            name = fields[1]
            name_line = number
            continue
        if name is None:
            raise FloorplanError(path, number, "the first line must be 'cell NAME'")

        # device columns
        if keyword == "column":
            if len(fields) != 3:
                raise FloorplanError(path, number, "column takes a pmos and an nmos device, '-' for none")
            pmos, nmos = (None if item == "-" else item for item in fields[1:])
            if pmos is None and nmos is None:
                raise FloorplanError(path, number, "column holds no device; use 'gap'")
            columns.append(Column(pmos, nmos, number))
        elif keyword in ("gap", "space"):
            if len(fields) != 1:
                raise FloorplanError(path, number, f"{keyword} takes no arguments")
            columns.append(Gap(number) if keyword == "gap" else Space(number))

        # routing hints
        elif keyword == "track":
            if len(fields) != 3 or not IDENTIFIER.fullmatch(fields[1]) or not NUMBER.fullmatch(fields[2]):
                raise FloorplanError(path, number, "track takes a net and a track number")
            if fields[1] in tracks:
                raise FloorplanError(path, number, f"track of {fields[1]} given twice")
            tracks[fields[1]] = (int(fields[2]), number)
        elif keyword == "width":
            if len(fields) != 2 or not NUMBER.fullmatch(fields[1]) or int(fields[1]) < 1:
                raise FloorplanError(path, number, "width takes a number of sites")
            width = int(fields[1])
        else:
            raise FloorplanError(path, number, f"unknown keyword '{keyword}'")

    if name is None:
        raise FloorplanError(path, None, "no 'cell' line")
    if not any(isinstance(column, Column) for column in columns):
        raise FloorplanError(path, None, "no device columns")
    plan = Floorplan(name, columns, tracks, width, path, name_line)
    if cell is not None:
        check_against(path, plan, cell)
    return plan


def check_against(path, plan, cell):
    """Match the floorplan's devices and nets with the topology table"""
    if plan.cell != cell.name:
        raise FloorplanError(path, plan.line, f"floorplan is for {plan.cell}, topology for {cell.name}")

    seen = {}
    for column in plan.columns:
        if not isinstance(column, Column):
            continue
        for name, want_pmos in ((column.pmos, True), (column.nmos, False)):
            if name is None:
                continue
            if name in seen:
                raise FloorplanError(path, column.line, f"{name} placed twice (also line {seen[name]})")
            seen[name] = column.line
            try:
                device = cell.device(name)
            except KeyError:
                raise FloorplanError(path, column.line, f"{name} is not in the topology table") from None
            if device.is_pmos != want_pmos:
                side = "pmos" if want_pmos else "nmos"
                raise FloorplanError(path, column.line, f"{name} stands in the {side} strip")
            if device.nf != 1:
                raise FloorplanError(path, column.line, f"{name} has nf={device.nf}; draw fingers as devices")

    missing = [device.name for device in cell.devices if device.name not in seen]
    if missing:
        raise FloorplanError(path, None, f"devices not placed: {' '.join(missing)}")

    nets = set(cell.nets())
    for net, (_, line) in plan.tracks.items():
        if net not in nets:
            raise FloorplanError(path, line, f"track for unknown net {net}")
