import argparse
import math
import os
import re
import sys
import textwrap
import traceback
import tomllib
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from obpulse.row import KINDS, TemplateError, load as load_template  # noqa: E402

TECH = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"
TECH_LEF = "sg13g2_tech.lef"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
DBU_PER_UM = 1000

# layer purposes read from the kit's klayout layer properties
LAYER_NAMES = {
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "nwell": "NWell.drawing",
    "psd": "pSD.drawing",
    "activ": "Activ.drawing",
    "cont": "Cont.drawing",
    "boundary": "prBoundary.boundary",
}

# reach of the probe windows around a rail or past a cell edge
WINDOW = 1000

EXIT_MISMATCH = 1
EXIT_ERROR = 2


class MeasureError(Exception):
    pass


def to_dbu(text, where):
    try:
        value = Decimal(text) * DBU_PER_UM
    except InvalidOperation:
        raise MeasureError(f"{where}: '{text}' is not a number") from None
    if not value.is_finite() or value != value.to_integral_value():
        raise MeasureError(f"{where}: {text} is off the {1 / DBU_PER_UM} um grid")
    return int(value)


def um(dbu):
    return f"{dbu / DBU_PER_UM:.3f}"


def toml_number(dbu):
    text = um(dbu).rstrip("0")
    return text + "0" if text.endswith(".") else text


# lef reader

BLOCK_KEYWORDS = {"SITE", "MACRO", "PIN", "PORT", "OBS", "LAYER", "VIA", "VIARULE", "UNITS",
                  "PROPERTYDEFINITIONS"}
UNNAMED_END = {"PORT", "OBS"}
LEF_TOKEN = re.compile(r'"[^"]*"|#.*|;|[^\s;"#]+|\S')


@dataclass
class LefBlock:
    kind: str
    name: str
    line: int
    statements: list = field(default_factory=list)
    children: list = field(default_factory=list)

    @property
    def title(self):
        return self.kind if self.name == self.kind else f"{self.kind} {self.name}"

    def find(self, keyword):
        return [(line, tokens) for line, tokens in self.statements if tokens[0].upper() == keyword]

    def one(self, keyword, where):
        found = self.find(keyword)
        if len(found) != 1:
            raise MeasureError(f"{where}: expected one {keyword} statement in {self.title}, "
                               f"found {len(found)}")
        return found[0][1][1:]

    def blocks(self, kind):
        return [block for block in self.children if block.kind == kind]


def read_lef(path):
    root = LefBlock("LIBRARY", path.name, 0)
    stack = [root]
    pending, start, ended = [], 0, False

    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = []
        for token in LEF_TOKEN.findall(line):
            if token.startswith("#"):
                break
            if token == '"':
                raise MeasureError(f"{path}:{number}: unclosed quote")
            tokens.append(token)
        if not tokens:
            continue
        if ended:
            raise MeasureError(f"{path}:{number}: text after END LIBRARY")
        head = tokens[0].upper()

        if not pending and head == "END":
            if len(tokens) > 2:
                raise MeasureError(f"{path}:{number}: malformed END line")
            name = tokens[1] if len(tokens) == 2 else None
            block = stack[-1]
            if block is root:
                if name != "LIBRARY":
                    raise MeasureError(f"{path}:{number}: END {name} closes no open block")
                ended = True
                continue
            expected = None if block.kind in UNNAMED_END else block.name
            if name != expected:
                raise MeasureError(f"{path}:{number}: END {name} does not close {block.title} "
                                   f"opened on line {block.line}")
            stack.pop()
            continue

        if not pending and head in BLOCK_KEYWORDS and ";" not in tokens:
            name = tokens[1] if len(tokens) > 1 else head
            if head not in UNNAMED_END | {"UNITS", "PROPERTYDEFINITIONS"} and len(tokens) < 2:
                raise MeasureError(f"{path}:{number}: {head} without a name")
            block = LefBlock(head, name, number)
            stack[-1].children.append(block)
            stack.append(block)
            continue

        if not pending:
            start = number
        for token in tokens:
            if token != ";":
                pending.append(token)
                continue
            if not pending:
                raise MeasureError(f"{path}:{number}: empty statement")
            stack[-1].statements.append((start, pending))
            pending, start = [], number

    if pending:
        raise MeasureError(f"{path}:{start}: statement without a closing ';'")
    if len(stack) > 1:
        raise MeasureError(f"{path}: {stack[-1].title} from line {stack[-1].line} is never closed")
    if not ended:
        raise MeasureError(f"{path}: no END LIBRARY, the file looks truncated")
    return root


@dataclass
class Macro:
    name: str
    cell_class: str
    site: str
    width: int
    height: int
    pins: dict


@dataclass
class Pin:
    use: str
    rects: list
    unread: list


def size_of(block, where):
    size = block.one("SIZE", where)
    if len(size) != 3 or size[1].upper() != "BY":
        raise MeasureError(f"{where}: malformed SIZE in {block.title}")
    return to_dbu(size[0], where), to_dbu(size[2], where)


