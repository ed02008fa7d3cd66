"""Data patterns of the activity study"""

import re
from dataclasses import dataclass
from pathlib import Path

from anquo.errors import SourceError

PATTERN_BITS = 16

NAME = re.compile(r"[a-z][a-z0-9]*")
BITS = re.compile(r"[01]+")


class PatternError(SourceError):
    pass


@dataclass(frozen=True)
class Pattern:
    name: str
    bits: str
    line: int

    def bit(self, cycle):
        """The bit captured in a cycle, with cycle 0 the settling cycle and the pattern repeating"""
        return int(self.bits[(cycle - 1) % len(self.bits)])

    @property
    def changes(self):
        return sum(self.bit(cycle) != self.bit(cycle - 1) for cycle in range(1, len(self.bits) + 1))


def read_patterns(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PatternError(path, None, "pattern file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PatternError(path, None, f"cannot read pattern file ({error})") from None

    patterns = []
    names = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise PatternError(path, number, f"expected a name and {PATTERN_BITS} bits,"
                               f" found {len(fields)} fields")
        name, bits = fields
        if not NAME.fullmatch(name):
            raise PatternError(path, number, f"pattern name '{name}' is not lower-case letters and digits")
        if name in names:
            raise PatternError(path, number, f"pattern {name} given twice, first on line {names[name]}")
        if not BITS.fullmatch(bits):
            raise PatternError(path, number, f"pattern {name} holds characters other than 0 and 1")
        if len(bits) != PATTERN_BITS:
            raise PatternError(path, number, f"pattern {name} has {len(bits)} bits, not {PATTERN_BITS}")
        names[name] = number
        patterns.append(Pattern(name, bits, number))

    if not patterns:
        raise PatternError(path, None, "no patterns")
    return patterns
