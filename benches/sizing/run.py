"""Sizing benches of ANQ_GDFF_1 and ANQ_TGFF_1"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from anquo import topology
from anquo.benches import IDLE_PERIOD_NS, activity_plan, deck_text, idle_plan
from anquo.crosscheck import CORNERS, plain_deck, run_ngspice
from anquo.patterns import read_patterns
from anquo.power import figures
from anquo import wake

BENCHES = Path(__file__).resolve().parent
REPOSITORY = BENCHES.parent.parent
BUILD = REPOSITORY / "build" / "sizing"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
CORNER_LIB = KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
POWER = REPOSITORY / "benches" / "power"
EXTRACTED = REPOSITORY / "build" / "extracted"
BENCH_CELLS = ("ANQ_GDFF_1", "ANQ_TGFF_1", "sg13g2_dfrbp_1", "sg13g2_buf_2")

FUNCTION_CHECKS = {
    "ANQ_GDFF_1": {
        "q_cap0_a": 0, "q_rise_a": 0, "q_cap1": 1, "q_rise_b": 1, "q_cap0_b": 0,
        "q_sleep0_max": 0, "q_wake0": 0, "q_after0": 1,
        "q_sleep1_min": 1, "q_wake1": 1, "q_after1": 0,
    },
    "ANQ_TGFF_1": {
        "q_cap0_a": 0, "q_rise_a": 0, "q_cap1": 1, "q_rise_b": 1, "q_cap0_b": 0, "q_rise_c": 0,
    },
    "sg13g2_dfrbp_1": {
        "q_cap0_a": 0, "q_fall_a": 0, "q_cap1": 1, "q_fall_b": 1, "q_cap0_b": 0,
    },
}

DECKS = {
    "ANQ_GDFF_1": "gdff_function.cir",
    "ANQ_TGFF_1": "tgff_function.cir",
    "sg13g2_dfrbp_1": "dfrbp_clock_to_q.cir",
}

MEASURE = re.compile(r"^\s*([A-Za-z0-9_().]+)\s*=\s*([-+0-9.eE]+)")


def read_topology(path, overrides):
    """The project's topology table, with the widths and lengths of a sweep put in"""
    table = topology.read_topology(path)
    cell = {"cell": [table.name], "inputs": list(table.inputs), "outputs": list(table.outputs),
            "supplies": [table.power, table.ground], "devices": []}
    for device in table.devices:
        w, l = overrides.get(device.name, (device.w, device.l))
        cell["devices"].append((device.name, device.type, device.drain, device.gate, device.source,
                                device.bulk, float(w), float(l), device.nf))
    return cell


def device_line(device, prefix="X", layout=False):
    name, type_, drain, gate, source, bulk, w, l, nf = device
    # The models add estimated parasitics unless pre_layout is 0, which suits wires taken from a layout
    extra = " pre_layout=0" if layout else ""
    return f"{prefix}{name} {drain} {gate} {source} {bulk} {type_} w={w:.3f}u l={l:.3f}u ng={nf} m=1{extra}"


def write_netlist(cell, path, wires=()):
    name = cell["cell"][0]
    ports = cell["inputs"] + cell["outputs"] + cell["supplies"]
    lines = [f"* {name} from its topology table", f".subckt {name} {' '.join(ports)}"]
    lines += [device_line(device, layout=bool(wires)) for device in cell["devices"]]
    lines += list(wires)
    lines.append(".ends")

    # Copy the inverter that reads S, so that a bench can find its switching threshold,
    # and the cell with S as a further port, so that a bench can clamp the storage node.
    reader = [d for d in cell["devices"] if d[3] == "S" and d[2] == "SB"]
    if reader:
        power, ground = cell["supplies"]
        lines.append(f".subckt {name}_reader S SB {power} {ground}")
        lines += [device_line(device) for device in reader]
        lines.append(".ends")
        lines.append(f".subckt {name}_probe {' '.join(ports)} S")
        lines += [device_line(device) for device in cell["devices"]]
        lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")


