"""Cells, corners and grids of the library's Liberty"""

import re
from pathlib import Path

from liberty.types import EscapedString

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "characterise"

# Index points within the kit's ranges: input slews from 20 to 80 % (ns) and loads (pF)
SLEWS_NS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.0648, 0.18, 0.3)

LIBRARIES = {"tt": "anquo_tt_1p20V_25C", "ss": "anquo_ss_1p08V_125C"}
LIBRARY_CORNERS = tuple(LIBRARIES)

# The pins of each cell, the inputs that clock a capture on their falling edge, and the data
# input and output of each bit
CELLS = {
    "ANQ_GDFF_1": {"inputs": ("CLK", "D", "SLEEP"), "clocks": ("CLK", "SLEEP"),
                   "clocked_on": "!CLK & !SLEEP", "bits": (("D", "Q"),)},
    "ANQ_TGFF_1": {"inputs": ("CLK", "D"), "clocks": ("CLK",), "clocked_on": "!CLK", "bits": (("D", "Q"),)},
    "ANQ_GDFF2_1": {"inputs": ("CLK", "D0", "D1", "SLEEP"), "clocks": ("CLK", "SLEEP"),
                    "clocked_on": "!CLK & !SLEEP", "bits": (("D0", "Q0"), ("D1", "Q1"))},
    "ANQ_GDFF4_1": {"inputs": ("CLK", "D0", "D1", "D2", "D3", "SLEEP"), "clocks": ("CLK", "SLEEP"),
                    "clocked_on": "!CLK & !SLEEP",
                    "bits": (("D0", "Q0"), ("D1", "Q1"), ("D2", "Q2"), ("D3", "Q3"))},
}

# The cells that the characteriser and the Verilog writer build today
CHARACTERISED = ("ANQ_GDFF_1", "ANQ_TGFF_1", "ANQ_GDFF2_1")


TRIAL = re.compile(r"^trial (\d+) (\w+) = (\S+)$")


class CharacteriseError(Exception):
    pass


def read_trials(text, count, names):
    """Values of every trial by name; a missing, doubled or garbled trial line is an error"""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = TRIAL.match(line.strip())
        if not match:
            if line.strip().startswith("trial "):
                raise CharacteriseError(f"line {number} of the ngspice output is not understood: {line.strip()}")
            continue
        index, name, word = int(match.group(1)), match.group(2), match.group(3)
        try:
            value = float(word)
        except ValueError:
            raise CharacteriseError(f"trial {index}: {name} is '{word}', not a number") from None
        if (index, name) in values:
            raise CharacteriseError(f"trial {index}: {name} given twice")
        values[(index, name)] = value
    missing = [(index, name) for index in range(count) for name in names if (index, name) not in values]
    if missing:
        index, name = missing[0]
        raise CharacteriseError(f"the ngspice output has no {name} for trial {index}"
                                f" ({len(missing)} values missing in all)")
    return values


def text_list(values):
    return EscapedString(", ".join(f"{value:g}" for value in values))
