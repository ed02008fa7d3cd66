"""Figures of the power benches"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from anquo.benches import BenchError, PATTERNS, plan_named
from anquo.errors import SourceError

MEASURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)")

# A stored bit must sit within this share of VDD of its rail
BIT_MARGIN = 0.1


class ReportError(Exception):
    pass


def read_measures(path):
    """The measures of an ngspice log, by name; a measure that failed or does not parse is an error"""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise ReportError(f"{path}: cannot read the ngspice log ({error})") from None

    measures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = MEASURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ReportError(f"{path}:{number}: measure {name} is '{word}', not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: measure {name} is {word}")
        if name in measures and measures[name] != value:
            raise ReportError(f"{path}:{number}: measure {name} given twice with different values")
        measures[name] = value
    if not measures:
        raise ReportError(f"{path}: no measures in the ngspice log")
    return measures


def measure(measures, name):
    if name not in measures:
        raise ReportError(f"the ngspice log has no measure {name}")
    return measures[name]


def flop_power(plan, measures, vdd, flop_name, window):
    """Power in W of a flop over a window: its own VDD, and each input pin's driver less the unloaded one"""
    flop = plan.flop(flop_name)

    # A supply source's current is negative while it delivers power
    def drawn(name):
        return -vdd * measure(measures, name)

    own = drawn(f"i_{flop.name}_{window}_vdd")
    pins = {}
    for pin, wave in flop.inputs.items():
        pins[pin] = drawn(f"i_{flop.name}_{window}_{pin.lower()}") - drawn(f"i_ref_{wave}_{window}")
    return {"vdd": own, "pins": pins, "total": own + sum(pins.values())}


def check_bits(plan, measures, vdd):
    """Every flop holds the bit of its last cycle; returns the number of checks"""
    count = 0
    for flop in plan.flops:
        for window, _, bit in flop.checks:
            level = measure(measures, f"q_{flop.name}_{window}")
            if bit == 1 and level < (1 - BIT_MARGIN) * vdd:
                raise ReportError(f"{flop.name} ({flop.cell}) holds Q = {level:.3f} V at the end of"
                                  f" the {window} window, where it must store 1")
            if bit == 0 and level > BIT_MARGIN * vdd:
                raise ReportError(f"{flop.name} ({flop.cell}) holds Q = {level:.3f} V at the end of"
                                  f" the {window} window, where it must store 0")
            count += 1
    return count


def positive(value, what):
    if not value > 0:
        raise ReportError(f"{what} is {value:.4g} W, so no ratio can be taken against it")
    return value


def figure_value(plan, measures, vdd, figure):
    """The greatest value over a figure's terms, which is the worse case for every kind here"""
    values = []
    for term in figure.terms:
        if figure.kind in ("ratio", "vdd_ratio"):
            (numerator, window), (denominator, other) = term
            part = "total" if figure.kind == "ratio" else "vdd"
            top = flop_power(plan, measures, vdd, numerator, window)[part]
            bottom = flop_power(plan, measures, vdd, denominator, other)[part]
            values.append(top / positive(bottom, f"the power of {denominator} in the {other} window"))
            continue
        name, window = term
        power = flop_power(plan, measures, vdd, name, window)
        if figure.kind == "power":
            values.append(power["total"] * 1e6)
        elif figure.kind == "vdd":
            values.append(power["vdd"] * 1e6)
        elif figure.kind.startswith("pin:"):
            values.append(power["pins"][figure.kind[4:]] * 1e6)
        else:
            raise ReportError(f"figure {figure.name} has an unknown kind {figure.kind}")
    if not values:
        raise ReportError(f"figure {figure.name} has no terms")
    return max(values)


def figures(plan, measures, vdd):
    check_bits(plan, measures, vdd)
    return [(figure.name, figure_value(plan, measures, vdd, figure)) for figure in plan.figures]


def supply(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"the supply voltage '{text}' is not a number") from None
    if not value > 0:
        raise ReportError(f"the supply voltage {value} is not positive")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.power",
                                     description="Print the figures of a power bench from its ngspice log.")
    parser.add_argument("bench", help="idle_gdff_1 or activity")
    parser.add_argument("--log", type=Path, metavar="FILE",
                        help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--vdd", metavar="VOLTS", help="supply voltage (default: $SIGNOFF_VDD)")
    parser.add_argument("--patterns", type=Path, default=PATTERNS, metavar="FILE")
    arguments = parser.parse_args(argv)

    try:
        log = arguments.log
        if log is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise ReportError("no --log given and SIGNOFF_DIR is not set")
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        vdd = supply(arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD"))
        plan = plan_named(arguments.bench, arguments.patterns)
        measures = read_measures(log)
        print(f"power: {arguments.bench}, {len(plan.flops)} cells, reading {log}")
        values = figures(plan, measures, vdd)
    except (ReportError, BenchError, SourceError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    print(f"power: every cell holds its last bit; {len(values)} figures follow")
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
