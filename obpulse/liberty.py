import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import Attribute, EscapedString, Group

from obpulse import spice

FORMAT = 1
GENERATED = "written by python -m obpulse.liberty from characterisation results, do not edit"
KIT_UNITS = {"time": "ns", "capacitance": "pF", "energy": "pJ", "power": "pW"}
CAPACITANCE_UNITS = {"pf": 1.0, "ff": 1e-3}
TIME_UNITS = {"ns": 1.0, "ps": 1e-3}

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DELAY_PAIRS = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
POWER_TABLES = ("rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

ARC_TYPES = {"combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge", "clear",
             "preset"}
PULSE_TYPES = {"rise_triggered_high_pulse"}
PULSE_ARCS = {"combinational_rise": ("positive_unate", ("cell_rise", "rise_transition")),
              "combinational_fall": ("negative_unate", ("cell_fall", "fall_transition"))}
TIMING_SENSES = {"positive_unate", "negative_unate", "non_unate"}
CONSTRAINT_TYPES = {f"{check}_{edge}" for check in ("setup", "hold", "recovery", "removal")
                    for edge in ("rising", "falling")}
DIRECTIONS = {"input", "output"}

TEMPLATES = {
    "delay": ("lu_table_template", "input_net_transition", "total_output_net_capacitance"),
    "power": ("power_lut_template", "input_transition_time", "total_output_net_capacitance"),
    "passive": ("power_lut_template", "input_transition_time", None),
    "constraint": ("lu_table_template", "constrained_pin_transition", "related_pin_transition"),
    "mpw": ("lu_table_template", "constrained_pin_transition", None),
}

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
EXPRESSION = re.compile(r"[A-Za-z0-9_!&|^*+'() ]+\Z")


class LibertyError(Exception):
    pass


class MissingEntryError(LibertyError, KeyError):
    def __str__(self):
        return Exception.__str__(self)


@dataclass(frozen=True)
class Result:
    path: str
    cell: str
    corner: dict
    thresholds: dict
    run: str
    area: float
    pins: dict
    leakage: list
    arcs: list
    power: list
    constraints: list
    min_pulse_width: list
    sequential: dict | None


# json checks

def _key(mapping, key, where):
    if key not in mapping:
        raise LibertyError(f"{where}: missing key '{key}'")
    return mapping[key]


def _object(value, where):
    if not isinstance(value, dict):
        raise LibertyError(f"{where}: expected an object, found {type(value).__name__}")
    return value


def _list(value, where):
    if not isinstance(value, list):
        raise LibertyError(f"{where}: expected a list, found {type(value).__name__}")
    return value


def _real(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where}: expected a number, found {json.dumps(value)}")
    return float(value)


def _text(value, where, pattern=None):
    if not isinstance(value, str) or not value:
        raise LibertyError(f"{where}: expected a non-empty string, found {json.dumps(value)}")
    if pattern is not None and not pattern.match(value):
        raise LibertyError(f"{where}: '{value}' is not a valid Liberty name or expression")
    return value


def _optional(value, where, pattern):
    return None if value is None else _text(value, where, pattern)


def _field(mapping, key, where, check, *args):
    return check(_key(mapping, key, where), f"{where}.{key}", *args)


def _axis(entry, key, where):
    values = [_real(value, f"{where}.{key}[{number}]")
              for number, value in enumerate(_field(entry, key, where, _list))]
    if not values:
        raise LibertyError(f"{where}.{key}: empty")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{where}.{key}: not strictly increasing")
    return values


def _table(entry, key, index_1, index_2, where):
    rows = _field(entry, key, where, _list)
    if len(rows) != len(index_1):
        raise LibertyError(f"{where}.{key}: {len(rows)} rows for {len(index_1)} index_1 values")
    table = []
    for number, row in enumerate(rows):
        row = _list(row, f"{where}.{key}[{number}]")
        if len(row) != len(index_2):
            raise LibertyError(f"{where}.{key}[{number}]: ragged table, {len(row)} entries "
                               f"for {len(index_2)} index_2 values")
        table.append([_real(value, f"{where}.{key}[{number}][{column}]")
                      for column, value in enumerate(row)])
    return table


def _tables(entry, names, where):
    index_1 = _axis(entry, "index_1", where)
    index_2 = _axis(entry, "index_2", where)
    tables = {name: _table(entry, name, index_1, index_2, where)
              for name in names if entry.get(name) is not None}
    return index_1, index_2, tables


def _row(entry, key, index_1, where):
    values = _field(entry, key, where, _list)
    if len(values) != len(index_1):
        raise LibertyError(f"{where}.{key}: {len(values)} values for {len(index_1)} index_1 values")
    return [_real(value, f"{where}.{key}[{number}]") for number, value in enumerate(values)]


def _pin_name(value, where, pins, direction=None):
    name = _text(value, where, NAME)
    if name not in pins:
        raise LibertyError(f"{where}: pin '{name}' is not in pins")
    if direction is not None and pins[name]["direction"] != direction:
        raise LibertyError(f"{where}: pin '{name}' is not an {direction}")
    return name


def _check_pins(data, where):
    pins = {}
    for name, pin in _field(data, "pins", where, _object).items():
        place = f"{where}.pins.{name}"
        _text(name, place, NAME)
        pin = _object(pin, place)
        direction = _field(pin, "direction", place, _text)
        if direction not in DIRECTIONS:
            raise LibertyError(f"{place}.direction: '{direction}' is neither input nor output")
        if direction == "input":
            pins[name] = {
                "direction": direction,
                "rise_capacitance": _field(pin, "rise_capacitance", place, _real),
                "fall_capacitance": _field(pin, "fall_capacitance", place, _real),
                "max_transition": _field(pin, "max_transition", place, _real),
            }
        else:
            pins[name] = {
                "direction": direction,
                "function": _optional(pin.get("function"), f"{place}.function", EXPRESSION),
                "pulse_clock": _optional(pin.get("pulse_clock"), f"{place}.pulse_clock", NAME),
                "min_capacitance": _field(pin, "min_capacitance", place, _real),
                "max_capacitance": _field(pin, "max_capacitance", place, _real),
            }
            if pins[name]["pulse_clock"] is not None:
                if pins[name]["pulse_clock"] not in PULSE_TYPES:
                    raise LibertyError(f"{place}.pulse_clock: '{pins[name]['pulse_clock']}' is not one of "
                                       f"{', '.join(sorted(PULSE_TYPES))}")
                if pins[name]["function"] is not None:
                    raise LibertyError(f"{place}: a pulse_clock pin has no function")
    if not pins:
        raise LibertyError(f"{where}.pins: no pins")
    return pins


def _check_leakage(data, where):
    states = []
    for number, entry in enumerate(_field(data, "leakage", where, _list)):
        place = f"{where}.leakage[{number}]"
        entry = _object(entry, place)
        states.append({"when": _optional(_key(entry, "when", place), f"{place}.when", EXPRESSION),
                       "value": _field(entry, "value", place, _real)})
    if not states:
        raise LibertyError(f"{where}.leakage: no states")
    return states


def _check_arcs(data, where, pins):
    arcs = []
    for number, entry in enumerate(_field(data, "arcs", where, _list)):
        place = f"{where}.arcs[{number}]"
        entry = _object(entry, place)
        arc = {
            "pin": _pin_name(_key(entry, "pin", place), f"{place}.pin", pins, "output"),
            "related_pin": _pin_name(_key(entry, "related_pin", place), f"{place}.related_pin", pins,
                                     "input"),
            "timing_type": _field(entry, "timing_type", place, _text),
            "timing_sense": _field(entry, "timing_sense", place, _text),
            "when": _optional(_key(entry, "when", place), f"{place}.when", EXPRESSION),
        }
        if arc["timing_type"] not in ARC_TYPES:
            raise LibertyError(f"{place}.timing_type: '{arc['timing_type']}' is not one of "
                               f"{', '.join(sorted(ARC_TYPES))}")
        if arc["timing_sense"] not in TIMING_SENSES:
            raise LibertyError(f"{place}.timing_sense: '{arc['timing_sense']}' is not one of "
                               f"{', '.join(sorted(TIMING_SENSES))}")
        arc["index_1"], arc["index_2"], arc["tables"] = _tables(entry, DELAY_TABLES, place)
        for delay, slew in DELAY_PAIRS:
            if (delay in arc["tables"]) != (slew in arc["tables"]):
                raise LibertyError(f"{place}: {delay} and {slew} must be given together")
        if not arc["tables"]:
            raise LibertyError(f"{place}: no delay tables")
        if arc["timing_type"] in PULSE_ARCS:
            sense, names = PULSE_ARCS[arc["timing_type"]]
            if arc["timing_sense"] != sense or set(arc["tables"]) != set(names):
                raise LibertyError(f"{place}: {arc['timing_type']} must be {sense} with {' and '.join(names)} "
                                   "and no other table")
        arcs.append(arc)
    _refuse_repeats(arcs, ("pin", "related_pin", "timing_type", "when"), f"{where}.arcs")
    _check_pulse_arcs(arcs, where, pins)
    return arcs


def _check_pulse_arcs(arcs, where, pins):
    """A pulse_clock pin has exactly one combinational_rise and one combinational_fall arc, from one
    input and without when, and only such a pin has them."""
    for name, pin in pins.items():
        if pin["direction"] != "output":
            continue
        own = [arc for arc in arcs if arc["pin"] == name]
        pulsed = [arc for arc in own if arc["timing_type"] in PULSE_ARCS]
        if pin["pulse_clock"] is None:
            if pulsed:
                raise LibertyError(f"{where}.arcs: {pulsed[0]['timing_type']} on pin {name}, "
                                   "which has no pulse_clock")
            continue
        found = sorted((arc["timing_type"], arc["related_pin"], arc["when"] or "") for arc in own)
        related = own[0]["related_pin"] if own else None
        if found != [("combinational_fall", related, ""), ("combinational_rise", related, "")]:
            raise LibertyError(f"{where}.arcs: pulse_clock pin {name} needs one combinational_rise and one "
                               f"combinational_fall arc from one input, without when, found {found}")


def _check_power(data, where, pins):
    groups = []
    for number, entry in enumerate(_field(data, "power", where, _list)):
        place = f"{where}.power[{number}]"
        entry = _object(entry, place)
        pin = _pin_name(_key(entry, "pin", place), f"{place}.pin", pins)
        if pins[pin]["direction"] == "input":
            groups.append(_check_pin_power(entry, pin, place))
            continue
        group = {
            "pin": pin,
            "related_pin": _pin_name(_key(entry, "related_pin", place), f"{place}.related_pin", pins,
                                     "input"),
            "when": _optional(_key(entry, "when", place), f"{place}.when", EXPRESSION),
        }
        group["index_1"], group["index_2"], group["tables"] = _tables(entry, POWER_TABLES, place)
        if not group["tables"]:
            raise LibertyError(f"{place}: no power tables")
        groups.append(group)
    _refuse_repeats(groups, ("pin", "related_pin", "when"), f"{where}.power")
    return groups


def _check_pin_power(entry, pin, place):
    """Energy of an input pin's own edges, a table over its slew only."""
    if _key(entry, "related_pin", place) is not None:
        raise LibertyError(f"{place}.related_pin: the power of an input pin relates to no other pin")
    if entry.get("index_2") is not None:
        raise LibertyError(f"{place}.index_2: the power of an input pin is a table over its slew only")
    group = {
        "pin": pin,
        "related_pin": None,
        "when": _optional(_key(entry, "when", place), f"{place}.when", EXPRESSION),
        "index_1": _axis(entry, "index_1", place),
        "index_2": None,
    }
    group["tables"] = {name: _row(entry, name, group["index_1"], place)
                       for name in POWER_TABLES if entry.get(name) is not None}
    if not group["tables"]:
        raise LibertyError(f"{place}: no power tables")
    return group


def _check_constraints(data, where, pins):
    constraints = []
    for number, entry in enumerate(_field(data, "constraints", where, _list)):
        place = f"{where}.constraints[{number}]"
        entry = _object(entry, place)
        constraint = {
            "pin": _pin_name(_key(entry, "pin", place), f"{place}.pin", pins, "input"),
            "related_pin": _pin_name(_key(entry, "related_pin", place), f"{place}.related_pin", pins,
                                     "input"),
            "timing_type": _field(entry, "timing_type", place, _text),
        }
        if constraint["timing_type"] not in CONSTRAINT_TYPES:
            raise LibertyError(f"{place}.timing_type: '{constraint['timing_type']}' is not one of "
                               f"{', '.join(sorted(CONSTRAINT_TYPES))}")
        constraint["index_1"], constraint["index_2"], constraint["tables"] = _tables(
            entry, CONSTRAINT_TABLES, place)
        if not constraint["tables"]:
            raise LibertyError(f"{place}: neither rise_constraint nor fall_constraint")
        constraints.append(constraint)
    _refuse_repeats(constraints, ("pin", "related_pin", "timing_type"), f"{where}.constraints")
    return constraints


def _width(value, where):
    value = _real(value, where)
    if not math.isfinite(value) or value <= 0:
        raise LibertyError(f"{where}: {json.dumps(value)} is not a positive width")
    return value


def _check_pulse_widths(data, where, pins):
    """Least high and low time of an input, each a number or a table over the pin's own slew."""
    widths = []
    for number, entry in enumerate(_field(data, "min_pulse_width", where, _list)):
        place = f"{where}.min_pulse_width[{number}]"
        entry = _object(entry, place)
        width = {"pin": _pin_name(_key(entry, "pin", place), f"{place}.pin", pins, "input"), "index_1": None}
        if entry.get("index_1") is not None:
            width["index_1"] = _axis(entry, "index_1", place)
            if not width["index_1"][0] > 0:
                raise LibertyError(f"{place}.index_1: slews must be positive, the first is {width['index_1'][0]!r}")
        for level in ("high", "low"):
            value = _key(entry, level, place)
            if value is None:
                width[level] = None
            elif width["index_1"] is None:
                width[level] = _width(value, f"{place}.{level}")
            else:
                width[level] = [_width(item, f"{place}.{level}[{position}]")
                                for position, item in enumerate(_row(entry, level, width["index_1"], place))]
        if width["high"] is None and width["low"] is None:
            raise LibertyError(f"{place}: neither high nor low")
        widths.append(width)
    _refuse_repeats(widths, ("pin",), f"{where}.min_pulse_width")
    return widths


def _check_pulse_clock_widths(arcs, widths, where, pins):
    """The clock of a pulse_clock output states its least high and low time as tables over its slew."""
    for name, pin in pins.items():
        if pin["direction"] != "output" or pin["pulse_clock"] is None:
            continue
        clock = next(arc["related_pin"] for arc in arcs if arc["pin"] == name)
        own = [width for width in widths if width["pin"] == clock]
        if not own or own[0]["index_1"] is None or own[0]["high"] is None or own[0]["low"] is None:
            raise LibertyError(f"{where}.min_pulse_width: pulse_clock pin {name} needs a table of the least high "
                               f"and low time of {clock} over its slew")


def _check_sequential(data, where, pins):
    place = f"{where}.sequential"
    sequential = _key(data, "sequential", where)
    if sequential is None:
        return None
    sequential = _object(sequential, place)
    kind = _field(sequential, "kind", place, _text)
    if kind != "ff":
        raise LibertyError(f"{place}.kind: '{kind}' is not supported, only ff")
    state = _field(sequential, "state", place, _text, NAME)
    if state in pins or f"{state}N" in pins:
        raise LibertyError(f"{place}.state: '{state}' clashes with a pin name")
    return {
        "state": state,
        "clocked_on": _field(sequential, "clocked_on", place, _text, EXPRESSION),
        "next_state": _field(sequential, "next_state", place, _text, EXPRESSION),
        "clear": _optional(_key(sequential, "clear", place), f"{place}.clear", EXPRESSION),
        "preset": _optional(_key(sequential, "preset", place), f"{place}.preset", EXPRESSION),
    }


def _refuse_repeats(entries, keys, where):
    seen = set()
    for entry in entries:
        identity = tuple(entry[key] for key in keys)
        if identity in seen:
            described = ", ".join(f"{key} {value}" for key, value in zip(keys, identity))
            raise LibertyError(f"{where}: given twice ({described})")
        seen.add(identity)


def check_result(data, where):
    data = _object(data, where)
    version = _key(data, "format", where)
    if version != FORMAT:
        raise LibertyError(f"{where}.format: {json.dumps(version)} is not format {FORMAT}")

    corner = _field(data, "corner", where, _object)
    units = _field(data, "units", where, _object)
    for quantity, unit in KIT_UNITS.items():
        if _key(units, quantity, f"{where}.units") != unit:
            raise LibertyError(f"{where}.units.{quantity}: {json.dumps(units[quantity])}, "
                               f"the library is written in {unit}")
    thresholds = _field(data, "thresholds", where, _object)
    run = _field(data, "run", where, _text)
    if "*/" in run or "\n" in run:
        raise LibertyError(f"{where}.run: may not hold '*/' or a line break")

    pins = _check_pins(data, where)
    result = Result(
        path=where,
        cell=_field(data, "cell", where, _text, NAME),
        corner={
            "name": _field(corner, "name", f"{where}.corner", _text, NAME),
            "process": _field(corner, "process", f"{where}.corner", _text),
            "vdd": _field(corner, "vdd", f"{where}.corner", _real),
            "temp": _field(corner, "temp", f"{where}.corner", _real),
        },
        thresholds={key: _field(thresholds, key, f"{where}.thresholds", _real)
                    for key in ("delay", "slew_low", "slew_high")},
        run=run,
        area=_field(data, "area", where, _real),
        pins=pins,
        leakage=_check_leakage(data, where),
        arcs=_check_arcs(data, where, pins),
        power=_check_power(data, where, pins),
        constraints=_check_constraints(data, where, pins),
        min_pulse_width=_check_pulse_widths(data, where, pins),
        sequential=_check_sequential(data, where, pins),
    )
    _check_pulse_clock_widths(result.arcs, result.min_pulse_width, where, pins)
    _check_references(result)
    return result


def _check_references(result):
    pins = set(result.pins)
    states = set()
    if result.sequential is not None:
        states = {result.sequential["state"], result.sequential["state"] + "N"}
    expressions = [(f"pins.{name}.function", pin.get("function"), pins | states)
                   for name, pin in result.pins.items()]
    expressions += [(f"leakage[{number}].when", state["when"], pins)
                    for number, state in enumerate(result.leakage)]
    expressions += [(f"arcs[{number}].when", arc["when"], pins) for number, arc in enumerate(result.arcs)]
    expressions += [(f"power[{number}].when", power["when"], pins)
                    for number, power in enumerate(result.power)]
    if result.sequential is not None:
        expressions += [(f"sequential.{key}", result.sequential[key], pins)
                        for key in ("clocked_on", "next_state", "clear", "preset")]
    for place, expression, known in expressions:
        if expression is None:
            continue
        unknown = sorted(set(IDENTIFIER.findall(expression)) - known)
        if unknown:
            raise LibertyError(f"{result.path}.{place}: '{expression}' names {', '.join(unknown)}, "
                               "which is no pin of the cell")


def _refuse_constant(name):
    raise ValueError(f"{name} is not a number")


def load_result(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not UTF-8 text") from error
    try:
        data = json.loads(text, parse_constant=_refuse_constant)
    except ValueError as error:
        raise LibertyError(f"{path}: not valid JSON: {error}") from error
    return check_result(data, str(path))


def check_set(results, corner):
    if not results:
        raise LibertyError("no characterisation results given")
    for result in results:
        if result.corner["name"] != corner:
            raise LibertyError(f"{result.path}: corner {result.corner['name']}, "
                               f"the library is for corner {corner}")
    first = results[0]
    seen = {}
    for result in results:
        if result.cell in seen:
            raise LibertyError(f"cell {result.cell} is given twice: {seen[result.cell]} and {result.path}")
        seen[result.cell] = result.path
        for key in ("process", "vdd", "temp"):
            if result.corner[key] != first.corner[key]:
                raise LibertyError(f"corner {corner}: {key} is {_shown(first.corner[key])} in {first.path} "
                                   f"but {_shown(result.corner[key])} in {result.path}")
        for key, value in result.thresholds.items():
            if value != first.thresholds[key]:
                raise LibertyError(f"threshold {key} is {_shown(first.thresholds[key])} in {first.path} "
                                   f"but {_shown(value)} in {result.path}")


def _shown(value):
    return figure(value) if isinstance(value, float) else value


# writing

def figure(value):
    """Six significant digits and at least four decimals, so that a change of 1 % or 0.5 ps shows."""
    value = float(value)
    if value == 0:
        return "0"
    digits = max(6, math.floor(math.log10(abs(value))) + 5)
    return f"{value:.{digits}g}"


def _figures(values):
    return ", ".join(figure(value) for value in values)


class _Templates:
    def __init__(self):
        self.used = {}

    def name(self, kind, index_1, index_2):
        name = f"{kind}_{len(index_1)}" if index_2 is None else f"{kind}_{len(index_1)}x{len(index_2)}"
        self.used.setdefault(name, (kind, index_1, index_2))
        return name

    def groups(self):
        groups = []
        for name in sorted(self.used):
            kind, index_1, index_2 = self.used[name]
            group_name, variable_1, variable_2 = TEMPLATES[kind]
            variables = [Attribute("variable_1", variable_1)]
            if variable_2 is not None:
                variables.append(Attribute("variable_2", variable_2))
            groups.append(Group(group_name, [name], attributes=[*variables, *_index_attributes(index_1, index_2)]))
        return groups


def _index_attributes(index_1, index_2):
    # an index goes in as a plain string so that liberty-parser keeps it on one line, as the kit does
    attributes = [Attribute("index_1", [f'"{_figures(index_1)}"'])]
    if index_2 is not None:
        attributes.append(Attribute("index_2", [f'"{_figures(index_2)}"']))
    return attributes


def _table_group(name, template, index_1, index_2, rows):
    rows = [rows] if index_2 is None else rows
    return Group(name, [template], attributes=[
        *_index_attributes(index_1, index_2),
        Attribute("values", [EscapedString(_figures(row)) for row in rows]),
    ])


def _scalar_group(name, value):
    return Group(name, ["scalar"], attributes=[Attribute("values", [EscapedString(figure(value))])])


def _arc_group(arc, templates):
    attributes = [Attribute("related_pin", EscapedString(arc["related_pin"])),
                  Attribute("timing_sense", arc["timing_sense"]),
                  Attribute("timing_type", arc["timing_type"])]
    if arc["when"] is not None:
        attributes.append(Attribute("when", EscapedString(arc["when"])))
    template = templates.name("delay", arc["index_1"], arc["index_2"])
    tables = [_table_group(name, template, arc["index_1"], arc["index_2"], arc["tables"][name])
              for name in DELAY_TABLES if name in arc["tables"]]
    return Group("timing", [], attributes=attributes, groups=tables)


def _constraint_group(constraint, templates):
    template = templates.name("constraint", constraint["index_1"], constraint["index_2"])
    tables = [_table_group(name, template, constraint["index_1"], constraint["index_2"],
                           constraint["tables"][name])
              for name in CONSTRAINT_TABLES if name in constraint["tables"]]
    return Group("timing", [], attributes=[
        Attribute("related_pin", EscapedString(constraint["related_pin"])),
        Attribute("timing_type", constraint["timing_type"]),
    ], groups=tables)


def _pulse_width_group(width, templates):
    tables = []
    for level, name in (("high", "rise_constraint"), ("low", "fall_constraint")):
        if width[level] is None:
            continue
        if width["index_1"] is None:
            tables.append(_scalar_group(name, width[level]))
        else:
            template = templates.name("mpw", width["index_1"], None)
            tables.append(_table_group(name, template, width["index_1"], None, width[level]))
    return Group("timing", [], attributes=[
        Attribute("related_pin", EscapedString(width["pin"])),
        Attribute("timing_type", "min_pulse_width"),
    ], groups=tables)


def _power_group(power, templates):
    attributes = []
    if power["related_pin"] is not None:
        attributes.append(Attribute("related_pin", EscapedString(power["related_pin"])))
    if power["when"] is not None:
        attributes.append(Attribute("when", EscapedString(power["when"])))
    kind = "power" if power["index_2"] is not None else "passive"
    template = templates.name(kind, power["index_1"], power["index_2"])
    tables = [_table_group(name, template, power["index_1"], power["index_2"], power["tables"][name])
              for name in POWER_TABLES if name in power["tables"]]
    return Group("internal_power", [], attributes=attributes, groups=tables)


def _clock_pins(sequential):
    if sequential is None:
        return set()
    return set(IDENTIFIER.findall(sequential["clocked_on"]))


def _pin_group(name, result, templates):
    pin = result.pins[name]
    attributes = []
    if pin["direction"] == "input":
        if name in _clock_pins(result.sequential):
            attributes.append(Attribute("clock", "true"))
        mean = (pin["rise_capacitance"] + pin["fall_capacitance"]) / 2
        attributes += [
            Attribute("direction", EscapedString("input")),
            Attribute("max_transition", figure(pin["max_transition"])),
            Attribute("capacitance", figure(mean)),
            Attribute("rise_capacitance", figure(pin["rise_capacitance"])),
            Attribute("fall_capacitance", figure(pin["fall_capacitance"])),
        ]
    else:
        attributes.append(Attribute("direction", EscapedString("output")))
        if pin["function"] is not None:
            attributes.append(Attribute("function", EscapedString(pin["function"])))
        if pin["pulse_clock"] is not None:
            attributes.append(Attribute("pulse_clock", pin["pulse_clock"]))
        attributes += [Attribute("min_capacitance", figure(pin["min_capacitance"])),
                       Attribute("max_capacitance", figure(pin["max_capacitance"]))]

    groups = [_arc_group(arc, templates) for arc in result.arcs if arc["pin"] == name]
    groups += [_constraint_group(constraint, templates)
               for constraint in result.constraints if constraint["pin"] == name]
    groups += [_pulse_width_group(width, templates) for width in result.min_pulse_width if width["pin"] == name]
    groups += [_power_group(power, templates) for power in result.power if power["pin"] == name]
    return Group("pin", [name], attributes=attributes, groups=groups)


def _cell_group(result, templates):
    mean = sum(state["value"] for state in result.leakage) / len(result.leakage)
    groups = []
    for state in result.leakage:
        attributes = [Attribute("value", figure(state["value"]))]
        if state["when"] is not None:
            attributes.append(Attribute("when", EscapedString(state["when"])))
        groups.append(Group("leakage_power", [], attributes=attributes))

    outputs = sorted(name for name, pin in result.pins.items() if pin["direction"] == "output")
    inputs = sorted(name for name, pin in result.pins.items() if pin["direction"] == "input")
    groups += [_pin_group(name, result, templates) for name in outputs + inputs]

    sequential = result.sequential
    if sequential is not None:
        attributes = []
        for key in ("clear", "clocked_on", "next_state", "preset"):
            if sequential[key] is not None:
                attributes.append(Attribute(key, EscapedString(sequential[key])))
        state = sequential["state"]
        groups.append(Group("ff", [state, f"{state}N"], attributes=attributes))

    return Group("cell", [result.cell], attributes=[
        Attribute("area", figure(result.area)),
        Attribute("cell_leakage_power", figure(mean)),
    ], groups=groups)


def _indented(group, depth=1):
    return ["  " * depth + line for line in str(group).split("\n")]


def _header(name, first, max_transition):
    corner, thresholds = first.corner, first.thresholds
    delay = figure(100 * thresholds["delay"])
    low = figure(100 * thresholds["slew_low"])
    high = figure(100 * thresholds["slew_high"])
    return [
        f"/* {GENERATED} */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        *([] if max_transition is None else [f"  default_max_transition : {figure(max_transition)};"]),
        f"  input_threshold_pct_fall : {delay};",
        f"  input_threshold_pct_rise : {delay};",
        "  nom_process : 1;",
        f"  nom_temperature : {figure(corner['temp'])};",
        f"  nom_voltage : {figure(corner['vdd'])};",
        f"  output_threshold_pct_fall : {delay};",
        f"  output_threshold_pct_rise : {delay};",
        "  slew_derate_from_library : 1;",
        f"  slew_lower_threshold_pct_fall : {low};",
        f"  slew_lower_threshold_pct_rise : {low};",
        f"  slew_upper_threshold_pct_fall : {high};",
        f"  slew_upper_threshold_pct_rise : {high};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {figure(corner['temp'])};",
        f"    voltage : {figure(corner['vdd'])};",
        "  }",
        f"  default_operating_conditions : {name};",
    ]


def _pulse_energy_note(result):
    """A reader of the library cannot tell from the tables how a pulse generator's energy is split."""
    notes = []
    for name, pin in sorted(result.pins.items()):
        if pin.get("pulse_clock") is None:
            continue
        clock = next(arc["related_pin"] for arc in result.arcs if arc["pin"] == name)
        notes += [
            f"  /* The rise_power of {name} from {clock} is the energy of the whole pulse, from the rising {clock}",
            f"     edge until {name} has fallen and settled, less leakage over that time and the load's CV2. Its",
            f"     fall_power is 0. The falling {clock} edge moves no output, and its energy is the fall_power of",
            f"     pin {clock}. */",
        ]
    return notes


def render_library(results, corner):
    """Liberty text of one corner; the header is plain text because liberty-parser writes
    every attribute ahead of the groups, and default_operating_conditions must follow
    the operating_conditions group it names."""
    check_set(results, corner)
    name = f"obp_{corner}"
    ordered = sorted(results, key=lambda result: result.cell)

    templates = _Templates()
    cells = [_cell_group(result, templates) for result in ordered]

    transitions = [pin["max_transition"] for result in ordered for pin in result.pins.values()
                   if pin["direction"] == "input"]
    transitions = transitions or [arc["index_1"][-1] for result in ordered for arc in result.arcs]
    lines = _header(name, ordered[0], max(transitions, default=None))
    for template in templates.groups():
        lines += _indented(template)
    for result, cell in zip(ordered, cells):
        lines.append(f"  /* run: {result.run} */")
        lines += _pulse_energy_note(result)
        lines += _indented(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_library(paths, corner, out_path):
    results = [load_result(path) for path in paths]
    text = render_library(results, corner)
    out_path = Path(out_path)
    try:
        out_path.parent.mkdir(parents=True, exist_ok=True)
        out_path.write_text(text, encoding="utf-8", newline="\n")
    except OSError as error:
        raise LibertyError(f"{out_path}: cannot write: {error.strerror}") from error
    return text


# reading

def _closing_brace(text, start):
    depth = 0
    position = start
    while position < len(text):
        character = text[position]
        if character == '"':
            position += 1
            while position < len(text) and text[position] != '"':
                position += 2 if text[position] == "\\" else 1
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            position = len(text) if end < 0 else end + 1
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return position
        position += 1
    return None


def cut_cell(text, cell, where):
    """The library header and the one cell group, as Liberty text."""
    first = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    matches = list(re.finditer(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.MULTILINE))
    if first is None or not matches:
        raise LibertyError(f"{where} has no cell {cell}")
    if len(matches) > 1:
        raise LibertyError(f"{where} defines cell {cell} {len(matches)} times")
    end = _closing_brace(text, matches[0].end() - 1)
    if end is None:
        raise LibertyError(f"{where}: cell {cell} has no closing brace")
    return text[:first.start()] + "\n" + text[matches[0].start():end + 1] + "\n}\n"


def kit_liberty(corner):
    """The kit's standard cell Liberty of a corner."""
    return spice.pdk_root() / spice.KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"


def load_scale(library):
    """pF per capacitance unit of a library."""
    values = library.get_attributes("capacitive_load_unit")
    if len(values) != 1 or not isinstance(values[0], list) or len(values[0]) != 2:
        raise LibertyError("library has no single capacitive_load_unit (scale, unit)")
    scale, unit = (str(_plain(item)) for item in values[0])
    if unit.lower() not in CAPACITANCE_UNITS:
        raise LibertyError(f"capacitive_load_unit {unit} is neither pf nor ff")
    try:
        return float(scale) * CAPACITANCE_UNITS[unit.lower()]
    except ValueError:
        raise LibertyError(f"capacitive_load_unit scale {scale!r} is not a number") from None


def time_scale(library):
    """ns per time unit of a library."""
    values = library.get_attributes("time_unit")
    if len(values) != 1:
        raise LibertyError("library has no single time_unit")
    unit = str(_plain(values[0])).replace(" ", "").lower()
    match = re.fullmatch(r"(1|10|100)(ns|ps)", unit)
    if match is None:
        raise LibertyError(f"time_unit {unit} is not 1, 10 or 100 ns or ps")
    return int(match.group(1)) * TIME_UNITS[match.group(2)]


def _cell_library(path, cell):
    """One cell of a Liberty file, parsed with the library header, and the cell group."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error.strerror}") from None
    try:
        library = parse_liberty(cut_cell(text, cell, path.name))
    except LibertyParserError as error:
        raise LibertyError(f"{path}: not a Liberty file: {error}") from None
    return library, _only(library.get_groups("cell", cell), f"cell {cell} in {path.name}")


def _pin_of(path, cell, pin, scale_of):
    """The parsed library, one pin group of a cell and the library's unit scale that scale_of reads."""
    library, cell_group = _cell_library(path, cell)
    try:
        scale = scale_of(library)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None
    return library, _only(cell_group.get_groups("pin", pin), f"pin {pin} in cell {cell}"), scale


def pin_capacitance(path, cell, pin, key="rise_capacitance"):
    """A capacitance attribute of one pin of a cell, in pF."""
    path = Path(path)
    where = f"{path.name} cell {cell} pin {pin}"
    _, pin_group, scale = _pin_of(path, cell, pin, load_scale)
    value = pin_group.get(key)
    try:
        return float(_plain(value)) * scale
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {key} is {value!r}, not a number") from None


def read_library(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not UTF-8 text") from error
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise LibertyError(f"{path}: not a Liberty file: {error}") from error
    if library.group_name != "library":
        raise LibertyError(f"{path}: top group is {library.group_name}, not library")
    return library


def _plain(value):
    return value.value if isinstance(value, EscapedString) else value


def _numbers(strings, where):
    text = ",".join(str(_plain(item)) for item in strings).replace("\\\n", "")
    try:
        return np.array([float(item) for item in text.split(",")])
    except ValueError as error:
        raise LibertyError(f"{where}: not a list of numbers: {text[:60]}") from error


def _only(groups, what):
    if not groups:
        raise MissingEntryError(f"no {what}")
    if len(groups) > 1:
        raise LibertyError(f"{len(groups)} of {what}")
    return groups[0]


def table(library, cell, pin, related_pin, name, when=None):
    """Index_1, index_2 and values of one timing or internal_power table as numpy arrays.

    Among several groups of the arc, the one without `when` is taken unless `when` is given.
    A table with one index gives an empty index_2 and one-dimensional values."""
    if name in DELAY_TABLES:
        kind = "timing"
    elif name in POWER_TABLES:
        kind = "internal_power"
    else:
        raise LibertyError(f"{name} is not one of {', '.join(DELAY_TABLES + POWER_TABLES)}")

    cell_group = _only(library.get_groups("cell", cell), f"cell {cell} in library {library.args[0]}")
    pin_group = _only(cell_group.get_groups("pin", pin), f"pin {pin} in cell {cell}")
    arc = f"{cell} {pin} from {related_pin}"
    groups = [group for group in pin_group.get_groups(kind)
              if _plain(group.get("related_pin")) == related_pin]
    if not groups:
        raise MissingEntryError(f"no {kind} group {arc}")
    if when is not None:
        groups = [group for group in groups if _plain(group.get("when")) == when]
        arc += f" when {when}"
    else:
        groups = [group for group in groups if "when" not in group] or groups
    holders = [group for group in groups if group.get_groups(name)]
    holder = _only(holders, f"{name} table in {kind} {arc}")
    return _lookup(library, holder.get_group(name), f"{arc} {name}")


def _lookup(library, data, where):
    """Index_1, index_2 and values of a table group, the indices from its template where the group
    gives none."""
    template = data.args[0] if data.args else "scalar"
    shapes = library.get_groups("lu_table_template", template) + library.get_groups(
        "power_lut_template", template)
    indices = []
    for key in ("index_1", "index_2"):
        source = data if key in data else next((shape for shape in shapes if key in shape), None)
        indices.append(np.array([]) if source is None else _numbers(source[key], f"{where} {key}"))
    index_1, index_2 = indices
    if "values" not in data:
        raise LibertyError(f"{where}: no values")
    values = _numbers(data["values"], f"{where} values")
    shape = tuple(len(index) for index in indices if len(index))
    if values.size != math.prod(shape):
        raise LibertyError(f"{where}: {values.size} values for a {'x'.join(map(str, shape))} table")
    return index_1, index_2, values.reshape(shape)


@dataclass(frozen=True)
class PulseWidths:
    """Least high and low time of a pin in ns, each over the pin's slew index in ns (empty for a
    scalar group), or None where the group states none."""
    where: str
    index: np.ndarray
    high: np.ndarray | None
    low: np.ndarray | None

    def at(self, slew, level):
        """The least high or low time at an index point of the slew, in ns. A scalar holds at any slew."""
        if level not in ("high", "low"):
            raise LibertyError(f"{level!r} is neither high nor low")
        values = self.high if level == "high" else self.low
        if values is None:
            raise MissingEntryError(f"{self.where} states no least {level} time")
        if not self.index.size:
            return float(values)
        matches = np.flatnonzero(np.isclose(self.index, slew, rtol=1e-6, atol=0))
        if not matches.size:
            raise LibertyError(f"{self.where}: slew {figure(slew)} ns is not a point of the index "
                               f"({_figures(self.index)} ns)")
        return float(values[matches[0]])


def min_pulse_width(path, cell, pin):
    """The min_pulse_width group of a pin: rise_constraint is the least high time and fall_constraint
    the least low time, each a scalar or a table over one slew index, as the kit writes it."""
    path = Path(path)
    where = f"{path.name} cell {cell} pin {pin}"
    library, pin_group, scale = _pin_of(path, cell, pin, time_scale)
    groups = [group for group in pin_group.get_groups("timing")
              if _plain(group.get("timing_type")) == "min_pulse_width"]
    group = _only(groups, f"min_pulse_width group on pin {pin} of cell {cell} in {path.name}")
    related = _plain(group.get("related_pin"))
    if related is not None and str(related).split() != [pin]:
        raise LibertyError(f"{where}: min_pulse_width relates to {related}, not to the pin itself")

    found, index = {}, None
    for level, name in (("high", "rise_constraint"), ("low", "fall_constraint")):
        tables = group.get_groups(name)
        if not tables:
            found[level] = None
            continue
        place = f"{where} min_pulse_width {name}"
        data = _only(tables, place)
        index_1, index_2, values = _lookup(library, data, place)
        if index_2.size or values.ndim > 1:
            raise LibertyError(f"{place}: a table over two indices, where the kit gives one over the slew")
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise LibertyError(f"{place}: {', '.join(f'{value:g}' for value in values.ravel())} are not all "
                               "positive times")
        if np.any(np.diff(index_1) <= 0) or not np.all(np.isfinite(index_1)):
            raise LibertyError(f"{place}: index {', '.join(f'{value:g}' for value in index_1)} does not rise")
        if index is not None and (index.shape != index_1.shape or not np.allclose(index, index_1 * scale)):
            raise LibertyError(f"{where}: rise_constraint and fall_constraint of min_pulse_width have "
                               "different indices")
        index = index_1 * scale
        found[level] = values * scale
    if index is None:
        raise MissingEntryError(f"{where}: min_pulse_width has neither rise_constraint nor fall_constraint")
    return PulseWidths(where, index, found["high"], found["low"])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m obpulse.liberty",
        description="Write one Liberty library for a corner from characterisation results.")
    parser.add_argument("results", nargs="+", type=Path, help="characterisation JSON, one per cell")
    parser.add_argument("--corner", required=True, help="corner name, as in the JSON files")
    parser.add_argument("--out", required=True, type=Path, help="Liberty file to write")
    args = parser.parse_args(argv)
    try:
        write_library(args.results, args.corner, args.out)
    except LibertyError as error:
        print(f"liberty: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
