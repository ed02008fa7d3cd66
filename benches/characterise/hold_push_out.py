"""Push-out of the hold of D against its offset"""

import argparse
from dataclasses import replace
from pathlib import Path

from anquo import constraints
from anquo.crosscheck import CORNERS, EXTRACTED

ROOT = Path(__file__).resolve().parent.parent.parent
REPORT = Path(__file__).with_suffix(".txt")
OFFSETS_NS = (0.0, 0.02, 0.08, 0.117, 0.14, 0.15, 0.155, 0.16, 0.1623, 0.165, 0.17, 0.18, 0.205, 0.232, 0.3, 1.5)

# The characteriser's maximum step without and with its breakpoints near the judged edge, and a
# fine maximum step that the second must agree with at the bump
VARIANTS = (("plain", constraints.STEP_PS, False), ("breakpoints", constraints.STEP_PS, True), ("fine", 2, False))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the clock-to-Q push-out of a hold of D by offset.")
    parser.add_argument("--cell", default="ANQ_TGFF_1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--d-slew", type=float, default=0.0186)
    parser.add_argument("--clock-slew", type=float, default=0.51636)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "hold_push_out")
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)

    pins = ("CLK", "D", "SLEEP") if arguments.cell == "ANQ_GDFF_1" else ("CLK", "D")
    arc = constraints.DataHold(arguments.cell, pins)
    vdd = CORNERS[arguments.corner][1]
    netlist = EXTRACTED / f"{arguments.cell}.spice"
    lines = [f"Written by python3 benches/characterise/hold_push_out.py: the hold of D of {arguments.cell} at"
             f" {arguments.corner}, D slew {arguments.d_slew} ns, CLK slew {arguments.clock_slew} ns, push-out"
             f" against the last offset at a {constraints.STEP_PS} ps maximum step, plain and with a breakpoint"
             f" every {constraints.FINE_PS} ps from {constraints.FINE_WINDOW[0]} to {constraints.FINE_WINDOW[1]}"
             f" times clock-to-Q after the edge, and at a 2 ps maximum step",
             "case, offset ps, then clock-to-Q ps and push-out % plain, with breakpoints and fine,"
             " then the push-out with breakpoints less the fine one in %"]
    for case in ("rise", "fall"):
        point = constraints.Point(arguments.d_slew, arguments.clock_slew, case)
        trials = [replace(arc.trial(point, offset, vdd), point=point, offset=offset) for offset in OFFSETS_NS]
        print(f"hold: {arguments.cell} {arguments.corner}, D {case} after CLK, {len(trials)} offsets", flush=True)
        columns = []
        reference = None
        for name, step, breakpoints in VARIANTS:
            chosen = trials
            if breakpoints:
                chosen = [replace(trial, fine=tuple(trial.edge + share * reference * 1e9
                                                    for share in constraints.FINE_WINDOW)) for trial in trials]
            runner = constraints.Runner(arguments.cell, pins, arguments.corner, netlist,
                                        arguments.build / f"{case}_{name}", step=step)
            values = runner("hold of D", chosen, "offsets")

            # The last offset is the reference, far from the limit
            last = values[(len(trials) - 1, "delay")]
            reference = reference or last
            delays = [values[(index, "delay")] for index in range(len(trials))]
            columns.append([(delay, (delay / last - 1) * 100 if delay > 0 else None) for delay in delays])
        for offset, row in zip(OFFSETS_NS, zip(*columns)):
            cells = [case, f"{offset * 1e3:.1f}"]
            for delay, push_out in row:
                cells += [f"{delay * 1e12:.2f}", f"{push_out:.3f}"] if push_out is not None else ["", "not captured"]
            both = row[1][1] is not None and row[2][1] is not None
            cells.append(f"{row[1][1] - row[2][1]:.4f}" if both else "")
            lines.append(", ".join(cells))
            print(f"hold: {', '.join(cells)}", flush=True)
    arguments.report.write_text("\n".join(lines) + "\n")
    print(f"hold: wrote {arguments.report}")


if __name__ == "__main__":
    main()
