import argparse
import bisect
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from xml.sax.saxutils import escape

from liberty.parser import parse_liberty

from obpulse import liberty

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


def read_run(path, cell, corner):
    """Our cell's figures at one corner, from a result file as obpulse.liberty reads it."""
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
        raise DatasheetError(f"{where} has no cell {cell}")
    if len(matches) > 1:
        raise DatasheetError(f"{where} defines cell {cell} {len(matches)} times")
    end = _closing_brace(text, matches[0].end() - 1)
    if end is None:
        raise DatasheetError(f"{where}: cell {cell} has no closing brace")
    return text[:first.start()] + "\n" + text[matches[0].start():end + 1] + "\n}\n"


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
    library = _parse(cut_cell(text, cell, f"kit Liberty {path.name}"), str(path))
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

def read_description(path, cell):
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
    description = cells[cell].get("description")
    if description is not None and (not isinstance(description, str) or not description.strip()):
        raise DatasheetError(f"{path}: [{cell}] description must be a non-empty string")
    return description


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
    out.append(f'<text x="{left + width / 2:.2f}" y="{top + height + 40:.2f}" text-anchor="middle">'
               'load (fF)</text>')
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


# command

def write_datasheet(cell, char_dir, compare, cells_path, out_dir, liberty_dir=KIT_LIBERTY):
    description = read_description(cells_path, cell)
    pairs = []
    for corner in CORNERS:
        ours, (pin, related_pin) = read_run(Path(char_dir) / cell / f"{corner}.json", cell, corner)
        kit = read_kit(Path(liberty_dir) / f"sg13g2_stdcell_{corner}.lib", compare, corner, pin, related_pin)
        check_alike(ours, kit)
        pairs.append((ours, kit))

    out_dir = Path(out_dir)
    svg_name = f"{cell}_delay.svg"
    page = render_page(cell, description, pairs, svg_name)
    svg = render_svg(cell, pairs)
    out_dir.mkdir(parents=True, exist_ok=True)
    page_path = out_dir / f"{cell}.md"
    svg_path = out_dir / svg_name
    page_path.write_text(page)
    svg_path.write_text(svg)
    return page_path, svg_path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m obpulse.datasheet",
        description="Write the datasheet page and delay plot of a cell from its characterisation"
                    f" at {' and '.join(CORNERS)}, side by side with a kit cell.")
    parser.add_argument("cell", help="cell name")
    parser.add_argument("--out", type=Path, default=REPO / "doc" / "cells", help="folder of CELL.md and the plot")
    parser.add_argument("--char", type=Path, default=REPO / "build" / "char", help="folder of CELL/CORNER.json")
    parser.add_argument("--compare", required=True, help="kit cell to set beside it")
    parser.add_argument("--cells", type=Path, default=CELLS_PATH, help="cell list with optional descriptions")
    parser.add_argument("--liberty", type=Path, default=KIT_LIBERTY,
                        help="folder of the kit Liberty files sg13g2_stdcell_CORNER.lib")
    args = parser.parse_args(argv)
    try:
        paths = write_datasheet(args.cell, args.char, args.compare, args.cells, args.out, args.liberty)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
