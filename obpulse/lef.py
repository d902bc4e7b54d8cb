import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from obpulse import row, schematic

REPO = Path(__file__).resolve().parent.parent
CELLS_PATH = REPO / "cells" / "cells.toml"
KIT_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
ROW_PATH = row.PATH

METAL = "Metal1"
SUPPLIES = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}


class LefError(Exception):
    pass


@dataclass(frozen=True)
class Template:
    site: str
    site_width: Decimal
    height: Decimal
    boundary_layer: tuple[int, int]
    metal_layer: tuple[int, int]
    pin_layer: tuple[int, int]
    text_layer: tuple[int, int]


@dataclass(frozen=True)
class CellPins:
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str
    rects: tuple[tuple[Decimal, Decimal, Decimal, Decimal], ...]
    gate_area: float = 0.0
    diff_area: float = 0.0


@dataclass(frozen=True)
class Macro:
    name: str
    width: Decimal
    height: Decimal
    pins: tuple[Pin, ...]
    obstructions: tuple[tuple[Decimal, Decimal, Decimal, Decimal], ...]
    block: bool = False


def macro_size(path, name):
    """SIZE of one MACRO of a LEF file, as (width, height) in um."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LefError(f"{path}: {error.strerror}") from None
    found = re.search(rf"^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise LefError(f"{path}: no MACRO {name}")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found.group(1), re.MULTILINE)
    if len(sizes) != 1:
        raise LefError(f"{path}: MACRO {name} has {len(sizes)} SIZE statements")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError:
        raise LefError(f"{path}: MACRO {name} has an unreadable SIZE {' BY '.join(sizes[0])}") from None
    if not (width > 0 and height > 0):
        raise LefError(f"{path}: MACRO {name} has SIZE {width:g} BY {height:g}")
    return width, height


def _read_toml(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise LefError(f"{path}: cannot read: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise LefError(f"{path}: not valid TOML: {error}") from error


def load_template(path=ROW_PATH):
    try:
        data = row.load(path)
    except row.TemplateError as error:
        raise LefError(str(error)) from None
    return Template(
        site=data["row"]["site"],
        site_width=Decimal(repr(data["row"]["site_width"])),
        height=Decimal(repr(data["row"]["height"])),
        boundary_layer=tuple(data["boundary"]["layer"]),
        metal_layer=tuple(data["rails"]["layer"]),
        pin_layer=tuple(data["pins"]["layer"]),
        text_layer=tuple(data["pins"]["text_layer"]),
    )


def load_cells(path=CELLS_PATH):
    data = _read_toml(path)
    cells = {}
    for name, table in data.items():
        if not isinstance(table, dict):
            raise LefError(f"{path}: {name} is not a cell table")
        lists = []
        for key in ("inputs", "outputs"):
            value = table.get(key)
            if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
                raise LefError(f"{path}: [{name}] {key} must be a list of pin names")
            lists.append(tuple(value))
        inputs, outputs = lists
        names = inputs + outputs
        if len(set(names)) != len(names):
            raise LefError(f"{path}: [{name}] lists a pin twice")
        if set(names) & set(SUPPLIES):
            raise LefError(f"{path}: [{name}] lists a supply pin; VDD and VSS are implied")
        cells[name] = CellPins(inputs, outputs)
    return cells


def antenna_areas(netlist, cell):
    """Gate and diffusion area in um2 on each net of an extracted netlist."""
    try:
        circuit = schematic.read(netlist, cell, extracted=True)
    except schematic.SchematicError as error:
        raise LefError(f"extracted netlist: {error}") from None
    gate, diff = {}, {}
    for device in circuit.devices:
        drain, gate_net, source, _ = device.nets
        gate[gate_net] = gate.get(gate_net, 0.0) + device.w * device.l * device.m
        diff[drain] = diff.get(drain, 0.0) + device.drain_area * device.m
        diff[source] = diff.get(source, 0.0) + device.source_area * device.m
    return circuit.ports, gate, diff


def block_directions(netlist, name, ports, gate, diff):
    """Pin directions of a block with no pin table: a port on a drain or source is an output,
    a port on gates alone an input."""
    directions = {}
    for port in ports:
        if port in SUPPLIES:
            continue
        if diff.get(port, 0.0) > 0:
            directions[port] = ("OUTPUT", "SIGNAL")
        elif gate.get(port, 0.0) > 0:
            directions[port] = ("INPUT", "SIGNAL")
        else:
            raise LefError(f"{netlist}: port {port} of {name} reaches no gate, drain or source")
    directions.update(SUPPLIES)
    return directions


def _number(value):
    return format(value.normalize(), "f")


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return list(db.Texts(cell.begin_shapes_rec(index)).each())


def _rectangles(region, origin, what, dbu):
    boxes = []
    for piece in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
        if not piece.is_box():
            corner = piece.bbox().p1
            raise LefError(
                f"{origin}: {what} has a non-rectilinear edge near "
                f"({_number(corner.x * dbu)}, {_number(corner.y * dbu)})")
        box = piece.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return tuple(tuple(Decimal(value) * dbu for value in box) for box in sorted(boxes))


def _open_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read GDS: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def _boundary(path, layout, top, template):
    """The cell's boundary box in database units, at the origin, one row high and whole sites wide."""
    dbu = Decimal(f"{layout.dbu:.12g}")

    def micron(value):
        return Decimal(value) * dbu

    def grid(value, what):
        steps = value / dbu
        if steps != steps.to_integral_value():
            raise LefError(f"{path}: {what} {_number(value)} is off the {_number(dbu)} um grid")
        return int(steps)

    layer, datatype = template.boundary_layer
    boundary = _region(layout, top, template.boundary_layer)
    if boundary.count() != 1:
        raise LefError(
            f"{path}: expected one boundary shape on layer {layer}/{datatype}, "
            f"found {boundary.count()}")
    shape = next(iter(boundary.each()))
    if not shape.is_box():
        raise LefError(f"{path}: boundary is not a rectangle")
    box = shape.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(
            f"{path}: boundary starts at ({_number(micron(box.left))}, "
            f"{_number(micron(box.bottom))}), not at the origin")
    if box.height() != grid(template.height, "row height"):
        raise LefError(
            f"{path}: boundary height {_number(micron(box.height()))} differs from "
            f"row height {_number(template.height)}")
    site_steps = grid(template.site_width, "site width")
    if box.width() <= 0 or box.width() % site_steps:
        raise LefError(
            f"{path}: boundary width {_number(micron(box.width()))} is not a multiple of "
            f"site width {_number(template.site_width)}")
    return box


