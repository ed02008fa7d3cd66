"""Second method for the SLEEP timing that signoff does not simulate again"""

import csv
from pathlib import Path

import pytest

from anquo.crosscheck import CORNERS, EXTRACTED
from anquo.wake import run_cell_deck

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build" / "second_method" / "sleep_timing"
TABLE = ROOT / "doc" / "sleep_timing.csv"
CORNER = "tt"
VDD = CORNERS[CORNER][1]
RAMP_NS = 0.0186 / 0.6
FAST = "0.0186"

# The cell stores a bit by the CLK fall at 2 ns; the edge under test is the CLK fall at 6 ns
STORE_NS = 2.0
RISE_NS = 4.0
EDGE_NS = 6.0
STOP_NS = 9.0


def limit(figure, criterion):
    """A limit of the table at the corner and the fastest slews, in ns"""
    with TABLE.open() as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))][1:]
    for corner, name, rule, _, sleep, clock, value in rows:
        if (corner, name, rule, sleep, clock) == (CORNER, figure, criterion, FAST, FAST):
            return float(value)
    raise AssertionError(f"{TABLE} has no {figure} ({criterion}) at {CORNER}")


def d_hold(sense):
    """The hold of D at the fastest slews, from the typical Liberty"""
    from liberty.parser import parse_liberty
    library = parse_liberty((ROOT / "lib" / "anquo_tt_1p20V_25C.lib").read_text())
    cell = next(group for group in library.get_groups("cell") if group.args[0] == "ANQ_GDFF_1")
    pin = next(group for group in cell.get_groups("pin") if group.args[0] == "D")
    hold = next(timing for timing in pin.get_groups("timing") if str(timing["timing_type"]) == "hold_falling")
    return float(hold.get_groups(f"{sense}_constraint")[0].get_array("values")[0][0])


def source(name, start, changes):
    """A PWL source from a level and the 50 % times of its changes"""
    points = [f"0 {start * VDD}"]
    level = start
    for time, new in changes:
        points.append(f"{time - RAMP_NS / 2:.6f}n {level * VDD}")
        points.append(f"{time + RAMP_NS / 2:.6f}n {new * VDD}")
        level = new
    return f"V{name} {name} 0 PWL({' '.join(points)})"


def instance(name, bit, sleep_changes, data_changes, clock_changes):
    lines = [source(f"clk_{name}", 1, clock_changes), source(f"d_{name}", bit, data_changes),
             source(f"sleep_{name}", 0, sleep_changes),
             f"X{name} clk_{name} d_{name} sleep_{name} q_{name} vdd vss ANQ_GDFF_1", f"C{name} q_{name} 0 1f"]
    # Judge from just before the edges, since a stored 0 on S drifts up after the slave closes
    held = EDGE_NS - 0.2
    lines += [f".meas tran q_end_{name} find v(q_{name}) at={STOP_NS - 0.01}n",
              f".meas tran s_held_{name} find v(x{name}.s) at={held}n",
              f".meas tran s_low_{name} min v(x{name}.s) from={held}n to={STOP_NS}n",
              f".meas tran s_high_{name} max v(x{name}.s) from={held}n to={STOP_NS}n",
              f".meas tran q_low_{name} min v(q_{name}) from={held}n to={STOP_NS}n",
              f".meas tran q_high_{name} max v(q_{name}) from={held}n to={STOP_NS}n"]
    return lines


def cases():
    """Each limit moved by its own size to the safe side and to the unsafe side, for both bits"""
    late = limit("setup of SLEEP falling to CLK falling", "D reversed at its hold time is not stored")
    setup = limit("setup of SLEEP rising to CLK falling", "Q and S within 10 % of VDD")
    wake = limit("hold of SLEEP falling to CLK rising", "Q and S within 10 % of VDD")
    result = []
    for side, sign in (("safe", 1), ("unsafe", -1)):
        for bit in (0, 1):
            offset = late + sign * max(abs(late), 0.02)
            hold = d_hold("fall" if bit == 0 else "rise")
            result.append((f"late_{side}{bit}", "late", side, bit,
                           [(RISE_NS + 0.5, 1), (EDGE_NS - offset, 0)],
                           [(RISE_NS + 1.0, 1 - bit), (EDGE_NS + hold, bit)],
                           [(STORE_NS, 0), (RISE_NS, 1), (EDGE_NS, 0)]))
            offset = setup + sign * max(abs(setup), 0.02)
            result.append((f"setup_{side}{bit}", "held", side, bit, [(EDGE_NS - offset, 1)],
                           [(RISE_NS + 0.5, 1 - bit)], [(STORE_NS, 0), (RISE_NS, 1), (EDGE_NS, 0)]))
            offset = wake + sign * max(abs(wake), 0.02)
            result.append((f"wake_{side}{bit}", "held", side, bit, [(RISE_NS + 0.5, 1), (EDGE_NS + offset, 0)],
                           [(RISE_NS + 1.0, 1 - bit)],
                           [(STORE_NS, 0), (RISE_NS, 1), (EDGE_NS - 1.0, 0), (EDGE_NS, 1)]))
    return result


@pytest.fixture(scope="module")
def measures():
    netlist = EXTRACTED / "ANQ_GDFF_1.spice"
    assert netlist.exists(), f"{netlist} does not exist; run signoff first"
    lines = ["SLEEP timing second method", ".include corner.inc", ".include cell.spice",
             "VSS vss 0 0", "VDD vdd 0 {vdd}"]
    for name, _, _, bit, sleep, data, clock in cases():
        lines += instance(name, bit, sleep, data, clock)
    lines += [".option method=gear trtol=0.15 abstol=1.2e-9", f".tran 1p {STOP_NS}n 0 20p", ".end"]
    print(f"second method: {len(cases())} SLEEP timing cases at {CORNER} on the extracted cell")
    return run_cell_deck(CORNER, netlist.read_text(), BUILD, "\n".join(lines) + "\n")


def works(measures, name, kind, bit):
    """Whether one case keeps the bit that the limit protects"""
    end = measures[f"q_end_{name}"]
    if kind == "late":
        keeps = abs(end - (1 - bit) * VDD) < 0.1 * VDD
        print(f"second method: {name} {'keeps' if keeps else 'loses'} the D of the CLK fall")
        return keeps
    held = measures[f"s_held_{name}"]
    s_move = max(held - measures[f"s_low_{name}"], measures[f"s_high_{name}"] - held)
    q_move = max(bit * VDD - measures[f"q_low_{name}"], measures[f"q_high_{name}"] - bit * VDD)
    print(f"second method: {name} S moves {s_move * 1e3:.1f} mV, Q {q_move * 1e3:.1f} mV")
    return max(s_move, q_move) <= 0.1 * VDD


@pytest.mark.parametrize("figure", ["late", "setup", "wake"])
def test_each_limit_holds_on_its_safe_side_and_breaks_on_the_other(measures, figure):
    # The limit is the worse of the two bits, so past it one bit must break, not both
    results = {}
    for name, kind, side, bit, _, _, _ in cases():
        if name.startswith(figure):
            results.setdefault(side, []).append(works(measures, name, kind, bit))
    assert all(results["safe"]), f"{figure}: a bit is lost on the safe side of the limit"
    assert not all(results["unsafe"]), f"{figure}: both bits survive on the unsafe side of the limit"
