"""Second methods for the figures of the power and delay benches"""

import re
from dataclasses import dataclass
from pathlib import Path

from anquo.ngspice import kit_root, ngspice_folder, run_deck
from anquo.power import ReportError, read_measures

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
SPEC = ROOT / "build" / "signoff" / "anquo" / "spec"

CORNERS = {
    "tt": ("mos_tt", 1.20, 25),
    "ss": ("mos_ss", 1.08, 125),
    "fs_hot": ("mos_fs", 1.08, 125),
    "ff_hot": ("mos_ff", 1.32, 125),
}

# Nets of ANQ_GDFF_1 that switch with CLK while D is held, and their phases against CLK; asleep,
# the footer holds CKB, so only the CLK pin switches
AWAKE_PHASES = {"CLK": 1, "ckb": -1, "gckb": -1, "gck": 1}
ASLEEP_PHASES = {"CLK": 1}
AWAKE_CLOCK_NETS = ("ckb", "gckb", "gck")
ASLEEP_CLOCK_NETS = ()

# How far a bench figure may lie from its second method
SAME_DECK_TOLERANCE = 0.01
HAND_TOLERANCE = 0.15

DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


class CrossCheckError(Exception):
    pass


def agree(measured, expected, tolerance, what):
    """The ratio of a figure to its second method, which must lie within the tolerance of 1"""
    if not expected > 0:
        raise CrossCheckError(f"{what}: the second method gives {expected:.4g}, which cannot be compared")
    ratio = measured / expected
    if not 1 - tolerance <= ratio <= 1 + tolerance:
        raise CrossCheckError(f"{what}: {measured:.4g} against {expected:.4g} from the second method,"
                              f" a ratio of {ratio:.3f}, outside 1 +- {tolerance:g}")
    return ratio


def bench_figures(bench, corner, post=False, spec=SPEC):
    """What a bench printed in signoff's last run: the measures of its deck, and its post's figures"""
    folder = Path(spec) / bench / corner
    figures = read_measures(folder / "run.log")
    if post:
        figures.update(read_measures(folder / "post.log"))
    return figures


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise CrossCheckError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


@dataclass(frozen=True)
class Transistor:
    drain: str
    gate: str
    source: str
    type: str
    w: float
    ad: float
    pd: float
    as_: float
    ps: float


def read_extracted(path, cell):
    """Transistors and wire capacitors of a flat subcircuit that signoff extract wrote"""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise CrossCheckError(f"{path}: cannot read the extracted netlist ({error})") from None
    inside = False
    transistors = []
    capacitors = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        device = DEVICE.match(line)
        if device:
            drain, gate, source, _, type_, rest = device.groups()
            values = {key: spice_number(value) for key, value in PARAMETER.findall(rest)}
            missing = [key for key in ("w", "ad", "pd", "as", "ps") if key not in values]
            if missing:
                raise CrossCheckError(f"{path}:{number}: transistor without {', '.join(missing)}")
            transistors.append(Transistor(drain, gate, source, type_, values["w"], values["ad"],
                                          values["pd"], values["as"], values["ps"]))
            continue
        capacitor = CAPACITOR.match(line)
        if capacitor:
            first, second, value = capacitor.groups()
            capacitors.append((first, second, spice_number(value)))
            continue
        raise CrossCheckError(f"{path}:{number}: line not understood: {line.strip()}")
    if not transistors:
        raise CrossCheckError(f"{path}: no transistors of {cell}")
    return transistors, capacitors


def run_ngspice(folder, deck_text):
    """Run one deck in batch in its own folder and return its measures"""
    run_deck(folder, deck_text)
    return read_measures(Path(folder) / "run.log")


def corner_header(corner):
    if corner not in CORNERS:
        raise CrossCheckError(f"no corner {corner}")
    section, vdd, temperature = CORNERS[corner]
    library = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return [f".lib {library} {section}", f".temp {temperature}", f".param vdd={vdd}"]


def plain_deck(bench_text, corner, cells, extracted=EXTRACTED):
    """A bench deck with the corner and extracted netlists put in after its title line"""
    lines = bench_text.splitlines()
    includes = []
    for cell in cells:
        path = Path(extracted) / f"{cell}.spice"
        if not path.exists():
            raise CrossCheckError(f"{path} does not exist; run signoff extract first")
        includes.append(f".include {path}")
    return "\n".join([lines[0]] + corner_header(corner) + includes + lines[1:]) + "\n"