def kit_size(name, template=None, pdk_root=None):
    """Width and height in um and the site count of a cell of the kit's standard-cell LEF."""
    template = template or load_template()
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    width, height = macro_size(root / KIT_LEF, name)
    sites = Decimal(repr(width)) / template.site_width
    if sites != sites.to_integral_value():
        raise LefError(f"{name}: width {width:g} um is not a whole number of {template.site_width} um sites")
    return width, height, int(sites)


def drawn_size(path, name, template=None):
    """Width and height in um and the site count of a drawn cell, from its boundary."""
    template = template or load_template()
    layout, top = _open_layout(path)
    if top.name != name:
        raise LefError(f"{path}: top cell is {top.name}, not {name}")
    box = _boundary(path, layout, top, template)
    dbu = Decimal(f"{layout.dbu:.12g}")
    width, height = Decimal(box.width()) * dbu, Decimal(box.height()) * dbu
    return float(width), float(height), int(width / template.site_width)


def read_macro(path, name, template, cells, netlist, block=False):
    layout, top = _open_layout(path)
    if top.name != name:
        raise LefError(f"{path}: top cell is {top.name}, not {name}")
    if not block and name not in cells:
        raise LefError(f"{path}: cell {name} has no entry in the cell pin table")
    dbu = Decimal(f"{layout.dbu:.12g}")

    def micron(value):
        return Decimal(value) * dbu

    box = _boundary(path, layout, top, template)

    # pin shapes and labels
    metal = _region(layout, top, template.metal_layer).merged()
    pin_region = _region(layout, top, template.pin_layer).merged()
    labels = _texts(layout, top, template.text_layer)
    groups = {}
    for polygon in pin_region.each():
        names = sorted({text.string for text in labels if polygon.inside(text.position())})
        where = f"{_number(micron(polygon.bbox().left))}, {_number(micron(polygon.bbox().bottom))}"
        if not names:
            raise LefError(f"{path}: pin shape at ({where}) carries no label")
        if len(names) > 1:
            raise LefError(f"{path}: pin shape at ({where}) carries labels {', '.join(names)}")
        groups.setdefault(names[0], []).append(polygon)

    # pin names against the cell table, or against the extracted ports of a block
    if block:
        ports, gate, diff = antenna_areas(netlist, name)
        directions = block_directions(netlist, name, ports, gate, diff)
    else:
        entry = cells[name]
        directions = {pin: ("INPUT", "SIGNAL") for pin in entry.inputs}
        directions.update({pin: ("OUTPUT", "SIGNAL") for pin in entry.outputs})
        directions.update(SUPPLIES)
    unknown = sorted(set(groups) - set(directions))
    if unknown:
        raise LefError(f"{path}: pin labels {', '.join(unknown)} are not pins of {name}")
    missing = [pin for pin in directions if pin not in groups]
    if missing:
        raise LefError(f"{path}: pins {', '.join(missing)} of {name} have no pin shape")

    # antenna areas
    if not block:
        ports, gate, diff = antenna_areas(netlist, name)
    absent = [pin for pin in directions if pin not in ports]
    if absent:
        raise LefError(f"{netlist}: pins {', '.join(absent)} of {name} are not ports of the extracted netlist")

    # ports
    pins = []
    for pin, (direction, use) in directions.items():
        region = db.Region()
        for polygon in groups[pin]:
            region.insert(polygon)
        if not (region - metal).is_empty():
            raise LefError(f"{path}: pin shape of {pin} is not covered by Metal1 drawing")
        areas = (0.0, 0.0) if pin in SUPPLIES else (gate.get(pin, 0.0), diff.get(pin, 0.0))
        pins.append(Pin(pin, direction, use, _rectangles(region, path, f"pin {pin}", dbu), *areas))

    obstructions = _rectangles(metal - pin_region, path, "Metal1 obstruction", dbu)
    return Macro(name, micron(box.width()), micron(box.height()), tuple(pins), obstructions, block)


