"""Push-out of the hold of D against its offset"""

import argparse
from dataclasses import replace
from pathlib import Path

from anquo import constraints
from anquo.crosscheck import CORNERS, EXTRACTED

ROOT = Path(__file__).resolve().parent.parent.parent
OFFSETS_NS = (0.08, 0.117, 0.14, 0.16, 0.18, 0.205, 0.3, 1.5)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the clock-to-Q push-out of a hold of D by offset.")
    parser.add_argument("--cell", default="ANQ_TGFF_1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--d-slew", type=float, default=0.0186)
    parser.add_argument("--clock-slew", type=float, default=0.51636)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "hold_push_out")
    arguments = parser.parse_args(argv)

    pins = ("CLK", "D", "SLEEP") if arguments.cell == "ANQ_GDFF_1" else ("CLK", "D")
    arc = constraints.DataHold(arguments.cell, pins)
    vdd = CORNERS[arguments.corner][1]
    netlist = EXTRACTED / f"{arguments.cell}.spice"
    for case in ("rise", "fall"):
        point = constraints.Point(arguments.d_slew, arguments.clock_slew, case)
        trials = [replace(arc.trial(point, offset, vdd), point=point, offset=offset) for offset in OFFSETS_NS]
        print(f"hold: {arguments.cell} {arguments.corner}, D {case} after CLK, {len(trials)} offsets", flush=True)
        values = constraints.run_trials(arc, arguments.corner, netlist, trials, arguments.build / case)

        # The last offset is the reference, far from the limit
        reference = values[(len(trials) - 1, "delay")]
        for index, offset in enumerate(OFFSETS_NS):
            delay = values[(index, "delay")]
            state = f"{(delay / reference - 1) * 100:6.2f} %" if delay > 0 else "  not captured"
            print(f"hold: {offset * 1e3:6.1f} ps  clock-to-Q {max(delay, 0) * 1e12:7.2f} ps  {state}")


if __name__ == "__main__":
    main()
