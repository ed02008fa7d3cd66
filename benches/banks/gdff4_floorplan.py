"""ANQ_GDFF4_1 floorplan"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELL = "ANQ_GDFF4_1"
BITS = 4

GAP = ("gap",)
GAPS2 = ("gap", "gap")
GAPS3 = ("gap", "gap", "gap")
SPACES2 = ("space", "space")

# Each entry is a device column (pmos, nmos) and the free columns after it.
# The gating network (MP3, MN3, MP4, MN4) takes three gaps between its columns,
# because with two the router still had clashes on CKB and GCKB after 1000 passes.
STAGE = [
    ("MP1A", "MN1A", ()), (None, "MN14A", GAP), (None, "MN14B", ()), ("MP1B", "MN1B", GAP),
    ("MP1C", "MN1C", ()), (None, "MN14C", GAP), (None, "MN14D", ()), ("MP1D", "MN1D", GAP),
    ("MP2", "MN2", GAPS2),
    ("MP4", "MN4", GAPS3),
    ("MP3A", "MN3A", GAPS3), ("MP3B", "MN3B", GAPS3), ("MP3C", "MN3C", GAPS3), ("MP3D", "MN3D", GAPS2),
    ("MP5A", "MN5A", ()), ("MP5B", "MN5B", ()), ("MP5C", "MN5C", ()), ("MP5D", "MN5D", GAP),
]

# One bit in ANQ_GDFF_1's column order; the last entry's free columns separate two bits.
# Two spaces keep a shared diffusion and put its contact two slots from both gates.
BIT = [
    ("MP6", "MN6", GAP), ("MP7", "MN7", GAP), ("MP8", "MN8", GAP), ("MP9A", "MN9A", GAPS2),
    ("MP9B", "MN9B", GAPS2), ("MP12", None, SPACES2), ("MP11", "MN11", SPACES2), ("MP10", "MN10", SPACES2),
    ("MP13", "MN13", GAP),
]


def columns():
    entries = list(STAGE)
    for bit in range(BITS):
        entries += [(pmos and f"{pmos}_{bit}", nmos and f"{nmos}_{bit}", free) for pmos, nmos, free in BIT]
    pmos, nmos, _ = entries[-1]
    entries[-1] = (pmos, nmos, ())
    return entries


def floorplan_text():
    lines = [f"# {CELL} floorplan, written by python3 benches/banks/gdff4_floorplan.py; do not edit",
             f"cell {CELL}"]
    for pmos, nmos, free in columns():
        lines.append(f"column {pmos or '-'} {nmos or '-'}")
        lines += free
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Write the floorplan of {CELL}.")
    parser.add_argument("--out", type=Path, default=ROOT / "cells" / CELL / f"{CELL}.floorplan")
    arguments = parser.parse_args(argv)

    # write the floorplan
    text = floorplan_text()
    arguments.out.write_text(text)
    devices = sum(bool(pmos) + bool(nmos) for pmos, nmos, _ in columns())
    print(f"gdff4_floorplan: wrote {arguments.out} with {devices} devices in {len(columns())} columns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