def unit_capacitances(folder, corner):
    """Gate capacitance per metre of width, and junction capacitance per square metre, per
    metre of perimeter and per metre of width beside the gate, from one-device runs"""
    vdd = CORNERS[corner][1]
    lines = ["unit capacitances"] + corner_header(corner) + ["VDD vdd 0 {vdd}"]
    up = "PWL(0 0 1n 0 2n {vdd})"
    down = "PWL(0 {vdd} 1n {vdd} 2n 0)"

    # Gates swing from off to on with source and drain at their rail
    lines += [f"VGN gn 0 {up}", "XGN 0 gn 0 0 sg13_lv_nmos w=1u l=0.13u",
              f"VGP gp 0 {down}", "XGP vdd gp vdd vdd sg13_lv_pmos w=1u l=0.13u"]

    # Drains swing with the gate off; sizes pair up to part area, perimeter and gate edge
    sizes = ((1.0, 2.0, 1.0), (0.25, 2.0, 1.0), (0.25, 1.0, 1.0), (0.25, 1.0, 2.0))
    for index, (area, perimeter, width) in enumerate(sizes):
        geometry = f"w={width}u l=0.13u ad={area}p pd={perimeter}u as=0.1p ps=0.5u"
        lines += [f"VJN{index} jn{index} 0 {up}", f"XJN{index} jn{index} 0 0 0 sg13_lv_nmos {geometry}",
                  f"VJP{index} jp{index} 0 {down}", f"XJP{index} jp{index} vdd vdd vdd sg13_lv_pmos {geometry}"]
    lines.append(".tran 1p 3n")
    for source in ["gn", "gp"] + [f"{kind}{index}" for kind in ("jn", "jp") for index in range(len(sizes))]:
        lines.append(f".meas tran q{source} integ i(v{source}) from=0.5n to=3n")
    lines.append(".end")
    measures = run_ngspice(ngspice_folder(folder), "\n".join(lines) + "\n")

    def capacitance(name):
        return abs(measures[name]) / vdd

    units = {}
    for kind, type_ in (("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos")):
        c = [capacitance(f"qj{kind}{index}") for index in range(len(sizes))]
        units[type_] = {
            "gate": capacitance(f"qg{kind}") / 1e-6,
            "area": (c[0] - c[1]) / 0.75e-12,
            "perimeter": (c[1] - c[2]) / 1e-6,
            "width": (c[3] - c[2]) / 1e-6,
        }
    return units


def net_capacitance(transistors, capacitors, net, units):
    """Wire, gate and junction capacitance of one net, in F, by part"""
    parts = {"wire": 0.0, "gate": 0.0, "junction": 0.0}
    for first, second, value in capacitors:
        if net in (first, second) and first != second:
            parts["wire"] += value
    for device in transistors:
        unit = units[device.type]
        if device.gate == net:
            parts["gate"] += unit["gate"] * device.w
        for terminal, area, perimeter in ((device.drain, device.ad, device.pd),
                                          (device.source, device.as_, device.ps)):
            if terminal == net:
                parts["junction"] += (unit["area"] * area + unit["perimeter"] * perimeter
                                      + unit["width"] * device.w)
    return parts


def cycle_energy(transistors, capacitors, phases, counted, units, vdd):
    """Energy in J that one clock cycle draws from VDD into the counted nets, each swinging rail
    to rail; phases give +1 or -1 for every switching net, and a net not listed is static"""
    energies = {}
    for net in counted:
        phase = phases[net]
        parts = net_capacitance(transistors, [], net, units)
        switched = parts["gate"] + parts["junction"]

        # A coupling capacitor moves twice the charge to an opposite net and none to a net in phase
        for first, second, value in capacitors:
            if first == second or net not in (first, second):
                continue
            other = second if first == net else first
            switched += value * (1 - phase * phases.get(other, 0))
        energies[net] = switched * vdd * vdd
    return energies


def asleep_leakage(folder, corner, extracted=EXTRACTED):
    """Supply power in W of ANQ_GDFF_1 asleep at a DC operating point, for D and the stored bit
    both 0 and both 1, the mean of CLK low and CLK high"""
    lines = ["asleep leakage"] + corner_header(corner)
    lines += [f".include {Path(extracted) / 'ANQ_GDFF_1.spice'}", "VSS vss 0 0", "VDUMMY dummy 0 0",
              "VHIGH high 0 {vdd}"]
    nodesets = []
    for bit in (0, 1):
        for clock in (0, 1):
            name = f"d{bit}_c{clock}"
            level = "high" if bit else "vss"
            lines.append(f"Vs_{name} s_{name} 0 {{vdd}}")
            lines.append(f"X{name} {'high' if clock else 'vss'} {level} high q_{name} s_{name} vss ANQ_GDFF_1")
            nodesets += [f"v(x{name}.s)={{{bit}*vdd}}", f"v(x{name}.sb)={{{1 - bit}*vdd}}",
                         f"v(x{name}.f)={{{bit}*vdd}}"]
    lines.append(".nodeset " + " ".join(nodesets))
    lines.append(".dc VDUMMY 0 1 1")
    for bit in (0, 1):
        for clock in (0, 1):
            lines.append(f".meas dc i_d{bit}_c{clock} find i(vs_d{bit}_c{clock}) at=0")
            lines.append(f".meas dc q_d{bit}_c{clock} find v(q_d{bit}_c{clock}) at=0")
    lines.append(".end")
    measures = run_ngspice(ngspice_folder(folder), "\n".join(lines) + "\n")

    vdd = CORNERS[corner][1]
    leakage = {}
    for bit in (0, 1):
        for clock in (0, 1):
            level = measures[f"q_d{bit}_c{clock}"]
            if abs(level - bit * vdd) > 0.1 * vdd:
                raise CrossCheckError(f"the DC operating point of the asleep cell with D = {bit} and"
                                      f" CLK = {clock} holds Q at {level:.3f} V")
        leakage[bit] = -vdd * (measures[f"i_d{bit}_c0"] + measures[f"i_d{bit}_c1"]) / 2
    return leakage

