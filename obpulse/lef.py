import argparse
import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parent.parent
CELLS_PATH = REPO / "cells" / "cells.toml"
ROW_PATH = REPO / "tech" / "row.toml"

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


@dataclass(frozen=True)
class Macro:
    name: str
    width: Decimal
    height: Decimal
    pins: tuple[Pin, ...]
    obstructions: tuple[tuple[Decimal, Decimal, Decimal, Decimal], ...]


def _read_toml(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise LefError(f"{path}: cannot read: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise LefError(f"{path}: not valid TOML: {error}") from error


def _entry(data, path, section, key, kind):
    table = data.get(section)
    if not isinstance(table, dict) or key not in table:
        raise LefError(f"{path}: missing [{section}] {key}")
    value = table[key]
    if kind == "layer":
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(item, int) for item in value)):
            raise LefError(f"{path}: [{section}] {key} must be [layer, datatype]")
        return tuple(value)
    if kind == "number":
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise LefError(f"{path}: [{section}] {key} must be a positive number")
        return Decimal(repr(value))
    if not isinstance(value, str) or not value:
        raise LefError(f"{path}: [{section}] {key} must be a non-empty string")
    return value


def load_template(path=ROW_PATH):
    data = _read_toml(path)
    return Template(
        site=_entry(data, path, "row", "site", "name"),
        site_width=_entry(data, path, "row", "site_width", "number"),
        height=_entry(data, path, "row", "height", "number"),
        boundary_layer=_entry(data, path, "boundary", "layer", "layer"),
        metal_layer=_entry(data, path, "rails", "layer", "layer"),
        pin_layer=_entry(data, path, "pins", "layer", "layer"),
        text_layer=_entry(data, path, "pins", "text_layer", "layer"),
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


def read_macro(path, template, cells):
    layout, top = _open_layout(path)
    name = top.name
    if name not in cells:
        raise LefError(f"{path}: cell {name} has no entry in the cell pin table")
    dbu = Decimal(f"{layout.dbu:.12g}")

    def micron(value):
        return Decimal(value) * dbu

    def grid(value, what):
        steps = value / dbu
        if steps != steps.to_integral_value():
            raise LefError(f"{path}: {what} {_number(value)} is off the {_number(dbu)} um grid")
        return int(steps)

    # boundary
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

    # pin names against the cell table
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

    # ports
    pins = []
    for pin, (direction, use) in directions.items():
        region = db.Region()
        for polygon in groups[pin]:
            region.insert(polygon)
        if not (region - metal).is_empty():
            raise LefError(f"{path}: pin shape of {pin} is not covered by Metal1 drawing")
        pins.append(Pin(pin, direction, use, _rectangles(region, path, f"pin {pin}", dbu)))

    obstructions = _rectangles(metal - pin_region, path, "Metal1 obstruction", dbu)
    return Macro(name, micron(box.width()), micron(box.height()), tuple(pins), obstructions)


def _rect_line(rect, indent):
    return f"{indent}RECT {' '.join(_number(value) for value in rect)} ;"


def render_lef(macros, template):
    site = template.site
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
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
            "  CLASS CORE ;",
            "  ORIGIN 0 0 ;",
            f"  FOREIGN {macro.name} 0 0 ;",
            f"  SIZE {_number(macro.width)} BY {_number(macro.height)} ;",
            "  SYMMETRY X Y ;",
            f"  SITE {site} ;",
        ]
        for pin in macro.pins:
            lines += [
                f"  PIN {pin.name}",
                f"    DIRECTION {pin.direction} ;",
                f"    USE {pin.use} ;",
            ]
            if pin.name in SUPPLIES:
                lines.append("    SHAPE ABUTMENT ;")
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


def build_lef(gds_paths, cells_path=CELLS_PATH, row_path=ROW_PATH):
    if not gds_paths:
        raise LefError("no GDS files given")
    template = load_template(row_path)
    cells = load_cells(cells_path)
    macros = {}
    for path in gds_paths:
        macro = read_macro(path, template, cells)
        if macro.name in macros:
            raise LefError(f"{path}: cell {macro.name} is given twice")
        macros[macro.name] = macro
    return render_lef(macros.values(), template)


def write_lef(gds_paths, out_path, cells_path=CELLS_PATH, row_path=ROW_PATH):
    text = build_lef(gds_paths, cells_path, row_path)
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
        description="Write one LEF abstract for the cells in the given GDS files.")
    parser.add_argument("gds", nargs="+", type=Path, help="cell GDS, one top cell each")
    parser.add_argument("--out", required=True, type=Path, help="LEF file to write")
    parser.add_argument("--cells", type=Path, default=CELLS_PATH, help="cell pin table")
    parser.add_argument("--row", type=Path, default=ROW_PATH, help="row template")
    args = parser.parse_args(argv)
    try:
        write_lef(args.gds, args.out, args.cells, args.row)
    except LefError as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