def prepare(folder, deck, corner, cell=None):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    section, vdd, temperature = CORNERS[corner]
    (folder / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    (folder / "corner.inc").write_text(
        f"* corner {corner}\n.lib {CORNER_LIB} {section}\n.temp {temperature}\n.param vdd = {vdd}\n")
    if cell is not None:
        write_netlist(cell, folder / "cell.spice")
    shutil.copy(BENCHES / deck, folder / deck)


def simulate(folder, deck):
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        match = MEASURE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return result.returncode, values


def judge_function(cell_name, corner, values):
    vdd = CORNERS[corner][1]
    failures = []
    for key, level in FUNCTION_CHECKS[cell_name].items():
        value = values.get(key)
        if value is None:
            failures.append(f"{key} missing")
        elif level == 0 and value > 0.1 * vdd:
            failures.append(f"{key}={value:.3f}")
        elif level == 1 and value < 0.9 * vdd:
            failures.append(f"{key}={value:.3f}")
    return failures


def judge_retention(corner, values):
    vdd = CORNERS[corner][1]
    names = ("vm", "s0", "s1", "sb0", "sb1", "s0_clamped", "s1_clamped")
    if any(name not in values for name in names):
        return None
    threshold, s0, s1, sb0, sb1, s0_clamped, s1_clamped = (values[name] for name in names)
    written = s0_clamped < 0.1 * vdd and s1_clamped > 0.9 * vdd
    held = written and sb0 > vdd / 2 and sb1 < vdd / 2
    return {"held": held, "vm": threshold, "s0": s0, "s1": s1,
            "margin0": threshold - s0, "margin1": s1 - threshold}


def job_function(cell_name, corner, overrides, tag):
    folder = BUILD / tag / f"{cell_name}_{corner}"
    deck = DECKS[cell_name]
    cell = None
    if cell_name.startswith("ANQ_"):
        cell = read_topology(REPOSITORY / "cells" / cell_name / f"{cell_name}.topology", overrides)
    prepare(folder, deck, corner, cell)
    code, values = simulate(folder, deck)
    failures = judge_function(cell_name, corner, values)
    if code != 0:
        failures.insert(0, f"ngspice exit {code}")
    vdd = CORNERS[corner][1]
    capacitance = {pin: abs(values[f"charge_{pin}"]) / vdd
                   for pin in ("clk", "d") if f"charge_{pin}" in values}
    return {"kind": "function", "cell": cell_name, "corner": corner, "tag": tag,
            "failures": failures, "tcq_rise": values.get("tcq_rise"), "tcq_fall": values.get("tcq_fall"),
            "capacitance": capacitance}


def job_retention(corner, overrides, tag):
    cell_name = "ANQ_GDFF_1"
    folder = BUILD / tag / f"{cell_name}_retention_{corner}"
    cell = read_topology(REPOSITORY / "cells" / cell_name / f"{cell_name}.topology", overrides)
    prepare(folder, "gdff_retention.cir", corner, cell)
    code, values = simulate(folder, "gdff_retention.cir")
    result = judge_retention(corner, values)
    return {"kind": "retention", "cell": cell_name, "corner": corner, "tag": tag,
            "code": code, "result": result}


def stored_bit(value, vdd):
    if value > 0.9 * vdd:
        return "1"
    if value < 0.1 * vdd:
        return "0"
    return f"undecided at {value:.3f} V"


def judge_late_wake(corner, code, values):
    vdd = CORNERS[corner][1]
    failures = [f"ngspice exit {code}"] if code != 0 else []
    names = ("q_late_stored", "q_early_stored", "tcq_fall", "q_late_after", "q_early_after",
             "q_early_max", "q_early_final", "tcq_rise")
    failures += [f"{name} missing" for name in names if name not in values]
    if failures:
        return failures

    # Check the normal captures around the case
    for name, level in (("q_late_stored", "0"), ("q_early_stored", "0"), ("q_early_final", "1")):
        if stored_bit(values[name], vdd) != level:
            failures.append(f"{name}={values[name]:.3f}")

    # Require the old bit in the control case
    if stored_bit(values["q_early_after"], vdd) != "0":
        failures.append(f"q_early_after={values['q_early_after']:.3f}")

    # Require the late delay once its Q has risen
    if stored_bit(values["q_late_after"], vdd) == "1" and "tcq_late" not in values:
        failures.append("tcq_late missing")
    return failures


def job_late_wake(corner, overrides, tag):
    cell_name = "ANQ_GDFF_1"
    folder = BUILD / tag / f"{cell_name}_late_wake_{corner}"
    cell = read_topology(REPOSITORY / "cells" / cell_name / f"{cell_name}.topology", overrides)
    prepare(folder, "gdff_late_wake.cir", corner, cell)
    code, values = simulate(folder, "gdff_late_wake.cir")
    return {"kind": "late_wake", "cell": cell_name, "corner": corner, "tag": tag,
            "failures": judge_late_wake(corner, code, values), "values": values}


def describe_late_wake(head, report):
    if report["failures"]:
        return f"{head} late wake FAIL " + ", ".join(report["failures"])
    values = report["values"]
    vdd = CORNERS[report["corner"]][1]
    rise, fall = values["tcq_rise"], values["tcq_fall"]
    lines = [f"{head} late wake; normal tcq rise {rise * 1e12:6.1f} ps, fall {fall * 1e12:6.1f} ps"]
    for case, suffix in (("SLEEP falls 0.2 ns after the CLK fall", "late"),
                         ("SLEEP falls before the CLK fall", "early")):
        bit = stored_bit(values[f"q_{suffix}_after"], vdd)
        delay = values.get(f"tcq_{suffix}")
        if delay is None and suffix == "early":
            timing = f"Q does not cross 50 %, its peak is {values['q_early_max'] * 1e3:.1f} mV"
        elif delay is None:
            timing = "Q does not cross 50 %"
        else:
            timing = (f"CLK fall to Q {delay * 1e12:6.1f} ps,"
                      f" {(delay - rise) * 1e12:+6.1f} ps against the normal rise")
        lines.append(f"    {case}: stored {bit}, {timing}")
    return "\n".join(lines)


def describe(report):
    head = f"{report['tag']:<22} {report['cell']:<15} {report['corner']:<7}"
    if report["kind"] == "power":
        return describe_power(head, report)
    if report["kind"] == "wake":
        state = "pass" if not report["failed"] else "FAIL " + ", ".join(report["failed"])
        return (f"{head} wake and sleep {state}; rising-edge overlap {report['overlap'] * 1e12:.1f} ps,"
                f" largest S change of a legal case {report['worst_s'] * 1e3:.1f} mV")
    if report["kind"] == "late_wake":
        return describe_late_wake(head, report)
    if report["kind"] == "function":
        state = "pass" if not report["failures"] else "FAIL " + ", ".join(report["failures"])
        rise, fall = report["tcq_rise"], report["tcq_fall"]
        if rise is not None and fall is not None:
            timing = f"tcq rise {rise * 1e12:6.1f} ps, fall {fall * 1e12:6.1f} ps, mean {(rise + fall) * 5e11:6.1f} ps"
        else:
            timing = "tcq not measured"
        pins = "".join(f", C({pin.upper()}) {value * 1e15:4.2f} fF" for pin, value in report["capacitance"].items())
        return f"{head} function {state}; {timing}{pins}"
    result = report["result"]
    if result is None:
        return f"{head} retention FAIL, no operating point (ngspice exit {report['code']})"
    state = "held" if result["held"] else "LOST"
    return (f"{head} retention {state}; S0 {result['s0'] * 1e3:6.1f} mV, S1 {result['s1'] * 1e3:6.1f} mV,"
            f" threshold {result['vm'] * 1e3:6.1f} mV, margin of 0 {result['margin0'] * 1e3:6.1f} mV,"
            f" margin of 1 {result['margin1'] * 1e3:6.1f} mV")


def wire_capacitors(path):
    """The wire capacitors of an extracted netlist, kept on a schematic whose sizes change"""
    return [line for line in Path(path).read_text().splitlines() if line.startswith("Cw")]


def power_folder(bench, corner, overrides, tag, wires, table=None, extracted=None):
    folder = BUILD / tag / f"{bench}_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    if extracted is not None:
        shutil.copy(extracted, folder / "ANQ_GDFF_1.spice")
    else:
        table = table or REPOSITORY / "cells" / "ANQ_GDFF_1" / "ANQ_GDFF_1.topology"
        write_netlist(read_topology(table, overrides), folder / "ANQ_GDFF_1.spice", wires)
    for name in BENCH_CELLS[1:]:
        shutil.copy(EXTRACTED / f"{name}.spice", folder / f"{name}.spice")
    return folder


def job_power(bench, corner, overrides, tag, wires, table=None, extracted=None):
    folder = power_folder(bench, corner, overrides, tag, wires, table, extracted)
    vdd = CORNERS[corner][1]
    if bench == "activity_p1":
        patterns = [pattern for pattern in read_patterns(POWER / "activity.patterns") if pattern.name == "p1"]
        plan = activity_plan(patterns)
        text = deck_text(plan)
    else:
        text = (POWER / f"{bench}.cir").read_text()
        plan = idle_plan() if bench == "idle_gdff_1" else None
    values = run_ngspice(folder, plain_deck(text, corner, BENCH_CELLS, extracted=folder))
    if plan is not None:
        values.update(dict(figures(plan, values, vdd)))
    return {"kind": "power", "bench": bench, "cell": "ANQ_GDFF_1", "corner": corner, "tag": tag,
            "values": values}


def job_wake(corner, overrides, tag, table=None, extracted=None):
    folder = BUILD / tag / f"wake_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    if extracted is not None:
        text = Path(extracted).read_text()
    else:
        table = table or REPOSITORY / "cells" / "ANQ_GDFF_1" / "ANQ_GDFF_1.topology"
        write_netlist(read_topology(table, overrides), folder / "schematic.spice")
        text = (folder / "schematic.spice").read_text()
    results, overlap = wake.run_corner(corner, text, folder / "run")
    failed = [case.name for case, figures in results if not figures["pass"]]
    worst = max(figures["s"] for case, figures in results if case.legal)
    return {"kind": "wake", "cell": "ANQ_GDFF_1", "corner": corner, "tag": tag,
            "failed": failed, "overlap": overlap, "worst_s": worst}


def describe_power(head, report):
    values = report["values"]
    vdd = CORNERS[report["corner"]][1]
    if report["bench"] == "tcq":
        return (f"{head} tcq: ANQ_GDFF_1 rise {values['gdff_1_rise_ps']:6.1f} ps,"
                f" fall {values['gdff_1_fall_ps']:6.1f} ps, ratio {values['gdff_1_to_dfrbp']:.4f}")
    if report["bench"] == "activity_p1":
        return (f"{head} activity p1: {values['gdff_1_p1_100mhz_to_dfrbp']:.4f} at 100 MHz,"
                f" {values['gdff_1_p1_400mhz_to_dfrbp']:.4f} at 400 MHz, {values['gdff_1_p1_1ghz_to_dfrbp']:.4f} at 1 GHz")
    pin = values["awake_clk_pin_uw"] * 1e-6 * IDLE_PERIOD_NS * 1e-9 / vdd ** 2
    return (f"{head} idle: awake {values['awake_uw']:.3f} uW ({values['awake_vdd_uw']:.3f} from VDD),"
            f" asleep {values['asleep_uw']:.3f} uW ({values['asleep_vdd_uw']:.3f} from VDD),"
            f" CLK pin {pin * 1e15:.2f} fF, asleep over awake {values['asleep_to_awake']:.4f},"
            f" over sg13g2_dfrbp_1 {values['asleep_to_dfrbp']:.4f}")


def run_jobs(jobs):
    reports = []
    failed = 0
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        for number, future in enumerate(as_completed(futures), 1):
            report = future.result()
            reports.append(report)
            line = describe(report)
            if "FAIL" in line or "LOST" in line:
                failed += 1
            print(f"[{number}/{len(jobs)}] {line}", flush=True)
    return reports, failed


def read_variants(path):
    """Named sets of sizes, one a line, after the committed table"""
    variants = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            variants[fields[0]] = parse_overrides(fields[1:])
    return variants


def parse_overrides(items):
    overrides = {}
    for item in items or []:
        name, size = item.split("=")
        w, l = size.split(",")
        overrides[name] = (w, l)
    return overrides


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("verify", "keeper", "late-wake", "clock"))
    parser.add_argument("--set", action="append", metavar="DEVICE=W,L",
                        help="size of an ANQ_GDFF_1 device for this run")
    parser.add_argument("--keeper", action="append", metavar="W,L",
                        help="keeper size to sweep, repeated")
    parser.add_argument("--tag", default="", help="prefix of the run folders")
    parser.add_argument("--report", type=Path, metavar="FILE", help="also write the summary to this file")
    parser.add_argument("--wires", type=Path, metavar="SPICE",
                        help="keep the wire capacitors of this extracted ANQ_GDFF_1 in clock mode")
    parser.add_argument("--activity", action="store_true", help="add pattern p1 of the activity bench")
    parser.add_argument("--wake", action="store_true", help="add the wake and sleep testbench at tt and ss")
    parser.add_argument("--extracted", type=Path, metavar="SPICE",
                        help="in clock mode, simulate this extracted ANQ_GDFF_1 in place of the schematic")
    parser.add_argument("--variants", type=Path, metavar="FILE",
                        help="in clock mode, run each line 'NAME DEVICE=W,L ...' of this file")
    parser.add_argument("--topology", type=Path, metavar="FILE",
                        help="topology table of ANQ_GDFF_1 in clock mode (default: the committed one)")
    arguments = parser.parse_args()
    overrides = parse_overrides(arguments.set)

    # Collect the runs
    jobs = []
    if arguments.mode == "verify":
        for corner in ("tt", "ss"):
            jobs.append((job_function, ("ANQ_GDFF_1", corner, overrides, f"{arguments.tag}verify")))
            jobs.append((job_function, ("ANQ_TGFF_1", corner, {}, f"{arguments.tag}verify")))
        jobs.append((job_function, ("sg13g2_dfrbp_1", "tt", {}, f"{arguments.tag}verify")))
        for corner in CORNERS:
            jobs.append((job_retention, (corner, overrides, f"{arguments.tag}verify")))
    elif arguments.mode == "clock":
        wires = wire_capacitors(arguments.wires) if arguments.wires else []
        variants = read_variants(arguments.variants) if arguments.variants else {"": {}}
        for name, sizes in variants.items():
            sized = dict(overrides, **sizes)
            tag = f"{arguments.tag}{name + '_' if name else ''}clock"
            netlist = (arguments.topology, arguments.extracted)
            for corner in ("tt", "ss", "fs_hot"):
                jobs.append((job_power, ("tcq", corner, sized, tag, wires, *netlist)))
            jobs.append((job_power, ("idle_gdff_1", "tt", sized, tag, wires, *netlist)))
            if arguments.activity:
                jobs.append((job_power, ("activity_p1", "tt", sized, tag, wires, *netlist)))
            if arguments.wake:
                for corner in ("tt", "ss"):
                    jobs.append((job_wake, (corner, sized, tag, *netlist)))
    elif arguments.mode == "late-wake":
        jobs.append((job_late_wake, ("tt", overrides, f"{arguments.tag}late_wake")))
    else:
        for size in arguments.keeper or ["0.15,0.30"]:
            w, l = size.split(",")
            sized = dict(overrides, MP12=(w, l))
            tag = f"{arguments.tag}keeper_w{w}_l{l}"
            for corner in ("tt", "ss"):
                jobs.append((job_function, ("ANQ_GDFF_1", corner, sized, tag)))
            for corner in CORNERS:
                jobs.append((job_retention, (corner, sized, tag)))

    # Run them
    print(f"{len(jobs)} ngspice runs under {BUILD}", flush=True)
    reports, failed = run_jobs(jobs)

    # Sort the summary
    lines = [describe(report) for report in sorted(reports, key=lambda r: (r["tag"], r["cell"], r["kind"], r["corner"]))]
    lines.append(f"{failed} of {len(jobs)} runs failed" if failed else f"all {len(jobs)} runs passed")
    print("\nsummary")
    print("\n".join(lines))
    if arguments.report:
        command = " ".join(["python3 benches/sizing/run.py"] + sys.argv[1:])
        arguments.report.write_text(f"Written by {command}\n" + "\n".join(lines) + "\n")
        print(f"wrote {arguments.report}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
