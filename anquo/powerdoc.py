"""The power and delay page from the last signoff run"""

import argparse
import csv
import json
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from anquo.benches import (ACTIVITY_FREQUENCIES, IDLE_CYCLES, IDLE_PERIOD_NS, LOAD_FF, MAX_STEP_PS, PATTERNS,
                           SLEW_PS, TCQ_MAX_STEP_PS)
from anquo.crosscheck import SPEC
from anquo.patterns import read_patterns
from anquo.power import ReportError, read_measures

ROOT = Path(__file__).resolve().parent.parent
REPORT = SPEC.parent / "report.json"
CORNER_ORDER = ("tt", "ss", "fs_hot", "ff_hot")
FREQUENCY_NAMES = {"100mhz": "100 MHz", "400mhz": "400 MHz", "1ghz": "1 GHz"}
ROWS = ("tcq_gdff_1", "idle_ratio_gdff_1", "idle_to_kit_gdff_1", "activity_low_gdff_1",
        "activity_full_gdff_1")


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def read_run(spec=SPEC, report=REPORT):
    """Figures of the three benches, by bench and corner, and the run's description"""
    try:
        facts = json.loads(Path(report).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{report}: cannot read signoff's report ({error})") from None
    when = datetime.fromtimestamp(Path(report).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")
    run = {"version": facts.get("version", "unknown"), "date": when, "benches": {}}
    for bench, post in (("tcq", False), ("idle_gdff_1", True), ("activity", True)):
        for corner in CORNER_ORDER:
            folder = Path(spec) / bench / corner
            if not folder.exists():
                continue
            figures = read_measures(folder / "run.log")
            if post:
                figures.update(read_measures(folder / "post.log"))
            run["benches"].setdefault(bench, {})[corner] = figures
        if "tt" not in run["benches"].get(bench, {}):
            raise ReportError(f"signoff's last run has no {bench} bench at tt under {spec}")
    try:
        with open(Path(spec) / "values.csv", newline="") as stream:
            run["rows"] = list(csv.DictReader(stream))
    except OSError as error:
        raise ReportError(f"cannot read the rows of the last run ({error})") from None
    return run


def limits():
    text = (ROOT / "signoff" / "anquo.limits.toml").read_text()
    return {row["name"]: row for row in tomllib.loads(text)["spec"]}


def tcq_section(run):
    lines = ["Clock-to-Q", "----------", "",
             f"The tcq bench drives CLK and D of each cell with straight ramps of {SLEW_PS} ps from 20 to"
             f" 80 % and loads Q with {LOAD_FF} fF. ANQ_GDFF_1 and ANQ_TGFF_1 capture on the falling CLK"
             " edge and sg13g2_dfrbp_1 on the rising one. You read each delay from CLK at half VDD to Q"
             " at half VDD, for a captured 1 (Q rising) and a captured 0 (Q falling). The ratio divides"
             " the mean of both edges by that of sg13g2_dfrbp_1.", ""]
    rows = []
    for corner, figures in run["benches"]["tcq"].items():
        rows.append([corner] + [f"{figures[name]:.1f}" for name in (
            "gdff_1_rise_ps", "gdff_1_fall_ps", "tgff_1_rise_ps", "tgff_1_fall_ps",
            "dfrbp_rise_ps", "dfrbp_fall_ps")]
            + [f"{figures['gdff_1_to_dfrbp']:.3f}", f"{figures['tgff_1_to_dfrbp']:.3f}"])
    lines += table(["Corner", "ANQ_GDFF_1 rise (ps)", "ANQ_GDFF_1 fall (ps)", "ANQ_TGFF_1 rise (ps)",
                    "ANQ_TGFF_1 fall (ps)", "sg13g2_dfrbp_1 rise (ps)", "sg13g2_dfrbp_1 fall (ps)",
                    "ANQ_GDFF_1 ratio", "ANQ_TGFF_1 ratio"], rows)
    return lines


def idle_section(run):
    tt = run["benches"]["idle_gdff_1"]["tt"]
    lines = ["Idle power", "----------", "",
             f"The idle bench runs CLK at {1000 / IDLE_PERIOD_NS:g} MHz. After one settling cycle that"
             " stores D, ANQ_GDFF_1 goes to sleep in the next high phase, or stays awake throughout,"
             " and sg13g2_dfrbp_1 is clocked. The bench measures"
             f" {IDLE_CYCLES} cycles from the first CLK fall after the settling cycle. D is held at 0"
             " and at 1, and the tables give the worse of the two. For the datasheet, D also toggles"
             " at a quarter of the clock. The table gives the figures at tt.", ""]
    rows = []
    for mode, name in (("asleep", "ANQ_GDFF_1 asleep"), ("awake", "ANQ_GDFF_1 awake"),
                       ("dfrbp", "sg13g2_dfrbp_1 clocked")):
        rows.append([name, f"{tt[f'{mode}_uw']:.3f}", f"{tt[f'{mode}_vdd_uw']:.3f}",
                     f"{tt[f'{mode}_clk_pin_uw']:.3f}", f"{tt[f'{mode}_toggle_uw']:.3f}",
                     f"{tt[f'{mode}_toggle_vdd_uw']:.3f}"])
    lines += table(["Cell and mode", "D held, with pins (uW)", "D held, VDD alone (uW)",
                    "CLK pin (uW)", "D toggling, with pins (uW)", "D toggling, VDD alone (uW)"], rows)

    lines += ["The ratios below count the pins. The VDD-alone ratios are given for comparison with"
              " figures that leave the clock driver out.", ""]
    rows = []
    for corner, figures in run["benches"]["idle_gdff_1"].items():
        rows.append([corner] + [f"{figures[name]:.3f}" for name in (
            "asleep_to_awake", "asleep_to_dfrbp", "asleep_vdd_to_awake", "asleep_vdd_to_dfrbp",
            "asleep_toggle_to_awake", "asleep_toggle_to_dfrbp")])
    lines += table(["Corner", "asleep over awake", "asleep over sg13g2_dfrbp_1",
                    "asleep over awake, VDD alone", "asleep over sg13g2_dfrbp_1, VDD alone",
                    "asleep over awake, D toggling", "asleep over sg13g2_dfrbp_1, D toggling"], rows)
    return lines


def activity_section(run):
    tt = run["benches"]["activity"]["tt"]
    patterns = read_patterns(PATTERNS)
    lines = ["Activity", "--------", "",
             "The activity bench applies the paper's five 16-cycle patterns (section Simulation"
             " Conditions of the reference paper) at three clock frequencies, after one settling cycle"
             " that stores the pattern's last bit. ANQ_GDFF_1 runs twice, once with SLEEP held low"
             " and once gated, with SLEEP asserted in each cycle whose data equals the stored bit."
             " SLEEP changes in the middle of the CLK high phase and D in the middle of the low"
             " phase. The window of 16 cycles starts after the first capture that follows the"
             " settling cycle, so it holds one whole period of the repeating pattern and ends in the"
             " state it starts in. Each cell reports its power with pins and, after"
             " the slash, its VDD alone, in uW, and the ratio with pins to sg13g2_dfrbp_1. The bench"
             " fails, rather than printing a figure, when a cell does not hold the pattern's bit at"
             " the end of a window.", ""]
    for segment, _ in ACTIVITY_FREQUENCIES:
        lines += [f"At {FREQUENCY_NAMES[segment]}, at tt:", ""]
        rows = []
        for pattern in patterns:
            row = [f"{pattern.bits} ({pattern.name})"]
            for flop in ("dfrbp", "tgff_1", "gdff_1_awake", "gdff_1"):
                key = f"{flop}_{pattern.name}_{segment}"
                cell = f"{tt[f'{key}_uw']:.2f} / {tt[f'{key}_vdd_uw']:.2f}"
                if flop != "dfrbp":
                    cell += f" ({tt[f'{key}_to_dfrbp']:.3f})"
                row.append(cell)
            rows.append(row)
        lines += table(["Pattern", "sg13g2_dfrbp_1", "ANQ_TGFF_1", "ANQ_GDFF_1, SLEEP low",
                        "ANQ_GDFF_1, gated"], rows)
    return lines


def rows_section(run):
    bounds = limits()
    lines = ["Specification rows", "------------------", "",
             "These are the specification's rows that the three benches bind, with the worst value"
             " of the run over the corners where each row holds.", ""]
    rows = []
    for name in ROWS:
        values = [row for row in run["rows"] if row["row"] == name]
        if not values:
            raise ReportError(f"the last run has no value of the row {name}")
        worst = max(values, key=lambda row: float(row["value"]))
        limit = bounds[name]["max"]
        status = "met" if float(worst["value"]) <= limit else "not met, listed in signoff/pending"
        rows.append([name, f"at most {limit}", f"{float(worst['value']):.3f}", worst["where"], status])
    lines += table(["Row", "Limit", "Worst", "Corner", "Status"], rows)
    return lines


KEY_FIGURES = (
    ("idle_gdff_1", "asleep_uw", "ANQ_GDFF_1 asleep, with pins (uW)"),
    ("idle_gdff_1", "asleep_vdd_uw", "ANQ_GDFF_1 asleep, VDD alone (uW)"),
    ("idle_gdff_1", "awake_uw", "ANQ_GDFF_1 awake, with pins (uW)"),
    ("idle_gdff_1", "awake_vdd_uw", "ANQ_GDFF_1 awake, VDD alone (uW)"),
    ("idle_gdff_1", "awake_clk_pin_uw", "CLK pin of ANQ_GDFF_1 awake (uW)"),
    ("idle_gdff_1", "dfrbp_uw", "sg13g2_dfrbp_1 clocked, with pins (uW)"),
    ("idle_gdff_1", "asleep_to_awake", "asleep over awake"),
    ("idle_gdff_1", "asleep_to_dfrbp", "asleep over sg13g2_dfrbp_1"),
    ("activity", "gdff_1_p1_100mhz_to_dfrbp", "pattern 0100000000000000 at 100 MHz over sg13g2_dfrbp_1"),
    ("activity", "gdff_1_p5_100mhz_to_dfrbp", "pattern 1010101010101010 at 100 MHz over sg13g2_dfrbp_1"),
    ("tcq", "gdff_1_rise_ps", "ANQ_GDFF_1 clock-to-Q, Q rising (ps)"),
    ("tcq", "gdff_1_fall_ps", "ANQ_GDFF_1 clock-to-Q, Q falling (ps)"),
    ("tcq", "dfrbp_rise_ps", "sg13g2_dfrbp_1 clock-to-Q, Q rising (ps)"),
    ("tcq", "dfrbp_fall_ps", "sg13g2_dfrbp_1 clock-to-Q, Q falling (ps)"),
    ("tcq", "gdff_1_to_dfrbp", "clock-to-Q over sg13g2_dfrbp_1"),
)


def key_figures(run):
    """The figures at tt that the clock path change is judged by, and each row's worst value"""
    figures = []
    for bench, name, about in KEY_FIGURES:
        figures.append((f"tt.{name}", run["benches"][bench]["tt"][name], about))
    for name in ROWS:
        values = [float(row["value"]) for row in run["rows"] if row["row"] == name]
        if not values:
            raise ReportError(f"the run has no value of the row {name}")
        figures.append((f"worst.{name}", max(values), f"row {name}, worst corner"))
    return figures


def save_figures(run, path, sources):
    lines = [f"# Written by python3 -m anquo.powerdoc --save-figures from the signoff run of {run['date']}"
             f" (signoff {run['version']}) on {sources}", "figure,value,about"]
    lines += [f"{name},{value:.6g},{about}" for name, value, about in key_figures(run)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_figures(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: cannot read the figures ({error})") from None
    if len(lines) < 3 or not lines[0].startswith("# Written by") or lines[1] != "figure,value,about":
        raise ReportError(f"{path}: not a figures file of anquo.powerdoc")
    figures = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",", 2)
        try:
            figures[fields[0]] = (float(fields[1]), fields[2])
        except (IndexError, ValueError):
            raise ReportError(f"{path}:{number}: line not understood") from None
    return lines[0], figures


def change_section(run, before_path):
    heading, before = read_figures(before_path)
    after = {name: value for name, value, _ in key_figures(run)}
    lines = ["Before and after the clock path change", "--------------------------------------", "",
             "ANQ_GDFF_1 now stops its clock input inverter while asleep, with an nmos footer on SLEEPB,"
             " and its clock path is sized for power and clock-to-Q (doc/clock_path.rst). The first"
             f" column comes from {before_path}, whose first line names its run, and the second from"
             " the run of this page.", ""]
    rows = []
    for name, (value, about) in before.items():
        if name not in after:
            raise ReportError(f"the run of this page has no figure {name}")
        rows.append([about, f"{value:.4g}", f"{after[name]:.4g}"])
    lines += table(["Figure", "Before", "After"], rows)
    return lines


def page(run, before=None):
    lines = [
        ".. Written by python3 -m anquo.powerdoc from the bench logs of the last signoff run; do not edit.",
        "",
        "Power and delay of the drawn cells",
        "==================================",
        "",
        "This page compares ANQ_GDFF_1 and ANQ_TGFF_1 with the kit's sg13g2_dfrbp_1 in power and"
        " clock-to-Q. Every figure comes from the benches tcq, idle_gdff_1 and activity, which"
        " ``signoff run signoff/anquo.toml`` simulates on the extracted netlists of all three cells."
        f" The figures here come from the run of {run['date']} with signoff {run['version']}, on the"
        " sources committed with this page.",
        "",
        "How the benches count power",
        "---------------------------",
        "",
        "In the idle and activity benches every input of a cell under test, RESET_B and a SLEEP held"
        " low among them, is driven by a kit buffer (sg13g2_buf_2) on its own supply, and Q carries"
        f" {LOAD_FF} fF. A figure with pins is the cell's own VDD power plus, for every input, the"
        " power of its buffer less that of the same buffer unloaded on the same waveform. Flip-flop"
        " comparisons count the clock and data drivers in this way, so that energy moved into the"
        " clock tree is not hidden. The benches also give the VDD power alone for the datasheet.",
        "",
        f"The buffers see straight ramps of {SLEW_PS} ps from 20 to 80 %. Each power bench runs with"
        f" a maximum step of {MAX_STEP_PS} ps and trtol=1, and the clock-to-Q bench with a maximum"
        f" step of {TCQ_MAX_STEP_PS} ps."
        " benches/power/step_study.txt, which benches/power/step_study.py writes, gives the error"
        " of each setting against a run at a finer step.",
        "",
    ]
    lines += tcq_section(run) + idle_section(run) + activity_section(run) + rows_section(run)
    if before is not None:
        lines += change_section(run, before)
    lines += [
        "Second methods",
        "--------------",
        "",
        "tests/second_method/test_power_benches.py compares, after each signoff run in CI, the"
        " clock-to-Q of the tcq bench with a plain ngspice run of the same deck, the awake VDD power"
        " and the CLK pin power of the idle bench with C V^2 f from the extracted capacitance of the"
        " clock nets and their gate and junction loads, and the asleep VDD power with the leakage of a"
        " DC operating point plus C V^2 f of CKB. The same tests fail the calculation with one clock"
        " net left out or with a factor of 2.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.powerdoc",
                                     description="Write doc/power.rst from the last signoff run.")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "power.rst", metavar="FILE")
    parser.add_argument("--spec", type=Path, default=SPEC, metavar="DIR",
                        help="spec folder of the signoff run (default: the last run's)")
    parser.add_argument("--before", type=Path, metavar="FILE",
                        help="figures of an earlier run, as --save-figures writes them, to set beside this one")
    parser.add_argument("--save-figures", type=Path, metavar="FILE",
                        help="write the key figures of the run to FILE instead of the page")
    parser.add_argument("--sources", default="the sources of this commit", metavar="TEXT",
                        help="what the run simulated, for the first line of --save-figures")
    arguments = parser.parse_args(argv)
    try:
        run = read_run(arguments.spec, arguments.spec.parent / "report.json")
        if arguments.save_figures:
            save_figures(run, arguments.save_figures, arguments.sources)
            print(f"powerdoc: wrote {arguments.save_figures}")
            return 0
        text = page(run, arguments.before)
    except ReportError as error:
        print(f"powerdoc: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"powerdoc: the last run printed no figure {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text, encoding="utf-8")
    print(f"powerdoc: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