def read_macro(block, path):
    where = f"{path} MACRO {block.name}"
    width, height = size_of(block, where)
    pins = {}
    for pin_block in block.blocks("PIN"):
        use = pin_block.find("USE")
        rects, unread, layer = [], [], None
        for port in pin_block.blocks("PORT"):
            for line, tokens in port.statements:
                keyword = tokens[0].upper()
                if keyword == "LAYER":
                    layer = tokens[1]
                elif keyword == "RECT" and len(tokens) == 5:
                    box = [to_dbu(value, f"{path}:{line}") for value in tokens[1:]]
                    rects.append((layer, box))
                else:
                    unread.append(f"{keyword} on line {line}")
        pins[pin_block.name] = Pin(use[0][1][1].upper() if use else "SIGNAL", rects, unread)
    return Macro(block.name, " ".join(block.one("CLASS", where)), block.one("SITE", where)[0],
                 width, height, pins)


def read_routing_layer(tech, name, path):
    blocks = [block for block in tech.blocks("LAYER") if block.name == name]
    if len(blocks) != 1:
        raise MeasureError(f"{path}: expected one LAYER {name}, found {len(blocks)}")
    where = f"{path} LAYER {name}"
    layer = blocks[0]
    return {
        "direction": layer.one("DIRECTION", where)[0].upper(),
        "pitch": to_dbu(layer.one("PITCH", where)[0], where),
        "offset": to_dbu(layer.one("OFFSET", where)[0], where),
    }


def read_layer_numbers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MeasureError(f"{path}: {error}") from None
    sources = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name:
            sources.setdefault(name, []).append(source or "")
    numbers = {}
    for key, name in LAYER_NAMES.items():
        found = sources.get(name, [])
        if len(found) != 1:
            raise MeasureError(f"{path}: expected one layer named {name}, found {len(found)}")
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*", found[0])
        if not match:
            raise MeasureError(f"{path}: layer {name} has source '{found[0]}', expected layer/datatype")
        numbers[key] = (int(match.group(1)), int(match.group(2)))
    return numbers


# geometry probes

@dataclass(frozen=True)
class Missing:
    reason: str


def merged(cell, layer_index):
    if layer_index is None:
        return kdb.Region()
    shapes = kdb.Region(cell.begin_shapes_rec(layer_index))
    shapes.merge()
    return shapes


def full_width_band(shapes, width, y, what):
    """bottom and top of the strip around y that covers x = 0..width without a gap"""
    gaps = kdb.Region(kdb.Box(0, y - WINDOW, width, y + WINDOW)) - shapes
    below, above = [y - WINDOW], [y + WINDOW]
    for gap in gaps.each():
        box = gap.bbox()
        if box.bottom < y < box.top:
            return Missing(f"no {what} across the full width at y = {um(y)}")
        if box.top <= y:
            below.append(box.top)
        else:
            above.append(box.bottom)
    bottom, top = max(below), min(above)
    if bottom == top:
        return Missing(f"no {what} across the full width at y = {um(y)}")
    if bottom == y - WINDOW or top == y + WINDOW:
        return Missing(f"{what} reaches {um(WINDOW)} past y = {um(y)}")
    return bottom, top


def centre(bottom, top):
    if (bottom + top) % 2:
        return Missing(f"centre of {um(bottom)}..{um(top)} falls between database units")
    return (bottom + top) // 2


def edge_pieces(shapes, x_edge, outward, depth, height):
    """rectangles of a layer that cross a cell edge, each as (bottom, top, overhang)"""
    if outward < 0:
        window = kdb.Box(x_edge - WINDOW, -WINDOW, x_edge + depth, height + WINDOW)
    else:
        window = kdb.Box(x_edge - depth, -WINDOW, x_edge + WINDOW, height + WINDOW)
    pieces = []
    for polygon in (shapes & kdb.Region(window)).each():
        box = polygon.bbox()
        if not box.left <= x_edge <= box.right:
            continue
        reaches_probe = box.right == window.right if outward < 0 else box.left == window.left
        if not polygon.is_box() or not reaches_probe:
            return Missing(f"not a plain rectangle within {um(depth)} of the edge")
        overhang = x_edge - box.left if outward < 0 else box.right - x_edge
        pieces.append((box.bottom, box.top, overhang))
    return sorted(pieces)


def outside_reach(shapes, x_edge, outward, height):
    if outward < 0:
        window = kdb.Box(x_edge - WINDOW, -WINDOW, x_edge, height + WINDOW)
    else:
        window = kdb.Box(x_edge, -WINDOW, x_edge + WINDOW, height + WINDOW)
    return [polygon.bbox().width() for polygon in (shapes & kdb.Region(window)).each()]


def covers_crossing(box, pitch_x, offset_x, pitch_y, offset_y):
    left, bottom, right, top = box
    column = offset_x + math.ceil((left - offset_x) / pitch_x) * pitch_x
    row = offset_y + math.ceil((bottom - offset_y) / pitch_y) * pitch_y
    return column <= right and row <= top


