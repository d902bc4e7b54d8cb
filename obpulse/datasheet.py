import argparse
import bisect
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from xml.sax.saxutils import escape

from liberty.parser import parse_liberty

from obpulse import clock_energy, liberty, pulse, pulse_points, row, spice, window

REPO = Path(__file__).resolve().parent.parent
CELLS_PATH = REPO / "cells" / "cells.toml"
KIT = "ihp-sg13g2"
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.ref" / "sg13g2_stdcell" / "lib"
GENERATOR = "obpulse/datasheet.py"

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SLEW = 0.174
LOADS = (0.001, 0.010, 0.039)
KIT_UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1pf", "leakage_power_unit": "1pW",
             "voltage_unit": "1V"}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"

# table rows: label, table, unit factor, decimals
ROWS = (
    ("Rise delay (ps)", "cell_rise", 1000.0, 1),
    ("Fall delay (ps)", "cell_fall", 1000.0, 1),
    ("Rise slew (ps)", "rise_transition", 1000.0, 1),
    ("Fall slew (ps)", "fall_transition", 1000.0, 1),
    ("Rise energy (fJ)", "rise_power", 1000.0, 2),
    ("Fall energy (fJ)", "fall_power", 1000.0, 2),
)

# plot curves: table, colour of our cell, colour of the kit cell
CURVES = (("cell_rise", "#1f5fa8", "#5fb0e8"), ("cell_fall", "#b8322a", "#f08a4b"))
DASHES = {CORNERS[0]: None, CORNERS[1]: "7 4"}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def on_grid(self, slew, load):
        return _grid_index(self.slews, slew) is not None and _grid_index(self.loads, load) is not None

    def at(self, slew, load):
        low_row, high_row, row_weight = _bracket(self.slews, slew, "input slew", "ns")
        low_column, high_column, column_weight = _bracket(self.loads, load, "load", "pF")
        low = _mix(self.values[low_row][low_column], self.values[low_row][high_column], column_weight)
        high = _mix(self.values[high_row][low_column], self.values[high_row][high_column], column_weight)
        return _mix(low, high, row_weight)


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str | None
    rise_capacitance: float | None
    fall_capacitance: float | None


@dataclass(frozen=True)
class Side:
    cell: str
    corner: str
    run: str
    kit: bool
    area: float
    leakage: float
    vdd: float
    temperature: float
    thresholds: tuple[float, float, float]
    pins: tuple[Pin, ...]
    tables: dict

    def source(self, code=True):
        if self.kit:
            return f"kit Liberty {self.run}"
        return f"run `{self.run}`" if code else f"run {self.run}"


def _grid_index(index, value):
    for position, point in enumerate(index):
        if math.isclose(point, value, rel_tol=1e-9, abs_tol=1e-12):
            return position
    return None


def _bracket(index, value, what, unit):
    position = _grid_index(index, value)
    if position is not None:
        return position, position, 0.0
    if not index[0] < value < index[-1]:
        raise DatasheetError(f"{what} {value} {unit} lies outside the table ({index[0]} to {index[-1]} {unit}),"
                             " and figures are not extrapolated")
    high = bisect.bisect_right(index, value)
    return high - 1, high, (value - index[high - 1]) / (index[high] - index[high - 1])


def _mix(low, high, weight):
    return low + (high - low) * weight


# characterisation results

def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _index(values, where):
    if (not isinstance(values, list) or len(values) < 2 or not all(_is_number(value) for value in values)
            or any(later <= earlier for earlier, later in zip(values, values[1:]))):
        raise DatasheetError(f"{where}: index must be a rising list of at least two numbers, found {values!r}")
    return tuple(float(value) for value in values)


def _table(rows, slews, loads, where):
    if not isinstance(rows, list) or len(rows) != len(slews):
        raise DatasheetError(f"{where}: needs {len(slews)} rows, one per index_1 value")
    for number, row in enumerate(rows):
        if (not isinstance(row, list) or len(row) != len(loads)
                or not all(_is_number(value) for value in row)):
            raise DatasheetError(f"{where}: row {number} must hold {len(loads)} numbers, one per index_2 value")
    return Table(slews, loads, tuple(tuple(float(value) for value in row) for row in rows))


def _one(entries, pin, related_pin, what, where):
    found = [entry for entry in entries if isinstance(entry, dict) and entry.get("pin") == pin
             and entry.get("related_pin") == related_pin and entry.get("when") is None]
    if len(found) != 1:
        raise DatasheetError(f"{where}: needs one {what} entry from {related_pin} to {pin} without a when,"
                             f" found {len(found)}")
    return found[0]


def _result(path, cell, corner):
    """A result file as obpulse.liberty reads it, refused unless it is of this cell and corner."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: no characterisation result for {cell} at {corner}")
    try:
        result = liberty.load_result(path)
    except liberty.LibertyError as error:
        raise DatasheetError(str(error)) from None
    where = str(path)
    if result.cell != cell:
        raise DatasheetError(f"{where}: holds cell {result.cell}, not {cell}")
    if result.corner["name"] != corner:
        raise DatasheetError(f"{where}: holds corner {result.corner['name']}, not {corner}")
    if "`" in result.run:
        raise DatasheetError(f"{where}: run {result.run!r} must be one line without backquotes")
    return result, where


def read_run(path, cell, corner):
    """Our cell's figures at one corner, from a result file as obpulse.liberty reads it."""
    result, where = _result(path, cell, corner)

    pins = tuple(Pin(name, pin["direction"], pin.get("function"), pin.get("rise_capacitance"),
                     pin.get("fall_capacitance")) for name, pin in result.pins.items())
    arcs = [arc for arc in result.arcs if arc["timing_type"] == "combinational"]
    if len(arcs) != 1:
        raise DatasheetError(f"{where}: the datasheet covers one combinational arc, found {len(arcs)}")
    pin, related_pin = arcs[0]["pin"], arcs[0]["related_pin"]
    arc = _one(arcs, pin, related_pin, "combinational arc", where)
    power = _one(result.power, pin, related_pin, "power", where)

    tables = {}
    for entry, names, what in ((arc, DELAY_TABLES, "arc"), (power, ENERGY_TABLES, "power")):
        for name in names:
            if name not in entry["tables"]:
                raise DatasheetError(f"{where}: {what} {related_pin} to {pin} has no {name}")
            tables[name] = Table(tuple(entry["index_1"]), tuple(entry["index_2"]),
                                 tuple(tuple(row) for row in entry["tables"][name]))

    leakage = [state["value"] for state in result.leakage]
    thresholds = tuple(result.thresholds[key] for key in ("delay", "slew_low", "slew_high"))
    return Side(cell=cell, corner=corner, run=result.run, kit=False, area=result.area,
                leakage=sum(leakage) / len(leakage), vdd=result.corner["vdd"],
                temperature=result.corner["temp"], thresholds=thresholds, pins=pins,
                tables=tables), (pin, related_pin)


