"""Launch check of the SLEEP pins in a block's netlist"""

import argparse
import os
import re
import sys
from collections import defaultdict, deque
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from anquo.errors import SourceError

ROOT = Path(__file__).resolve().parent.parent
DEMO_NETLIST = ROOT / "build" / "block" / "work" / "results" / "ihp-sg13g2" / "demo" / "base" / "1_2_yosys.v"
DEMO_LIBERTY = ("lib/anquo_tt_1p20V_25C.lib", "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

# Functions of more inputs are not searched for a constant output
TRUTH_TABLE_INPUTS = 16

STATE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
DIRECTIONS = ("input", "output", "inout", "internal")

LIBERTY_TOKEN = re.compile(r"""
    (?P<space>[ \t\r\n\f]+)
  | (?P<continuation>\\[ \t]*\r?\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punctuation>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?![*/]))+)
""", re.X | re.S)

VERILOG_TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<open_attribute>\(\*)
  | (?P<close_attribute>\*\))
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<constant>\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ?_]+)
  | (?P<number>\d+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punctuation>[()\[\]{}.,;:=\#])
""", re.X | re.S)

FUNCTION_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_.\[\]]*)|(?P<constant>[01])"
                            r"|(?P<operator>[!'*&+|^()]))")

# Verilog words that a structural netlist does not use
REFUSED_WORDS = {"always", "initial", "reg", "logic", "parameter", "localparam", "defparam", "function", "task",
                 "generate", "genvar", "integer", "specify", "supply0", "supply1", "tri", "wand", "wor", "begin"}
DIRECTION_WORDS = ("input", "output", "inout")

BASE_BITS = {"b": 1, "o": 3, "h": 4}


class SleepCheckError(SourceError):
    pass


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, ValueError) as error:
        raise SleepCheckError(path, None, f"cannot read the {what} ({error})") from None


def tokenize(text, pattern, path, skipped):
    tokens = []
    position, line = 0, 1
    while position < len(text):
        match = pattern.match(text, position)
        if not match:
            if text.startswith("/*", position):
                raise SleepCheckError(path, line, "comment is not closed")
            if text[position] == '"':
                raise SleepCheckError(path, line, "string is not closed")
            raise SleepCheckError(path, line, f"unexpected character {text[position]!r}")
        if match.lastgroup not in skipped:
            tokens.append(Token(match.lastgroup, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    tokens.append(Token("end", "end of file", line))
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.index = 0

    def peek(self, ahead=0):
        return self.tokens[min(self.index + ahead, len(self.tokens) - 1)]

    def take(self):
        token = self.peek()
        self.index = min(self.index + 1, len(self.tokens) - 1)
        return token

    def at(self, text):
        token = self.peek()
        return token.kind in ("punctuation", "open_attribute", "close_attribute") and token.text == text

    def expect(self, text):
        if not self.at(text):
            self.fail(f"expected '{text}', found '{self.peek().text}'")
        return self.take()

    def fail(self, reason, token=None):
        raise SleepCheckError(self.path, (token or self.peek()).line, reason)


# Liberty

@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)


class LibertyParser(Parser):
    def statements(self, group):
        while not self.at("}") and self.peek().kind != "end":
            self.statement(group)

    def statement(self, group):
        name = self.take()
        if name.kind != "word":
            self.fail(f"expected an attribute or group name, found '{name.text}'", name)
        if self.at(":"):
            self.take()
            value = self.take()
            if value.kind not in ("word", "string"):
                self.fail(f"attribute {name.text} has no value", value)
            self.expect(";")
            group.attributes[name.text] = (self.value(value), name.line)
            return
        if not self.at("("):
            self.fail(f"expected ':' or '(' after {name.text}, found '{self.peek().text}'")
        args = self.arguments()
        if self.at("{"):
            self.take()
            child = Group(name.text, args, name.line)
            self.statements(child)
            self.expect("}")
            group.groups.append(child)
            return
        if name.text == "include_file":
            self.fail("include_file is not supported", name)
        self.expect(";")

    def arguments(self):
        self.expect("(")
        args = []
        while not self.at(")"):
            token = self.take()
            if token.kind not in ("word", "string"):
                self.fail(f"unexpected '{token.text}' in an argument list", token)
            args.append(self.value(token))
            if not self.at(")"):
                self.expect(",")
        self.take()
        return args

    @staticmethod
    def value(token):
        if token.kind == "string":
            return re.sub(r"\\[ \t]*\r?\n", "", token.text[1:-1])
        return token.text


def read_liberty_groups(path):
    tokens = tokenize(read_text(path, "Liberty"), LIBERTY_TOKEN, path, {"space", "continuation", "comment"})
    parser = LibertyParser(tokens, path)
    top = Group("file", [], 1)
    parser.statements(top)
    if parser.peek().kind != "end":
        parser.fail("'}' without its group")
    if len(top.groups) != 1 or top.groups[0].kind != "library" or top.attributes:
        raise SleepCheckError(path, None, "a Liberty file holds one library group and nothing else")
    return top.groups[0]


# Liberty functions

class FunctionParser:
    def __init__(self, text):
        self.text = text
        self.tokens = []
        position = 0
        while text[position:].strip():
            match = FUNCTION_TOKEN.match(text, position)
            if not match:
                raise ValueError(f"unexpected character {text[position:].lstrip()[0]!r}")
            self.tokens.append((match.lastgroup, match.group(match.lastgroup)))
            position = match.end()
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else ("end", "")

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def parse(self):
        expression = self.either()
        if self.peek()[0] != "end":
            raise ValueError(f"unexpected '{self.peek()[1]}'")
        return expression

    def either(self):
        expression = self.both()
        while self.peek() in (("operator", "+"), ("operator", "|")):
            self.take()
            expression = ("or", expression, self.both())
        return expression

    def both(self):
        expression = self.exclusive()
        while True:
            kind, text = self.peek()
            if (kind, text) in (("operator", "*"), ("operator", "&")):
                self.take()
            elif not (kind in ("name", "constant") or text in ("!", "(")):
                return expression
            expression = ("and", expression, self.exclusive())

    def exclusive(self):
        expression = self.unary()
        while self.peek() == ("operator", "^"):
            self.take()
            expression = ("xor", expression, self.unary())
        return expression

    def unary(self):
        if self.peek() == ("operator", "!"):
            self.take()
            return ("not", self.unary())
        expression = self.primary()
        while self.peek() == ("operator", "'"):
            self.take()
            expression = ("not", expression)
        return expression

    def primary(self):
        kind, text = self.take()
        if kind == "name":
            return ("pin", text)
        if kind == "constant":
            return ("constant", int(text))
        if text == "(":
            expression = self.either()
            if self.take() != ("operator", ")"):
                raise ValueError("'(' is not closed")
            return expression
        raise ValueError(f"expected a pin or '(', found '{text}'" if text else "the expression ends early")


def parse_function(text, path, line):
    try:
        return FunctionParser(text).parse()
    except ValueError as error:
        raise SleepCheckError(path, line, f"function \"{text}\" is not understood: {error}") from None


def evaluate(expression, values):
    kind = expression[0]
    if kind == "pin":
        return values[expression[1]]
    if kind == "constant":
        return expression[1]
    if kind == "not":
        return 1 - evaluate(expression[1], values)
    left, right = evaluate(expression[1], values), evaluate(expression[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def variables(expression):
    if expression is None or expression[0] == "constant":
        return set()
    if expression[0] == "pin":
        return {expression[1]}
    return set().union(*(variables(part) for part in expression[1:]))


# Liberty cells

@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: tuple
    three_state: tuple
    line: int


@dataclass(frozen=True)
class State:
    kind: str
    text: str
    expression: tuple
    clear: tuple = None
    preset: tuple = None


@dataclass(eq=False)
class Cell:
    name: str
    pins: dict
    states: list
    constants: dict = field(default_factory=dict)

    def inputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "input"]

    def outputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "output"]

    def gated(self):
        return "SLEEP" in self.pins and any(state.kind == "ff" for state in self.states)

    def support(self, name):
        pin = self.pins[name]
        return variables(pin.function) | variables(pin.three_state)

    def constant(self, name):
        """Whether the output never changes: a tie cell"""
        if name not in self.constants:
            self.constants[name] = self.find_constant(name)
        return self.constants[name]

    def find_constant(self, name):
        pin = self.pins[name]
        if self.states or pin.three_state is not None:
            return False
        if not self.inputs():
            return True
        if pin.function is None:
            return False
        names = sorted(variables(pin.function))
        if len(names) > TRUTH_TABLE_INPUTS:
            return False
        outputs = {evaluate(pin.function, dict(zip(names, values))) for values in product((0, 1), repeat=len(names))}
        return len(outputs) == 1

    def sense(self):
        """0 for a buffer, 1 for an inverter, None for any other cell"""
        inputs, outputs = self.inputs(), self.outputs()
        if self.states or len(inputs) != 1 or len(outputs) != 1:
            return None
        pin = self.pins[outputs[0]]
        if pin.function is None or pin.three_state is not None or variables(pin.function) != set(inputs):
            return None
        table = tuple(evaluate(pin.function, {inputs[0]: value}) for value in (0, 1))
        return {(0, 1): 0, (1, 0): 1}.get(table)


def read_pin(group, name, path):
    if "direction" not in group.attributes:
        raise SleepCheckError(path, group.line, f"pin {name} has no direction")
    direction, line = group.attributes["direction"]
    if direction not in DIRECTIONS:
        raise SleepCheckError(path, line, f"pin {name} has direction '{direction}'")
    expressions = {}
    for key in ("function", "three_state"):
        if key in group.attributes:
            text, line = group.attributes[key]
            expressions[key] = parse_function(text, path, line)
    return Pin(name, direction, expressions.get("function"), expressions.get("three_state"), group.line)


def read_cell(group, path):
    if len(group.args) != 1:
        raise SleepCheckError(path, group.line, "a cell group takes one name")
    pins = {}
    states = []
    for child in group.groups:
        if child.kind == "pin":
            for name in child.args:
                if name in pins:
                    raise SleepCheckError(path, child.line, f"cell {group.args[0]} has pin {name} twice")
                pins[name] = read_pin(child, name, path)
        elif child.kind in STATE_GROUPS:
            key = {"ff": "clocked_on", "latch": "enable"}.get(child.kind)
            text, expression = None, None
            if key in child.attributes:
                text, line = child.attributes[key]
                expression = parse_function(text, path, line)
            controls = {}
            for control in ("clear", "preset"):
                if control in child.attributes:
                    control_text, line = child.attributes[control]
                    controls[control] = parse_function(control_text, path, line)
            states.append(State(child.kind, text, expression, **controls))
    cell = Cell(group.args[0], pins, states)

    # Check that combinational functions name only the cell's pins
    if not states:
        names = {name for name, pin in pins.items() if pin.direction != "internal"}
        for pin in pins.values():
            unknown = cell.support(pin.name) - names
            if unknown:
                raise SleepCheckError(path, pin.line, f"cell {cell.name} pin {pin.name}: the function names"
                                                      f" {', '.join(sorted(unknown))}, which are not its pins")
    return cell


@dataclass
class Library:
    cells: dict


def read_libraries(paths):
    """The cells of Liberty files of one corner"""
    cells, places, voltages = {}, {}, []
    for path in paths:
        library = read_liberty_groups(path)
        if "nom_voltage" in library.attributes:
            text, line = library.attributes["nom_voltage"]
            try:
                voltages.append((float(text), path))
            except ValueError:
                raise SleepCheckError(path, line, f"nom_voltage '{text}' is not a number") from None
        for group in library.groups:
            if group.kind == "cell":
                cell = read_cell(group, path)
                if cell.name in places:
                    first, line = places[cell.name]
                    raise SleepCheckError(path, group.line, f"cell {cell.name} is defined again, first in"
                                                            f" {first}:{line}; give the Liberty files of one corner")
                places[cell.name] = (path, group.line)
                cells[cell.name] = cell
    for voltage, path in voltages[1:]:
        if voltage != voltages[0][0]:
            raise SleepCheckError(path, None, f"the library is at {voltage:g} V, but {voltages[0][1]} is at"
                                              f" {voltages[0][0]:g} V; give the Liberty files of one corner")
    return Library(cells)


# Structural Verilog

@dataclass
class Declaration:
    direction: str
    wire: bool
    range: tuple
    line: int

    def indices(self):
        if self.range is None:
            return [None]
        first, last = self.range
        step = -1 if first > last else 1
        return list(range(first, last + step, step))


@dataclass
class Module:
    name: str
    path: Path
    line: int
    ports: list
    declarations: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


@dataclass
class Placement:
    kind: str
    name: str
    connections: dict
    line: int


class VerilogParser(Parser):
    def modules(self):
        modules = {}
        while self.peek().kind != "end":
            self.attributes()
            word = self.take()
            if word.kind != "name" or word.text != "module":
                self.fail(f"expected 'module', found '{word.text}'", word)
            module = self.module(word.line)
            if module.name in modules:
                self.fail(f"module {module.name} is defined twice", word)
            modules[module.name] = module
        return modules

    def attributes(self):
        while self.at("(*"):
            self.take()
            while True:
                self.identifier("an attribute name")
                if self.at("="):
                    self.take()
                    value = self.take()
                    if value.kind not in ("constant", "number", "string", "name"):
                        self.fail(f"attribute value '{value.text}' is not understood", value)
                if not self.at(","):
                    break
                self.take()
            self.expect("*)")

    def identifier(self, what):
        token = self.take()
        if token.kind == "escaped":
            return token.text[1:]
        if token.kind != "name" or token.text in REFUSED_WORDS or token.text in ("module", "endmodule"):
            self.fail(f"expected {what}, found '{token.text}'", token)
        return token.text

    def module(self, line):
        module = Module(self.identifier("a module name"), self.path, line, [])
        if self.at("#"):
            self.fail("module parameters are not supported")
        if self.at("("):
            self.take()
            while not self.at(")"):
                if self.peek().kind == "name" and self.peek().text in DIRECTION_WORDS:
                    self.fail("port declarations in the module header are not supported")
                module.ports.append(self.identifier("a port name"))
                if not self.at(")"):
                    self.expect(",")
            self.take()
        self.expect(";")
        while True:
            self.attributes()
            token = self.peek()
            if token.kind == "end":
                raise SleepCheckError(self.path, line, f"module {module.name} has no endmodule")
            if token.kind == "name" and token.text == "endmodule":
                self.take()
                break
            if token.kind == "name" and token.text in DIRECTION_WORDS + ("wire",):
                self.declaration(module)
            elif token.kind == "name" and token.text == "assign":
                self.take()
                left = self.expression()
                self.expect("=")
                right = self.expression()
                self.expect(";")
                module.assigns.append((left, right, token.line))
            elif token.kind == "name" and token.text in REFUSED_WORDS:
                self.fail(f"'{token.text}' is not part of a structural netlist")
            elif token.kind in ("name", "escaped"):
                module.instances.append(self.instance())
            else:
                self.fail(f"'{token.text}' is not understood in module {module.name}")
        self.check_ports(module)
        return module

    def declaration(self, module):
        word = self.take()
        direction = word.text if word.text in DIRECTION_WORDS else None
        wire = direction is None
        if direction and self.peek().kind == "name" and self.peek().text == "wire":
            self.take()
            wire = True
        if self.peek().kind == "name" and self.peek().text == "signed":
            self.take()
        span = None
        if self.at("["):
            self.take()
            first = self.integer()
            self.expect(":")
            last = self.integer()
            self.expect("]")
            span = (first, last)
        while True:
            name = self.identifier("a net name")
            known = module.declarations.get(name)
            if known is None:
                module.declarations[name] = Declaration(direction, wire, span, word.line)
            elif known.range != span or (direction and known.direction) or (wire and known.wire):
                self.fail(f"{name} is declared again, or with another range")
            else:
                known.direction = known.direction or direction
                known.wire = known.wire or wire
            if not self.at(","):
                break
            self.take()
        self.expect(";")

    def integer(self):
        token = self.take()
        if token.kind != "number":
            self.fail(f"expected a number, found '{token.text}'", token)
        return int(token.text)

    def instance(self):
        line = self.peek().line
        kind = self.identifier("a cell name")
        if self.at("#"):
            self.fail("parameter overrides are not supported")
        name = self.identifier("an instance name")
        if self.at("["):
            self.fail("instance arrays are not supported")
        self.expect("(")
        connections = {}
        while not self.at(")"):
            if not self.at("."):
                self.fail("only named port connections .PIN(net) are supported")
            self.take()
            pin_line = self.peek().line
            pin = self.identifier("a pin name")
            self.expect("(")
            expression = None if self.at(")") else self.expression()
            self.expect(")")
            if pin in connections:
                self.fail(f"pin {pin} of {name} is connected twice")
            connections[pin] = (expression, pin_line)
            if not self.at(")"):
                self.expect(",")
        self.take()
        self.expect(";")
        return Placement(kind, name, connections, line)

    def expression(self):
        token = self.peek()
        if self.at("{"):
            self.take()
            if self.peek().kind in ("number", "constant") and self.peek(1).text == "{":
                self.fail("replications are not supported")
            parts = [self.expression()]
            while self.at(","):
                self.take()
                parts.append(self.expression())
            self.expect("}")
            return ("concatenation", parts, token.line)
        if token.kind == "constant":
            self.take()
            return ("constant", self.constant_bits(token), token.line)
        name = self.identifier("a net, a constant or '{'")
        select = None
        if self.at("["):
            self.take()
            first = self.integer()
            last = first
            if self.at(":"):
                self.take()
                last = self.integer()
            self.expect("]")
            select = (first, last)
        return ("net", name, select, token.line)

    def constant_bits(self, token):
        """The bits of a sized constant, most significant first"""
        size, rest = token.text.split("'")
        width = int(size)
        base, digits = rest.lstrip("sS")[0].lower(), rest.lstrip("sS")[1:].replace("_", "").lower()
        if width == 0:
            self.fail(f"constant {token.text} has no bits", token)
        if base == "d":
            if digits in ("x", "z"):
                bits = digits
            elif digits.isdigit():
                bits = format(int(digits), "b")
            else:
                self.fail(f"constant {token.text} is not understood", token)
        else:
            bits = ""
            for digit in digits.replace("?", "z"):
                if digit in "xz":
                    bits += digit * BASE_BITS[base]
                elif int(digit, 16) < 2 ** BASE_BITS[base]:
                    bits += format(int(digit, 16), "b").zfill(BASE_BITS[base])
                else:
                    self.fail(f"constant {token.text} has a digit out of its base", token)
        if not bits:
            self.fail(f"constant {token.text} has no digits", token)
        extra, bits = bits[:-width], bits[-width:]
        padding = bits[0] if bits[0] in "xz" else "0"
        if extra.strip("0") and extra.strip(padding):
            self.fail(f"constant {token.text} is wider than its size", token)
        return padding * (width - len(bits)) + bits

    def check_ports(self, module):
        for name in module.ports:
            if name not in module.declarations or not module.declarations[name].direction:
                raise SleepCheckError(self.path, module.line, f"port {name} of module {module.name} has no input,"
                                                              " output or inout declaration")
        for name, declaration in module.declarations.items():
            if declaration.direction and name not in module.ports:
                raise SleepCheckError(self.path, declaration.line,
                                      f"{name} is declared {declaration.direction} but is not a port of {module.name}")


def read_netlist(path):
    tokens = tokenize(read_text(path, "netlist"), VERILOG_TOKEN, path, {"space", "comment"})
    modules = VerilogParser(tokens, path).modules()
    if not modules:
        raise SleepCheckError(path, None, "no module")
    return modules


# Flat design

@dataclass(eq=False)
class Instance:
    name: str
    cell: Cell
    pins: dict

    def title(self):
        return f"{self.name} ({self.cell.name})"


class Design:
    def __init__(self, path, modules, library, top=None):
        self.path = Path(path)
        self.library = library
        self.parent = []
        self.names = []
        self.constants = {}
        self.node_drivers = defaultdict(list)
        self.instances = []
        self.modules = self.usable_modules(modules)
        self.top = self.top_module(top)
        self.elaborate(self.modules[self.top], "", None, [])

        # Gather the drivers and a name of every net
        self.drivers = defaultdict(list)
        for node, drivers in self.node_drivers.items():
            self.drivers[self.find(node)].extend(drivers)
        self.labels = {}
        for node in range(len(self.parent)):
            root = self.find(node)
            if root not in self.labels or node in self.constants.values():
                self.labels[root] = self.names[node]
        self.sources_of = {}

    def usable_modules(self, modules):
        usable = {}
        for name, module in modules.items():
            if name in self.library.cells:
                if module.instances or module.assigns:
                    raise SleepCheckError(module.path, module.line, f"module {name} redefines the Liberty cell {name}")
                continue
            usable[name] = module
        return usable

    def top_module(self, top):
        if top is not None:
            if top not in self.modules:
                raise SleepCheckError(self.path, None, f"no module {top}")
            return top
        placed = {placement.kind for module in self.modules.values() for placement in module.instances}
        candidates = sorted(name for name in self.modules if name not in placed)
        if len(candidates) != 1:
            raise SleepCheckError(self.path, None, f"{len(candidates)} modules are not placed in another"
                                                   f" ({', '.join(candidates)}); name the top with --top")
        return candidates[0]

    def node(self, name):
        self.parent.append(len(self.parent))
        self.names.append(name)
        return len(self.parent) - 1

    def constant(self, bit):
        if bit not in self.constants:
            self.constants[bit] = self.node(f"1'b{bit}")
            self.node_drivers[self.constants[bit]].append(("constant", bit))
        return self.constants[bit]

    def find(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def union(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)

    def elaborate(self, module, prefix, bindings, stack):
        if module.name in stack:
            raise SleepCheckError(module.path, module.line, f"module {module.name} places itself")
        nets = {}
        for name, declaration in module.declarations.items():
            nets[name] = {index: self.node(prefix + name + ("" if index is None else f"[{index}]"))
                          for index in declaration.indices()}

        # Bind the ports
        for name in module.ports:
            declaration = module.declarations[name]
            nodes = [nets[name][index] for index in declaration.indices()]
            if bindings is None:
                if declaration.direction in ("input", "inout"):
                    for node in nodes:
                        self.node_drivers[node].append(("port", self.names[node]))
            elif bindings.get(name):
                for node, outer in zip(nodes, bindings[name]):
                    self.union(node, outer)

        for left, right, line in module.assigns:
            if self.has_constant(left):
                raise SleepCheckError(module.path, line, "a constant on the left of an assign")
            targets, values = self.resolve(left, nets, module), self.resolve(right, nets, module)
            if len(targets) != len(values):
                raise SleepCheckError(module.path, line, f"assign of {len(values)} bits to {len(targets)}")
            for target, value in zip(targets, values):
                self.union(target, value)

        for placement in module.instances:
            if placement.kind in self.library.cells:
                self.place_cell(module, placement, nets, prefix)
            elif placement.kind in self.modules:
                self.place_module(module, placement, nets, prefix, stack + [module.name])
            else:
                raise SleepCheckError(module.path, placement.line, f"instance {prefix}{placement.name} is of cell"
                                                                   f" {placement.kind}, which no Liberty given defines")

    def place_cell(self, module, placement, nets, prefix):
        cell = self.library.cells[placement.kind]
        instance = Instance(prefix + placement.name, cell, {})
        for pin, (expression, line) in placement.connections.items():
            if pin not in cell.pins or cell.pins[pin].direction == "internal":
                raise SleepCheckError(module.path, line, f"cell {cell.name} has no pin {pin}")
            nodes = self.resolve(expression, nets, module) if expression else []
            if len(nodes) > 1:
                raise SleepCheckError(module.path, line, f"pin {pin} of {instance.name} takes one bit,"
                                                         f" not {len(nodes)}")
            if not nodes:
                continue
            # Take no inout pin as a driver: the kit's one such cell, sg13g2_sighold, only holds its net
            if cell.pins[pin].direction == "output":
                if nodes[0] in self.constants.values():
                    raise SleepCheckError(module.path, line, f"output {pin} of {instance.name} drives a constant")
                self.node_drivers[nodes[0]].append(("pin", instance, pin))
            instance.pins[pin] = nodes[0]
        self.instances.append(instance)

    def place_module(self, module, placement, nets, prefix, stack):
        inner = self.modules[placement.kind]
        bindings = {}
        for pin, (expression, line) in placement.connections.items():
            if pin not in inner.ports:
                raise SleepCheckError(module.path, line, f"module {inner.name} has no port {pin}")
            nodes = self.resolve(expression, nets, module) if expression else []
            width = len(inner.declarations[pin].indices())
            if nodes and len(nodes) != width:
                raise SleepCheckError(module.path, line, f"port {pin} of {placement.name} takes {width} bits,"
                                                         f" not {len(nodes)}")
            bindings[pin] = nodes
        self.elaborate(inner, f"{prefix}{placement.name}.", bindings, stack)

    def resolve(self, expression, nets, module):
        """The nodes of an expression, most significant bit first"""
        kind, line = expression[0], expression[-1]
        if kind == "constant":
            return [self.constant(bit) for bit in expression[1]]
        if kind == "concatenation":
            return [node for part in expression[1] for node in self.resolve(part, nets, module)]
        name, select = expression[1], expression[2]
        if name not in nets:
            raise SleepCheckError(module.path, line, f"{name} is not declared in module {module.name}")
        declaration = module.declarations[name]
        if select is None:
            return [nets[name][index] for index in declaration.indices()]
        if declaration.range is None:
            raise SleepCheckError(module.path, line, f"{name} is one bit and takes no select")
        first, last = select
        step = -1 if first > last else 1
        nodes = []
        for index in range(first, last + step, step):
            if index not in nets[name]:
                raise SleepCheckError(module.path, line, f"bit {index} is outside {name}[{declaration.range[0]}:"
                                                         f"{declaration.range[1]}]")
            nodes.append(nets[name][index])
        return nodes

    @staticmethod
    def has_constant(expression):
        if expression[0] == "constant":
            return True
        return expression[0] == "concatenation" and any(Design.has_constant(part) for part in expression[1])

    def label(self, root):
        return self.labels[self.find(root)]

    def fanin(self, root):
        """What drives a net: (combinational instance, its input net, None) or (None, None, source)"""
        drivers = self.drivers.get(root)
        if not drivers:
            return [(None, None, ("undriven", root))]
        entries = []
        for driver in drivers:
            if driver[0] == "port":
                entries.append((None, None, ("port", driver[1])))
            elif driver[0] == "constant":
                entries.append((None, None, ("constant", driver[1]) if driver[1] in "01" else ("undefined", root)))
            else:
                instance, pin = driver[1], driver[2]
                cell = instance.cell
                if cell.constant(pin):
                    entries.append((None, None, ("tie", instance)))
                elif cell.states or cell.pins[pin].function is None:
                    entries.append((None, None, ("launch", instance, pin)))
                else:
                    for name in sorted(cell.support(pin)):
                        if name in instance.pins:
                            entries.append((instance, self.find(instance.pins[name]), None))
                        else:
                            entries.append((None, None, ("open", instance, name)))
        return entries

    def sources(self, start):
        """Every launch point, port, constant and fault that reaches a net through combinational cells"""
        start = self.find(start)
        if start in self.sources_of:
            return self.sources_of[start]
        visiting = {start}
        stack = [(start, iter(self.fanin(start)), set())]
        while stack:
            root, entries, found = stack[-1]
            for _, child, source in entries:
                if source is not None:
                    found.add(source)
                elif child in self.sources_of:
                    found |= self.sources_of[child]
                elif child in visiting:
                    found.add(("loop", child))
                else:
                    visiting.add(child)
                    stack.append((child, iter(self.fanin(child)), set()))
                    break
            else:
                stack.pop()
                visiting.discard(root)
                self.sources_of[root] = frozenset(found)
                if stack:
                    stack[-1][2].update(found)
        return self.sources_of[start]

    def chain(self, start, source):
        """The combinational instances from a net back to one of its sources"""
        start = self.find(start)
        previous = {start: None}
        queue = deque([start])
        while queue:
            root = queue.popleft()
            for instance, child, found in self.fanin(root):
                if found == source or (source[0] == "loop" and child == source[1]):
                    chain = [instance] if instance else []
                    while previous[root] is not None:
                        root, via = previous[root]
                        chain.append(via)
                    return list(reversed(chain))
                if child is not None and child not in previous:
                    previous[child] = (root, instance)
                    queue.append(child)
        return []

    def clock(self, node):
        """Root net and count of inversions of a clock, traced back through buffers and inverters"""
        root, inversions, seen = self.find(node), 0, set()
        while True:
            if root in seen:
                raise SleepCheckError(self.path, None, f"the clock through net {self.label(root)} is a loop of"
                                                       " buffers and inverters")
            seen.add(root)
            drivers = self.drivers.get(root, [])
            if len(drivers) != 1 or drivers[0][0] != "pin":
                return root, inversions
            instance = drivers[0][1]
            sense = instance.cell.sense()
            if sense is None or instance.cell.inputs()[0] not in instance.pins:
                return root, inversions
            root, inversions = self.find(instance.pins[instance.cell.inputs()[0]]), inversions + sense


# Check

@dataclass
class Finding:
    instance: Instance
    clock: tuple = None
    faults: list = field(default_factory=list)
    counts: dict = field(default_factory=lambda: {"latch": 0, "flip-flop": 0, "constant": 0})


def source_key(source):
    return (source[0],) + tuple(part.name if isinstance(part, Instance) else str(part) for part in source[1:])


def clock_name(design, clock):
    root, inversions = clock
    return design.label(root) + (" inverted" if inversions % 2 else "")


def judge_launch(design, instance, clock):
    """The fault of a launch point against the gated cell's CLK, or None, and the kind of launch"""
    cell = instance.cell
    if not cell.states:
        return f"{instance.title()} has no Liberty function and no ff or latch group", None
    if len(cell.states) != 1 or cell.states[0].kind not in ("ff", "latch"):
        groups = ", ".join(state.kind for state in cell.states)
        return f"{instance.title()} holds its state in {groups}, not in one ff or latch group", None
    state = cell.states[0]
    kind = "flip-flop" if state.kind == "ff" else "latch"
    name = f"{kind} {instance.title()}"
    if state.expression is None:
        return f"{name} has no {'clocked_on' if state.kind == 'ff' else 'enable'}", kind
    # Refuse a falling-edge flip-flop or a latch open while its pin is low even on an inverted clock,
    # where it would launch while CLK is high: the rule admits only the rising-edge and open-high forms
    if state.expression[0] != "pin":
        if state.kind == "ff":
            return f"{name} is clocked on \"{state.text}\", not on the rising edge of one pin", kind
        return f"{name} is enabled by \"{state.text}\", not transparent while one pin is high", kind
    pin = state.expression[1]
    if pin not in instance.pins:
        return f"{name} has its {pin} pin unconnected", kind
    root, inversions = design.clock(instance.pins[pin])
    if root != clock[0]:
        return f"{name} is clocked from net {design.label(root)}, not from net {design.label(clock[0])}", kind
    if inversions % 2 != clock[1] % 2:
        if state.kind == "ff":
            return f"{name} launches on the falling edge of CLK ({clock_name(design, clock)})", kind
        return f"{name} is transparent while CLK ({clock_name(design, clock)}) is low", kind
    return None, kind


def judge_source(design, source, clock):
    """The fault of one source of a net, or None, and the kind of source"""
    if source[0] == "port":
        return f"primary input {source[1]}", None
    if source[0] == "undriven":
        return f"net {design.label(source[1])} has no driver", None
    if source[0] == "undefined":
        return f"net {design.label(source[1])} is tied to an undefined constant", None
    if source[0] == "open":
        return f"input {source[2]} of {source[1].title()} is not connected", None
    if source[0] == "loop":
        return f"combinational loop at net {design.label(source[1])}", None
    if source[0] == "launch":
        return judge_launch(design, source[1], clock)
    return None, "constant"


def judge_controls(design, instance, clock, traced):
    """The faults of the sources of a legal launch point's asynchronous clear and preset"""
    state = instance.cell.states[0]
    kind = "flip-flop" if state.kind == "ff" else "latch"
    roles = defaultdict(list)
    for role, expression in (("clear", state.clear), ("preset", state.preset)):
        for pin in sorted(variables(expression)):
            roles[pin].append(role)
    faults = []
    for pin, names in roles.items():
        name = f"{kind} {instance.title()} {' and '.join(names)} pin {pin}"
        if pin not in instance.pins:
            faults.append(f"{name}: not connected")
            continue
        found, _ = trace(design, instance.pins[pin], f"{pin} of {instance.name}", clock, traced)
        faults.extend(f"{name}: {fault}" for fault in found)
    return faults


def trace(design, net, pin, clock, traced):
    """The faults of the sources of a net reached from a pin, and the kinds of its legal sources"""
    faults, kinds = [], []
    for source in sorted(design.sources(net), key=source_key):
        fault, kind = judge_source(design, source, clock)
        found = [fault] if fault else []
        # Trace a launch point's clear and preset once for each gated instance:
        # that ends the loops of registers that clear themselves or each other
        if fault is None and source[0] == "launch" and source[1] not in traced:
            traced.add(source[1])
            found = judge_controls(design, source[1], clock, traced)
        if not found:
            if fault is None:
                kinds.append(kind)
            continue
        chain = design.chain(net, source)
        through = f"; from {pin} back through {', '.join(part.title() for part in chain)}" if chain else ""
        faults.extend(f"{part}{through}" for part in found)
    return faults, kinds


def check_instance(design, instance):
    finding = Finding(instance)
    if "CLK" not in instance.cell.pins:
        finding.faults.append(f"{instance.title()} has no CLK pin in the Liberty")
        return finding
    if "CLK" not in instance.pins:
        finding.faults.append(f"{instance.title()} CLK: not connected")
        return finding
    if "SLEEP" not in instance.pins:
        finding.faults.append(f"{instance.title()} SLEEP: not connected")
        return finding
    finding.clock = design.clock(instance.pins["CLK"])
    faults, kinds = trace(design, instance.pins["SLEEP"], "SLEEP", finding.clock, set())
    finding.faults.extend(f"{instance.title()} SLEEP: {fault}" for fault in faults)
    for kind in kinds:
        finding.counts[kind] += 1
    return finding


def check(design):
    gated = [instance for instance in design.instances if instance.cell.gated()]
    if not gated:
        raise SleepCheckError(design.path, None, f"module {design.top} has no gated flip-flop (a Liberty cell with"
                                                 " an ff group and a SLEEP pin)")
    return [check_instance(design, instance) for instance in sorted(gated, key=lambda instance: instance.name)]


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


def describe(design, finding):
    parts = [plural(count, kind) for kind, count in finding.counts.items() if count]
    return (f"{finding.instance.title()}: SLEEP from {', '.join(parts)}, launched while CLK"
            f" ({clock_name(design, finding.clock)}) is high")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.sleepcheck",
                                     description="Check that every SLEEP of a gated flip-flop is launched while"
                                                 " its CLK is high.")
    parser.add_argument("netlist", type=Path, nargs="?", default=DEMO_NETLIST,
                        help="synthesised or routed netlist (default the demo block's synthesised netlist)")
    parser.add_argument("--liberty", type=Path, action="append",
                        help="Liberty file of one corner, given once for each file (default the library's and the"
                             " kit's at tt)")
    parser.add_argument("--top", help="top module (default the one module that no other module places)")
    arguments = parser.parse_args(argv)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    liberty = arguments.liberty or [ROOT / DEMO_LIBERTY[0], flow_home / DEMO_LIBERTY[1]]

    try:
        # Check every input before the long Liberty read
        for path, what in [(arguments.netlist, "netlist")] + [(path, "Liberty") for path in liberty]:
            if not Path(path).is_file():
                raise SleepCheckError(path, None, f"cannot read the {what} (no such file)")
        library = read_libraries(liberty)
        print(f"sleepcheck: {len(library.cells)} cells from {', '.join(str(path) for path in liberty)}")
        design = Design(arguments.netlist, read_netlist(arguments.netlist), library, arguments.top)
        print(f"sleepcheck: {arguments.netlist}: module {design.top}, {plural(len(design.instances), 'cell instance')}")
        findings = check(design)
    except SleepCheckError as error:
        print(f"sleepcheck: {error}", file=sys.stderr)
        return 1

    failed = 0
    for finding in findings:
        if finding.faults:
            failed += 1
            for fault in finding.faults:
                print(f"sleepcheck: {fault}", file=sys.stderr)
        else:
            print(f"sleepcheck: {describe(design, finding)}")
    if failed:
        print(f"sleepcheck: {plural(failed, 'gated instance')} of {len(findings)} in {design.top}"
              f" {'has' if failed == 1 else 'have'} a SLEEP not launched while CLK is high", file=sys.stderr)
        return 1
    print(f"sleepcheck: {plural(len(findings), 'gated instance')} in {design.top}, every SLEEP launched while CLK"
          " is high")
    return 0


if __name__ == "__main__":
    sys.exit(main())
