import re

import klayout.db as db
import pytest

from obpulse import build, row, schematic

CELL = "obp_pgen_1"
PROBED = ("pint", "n", "PB", "nx")

# sizes as (finger width, L) or (finger width, L, fingers), in um
SIZES = {
    "smallest": {"MP1": (0.15, 0.13), "MPC": (0.15, 0.13), "MN1": (0.15, 0.13), "MFB": (0.15, 0.13),
                 "MK": (0.15, 0.5), "MPA": (0.15, 0.13), "MPB": (0.15, 0.13), "MNA": (0.15, 0.13),
                 "MNB": (0.15, 0.13), "MPO": (0.15, 0.13, 1), "MNO": (0.15, 0.13, 1)},
    "largest": {"MP1": (1.12, 0.5), "MPC": (1.12, 0.5), "MN1": (0.74, 0.5), "MFB": (0.74, 1.0), "MK": (0.3, 2.0),
                "MPA": (1.12, 0.13), "MPB": (1.12, 0.13), "MNA": (0.74, 0.13), "MNB": (0.74, 0.13),
                "MPO": (1.12, 0.13, 4), "MNO": (0.74, 0.13, 4)},
    # wide devices shorter than the neighbour on their shared pad, which stand back from it
    "wide_beside_taller": {"MP1": (0.3, 0.13), "MPC": (0.3, 0.13), "MN1": (0.3, 0.13), "MFB": (0.4, 0.6),
                           "MK": (0.3, 0.5), "MPA": (1.12, 0.13), "MPB": (0.3, 0.13), "MNA": (0.3, 0.13),
                           "MNB": (0.74, 0.13), "MPO": (0.29, 0.13, 3), "MNO": (0.74, 0.13, 2)},
}


def netlist(tree):
    return tree / "cells" / CELL / f"{CELL}.spice"


def drawn(gds):
    """Gates as (W, L) in um by model (a gate in the n well is a pmos), labels of the text layer by name with
    the Metal1 region, and the pin shapes."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    template = row.load()
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    gates = {"sg13_lv_pmos": [], "sg13_lv_nmos": []}
    for polygon in (poly & activ).merged().each():
        box = polygon.bbox()
        assert polygon.is_box(), f"gate at {box} is not a rectangle"
        model = "sg13_lv_pmos" if box.center().y * layout.dbu > template["nwell"]["bottom"] else "sg13_lv_nmos"
        gates[model].append((round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3)))
    labels = {}
    for item in top.begin_shapes_rec(layout.layer(*template["pins"]["text_layer"])):
        text = item.shape().text
        labels[text.string] = item.trans() * text.trans.disp
    metal = db.Region(top.begin_shapes_rec(layout.layer(8, 0))).merged()
    pins = db.Region(top.begin_shapes_rec(layout.layer(*template["pins"]["layer"])))
    return gates, labels, metal, pins


def on(region, point):
    return not region.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()


@pytest.mark.parametrize("case", SIZES)
def test_every_gate_has_its_schematic_size(tree, case, resize):
    resize(tree, SIZES[case])
    gates, labels, metal, pins = drawn(build.build(CELL, root=tree, build_dir=tree / "build"))
    circuit = schematic.read(netlist(tree), CELL)
    assert sum(len(found) for found in gates.values()) == sum(d.ng for d in circuit.devices)
    for model, found in gates.items():
        wanted = sorted((round(d.w / d.ng, 3), d.l) for d in circuit.devices if d.model == model for _ in range(d.ng))
        assert sorted(found) == wanted, model
    for name in PROBED:
        assert on(metal, labels[name]) and not on(pins, labels[name]), name


def test_cell_draws_without_mpc(tree):
    """The fault patch that takes MPC out of the schematic and out of its block of the macro."""
    path = netlist(tree)
    path.write_text(re.sub(r"^XMPC .*\n", "", path.read_text(), flags=re.MULTILINE))
    macro = tree / "cells" / CELL / f"{CELL}.rb"
    text, count = re.subn(r"^# MPC:.*?\n\n", "", macro.read_text(), flags=re.MULTILINE | re.DOTALL)
    assert count == 1
    macro.write_text(text)
    gates, labels, metal, pins = drawn(build.build(CELL, root=tree, build_dir=tree / "build"))
    assert on(metal, labels["n"]) and not on(pins, labels["n"])


@pytest.mark.parametrize("name, size, message", [
    ("MK", (0.15, 0.495), r"MK length 0.495 um is outside the 0.5 to 2.0 um"),
    ("MFB", (0.15, 1.005), r"MFB length 1.005 um is outside the 0.13 to 1.0 um"),
    ("MNO", (0.745, 0.13, 1), r"MNO finger width 0.745 um is outside the 0.15 to 0.74 um"),
    ("MPO", (0.3, 0.13, 5), r"MPO has 5 fingers; this layout draws 1 to 4"),
])
def test_size_outside_the_envelope_is_refused(tree, name, size, message, resize):
    resize(tree, {name: size})
    with pytest.raises(build.BuildError, match=message):
        build.build(CELL, root=tree, build_dir=tree / "build")


def test_missing_device_is_named(tree):
    path = netlist(tree)
    path.write_text(re.sub(r"^XMK .*\n", "", path.read_text(), flags=re.MULTILINE))
    with pytest.raises(build.BuildError, match="MK is not in the schematic"):
        build.build(CELL, root=tree, build_dir=tree / "build")
