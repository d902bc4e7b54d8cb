import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from obpulse import build, pcell_grid, schematic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "build"
CELL = "obp_dly_1"


@pytest.fixture
def tree(tmp_path):
    shutil.copytree(ROOT / "ruby", tmp_path / "ruby")
    shutil.copytree(ROOT / "cells" / CELL, tmp_path / "cells" / CELL)
    return tmp_path


def edit_schematic(tree, old, new):
    path = tree / "cells" / CELL / f"{CELL}.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_cell_is_drawn(drawn_tree):
    layout = db.Layout()
    layout.read(str(drawn_tree / "build" / "gds" / f"{CELL}.gds"))
    assert [c.name for c in layout.top_cells()] == [CELL]


def test_empty_pcell_stops_the_build(tree):
    subprocess.run(["patch", "-p1", "-d", str(tree), "-i", str(CASES / "pcell_bytes.patch")], check=True)
    with pytest.raises(build.BuildError, match="drew no device"):
        build.build(CELL, root=tree, build_dir=tree / "build")


def test_undrawn_device_stops_the_build(tree):
    edit_schematic(tree, ".ends obp_dly_1", "XMQ9 y y VSS VSS sg13_lv_nmos w=0.16u l=0.13u ng=1\n.ends obp_dly_1")
    with pytest.raises(build.BuildError, match="not drawn: MQ9"):
        build.build(CELL, root=tree, build_dir=tree / "build")


def test_unknown_model_is_refused(tree):
    edit_schematic(tree, "XMNF po y no VSS sg13_lv_nmos", "XMNF po y no VSS sg13_lv_nfet")
    with pytest.raises(schematic.SchematicError, match="sg13_lv_nfet"):
        build.parameters(CELL, root=tree)


def test_multiplier_is_refused(tree):
    edit_schematic(tree, "XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1", "XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=2")
    with pytest.raises(build.BuildError, match="MNO: m=2"):
        build.parameters(CELL, root=tree)


def test_size_off_the_pcell_grid_is_refused(tree):
    edit_schematic(tree, "XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.1349u")
    with pytest.raises(pcell_grid.GridError, match="MNO"):
        build.parameters(CELL, root=tree)


def test_missing_kit_is_an_error(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(build.BuildError, match="nokit"):
        build.klayout_env()
