"""Push-out of a high CLK pulse against how the trial set its stored bit"""

import argparse
from dataclasses import replace
from pathlib import Path

from anquo import constraints
from anquo.constraints import REFERENCE_NS, SETUP_RAMP_NS, Point, PulseWidth, Runner, Trial, pulse, ramp, wave
from anquo.crosscheck import CORNERS, EXTRACTED

ROOT = Path(__file__).resolve().parent.parent.parent
REPORT = Path(__file__).with_suffix(".txt")
OFFSETS_NS = (0.3737, 0.3924, 0.42, 0.45, 0.5, 0.524, 0.55)


def from_dc(arc, point, offset, vdd):
    """The stored bit from the DC point with CLK low, D reversed while CLK stays low"""
    half = arc.half(point)
    edge = 2 * half
    edge_ramp = ramp(point.clock_slew)
    bit = point.case
    clock = pulse(0, edge - offset, offset, edge_ramp, vdd)
    data = wave(bit, [(half, 1 - bit, SETUP_RAMP_NS)], vdd)
    return Trial({"CLK": clock, "D": data}, edge + edge_ramp / 2 + REFERENCE_NS, edge - half / 2, edge, 1 - bit,
                 "rise" if bit == 0 else "fall")


def from_wake(arc, point, offset, vdd):
    """The stored bit captured by SLEEP falling while CLK is low, D reversed 2 ns later and the
    pulse 2 ns after that, as in the deck of signoff's arcs check"""
    edge_ramp = ramp(point.clock_slew)
    bit = point.case
    edge = 6.03 + offset
    clock = pulse(0, edge - offset, offset, edge_ramp, vdd)
    data = wave(bit, [(4.0, 1 - bit, SETUP_RAMP_NS)], vdd)
    sleep = wave(1, [(2.0, 0, SETUP_RAMP_NS)], vdd)
    return Trial({"CLK": clock, "D": data, "SLEEP": sleep}, edge + edge_ramp / 2 + REFERENCE_NS, 5.5, edge, 1 - bit,
                 "rise" if bit == 0 else "fall")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the push-out of a CLK pulse by how the bit was stored.")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "pulse_start")
    arguments = parser.parse_args(argv)

    cell, pins = "ANQ_GDFF_1", ("CLK", "D", "SLEEP")
    arc = PulseWidth(cell, pins, True)
    point = Point(constraints.CONSTRAINT_SLEWS_NS[0], constraints.CONSTRAINT_SLEWS_NS[0], 1)
    vdd = CORNERS[arguments.corner][1]
    starts = {"from the DC point with CLK low": lambda *values: from_dc(arc, *values),
              "after a first capture with CLK high at the start, as the characteriser": arc.trial,
              "after a capture by a wake while CLK is low, as signoff's arcs check": lambda *values: from_wake(arc, *values)}
    lines = [f"Written by python3 benches/characterise/pulse_start.py: the push-out of a high CLK pulse of {cell}"
             f" at {arguments.corner}, a stored 1 and D at 0, slews of 18.6 ps, against a pulse of"
             f" {arc.reference(point):.3g} ns; an empty push-out is no capture",
             "start, " + ", ".join(f"{offset * 1e3:.1f} ps" for offset in OFFSETS_NS)]
    for number, (name, make) in enumerate(starts.items()):
        offsets = OFFSETS_NS + (arc.reference(point),)
        trials = [replace(make(point, offset, vdd), point=point, offset=offset) for offset in offsets]
        print(f"pulse start: {name}", flush=True)
        values = Runner(cell, pins, arguments.corner, EXTRACTED / f"{cell}.spice",
                        arguments.build / f"start{number}")("pulse width", trials, "offsets")
        reference = values[(len(offsets) - 1, "delay")]
        cells = [f"{(values[(index, 'delay')] / reference - 1) * 100:.2f} %" if values[(index, "delay")] > 0 else ""
                 for index in range(len(OFFSETS_NS))]
        lines.append(", ".join([name] + cells))
        print(f"pulse start: {lines[-1]}", flush=True)
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"pulse start: wrote {REPORT}")


if __name__ == "__main__":
    main()
