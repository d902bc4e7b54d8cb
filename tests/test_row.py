import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from obpulse import build, lef, row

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
    code, _, err = run_measured("--check", variant(tmp_path, "\ntracks = 9\n", "\n"))
    assert code == measure_row.EXIT_ERROR
    assert "row.tracks is missing" in err


def test_unknown_key_is_a_mismatch(run_measured, tmp_path):
    code, out, _ = run_measured("--check", variant(tmp_path, "\ntracks = 9\n", "\ntracks = 9\nspare = 1\n"))
    assert code == measure_row.EXIT_MISMATCH
    assert "row.spare: unknown key" in out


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


# one reader for every user of the template

READERS = {
    "reader": row.load,
    "build": lambda path: build.parameters("obp_dly_1", root=ROOT, row_path=path),
    "lef": lef.load_template,
    "measure_row": measure_row.load_template,
}
FAILURES = {
    "absent": (lambda tmp_path: tmp_path / "absent.toml", "not found"),
    "garbled": (lambda tmp_path: CASES / "garbled.toml", "not valid toml"),
    "missing key": (lambda tmp_path: variant(tmp_path, "\nwidth = 0.44\n", "\n"), "rails.width is missing"),
    "wrong kind": (lambda tmp_path: variant(tmp_path, "\ntracks = 9\n", "\ntracks = 9.5\n"),
                   "row.tracks must be a whole number"),
    "zero size": (lambda tmp_path: variant(tmp_path, "\nsite_width = 0.48\n", "\nsite_width = 0.0\n"),
                  "row.site_width must be a positive number"),
}


@pytest.mark.parametrize("reader", READERS)
@pytest.mark.parametrize("failure", FAILURES)
def test_every_reader_fails_the_same_way(tmp_path, reader, failure):
    make_path, message = FAILURES[failure]
    with pytest.raises((row.TemplateError, lef.LefError), match=message):
        READERS[reader](make_path(tmp_path))


def test_reader_accepts_the_committed_template():
    data = row.load(TEMPLATE)
    assert data["row"]["site"] == "CoreSite"
    assert all(key in data[section] for section, key in row.KINDS)
