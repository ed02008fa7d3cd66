"""Pin access of the cells' abstracts on the block's Metal2 tracks"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from anquo.errors import SourceError

ROOT = Path(__file__).resolve().parent.parent
TRACKS = Path("platforms", "ihp-sg13g2", "make_tracks.tcl")
SITE_UM = 0.48
WANTED = 2

MAKE_TRACKS = re.compile(r"^make_tracks\s+(\S+)\s+(.*)$")
OPTION = re.compile(r"-(x_offset|x_pitch|y_offset|y_pitch)\s+([0-9.]+)")
COMMENT = re.compile(r"(^|\s)#.*$")
NUMBER = re.compile(r"-?\d+(\.\d*)?")
PIN_STATEMENTS = ("DIRECTION", "USE", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA")


class PinError(SourceError):
    pass


@dataclass(frozen=True)
class Tracks:
    x_offset: float
    x_pitch: float
    y_offset: float
    y_pitch: float


@dataclass(frozen=True)
class Abstract:
    name: str
    size: tuple
    pins: dict


def platform_tracks(flow_home=None):
    home = Path(flow_home or os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    return read_tracks(home / TRACKS, "Metal2")


def read_tracks(path, layer):
    """The track grid of one layer from a platform's make_tracks.tcl"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PinError(path, None, f"cannot read ({error})") from None
    for number, line in enumerate(text.splitlines(), start=1):
        match = MAKE_TRACKS.match(line.strip())
        if not match or match.group(1) != layer:
            continue
        options = dict(OPTION.findall(match.group(2)))
        if set(options) != {"x_offset", "x_pitch", "y_offset", "y_pitch"}:
            raise PinError(path, number, f"make_tracks {layer} lacks an offset or a pitch")
        tracks = Tracks(*(float(options[key]) for key in ("x_offset", "x_pitch", "y_offset", "y_pitch")))
        if tracks.x_pitch <= 0 or tracks.y_pitch <= 0:
            raise PinError(path, number, f"make_tracks {layer} has a pitch of zero")
        return tracks
    raise PinError(path, None, f"no make_tracks line for {layer}")


def read_pins(path):
    """Name, size and the Metal1 rectangles of every signal pin of a one-macro LEF"""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PinError(path, None, f"cannot read ({error})") from None
    reader = LefReader(path)
    for number, line in enumerate(lines, start=1):
        words = COMMENT.sub("", line).split()
        if words:
            reader.statement(number, words, line.strip())
    return reader.finish(len(lines))


@dataclass
class Block:
    kind: str
    name: str
    line: int


@dataclass
class Pin:
    line: int
    use: str = "SIGNAL"
    rects: list = field(default_factory=list)


