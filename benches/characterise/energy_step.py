"""Internal energy against the maximum step of its decks"""

import argparse
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from anquo import energy
from anquo.crosscheck import EXTRACTED
from anquo.library import CharacteriseError
from anquo.ngspice import Ledger, ngspice_folder, run_deck

ROOT = Path(__file__).resolve().parent.parent.parent
REPORT = Path(__file__).with_suffix(".txt")
# Maximum steps of the main deck and of the asleep CLK deck
STEPS_PS = ((5, 5), (10, 10), (25, 25), (10, 5), (15, 5), (25, 5), (50, 5))


def run_step(step, cell, corner, build):
    ledger = Ledger(cell, corner)
    energy.ENERGY_STEP_PS, energy.ASLEEP_STEP_PS = step
    start = time.monotonic()
    try:
        figures = energy.internal_energy(cell, corner, build / f"step{step[0]}_{step[1]}", EXTRACTED / f"{cell}.spice",
                                         runner=lambda folder, deck: run_deck(ngspice_folder(folder), deck,
                                                                              timeout=3600, ledger=ledger))
    except CharacteriseError as error:
        figures = str(error)
    return figures, ledger, time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the internal energy at several maximum steps.")
    parser.add_argument("--cell", default="ANQ_GDFF_1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "energy_step")
    arguments = parser.parse_args(argv)

    # The decks are written before each run starts, so the steps run one after another
    results = {}
    for step in STEPS_PS:
        print(f"energy step: {arguments.cell} {arguments.corner} at {step[0]} and {step[1]} ps", flush=True)
        results[step] = run_step(step, arguments.cell, arguments.corner, arguments.build)

    lines = [f"Written by python3 benches/characterise/energy_step.py: the internal energy tables of"
             f" {arguments.cell} at {arguments.corner} on the extracted netlist, at maximum steps of the main"
             f" deck and of the asleep CLK deck",
             "main step ps, asleep step ps, processor s, wall s, largest change from the finest steps in fJ,"
             " and where"]
    finest = results[STEPS_PS[0]][0]
    for step, (figures, ledger, wall) in results.items():
        if isinstance(figures, str):
            line = f"{step[0]}, {step[1]}, {ledger.seconds:.1f}, {wall:.0f}, failed: {figures}"
            print(f"energy step: {line}", flush=True)
            lines.append(line)
            continue
        worst = (0.0, "")
        for pin, whens in figures.items():
            for when, entry in whens.items():
                for sense in ("rise", "fall"):
                    for index, value in enumerate(entry[sense]):
                        change = abs(value - finest[pin][when][sense][index]) * 1e3
                        if change >= worst[0]:
                            worst = (change, f"{pin} {sense} under '{when or 'any state'}' at slew {index}")
        line = f"{step[0]}, {step[1]}, {ledger.seconds:.1f}, {wall:.0f}, {worst[0]:.4f}, {worst[1]}"
        print(f"energy step: {line}", flush=True)
        lines.append(line)
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"energy step: wrote {REPORT}")


if __name__ == "__main__":
    main()
