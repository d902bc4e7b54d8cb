import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from obpulse import liberty
from liberty.types import EscapedString

LOAD_TARGET = 0.0234
PRIMITIVE = "obp_udp_dff"
TIMESCALE = "`timescale 1ns/1ps"

SLEW_VARIABLES = {
    "input_net_transition", "input_transition_time",
    "constrained_pin_transition", "related_pin_transition",
}
LOAD_VARIABLES = {"total_output_net_capacitance"}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

UNMODELLED_GROUPS = ("latch", "latch_bank", "ff_bank", "statetable", "bus", "bundle")
SETUP_HOLD = {
    "setup_rising": ("setup", "posedge"), "hold_rising": ("hold", "posedge"),
    "setup_falling": ("setup", "negedge"), "hold_falling": ("hold", "negedge"),
}
RECOVERY_REMOVAL = {
    "recovery_rising": ("recovery", "posedge"), "removal_rising": ("removal", "posedge"),
    "recovery_falling": ("recovery", "negedge"), "removal_falling": ("removal", "negedge"),
}
DATA_EDGES = (("rise_constraint", "posedge"), ("fall_constraint", "negedge"))
PULSE_ARCS = {"combinational_rise": ("positive_unate", "cell_rise"),
              "combinational_fall": ("negative_unate", "cell_fall")}
PULSE_NAMES = ("pulse", "clock", "rise_delay", "fall_delay")

# level rows take precedence over edge rows, so clear and preset win over the
# clock; an unknown clear or preset keeps only a state that it would not change
UDP_TEXT = f"""\
primitive {PRIMITIVE} (Q, D, CLK, CLEAR, PRESET, NOTIFIER);
  output Q;
  input D, CLK, CLEAR, PRESET, NOTIFIER;
  reg Q;

  table
  // D  CLK   CLEAR PRESET NOTIFIER : Q : Q+
     ?  ?     1     0      ?        : ? : 0 ;
     ?  ?     0     1      ?        : ? : 1 ;
     ?  ?     1     1      ?        : ? : x ;
     ?  ?     x     0      ?        : 0 : 0 ;
     ?  ?     0     x      ?        : 1 : 1 ;
     0  (01)  ?     0      ?        : ? : 0 ;
     1  (01)  0     ?      ?        : ? : 1 ;
     0  (0x)  ?     0      ?        : 0 : 0 ;
     0  (x1)  ?     0      ?        : 0 : 0 ;
     1  (0x)  0     ?      ?        : 1 : 1 ;
     1  (x1)  0     ?      ?        : 1 : 1 ;
     ?  (?0)  ?     ?      ?        : ? : - ;
     ?  (1x)  ?     ?      ?        : ? : - ;
     *  ?     ?     ?      ?        : ? : - ;
     ?  ?     (?0)  ?      ?        : ? : - ;
     ?  ?     ?     (?0)   ?        : ? : - ;
     ?  ?     ?     ?      *        : ? : x ;
  endtable
endprimitive
"""


class VerilogError(Exception):
    pass


# liberty boolean expressions

@dataclass(frozen=True)
class Name:
    name: str


@dataclass(frozen=True)
class Constant:
    value: int


@dataclass(frozen=True)
class Not:
    operand: object


