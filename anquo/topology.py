"""Transistor topology tables"""

import argparse
import re
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from anquo.errors import SourceError

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DEVICE_TYPES = (NMOS, PMOS)

# SG13G2 Act.a, Gat.a and manufacturing grid
MIN_WIDTH_NM = 150
MIN_LENGTH_NM = 130
GRID_NM = 5

HEADER_KEYWORDS = ("cell", "inputs", "outputs", "supplies")
DEVICE_FIELDS = ("name", "type", "drain", "gate", "source", "bulk", "w", "l", "nf")

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
DECIMAL_NUMBER = re.compile(r"[0-9]+(\.[0-9]+)?")
INTEGER = re.compile(r"[0-9]+")


class TopologyError(SourceError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    drain: str
    gate: str
    source: str
    bulk: str
    w_nm: int
    l_nm: int
    nf: int
    line: int

    @property
    def w(self):
        return self.w_nm / 1000

    @property
    def l(self):
        return self.l_nm / 1000

    @property
    def is_pmos(self):
        return self.type == PMOS

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    power: str
    ground: str
    devices: tuple
    path: Path
    line: int = 0

    @property
    def ports(self):
        return (*self.inputs, *self.outputs, self.power, self.ground)

    def nets(self):
        names = dict.fromkeys(self.ports)
        for device in self.devices:
            names.update(dict.fromkeys(device.terminals))
        return tuple(names)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name} has no device {name}")


