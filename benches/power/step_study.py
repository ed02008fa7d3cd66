"""Time step study of the tcq and idle benches"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from anquo.crosscheck import ngspice_folder, plain_deck, run_ngspice

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build" / "step_study"
REPORT = ROOT / "benches" / "power" / "step_study.txt"
CELLS = ("ANQ_GDFF_1", "ANQ_TGFF_1", "sg13g2_dfrbp_1", "sg13g2_buf_2")

# Maximum step in ps and trtol; the first of each bench is the reference
RUNS = {
    "tcq": [(1, 1), (5, 1), (10, 1), (20, 1), (50, 1)],
    "idle_gdff_1": [(5, 1), (50, 1), (50, 7), (100, 1)],
}


def variant(text, step, trtol):
    text = re.sub(r"^\.option trtol=\S+$", f".option trtol={trtol}", text, flags=re.MULTILINE)
    return re.sub(r"^(\.tran \S+ \S+ 0 )\S+$", rf"\g<1>{step}p", text, flags=re.MULTILINE)


def run(bench, step, trtol):
    text = (ROOT / "benches" / "power" / f"{bench}.cir").read_text()
    deck = plain_deck(variant(text, step, trtol), "tt", CELLS)
    folder = ngspice_folder(BUILD / f"{bench}_{step}p_trtol{trtol}")
    print(f"step study: {bench} at {step} ps, trtol={trtol}", flush=True)
    return run_ngspice(folder, deck)


def main():
    print("step study: signoff extract of", " ".join(CELLS), flush=True)
    subprocess.run(["signoff", "extract", "signoff/anquo.toml", *CELLS], cwd=ROOT, check=True)
    jobs = [(bench, step, trtol) for bench, settings in RUNS.items() for step, trtol in settings]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))

    lines = ["Written by python3 benches/power/step_study.py: plain ngspice runs of the benches at tt"]
    for bench, settings in RUNS.items():
        reference = results[(bench, *settings[0])]
        # Leave out supply currents under 10 nA, whose share of any figure is below 0.5 %
        names = sorted(name for name in reference
                       if name.startswith("tcq_") or (name.startswith("i_") and abs(reference[name]) > 1e-8))
        lines += ["", f"{bench}, against {settings[0][0]} ps and trtol={settings[0][1]}"]
        for step, trtol in settings[1:]:
            measures = results[(bench, step, trtol)]
            worst = max(names, key=lambda name: abs(measures[name] / reference[name] - 1))
            error = measures[worst] / reference[worst] - 1
            lines.append(f"  {step:>4} ps, trtol={trtol}: largest difference {100 * error:+.2f} % in {worst}")
        if bench == "tcq":
            for step, trtol in settings:
                measures = results[(bench, step, trtol)]
                lines.append(f"  {step:>4} ps: gdff_1_to_dfrbp {measures['gdff_1_to_dfrbp']:.4f},"
                             f" ANQ_GDFF_1 {measures['gdff_1_rise_ps']:.1f} and"
                             f" {measures['gdff_1_fall_ps']:.1f} ps")
    REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"step study: wrote {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