# measurement

class Quantity:
    def __init__(self, label, length=True):
        self.label = label
        self.length = length
        self.values = {}

    def measured(self):
        return {cell: value for cell, value in self.values.items() if not isinstance(value, Missing)}

    def show(self, value):
        if isinstance(value, Missing):
            return f"not measured ({value.reason})"
        return um(value) if self.length else str(value)


@dataclass
class Pick:
    value: object
    kind: str
    rule: str


class Kit:
    def __init__(self, pdk_root):
        self.pdk_root = Path(pdk_root)
        library = self.pdk_root / TECH / "libs.ref" / LIBRARY
        self.gds_path = library / "gds" / f"{LIBRARY}.gds"
        self.lef_path = library / "lef" / f"{LIBRARY}.lef"
        self.tech_lef_path = library / "lef" / TECH_LEF
        self.layer_path = self.pdk_root / TECH / LAYER_PROPERTIES
        if not self.pdk_root.is_dir():
            raise MeasureError(f"pdk root {self.pdk_root} does not exist")
        for path in (self.gds_path, self.lef_path, self.tech_lef_path, self.layer_path):
            if not path.is_file():
                raise MeasureError(f"kit file {path} not found; is {self.pdk_root} a pdk root holding "
                                   f"{TECH} with {LIBRARY}?")


