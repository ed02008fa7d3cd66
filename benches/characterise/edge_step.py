"""Clock-to-Q tables against the integration options and maximum step of their deck"""

import argparse
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from anquo import characterise
from anquo.crosscheck import EXTRACTED
from anquo.library import read_trials
from anquo.ngspice import Ledger, ngspice_folder, run_deck

ROOT = Path(__file__).resolve().parent.parent.parent
REPORT = Path(__file__).with_suffix(".txt")

# Truncation tolerance (none for ngspice's own trapezoidal defaults) and the maximum step as a
# multiple of that of the last release, against the first, a third of that step with Gear
REFERENCE = (0.15, 1 / 3)
VARIANTS = ((None, 1), (0.15, 1), (0.15, 4), (0.15, 10))


def last_release_step(point):
    output = 15 + 3 * point.load * 1e3
    return max(3.0, min(point.slew * characterise.RAMP_PER_SLEW * 1e3 / 50, output / 10))


def run_variant(cell, corner, truncation, scale, build):
    ledger = Ledger(cell, corner)
    deck = characterise.edge_deck(cell, "CLK", corner, EXTRACTED / f"{cell}.spice", truncation=truncation,
                                  step=lambda point: last_release_step(point) * scale)
    start = time.monotonic()
    folder = ngspice_folder(build / f"{cell}_{truncation}_{scale:.3g}")
    log = run_deck(folder, deck, timeout=3600, ledger=ledger)
    values = read_trials(log, len(characterise.points()), characterise.TABLE_NAMES)
    return values, ledger.seconds, time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the CLK to Q tables under several deck settings.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "edge_step")
    arguments = parser.parse_args(argv)

    lines = ["Written by python3 benches/characterise/edge_step.py: the CLK to Q delay and transition tables at"
             f" {arguments.corner} on the extracted netlists, against Gear with a truncation tolerance of 0.15 at a"
             " third of the last release's maximum step",
             "cell, truncation, step against the last release, processor s, largest change in %, in ps, and where"]
    cells = ("ANQ_GDFF_1", "ANQ_TGFF_1")
    with ThreadPoolExecutor(max_workers=len(cells) * (len(VARIANTS) + 1)) as pool:
        jobs = {(cell, variant): pool.submit(run_variant, cell, arguments.corner, *variant, arguments.build)
                for cell in cells for variant in (REFERENCE,) + VARIANTS}
        for cell in cells:
            reference = jobs[(cell, REFERENCE)].result()[0]
            for truncation, scale in VARIANTS:
                values, seconds, wall = jobs[(cell, (truncation, scale))].result()
                share = max((abs(values[key] / reference[key] - 1) * 100, key) for key in reference)
                ps = max((abs(values[key] - reference[key]) * 1e12, key) for key in reference)
                where = f"{ps[1][1]} of point {ps[1][0]}"
                line = (f"{cell}, {truncation or 'ngspice default'}, {scale:g}, {seconds:.1f}, {share[0]:.2f},"
                        f" {ps[0]:.2f}, {where}")
                print(f"edge step: {line}", flush=True)
                lines.append(line)
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"edge step: wrote {REPORT}")


if __name__ == "__main__":
    main()
