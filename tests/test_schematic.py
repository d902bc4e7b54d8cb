from pathlib import Path

import pytest

from obpulse import schematic

ROOT = Path(__file__).resolve().parents[1]


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_delay_cell_schematic():
    circuit = schematic.read(ROOT / "cells" / "obp_dly_1" / "obp_dly_1.spice", "obp_dly_1")
    assert circuit.ports == ("A", "X", "VDD", "VSS")
    sizes = {d.name: (d.model, d.w, d.l, d.ng) for d in circuit.devices}
    assert len(sizes) == 10
    assert sizes["MPT"] == ("sg13_lv_pmos", 2.1, 0.13, 7)
    assert sizes["MNI"] == ("sg13_lv_nmos", 0.74, 0.13, 1)


def test_numbers_and_continuations(tmp_path):
    path = write(tmp_path, ".subckt c A Y VDD VSS\nXM1 Y A VSS VSS sg13_lv_nmos\n+ w=740n l=0.13u ng=2\n.ends\n")
    device = schematic.read(path).devices[0]
    assert (device.w, device.l, device.ng) == (0.74, 0.13, 2)


@pytest.mark.parametrize("text, reason", [
    (".subckt c A Y VDD VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=0.7x l=0.13u\n.ends\n", "not a number"),
    (".subckt c A Y VDD VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n", "no .ends"),
    (".subckt c A Y VDD VSS\nR1 Y A 1k\n.ends\n", "not a kit transistor"),
    (".subckt c A Y VDD VSS\nXM1 Y A VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n", "four nets"),
    (".subckt c A Y VDD VSS\nXM1 Y A VSS VSS sg13_lv_nmos l=0.13u\n.ends\n", "no w"),
    (".subckt c A Y VDD VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nXM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n", "repeat"),
])
def test_garbled_schematics_fail(tmp_path, text, reason):
    with pytest.raises(schematic.SchematicError, match=reason):
        schematic.read(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="cell.spice"):
        schematic.read(tmp_path / "cell.spice")


def test_wrong_cell_name_fails():
    with pytest.raises(schematic.SchematicError, match="no subcircuit"):
        schematic.read(ROOT / "cells" / "obp_dly_1" / "obp_dly_1.spice", "obp_pgen_1")


EXTRACTED = """\
.subckt c A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=60.4f ps=0.74u w=0.74u l=0.13u pre_layout=0
Cw0 A VSS 1.2e-16
.ends c
"""


def test_extracted_netlist_areas(tmp_path):
    device = schematic.read(write(tmp_path, EXTRACTED), extracted=True).devices[0]
    assert (device.drain_area, device.source_area, device.m) == (0.2516, 0.0604, 1)


@pytest.mark.parametrize("old, new, reason", [
    ("Cw0 A VSS 1.2e-16", "Cw0 A VSS", "two nets and a value"),
    ("Cw0 A VSS 1.2e-16", "Cw0 A VSS 1.2x", "not a number"),
    (" as=60.4f", "", "has no as"),
])
def test_garbled_extraction_fails(tmp_path, old, new, reason):
    with pytest.raises(schematic.SchematicError, match=reason):
        schematic.read(write(tmp_path, EXTRACTED.replace(old, new)), extracted=True)


def test_capacitor_is_refused_in_a_schematic(tmp_path):
    with pytest.raises(schematic.SchematicError, match="not a kit transistor"):
        schematic.read(write(tmp_path, EXTRACTED))