class _Reader:
    def __init__(self, path):
        self.path = Path(path)
        self.headers = {}
        self.header_lines = {}
        self.devices = []
        self.last_line = 0

    def fail(self, line, reason):
        raise TopologyError(self.path, line, reason)

    def read(self):
        try:
            text = self.path.read_text(encoding="utf-8")
        except FileNotFoundError:
            raise TopologyError(self.path, None, "topology file not found") from None
        except (OSError, UnicodeDecodeError) as error:
            raise TopologyError(self.path, None, f"cannot read topology file ({error})") from None

        for number, text_line in enumerate(text.splitlines(), start=1):
            self.last_line = number
            fields = text_line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] in HEADER_KEYWORDS:
                self.read_header(number, fields)
            else:
                self.read_device(number, fields)

        if not self.devices:
            self.require_headers(max(self.last_line, 1))
            self.fail(max(self.last_line, 1), "no device lines")
        return self.finish()

    def read_header(self, number, fields):
        keyword, names = fields[0], fields[1:]
        if self.devices:
            self.fail(number, f"header keyword '{keyword}' after the first device")
        if keyword in self.headers:
            first = self.header_lines[keyword]
            self.fail(number, f"'{keyword}' given twice, first on line {first}")

        # Check the name count
        if keyword == "cell" and len(names) != 1:
            self.fail(number, f"'cell' takes one name, found {len(names)}")
        if keyword in ("inputs", "outputs") and not names:
            self.fail(number, f"'{keyword}' needs at least one name")
        if keyword == "supplies" and len(names) != 2:
            self.fail(number, f"'supplies' takes two names (power, ground), found {len(names)}")

        for name in names:
            self.check_identifier(number, name)

        # Reject ports declared twice
        if keyword != "cell":
            declared = {}
            for other in ("inputs", "outputs", "supplies"):
                for name in self.headers.get(other, ()):
                    declared[name] = other
            for name in names:
                if name in declared:
                    self.fail(number, f"port {name} already declared in '{declared[name]}'")
                declared[name] = keyword

        self.headers[keyword] = tuple(names)
        self.header_lines[keyword] = number

    def require_headers(self, number):
        missing = [keyword for keyword in HEADER_KEYWORDS if keyword not in self.headers]
        if missing:
            listed = ", ".join(f"'{keyword}'" for keyword in missing)
            self.fail(number, f"missing header {listed}")

    def read_device(self, number, fields):
        if len(fields) != len(DEVICE_FIELDS):
            self.fail(number, f"device line has {len(fields)} fields, expected"
                              f" {len(DEVICE_FIELDS)} ({' '.join(DEVICE_FIELDS)})")
        if not self.devices:
            self.require_headers(number)
        name, type_, drain, gate, source, bulk, w_text, l_text, nf_text = fields

        # Check names
        self.check_identifier(number, name)
        if name[0] not in "Mm":
            self.fail(number, f"device name {name} must begin with M, as CDL reads it as a MOSFET")
        for device in self.devices:
            if device.name == name:
                self.fail(number, f"device {name} already defined on line {device.line}")
        for net in (drain, gate, source, bulk):
            self.check_identifier(number, net)
        for terminal, net in (("drain", drain), ("source", source)):
            if net in self.headers["inputs"]:
                self.fail(number, f"input {net} is on the {terminal} of {name},"
                                  " but inputs may drive gates only")

        # Check type and bulk
        if type_ not in DEVICE_TYPES:
            self.fail(number, f"unknown device type {type_}, expected {' or '.join(DEVICE_TYPES)}")
        power, ground = self.headers["supplies"]
        expected_bulk = power if type_ == PMOS else ground
        if bulk != expected_bulk:
            self.fail(number, f"{type_} bulk is {bulk}, must be {expected_bulk}")

        # Check sizes
        w_nm = self.micrometres_to_nm(number, "w", w_text)
        l_nm = self.micrometres_to_nm(number, "l", l_text)
        if w_nm < MIN_WIDTH_NM:
            self.fail(number, f"w {w_text} is below the Act.a minimum of"
                              f" {MIN_WIDTH_NM / 1000:.2f} um")
        if l_nm < MIN_LENGTH_NM:
            self.fail(number, f"l {l_text} is below the Gat.a minimum of"
                              f" {MIN_LENGTH_NM / 1000:.2f} um")
        if not INTEGER.fullmatch(nf_text) or int(nf_text) < 1:
            self.fail(number, f"nf {nf_text} is not a positive integer")

        self.devices.append(Device(name, type_, drain, gate, source, bulk,
                                   w_nm, l_nm, int(nf_text), number))

    def micrometres_to_nm(self, number, field, text):
        if not DECIMAL_NUMBER.fullmatch(text):
            self.fail(number, f"{field} {text} is not a decimal number of micrometres")
        nanometres = Decimal(text) * 1000
        if nanometres % GRID_NM != 0:
            self.fail(number, f"{field} {text} is off the {GRID_NM} nm grid")
        return int(nanometres)

    def check_identifier(self, number, name):
        if not IDENTIFIER.fullmatch(name):
            self.fail(number, f"{name} is not a valid name")

    def finish(self):
        inputs = self.headers["inputs"]
        power, ground = self.headers["supplies"]

        # Check port use
        gates = {device.gate for device in self.devices}
        for port in inputs:
            if port not in gates:
                self.fail(self.header_lines["inputs"], f"input {port} drives no gate")
        used = set()
        for device in self.devices:
            used.update(device.terminals)
        for keyword in ("outputs", "supplies"):
            for port in self.headers[keyword]:
                if port not in used:
                    self.fail(self.header_lines[keyword], f"port {port} is on no device terminal")

        # Check that every gate is driven
        driven = set(self.headers["inputs"]) | set(self.headers["outputs"]) | {power, ground}
        for device in self.devices:
            driven.update((device.drain, device.source))
        for device in self.devices:
            if device.gate not in driven:
                self.fail(device.line, f"{device.name} has its gate on {device.gate},"
                                       " which no port, drain or source drives")

        return Cell(self.headers["cell"][0], inputs, self.headers["outputs"], power, ground,
                    tuple(self.devices), self.path, self.header_lines["cell"])


def read_topology(path):
    return _Reader(path).read()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.topology",
                                     description="Check topology tables.")
    parser.add_argument("files", nargs="+", metavar="FILE", help="topology table")
    arguments = parser.parse_args(argv)

    for file in arguments.files:
        try:
            cell = read_topology(file)
        except TopologyError as error:
            print(error, file=sys.stderr)
            return 1
        print(f"{file}: cell {cell.name}, {len(cell.devices)} devices,"
              f" ports {' '.join(cell.ports)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
