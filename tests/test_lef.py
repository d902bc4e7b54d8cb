import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

from obpulse import lef

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "lef"
CELLS = CASES / "cells.toml"
NETLIST = CASES / "obp_lef_case.spice"
NAME = "obp_lef_case"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_dfrbpq_1"]
DELAY_CELL = "obp_dly_1"

spec = importlib.util.spec_from_file_location("lef_make_cells", CASES / "make_cells.py")
make_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cells)

EXPECTED_SITE = """\
SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite
"""

EXPECTED_MACRO = """\
MACRO obp_lef_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obp_lef_case 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2642 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.3 0.46 1.8 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1 0.6 1.24 3.1 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.46 1.3 0.7 1.8 ;
      RECT 0.56 2 0.8 3.2 ;
  END
END obp_lef_case
"""


def case(tmp_path, netlist=None, **options):
    tmp_path.mkdir(parents=True, exist_ok=True)
    make_cells.make_cell(tmp_path / f"{NAME}.gds", **options)
    text = netlist if netlist is not None else NETLIST.read_text()
    (tmp_path / f"{NAME}.spice").write_text(text)
    return tmp_path


def build(tmp_path, netlist=None, **options):
    folder = case(tmp_path, netlist, **options)
    return lef.build_lef([NAME], folder, folder, cells_path=CELLS)


def pin_block(text, pin):
    return re.search(rf"\n  PIN {pin}\n(.*?)\n  END {pin}\n", text, re.S).group(1)


def test_pins_and_obstructions(tmp_path):
    text = build(tmp_path)
    assert text.startswith('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n')
    assert EXPECTED_SITE in text
    assert EXPECTED_MACRO in text
    assert "n1" not in text
    assert text.endswith("END LIBRARY\n")


@pytest.mark.parametrize("options, message", [
    ({"boundary": False}, "expected one boundary shape"),
    ({"unlabelled_pin": True}, "carries no label"),
    ({"drop_pin": "X"}, "pins X of obp_lef_case have no pin shape"),
    ({"stray_label": "B"}, "pin labels B are not pins of obp_lef_case"),
    ({"name": "obp_other"}, "top cell is obp_other, not obp_lef_case"),
])
def test_rejected_layouts(tmp_path, options, message):
    with pytest.raises(lef.LefError, match=message):
        build(tmp_path, **options)


# antenna figures

def edited(old, new):
    text = NETLIST.read_text()
    assert old in text
    return text.replace(old, new)


def test_input_with_diffusion_only(tmp_path):
    netlist = edited("X0 X A VSS VSS sg13_lv_nmos ad=0.2516p", "X0 A n1 VSS VSS sg13_lv_nmos ad=0.05p")
    netlist = netlist.replace("X1 X A VDD", "X1 X n1 VDD")
    block = pin_block(build(tmp_path, netlist), "A")
    assert "ANTENNADIFFAREA 0.05 LAYER Metal1 ;" in block
    assert "ANTENNAGATEAREA" not in block and "ANTENNAMODEL" not in block


def test_multiplier_counts(tmp_path):
    netlist = edited("w=0.74u l=0.13u pre_layout=0", "w=0.74u l=0.13u m=2 pre_layout=0")
    text = build(tmp_path, netlist)
    assert "ANTENNAGATEAREA 0.3604 LAYER Metal1 ;" in pin_block(text, "A")
    assert "ANTENNADIFFAREA 0.884 LAYER Metal1 ;" in pin_block(text, "X")


@pytest.mark.parametrize("netlist, message", [
    (None, "No such file"),
    ("* cut short\n.subckt obp_lef_case A X VDD VSS\nX0 X A VSS VSS sg13_lv_nmos ad=0.2p as=0.1p w=0.74u l=0.13u\n",
     "has no .ends"),
    (".subckt obp_lef_case A X VDD VSS\nR0 X A 10\n.ends\n", "not a kit transistor"),
    (".subckt obp_lef_case A X VDD VSS\nX0 X A VSS VSS sg13_lv_nmos as=0.1p w=0.74u l=0.13u\n.ends\n", "has no ad"),
    (".subckt obp_lef_case A X VDD VSS\nX0 X A VSS VSS sg13_lv_nmos ad=0.2q as=0.1p w=0.74u l=0.13u\n.ends\n",
     "not a number"),
    (".subckt obp_lef_case A VDD VSS\nX0 VSS A VSS VSS sg13_lv_nmos ad=0.2p as=0.1p w=0.74u l=0.13u\n.ends\n",
     "pins X of obp_lef_case are not ports"),
    (".subckt obp_other A X VDD VSS\n.ends\n", "no subcircuit obp_lef_case"),
])
def test_bad_extraction_stops_the_writer(tmp_path, netlist, message):
    folder = case(tmp_path, netlist or "")
    if netlist is None:
        (folder / f"{NAME}.spice").unlink()
    with pytest.raises(lef.LefError, match=message):
        lef.build_lef([NAME], folder, folder, cells_path=CELLS)