class LefReader:
    """The statements of a cell abstract that pin access needs, checked as they are read"""

    def __init__(self, path):
        self.path = path
        self.blocks = []
        self.macro = None
        self.size = None
        self.pins = {}
        self.layer = None
        self.library_end = None

    def fail(self, number, reason):
        raise PinError(self.path, number, reason)

    def title(self, block):
        if block.kind == "PORT":
            return f"PORT of PIN {self.blocks[-2].name}"
        return f"{block.kind} {block.name}".strip()

    def unclosed(self, number, before):
        block = self.blocks[-1]
        ending = f" {block.name}" if block.name else ""
        self.fail(block.line, f"{self.title(block)} has no END{ending} before {before} at line {number}")

    def statement(self, number, words, text):
        if self.library_end is not None:
            self.fail(number, f"statement after END LIBRARY at line {self.library_end}: {text}")
        if words[0] == "END":
            self.end(number, words, text)
            return
        kind = self.blocks[-1].kind if self.blocks else None
        if kind is None:
            self.library(number, words, text)
        elif kind == "MACRO":
            self.in_macro(number, words, text)
        elif kind == "PIN":
            self.in_pin(number, words, text)
        else:
            self.in_shapes(number, words, text)

    def library(self, number, words, text):
        if words[0] == "MACRO":
            if len(words) != 2:
                self.fail(number, f"MACRO statement not understood: {text}")
            if self.macro is not None:
                self.fail(number, f"a second MACRO {words[1]}; the file holds one cell,"
                                  f" {self.macro.name} from line {self.macro.line}")
            self.macro = Block("MACRO", words[1], number)
            self.blocks.append(self.macro)
        elif words[-1] != ";":
            self.fail(number, f"statement not understood: {text}")

    def in_macro(self, number, words, text):
        if words[0] == "SIZE":
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                self.fail(number, f"SIZE statement not understood: {text}")
            self.size = (self.number(number, words[1]), self.number(number, words[3]))
        elif words[0] == "PIN":
            if len(words) != 2:
                self.fail(number, f"PIN statement not understood: {text}")
            if words[1] in self.pins:
                self.fail(number, f"a second PIN {words[1]}; the first is at line {self.pins[words[1]].line}")
            self.pins[words[1]] = Pin(number)
            self.blocks.append(Block("PIN", words[1], number))
        elif words == ["OBS"]:
            self.blocks.append(Block("OBS", "", number))
            self.layer = None
        elif words[0] == "MACRO":
            self.unclosed(number, " ".join(words))
        elif words[-1] != ";":
            self.fail(number, f"statement not understood inside MACRO {self.macro.name}: {text}")

    def in_pin(self, number, words, text):
        name = self.blocks[-1].name
        if words == ["PORT"]:
            self.blocks.append(Block("PORT", "", number))
            self.layer = None
        elif words[0] in PIN_STATEMENTS and len(words) == 3 and words[2] == ";":
            if words[0] == "USE":
                self.pins[name].use = words[1]
        elif words[0] in ("PIN", "MACRO"):
            self.unclosed(number, " ".join(words))
        else:
            self.fail(number, f"statement not understood inside PIN {name}: {text}")

    def in_shapes(self, number, words, text):
        block = self.blocks[-1]
        if words[0] == "LAYER":
            if len(words) != 3 or words[2] != ";":
                self.fail(number, f"LAYER statement not understood: {text}")
            self.layer = words[1]
        elif words[0] == "RECT":
            if len(words) != 6 or words[5] != ";":
                self.fail(number, f"RECT line that is not understood: {text}")
            rect = tuple(self.number(number, value) for value in words[1:5])
            if self.layer is None:
                self.fail(number, f"RECT before any LAYER in {self.title(block)}")
            if block.kind == "PORT" and self.layer == "Metal1":
                self.pins[self.blocks[-2].name].rects.append(rect)
        elif words[0] in ("PIN", "MACRO", "PORT", "OBS"):
            self.unclosed(number, " ".join(words))
        elif block.kind == "PORT" or words[-1] != ";":
            self.fail(number, f"statement not understood inside {self.title(block)}: {text}")

    def end(self, number, words, text):
        if len(words) > 2:
            self.fail(number, f"END statement not understood: {text}")
        if words == ["END", "LIBRARY"]:
            if self.blocks:
                self.unclosed(number, "END LIBRARY")
            self.library_end = number
            return
        if not self.blocks:
            self.fail(number, f"{text} outside any MACRO")
        block = self.blocks[-1]
        if block.kind in ("PORT", "OBS"):
            if len(words) != 1:
                self.unclosed(number, text)
        elif len(words) != 2:
            self.fail(number, f"END without a name inside {self.title(block)}")
        elif words[1] != block.name:
            self.fail(number, f"END {words[1]} does not close {self.title(block)} from line {block.line}")
        self.blocks.pop()

    def number(self, number, text):
        if not NUMBER.fullmatch(text):
            self.fail(number, f"'{text}' is not a number")
        return float(text)

    def finish(self, count):
        if self.blocks:
            self.unclosed(count, "the end of the file")
        if self.library_end is None:
            self.fail(count or None, "the file ends without END LIBRARY")
        if self.macro is None:
            self.fail(self.library_end, "no MACRO before END LIBRARY")
        if self.size is None:
            self.fail(self.macro.line, f"MACRO {self.macro.name} has no SIZE")
        pins = {}
        for name, pin in self.pins.items():
            if pin.use in ("POWER", "GROUND"):
                continue
            if not pin.rects:
                self.fail(pin.line, f"pin {name} has no Metal1 shape")
            pins[name] = pin.rects
        if not pins:
            self.fail(self.macro.line, f"MACRO {self.macro.name} has no signal pins")
        return Abstract(self.macro.name, self.size, pins)


def crossings(rects, tracks, shift=0.0, mirror_width=None):
    """Metal2 track crossings inside the pin's rectangles, for the cell placed at x = shift and
    mirrored about its middle when mirror_width is given"""
    found = set()
    for x1, y1, x2, y2 in rects:
        if mirror_width is not None:
            x1, x2 = mirror_width - x2, mirror_width - x1
        x1, x2 = x1 + shift, x2 + shift
        for i in range(int((x1 - tracks.x_offset) // tracks.x_pitch), int((x2 - tracks.x_offset) // tracks.x_pitch) + 2):
            x = tracks.x_offset + i * tracks.x_pitch
            if not x1 - 1e-6 <= x <= x2 + 1e-6:
                continue
            for j in range(int((y1 - tracks.y_offset) // tracks.y_pitch), int((y2 - tracks.y_offset) // tracks.y_pitch) + 2):
                y = tracks.y_offset + j * tracks.y_pitch
                if y1 - 1e-6 <= y <= y2 + 1e-6:
                    found.add((round(x, 4), round(y, 4)))
    return found


def placements(width, tracks):
    """Every phase of the site grid against the Metal2 grid, unmirrored and mirrored"""
    phases = []
    for sites in range(200):
        phase = round((sites * SITE_UM) % tracks.x_pitch, 4)
        if phase in (value for value, _ in phases):
            break
        phases.append((phase, sites))
    return [(sites * SITE_UM, mirror) for _, sites in phases for mirror in (None, width)]


def least_access(abstract, tracks):
    """For each signal pin, the fewest track crossings over every placement of the cell"""
    width = abstract.size[0]
    return {name: min(len(crossings(rects, tracks, shift, mirror)) for shift, mirror in placements(width, tracks))
            for name, rects in abstract.pins.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.pins",
                                     description="Count the Metal2 track crossings of each pin of the cells' LEF.")
    parser.add_argument("lefs", nargs="*", type=Path)
    arguments = parser.parse_args(argv)
    lefs = arguments.lefs or sorted((ROOT / "cells").glob("*/*.lef"))
    try:
        tracks = platform_tracks()
        short = 0
        for lef in lefs:
            abstract = read_pins(lef)
            for name, count in least_access(abstract, tracks).items():
                state = "ok" if count >= WANTED else "SHORT"
                short += count < WANTED
                print(f"pins: {abstract.name} {name}: {count} crossings at worst placement ({state})")
    except PinError as error:
        print(f"pins: {error}", file=sys.stderr)
        return 1
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