# kit Liberty

def _parse(text, where):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise DatasheetError(f"{where}: cannot parse: {error}") from None


def _plain(value):
    if isinstance(value, list):
        return "".join(str(_plain(item)) for item in value)
    return getattr(value, "value", value)


def _attribute(group, key, where):
    value = group.get(key)
    if value is None:
        raise DatasheetError(f"{where}: no {key}")
    return _plain(value)


def _kit_number(group, key, where):
    value = _attribute(group, key, where)
    if not _is_number(value):
        raise DatasheetError(f"{where}: {key} must be a number, found {value!r}")
    return float(value)


def _kit_table(library, group, name, where):
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise DatasheetError(f"{where}: needs one {name} table, found {len(tables)}")
    table = tables[0]
    templates = [template for kind in ("lu_table_template", "power_lut_template")
                 for template in library.get_groups(kind, table.args[0] if table.args else None)]
    if len(templates) != 1:
        raise DatasheetError(f"{where}: {name} template {table.args} is not defined once in the header")
    variables = (_plain(templates[0].get("variable_1")), _plain(templates[0].get("variable_2")))
    if variables[0] not in SLEW_VARIABLES or variables[1] != LOAD_VARIABLE:
        raise DatasheetError(f"{where}: {name} must be indexed by input slew and then load, found {variables}")
    try:
        slews = [float(value) for value in table.get_array("index_1").ravel()]
        loads = [float(value) for value in table.get_array("index_2").ravel()]
        rows = table.get_array("values").tolist()
    except (TypeError, ValueError, AttributeError) as error:
        raise DatasheetError(f"{where}: {name} cannot be read: {error}") from None
    slews = _index(slews, f"{where} {name} index_1")
    loads = _index(loads, f"{where} {name} index_2")
    return _table(rows, slews, loads, f"{where} {name}")


def _kit_thresholds(library, where):
    def percent(key, default=None):
        value = library.get(key)
        if value is None and default is not None:
            return default
        if not _is_number(value):
            raise DatasheetError(f"{where}: {key} must be a number, found {value!r}")
        return float(value)

    if percent("slew_derate_from_library", 1.0) != 1.0:
        raise DatasheetError(f"{where}: slew_derate_from_library must be 1")
    delays = {percent(f"{side}_threshold_pct_{edge}") for side in ("input", "output") for edge in ("rise", "fall")}
    lows = {percent(f"slew_lower_threshold_pct_{edge}") for edge in ("rise", "fall")}
    highs = {percent(f"slew_upper_threshold_pct_{edge}") for edge in ("rise", "fall")}
    if len(delays) != 1 or len(lows) != 1 or len(highs) != 1:
        raise DatasheetError(f"{where}: thresholds differ between edges")
    return delays.pop() / 100, lows.pop() / 100, highs.pop() / 100


def read_kit(path, cell, corner, pin, related_pin):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read kit Liberty: {error.strerror}") from None
    try:
        cell_text = liberty.cut_cell(text, cell, f"kit Liberty {path.name}")
    except liberty.LibertyError as error:
        raise DatasheetError(str(error)) from None
    library = _parse(cell_text, str(path))
    name = library.args[0] if library.args else path.stem
    where = f"kit Liberty {name}"

    for key, unit in KIT_UNITS.items():
        value = library.get(key)
        if str(_plain(value)) != unit:
            raise DatasheetError(f"{where}: {key} must be {unit}, found {value}")
    cell_group = library.get_groups("cell", cell)[0]
    cell_where = f"{where} cell {cell}"

    pin_groups = [group for group in cell_group.get_groups("pin") if group.args and _plain(group.args[0]) == pin]
    if len(pin_groups) != 1:
        raise DatasheetError(f"{cell_where} has no pin {pin}")
    pin_where = f"{cell_where} pin {pin}"

    def from_related(kind):
        groups = [group for group in pin_groups[0].get_groups(kind)
                  if _plain(group.get("related_pin")) == related_pin and group.get("when") is None
                  and _plain(group.get("timing_type", "combinational")) == "combinational"]
        if len(groups) != 1:
            raise DatasheetError(f"{pin_where}: needs one {kind} group from {related_pin} without a when,"
                                 f" found {len(groups)}")
        return groups[0]

    timing = from_related("timing")
    power = from_related("internal_power")
    tables = {name: _kit_table(library, timing, name, f"{pin_where} timing") for name in DELAY_TABLES}
    tables.update({name: _kit_table(library, power, name, f"{pin_where} internal_power")
                   for name in ENERGY_TABLES})

    states = cell_group.get_groups("leakage_power")
    if not states:
        raise DatasheetError(f"{cell_where} has no leakage_power state")
    leakage = sum(_kit_number(state, "value", f"{cell_where} leakage_power") for state in states) / len(states)

    return Side(cell=cell, corner=corner, run=name, kit=True,
                area=_kit_number(cell_group, "area", cell_where), leakage=leakage,
                vdd=_kit_number(library, "nom_voltage", where),
                temperature=_kit_number(library, "nom_temperature", where),
                thresholds=_kit_thresholds(library, where), pins=(), tables=tables)


def check_alike(ours, kit):
    if not (math.isclose(ours.vdd, kit.vdd, abs_tol=1e-9)
            and math.isclose(ours.temperature, kit.temperature, abs_tol=1e-9)):
        raise DatasheetError(f"run {ours.run} is at {ours.vdd} V and {ours.temperature} C,"
                             f" kit Liberty {kit.run} at {kit.vdd} V and {kit.temperature} C")
    if not all(math.isclose(mine, theirs, abs_tol=1e-9) for mine, theirs in zip(ours.thresholds, kit.thresholds)):
        raise DatasheetError(f"run {ours.run} measures at thresholds {ours.thresholds},"
                             f" kit Liberty {kit.run} at {kit.thresholds} (delay, slew low, slew high)")


# cell list

def _cell_entry(path, cell):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            cells = tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML: {error}") from None
    if not isinstance(cells.get(cell), dict):
        raise DatasheetError(f"{path}: has no table [{cell}]")
    return cells[cell]


def read_description(path, cell):
    description = _cell_entry(path, cell).get("description")
    if description is not None and (not isinstance(description, str) or not description.strip()):
        raise DatasheetError(f"{Path(path)}: [{cell}] description must be a non-empty string")
    return description


