"""Power and delay benches"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from anquo.errors import SourceError
from anquo.patterns import PATTERN_BITS, read_patterns

ROOT = Path(__file__).resolve().parent.parent
PATTERNS = ROOT / "benches" / "power" / "activity.patterns"

DRIVER = "sg13g2_buf_2"
KIT_FLOP = "sg13g2_dfrbp_1"
GATED = "ANQ_GDFF_1"
BASELINE = "ANQ_TGFF_1"

LOAD_FF = 10
SLEW_PS = 100

# A straight ramp whose 20 to 80 % part takes SLEW_PS
RAMP_PS = round(SLEW_PS / 0.6, 1)

# Maximum time step of every transient, and the step that the clock-to-Q bench keeps
MAX_STEP_PS = 50
TCQ_MAX_STEP_PS = 5

# Pins that the benches drive, and the edge on which each flip-flop captures
CELLS = {
    GATED: {"clock": "CLK", "data": "D", "sleep": "SLEEP", "output": "Q", "edge": "fall"},
    BASELINE: {"clock": "CLK", "data": "D", "output": "Q", "edge": "fall"},
    KIT_FLOP: {"clock": "CLK", "data": "D", "reset": "RESET_B", "output": "Q", "edge": "rise"},
}

IDLE_PERIOD_NS = 10.0
IDLE_CYCLES = 4
ACTIVITY_FREQUENCIES = (("100mhz", 10.0), ("400mhz", 2.5), ("1ghz", 1.0))
TCQ_PERIOD_NS = 4.0

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


class BenchError(Exception):
    pass


@dataclass
class Wave:
    """A logic waveform: its level at time 0 and the times (ns) at which each new level starts"""
    name: str
    start: int
    edges: list = field(default_factory=list)

    def set(self, time, level):
        last = self.edges[-1] if self.edges else (0.0, self.start)
        if time < last[0]:
            raise BenchError(f"wave {self.name}: edge at {time} ns before the edge at {last[0]} ns")
        if level != last[1]:
            self.edges.append((time, level))

    def level(self, time):
        value = self.start
        for edge, level in self.edges:
            if edge <= time:
                value = level
        return value


@dataclass
class Flop:
    """A cell under test, its input waves and the bits that its output must hold"""
    name: str
    cell: str
    inputs: dict
    checks: list = field(default_factory=list)


@dataclass
class Window:
    name: str
    start: float
    stop: float


@dataclass
class Figure:
    """A printed figure: the greatest of its terms, each a flop or a pair of flops"""
    name: str
    kind: str
    terms: list


@dataclass
class Plan:
    name: str
    source: str
    waves: dict
    flops: list
    windows: list
    stop: float
    figures: list = field(default_factory=list)
    buffered: bool = True
    max_step_ps: float = MAX_STEP_PS
    captures: list = field(default_factory=list)

    def flop(self, name):
        for flop in self.flops:
            if flop.name == name:
                return flop
        raise BenchError(f"bench {self.name} has no flop {name}")


def kit_spice():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def subckt_ports(path, cell):
    """The port order of a subcircuit in a SPICE or CDL file"""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    for line in text.splitlines():
        match = SUBCKT.match(line.strip())
        if match and match.group(1) == cell:
            return match.group(2).split()
    raise BenchError(f"{path}: no subcircuit {cell}")


def cell_ports(cell, root=ROOT):
    if cell.startswith("sg13g2_"):
        return subckt_ports(kit_spice(), cell)
    return subckt_ports(Path(root) / "cells" / cell / f"{cell}.cdl", cell)


def clock_wave(segments):
    """CLK high in the first half of every cycle; segments are (start, period, cycles)"""
    wave = Wave("clk", 0)
    for start, period, cycles in segments:
        for cycle in range(cycles):
            wave.set(start + cycle * period, 1)
            wave.set(start + cycle * period + period / 2, 0)
    return wave


def data_time(start, period, cycle):
    """D for a cycle is set in the middle of the low phase before it"""
    return start + (cycle - 1) * period + 3 * period / 4


def sleep_time(start, period, cycle):
    """SLEEP for a cycle changes in the middle of its high phase"""
    return start + cycle * period + period / 4


def window_of(name, start, period, cycles):
    # Start after the first capture that follows the settling cycle. The stimulus repeats with
    # the window, and so does the cell's state, which a SLEEP edge before that capture could
    # leave unlike the state at the window's end.
    offset = 5 * period / 8
    return Window(name, start + period + offset, start + (cycles + 1) * period + offset)


def last_cycle(cell, cycles):
    """The cycle whose bit a flop holds at the end of a window of so many cycles"""
    return cycles + 1 if CELLS[cell]["edge"] == "rise" else cycles


def check_time(cell, start, period, cycles):
    """Just before the capture that follows the last one in the window, when Q has long settled"""
    following = last_cycle(cell, cycles) + 1
    return start + following * period + (period / 2 if CELLS[cell]["edge"] == "fall" else 0) - period / 16


def static_waves():
    return {"low": Wave("low", 0), "high": Wave("high", 1)}


def flop_inputs(cell, clock, data, sleep="low"):
    pins = CELLS[cell]
    inputs = {pins["clock"]: clock, pins["data"]: data}
    if "sleep" in pins:
        inputs[pins["sleep"]] = sleep
    if "reset" in pins:
        inputs[pins["reset"]] = "high"
    return inputs


def tcq_plan():
    period = TCQ_PERIOD_NS
    start = period / 2
    bits = (0, 0, 1, 0)
    waves = static_waves()
    waves["clk"] = clock_wave([(start, period, len(bits))])
    data = Wave("d", bits[0])
    for cycle, bit in enumerate(bits):
        if cycle:
            data.set(data_time(start, period, cycle), bit)
    waves["d"] = data

    flops = [
        Flop("gdff_1", GATED, flop_inputs(GATED, "clk", "d")),
        Flop("tgff_1", BASELINE, flop_inputs(BASELINE, "clk", "d")),
        Flop("dfrbp", KIT_FLOP, flop_inputs(KIT_FLOP, "clk", "d")),
    ]

    # Captures of a 1 in cycle 2 and of a 0 in cycle 3
    captures = []
    for flop in flops:
        edge = CELLS[flop.cell]["edge"]
        for cycle, sense in ((2, "rise"), (3, "fall")):
            time = start + cycle * period + (period / 2 if edge == "fall" else 0)
            captures.append((flop.name, sense, edge, time))
    return Plan("tcq", "the clock-to-Q plan in anquo.benches", waves, flops, [],
                start + len(bits) * period, buffered=False, max_step_ps=TCQ_MAX_STEP_PS,
                captures=captures)


def idle_plan():
    period = IDLE_PERIOD_NS
    start = period / 2
    cycles = IDLE_CYCLES

    # The first cycle stores D and the second puts the cell to sleep. The window starts one cycle
    # later, since the footer's node charges from CKB at the first CLK high asleep.
    settle = 2
    total = cycles + settle + 1
    waves = static_waves()
    waves["clk"] = clock_wave([(start, period, total)])

    # D toggling at a quarter of the clock, with the window holding whole periods of it
    toggle = Wave("toggle", 0)
    for cycle in range(1, total):
        toggle.set(data_time(start, period, cycle), (cycle // 2) % 2)
    waves["toggle"] = toggle

    asleep = Wave("asleep", 0)
    asleep.set(sleep_time(start, period, 1), 1)
    waves["asleep"] = asleep

    first = start + (settle - 1) * period
    window = window_of("idle", first, period, cycles)
    flops = []
    for data, held in (("low", 0), ("high", 1), ("toggle", None)):
        tag = "toggle" if held is None else f"d{held}"

        def bit(cycle):
            return held if held is not None else (cycle // 2) % 2

        gated_check = check_time(GATED, first, period, cycles)
        kit_check = check_time(KIT_FLOP, first, period, cycles)
        flops.append(Flop(f"asleep_{tag}", GATED, flop_inputs(GATED, "clk", data, "asleep"),
                          [("idle", gated_check, bit(0))]))
        flops.append(Flop(f"awake_{tag}", GATED, flop_inputs(GATED, "clk", data),
                          [("idle", gated_check, bit(last_cycle(GATED, cycles) + settle - 1))]))
        flops.append(Flop(f"dfrbp_{tag}", KIT_FLOP, flop_inputs(KIT_FLOP, "clk", data),
                          [("idle", kit_check, bit(last_cycle(KIT_FLOP, cycles) + settle - 1))]))

    def run(name):
        return (name, "idle")

    def pairs(numerator, denominator, tags=("d0", "d1")):
        return [(run(f"{numerator}_{tag}"), run(f"{denominator}_{tag}")) for tag in tags]

    figures = []
    for mode in ("asleep", "awake", "dfrbp"):
        held = [run(f"{mode}_d0"), run(f"{mode}_d1")]
        figures.append(Figure(f"{mode}_uw", "power", held))
        figures.append(Figure(f"{mode}_vdd_uw", "vdd", held))
        figures.append(Figure(f"{mode}_clk_pin_uw", "pin:CLK", held))
        figures.append(Figure(f"{mode}_toggle_uw", "power", [run(f"{mode}_toggle")]))
        figures.append(Figure(f"{mode}_toggle_vdd_uw", "vdd", [run(f"{mode}_toggle")]))
        for term in held:
            figures.append(Figure(f"{term[0]}_uw", "power", [term]))
            figures.append(Figure(f"{term[0]}_vdd_uw", "vdd", [term]))
    figures += [
        Figure("asleep_to_awake", "ratio", pairs("asleep", "awake")),
        Figure("asleep_to_dfrbp", "ratio", pairs("asleep", "dfrbp")),
        Figure("asleep_vdd_to_awake", "vdd_ratio", pairs("asleep", "awake")),
        Figure("asleep_vdd_to_dfrbp", "vdd_ratio", pairs("asleep", "dfrbp")),
        Figure("asleep_toggle_to_awake", "ratio", pairs("asleep", "awake", ("toggle",))),
        Figure("asleep_toggle_to_dfrbp", "ratio", pairs("asleep", "dfrbp", ("toggle",))),
    ]
    return Plan("idle_gdff_1", "the idle plan in anquo.benches", waves, flops, [window],
                start + total * period, figures)


def activity_plan(patterns):
    waves = static_waves()
    segments = []
    windows = []
    checks = []
    start = ACTIVITY_FREQUENCIES[0][1] / 2
    for name, period in ACTIVITY_FREQUENCIES:
        segments.append((start, period, PATTERN_BITS + 2))
        windows.append(window_of(name, start, period, PATTERN_BITS))
        checks.append((name, start, period))
        start += (PATTERN_BITS + 2) * period
    waves["clk"] = clock_wave(segments)

    flops = []
    figures = []
    for pattern in patterns:
        data = Wave(f"d_{pattern.name}", pattern.bit(0))
        sleep = Wave(f"sleep_{pattern.name}", 0)
        for segment_start, period, cycles in segments:
            sleep.set(sleep_time(segment_start, period, 0), 0)
            for cycle in range(cycles):
                data.set(data_time(segment_start, period, cycle), pattern.bit(cycle))
                if cycle:
                    gated = int(pattern.bit(cycle) == pattern.bit(cycle - 1))
                    sleep.set(sleep_time(segment_start, period, cycle), gated)
        waves[data.name] = data
        waves[sleep.name] = sleep

        members = [
            Flop(f"dfrbp_{pattern.name}", KIT_FLOP, flop_inputs(KIT_FLOP, "clk", data.name)),
            Flop(f"tgff_1_{pattern.name}", BASELINE, flop_inputs(BASELINE, "clk", data.name)),
            Flop(f"gdff_1_awake_{pattern.name}", GATED, flop_inputs(GATED, "clk", data.name)),
            Flop(f"gdff_1_{pattern.name}", GATED, flop_inputs(GATED, "clk", data.name, sleep.name)),
        ]
        for flop in members:
            last = pattern.bit(last_cycle(flop.cell, PATTERN_BITS))
            flop.checks = [(segment, check_time(flop.cell, begin, period, PATTERN_BITS), last)
                           for segment, begin, period in checks]
        flops += members

        for segment, _ in ACTIVITY_FREQUENCIES:
            for flop in members:
                key = f"{flop.name}_{segment}"
                figures.append(Figure(f"{key}_uw", "power", [(flop.name, segment)]))
                figures.append(Figure(f"{key}_vdd_uw", "vdd", [(flop.name, segment)]))
                if flop.cell != KIT_FLOP:
                    pair = ((flop.name, segment), (members[0].name, segment))
                    figures.append(Figure(f"{key}_to_dfrbp", "ratio", [pair]))
                    figures.append(Figure(f"{key}_vdd_to_dfrbp", "vdd_ratio", [pair]))
    return Plan("activity", "benches/power/activity.patterns", waves, flops, windows,
                start, figures)


def format_ns(value):
    text = f"{value:.5f}".rstrip("0").rstrip(".")
    return f"{text}n"


def pwl(wave, ramp_ns):
    if not wave.edges:
        return "{vdd}" if wave.start else "0"
    points = [(0.0, wave.start)]
    level = wave.start
    for time, new in wave.edges:
        if time < points[-1][0]:
            raise BenchError(f"wave {wave.name}: edges closer than the ramp at {time} ns")
        if time > points[-1][0]:
            points.append((time, level))
        points.append((time + ramp_ns, new))
        level = new
    words = []
    for time, value in points:
        words.append(f"{format_ns(time)} {'{vdd}' if value else '0'}")
    lines = []
    for index in range(0, len(words), 6):
        lines.append(" ".join(words[index:index + 6]))
    return "PWL(" + "\n+ ".join(lines) + ")"


def instance(name, cell, connections, root):
    ports = cell_ports(cell, root)
    missing = [port for port in ports if port not in connections]
    if missing:
        raise BenchError(f"{name}: no connection for {cell} port {', '.join(missing)}")
    return f"X{name} {' '.join(connections[port] for port in ports)} {cell}"


def supply_current(name, source, window):
    return f".meas tran {name} avg i({source}) from={format_ns(window.start)} to={format_ns(window.stop)}"


def used_waves(plan):
    names = []
    for flop in plan.flops:
        for wave in flop.inputs.values():
            if wave not in names:
                names.append(wave)
    return names


def deck_text(plan, root=ROOT):
    ramp_ns = RAMP_PS / 1000
    lines = [
        f"{plan.name} bench, written by python3 -m anquo.benches from {plan.source}; do not edit",
        "",
        f"* Inputs ramp in {RAMP_PS:g} ps from rail to rail, {SLEW_PS} ps from 20 to 80 %",
        "VSS vss 0 0",
    ]

    # Sources
    lines += ["", "* stimulus"]
    for name in used_waves(plan):
        lines.append(f"V{name} w_{name} 0 {pwl(plan.waves[name], ramp_ns)}")

    # Unloaded drivers
    if plan.buffered:
        lines += ["", f"* unloaded {DRIVER} drivers, one a waveform, each on its own supply"]
        for name in used_waves(plan):
            lines.append(f"Vs_ref_{name} s_ref_{name} 0 {{vdd}}")
            lines.append(instance(f"ref_{name}", DRIVER,
                                  {"A": f"w_{name}", "X": f"ref_{name}", "VDD": f"s_ref_{name}",
                                   "VSS": "vss"}, root))

    # Cells under test
    for flop in plan.flops:
        pins = CELLS[flop.cell]
        lines += ["", f"* {flop.cell} as {flop.name}"]
        connections = {"VDD": f"s_{flop.name}", "VSS": "vss", pins["output"]: f"q_{flop.name}"}
        lines.append(f"Vs_{flop.name} s_{flop.name} 0 {{vdd}}")
        for pin, wave in flop.inputs.items():
            if plan.buffered:
                node = f"{flop.name}_{pin.lower()}"
                lines.append(f"Vs_{node} s_{node} 0 {{vdd}}")
                lines.append(instance(node, DRIVER, {"A": f"w_{wave}", "X": node, "VDD": f"s_{node}",
                                                     "VSS": "vss"}, root))
                connections[pin] = node
            else:
                connections[pin] = f"w_{wave}"
        for port in cell_ports(flop.cell, root):
            connections.setdefault(port, f"{flop.name}_{port.lower()}_open")
        lines.append(instance(flop.name, flop.cell, connections, root))
        lines.append(f"C{flop.name} q_{flop.name} 0 {LOAD_FF}f")

    # A tighter truncation error than the default, after benches/power/step_study.txt
    lines += ["", ".option trtol=1", f".tran 10p {format_ns(plan.stop)} 0 {plan.max_step_ps:g}p"]
    lines += measures(plan)
    # Batch mode runs the transient once; a run command here would run it again
    lines += ["", ".control", "set num_threads=1", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def measures(plan):
    lines = []
    if plan.name == "tcq":
        lines += ["", "* clock-to-Q from CLK at half VDD to Q at half VDD"]
        pairs = {}
        for flop, sense, edge, time in plan.captures:
            name = f"tcq_{flop}_{sense}"
            lines.append(f".meas tran {name} trig v(w_clk) val={{vdd/2}} td={format_ns(time - 1)} {edge}=1"
                         f" targ v(q_{flop}) val={{vdd/2}} td={format_ns(time - 1)} {sense}=1")
            lines.append(f".meas tran {flop}_{sense}_ps param='{name}*1e12'")
            pairs.setdefault(flop, []).append(name)
        for flop in ("gdff_1", "tgff_1"):
            numerator = "+".join(pairs[flop])
            denominator = "+".join(pairs["dfrbp"])
            lines.append(f".meas tran {flop}_to_dfrbp param='({numerator})/({denominator})'")
        return lines

    for window in plan.windows:
        lines += ["", f"* mean supply currents over the {window.name} window, negative when drawn"]
        if plan.buffered:
            for name in used_waves(plan):
                lines.append(supply_current(f"i_ref_{name}_{window.name}", f"Vs_ref_{name}", window))
        for flop in plan.flops:
            lines.append(supply_current(f"i_{flop.name}_{window.name}_vdd", f"Vs_{flop.name}", window))
            if plan.buffered:
                for pin in flop.inputs:
                    node = f"{flop.name}_{pin.lower()}"
                    lines.append(supply_current(f"i_{flop.name}_{window.name}_{pin.lower()}",
                                                f"Vs_{node}", window))
    lines += ["", "* stored bits"]
    for flop in plan.flops:
        for window, time, _ in flop.checks:
            lines.append(f".meas tran q_{flop.name}_{window} find v(q_{flop.name}) at={format_ns(time)}")
    return lines


def plan_named(name, patterns_path=PATTERNS):
    if name == "tcq":
        return tcq_plan()
    if name == "idle_gdff_1":
        return idle_plan()
    if name == "activity":
        return activity_plan(read_patterns(patterns_path))
    raise BenchError(f"no bench named {name}")


BENCHES = ("tcq", "idle_gdff_1", "activity")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.benches",
                                     description="Write the power and delay benches.")
    parser.add_argument("benches", nargs="*", default=list(BENCHES), metavar="BENCH")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "benches", metavar="DIR")
    parser.add_argument("--patterns", type=Path, default=PATTERNS, metavar="FILE")
    arguments = parser.parse_args(argv)

    arguments.out.mkdir(parents=True, exist_ok=True)
    for name in arguments.benches:
        try:
            plan = plan_named(name, arguments.patterns)
            text = deck_text(plan)
        except (BenchError, SourceError) as error:
            print(f"benches: {error}", file=sys.stderr)
            return 1
        path = arguments.out / f"{name}.cir"
        path.write_text(text, encoding="utf-8")
        print(f"benches: wrote {path} ({len(plan.flops)} cells, {format_ns(plan.stop)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
