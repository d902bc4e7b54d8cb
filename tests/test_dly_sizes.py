import re

import klayout.db as db
import pytest

from obpulse import build, row, schematic

CELL = "obp_dly_1"
CORE = ("MP1", "MPT", "MP2", "MN1", "MNF", "MN2")

# core device sizes, W and L in um
SIZES = {
    "smallest": dict.fromkeys(CORE, (0.15, 0.13)),
    "largest": {"MP1": (0.30, 6.0), "MPT": (0.30, 6.0), "MP2": (0.30, 1.0),
                "MN1": (0.30, 1.0), "MNF": (0.30, 6.0), "MN2": (0.30, 1.0)},
    "largest_p_at_0.23": {"MP1": (0.23, 6.0), "MPT": (0.23, 6.0), "MP2": (0.23, 1.0),
                          "MN1": (0.30, 1.0), "MNF": (0.30, 6.0), "MN2": (0.30, 1.0)},
    "wide_and_short": dict.fromkeys(CORE, (0.30, 0.13)),
    "mpt_long_mnf_short": {"MP1": (0.15, 0.13), "MPT": (0.15, 6.0), "MP2": (0.15, 0.13),
                           "MN1": (0.30, 0.13), "MNF": (0.15, 0.13), "MN2": (0.30, 0.13)},
    "mnf_long_mpt_short": {"MP1": (0.30, 6.0), "MPT": (0.15, 0.13), "MP2": (0.15, 1.0),
                           "MN1": (0.15, 1.0), "MNF": (0.30, 6.0), "MN2": (0.30, 0.13)},
    # MP2 just fits beside MPT with MN2 on the VSS pad of MN1, and 5 nm more of MPT moves MN2 apart
    "mn2_on_the_mn1_pad": {"MP1": (0.15, 0.13), "MPT": (0.15, 0.73), "MP2": (0.15, 0.13),
                           "MN1": (0.15, 0.3), "MNF": (0.15, 0.5), "MN2": (0.15, 0.13)},
    "mn2_apart_from_mn1": {"MP1": (0.15, 0.13), "MPT": (0.15, 0.735), "MP2": (0.15, 0.13),
                           "MN1": (0.15, 0.3), "MNF": (0.15, 0.5), "MN2": (0.15, 0.13)},
    "mixed": {"MP1": (0.17, 0.25), "MPT": (0.25, 3.0), "MP2": (0.27, 0.7),
              "MN1": (0.15, 0.13), "MNF": (0.21, 2.2), "MN2": (0.30, 0.2)},
}

# core devices drawn as fingers, as (finger width, L, fingers)
ONE_FINGER = {"MP1": (0.16, 0.535, 1), "MPT": (0.16, 0.255, 1), "MP2": (0.16, 0.13, 1),
              "MN1": (0.28, 0.13, 1), "MNF": (0.16, 0.685, 1), "MN2": (0.16, 0.16, 1)}
FINGERS = {
    "four_fingers_shortest": dict.fromkeys(CORE, (0.30, 0.13, 4)),
    "four_fingers_longest": {"MP1": (0.30, 6.0, 4), "MPT": (0.30, 6.0, 4), "MP2": (0.30, 1.0, 4),
                             "MN1": (0.30, 1.0, 4), "MNF": (0.30, 6.0, 4), "MN2": (0.30, 1.0, 4)},
    "mp2_and_mpt_three_fingers": {**ONE_FINGER, "MP2": (0.30, 0.13, 3), "MPT": (0.30, 0.13, 3)},
    "mp2_four_beside_one_mpt": {**ONE_FINGER, "MP2": (0.30, 1.0, 4), "MPT": (0.15, 0.13, 1)},
    "mpt_four_beside_one_mp2": {**ONE_FINGER, "MPT": (0.30, 6.0, 4), "MP2": (0.15, 0.13, 1)},
    # even counts end MN1 on a no pad, so MN2 stands apart with its gate contact left of its first y pad
    "two_narrow_fingers": dict.fromkeys(CORE, (0.15, 0.13, 2)),
    "three_long_fingers": {"MP1": (0.30, 6.0, 3), "MPT": (0.15, 6.0, 3), "MP2": (0.30, 1.0, 3),
                           "MN1": (0.15, 1.0, 3), "MNF": (0.30, 6.0, 3), "MN2": (0.15, 1.0, 3)},
    "mixed_counts": {"MP1": (0.17, 0.25, 2), "MPT": (0.25, 3.0, 3), "MP2": (0.27, 0.7, 1),
                     "MN1": (0.15, 0.13, 4), "MNF": (0.21, 2.2, 2), "MN2": (0.30, 0.2, 3)},
    "mixed_counts_reversed": {"MP1": (0.30, 0.13, 1), "MPT": (0.16, 0.6, 2), "MP2": (0.23, 0.4, 4),
                              "MN1": (0.28, 0.5, 3), "MNF": (0.15, 0.13, 1), "MN2": (0.20, 0.13, 2)},
    # three-finger MN1 and MN2 share a VSS pad until 5 nm more of MPT pushes MP2, and with it MN2, apart
    "mn2_of_three_on_the_mn1_pad": {"MP1": (0.15, 0.13, 1), "MPT": (0.15, 2.47, 1), "MP2": (0.15, 0.13, 1),
                                    "MN1": (0.15, 0.13, 3), "MNF": (0.15, 0.13, 1), "MN2": (0.15, 0.13, 3)},
    "mn2_of_three_apart_from_mn1": {"MP1": (0.15, 0.13, 1), "MPT": (0.15, 2.475, 1), "MP2": (0.15, 0.13, 1),
                                    "MN1": (0.15, 0.13, 3), "MNF": (0.15, 0.13, 1), "MN2": (0.15, 0.13, 3)},
    # a long MNF puts the no jog under MP2, whose y strap row then moves MP2 right of it
    "mp2_strap_row_past_the_no_jog": {"MP1": (0.15, 0.13, 1), "MPT": (0.15, 0.13, 1), "MP2": (0.30, 0.13, 2),
                                      "MN1": (0.15, 0.13, 1), "MNF": (0.30, 6.0, 1), "MN2": (0.15, 0.13, 1)},
}


