"""Clock skew and clock-to-Q of the banks"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from anquo.crosscheck import CORNERS, corner_header
from anquo.ngspice import RunError, ngspice_folder, run_deck
from anquo.power import ReportError, read_measures

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parents[1]
EXTRACTED = ROOT / "build" / "extracted"
BUILD = ROOT / "build" / "banks"
REPORT = BENCHES / "clock_skew.txt"
LIBERTY = ROOT / "lib" / "anquo_tt_1p20V_25C.lib"

BANKS = ("ANQ_GDFF2_1", "ANQ_GDFF4_1")
SINGLE = "ANQ_GDFF_1"
BANK_CORNERS = ("tt", "ss")

# Bench conditions: CLK slew from 20 to 80 % of VDD, and the load on each Q
SLEW_PS = 100.0
LOAD_FF = 10.0

# Nets of a bit whose wire capacitance the report compares between the end bits
BIT_NETS = ("s", "f", "q")

# The farthest bit's clock-to-Q may lie this share past the nearest bit's
SPREAD_LIMIT = 0.05

# Clock edges: CLK falls at 2 ns to store 0, at 6 ns to store 1 and at 10 ns to store 0 again
FIRST_FALL_NS = 2.0
RISE_EDGE_NS = 6.0
FALL_EDGE_NS = 10.0
PERIOD_NS = 4.0
STOP_NS = 12.0
SETUP_NS = 1.5

DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b", re.IGNORECASE)
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
RESISTOR = re.compile(r"^R\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SPICE_NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum]?)$", re.IGNORECASE)


class BenchError(Exception):
    pass


# extracted netlist
def spice_number(path, number, text):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise BenchError(f"{path}:{number}: '{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_cell(path, cell):
    """Ports, transistors, wire capacitors and wire resistors of a flat subcircuit that signoff
    extract wrote"""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the extracted netlist ({error.strerror})") from None
    ports = None
    transistors = []
    capacitors = []
    resistors = []
    inside = False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        device = DEVICE.match(line)
        if device:
            drain, gate, source, _, kind = device.groups()
            transistors.append((drain.lower(), gate.lower(), source.lower(), kind.lower()))
            continue
        capacitor = CAPACITOR.match(line)
        if capacitor:
            first, second, value = capacitor.groups()
            capacitors.append((first.lower(), second.lower(), spice_number(path, number, value)))
            continue
        resistor = RESISTOR.match(line)
        if resistor:
            first, second, value = resistor.groups()
            resistors.append((first.lower(), second.lower(), spice_number(path, number, value)))
            continue
        raise BenchError(f"{path}:{number}: line not understood: {line.strip()}")
    if ports is None:
        raise BenchError(f"{path}: no subcircuit {cell}")
    if not transistors:
        raise BenchError(f"{path}: no transistors in {cell}")
    return ports, transistors, capacitors, resistors


def net_of(node):
    """The net of an extracted node: an RC extraction names the pieces of net N as N__..."""
    return node.split("__")[0]


def bit_suffixes(path, ports):
    """The bit names of a cell: '' for a single flip-flop, '0' to 'n-1' for a bank"""
    if "D" in ports and "Q" in ports:
        return [""]
    bits = sorted(int(port[1:]) for port in ports if re.fullmatch(r"D[0-9]+", port))
    if not bits or bits != list(range(len(bits))):
        raise BenchError(f"{path}: ports {' '.join(ports)} give no bits D0 to Dn")
    missing = [f"Q{bit}" for bit in bits if f"Q{bit}" not in ports]
    if missing:
        raise BenchError(f"{path}: no output {', '.join(missing)}")
    return [str(bit) for bit in bits]


def master_gate_node(path, transistors, suffix):
    """The GCK node at the gate of a bit's nmos master pass gate, from DB to M"""
    ends = {f"db{suffix}", f"m{suffix}"}
    found = [gate for drain, gate, source, kind in transistors
             if kind.endswith("nmos") and {net_of(drain), net_of(source)} == ends]
    if not found:
        raise BenchError(f"{path}: no nmos between db{suffix} and m{suffix}, the master pass gate of bit"
                         f" {suffix or 0}")
    nodes = sorted(set(found))
    if len(nodes) > 1:
        raise BenchError(f"{path}: the master pass gate of bit {suffix or 0} has gates on {' '.join(nodes)}")
    if net_of(nodes[0]) != "gck":
        raise BenchError(f"{path}: the master pass gate of bit {suffix or 0} is driven by {nodes[0]}, not GCK")
    return nodes[0]


