import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tech" / "measure_row.py"
TEMPLATE = ROOT / "tech" / "row.toml"
CASES = ROOT / "tests" / "cases" / "row"

spec = importlib.util.spec_from_file_location("measure_row", SCRIPT)
measure_row = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure_row)


@pytest.fixture(scope="module")
def measurement():
    return measure_row.measure(os.environ["PDK_ROOT"])


@pytest.fixture
def run(capsys):
    def run(*arguments):
        code = measure_row.main([str(argument) for argument in arguments])
        output = capsys.readouterr()
        return code, output.out, output.err
    return run


@pytest.fixture
def run_measured(run, measurement, monkeypatch):
    monkeypatch.setattr(measure_row, "measure", lambda pdk_root: measurement)
    return run


def variant(tmp_path, old, new):
    text = TEMPLATE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "row.toml"
    path.write_text(text.replace(old, new))
    return path


def test_committed_template_matches_kit():
    result = subprocess.run([sys.executable, str(SCRIPT), "--check", str(TEMPLATE)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "keys match the kit" in result.stdout


def test_report_groups_cells_by_value(run_measured):
    code, out, _ = run_measured()
    assert code == 0
    assert "NWell at the left edge: bottom" in out
    assert "NWell anywhere in the cell: lowest bottom" in out


def test_rail_one_unit_wider_fails(run_measured, tmp_path):
    width = tomllib.loads(TEMPLATE.read_text())["rails"]["width"]
    path = variant(tmp_path, f"\nwidth = {width}\n", f"\nwidth = {width + 0.001:.3f}\n")
    code, out, _ = run_measured("--check", path)
    assert code == measure_row.EXIT_MISMATCH
    assert "rails.width: template" in out


def test_missing_key_fails(run_measured, tmp_path):
    code, out, _ = run_measured("--check", variant(tmp_path, "\ntracks = 9\n", "\n"))
    assert code == measure_row.EXIT_MISMATCH
    assert "row.tracks: missing" in out


def test_missing_template_fails(run, tmp_path):
    code, _, err = run("--check", tmp_path / "absent.toml")
    assert code == measure_row.EXIT_ERROR
    assert "not found" in err


def test_garbled_template_fails(run):
    code, _, err = run("--check", CASES / "garbled.toml")
    assert code == measure_row.EXIT_ERROR
    assert "not valid toml" in err


@pytest.mark.parametrize("create", [False, True], ids=["absent", "empty"])
def test_made_up_kit_fails(run, tmp_path, create):
    root = tmp_path / "nokit"
    if create:
        root.mkdir()
    code, _, err = run("--pdk-root", root, "--check", TEMPLATE)
    assert code == measure_row.EXIT_ERROR
    assert "nokit" in err
