import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("make_patches", ROOT / "tests" / "faults" / "make_patches.py")
make_patches = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_patches)


def sources():
    return (ROOT / make_patches.SCHEMATIC).read_text(), (ROOT / make_patches.MACRO).read_text()


def test_committed_patches_are_those_of_the_present_sources():
    schematic, macro = sources()
    faults = ROOT / make_patches.FAULTS
    assert (faults / "pgen_precharge_removed.patch").read_text() == make_patches.precharge_removed(schematic, macro)
    assert (faults / "pgen_feedback_lengthened.patch").read_text() == make_patches.feedback_lengthened(schematic)


def test_every_patch_says_it_is_a_deliberate_test_bug():
    for patch in (ROOT / "tests" / "faults").glob("*.patch"):
        assert patch.read_text().startswith("This patch is a deliberate test bug."), patch.name


def test_a_schematic_without_mpc_cannot_lose_it_again():
    schematic, macro = sources()
    with pytest.raises(SystemExit, match="no single XMPC line"):
        make_patches.precharge_removed(schematic.replace("XMPC ", "XMPD "), macro)


def test_a_macro_without_its_mpc_block_is_refused():
    schematic, macro = sources()
    with pytest.raises(SystemExit, match="no single '# MPC:' block"):
        make_patches.precharge_removed(schematic, macro.replace("# MPC:", "# precharge:"))