def wire_capacitance(capacitors, prefix):
    """Wire capacitance in fF of the nodes of one net, to every other net"""
    def on_net(node):
        return node == prefix or (node.startswith(prefix + "_") or node.startswith(prefix + "."))
    return sum(value for first, second, value in capacitors if on_net(first) != on_net(second)
               and (on_net(first) or on_net(second))) * 1e15


# decks
def ramp_ps(slew_ps):
    """Rail-to-rail time of a linear ramp with the given 20 to 80 % slew"""
    return slew_ps / 0.6


def clock_wave(slew_ps):
    ramp = ramp_ps(slew_ps) / 1000
    points = ["0n {vdd}"]
    edge = FIRST_FALL_NS
    while edge < STOP_NS:
        points += [f"{edge:g}n {{vdd}}", f"{edge + ramp:.4f}n 0",
                   f"{edge + PERIOD_NS / 2:g}n 0", f"{edge + PERIOD_NS / 2 + ramp:.4f}n {{vdd}}"]
        edge += PERIOD_NS
    return " ".join(points)


def data_wave(slew_ps):
    ramp = ramp_ps(slew_ps) / 1000
    up = RISE_EDGE_NS - SETUP_NS
    down = FALL_EDGE_NS - SETUP_NS
    return f"0n 0 {up:g}n 0 {up + ramp:.4f}n {{vdd}} {down:g}n {{vdd}} {down + ramp:.4f}n 0"