def is_pulse(path, cell):
    return "pulse" in _cell_entry(path, cell)


# page

def _number(value, decimals):
    return f"{value:.{decimals}f}"


def _ratio(ours, theirs):
    return "n/a" if theirs == 0 else _number(ours / theirs, 2)


def _join(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def _capacitance(pin):
    if pin.rise_capacitance is None:
        return ""
    return f"{_number(pin.rise_capacitance * 1000, 2)} rise, {_number(pin.fall_capacitance * 1000, 2)} fall"


def _interpolated(side):
    loads = [load for load in LOADS if not all(side.tables[name].on_grid(SLEW, load) for name in side.tables)]
    if not loads:
        return None
    note = f"{side.cell} at {side.corner} ({_join([_number(load * 1000, 2) for load in loads])} fF"
    if any(_grid_index(table.slews, SLEW) is None for table in side.tables.values()):
        note += f", its tables having no input slew of {_number(SLEW * 1000, 1)} ps"
    return note + ")"


def _sources(sides):
    ours = [side for side in sides if not side.kit]
    kits = [side for side in sides if side.kit]
    return (f"Figures of {ours[0].cell} are from {_join([f'{side.source()} ({side.corner})' for side in ours])}."
            f" Figures of {kits[0].cell} are from {_join([side.source() for side in kits])}.")


def render_page(cell, description, pairs, svg_name):
    kit_cell = pairs[0][1].cell
    lines = [f"<!-- generated by {GENERATOR} from the characterisation results and the kit Liberty,"
             " do not edit -->", f"# {cell}", ""]
    if description:
        lines += [description.strip(), ""]

    lines += ["## Pins", "",
              "| Pin | Direction | Function | " + " | ".join(f"Capacitance at {corner} (fF)" for corner in CORNERS)
              + " |",
              "|---|---|---|" + "---:|" * len(CORNERS)]
    pins = {corner: {pin.name: pin for pin in ours.pins} for corner, (ours, _) in zip(CORNERS, pairs)}
    for pin in sorted(pairs[0][0].pins, key=lambda item: (item.direction != "input", item.name)):
        cells = [_capacitance(pins[corner].get(pin.name, Pin(pin.name, "", None, None, None))) for corner in CORNERS]
        lines.append(f"| {pin.name} | {pin.direction} | {pin.function or ''} | " + " | ".join(cells) + " |")
    lines += ["", f"Capacitances are from {_join([f'{ours.source()} ({ours.corner})' for ours, _ in pairs])}.",
              ""]

    slew_ps = _number(SLEW * 1000, 1)
    delay, slew_low, slew_high = (_number(share * 100, 0) for share in pairs[0][0].thresholds)
    lines += ["## Timing, energy and area", "",
              f"The cell is compared with the kit cell {kit_cell} at an input slew of {slew_ps} ps."
              f" Delays are measured at {delay} % of the supply swing and slews between {slew_low} % and"
              f" {slew_high} %, the same thresholds in both libraries."
              " Energy is the internal energy per output transition, and leakage is the mean over the states"
              f" listed in each library. The ratio is that of {cell} to {kit_cell}.", ""]
    interpolated = [note for pair in pairs for note in map(_interpolated, pair) if note]
    if interpolated:
        lines += ["A point that is not a grid point of a table is interpolated bilinearly between the four grid"
                  f" points around it. This applies to {_join(interpolated)}.", ""]
    else:
        lines += ["Every figure is a grid point of its table.", ""]

    header = ["Figure", "Load (fF)"]
    for ours, kit in pairs:
        header += [f"{cell} {ours.corner}", f"{kit_cell} {ours.corner}", "Ratio"]
    lines += ["| " + " | ".join(header) + " |", "|---|" + "---:|" * (len(header) - 1)]

    def row(label, load, pick, decimals):
        cells = [label, "" if load is None else _number(load * 1000, 2)]
        for ours, kit in pairs:
            cells += [_number(pick(ours), decimals), _number(pick(kit), decimals), _ratio(pick(ours), pick(kit))]
        lines.append("| " + " | ".join(cells) + " |")

    row("Area (um2)", None, lambda side: side.area, 2)
    row("Sites", None, lambda side: sites(side.area)[2], 0)
    row("Leakage (pW)", None, lambda side: side.leakage, 1)
    for label, name, factor, decimals in ROWS:
        for load in LOADS:
            row(label, load, lambda side: side.tables[name].at(SLEW, load) * factor, decimals)
    sources = _sources([side for pair in pairs for side in pair])
    lines += ["", sources, ""]

    lines += ["## Delay against load", "",
              f"![Delay of {cell} and {kit_cell} against load at an input slew of {slew_ps} ps]({svg_name})", "",
              f"The curves join the load grid points of each table at an input slew of {slew_ps} ps."
              " Solid lines are at the typical corner, dashed lines at the slow corner. " + sources, ""]
    return "\n".join(lines)


# plot

def plot_range(curves):
    """Largest load and largest delay over all curves, each a list of (load, delay) points."""
    return (max(load for points in curves for load, _ in points),
            max(delay for points in curves for _, delay in points))


def axis_step(top, ticks=8):
    if top <= 0:
        raise DatasheetError(f"axis top {top} must be positive")
    raw = top / ticks
    magnitude = 10 ** math.floor(math.log10(raw))
    return next(multiple * magnitude for multiple in (1, 2, 5, 10) if multiple * magnitude >= raw * (1 - 1e-9))


def _axis(top):
    step = axis_step(top)
    count = math.ceil(top / step - 1e-9)
    decimals = max(0, -math.floor(math.log10(step)))
    return [(index * step, _number(index * step, decimals)) for index in range(count + 1)]


def _grid(x, y, x_ticks, y_ticks, frame, x_label):
    """SVG lines of a plot's grid, ticks, frame and x label."""
    left, top, width, height = frame
    out = []
    for value, text in x_ticks:
        out.append(f'<line x1="{x(value):.2f}" y1="{top:.2f}" x2="{x(value):.2f}" y2="{top + height:.2f}"'
                   ' stroke="#dddddd"/>')
        out.append(f'<text x="{x(value):.2f}" y="{top + height + 18:.2f}" text-anchor="middle">{text}</text>')
    for value, text in y_ticks:
        out.append(f'<line x1="{left:.2f}" y1="{y(value):.2f}" x2="{left + width:.2f}" y2="{y(value):.2f}"'
                   ' stroke="#dddddd"/>')
        out.append(f'<text x="{left - 8:.2f}" y="{y(value) + 4:.2f}" text-anchor="end">{text}</text>')
    out.append(f'<rect x="{left:.2f}" y="{top:.2f}" width="{width:.2f}" height="{height:.2f}" fill="none"'
               ' stroke="black"/>')
    out.append(f'<text x="{left + width / 2:.2f}" y="{top + height + 40:.2f}" text-anchor="middle">{x_label}</text>')
    return out


def render_svg(cell, pairs):
    kit_cell = pairs[0][1].cell
    curves = []
    for ours, kit in pairs:
        for side in (ours, kit):
            for name, ours_colour, kit_colour in CURVES:
                table = side.tables[name]
                points = [(load * 1000, table.at(SLEW, load) * 1000) for load in table.loads]
                label = f"{side.cell} {name} {ours.corner}"
                curves.append((label, kit_colour if side.kit else ours_colour, DASHES[ours.corner], points))

    largest_load, largest_delay = plot_range([points for _, _, _, points in curves])
    x_ticks = _axis(largest_load)
    y_ticks = _axis(largest_delay)
    left, top, width, height = 80.0, 50.0, 480.0, 340.0

    def x(load):
        return left + width * load / x_ticks[-1][0]

    def y(delay):
        return top + height - height * delay / y_ticks[-1][0]

    slew_ps = _number(SLEW * 1000, 1)
    title = f"{cell} and {kit_cell}: delay against load at input slew {slew_ps} ps"
    out = [f"<!-- generated by {GENERATOR}, do not edit -->",
           '<svg xmlns="http://www.w3.org/2000/svg" width="960" height="520" viewBox="0 0 960 520"'
           ' font-family="sans-serif" font-size="12">',
           '<rect x="0" y="0" width="960" height="520" fill="white"/>',
           f'<text x="{left:.2f}" y="28.00" font-size="14">{escape(title)}</text>']

    # grid and ticks
    out += _grid(x, y, x_ticks, y_ticks, (left, top, width, height), "load (fF)")
    out.append(f'<text x="20.00" y="{top + height / 2:.2f}" text-anchor="middle"'
               f' transform="rotate(-90 20.00 {top + height / 2:.2f})">delay (ps)</text>')

    # curves and legend
    for number, (label, colour, dash, points) in enumerate(curves):
        style = f' stroke-dasharray="{dash}"' if dash else ""
        coordinates = " ".join(f"{x(load):.2f},{y(delay):.2f}" for load, delay in points)
        out.append(f'<polyline points="{coordinates}" fill="none" stroke="{colour}" stroke-width="1.5"{style}/>')
        row_y = top + 10 + 20 * number
        out.append(f'<line x1="{left + width + 20:.2f}" y1="{row_y:.2f}" x2="{left + width + 50:.2f}"'
                   f' y2="{row_y:.2f}" stroke="{colour}" stroke-width="1.5"{style}/>')
        out.append(f'<text x="{left + width + 58:.2f}" y="{row_y + 4:.2f}">{escape(label)}</text>')

    # sources
    sides = [side for pair in pairs for side in pair]
    for number, side in enumerate(sides):
        out.append(f'<text x="{left:.2f}" y="{top + height + 62 + 14 * number:.2f}" font-size="10">'
                   f'{escape(f"{side.cell} at {side.corner} from {side.source(code=False)}")}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


# pulse page

PULSE_SLEWS = (0.0186, 0.3294)
PULSE_TYPE = "rise_triggered_high_pulse"
# table rows: label, table or the pulse width, decimals
PULSE_ROWS = (("Rise delay (ps)", "cell_rise", 1), ("Fall delay (ps)", "cell_fall", 1),
              ("Pulse width (ps)", "width", 1), ("Rise slew (ps)", "rise_transition", 1),
              ("Fall slew (ps)", "fall_transition", 1), ("Pulse energy (fJ)", "rise_power", 2))
PULSE_CURVES = (("CLK", "#777777"), ("pint", "#2e8b57"), ("n", "#f08a4b"), ("P", "#1f5fa8"))
PULSE_PANELS = (("bare", "P unloaded"), ("load", "P at max_capacitance"))
# tags of the netlist digests in run strings, and the cells they name
NETLIST_TAGS = {"netlist": "obp_pgen_1", "dlhrq": "sg13g2_dlhrq_1", "dfrbpq": "sg13g2_dfrbpq_1",
                "inv4": "sg13g2_inv_4"}


@dataclass(frozen=True)
class PulseSide:
    corner: str
    run: str
    area: float
    leakage: float
    vdd: float
    clock: Pin
    output: str
    max_capacitance: float
    tables: dict
    clock_fall: tuple
    phases: tuple
    phases_run: str
    phases_window: str


def read_phases(path, result, clock, where):
    """The least clock high and low over the clock's slew, the run of their search and the window run
    that the search took its window from."""
    own = [entry for entry in result.min_pulse_width if entry["pin"] == clock]
    if len(own) != 1 or own[0]["index_1"] is None or own[0]["high"] is None or own[0]["low"] is None:
        raise DatasheetError(f"{where}: needs one min_pulse_width table of {clock} with high and low")
    record = json_file(path).get("min_pulse_width_search")
    runs = [record.get(key) if isinstance(record, dict) else None for key in ("run", "window")]
    for run, start in zip(runs, ("phases ", "window ")):
        if not isinstance(run, str) or not run.startswith(start) or "`" in run or "\n" in run:
            raise DatasheetError(f"{where}: min_pulse_width_search needs a one-line run starting {start.strip()!r},"
                                 f" found {run!r}")
    phases = (tuple(own[0]["index_1"]), tuple(own[0]["high"]), tuple(own[0]["low"]))
    return phases, runs[0], runs[1]


def read_pulse_run(path, cell, corner):
    """Our pulse cell's figures at one corner: the two arcs from the clock to the pulse output, the
    pulse energy and the energy of the falling clock edge."""
    result, where = _result(path, cell, corner)
    inputs = [name for name, pin in result.pins.items() if pin["direction"] == "input"]
    outputs = [name for name, pin in result.pins.items() if pin["direction"] == "output"]
    if len(inputs) != 1 or len(outputs) != 1 or result.pins[outputs[0]]["pulse_clock"] != PULSE_TYPE:
        raise DatasheetError(f"{where}: a pulse page needs one input and one output with pulse_clock {PULSE_TYPE},"
                             f" found inputs {inputs} and outputs {outputs}")
    clock, output = inputs[0], outputs[0]

    tables = {}
    for timing_type, names in (("combinational_rise", ("cell_rise", "rise_transition")),
                               ("combinational_fall", ("cell_fall", "fall_transition"))):
        arc = _one([arc for arc in result.arcs if arc["timing_type"] == timing_type], output, clock, timing_type,
                   where)
        for name in names:
            tables[name] = Table(tuple(arc["index_1"]), tuple(arc["index_2"]),
                                 tuple(tuple(row) for row in arc["tables"][name]))
    power = _one(result.power, output, clock, "power", where)
    if "rise_power" not in power["tables"]:
        raise DatasheetError(f"{where}: power {clock} to {output} has no rise_power")
    tables["rise_power"] = Table(tuple(power["index_1"]), tuple(power["index_2"]),
                                 tuple(tuple(row) for row in power["tables"]["rise_power"]))
    own = [entry for entry in result.power if entry["pin"] == clock and entry["related_pin"] is None
           and entry["when"] is None and "fall_power" in entry["tables"]]
    if len(own) != 1:
        raise DatasheetError(f"{where}: needs one fall_power of pin {clock} itself, found {len(own)}")
    clock_fall = (tuple(own[0]["index_1"]), tuple(own[0]["tables"]["fall_power"]))

    leakage = [state["value"] for state in result.leakage]
    pin = result.pins[clock]
    phases, phases_run, phases_window = read_phases(path, result, clock, where)
    return PulseSide(corner=corner, run=result.run, area=result.area, leakage=sum(leakage) / len(leakage),
                     vdd=result.corner["vdd"],
                     clock=Pin(clock, "input", None, pin["rise_capacitance"], pin["fall_capacitance"]),
                     output=output, max_capacitance=result.pins[output]["max_capacitance"], tables=tables,
                     clock_fall=clock_fall, phases=phases, phases_run=phases_run, phases_window=phases_window)


def sites(area, row_path=None):
    """Width and site count of a cell of the row height, from its area."""
    try:
        template = row.load(row_path) if row_path else row.load()
    except row.TemplateError as error:
        raise DatasheetError(str(error)) from None
    height, site = template["row"]["height"], template["row"]["site_width"]
    width = area / height
    count = width / site
    if abs(count - round(count)) > 1e-6:
        raise DatasheetError(f"area {area:g} um2 is not a whole number of {site:g} um sites of {height:g} um rows")
    return width, height, round(count)


def digests(run, tags):
    """The run and the netlist digests it names by the tags given, each of which it must name once."""
    found = {}
    for tag in tags:
        values = re.findall(rf"\b{tag} ([0-9a-f]{{12}})\b", run)
        if len(values) != 1:
            raise DatasheetError(f"run `{run}` should name one {tag} digest, found {len(values)}")
        found[tag] = values[0]
    return run, found


def check_netlists(named, extracted=None):
    """Every run must name the same netlist of each cell, and that of the extracted folder when given.
    named holds (run, {tag: digest}) pairs."""
    seen = {}
    for run, found in named:
        for tag, value in found.items():
            seen.setdefault(tag, {}).setdefault(value, []).append(run)
    for tag, values in seen.items():
        if len(values) > 1:
            listed = "; ".join(f"{value} in {_join([f'`{run}`' for run in runs])}" for value, runs in values.items())
            raise DatasheetError(f"the runs name different netlists of {NETLIST_TAGS[tag]}: {listed}")
    if extracted is None:
        return
    for tag, values in seen.items():
        path = Path(extracted) / f"{NETLIST_TAGS[tag]}.spice"
        try:
            digest = spice.digest(path)
        except OSError as error:
            raise DatasheetError(f"{path}: cannot read: {error.strerror}") from None
        value = next(iter(values))
        if digest != value:
            raise DatasheetError(f"the runs name netlist {value} of {NETLIST_TAGS[tag]}, but {path} is {digest}:"
                                 " rerun them on it")


def read_window(path, corner):
    """The window of a corner and the setup it was found with, from a window file."""
    try:
        lower, upper = window.load(path, corner)
    except window.WindowError as error:
        raise DatasheetError(str(error)) from None
    data = json_file(path)
    run = data.get("run")
    if not isinstance(run, str) or not run.startswith("window ") or "`" in run or "\n" in run:
        raise DatasheetError(f"{path}: run {run!r} is not one line naming a window run")
    entry = data["corners"][corner]
    return {"run": run, "write": entry["write_ps"], "lower": lower, "upper": upper, "latch": data["latch"],
            "driver": data["driver"], "load": data["load_pf"], "latches": data["latches"],
            "lower_ratio": data["lower_ratio"], "upper_ratio": data["upper_ratio"]}


def json_file(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def render_pulse_page(cell, description, sides, windows, energy, points_runs, svg_name, geometry):
    first = sides[0]
    clock, output = first.clock.name, first.output
    lines = [f"<!-- generated by {GENERATOR} from the characterisation results, the pulse width window,"
             " the bench and the clock energy runs, do not edit -->", f"# {cell}", ""]
    if description:
        lines += [description.strip(), ""]
    lines += [f"While {clock} is low, the inner nodes pint and n are high and {output} is low. When {clock} rises,"
              f" n falls and {output} rises through the AND gate. {output} then turns on the feedback NMOS, which"
              f" discharges pint into n, and {output} falls again. The falling {clock} edge restores pint and n and"
              " moves no output.", ""]

    lines += ["## Pins", "",
              "| Pin | Direction | Function | " + " | ".join(f"Capacitance at {side.corner} (fF)" for side in sides)
              + " |",
              "|---|---|---|" + "---:|" * len(sides),
              f"| {clock} | input |  | " + " | ".join(_capacitance(side.clock) for side in sides) + " |",
              f"| {output} | output | pulse_clock {PULSE_TYPE} | " + " | ".join("" for _ in sides) + " |",
              "", f"Capacitances are from {_join([f'run `{side.run}` ({side.corner})' for side in sides])}.", ""]

    width, height, count = geometry
    lines += ["## Timing, energy and area", "",
              f"The cell is {_number(width, 2)} by {_number(height, 2)} um, or {count} sites of the row."
              f" Delays run from {clock} at 50 % of the supply swing to {output} at 50 %, the rise delay to the"
              " start of the pulse and the fall delay to its end, and the pulse width is their difference."
              " Slews are measured between 20 % and 80 %. The pulse energy is the internal energy of one pulse,"
              f" from the rising {clock} edge until {output} has settled low, less leakage and the load's CV2."
              f" The falling {clock} edge moves no output, and its energy is given at the least load."
              f" Leakage is the mean over both {clock} states. The loads are 1 fF and the max_capacitance of"
              f" {output}.", ""]
    loads = sorted({LOADS[0], *(side.max_capacitance for side in sides)})
    if len(loads) != 2:
        raise DatasheetError(f"max_capacitance of {output} differs between the corners:"
                             f" {_join([_number(side.max_capacitance * 1000, 2) + ' fF' for side in sides])}")
    interpolated = []
    for side in sides:
        if not all(table.on_grid(slew, load) for table in side.tables.values() for slew in PULSE_SLEWS
                   for load in loads):
            interpolated.append(side.corner)
        if not all(_grid_index(side.clock_fall[0], slew) is not None for slew in PULSE_SLEWS):
            interpolated.append(f"the {clock} fall energy at {side.corner}")
    if interpolated:
        lines += ["A point that is not a grid point of a table is interpolated between the grid points around it."
                  f" This applies to {_join(interpolated)}.", ""]
    else:
        lines += ["Every figure is a grid point of its table.", ""]

    lines += ["| Figure | " + f"{clock} slew (ps) | Load (fF) | " + " | ".join(side.corner for side in sides) + " |",
              "|---|---:|---:|" + "---:|" * len(sides)]

    def row(label, slew, load, pick, decimals):
        cells = [label, "" if slew is None else _number(slew * 1000, 1),
                 "" if load is None else _number(load * 1000, 2)]
        cells += [_number(pick(side), decimals) for side in sides]
        lines.append("| " + " | ".join(cells) + " |")

    row("Area (um2)", None, None, lambda side: side.area, 2)
    row("Leakage (pW)", None, None, lambda side: side.leakage, 1)
    for label, name, decimals in PULSE_ROWS:
        for slew in PULSE_SLEWS:
            for load in loads:
                row(label, slew, load, lambda side: _pulse_figure(side, name, slew, load) * 1000, decimals)
    for slew in PULSE_SLEWS:
        row(f"{clock} fall energy (fJ)", slew, None, lambda side: _row_at(side.clock_fall, slew) * 1000, 2)
    lines += ["", f"Figures are from {_join([f'run `{side.run}` ({side.corner})' for side in sides])}.", ""]
    widths = {side.corner: [_pulse_figure(side, "width", slew, load) * 1000 for slew in PULSE_SLEWS for load in loads]
              for side in sides}

    first_window = windows[0]
    lines += ["## Pulse width window", "",
              f"{output} clocks {first_window['latch']} latches. The lower end of the window is"
              f" {_number(first_window['lower_ratio'], 1)} times the shortest pulse on GATE that writes"
              f" {first_window['latch']} so that it holds, with GATE driven by {first_window['driver']} and loaded"
              f" with {_number(first_window['load'], 3)} pF, and the upper end is"
              f" {_number(first_window['upper_ratio'], 1)} times the lower end.", "",
              "| Corner | Shortest writing pulse (ps) | Lower end (ps) | Upper end (ps)"
              " | Widths in the timing table (ps) |", "|---|---:|---:|---:|---:|"]
    for side, entry in zip(sides, windows):
        found = widths[side.corner]
        lines.append(f"| {side.corner} | {_number(entry['write'], 2)} | {_number(entry['lower'], 2)}"
                     f" | {_number(entry['upper'], 2)} | {_number(min(found), 1)} to {_number(max(found), 1)} |")
    outside = [side.corner for side, entry in zip(sides, windows)
               if min(widths[side.corner]) < entry["lower"] or max(widths[side.corner]) > entry["upper"]]
    verdict = ("lie inside the window at both corners" if not outside
               else f"do not all lie inside the window at {_join(outside)}")
    runs = sorted({entry["run"] for entry in windows})
    lines += ["", f"The pulse widths at the four points of the timing table {verdict}."
              f" The window is from run {_join([f'`{run}`' for run in runs])}.", ""]

    lines += phases_section(cell, sides, first_window)

    lines += ["## Waveforms", "",
              f"![{clock}, pint, n and {output} of {cell} on a rising {clock} edge]({svg_name})", "",
              f"The plot shows the first rising {clock} edge of the bench's first run, at a {clock} slew of"
              f" {_number(PULSE_SLEWS[0] * 1000, 1)} ps, with {output} unloaded and with {output} at its"
              f" max_capacitance, {first_window['latches']} {first_window['latch']} GATE pins and wiring."
              f" Time runs from the start of the {clock} ramp. The run is stopped at"
              f" {_number(pulse_points.CUT, 1)} ns, once the pulse of this edge has settled. Solid lines are at the typical corner, dashed lines at the slow corner."
              f" The waveforms are from {_join([f'run `{run}` ({corner})' for corner, run in points_runs])}.", ""]

    lines += energy_section(cell, sides, energy, first_window["latch"])
    return "\n".join(lines)


def phases_section(cell, sides, first_window):
    first = sides[0]
    clock, output = first.clock.name, first.output
    slews = first.phases[0]
    if any(side.phases[0] != slews for side in sides):
        raise DatasheetError(f"the least {clock} high and low are tabled over different {clock} slews at the corners")
    lines = [f"## Least {clock} high and low", "",
             f"{output} must make a working pulse on every rising {clock} edge, which bounds how short a {clock}"
             f" phase may be. The least high time is that of the high phase that begins with the rising edge, and"
             f" the least low time that of a low phase between a long high phase and the rising edge. A phase"
             f" works when the pulse of that edge, with {output} at its max_capacitance"
             f" ({first_window['latches']} {first_window['latch']} GATE pins and wiring), writes every latch at"
             f" both data values so that it holds after D returns, lies inside the window, peaks at"
             f" {_number(100 * pulse.PEAK, 0)} % of VDD or more, and rises and falls within"
             f" {_number(100 * pulse.DELAY_LIMIT, 0)} % of its delays after long phases in the same run. Phases are"
             f" taken between the 50 % crossings of straight {clock} ramps.", "",
             f"| {clock} slew (ps) | " + " | ".join(f"Least {level} at {side.corner} (ps)" for side in sides
                                                     for level in ("high", "low")) + " |",
             "|---:|" + "---:|" * (2 * len(sides))]
    for position, slew in enumerate(slews):
        cells = [_number(slew * 1000, 1)]
        cells += [_number(side.phases[column][position] * 1000, 1) for side in sides for column in (1, 2)]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", f"These are the min_pulse_width tables of pin {clock} in Liberty, from"
              f" {_join([f'run `{side.phases_run}` ({side.corner})' for side in sides])}."
              f" OpenSTA 3.1.0 does not check this limit at {cell}, so a block must check its {clock}"
              " phases itself.", ""]
    return lines


def _pulse_figure(side, name, slew, load):
    if name == "width":
        return side.tables["cell_fall"].at(slew, load) - side.tables["cell_rise"].at(slew, load)
    return side.tables[name].at(slew, load)


def _row_at(row, slew):
    index, values = row
    low, high, weight = _bracket(index, slew, f"input slew of the {PULSE_SLEWS} row", "ns")
    return _mix(values[low], values[high], weight)


def energy_section(cell, sides, energy, latch):
    flop = clock_energy.FLOP
    bits = clock_energy.BITS
    lines = ["## Clock energy per bit", "",
             f"One {cell} clocks {bits} {latch} latches, and that group is set against {bits} {flop} flops, one"
             f" per bit. Both groups run from one ideal CLK source with a {_number(clock_energy.PERIOD, 0)} ns"
             f" period and {_number(clock_energy.SLEW * 1000, 1)} ps slews, each on its own supply, with D held,"
             f" RESET_B high, {_number(clock_energy.Q_LOAD * 1000, 0)} fF on each Q and"
             f" {_number(clock_energy.WIRE * 1000, 0)} fF of wiring on P. The energy of a cycle is that drawn from"
             " the group's supply plus VDD times the charge into its CLK pins on the rising edge, which a CMOS clock"
             " driver would draw, and the CLK capacitance is that charge over VDD. Figures are per bit, the group's"
             f" divided by {bits}, and are the mean of the"
             f" {clock_energy.CYCLES - clock_energy.SETTLING_CYCLES} cycles that follow a settling cycle.", ""]
    header = ["Figure"]
    for side in sides:
        header += [f"{cell} and {latch} {side.corner}", f"{flop} {side.corner}", "Ratio"]
    lines += ["| " + " | ".join(header) + " |", "|---|" + "---:|" * (len(header) - 1)]
    rows = []
    for level in (0, 1):
        rows += [(f"Energy, D held at {level} (fJ)", level, "total_fj"),
                 (f"At the CLK pin, D held at {level} (fJ)", level, "clock_fj")]
    rows += [(f"CLK capacitance, D held at {level} (fF)", level, "clock_ff") for level in (0, 1)]
    for label, level, key in rows:
        cells = [label]
        for side in sides:
            groups = energy[side.corner]["figures"][level]
            ours, theirs = groups["pulser"][key], groups["flop"][key]
            cells += [_number(ours, 2), _number(theirs, 2), _ratio(ours, theirs)]
        lines.append("| " + " | ".join(cells) + " |")
    runs = [f"run `{energy[side.corner]['run']}` ({side.corner})" for side in sides]
    typical = energy[sides[0].corner]["figures"]
    energy_ratio = [typical[level]["pulser"]["total_fj"] / typical[level]["flop"]["total_fj"] for level in (0, 1)]
    capacitance_ratio = typical[0]["pulser"]["clock_ff"] / typical[0]["flop"]["clock_ff"]
    spread = sorted({round(ratio, 2) for ratio in energy_ratio})
    lines += ["", f"So at {sides[0].corner} each bit behind a pulser shared among {bits} latches draws"
              f" {' to '.join(_number(ratio, 2) for ratio in spread)} times the energy per cycle of one {flop}"
              f" per bit, and loads the clock tree with {_number(capacitance_ratio, 2)} times the CLK capacitance."
              f" Figures are from {_join(runs)}.", ""]
    return lines


# pulse plot

def _ticks(low, high, ticks=8):
    step = axis_step(high - low, ticks)
    decimals = max(0, -math.floor(math.log10(step)))
    first = math.ceil(low / step - 1e-6)
    last = math.floor(high / step + 1e-6)
    return [(index * step, _number(index * step, decimals)) for index in range(first, last + 1)]


def render_pulse_svg(cell, curves_by_corner, sources):
    """Two panels, P unloaded and P at max_capacitance, of CLK, pint, n and P against time; curves_by_corner
    holds each corner's columns."""
    corners = list(curves_by_corner)
    times = [value for columns in curves_by_corner.values() for value in columns["time_ps"]]
    levels = [value for columns in curves_by_corner.values() for instance, _ in PULSE_PANELS
              for name, _ in PULSE_CURVES for value in columns[_column(name, instance)]]
    low_time, high_time = min(times), max(times)
    low_level = min(0.0, min(levels))
    step = axis_step(max(levels) - low_level)
    high_level = math.ceil(max(levels) / step - 1e-6) * step
    x_ticks = _ticks(low_time, high_time)
    y_ticks = _ticks(low_level, high_level)
    top, width, height = 60.0, 380.0, 300.0
    lefts = (70.0, 540.0)

    def y(level):
        return top + height - height * (level - low_level) / (high_level - low_level)

    title = f"{cell}: {', '.join(name for name, _ in PULSE_CURVES)} on a rising CLK edge at" \
            f" {_number(PULSE_SLEWS[0] * 1000, 1)} ps slew"
    out = [f"<!-- generated by {GENERATOR}, do not edit -->",
           '<svg xmlns="http://www.w3.org/2000/svg" width="960" height="520" viewBox="0 0 960 520"'
           ' font-family="sans-serif" font-size="12">',
           '<rect x="0" y="0" width="960" height="520" fill="white"/>',
           f'<text x="{lefts[0]:.2f}" y="28.00" font-size="14">{escape(title)}</text>']

    for left, (instance, label) in zip(lefts, PULSE_PANELS):
        def x(moment, left=left):
            return left + width * (moment - low_time) / (high_time - low_time)

        out.append(f'<text x="{left:.2f}" y="{top - 10:.2f}">{escape(label)}</text>')

        # grid and ticks
        out += _grid(x, y, x_ticks, y_ticks, (left, top, width, height), "time from the start of the CLK ramp (ps)")
        out.append(f'<text x="{left - 45:.2f}" y="{top + height / 2:.2f}" text-anchor="middle"'
                   f' transform="rotate(-90 {left - 45:.2f} {top + height / 2:.2f})">voltage (V)</text>')

        # curves
        for corner in corners:
            columns = curves_by_corner[corner]
            dash = DASHES.get(corner)
            style = f' stroke-dasharray="{dash}"' if dash else ""
            for name, colour in PULSE_CURVES:
                coordinates = " ".join(f"{x(moment):.2f},{y(level):.2f}" for moment, level
                                       in zip(columns["time_ps"], columns[_column(name, instance)]))
                out.append(f'<polyline points="{coordinates}" fill="none" stroke="{colour}" stroke-width="1.5"'
                           f'{style}><title>{escape(f"{name} {label} {corner}")}</title></polyline>')

    # legend
    legend_y = top + height + 62
    entries = [(name, colour, None) for name, colour in PULSE_CURVES]
    entries += [(corner, "black", DASHES.get(corner)) for corner in corners]
    for number, (label, colour, dash) in enumerate(entries):
        left = lefts[0] + 140 * (number % 4)
        row_y = legend_y + 20 * (number // 4)
        style = f' stroke-dasharray="{dash}"' if dash else ""
        out.append(f'<line x1="{left:.2f}" y1="{row_y:.2f}" x2="{left + 30:.2f}" y2="{row_y:.2f}"'
                   f' stroke="{colour}" stroke-width="1.5"{style}/>')
        out.append(f'<text x="{left + 38:.2f}" y="{row_y + 4:.2f}">{escape(label)}</text>')

    # sources
    for number, (corner, run) in enumerate(sources):
        out.append(f'<text x="{lefts[0]:.2f}" y="{legend_y + 52 + 14 * number:.2f}" font-size="10">'
                   f'{escape(f"{corner} from run {run}")}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def _column(name, instance):
    return name if name == "CLK" else f"{name}_{instance}"


def write_pulse_datasheet(cell, char_dir, cells_path, out_dir, window_path, energy_path, points_path,
                          extracted=None, row_path=None):
    description = read_description(cells_path, cell)
    if cell != clock_energy.CELL:
        raise DatasheetError(f"the pulse page is written for {clock_energy.CELL}, whose bench and energy runs"
                             f" it reads, not for {cell}")
    sides, windows, energy, points, named = [], [], {}, {}, []
    for corner in CORNERS:
        side = read_pulse_run(Path(char_dir) / cell / f"{corner}.json", cell, corner)
        entry = read_window(window_path, corner)
        try:
            run, vdd, figures = clock_energy.load(energy_path, corner)
            points_run, points_vdd, columns = pulse_points.load(points_path, corner)
        except (clock_energy.EnergyError, pulse_points.PointsError) as error:
            raise DatasheetError(str(error)) from None
        for what, value in (("energy run", vdd), ("points run", points_vdd)):
            if not math.isclose(value, side.vdd, abs_tol=1e-9):
                raise DatasheetError(f"the {what} of {corner} is at {value:g} V, run {side.run} at {side.vdd:g} V")
        sides.append(side)
        windows.append(entry)
        energy[corner] = {"run": run, "figures": figures}
        points[corner] = (points_run, columns)
        if side.phases_window != entry["run"]:
            raise DatasheetError(f"the least {side.clock.name} phases of {corner} were searched in window run"
                                 f" `{side.phases_window}`, the window file is from run `{entry['run']}`")
        named += [digests(side.run, ("netlist",)), digests(side.phases_run, ("netlist", "dlhrq")),
                  digests(entry["run"], ("dlhrq", "inv4")),
                  digests(run, ("netlist", "dlhrq", "dfrbpq")), digests(points_run, ("netlist", "dlhrq"))]
    check_netlists(named, extracted)

    svg_name = f"{cell}_pulse.svg"
    sources = [(corner, points[corner][0]) for corner in CORNERS]
    page = render_pulse_page(cell, description, sides, windows, energy, sources, svg_name,
                             sites(sides[0].area, row_path))
    svg = render_pulse_svg(cell, {corner: points[corner][1] for corner in CORNERS}, sources)
    return write_page(out_dir, cell, page, svg_name, svg)


# command

def write_datasheet(cell, char_dir, compare, cells_path, out_dir, liberty_dir=KIT_LIBERTY):
    description = read_description(cells_path, cell)
    pairs = []
    for corner in CORNERS:
        ours, (pin, related_pin) = read_run(Path(char_dir) / cell / f"{corner}.json", cell, corner)
        kit = read_kit(Path(liberty_dir) / f"sg13g2_stdcell_{corner}.lib", compare, corner, pin, related_pin)
        check_alike(ours, kit)
        pairs.append((ours, kit))

    svg_name = f"{cell}_delay.svg"
    page = render_page(cell, description, pairs, svg_name)
    svg = render_svg(cell, pairs)
    return write_page(out_dir, cell, page, svg_name, svg)


def write_page(out_dir, cell, page, svg_name, svg):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    page_path = out_dir / f"{cell}.md"
    svg_path = out_dir / svg_name
    page_path.write_text(page)
    svg_path.write_text(svg)
    return page_path, svg_path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m obpulse.datasheet",
        description="Write the datasheet page and plot of a cell from its characterisation"
                    f" at {' and '.join(CORNERS)}: a one-arc cell side by side with a kit cell, and a pulse"
                    " generator with its pulse width window, bench waveforms and clock energy.")
    parser.add_argument("cell", help="cell name")
    parser.add_argument("--out", type=Path, default=REPO / "doc" / "cells", help="folder of CELL.md and the plot")
    parser.add_argument("--char", type=Path, default=REPO / "build" / "char", help="folder of CELL/CORNER.json")
    parser.add_argument("--compare", help="kit cell to set beside a one-arc cell")
    parser.add_argument("--cells", type=Path, default=CELLS_PATH, help="cell list with optional descriptions")
    parser.add_argument("--liberty", type=Path, default=KIT_LIBERTY,
                        help="folder of the kit Liberty files sg13g2_stdcell_CORNER.lib")
    build = REPO / "build"
    parser.add_argument("--window", type=Path, default=build / "window" / f"{clock_energy.CELL}.json",
                        help="window file of a pulse generator")
    parser.add_argument("--energy", type=Path, default=build / "energy" / f"{clock_energy.CELL}.json",
                        help="clock energy file of a pulse generator")
    parser.add_argument("--points", type=Path, default=build / "points" / f"{clock_energy.CELL}.json",
                        help="waveform points of a pulse generator's bench")
    parser.add_argument("--extracted", type=Path, default=build / "extracted",
                        help="folder of the netlists that the runs of a pulse page must name")
    args = parser.parse_args(argv)
    try:
        if is_pulse(args.cells, args.cell):
            if args.compare is not None:
                raise DatasheetError(f"{args.cell} is a pulse cell, whose page sets the kit flop of its clock energy"
                                     f" bench beside it and no --compare cell")
            paths = write_pulse_datasheet(args.cell, args.char, args.cells, args.out, args.window, args.energy,
                                          args.points, args.extracted)
        elif args.compare is None:
            raise DatasheetError(f"{args.cell} is not a pulse cell, so --compare must name a kit cell")
        else:
            paths = write_datasheet(args.cell, args.char, args.compare, args.cells, args.out, args.liberty)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
