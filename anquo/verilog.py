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


def table_value(timing, kind, point, where):
    tables = timing.get_groups(kind)
    if not tables:
        raise VerilogError(f"{where} has no {kind}")
    row, column = point
    try:
        return float(tables[0].get_array("values")[row][column])
    except (IndexError, TypeError, ValueError) as error:
        raise VerilogError(f"{where}: the {kind} table has no number at {point} ({error})") from None


def attribute(group, name, where):
    value = group.get(name)
    if value is None:
        raise VerilogError(f"{where} has no {name}")
    return unquoted(value)


def cell_pin(pins, cell, name):
    if name not in pins:
        raise VerilogError(f"{cell} has no pin {name}")
    return pins[name]


def check_function(cell_group, pins, cell):
    """Each output must name a flip-flop group that stores its own D on the cell's clock"""
    states = {unquoted(ff.args[0]): ff for ff in cell_group.get_groups("ff") if ff.args}
    clocked_on = CELLS[cell]["clocked_on"].replace(" ", "")
    for data, output in CELLS[cell]["bits"]:
        state = attribute(cell_pin(pins, cell, output), "function", f"{cell} pin {output}")
        if state not in states:
            raise VerilogError(f"{cell} pin {output} has the function {state}, which is no ff group of the cell")
        where = f"{cell} ff({state})"
        stored = attribute(states[state], "next_state", where)
        if stored != data:
            raise VerilogError(f"{where} for pin {output} stores {stored}, not {data}")
        clock = attribute(states[state], "clocked_on", where)
        if clock.replace(" ", "") != clocked_on:
            raise VerilogError(f"{where} for pin {output} is clocked on {clock}, not {CELLS[cell]['clocked_on']}")


def constraint_values(pins, cell, pin):
    """The timing groups of one constrained pin by timing type"""
    groups = {}
    for timing in cell_pin(pins, cell, pin).get_groups("timing"):
        kind = attribute(timing, "timing_type", f"{cell} pin {pin}: a timing group")
        if kind in groups:
            raise VerilogError(f"{cell} pin {pin} has two {kind} groups")
        groups[kind] = timing
    return groups


def specify_values(cell_group, cell):
    """Clock-to-Q by output and clock, and setup and hold by pin and timing type, in ns"""
    pins = {unquoted(pin.args[0]): pin for pin in cell_group.get_groups("pin")}
    check_function(cell_group, pins, cell)

    # Read each bit's arcs and constraints
    delays = {}
    limits = {}
    for data, output in CELLS[cell]["bits"]:
        for timing in cell_pin(pins, cell, output).get_groups("timing"):
            related = attribute(timing, "related_pin", f"{cell} pin {output}: a timing group")
            if (output, related) in delays:
                raise VerilogError(f"{cell} has two timing groups from {related} to {output}")
            where = f"{cell} pin {output}: the timing from {related}"
            delays[(output, related)] = (table_value(timing, "cell_rise", DELAY_POINT, where),
                                         table_value(timing, "cell_fall", DELAY_POINT, where))
        for clock in CELLS[cell]["clocks"]:
            if (output, clock) not in delays:
                raise VerilogError(f"{cell} has no timing from {clock} to {output}")
        groups = constraint_values(pins, cell, data)
        for kind in ("setup_falling", "hold_falling"):
            if kind not in groups:
                raise VerilogError(f"{cell} has no {kind} of {data}")
            where = f"{cell} pin {data}: the {kind}"
            limits[(data, kind)] = max(table_value(groups[kind], "rise_constraint", CONSTRAINT_POINT, where),
                                       table_value(groups[kind], "fall_constraint", CONSTRAINT_POINT, where))

    # Read the SLEEP checks, once for the cell
    if "SLEEP" in CELLS[cell]["inputs"]:
        groups = constraint_values(pins, cell, "SLEEP")
        for kind in ("setup_falling", "hold_falling", "hold_rising"):
            if kind not in groups:
                raise VerilogError(f"{cell} has no {kind} of SLEEP")
            table = "fall_constraint" if kind == "hold_rising" else "rise_constraint"
            limits[("SLEEP", kind)] = table_value(groups[kind], table, CONSTRAINT_POINT,
                                                  f"{cell} pin SLEEP: the {kind}")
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
    bits = CELLS[cell]["bits"]
    outputs = [output for _, output in bits]
    capture = " | ".join(clocks)
    bank = len(bits) > 1
    lines = [
        f"// {cell} model, written by python3 -m anquo.verilog from {source}; do not edit",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell} ({', '.join([*inputs, *outputs])});",
        f"  input {', '.join(inputs)};",
        f"  output {', '.join(outputs)};",
        f"  reg {', '.join(f'I{output}' for output in outputs)};",
        "",
        f"  // Every bit captures its D when {capture} falls" if bank else f"  // D is captured when {capture} falls",
        f"  wire gck = {capture};",
        "",
        "  // Keep the level of gck before each change. The nonblocking update lets every capture woken",
        "  // by the change still read the old level, and the initial sample covers inputs set in their",
        "  // declarations, which Icarus Verilog -g2012 applies before any process waits. Yosys defines",
        "  // SYNTHESIS and cannot take an initial value from a net, so it skips the sample.",
        "  reg gck_before;",
        "`ifndef SYNTHESIS",
        "  initial gck_before = gck;",
        "`endif",
        "  always @(gck)",
        "    gck_before <= gck;",
        "",
        "  // A fall from or to X may capture or not, so each Q keeps its value only where its D equals it."
        if bank else "  // A fall from or to X may capture or not, so Q keeps its value only where D equals it.",
    ]
    for number, (data, output) in enumerate(bits):
        if number:
            lines.append("")
        lines += [*capture_lines(data, f"I{output}"), f"  buf ({output}, I{output});"]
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
    for data, output in bits:
        for clock in clocks:
            rise, fall = delays[(output, clock)]
            lines.append(f"    (negedge {clock} => ({output} +: {data})) = ({rise:.4f}, {fall:.4f});")
        lines += [f"    $setup({data}, negedge CLK, {limits[(data, 'setup_falling')]:.4f});",
                  f"    $hold(negedge CLK, {data}, {limits[(data, 'hold_falling')]:.4f});"]
    if "SLEEP" in inputs:
        lines += [f"    $setuphold(negedge CLK, posedge SLEEP, {limits[('SLEEP', 'setup_falling')]:.4f},"
                  f" {limits[('SLEEP', 'hold_falling')]:.4f});",
                  f"    $hold(posedge CLK, negedge SLEEP, {limits[('SLEEP', 'hold_rising')]:.4f});"]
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
