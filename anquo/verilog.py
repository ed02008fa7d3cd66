"""Verilog models of the cells, with specify values from the typical Liberty"""

import argparse
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from anquo.library import CELLS, CHARACTERISED

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "lib" / "anquo_tt_1p20V_25C.lib"

# Write under build/ by default, so that the committed views change only through make update.
OUT = ROOT / "build" / "cells"

# The table entries that the specify block takes: the second slew and load of the delay tables,
# and the middle of the constraint tables. The pulse widths stay in Liberty alone, since Yosys
# does not read a $width check.
DELAY_POINT = (1, 1)
CONSTRAINT_POINT = (1, 1)


class VerilogError(Exception):
    pass


def read_library(path):
    path = Path(path)
    try:
        return parse_liberty(path.read_text())
    except OSError as error:
        raise VerilogError(f"{path}: cannot read ({error})") from None
    except Exception as error:
        raise VerilogError(f"{path}: not a Liberty file the parser reads ({error})") from None


def find_cell(library, name):
    for group in library.get_groups("cell"):
        if group.args and str(group.args[0]).strip('"') == name:
            return group
    raise VerilogError(f"the Liberty has no cell {name}")


def unquoted(value):
    return str(value).strip('"')


def table_value(timing, kind, point):
    tables = timing.get_groups(kind)
    if not tables:
        raise VerilogError(f"a timing group of {unquoted(timing['related_pin'])} has no {kind}")
    values = tables[0].get_array("values")
    row, column = point
    return float(values[row][column])


def specify_values(cell_group, cell):
    """Clock-to-Q of each clocking pin and the setup and hold of D, in ns"""
    pins = {unquoted(pin.args[0]): pin for pin in cell_group.get_groups("pin")}
    delays = {}
    for timing in pins["Q"].get_groups("timing"):
        related = unquoted(timing["related_pin"])
        delays[related] = (table_value(timing, "cell_rise", DELAY_POINT),
                           table_value(timing, "cell_fall", DELAY_POINT))
    for clock in CELLS[cell]["clocks"]:
        if clock not in delays:
            raise VerilogError(f"{cell} has no timing from {clock} to Q")
    limits = {}
    for timing in pins["D"].get_groups("timing"):
        kind = unquoted(timing["timing_type"])
        limits[kind] = max(table_value(timing, "rise_constraint", CONSTRAINT_POINT),
                           table_value(timing, "fall_constraint", CONSTRAINT_POINT))
    for kind in ("setup_falling", "hold_falling"):
        if kind not in limits:
            raise VerilogError(f"{cell} has no {kind} of D")
    if "SLEEP" in pins:
        for timing in pins["SLEEP"].get_groups("timing"):
            kind = unquoted(timing["timing_type"])
            table = "fall_constraint" if kind == "hold_rising" else "rise_constraint"
            limits[f"sleep_{kind}"] = table_value(timing, table, CONSTRAINT_POINT)
        for kind in ("setup_falling", "hold_falling", "hold_rising"):
            if f"sleep_{kind}" not in limits:
                raise VerilogError(f"{cell} has no {kind} of SLEEP")
    return delays, limits


def capture_lines(data, store):
    """One bit's capture at the fall of gck"""
    return [
        "  always @(negedge gck)",
        "    if (gck_before === 1'b1 && gck === 1'b0)",
        f"      {store} <= {data};",
        f"    else if ({data} !== {store})",
        f"      {store} <= 1'bx;",
    ]


def model_text(cell, delays, limits, source):
    inputs = CELLS[cell]["inputs"]
    clocks = CELLS[cell]["clocks"]
    capture = " | ".join(clocks)
    lines = [
        f"// {cell} model, written by python3 -m anquo.verilog from {source}; do not edit",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell} ({', '.join(inputs)}, Q);",
        f"  input {', '.join(inputs)};",
        "  output Q;",
        "  reg IQ;",
        "",
        f"  // D is captured when {capture} falls",
        f"  wire gck = {capture};",
        "",
        "  // Keep the level of gck before each change. The nonblocking update lets every capture woken",
        "  // by the change still read the old level, and the initial sample covers inputs set in their",
        "  // declarations, which Icarus Verilog -g2012 applies before any process waits.",
        "  reg gck_before;",
        "  initial gck_before = gck;",
        "  always @(gck)",
        "    gck_before <= gck;",
        "",
        "  // A fall from or to X may capture or not, so Q keeps its value only where D equals it.",
        *capture_lines("D", "IQ"),
        "  buf (Q, IQ);",
    ]
    if "SLEEP" in clocks:
        lines += [
            "",
            "  // Report SLEEP changing while CLK is low, which moves the capture to the SLEEP edge.",
            "  // The simulators here ignore specify timing checks, so this is procedural, and it",
            "  // leaves Q alone since such a capture is legal by the function.",
            "  always @(SLEEP)",
            "    if (CLK === 1'b0 && $time > 0)",
            f"      $display(\"{cell} %m: SLEEP changed to %b while CLK is low at %t\", SLEEP, $time);",
        ]
    lines += ["", "  specify"]
    for clock in clocks:
        rise, fall = delays[clock]
        lines.append(f"    (negedge {clock} => (Q +: D)) = ({rise:.4f}, {fall:.4f});")
    lines += [f"    $setup(D, negedge CLK, {limits['setup_falling']:.4f});",
              f"    $hold(negedge CLK, D, {limits['hold_falling']:.4f});"]
    if "SLEEP" in inputs:
        lines += [f"    $setuphold(negedge CLK, posedge SLEEP, {limits['sleep_setup_falling']:.4f},"
                  f" {limits['sleep_hold_falling']:.4f});",
                  f"    $hold(posedge CLK, negedge SLEEP, {limits['sleep_hold_rising']:.4f});"]
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.verilog",
                                     description="Write OUT/CELL/CELL.v from the typical Liberty.")
    parser.add_argument("cells", nargs="*", default=list(CHARACTERISED), metavar="CELL")
    parser.add_argument("--lib", type=Path, default=TYPICAL, metavar="FILE")
    parser.add_argument("--out", type=Path, default=OUT, metavar="DIR")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        library = read_library(arguments.lib)
        for cell in arguments.cells:
            if cell not in CELLS:
                raise VerilogError(f"no cell {cell} in the library's plan")
            delays, limits = specify_values(find_cell(library, cell), cell)
            path = arguments.out / cell / f"{cell}.v"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(model_text(cell, delays, limits, f"{arguments.lib.name}"))
            print(f"verilog: wrote {path}")
    except VerilogError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