def deck(cell, corner, netlist, ports, bits, probes, slew_ps=SLEW_PS, load_ff=LOAD_FF):
    """A bench deck: every D driven alike, SLEEP low, a load on every Q, CLK with the given slew"""
    connections = []
    for port in ports:
        if port == "CLK":
            connections.append("clk")
        elif port == "SLEEP":
            connections.append("sleep")
        elif port == "VDD":
            connections.append("vdd")
        elif port == "VSS":
            connections.append("0")
        elif re.fullmatch(r"D[0-9]*", port):
            connections.append("d")
        elif re.fullmatch(r"Q[0-9]*", port):
            connections.append(port.lower())
        else:
            raise BenchError(f"{netlist}: port {port} has no place in the bench")
    lines = [f"{cell} at {corner}, written by python3 benches/banks/clock_skew.py; do not edit"]
    lines += corner_header(corner)
    lines += [f".include {netlist}", "",
              "Vdd vdd 0 {vdd}", "Vsleep sleep 0 0",
              f"Vclk clk 0 PWL({clock_wave(slew_ps)})",
              f"Vd d 0 PWL({data_wave(slew_ps)})",
              f"Xcell {' '.join(connections)} {cell}"]
    lines += [f"Cq{suffix} q{suffix} 0 {load_ff:g}f" for suffix in bits]
    lines += ["", ".option trtol=1", f".tran 1p {STOP_NS:g}n 0 5p", ""]

    # measures
    for name, node in probes.items():
        for edge, label in ((RISE_EDGE_NS, "rise"), (FALL_EDGE_NS, "fall")):
            start = edge - 0.5
            lines.append(f".meas tran gck_{name}_{label} trig v(clk) val={{vdd/2}} td={start:g}n fall=1"
                         f" targ v(xcell.{node}) val={{vdd/2}} td={start:g}n fall=1")
    for name, suffix in zip(probes, probe_bits(bits)):
        for edge, label in ((RISE_EDGE_NS, "rise"), (FALL_EDGE_NS, "fall")):
            start = edge - 0.5
            lines.append(f".meas tran tcq_{name}_{label} trig v(clk) val={{vdd/2}} td={start:g}n fall=1"
                         f" targ v(q{suffix}) val={{vdd/2}} td={start:g}n {label}=1")
    lines += ["", ".control", "set num_threads=1", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def probe_bits(bits):
    """The nearest and the farthest bit; a single flip-flop is both"""
    return [bits[0], bits[-1]]


# figures
def figure(measures, name, where):
    if name not in measures:
        raise BenchError(f"{where}: no measure {name}")
    return measures[name] * 1e12


def greatest(values):
    """The value of greatest size, with its sign"""
    if not values:
        raise BenchError("no values to compare")
    return max(values, key=abs)


def figures(measures, where):
    """Delays in ps of the nearest and the farthest bit, the skew of GCK and the spread of clock-to-Q"""
    result = {}
    for label in ("rise", "fall"):
        for name in ("first", "last"):
            result[f"gck_{name}_{label}"] = figure(measures, f"gck_{name}_{label}", where)
            result[f"tcq_{name}_{label}"] = figure(measures, f"tcq_{name}_{label}", where)
        if not result[f"tcq_first_{label}"] > 0:
            raise BenchError(f"{where}: clock-to-Q {label} of the nearest bit is {result[f'tcq_first_{label}']:.1f} ps")
    result["skew"] = greatest([result[f"gck_last_{label}"] - result[f"gck_first_{label}"]
                               for label in ("rise", "fall")])
    result["spread"] = greatest([(result[f"tcq_last_{label}"] - result[f"tcq_first_{label}"])
                                 / result[f"tcq_first_{label}"] for label in ("rise", "fall")])
    return result


def within(result):
    return abs(result["spread"]) <= SPREAD_LIMIT


# Liberty
def liberty_clock_to_q(path, cell, slew_ns, load_pf):
    """cell_rise and cell_fall of CLK to Q at the index point nearest a slew and a load"""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise BenchError(f"{path}: cannot read the Liberty ({error.strerror})") from None
    body = group_body(path, text, rf"\bcell\s*\(\s*\"?{cell}\"?\s*\)")
    pin = group_body(path, body, r"\bpin\s*\(\s*\"?Q\"?\s*\)")
    timing = None
    for match in re.finditer(r"\btiming\s*\(\s*\)", pin):
        candidate = group_body(path, pin[match.start():], r"\btiming\s*\(\s*\)")
        if re.search(r'related_pin\s*:\s*"?CLK"?\s*;', candidate):
            timing = candidate
            break
    if timing is None:
        raise BenchError(f"{path}: {cell} has no timing of Q against CLK")
    result = {}
    for table in ("cell_rise", "cell_fall"):
        values = group_body(path, timing, rf"\b{table}\s*\([^)]*\)")
        index_1 = numbers(path, values, "index_1")
        index_2 = numbers(path, values, "index_2")
        rows = numbers(path, values, "values")
        if len(rows) != len(index_1) * len(index_2):
            raise BenchError(f"{path}: {cell} {table} has {len(rows)} values for a"
                             f" {len(index_1)} by {len(index_2)} table")
        row = min(range(len(index_1)), key=lambda index: abs(index_1[index] - slew_ns))
        column = min(range(len(index_2)), key=lambda index: abs(index_2[index] - load_pf))
        result[table] = (index_1[row], index_2[column], rows[row * len(index_2) + column])
    return result


def group_body(path, text, header):
    match = re.search(header + r"\s*\{", text)
    if not match:
        raise BenchError(f"{path}: no group {header}")
    depth = 0
    for index in range(match.end() - 1, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[match.end():index]
    raise BenchError(f"{path}: group {header} is not closed")


def numbers(path, text, name):
    match = re.search(rf"\b{name}\s*\((.*?)\)\s*;", text, re.S)
    if not match:
        raise BenchError(f"{path}: no {name}")
    words = re.findall(r"[^\s,\"\\]+", match.group(1))
    try:
        return [float(word) for word in words]
    except ValueError:
        raise BenchError(f"{path}: {name} holds something other than numbers") from None


# runs
def run(cell, corner, extracted, slew_ps=SLEW_PS, load_ff=LOAD_FF, tag=""):
    netlist = Path(extracted) / f"{cell}.spice"
    ports, transistors, capacitors, resistors = read_cell(netlist, cell)
    bits = bit_suffixes(netlist, ports)
    first, last = probe_bits(bits)
    probes = {"first": master_gate_node(netlist, transistors, first),
              "last": master_gate_node(netlist, transistors, last)}
    folder = ngspice_folder(BUILD / f"{cell}_{corner}{tag}")
    text = deck(cell, corner, netlist, ports, bits, probes, slew_ps, load_ff)
    print(f"clock_skew: {cell} at {corner}{tag}: ngspice in {folder.relative_to(ROOT)}", flush=True)
    start = time.process_time()
    run_deck(folder, text)
    measures = read_measures(folder / "run.log")
    result = figures(measures, folder / "run.log")
    result["probes"] = probes
    result["bits"] = len(bits)
    result["gck_ff"] = wire_capacitance(capacitors, "gck")
    result["gckb_ff"] = wire_capacitance(capacitors, "gckb")
    result["bit_ff"] = {net: (wire_capacitance(capacitors, f"{net}{first}"),
                              wire_capacitance(capacitors, f"{net}{last}")) for net in BIT_NETS}
    print(f"clock_skew: {cell} at {corner}{tag}: skew {result['skew']:.2f} ps, clock-to-Q spread"
          f" {100 * result['spread']:.2f} %", flush=True)
    return result


def report_lines(results, single, liberty):
    lines = [f"Written by python3 benches/banks/clock_skew.py on the netlists of signoff extract, CLK slew"
             f" {SLEW_PS:g} ps (20 to 80 %), {LOAD_FF:g} fF on each Q, D set up {SETUP_NS:g} ns ahead",
             "cell, corner, bits, GCK wire fF, GCKB wire fF, GCK node at bit 0, at the last bit,"
             " CLK fall to GCK fall at bit 0 and the last bit (ps, Q rising edge), skew (ps),"
             " clock-to-Q rise at bit 0 and the last bit (ps), fall at bit 0 and the last bit (ps),"
             " greatest spread (%), within 5 %, wire fF of S, F and Q at bit 0 and the last bit"]
    for (cell, corner), result in results.items():
        lines.append(f"{cell}, {corner}, {result['bits']}, {result['gck_ff']:.2f}, {result['gckb_ff']:.2f},"
                     f" {result['probes']['first']}, {result['probes']['last']},"
                     f" {result['gck_first_rise']:.2f}, {result['gck_last_rise']:.2f}, {result['skew']:.2f},"
                     f" {result['tcq_first_rise']:.2f}, {result['tcq_last_rise']:.2f},"
                     f" {result['tcq_first_fall']:.2f}, {result['tcq_last_fall']:.2f},"
                     f" {100 * result['spread']:.2f}, {'yes' if within(result) else 'no'}, "
                     + ", ".join(f"{first:.2f}, {last:.2f}" for first, last in result["bit_ff"].values()))
    bench, at_point = single
    lines.append(f"{SINGLE}, tt, bench at {SLEW_PS:g} ps and {LOAD_FF:g} fF: clock-to-Q rise"
                 f" {bench['tcq_first_rise']:.1f} ps, fall {bench['tcq_first_fall']:.1f} ps")
    rise, fall = liberty["cell_rise"], liberty["cell_fall"]
    lines.append(f"{SINGLE}, tt, bench at the nearest Liberty index point ({1000 * rise[0]:g} ps,"
                 f" {1000 * rise[1]:g} fF): rise {at_point['tcq_first_rise']:.1f} ps, fall"
                 f" {at_point['tcq_first_fall']:.1f} ps; {LIBERTY.relative_to(ROOT)} gives rise"
                 f" {1000 * rise[2]:.1f} ps, fall {1000 * fall[2]:.1f} ps")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/banks/clock_skew.py",
                                     description="Clock skew and clock-to-Q of the banks on their extracted netlists")
    parser.add_argument("cells", nargs="*", default=list(BANKS), help="banks to run (default: both)")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--workers", type=int, default=4, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args(argv)
    try:
        for corner in BANK_CORNERS:
            if corner not in CORNERS:
                raise BenchError(f"anquo.crosscheck has no corner {corner}")
        liberty = liberty_clock_to_q(LIBERTY, SINGLE, SLEW_PS / 1000, LOAD_FF / 1000)
        point_slew = liberty["cell_rise"][0] * 1000
        point_load = liberty["cell_rise"][1] * 1000
        jobs = {(cell, corner): (cell, corner, arguments.extracted) for cell in arguments.cells for corner in BANK_CORNERS}
        jobs[(SINGLE, "tt")] = (SINGLE, "tt", arguments.extracted)
        jobs[(SINGLE, "tt point")] = (SINGLE, "tt", arguments.extracted, point_slew, point_load, "_point")
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            futures = {key: pool.submit(run, *job) for key, job in jobs.items()}
            results = {key: future.result() for key, future in futures.items()}
        single = (results.pop((SINGLE, "tt")), results.pop((SINGLE, "tt point")))
        lines = report_lines(results, single, liberty)
        arguments.report.write_text("\n".join(lines) + "\n")
        print(f"clock_skew: wrote {arguments.report}")
        missed = [f"{cell} at {corner}" for (cell, corner), result in results.items() if not within(result)]
        if missed:
            print(f"clock_skew: clock-to-Q of the last bit is more than {100 * SPREAD_LIMIT:g} % from bit 0's"
                  f" in {', '.join(missed)}", file=sys.stderr)
            return 1
    except (BenchError, ReportError, RunError) as error:
        print(f"clock_skew: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