def netlist(tree):
    return tree / "cells" / CELL / f"{CELL}.spice"


def drawn_gates(gds):
    """(W, L) in um of every gate, by model: a gate in the n well is a pmos."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    well_bottom = row.load()["nwell"]["bottom"]
    gates = {"sg13_lv_pmos": [], "sg13_lv_nmos": []}
    for polygon in (poly & activ).merged().each():
        box = polygon.bbox()
        assert polygon.is_box(), f"gate at {box} is not a rectangle"
        model = "sg13_lv_pmos" if box.center().y * layout.dbu > well_bottom else "sg13_lv_nmos"
        gates[model].append((round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3)))
    return gates


def assert_gates_match(tree, gds):
    circuit = schematic.read(netlist(tree), CELL)
    gates = drawn_gates(gds)
    assert sum(len(found) for found in gates.values()) == sum(d.ng for d in circuit.devices)
    for model, found in gates.items():
        wanted = sorted((round(d.w / d.ng, 3), d.l) for d in circuit.devices if d.model == model for _ in range(d.ng))
        assert sorted(found) == wanted, model


@pytest.mark.parametrize("case", SIZES)
def test_every_gate_has_its_schematic_size(tree, case, resize):
    resize(tree, SIZES[case])
    gds = build.build(CELL, root=tree, build_dir=tree / "build")
    assert_gates_match(tree, gds)


@pytest.mark.parametrize("case", FINGERS)
def test_every_finger_has_its_schematic_size(tree, case, resize):
    resize(tree, FINGERS[case])
    gds = build.build(CELL, root=tree, build_dir=tree / "build")
    assert_gates_match(tree, gds)


@pytest.mark.parametrize("name, size", [("MPT", (0.305, 0.13)), ("MN1", (0.305, 0.13))])
def test_core_width_past_the_pad_row_is_refused(tree, name, size, resize):
    resize(tree, {name: size})
    with pytest.raises(build.BuildError, match=f"{name} is too wide for this layout"):
        build.build(CELL, root=tree, build_dir=tree / "build")


@pytest.mark.parametrize("name, size", [("MP2", (0.305, 0.13, 2)), ("MNF", (0.305, 2.0, 4))])
def test_finger_past_the_pad_row_is_refused(tree, name, size, resize):
    resize(tree, {name: size})
    with pytest.raises(build.BuildError, match=f"{name} is too wide for this layout"):
        build.build(CELL, root=tree, build_dir=tree / "build")


def test_inverter_width_past_the_row_is_refused(tree, resize):
    resize(tree, {"MNO": (0.745, 0.13)})
    with pytest.raises(build.BuildError, match="MNO is too wide for this layout"):
        build.build(CELL, root=tree, build_dir=tree / "build")


def test_second_inverter_finger_is_refused(tree, resize):
    resize(tree, {"MNO": (0.37, 0.13, 2)})
    with pytest.raises(build.BuildError, match="MNO has 2 fingers"):
        build.build(CELL, root=tree, build_dir=tree / "build")


def test_garbled_finger_count_is_named(tree):
    path = netlist(tree)
    text, count = re.subn(r"^(XMP2 .*)\bng=\S+", r"\g<1>ng=0", path.read_text(), flags=re.MULTILINE)
    assert count == 1
    path.write_text(text)
    with pytest.raises(schematic.SchematicError, match="XMP2 has ng=0"):
        build.build(CELL, root=tree, build_dir=tree / "build")


def test_missing_core_device_is_named(tree):
    path = netlist(tree)
    text = path.read_text()
    path.write_text(re.sub(r"^XMN2 .*\n", "", text, flags=re.MULTILINE))
    with pytest.raises(build.BuildError, match="MN2 is not in the schematic"):
        build.build(CELL, root=tree, build_dir=tree / "build")