def kit_antenna_figures(cell):
    text = (KIT / "lef" / "sg13g2_stdcell.lef").read_text()
    macro = re.search(rf"\nMACRO {cell}\n(.*?)\nEND {cell}\n", text, re.S).group(1)
    figures = {}
    for pin, body in re.findall(r"\n  PIN (\S+)\n(.*?)\n  END \1", macro, re.S):
        for kind in ("GATE", "DIFF"):
            found = re.search(rf"ANTENNA{kind}AREA ([0-9.]+) LAYER Metal1", body)
            if found:
                figures[(pin, kind)] = float(found.group(1))
    return figures


@pytest.fixture(scope="module")
def kit_extraction(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    done = subprocess.run(["signoff", "extract", "signoff/obpulse.toml", *KIT_CELLS, "--to", str(folder),
                           "--out", str(folder / "log")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.mark.parametrize("cell", KIT_CELLS)
def test_areas_match_the_kit_lef(kit_extraction, cell):
    expected = kit_antenna_figures(cell)
    assert expected
    ports, gate, diff = lef.antenna_areas(kit_extraction / f"{cell}.spice", cell)
    found = {}
    for pin in ports:
        if pin in lef.SUPPLIES:
            continue
        for kind, areas in (("GATE", gate), ("DIFF", diff)):
            if areas.get(pin, 0.0) > 0:
                found[(pin, kind)] = areas[pin]
    assert set(found) == set(expected)
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, rel=0.01), key


# the delay cell, drawn and extracted in a copy of the tree

@pytest.fixture(scope="module")
def delay_cell_lef(drawn_tree):
    tree = drawn_tree
    done = subprocess.run(["signoff", "extract", "signoff/obpulse.toml", DELAY_CELL, "--out", "build/log"],
                          cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    out = tree / "build" / "lef" / "obp.lef"
    assert lef.main(["--out", str(out), "--gds", str(tree / "build" / "gds"),
                     "--extracted", str(tree / "build" / "extracted"), DELAY_CELL]) == 0
    return out


def test_delay_cell_antenna_figures(delay_cell_lef):
    text = delay_cell_lef.read_text()
    # gates of MNI and MPI, W times L
    gate = 0.74 * 0.13 + 1.12 * 0.13
    # drains of MNO and MPO: one contacted end of a single-finger device is 0.07 + 0.16 + 0.11 um long
    # (Activ enclosure of Cont, Cont, Cont to GatPoly)
    diff = (0.74 + 1.12) * (0.07 + 0.16 + 0.11)
    found_gate = re.search(r"ANTENNAGATEAREA ([0-9.]+)", pin_block(text, "A")).group(1)
    found_diff = re.search(r"ANTENNADIFFAREA ([0-9.]+)", pin_block(text, "X")).group(1)
    assert float(found_gate) == pytest.approx(gate, rel=0.01)
    assert float(found_diff) == pytest.approx(diff, rel=0.01)
    assert "ANTENNADIFFAREA" not in pin_block(text, "A")
    assert "ANTENNAGATEAREA" not in pin_block(text, "X")


def openroad_warnings(lef_path, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {KIT / 'lef' / 'sg13g2_tech.lef'}\nputs obpulse-start\n"
                      f"read_lef {lef_path}\nputs obpulse-end\n")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "obpulse-start" in output and "obpulse-end" in output, output
    ours = output.split("obpulse-start", 1)[1].split("obpulse-end", 1)[0]
    assert "created 1 library cells" in ours, ours
    return [line for line in ours.splitlines() if "WARNING" in line or "ERROR" in line]


def test_openroad_reads_the_lef(delay_cell_lef, tmp_path):
    assert openroad_warnings(delay_cell_lef, tmp_path) == []


def test_openroad_warns_on_a_bad_antenna_layer(delay_cell_lef, tmp_path):
    bad = tmp_path / "bad.lef"
    bad.write_text(delay_cell_lef.read_text().replace("LAYER Metal1 ;\n    PORT", "LAYER Metal9 ;\n    PORT", 1))
    assert any("Metal9" in line for line in openroad_warnings(bad, tmp_path))


def test_cli_output_is_stable(tmp_path):
    folder = case(tmp_path)
    outputs = [tmp_path / "first.lef", tmp_path / "second.lef"]
    for out in outputs:
        assert lef.main(["--out", str(out), "--pins", str(CELLS), "--gds", str(folder),
                         "--extracted", str(folder), NAME]) == 0
    assert outputs[0].read_bytes() == outputs[1].read_bytes()


def test_cli_fails_without_writing(tmp_path, capsys):
    folder = case(tmp_path / "good")
    junk = tmp_path / "junk"
    junk.mkdir()
    (junk / f"{NAME}.gds").write_bytes(b"not a stream file")
    out = tmp_path / "rejected.lef"
    runs = [
        (["--pins", str(CASES / "missing.toml"), "--gds", str(folder)], "cannot read"),
        (["--pins", str(CELLS), "--gds", str(tmp_path / "none")], "no such file"),
        (["--pins", str(CELLS), "--gds", str(junk)], "cannot read GDS"),
        (["--gds", str(folder)], "obp_lef_case has no entry"),
    ]
    for arguments, message in runs:
        assert lef.main(["--out", str(out), "--extracted", str(folder), *arguments, NAME]) == 1
        assert message in capsys.readouterr().err
    assert not out.exists()


# block macros, with pin directions from the extracted netlist

def test_block_macro(tmp_path):
    folder = case(tmp_path)
    text = lef.build_lef([NAME], folder, folder, cells_path=CASES / "missing.toml", block=True)
    assert "SITE" not in text
    assert f"MACRO {NAME}\n  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n" in text
    assert "DIRECTION INPUT ;" in pin_block(text, "A")
    assert "DIRECTION OUTPUT ;" in pin_block(text, "X")
    row = build(tmp_path / "row")
    assert text.split("  PIN A\n", 1)[1] == row.split("  PIN A\n", 1)[1]


def test_block_output_that_also_drives_a_gate(tmp_path):
    netlist = edited(".ends obp_lef_case", "X2 VSS X VSS VSS sg13_lv_nmos ad=0.1p as=0.1p w=0.15u l=0.13u\n"
                                           ".ends obp_lef_case")
    folder = case(tmp_path, netlist)
    text = lef.build_lef([NAME], folder, folder, block=True)
    assert "DIRECTION OUTPUT ;" in pin_block(text, "X")
    assert "DIRECTION INPUT ;" in pin_block(text, "A")


def test_block_without_its_extraction(tmp_path):
    folder = case(tmp_path)
    (folder / f"{NAME}.spice").unlink()
    with pytest.raises(lef.LefError, match="No such file"):
        lef.build_lef([NAME], folder, folder, block=True)


def test_block_port_on_nothing_is_refused(tmp_path):
    netlist = edited("X0 X A VSS", "X0 X n1 VSS").replace("X1 X A VDD", "X1 X n1 VDD")
    folder = case(tmp_path, netlist)
    with pytest.raises(lef.LefError, match="port A of obp_lef_case reaches no gate, drain or source"):
        lef.build_lef([NAME], folder, folder, block=True)


def test_block_cli_and_openroad(tmp_path):
    folder = case(tmp_path / "cell")
    out = tmp_path / "block.lef"
    assert lef.main(["--block", "--out", str(out), "--gds", str(folder), "--extracted", str(folder), NAME]) == 0
    assert "CLASS BLOCK ;" in out.read_text()
    assert openroad_warnings(out, tmp_path) == []


# sizes of drawn and kit cells

def test_drawn_size_is_read_from_the_boundary(tmp_path):
    folder = case(tmp_path)
    assert lef.drawn_size(folder / f"{NAME}.gds", NAME) == (1.44, 3.78, 3)


def test_drawn_size_of_another_top_cell_fails(tmp_path):
    folder = case(tmp_path)
    with pytest.raises(lef.LefError, match="not obp_other"):
        lef.drawn_size(folder / f"{NAME}.gds", "obp_other")


def test_kit_macro_size():
    assert lef.macro_size(KIT / "lef" / "sg13g2_stdcell.lef", "sg13g2_dlygate4sd3_1") == (4.32, 3.78)
    assert lef.macro_size(KIT / "lef" / "sg13g2_stdcell.lef", "sg13g2_inv_1") == (1.44, 3.78)


@pytest.mark.parametrize("text, message", [
    ("MACRO obp_x\n  CLASS CORE ;\nEND obp_x\n", "0 SIZE statements"),
    ("MACRO obp_x\n  SIZE 1.44 BY wide ;\nEND obp_x\n", "unreadable SIZE"),
    ("MACRO obp_x\n  SIZE 0 BY 3.78 ;\nEND obp_x\n", "SIZE 0 BY 3.78"),
    ("MACRO obp_y\n  SIZE 1.44 BY 3.78 ;\nEND obp_y\n", "no MACRO obp_x"),
])
def test_garbled_macro_size_fails(tmp_path, text, message):
    path = tmp_path / "cells.lef"
    path.write_text(text)
    with pytest.raises(lef.LefError, match=message):
        lef.macro_size(path, "obp_x")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(lef.LefError, match="No such file"):
        lef.macro_size(tmp_path / "none.lef", "obp_x")


def test_kit_size_counts_sites():
    assert lef.kit_size("sg13g2_dlygate4sd3_1") == (4.32, 3.78, 9)


def test_kit_cell_off_the_site_grid_fails(tmp_path):
    path = tmp_path / lef.KIT_LEF
    path.parent.mkdir(parents=True)
    path.write_text("MACRO obp_x\n  SIZE 1.5 BY 3.78 ;\nEND obp_x\n")
    with pytest.raises(lef.LefError, match="not a whole number of 0.48 um sites"):
        lef.kit_size("obp_x", pdk_root=tmp_path)