@dataclass(frozen=True)
class Operation:
    operator: str
    operands: tuple


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![0-9A-Za-z_])|([!'&*|+^()]))")
OR_SIGNS = {("sign", "|"), ("sign", "+")}
AND_SIGNS = {("sign", "&"), ("sign", "*")}
OPERAND_STARTS = {("sign", "("), ("sign", "!")}


def _tokens(text):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise VerilogError(f"cannot read {text[position:].strip()!r}")
        name, constant, sign = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", constant))
        else:
            tokens.append(("sign", sign))
        position = match.end()
    return tokens


class _Parser:
    """Liberty precedence: inversion, then ^, then AND (& * or a space), then OR (| +)."""

    def __init__(self, text):
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise VerilogError("empty expression")
        tree = self.disjunction()
        if self.position != len(self.tokens):
            raise VerilogError(f"unexpected {self.peek()[1]!r}")
        return tree

    def disjunction(self):
        operands = [self.conjunction()]
        while self.peek() in OR_SIGNS:
            self.take()
            operands.append(self.conjunction())
        return operands[0] if len(operands) == 1 else Operation("|", tuple(operands))

    def conjunction(self):
        operands = [self.exclusive()]
        while True:
            token = self.peek()
            if token in AND_SIGNS:
                self.take()
            elif not (token[0] in ("name", "constant") or token in OPERAND_STARTS):
                break
            operands.append(self.exclusive())
        return operands[0] if len(operands) == 1 else Operation("&", tuple(operands))

    def exclusive(self):
        operands = [self.unary()]
        while self.peek() == ("sign", "^"):
            self.take()
            operands.append(self.unary())
        return operands[0] if len(operands) == 1 else Operation("^", tuple(operands))

    def unary(self):
        if self.peek() == ("sign", "!"):
            self.take()
            return Not(self.unary())
        tree = self.primary()
        while self.peek() == ("sign", "'"):
            self.take()
            tree = Not(tree)
        return tree

    def primary(self):
        kind, value = self.take()
        if kind == "name":
            return Name(value)
        if kind == "constant":
            return Constant(int(value))
        if value == "(":
            tree = self.disjunction()
            if self.take() != ("sign", ")"):
                raise VerilogError("unbalanced parenthesis")
            return tree
        if value is None:
            raise VerilogError("expression ends early")
        raise VerilogError(f"unexpected {value!r}")


def parse_function(text):
    return _Parser(text).parse()


def _substitute(tree, names):
    if isinstance(tree, Name):
        if tree.name not in names:
            raise VerilogError(f"{tree.name} is not one of {', '.join(sorted(names)) or 'no names'}")
        return names[tree.name]
    if isinstance(tree, Not):
        return Not(_substitute(tree.operand, names))
    if isinstance(tree, Operation):
        return Operation(tree.operator, tuple(_substitute(item, names) for item in tree.operands))
    return tree


def render(tree, top=True):
    # every inner operation is bracketed, since Verilog ranks & above ^ and Liberty the reverse
    if isinstance(tree, Name):
        return tree.name
    if isinstance(tree, Constant):
        return f"1'b{tree.value}"
    if isinstance(tree, Not):
        return "~" + render(tree.operand, top=False)
    text = f" {tree.operator} ".join(render(item, top=False) for item in tree.operands)
    return text if top else f"({text})"


def translate(text, names):
    """Verilog expression for a Liberty function of the given pin names."""
    return render(_substitute(parse_function(text), {name: Name(name) for name in names}))


def _expression(text, names, where):
    try:
        return _substitute(parse_function(text), names)
    except VerilogError as error:
        raise VerilogError(f"{where}: cannot translate {text!r}: {error}") from None


# liberty access

def _text(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value)


def _one(group, key, where, default=None):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise VerilogError(f"{where}: {key} is given twice")
    return _text(values[0]) if values else default


def _numbers(text, where):
    try:
        return tuple(float(item) for item in text.replace("\\", " ").split(",") if item.strip())
    except ValueError:
        raise VerilogError(f"{where}: cannot read numbers {text.strip()!r}") from None


def _finite(value, where):
    if not math.isfinite(value):
        raise VerilogError(f"{where}: value {value} is not finite")
    return value


def _number(value):
    if isinstance(value, tuple):
        return "(" + ", ".join(_number(item) for item in value) + ")"
    return repr(float(value))


def read_library(path):
    try:
        return liberty.read_library(path)
    except liberty.LibertyError as error:
        raise VerilogError(str(error)) from None


def _load_scale(library):
    try:
        return liberty.load_scale(library)
    except liberty.LibertyError as error:
        raise VerilogError(str(error)) from None


def _check_time_unit(library):
    try:
        scale = liberty.time_scale(library)
    except liberty.LibertyError as error:
        raise VerilogError(str(error)) from None
    if scale != 1.0:
        raise VerilogError(f"time_unit is {scale:g} ns, but the models are written in 1 ns")


# tables

def nearest(values, target):
    """The value nearest to target; of two at the same distance, the smaller."""
    if not values:
        raise VerilogError("no index values to pick from")
    return min(values, key=lambda value: (abs(value - target), value))


@dataclass(frozen=True)
class Table:
    where: str
    axes: tuple
    values: object

    def entry(self, slew):
        """Entry at the stated slew on each slew axis and at the load index nearest LOAD_TARGET."""
        position, load = [], None
        for variable, index in self.axes:
            if variable in LOAD_VARIABLES:
                load = nearest(index, LOAD_TARGET)
                position.append(index.index(load))
                continue
            matches = [number for number, value in enumerate(index)
                       if slew is not None and math.isclose(value, slew, rel_tol=1e-9)]
            if not matches:
                raise VerilogError(
                    f"{self.where}: {variable} index {_number(index)} has no entry at the "
                    f"stated slew {slew}")
            position.append(matches[0])
        value = self.values
        for number in position:
            value = value[number]
        return value, load


def read_table(library, group, where, load_scale):
    if len(group.args) != 1:
        raise VerilogError(f"{where}: table names no template")
    template_name = _text(group.args[0])
    values = group.get_attributes("values")
    if len(values) != 1 or not isinstance(values[0], list):
        raise VerilogError(f"{where}: needs one values attribute")
    rows = [_numbers(_text(row), where) for row in values[0]]

    if template_name == "scalar":
        if len(rows) != 1 or len(rows[0]) != 1:
            raise VerilogError(f"{where}: a scalar table holds one value")
        return Table(where, (), _finite(rows[0][0], where))

    templates = [item for item in library.get_groups("lu_table_template")
                 if item.args and _text(item.args[0]) == template_name]
    if len(templates) != 1:
        raise VerilogError(f"{where}: template {template_name} is not defined once in the library")
    template = templates[0]

    axes = []
    for number in (1, 2, 3):
        variable = _one(template, f"variable_{number}", f"template {template_name}")
        if variable is None:
            break
        if variable not in SLEW_VARIABLES | LOAD_VARIABLES:
            raise VerilogError(f"{where}: template variable {variable} is neither a slew nor a load")
        index = group.get_attributes(f"index_{number}") or template.get_attributes(f"index_{number}")
        if len(index) != 1 or not isinstance(index[0], list):
            raise VerilogError(f"{where}: needs one index_{number}")
        index = _numbers(", ".join(_text(item) for item in index[0]), where)
        if variable in LOAD_VARIABLES:
            index = tuple(value * load_scale for value in index)
        axes.append((variable, index))

    if len(axes) == 1:
        if len(rows) != 1 or len(rows[0]) != len(axes[0][1]):
            raise VerilogError(f"{where}: values do not match index_1")
        table = tuple(_finite(value, where) for value in rows[0])
    elif len(axes) == 2:
        if len(rows) != len(axes[0][1]) or any(len(row) != len(axes[1][1]) for row in rows):
            raise VerilogError(f"{where}: values do not match index_1 by index_2")
        table = tuple(tuple(_finite(value, where) for value in row) for row in rows)
    else:
        raise VerilogError(f"{where}: tables of {len(axes)} axes are not read")
    return Table(where, tuple(axes), table)


# cell models

@dataclass
class Arc:
    source: str
    pin: str
    edge: str
    condition: str
    text: str
    rise: Table = None
    fall: Table = None
    default: bool = False


@dataclass
class Check:
    text: str
    limits: list


@dataclass
class Pulse:
    clock: str
    pin: str
    rise: Table
    fall: Table


@dataclass
class Model:
    name: str
    inputs: list
    outputs: list
    wires: list = field(default_factory=list)
    drivers: list = field(default_factory=list)
    arcs: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    flop: bool = False
    pulse: Pulse | None = None


def _pins(cell, where):
    pins = {}
    for group in cell.get_groups("pin"):
        for name in group.args:
            name = _text(name)
            if not IDENTIFIER.fullmatch(name):
                raise VerilogError(f"{where}: pin name {name!r} is not a plain Verilog identifier")
            if name in pins:
                raise VerilogError(f"{where}: pin {name} is given twice")
            pins[name] = group
    return pins


def _driver(net, tree):
    if isinstance(tree, Name):
        return f"buf ({net}, {tree.name});"
    if isinstance(tree, Not) and isinstance(tree.operand, Name):
        return f"not ({net}, {tree.operand.name});"
    return f"assign {net} = {render(tree)};"


def _signal(model, net, tree):
    """A pin or constant as it is, anything else through a wire of its own."""
    if isinstance(tree, (Name, Constant)):
        return render(tree)
    model.wires.append(net)
    model.drivers.append(_driver(net, tree))
    return net


def _flop(model, flop, inputs, where):
    """Instance of the primitive for an ff group; returns the names its outputs may use."""
    state = [_text(item) for item in flop.args]
    if len(state) not in (1, 2) or not all(IDENTIFIER.fullmatch(name) for name in state):
        raise VerilogError(f"{where}: ff group needs one or two state names")
    for attribute in ("clear_preset_var1", "clear_preset_var2"):
        if attribute in flop:
            raise VerilogError(f"{where}: ff {attribute} is not modelled")
    signals = {}
    for attribute in ("clocked_on", "next_state", "clear", "preset"):
        text = _one(flop, attribute, f"{where} ff")
        if text is None:
            if attribute in ("clocked_on", "next_state"):
                raise VerilogError(f"{where}: ff group has no {attribute}")
            signals[attribute] = "1'b0"
            continue
        tree = _expression(text, inputs, f"{where} ff {attribute}")
        signals[attribute] = _signal(model, attribute, tree)
    model.flop = True
    model.wires.insert(0, state[0])
    model.drivers.append(
        f"{PRIMITIVE} ({state[0]}, {signals['next_state']}, {signals['clocked_on']}, "
        f"{signals['clear']}, {signals['preset']}, notifier);")
    names = {state[0]: Name(state[0])}
    if len(state) == 2:
        names[state[1]] = Not(Name(state[0]))
    return names, signals["next_state"]


def read_cell(library, cell, load_scale):
    name = _text(cell.args[0]) if cell.args else ""
    where = f"cell {name}"
    if not IDENTIFIER.fullmatch(name):
        raise VerilogError(f"{where}: the name is not a plain Verilog identifier")
    for kind in UNMODELLED_GROUPS:
        if cell.get_groups(kind):
            raise VerilogError(f"{where}: {kind} groups are not modelled")

    pins = _pins(cell, where)
    inputs, outputs = [], []
    for pin, group in pins.items():
        direction = _one(group, "direction", f"{where} pin {pin}", "none")
        if direction == "input":
            inputs.append(pin)
        elif direction == "output":
            outputs.append(pin)
        else:
            raise VerilogError(f"{where}: pin {pin} has direction {direction}, "
                               "and only input and output pins are modelled")
    model = Model(name, inputs, outputs)
    input_names = {pin: Name(pin) for pin in inputs}

    flops = cell.get_groups("ff")
    if len(flops) > 1:
        raise VerilogError(f"{where}: more than one ff group")
    state_names, next_state = _flop(model, flops[0], input_names, where) if flops else ({}, None)
    clashes = (set(model.wires) | set(state_names) | {"notifier"}) & set(pins)
    if clashes:
        raise VerilogError(f"{where}: pin {sorted(clashes)[0]} has the name of an internal net")

    for pin in outputs:
        group = pins[pin]
        pin_where = f"{where} pin {pin}"
        if "three_state" in group:
            raise VerilogError(f"{pin_where}: three-state outputs are not modelled")
        function = _one(group, "function", pin_where)
        pulse_clock = _one(group, "pulse_clock", pin_where)
        if pulse_clock is not None:
            if function is not None:
                raise VerilogError(f"{pin_where}: a pulse_clock output has no function")
            _pulse(library, model, group, pin, pulse_clock, input_names, pin_where, load_scale)
            continue
        if function is None:
            raise VerilogError(f"{pin_where}: output has no function")
        tree = _expression(function, input_names | state_names, pin_where)
        model.drivers.append(_driver(pin, tree))
        for timing in group.get_groups("timing"):
            model.arcs.extend(
                _arcs(library, timing, pin, input_names, next_state, pin_where, load_scale))
    _settle_defaults(model.arcs, where)
    if model.pulse is not None:
        clashes = set(PULSE_NAMES) & set(pins)
        if clashes:
            raise VerilogError(f"{where}: pin {sorted(clashes)[0]} has the name of an internal net")

    for pin in inputs:
        _checks(library, model, pins[pin], pin, f"{where} pin {pin}", load_scale)
    return model


def _pulse(library, model, group, pin, kind, inputs, where, load_scale):
    """A pulse output: its rising edge from the combinational_rise arc, its falling edge from the
    combinational_fall arc, both from the rising edge of one clock input."""
    if kind not in liberty.PULSE_TYPES:
        raise VerilogError(f"{where}: pulse_clock {kind} is not modelled")
    if model.pulse is not None:
        raise VerilogError(f"{where}: a second pulse_clock output is not modelled")
    tables, clocks = {}, set()
    for timing in group.get_groups("timing"):
        timing_type = _one(timing, "timing_type", where, "combinational")
        if timing_type not in PULSE_ARCS:
            raise VerilogError(f"{where}: a pulse_clock output takes combinational_rise and combinational_fall "
                               f"arcs, not {timing_type}")
        sense, table_name = PULSE_ARCS[timing_type]
        if _one(timing, "timing_sense", where) != sense:
            raise VerilogError(f"{where}: {timing_type} must be {sense}")
        if _one(timing, "when", where) is not None:
            raise VerilogError(f"{where}: {timing_type} with a when condition is not modelled")
        related = _related(timing, inputs, where)
        groups = timing.get_groups(table_name)
        if len(groups) != 1:
            raise VerilogError(f"{where}: {timing_type} needs one {table_name}")
        if table_name in tables:
            raise VerilogError(f"{where}: {timing_type} is given twice")
        clocks.update(related)
        tables[table_name] = read_table(library, groups[0], f"{where} from {related[0]} {timing_type} {table_name}",
                                        load_scale)
    if set(tables) != {"cell_rise", "cell_fall"}:
        raise VerilogError(f"{where}: a pulse_clock output needs a combinational_rise and a combinational_fall arc")
    if len(clocks) != 1:
        raise VerilogError(f"{where}: both pulse arcs must come from one clock, not {', '.join(sorted(clocks))}")
    model.pulse = Pulse(clocks.pop(), pin, tables["cell_rise"], tables["cell_fall"])


def _related(timing, inputs, where):
    text = _one(timing, "related_pin", where)
    if text is None:
        raise VerilogError(f"{where}: timing group has no related_pin")
    related = text.split()
    for pin in related:
        if pin not in inputs:
            raise VerilogError(f"{where}: related_pin {pin} is not an input of the cell")
    return related


def _arcs(library, timing, pin, inputs, next_state, where, load_scale):
    kind = _one(timing, "timing_type", where, "combinational")
    sense = _one(timing, "timing_sense", where, "non_unate")
    related = _related(timing, inputs, where)
    when = _one(timing, "when", where)
    condition = render(_expression(when, inputs, f"{where} when")) if when is not None else ""

    tables = {}
    for table_name in ("cell_rise", "cell_fall"):
        groups = timing.get_groups(table_name)
        if len(groups) > 1:
            raise VerilogError(f"{where}: {table_name} is given twice in one timing group")
        if groups:
            tables[table_name] = groups[0]
    if not tables:
        raise VerilogError(f"{where}: {kind} timing group has neither cell_rise nor cell_fall")

    arcs = []
    for source in related:
        if kind == "combinational":
            arrow = "-=>" if sense == "negative_unate" else "=>"
            edge, text = "", f"({source} {arrow} {pin})"
        elif kind in ("rising_edge", "falling_edge"):
            if next_state is None:
                raise VerilogError(f"{where}: {kind} arc in a cell without an ff group")
            edge = "posedge" if kind == "rising_edge" else "negedge"
            text = f"({edge} {source} => ({pin} : {next_state}))"
        elif kind in ("clear", "preset"):
            edge, text = _asynchronous_path(source, pin, sense, tables)
        else:
            raise VerilogError(f"{where}: timing_type {kind} is not modelled")
        read = {table_name: read_table(library, group, f"{where} from {source} {kind} {table_name}",
                                       load_scale)
                for table_name, group in tables.items()}
        arcs.append(Arc(source, pin, edge, condition, text,
                        rise=read.get("cell_rise"), fall=read.get("cell_fall")))
    return arcs


def _asynchronous_path(source, pin, sense, tables):
    if len(tables) == 2 or sense == "non_unate":
        return "", f"({source} => {pin})"
    output_rises = "cell_rise" in tables
    input_rises = output_rises == (sense == "positive_unate")
    edge = "posedge" if input_rises else "negedge"
    return edge, f"({edge} {source} => ({pin} : 1'b{int(output_rises)}))"


def _settle_defaults(arcs, where):
    """Refuse a path given twice, and make a simple path without when beside conditional ones ifnone."""
    conditional = {(arc.source, arc.pin) for arc in arcs if arc.condition}
    seen = set()
    for arc in arcs:
        key = (arc.condition, arc.edge, arc.source, arc.pin)
        if key in seen:
            condition = f" if ({arc.condition})" if arc.condition else ""
            raise VerilogError(f"{where}: two timing groups give{condition} {arc.text}")
        seen.add(key)
        # ifnone takes only simple paths, so an unconditional edge path stays
        # beside its conditional ones and simulators use the smaller delay
        if not arc.condition and not arc.edge and (arc.source, arc.pin) in conditional:
            arc.default = True


def _checks(library, model, group, pin, where, load_scale):
    inputs = {name: Name(name) for name in model.inputs}
    pairs = {}
    for timing in group.get_groups("timing"):
        kind = _one(timing, "timing_type", where, "combinational")
        if _one(timing, "when", where) is not None:
            raise VerilogError(f"{where}: {kind} with a when condition is not modelled")
        tables = [(edge, table) for table_name, edge in DATA_EDGES
                  for table in timing.get_groups(table_name)]
        if not tables:
            raise VerilogError(f"{where}: {kind} has neither rise_constraint nor fall_constraint")

        if kind == "min_pulse_width":
            if _one(timing, "related_pin", where, pin).split() != [pin]:
                raise VerilogError(f"{where}: min_pulse_width must relate the pin to itself")
            for edge, table in tables:
                limit = read_table(library, table, f"{where} min_pulse_width {edge}", load_scale)
                model.checks.append(Check(f"$width({edge} {pin}, {{0}}, 0, notifier);", [limit]))
            continue

        if kind in SETUP_HOLD:
            family, (role, reference) = "setuphold", SETUP_HOLD[kind]
        elif kind in RECOVERY_REMOVAL:
            family, (role, reference) = "recrem", RECOVERY_REMOVAL[kind]
        else:
            raise VerilogError(f"{where}: timing_type {kind} is not modelled")
        for clock in _related(timing, inputs, where):
            for edge, table in tables:
                limits = pairs.setdefault((family, clock, reference, edge), {})
                if role in limits:
                    raise VerilogError(f"{where}: {kind} {edge} from {clock} is given twice")
                limits[role] = read_table(
                    library, table, f"{where} {kind} {edge} from {clock}", load_scale)

    # the paired checks are written whenever both limits exist, since only
    # they accept the negative hold and removal limits that Liberty often has
    for (family, clock, reference, edge), limits in pairs.items():
        data, clock_event = f"{edge} {pin}", f"{reference} {clock}"
        if family == "setuphold":
            if len(limits) == 2:
                text = f"$setuphold({clock_event}, {data}, {{0}}, {{1}}, notifier);"
            elif "setup" in limits:
                text = f"$setup({data}, {clock_event}, {{0}}, notifier);"
            else:
                text = f"$hold({clock_event}, {data}, {{0}}, notifier);"
            order = ("setup", "hold")
        else:
            if len(limits) == 2:
                text = f"$recrem({data}, {clock_event}, {{0}}, {{1}}, notifier);"
            elif "recovery" in limits:
                text = f"$recovery({data}, {clock_event}, {{0}}, notifier);"
            else:
                text = f"$removal({data}, {clock_event}, {{0}}, notifier);"
            order = ("recovery", "removal")
        model.checks.append(Check(text, [limits[role] for role in order if role in limits]))

    for attribute, edge in (("min_pulse_width_high", "posedge"), ("min_pulse_width_low", "negedge")):
        value = _one(group, attribute, where)
        if value is None:
            continue
        try:
            width = _finite(float(value), f"{where} {attribute}")
        except ValueError:
            raise VerilogError(f"{where}: {attribute} {value!r} is not a number") from None
        model.checks.append(
            Check(f"$width({edge} {pin}, {{0}}, 0, notifier);", [(width, f"{where} {attribute}")]))


# writing

def stated_slew(models):
    slews = []
    for model in models:
        tables = [table for arc in model.arcs for table in (arc.rise, arc.fall) if table]
        if model.pulse is not None:
            tables += [model.pulse.rise, model.pulse.fall]
        tables += [limit for check in model.checks for limit in check.limits
                   if isinstance(limit, Table)]
        slews += [value for table in tables for variable, index in table.axes
                  if variable in SLEW_VARIABLES for value in index]
    return min(slews) if slews else None


def _value(limit, slew, loads, negative_allowed):
    if isinstance(limit, Table):
        value, load = limit.entry(slew)
        if load is not None:
            loads.add(load)
        where = limit.where
    else:
        value, where = limit
    if value < 0 and not negative_allowed:
        raise VerilogError(f"{where}: negative value {value!r} cannot be written")
    return repr(float(value))


def _module(model, slew, loads):
    ports = model.inputs + model.outputs
    lines = ["`celldefine", f"module {model.name} ({', '.join(ports)});" if ports
             else f"module {model.name};"]
    if model.inputs:
        lines.append(f"  input {', '.join(model.inputs)};")
    if model.outputs:
        lines.append(f"  output {', '.join(model.outputs)};")
    if model.flop or model.checks:
        lines.append("  reg notifier;")
    if model.wires:
        lines.append(f"  wire {', '.join(model.wires)};")
    if model.drivers:
        lines.append("")
        lines.extend(f"  {line}" for line in model.drivers)

    body = []
    if model.pulse is not None:
        lines += _pulse_body(model, slew, loads)
        body.append(f"(posedge {model.pulse.clock} => ({model.pulse.pin} : 1'b1)) = (rise_delay, fall_delay);")
    for arc in model.arcs:
        delays = [_value(table, slew, loads, False) for table in (arc.rise, arc.fall) if table]
        delay = f"({delays[0]}, {delays[1]})" if len(delays) == 2 else delays[0]
        condition = "ifnone " if arc.default else f"if ({arc.condition}) " if arc.condition else ""
        body.append(f"{condition}{arc.text} = {delay};")
    for check in model.checks:
        negative_allowed = not check.text.startswith("$width")
        body.append(check.text.format(
            *(_value(limit, slew, loads, negative_allowed) for limit in check.limits)))
    if body:
        lines += ["", "  specify"] + [f"    {line}" for line in body] + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def _pulse_body(model, slew, loads):
    """One pulse on each clean rising clock edge, and an unknown one on an edge from or to an unknown
    level. A zero-delay pulse would be swallowed by the path delay that must outlast it, so the body
    waits the path delays itself, and the pulse has its width with specify on or off."""
    pulse = model.pulse
    rise, fall = (_value(table, slew, loads, False) for table in (pulse.rise, pulse.fall))
    if float(fall) <= float(rise):
        raise VerilogError(f"{pulse.fall.where}: the pulse would end at {fall} ns, before it starts at {rise} ns")
    clock = pulse.clock
    return [
        f"  specparam rise_delay = {rise}, fall_delay = {fall};",
        "  reg pulse, clock;",
        "",
        "  initial pulse = 1'b0;",
        f"  buf ({pulse.pin}, pulse);",
        "",
        f"  always @({clock}) begin",
        f"    if (clock === 1'b0 && {clock} === 1'b1) begin",
        "      pulse <= #(rise_delay) 1'b1;",
        "      pulse <= #(fall_delay) 1'b0;",
        f"    end else if (clock === 1'b0 || {clock} === 1'b1) begin",
        "      pulse <= #(rise_delay) 1'bx;",
        "      pulse <= #(fall_delay) 1'b0;",
        "    end",
        f"    clock = {clock};",
        "  end",
    ]


def _header(library_name, slew, loads, timed, checked):
    lines = [f"// written by obpulse.verilog from the Liberty library {library_name}"]
    if slew is not None:
        lines.append(f"// specify values from Liberty tables are entries, not interpolated, "
                     f"at input slew {_number(slew)} ns")
        if loads:
            used = " or ".join(_number(load) for load in sorted(loads))
            lines.append(f"// (the least in the library) and at each table's load index nearest "
                         f"{LOAD_TARGET} pF (here {used} pF)")
        else:
            lines.append("// (the least in the library)")
        if checked:
            lines.append("// timing checks take the same slew on both pins")
    elif timed:
        lines.append("// specify values are scalar Liberty tables or pin attributes")
    lines.append("// ports are inputs first, unlike the kit's models, so cells are connected by name")
    lines.append(TIMESCALE)
    return "\n".join(lines) + "\n"


def models_text(library, cells=None):
    _check_time_unit(library)
    load_scale = _load_scale(library)
    library_name = _text(library.args[0]) if library.args else "unnamed"
    groups = library.get_groups("cell")
    if not groups:
        raise VerilogError(f"library {library_name} has no cells")
    if cells:
        by_name = {_text(group.args[0]): group for group in groups if group.args}
        missing = [name for name in cells if name not in by_name]
        if missing:
            raise VerilogError(f"library {library_name} has no cell {', '.join(missing)}")
        groups = [by_name[name] for name in cells]

    models = [read_cell(library, group, load_scale) for group in groups]
    slew = stated_slew(models)
    loads = set()
    modules = [_module(model, slew, loads) for model in models]
    timed = any(model.arcs or model.checks or model.pulse for model in models)
    checked = any(model.checks for model in models)

    text = _header(library_name, slew, loads, timed, checked)
    if any(model.flop for model in models):
        text += "\n" + UDP_TEXT
    return text + "".join("\n" + module for module in modules)


def write_verilog(liberty_path, out_path, cells=None):
    text = models_text(read_library(liberty_path), cells)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m obpulse.verilog",
        description="Write behavioural Verilog models with specify blocks from a Liberty library.")
    parser.add_argument("liberty", type=Path, help="Liberty file of the typical corner")
    parser.add_argument("--out", required=True, type=Path, help="Verilog file to write")
    parser.add_argument("--cell", action="append", dest="cells", metavar="NAME",
                        help="write only this cell; may be repeated (default: every cell)")
    args = parser.parse_args(argv)
    try:
        write_verilog(args.liberty, args.out, args.cells)
    except VerilogError as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