def _area(value):
    return _number(Decimal(f"{value:.4f}"))


def _rect_line(rect, indent):
    return f"{indent}RECT {' '.join(_number(value) for value in rect)} ;"


def render_lef(macros, template):
    site = template.site
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    if not all(macro.block for macro in macros):
        lines += [
            f"SITE {site}",
            "  CLASS CORE ;",
            "  SYMMETRY Y ;",
            f"  SIZE {_number(template.site_width)} BY {_number(template.height)} ;",
            f"END {site}",
            "",
        ]
    for macro in sorted(macros, key=lambda item: item.name):
        lines += [
            f"MACRO {macro.name}",
            f"  CLASS {'BLOCK' if macro.block else 'CORE'} ;",
            "  ORIGIN 0 0 ;",
            f"  FOREIGN {macro.name} 0 0 ;",
            f"  SIZE {_number(macro.width)} BY {_number(macro.height)} ;",
            "  SYMMETRY X Y ;",
        ]
        if not macro.block:
            lines.append(f"  SITE {site} ;")
        for pin in macro.pins:
            lines += [
                f"  PIN {pin.name}",
                f"    DIRECTION {pin.direction} ;",
                f"    USE {pin.use} ;",
            ]
            if pin.name in SUPPLIES:
                lines.append("    SHAPE ABUTMENT ;")
            if _area(pin.diff_area) != "0":
                lines.append(f"    ANTENNADIFFAREA {_area(pin.diff_area)} LAYER {METAL} ;")
            if _area(pin.gate_area) != "0":
                lines += ["    ANTENNAMODEL OXIDE1 ;",
                          f"      ANTENNAGATEAREA {_area(pin.gate_area)} LAYER {METAL} ;"]
            lines += ["    PORT", f"      LAYER {METAL} ;"]
            lines += [_rect_line(rect, "        ") for rect in pin.rects]
            lines += ["    END", f"  END {pin.name}"]
        if macro.obstructions:
            lines += ["  OBS", f"    LAYER {METAL} ;"]
            lines += [_rect_line(rect, "      ") for rect in macro.obstructions]
            lines.append("  END")
        lines += [f"END {macro.name}", ""]
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def build_lef(names, gds_dir, extracted_dir, cells_path=CELLS_PATH, row_path=ROW_PATH, block=False):
    if not names:
        raise LefError("no cells given")
    if len(set(names)) != len(names):
        raise LefError("a cell is given twice")
    template = load_template(row_path)
    cells = None if block else load_cells(cells_path)
    macros = [read_macro(Path(gds_dir) / f"{name}.gds", name, template, cells,
                         Path(extracted_dir) / f"{name}.spice", block) for name in names]
    return render_lef(macros, template)


def write_lef(names, gds_dir, extracted_dir, out_path, cells_path=CELLS_PATH, row_path=ROW_PATH, block=False):
    text = build_lef(names, gds_dir, extracted_dir, cells_path, row_path, block)
    out_path = Path(out_path)
    try:
        out_path.parent.mkdir(parents=True, exist_ok=True)
        out_path.write_text(text, encoding="utf-8", newline="\n")
    except OSError as error:
        raise LefError(f"{out_path}: cannot write: {error.strerror}") from error
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m obpulse.lef",
        description="Write one LEF abstract for the named cells from their GDS and extracted netlists.")
    parser.add_argument("cells", nargs="+", help="cell names; each GDS must have that top cell")
    parser.add_argument("--out", required=True, type=Path, help="LEF file to write")
    parser.add_argument("--gds", type=Path, default=REPO / "build" / "gds", help="folder of CELL.gds")
    parser.add_argument("--extracted", type=Path, default=REPO / "build" / "extracted",
                        help="folder of CELL.spice written by signoff extract")
    parser.add_argument("--pins", type=Path, default=CELLS_PATH, help="cell pin table")
    parser.add_argument("--row", type=Path, default=ROW_PATH, help="row template")
    parser.add_argument("--block", action="store_true",
                        help="write CLASS BLOCK macros with no site; pin directions come from the extracted "
                             "netlist in place of the pin table (drain or source: output, gates alone: input)")
    args = parser.parse_args(argv)
    try:
        write_lef(args.cells, args.gds, args.extracted, args.out, args.pins, args.row, args.block)
    except LefError as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
