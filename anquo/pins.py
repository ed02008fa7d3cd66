"""Pin access of the cells' abstracts on the block's Metal2 tracks"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TRACKS = Path("platforms", "ihp-sg13g2", "make_tracks.tcl")
SITE_UM = 0.48
WANTED = 2

MAKE_TRACKS = re.compile(r"^make_tracks\s+(\S+)\s+(.*)$")
OPTION = re.compile(r"-(x_offset|x_pitch|y_offset|y_pitch)\s+([0-9.]+)")


class PinError(Exception):
    pass


@dataclass(frozen=True)
class Tracks:
    x_offset: float
    x_pitch: float
    y_offset: float
    y_pitch: float


def platform_tracks(flow_home=None):
    home = Path(flow_home or os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    return read_tracks(home / TRACKS, "Metal2")


def read_tracks(path, layer):
    """The track grid of one layer from a platform's make_tracks.tcl"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PinError(f"{path}: cannot read ({error})") from None
    for number, line in enumerate(text.splitlines(), start=1):
        match = MAKE_TRACKS.match(line.strip())
        if not match or match.group(1) != layer:
            continue
        options = dict(OPTION.findall(match.group(2)))
        if set(options) != {"x_offset", "x_pitch", "y_offset", "y_pitch"}:
            raise PinError(f"{path}:{number}: make_tracks {layer} lacks an offset or a pitch")
        tracks = Tracks(*(float(options[key]) for key in ("x_offset", "x_pitch", "y_offset", "y_pitch")))
        if tracks.x_pitch <= 0 or tracks.y_pitch <= 0:
            raise PinError(f"{path}:{number}: make_tracks {layer} has a pitch of zero")
        return tracks
    raise PinError(f"{path}: no make_tracks line for {layer}")


def read_pins(path):
    """Size and the Metal1 rectangles of every signal pin of a LEF macro"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PinError(f"{path}: cannot read ({error})") from None
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not size:
        raise PinError(f"{path}: no SIZE line")
    pins = {}
    for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        name, body = pin.group(1), pin.group(2)
        if re.search(r"^\s*USE\s+(POWER|GROUND)\s*;", body, re.M):
            continue
        rects = []
        layer = None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                if len(words) != 6 or words[5] != ";":
                    raise PinError(f"{path}: pin {name} has a RECT line that is not understood: {line.strip()}")
                if layer == "Metal1":
                    rects.append(tuple(float(value) for value in words[1:5]))
        if not rects:
            raise PinError(f"{path}: pin {name} has no Metal1 shape")
        pins[name] = rects
    if not pins:
        raise PinError(f"{path}: no signal pins")
    return (float(size.group(1)), float(size.group(2))), pins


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


def least_access(path, tracks):
    """For each signal pin, the fewest track crossings over every placement of the cell"""
    (width, _), pins = read_pins(path)
    return {name: min(len(crossings(rects, tracks, shift, mirror)) for shift, mirror in placements(width, tracks))
            for name, rects in pins.items()}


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
            for name, count in least_access(lef, tracks).items():
                state = "ok" if count >= WANTED else "SHORT"
                short += count < WANTED
                print(f"pins: {lef.stem} {name}: {count} crossings at worst placement ({state})")
    except PinError as error:
        print(f"pins: {error}", file=sys.stderr)
        return 1
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