class Measurement:
    def __init__(self, kit):
        self.kit = kit
        self.facts = []
        self.quantities = {}
        self.skipped = {}
        self.cells = []
        self.template = {}
        self.problems = []
        self.contact_edges = {}

    def quantity(self, key, label, length=True):
        if key not in self.quantities:
            self.quantities[key] = Quantity(label, length)
        return self.quantities[key]

    def record(self, key, cell, value):
        self.quantities[key].values[cell] = value

    def run(self):
        self.read_kit()
        self.measure_cells()
        self.pick()
        return self

    def read_kit(self):
        kit = self.kit
        library = read_lef(kit.lef_path)
        tech = read_lef(kit.tech_lef_path)

        sites = {block.name: block for block in library.blocks("SITE") + tech.blocks("SITE")}
        self.macros = {block.name: read_macro(block, kit.lef_path) for block in library.blocks("MACRO")}
        if not self.macros:
            raise MeasureError(f"{kit.lef_path}: no MACRO found")
        site_names = Counter(macro.site for macro in self.macros.values())
        self.site_name = site_names.most_common(1)[0][0]
        if self.site_name not in sites:
            raise MeasureError(f"{kit.lef_path}: the macros name SITE {self.site_name}, which is not defined")
        site = sites[self.site_name]
        where = f"{kit.lef_path} SITE {self.site_name}"
        self.site_class = " ".join(site.one("CLASS", where))
        self.site_symmetry = " ".join(site.one("SYMMETRY", where))
        self.site_width, self.site_height = size_of(site, where)

        units = tech.blocks("UNITS")
        database = units[0].find("DATABASE") if len(units) == 1 else []
        if len(database) != 1 or len(database[0][1]) != 3 or database[0][1][1].upper() != "MICRONS":
            raise MeasureError(f"{kit.tech_lef_path}: expected one UNITS DATABASE MICRONS statement")
        self.lef_units = to_dbu(database[0][1][2], f"{kit.tech_lef_path} UNITS") // DBU_PER_UM
        self.metal1 = read_routing_layer(tech, "Metal1", kit.tech_lef_path)
        self.metal2 = read_routing_layer(tech, "Metal2", kit.tech_lef_path)

        self.layer_numbers = read_layer_numbers(kit.layer_path)
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(kit.gds_path))
        except RuntimeError as error:
            raise MeasureError(f"{kit.gds_path}: {error}") from None
        if round(self.layout.dbu * DBU_PER_UM, 9) != 1:
            raise MeasureError(f"{kit.gds_path}: database unit {self.layout.dbu} um, expected {1 / DBU_PER_UM}")
        self.layers = {key: self.layout.find_layer(*number) for key, number in self.layer_numbers.items()}

        self.facts = [
            f"site {self.site_name}: class {self.site_class}, symmetry {self.site_symmetry}, "
            f"size {um(self.site_width)} by {um(self.site_height)}",
            f"Metal1: {self.metal1['direction'].lower()}, pitch {um(self.metal1['pitch'])}, "
            f"offset {um(self.metal1['offset'])}",
            f"Metal2: {self.metal2['direction'].lower()}, pitch {um(self.metal2['pitch'])}, "
            f"offset {um(self.metal2['offset'])}",
            f"database units: {self.lef_units} per um in the tech lef, {self.layout.dbu} um in the gds",
            "layers: " + ", ".join(f"{LAYER_NAMES[key]} {number[0]}/{number[1]}"
                                   for key, number in self.layer_numbers.items()),
        ]
        if self.lef_units % DBU_PER_UM:
            raise MeasureError(f"{kit.tech_lef_path}: {self.lef_units} database units per um "
                               f"do not hold the {1 / DBU_PER_UM} um grid")

    def measure_cells(self):
        layout = self.layout
        gds_cells = {cell.name: cell for cell in layout.each_cell()}

        for name in sorted(set(gds_cells) | set(self.macros)):
            if name not in self.macros:
                self.skipped[name] = "gds cell without a lef macro"
            elif name not in gds_cells:
                self.skipped[name] = "lef macro without a gds cell"
            elif self.macros[name].site != self.site_name:
                self.skipped[name] = f"placed on site {self.macros[name].site}, not {self.site_name}"
            elif self.layers["boundary"] is None \
                    or gds_cells[name].bbox_per_layer(self.layers["boundary"]).empty():
                self.skipped[name] = f"no {LAYER_NAMES['boundary']} shape"
            else:
                self.cells.append(name)
        if not self.cells:
            raise MeasureError(f"{self.kit.gds_path}: no row cell to measure")

        shape_sets = {}
        for name in self.cells:
            cell = gds_cells[name]
            shape_sets[name] = {key: merged(cell, self.layers[key])
                                for key in ("metal1", "nwell", "psd", "activ", "cont", "boundary")}

        # probe depth: the farthest any kit cell reaches past its edge on that layer
        depth = {}
        for layer in ("nwell", "psd"):
            reach = [0]
            for name in self.cells:
                width = self.macros[name].width
                for x_edge, outward in ((0, -1), (width, 1)):
                    reach += outside_reach(shape_sets[name][layer], x_edge, outward, self.site_height)
            depth[layer] = max(reach)
        self.facts.append(f"edge probe depth: NWell {um(depth['nwell'])}, pSD {um(depth['psd'])} "
                          f"(the widest overhang of that layer in the kit)")

        for name in self.cells:
            self.measure_cell(name, gds_cells[name], shape_sets[name], depth)

    def measure_cell(self, name, cell, shapes, depth):
        macro = self.macros[name]
        width, height = macro.width, self.site_height

        self.quantity("cell.class", "lef macro class", length=False)
        self.record("cell.class", name, macro.cell_class)
        self.quantity("cell.site", "lef macro site", length=False)
        self.record("cell.site", name, macro.site)

        # boundary
        self.quantity("boundary.box", "prBoundary against the lef size", length=False)
        boxes = list(shapes["boundary"].each())
        if len(boxes) != 1 or not boxes[0].is_box():
            self.record("boundary.box", name, Missing(f"{len(boxes)} boundary shapes, expected one rectangle"))
        else:
            box = boxes[0].bbox()
            expected = kdb.Box(0, 0, macro.width, macro.height)
            self.record("boundary.box", name, "(0, 0) to the lef size" if box == expected
                        else f"({um(box.left)}, {um(box.bottom)}) to ({um(box.right)}, {um(box.top)}), "
                             f"lef size {um(macro.width)} by {um(macro.height)}")
        self.quantity("boundary.height", "cell height (lef size)")
        self.record("boundary.height", name, macro.height)
        self.quantity("boundary.sites", "cell width in sites", length=False)
        sites, rest = divmod(width, self.site_width)
        self.record("boundary.sites", name, "whole sites" if not rest else f"{sites} sites and {um(rest)} um")

        # rails and tap strips
        for rail, y in (("vss", 0), ("vdd", height)):
            self.measure_band(name, f"rails.{rail}", f"Metal1 rail under {rail}", shapes["metal1"], width, y)
            band = self.measure_band(name, f"taps.{rail}", f"tap Activ under {rail}", shapes["activ"], width, y)
            self.measure_contacts(name, rail, shapes["cont"], band)

        # wells and implant at the edges
        self.quantity("nwell.lowest_bottom", "NWell anywhere in the cell: lowest bottom")
        nwell_box = shapes["nwell"].bbox()
        self.record("nwell.lowest_bottom", name,
                    nwell_box.bottom if not shapes["nwell"].is_empty() else Missing("no NWell"))
        for side, x_edge, outward in (("left", 0, -1), ("right", width, 1)):
            pieces = edge_pieces(shapes["nwell"], x_edge, outward, depth["nwell"], height)
            if not isinstance(pieces, Missing) and len(pieces) != 1:
                pieces = Missing(f"{len(pieces)} NWell shapes cross the edge, expected one")
            for index, part in enumerate(("bottom", "top", "overhang")):
                self.quantity(f"nwell.{side}_{part}", f"NWell at the {side} edge: {part}")
                self.record(f"nwell.{side}_{part}", name,
                            pieces if isinstance(pieces, Missing) else pieces[0][index])

            pieces = edge_pieces(shapes["psd"], x_edge, outward, depth["psd"], height)
            if not isinstance(pieces, Missing):
                taps = [piece for piece in pieces if piece[0] < 0 < piece[1]]
                pmos = [piece for piece in pieces if piece[0] > 0]
                if len(pieces) != 2 or len(taps) != 1 or len(pmos) != 1:
                    pieces = Missing(f"{len(pieces)} pSD shapes cross the edge, expected a tap strip "
                                     f"and a pmos region")
                else:
                    pieces = {"tap": taps[0], "pmos": pmos[0]}
            for region in ("tap", "pmos"):
                for index, part in enumerate(("bottom", "top", "overhang")):
                    self.quantity(f"psd.{side}_{region}_{part}", f"pSD {region} at the {side} edge: {part}")
                    self.record(f"psd.{side}_{region}_{part}", name,
                                pieces if isinstance(pieces, Missing) else pieces[region][index])

        # pins
        self.measure_pins(name, cell, macro)

    def measure_band(self, name, key, label, shapes, width, y):
        band = full_width_band(shapes, width, y, label)
        self.quantity(f"{key}_width", f"{label}: width")
        self.quantity(f"{key}_y", f"{label}: centre")
        self.record(f"{key}_width", name, band if isinstance(band, Missing) else band[1] - band[0])
        self.record(f"{key}_y", name, band if isinstance(band, Missing) else centre(*band))
        return band

    def measure_contacts(self, name, rail, contacts, band):
        keys = {part: self.quantity(f"taps.{rail}_contact_{part}", f"tap contacts under {rail}: {label}")
                for part, label in (("width", "width"), ("height", "height"), ("y", "centre"),
                                    ("pitch", "closest spacing"), ("first", "first left edge"),
                                    ("phase", "left edge modulo the picked pitch"))}
        inside = [polygon for polygon in contacts.each()
                  if not isinstance(band, Missing)
                  and band[0] <= polygon.bbox().bottom and polygon.bbox().top <= band[1]]
        reason = None
        if isinstance(band, Missing):
            reason = "no tap Activ strip"
        elif not inside:
            reason = "no contact in the tap strip"
        elif not all(polygon.is_box() for polygon in inside):
            reason = "a tap contact is not a rectangle"
        if reason:
            for quantity in keys.values():
                quantity.values[name] = Missing(reason)
            self.contact_edges[(name, rail)] = Missing(reason)
            return
        boxes = [polygon.bbox() for polygon in inside]

        def one_value(values, what):
            missing = [value for value in values if isinstance(value, Missing)]
            if missing:
                return missing[0]
            values = sorted(set(values))
            return values[0] if len(values) == 1 else Missing(f"{what} vary: {', '.join(map(um, values))}")

        keys["width"].values[name] = one_value([box.width() for box in boxes], "widths")
        keys["height"].values[name] = one_value([box.height() for box in boxes], "heights")
        keys["y"].values[name] = one_value([centre(box.bottom, box.top) for box in boxes], "centres")
        edges = sorted(box.left for box in boxes)
        keys["first"].values[name] = edges[0]
        keys["pitch"].values[name] = min(b - a for a, b in zip(edges, edges[1:])) if len(edges) > 1 \
            else Missing("one contact in the strip")
        self.contact_edges[(name, rail)] = edges

    def measure_pins(self, name, cell, macro):
        pitch_x, offset_x = self.metal2["pitch"], self.metal2["offset"]
        pitch_y, offset_y = self.metal1["pitch"], self.metal1["offset"]

        self.quantity("pins.grid", "lef signal pins covering a pin grid crossing", length=False)
        signals = {pin_name: pin for pin_name, pin in macro.pins.items() if pin.use == "SIGNAL"}
        unread = [f"{pin_name} {item}" for pin_name, pin in signals.items() for item in pin.unread]
        off_grid = [pin_name for pin_name, pin in signals.items()
                    if not any(layer == "Metal1" and covers_crossing(box, pitch_x, offset_x, pitch_y, offset_y)
                               for layer, box in pin.rects)]
        if unread:
            value = Missing("unread pin geometry: " + ", ".join(unread))
        elif not signals:
            value = "no signal pins"
        elif off_grid:
            value = "off the grid: " + ", ".join(sorted(off_grid))
        else:
            value = "all"
        self.record("pins.grid", name, value)

        self.quantity("pins.labels", "lef pins labelled on Metal1.text over a Metal1.pin shape", length=False)
        pin_shapes = kdb.Region(cell.begin_shapes_rec(self.layers["metal1_pin"])) \
            if self.layers["metal1_pin"] is not None else kdb.Region()
        labelled = set()
        if self.layers["metal1_text"] is not None:
            texts = cell.begin_shapes_rec(self.layers["metal1_text"])
            while not texts.at_end():
                shape = texts.shape()
                if shape.is_text():
                    point = texts.trans() * shape.text.trans.disp.to_p()
                    if any(polygon.inside(point) for polygon in pin_shapes.each()):
                        labelled.add(shape.text.string)
                texts.next()
        unlabelled = sorted(set(macro.pins) - labelled)
        self.record("pins.labels", name, "all" if not unlabelled else "no label: " + ", ".join(unlabelled))

    # template picks

    def shared(self, keys, what):
        values = {}
        for key in keys:
            for cell, value in self.quantities[key].measured().items():
                values.setdefault(value, []).append(cell)
        if not values:
            raise MeasureError(f"{what}: no kit cell gives a value")
        if len(values) > 1:
            spread = "; ".join(f"{self.quantities[keys[0]].show(value)} in {len(cells)}"
                               for value, cells in sorted(values.items()))
            raise MeasureError(f"{what}: kit cells disagree ({spread}); the rule needs one shared value")
        value, cells = next(iter(values.items()))
        return value, f"shared by all {len(cells)} measured values"

    def most(self, keys, what):
        counts = Counter(value for key in keys for value in self.quantities[key].measured().values())
        if not counts:
            raise MeasureError(f"{what}: no kit cell gives a value")
        ranked = counts.most_common()
        if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
            raise MeasureError(f"{what}: no single most common value ({ranked[0][1]} each)")
        return ranked[0][0], f"most common, {ranked[0][1]} of {sum(counts.values())} values"

    def require(self, condition, message):
        if not condition:
            self.problems.append(message)

    def pick(self):
        template = self.template

        def put(section, key, value, kind, rule):
            template[(section, key)] = Pick(value, kind, rule)

        def put_layer(section, key, layer):
            put(section, key, list(self.layer_numbers[layer]), "layer",
                f"{LAYER_NAMES[layer]} in the kit layer properties")

        site, rule = self.shared(["cell.site"], "row.site")
        put("row", "site", site, "text", f"named by every macro, {rule}")
        put("row", "site_class", self.site_class, "text", "lef SITE CLASS")
        put("row", "site_symmetry", self.site_symmetry, "text", "lef SITE SYMMETRY")
        height, rule = self.shared(["boundary.height"], "row.height")
        self.require(height == self.site_height, f"macro height {um(height)} differs from the site height "
                                                 f"{um(self.site_height)}")
        put("row", "height", height, "length", f"lef SITE SIZE; macro heights {rule}")
        put("row", "site_width", self.site_width, "length", "lef SITE SIZE")
        pitch_y, pitch_x = self.metal1["pitch"], self.metal2["pitch"]
        self.require(self.metal1["direction"] == "HORIZONTAL", "Metal1 is not horizontal")
        self.require(self.metal2["direction"] == "VERTICAL", "Metal2 is not vertical")
        self.require(pitch_x == self.site_width, f"Metal2 pitch {um(pitch_x)} differs from the site width")
        self.require(height % pitch_y == 0, f"height {um(height)} is not a whole number of Metal1 pitches")
        put("row", "tracks", height // pitch_y, "count", "height / Metal1 PITCH")
        put("row", "track_pitch_x", pitch_x, "length", "Metal2 PITCH, equal to the site width")
        put("row", "track_pitch_y", pitch_y, "length", "Metal1 PITCH")
        put("row", "track_offset_x", self.metal2["offset"], "length", "Metal2 OFFSET")
        put("row", "track_offset_y", self.metal1["offset"], "length", "Metal1 OFFSET")

        put_layer("rails", "layer", "metal1")
        width, rule = self.shared(["rails.vss_width", "rails.vdd_width"], "rails.width")
        put("rails", "width", width, "length", f"vss and vdd, {rule}")
        vss_y, rule = self.shared(["rails.vss_y"], "rails.vss_y")
        put("rails", "vss_y", vss_y, "length", rule)
        vdd_y, rule = self.shared(["rails.vdd_y"], "rails.vdd_y")
        put("rails", "vdd_y", vdd_y, "length", rule)

        put_layer("nwell", "layer", "nwell")
        for part in ("bottom", "top"):
            value, rule = self.shared([f"nwell.left_{part}", f"nwell.right_{part}"], f"nwell.{part}")
            put("nwell", part, value, "length", f"at both edges, {rule}")
        value, rule = self.most(["nwell.left_overhang", "nwell.right_overhang"], "nwell.overhang")
        put("nwell", "overhang", value, "length", rule)

        put_layer("psd", "layer", "psd")
        for region in ("pmos", "tap"):
            for part in ("bottom", "top"):
                value, rule = self.shared([f"psd.left_{region}_{part}", f"psd.right_{region}_{part}"],
                                          f"psd.{region}_{part}")
                put("psd", f"{region}_{part}", value, "length", f"at both edges, {rule}")
        value, rule = self.most([f"psd.{side}_{region}_overhang" for side in ("left", "right")
                                 for region in ("tap", "pmos")], "psd.overhang")
        put("psd", "overhang", value, "length", rule)

        put_layer("taps", "activ_layer", "activ")
        put_layer("taps", "contact_layer", "cont")
        value, rule = self.shared(["taps.vss_width", "taps.vdd_width"], "taps.activ_height")
        put("taps", "activ_height", value, "length", f"vss and vdd, {rule}")
        for rail, rail_y in (("vss", vss_y), ("vdd", vdd_y)):
            for key, what in (("taps.{}_y", "tap Activ"), ("taps.{}_contact_y", "tap contact")):
                middle, _ = self.shared([key.format(rail)], f"{what} centre under {rail}")
                self.require(middle == rail_y, f"{what} under {rail} is centred at {um(middle)}, "
                                               f"the rail at {um(rail_y)}")
        value, rule = self.shared([f"taps.{rail}_contact_{part}" for rail in ("vss", "vdd")
                                   for part in ("width", "height")], "taps.contact_size")
        put("taps", "contact_size", value, "length", f"square, {rule}")
        pitch, rule = self.shared(["taps.vss_contact_pitch", "taps.vdd_contact_pitch"], "taps.contact_pitch")
        put("taps", "contact_pitch", pitch, "length", f"closest spacing, {rule}")
        for rail in ("vss", "vdd"):
            phase = self.quantities[f"taps.{rail}_contact_phase"]
            for cell in self.cells:
                edges = self.contact_edges[(cell, rail)]
                if isinstance(edges, Missing):
                    phase.values[cell] = edges
                    continue
                phases = sorted({edge % pitch for edge in edges})
                phase.values[cell] = phases[0] if len(phases) == 1 \
                    else Missing("contacts on several phases: " + ", ".join(map(um, phases)))
        value, rule = self.shared(["taps.vss_contact_phase", "taps.vdd_contact_phase"], "taps.contact_offset")
        put("taps", "contact_offset", value, "length", f"phase of every tap contact, {rule}")

        put_layer("boundary", "layer", "boundary")
        box, _ = self.shared(["boundary.box"], "boundary placement")
        self.require(box == "(0, 0) to the lef size", f"prBoundary is not (0, 0) to the lef size: {box}")
        sites, _ = self.shared(["boundary.sites"], "cell widths")
        self.require(sites == "whole sites", "a cell width is not a whole number of sites")

        put_layer("pins", "layer", "metal1_pin")
        put_layer("pins", "text_layer", "metal1_text")
        put("pins", "grid_x", pitch_x, "length", "row.track_pitch_x")
        put("pins", "grid_y", pitch_y, "length", "row.track_pitch_y")

        if self.problems:
            raise MeasureError("the kit breaks the row template assumptions:\n  " + "\n  ".join(self.problems))

    def show(self, pick):
        if pick.kind == "length":
            return toml_number(pick.value)
        if pick.kind == "text":
            return f'"{pick.value}"'
        if pick.kind == "layer":
            return f"[{pick.value[0]}, {pick.value[1]}]"
        return str(pick.value)


def measure(pdk_root):
    return Measurement(Kit(pdk_root)).run()


# report

def cell_list(cells, total):
    return f"all {total} cells" if len(cells) == total else ", ".join(sorted(cells))


def report(measurement):
    lines = [f"kit: {measurement.kit.gds_path.parent.parent}"]
    lines += [f"  {fact}" for fact in measurement.facts]
    total = len(measurement.cells)
    lines.append(f"cells: {total} measured, {len(measurement.skipped)} skipped")
    for name, reason in sorted(measurement.skipped.items()):
        lines.append(f"  skipped {name}: {reason}")

    lines.append("")
    lines.append("measured per cell")
    for quantity in measurement.quantities.values():
        groups = {}
        for cell, value in quantity.values.items():
            groups.setdefault(quantity.show(value), []).append(cell)
        lines.append(f"  {quantity.label}")
        ordered = sorted(groups.items(), key=lambda item: -len(item[1]))
        for index, (shown, cells) in enumerate(ordered):
            if index == 0 and len(ordered) > 1 and len(cells) * 2 > total:
                listing = f"{len(cells)} cells, all others"
            else:
                listing = cell_list(cells, total)
                if len(cells) < total:
                    listing = f"{len(cells)}: {listing}"
            lines.append(f"    {shown:>8}  {listing}")

    lines.append("")
    lines.append("template")
    for (section, key), pick in measurement.template.items():
        lines.append(f"  {section}.{key} = {measurement.show(pick)}  ({pick.rule})")
    return "\n".join(lines)


# template file

def nwell_bottom_note(measurement):
    bottom = measurement.template[("nwell", "bottom")].value
    lower = {cell: value for cell, value in measurement.quantities["nwell.lowest_bottom"].measured().items()
             if value < bottom}
    note = "every kit cell has its well bottom at this height at both edges."
    if lower:
        note += (f" {len(lower)} kit cells dip lower inside the cell, from {toml_number(max(lower.values()))} "
                 f"down to {toml_number(min(lower.values()))}, but never at an edge.")
    return note + (" a flat well here abuts every kit cell without a step; a lower bottom would leave "
                   "a step at each kit neighbour.")


NOTES = {
    ("row", "track_pitch_x"): "metal2 pitch, the same as the site width.",
    ("rails", "width"): "the rails run the full cell width, centred on vss_y and vdd_y.",
    ("nwell", "bottom"): nwell_bottom_note,
    ("nwell", "overhang"): "most kit cells overhang by this much; the few wider ones merge with it.",
    ("psd", "overhang"): "most kit cells overhang both strips by this much; the other values merge with it.",
    ("taps", "activ_height"): "full cell width, centred on the rails.",
    ("taps", "contact_offset"): "contacts sit at contact_offset + k * contact_pitch; kit cells leave some sites "
                                "empty but never leave this grid.",
    ("pins", "grid_x"): "pins cover a crossing of x = k * grid_x and y = j * grid_y.",
}


def render(measurement):
    lines = ["# generated by tech/measure_row.py from the sg13g2_stdcell cells; change the rules there, not here",
             "# compare with the kit: python tech/measure_row.py --check tech/row.toml"]
    section = None
    for (name, key), pick in measurement.template.items():
        if name != section:
            lines += ["", f"[{name}]"]
            section = name
        note = NOTES.get((name, key))
        if callable(note):
            note = note(measurement)
        if note:
            lines += [f"# {line}" for line in textwrap.wrap(note, 100)]
        lines.append(f"{key} = {measurement.show(pick)}")
    text = "\n".join(lines) + "\n"
    tomllib.loads(text)
    return text


def unmeasured(measurement):
    lines = []
    for quantity in measurement.quantities.values():
        reasons = {}
        for cell, value in quantity.values.items():
            if isinstance(value, Missing):
                reasons.setdefault(value.reason, []).append(cell)
        lines += [f"not measured: {quantity.label}: {', '.join(sorted(cells))} ({reason})"
                  for reason, cells in sorted(reasons.items())]
    return lines


def compare(template, measurement):
    problems = []
    expected = measurement.template
    if set(expected) != set(KINDS):
        raise MeasureError("the measured keys differ from the template reader's: "
                           + ", ".join(sorted(f"{s}.{k}" for s, k in set(expected) ^ set(KINDS))))
    for (section, key), pick in expected.items():
        name = f"{section}.{key}"
        value = template[section][key]
        shown = measurement.show(pick)
        if pick.kind == "length":
            dbu = value * DBU_PER_UM
            if abs(dbu - round(dbu)) > 1e-6:
                problems.append(f"{name}: {value} is off the {1 / DBU_PER_UM} um grid, kit {shown}")
            elif round(dbu) != pick.value:
                problems.append(f"{name}: template {value}, kit {shown}")
        elif value != pick.value:
            problems.append(f"{name}: template {value!r}, kit {shown}")

    known = {}
    for section, key in expected:
        known.setdefault(section, set()).add(key)
    for section, table in template.items():
        if section not in known:
            problems.append(f"{section}: unknown table, nothing measures it")
        elif not isinstance(table, dict):
            problems.append(f"{section}: expected a table")
        else:
            problems += [f"{section}.{key}: unknown key, nothing measures it" for key in table
                         if key not in known[section]]
    return problems


def execute(arguments):
    pdk_root = arguments.pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("no pdk root; set PDK_ROOT or pass --pdk-root")
    template = load_template(arguments.check) if arguments.check else None
    measurement = measure(pdk_root)

    if arguments.write:
        Path(arguments.write).write_text(render(measurement))
        print(f"wrote {arguments.write} from {len(measurement.cells)} cells")
        return 0

    if template is None:
        print(report(measurement))
        return 0

    problems = compare(template, measurement)
    skipped = ", ".join(f"{name} ({reason})" for name, reason in sorted(measurement.skipped.items())) or "none"
    print(f"measured {len(measurement.cells)} cells of {LIBRARY}, skipped: {skipped}")
    for line in unmeasured(measurement):
        print(line)
    if problems:
        for problem in problems:
            print(f"{arguments.check}: {problem}")
        print(f"{arguments.check}: {len(problems)} of the template's entries do not match the kit")
        return EXIT_MISMATCH
    print(f"{arguments.check}: all {len(measurement.template)} keys match the kit")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure the row template of the IHP sg13g2_stdcell cells and compare it with tech/row.toml.",
        epilog="exit status: 0 ok, 1 the template differs from the kit, 2 the kit or the template "
               "cannot be read or measured")
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--check", metavar="TEMPLATE", help="compare TEMPLATE with a fresh measurement")
    action.add_argument("--write", metavar="TEMPLATE", help="write the measured template to TEMPLATE")
    parser.add_argument("--pdk-root", metavar="PATH", help="pdk root, by default $PDK_ROOT")
    arguments = parser.parse_args(argv)

    try:
        return execute(arguments)
    except (MeasureError, TemplateError, OSError, UnicodeDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return EXIT_ERROR
    except Exception:
        # a crash must not read as a template mismatch, which also exits non-zero
        traceback.print_exc()
        print("error: the measurement failed unexpectedly", file=sys.stderr)
        return EXIT_ERROR


if __name__ == "__main__":
    sys.exit(main())
