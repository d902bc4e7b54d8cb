import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from obpulse import study
from obpulse.spice import Corner, models_dir, pdk_root
from obpulse.characterise import CharError
from obpulse.study import StudyError, Subject

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)

spec = importlib.util.spec_from_file_location("lef_make_cells", ROOT / "tests" / "cases" / "lef" / "make_cells.py")
make_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cells)


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """sg13g2_inv_1 as signoff extracts it, written apart from build/."""
    folder = tmp_path_factory.mktemp("extracted")
    run = subprocess.run(["signoff", "extract", "signoff/obpulse.toml", "sg13g2_inv_1", "--to", str(folder),
                          "--out", str(folder / "log")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return folder / "sg13g2_inv_1.spice"


@pytest.fixture(scope="module")
def heavy_inverter(inverter, tmp_path_factory):
    """The study's figures of sg13g2_inv_1 with 100 fF, driven like every study cell."""
    subject = Subject("sg13g2_inv_1", inverter, output="Y", inverting=True, load=0.1)
    folder = tmp_path_factory.mktemp("study")
    return study.measure_subjects([(subject, TYPICAL)], inverter, folder)[0]


# hand calculation and second simulation

def test_charge_of_an_inverter_is_its_load_times_vdd(heavy_inverter):
    assert heavy_inverter["charge_fc"] == pytest.approx(100e-15 * 1.2 * 1e15, rel=0.10)
    assert heavy_inverter["energy_fj"] == pytest.approx(heavy_inverter["charge_fc"] * 1.2)


def test_delays_agree_with_ngspice_measures(heavy_inverter, inverter, tmp_path):
    text = (CASES / "second_delay.sp").read_text().format(models=models_dir(), netlist=inverter)
    (tmp_path / "deck.sp").write_text(text)
    shutil.copy(pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, env=environment)
    measured = dict(re.findall(r"^(rise_delay|fall_delay)\s*=\s*([0-9.e+-]+)", run.stdout, re.MULTILINE))
    assert run.returncode == 0 and len(measured) == 2, run.stdout[-2000:]
    assert heavy_inverter["rise_ns"] == pytest.approx(float(measured["rise_delay"]) * 1e9, rel=0.01)
    assert heavy_inverter["fall_ns"] == pytest.approx(float(measured["fall_delay"]) * 1e9, rel=0.01)
    assert heavy_inverter["delay_ns"] == pytest.approx((heavy_inverter["rise_ns"] + heavy_inverter["fall_ns"]) / 2)


# netlists

def test_missing_netlist_fails(inverter, tmp_path):
    with pytest.raises(StudyError, match="netlist .*obp_dly_1.spice is missing"):
        study.measure_subjects([(Subject("obp_dly_1", tmp_path / "obp_dly_1.spice"), TYPICAL)], inverter, tmp_path)
    with pytest.raises(StudyError, match="driver netlist .* is missing: run signoff extract"):
        study.measure_subjects([(Subject("sg13g2_inv_1", inverter), TYPICAL)], tmp_path / "none.spice", tmp_path)


def test_netlist_without_the_cell_or_its_pins_fails(inverter, tmp_path):
    with pytest.raises(CharError, match="no .subckt obp_dly_1"):
        study.study_deck(Subject("obp_dly_1", inverter), TYPICAL, inverter)
    with pytest.raises(CharError, match="has ports Y A VDD VSS"):
        study.study_deck(Subject("sg13g2_inv_1", inverter), TYPICAL, inverter)


def test_deck_ties_ports_by_name(inverter):
    text = study.study_deck(Subject("sg13g2_inv_1", inverter, output="Y", inverting=True), TYPICAL, inverter)
    assert "Xdriver a drive vdd_driver 0 sg13g2_inv_1" in text
    assert "Xdut x a vdd_cell 0 sg13g2_inv_1" in text
    assert text.count(".include") == 1


# ratios

@pytest.mark.parametrize("bbm, chain, ratio", [(20.0, 30.0, 1.5), (30.0, 20.0, 2 / 3)])
def test_ratio_is_reference_over_bbm(bbm, chain, ratio):
    cells = [{"cell": "obp_dly_1", "charge_fc": bbm, "delay_ns": 0.4},
             {"cell": "obp_ref_chain", "charge_fc": chain, "delay_ns": 0.5}]
    found = study.ratios(cells)
    assert len(found) == 1 and found[0]["reference"] == "obp_ref_chain"
    assert found[0]["charge_ratio"] == pytest.approx(ratio)
    assert found[0]["delay_ratio"] == pytest.approx(1.25)
    assert study.figure_name(found[0], "charge") == "chain_to_bbm_charge_350"


def test_ratio_needs_both_cells():
    assert study.ratios([{"cell": "obp_dly_1", "charge_fc": 20.0, "delay_ns": 0.4},
                         {"cell": "obp_ref_chain", "missing": "no netlist"}]) == []


# document

def results(corner, scale):
    cells = []
    for entry in study.roster():
        if entry["cell"] in ("obp_dly_1", "obp_ref_chain"):
            charge = (20.0 if entry["role"] == "bbm" else 30.0) * scale
            cells.append({**entry, "rise_ns": 0.3, "fall_ns": 0.4, "delay_ns": 0.35, "charge_fc": charge,
                          "width_um": 1.44, "height_um": 3.78, "sites": 3, "area_um2": 5.4432,
                          "run": f"study {entry['cell']}/{corner} netlist 0123456789ab ngspice-45",
                          "refused": ["m goes 0.139 V outside a rail (limit 0.1 V)"] if entry["role"] == "chain" else []})
        else:
            cells.append({**entry, "missing": f"no build/extracted/{entry['cell']}.spice"})
    return {"corner": {"name": corner}, "cells": cells, "ratios": study.ratios(cells),
            "bench": {"driver": "sg13g2_inv_1", "driver_netlist_sha256": "f" * 64, "input_slew_ns": 0.0186,
                      "load_pf": 0.01, "window_ns": 10.0, "settled_share": 0.02, "ngspice": "ngspice-45"}}


def test_document_lists_every_cell_and_names_each_run():
    text = study.write_doc([results("typ_1p20V_25C", 1.0), results("slow_1p08V_125C", 0.5)])
    assert text.startswith("<!-- generated by obpulse/study.py")
    typical, slow = text.split("### typ_1p20V_25C")[1].split("### slow_1p08V_125C")
    assert "| 350 ps | obp_dly_1 | 300.0 | 400.0 | 350.0 | 20.00 | | 5.44 | 3 |" in typical
    assert "| 350 ps | obp_ref_chain | 300.0 | 400.0 | 350.0 | 30.00 | 1.500 | 5.44 | 3 |" in typical
    assert "| 350 ps | obp_dly_1 | 300.0 | 400.0 | 350.0 | 10.00 | | 5.44 | 3 |" in slow
    assert "| 350 ps | sg13g2_dlygate4sd3_1 | missing | missing | missing | missing | | missing | missing |" in slow
    assert text.count("| charge ratio | area (um2) | sites |") == 2
    assert "| 200 ps | obp_dly_d200 | missing |" in text
    assert "| obp_ref_chain | breaks m goes 0.139 V outside a rail (limit 0.1 V) |" in text
    assert "| obp_dly_1 | within every limit |" in text
    assert "obp_ref_chain_d1500 (no build/extracted/obp_ref_chain_d1500.spice)" in text
    assert "`study obp_ref_chain/slow_1p08V_125C netlist 0123456789ab ngspice-45`" in text
    for entry in study.roster():
        assert f"| {entry['cell']} |" in text


def test_document_needs_both_result_files(tmp_path):
    (tmp_path / "typ_1p20V_25C.json").write_text(json.dumps(results("typ_1p20V_25C", 1.0)))
    with pytest.raises(StudyError, match="slow_1p08V_125C.json is missing"):
        study.load_results(tmp_path, ["typ_1p20V_25C", "slow_1p08V_125C"])
    (tmp_path / "slow_1p08V_125C.json").write_text("{")
    with pytest.raises(StudyError, match="slow_1p08V_125C.json"):
        study.load_results(tmp_path, ["typ_1p20V_25C", "slow_1p08V_125C"])


def test_document_refuses_results_without_a_cell():
    damaged = results("typ_1p20V_25C", 1.0)
    damaged["cells"] = damaged["cells"][1:]
    with pytest.raises(StudyError, match="no entry for obp_dly_d200"):
        study.write_doc([damaged])


def test_document_refuses_results_without_an_area():
    older = results("typ_1p20V_25C", 1.0)
    for entry in older["cells"]:
        entry.pop("area_um2", None)
    with pytest.raises(StudyError, match="no area for obp_dly_1"):
        study.write_doc([older])


# areas

def study_folder(tmp_path, inverter):
    """Extracted netlists of the driver and the obp_dly_1 stand-in, and an empty layout folder."""
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(inverter, extracted / "sg13g2_inv_1.spice")
    shutil.copy(CASES / "obp_dly_1_standin.spice", extracted / "obp_dly_1.spice")
    gds = tmp_path / "gds"
    gds.mkdir()
    return extracted, gds


def test_study_gives_the_area_of_the_drawn_cell(inverter, tmp_path):
    extracted, gds = study_folder(tmp_path, inverter)
    make_cells.make_cell(gds / "obp_dly_1.gds", name="obp_dly_1")
    written = study.run_study([TYPICAL], extracted=extracted, gds=gds, out=tmp_path / "study", cells_dir=tmp_path)
    result = json.loads(written[0].read_text())
    measured = next(entry for entry in result["cells"] if entry["cell"] == "obp_dly_1")

    # the case boundary is 1440 by 3780 nm, three 0.48 um sites
    assert (measured["width_um"], measured["height_um"], measured["sites"]) == (1.44, 3.78, 3)
    assert measured["area_um2"] == pytest.approx(1.44 * 3.78)
    row = next(line for line in study.write_doc([result]).splitlines() if line.startswith("| 350 ps | obp_dly_1 |"))
    assert row.endswith("| 5.44 | 3 |"), row


def test_kit_cell_area_comes_from_the_kit_lef():
    assert study.footprint(study.KIT_CELL) == {"width_um": 4.32, "height_um": 3.78, "sites": 9, "area_um2": 16.3296}
    typical = results("typ_1p20V_25C", 1.0)
    kit = next(entry for entry in typical["cells"] if entry["cell"] == study.KIT_CELL)
    del kit["missing"]
    kit.update(rise_ns=0.385, fall_ns=0.4, delay_ns=0.3925, charge_fc=48.0, refused=None,
               run="study sg13g2_dlygate4sd3_1/typ_1p20V_25C netlist 0123456789ab ngspice-45",
               **study.footprint(study.KIT_CELL))
    typical["ratios"] = study.ratios(typical["cells"])
    text = study.write_doc([typical])
    assert "| 350 ps | sg13g2_dlygate4sd3_1 | 385.0 | 400.0 | 392.5 | 48.00 | 2.400 | 16.33 | 9 |" in text


@pytest.mark.parametrize("drawn, message", [
    (None, r"layout .*obp_dly_1\.gds is missing, so the area of obp_dly_1 is unknown"),
    ("obp_lef_case", "area of obp_dly_1: .*top cell is obp_lef_case, not obp_dly_1"),
])
def test_study_without_the_layout_fails(inverter, tmp_path, drawn, message):
    extracted, gds = study_folder(tmp_path, inverter)
    if drawn:
        make_cells.make_cell(gds / "obp_dly_1.gds", name=drawn)
    with pytest.raises(StudyError, match=message):
        study.run_study([TYPICAL], extracted=extracted, gds=gds, out=tmp_path / "study", cells_dir=tmp_path)
    assert not (tmp_path / "study").exists()


# signoff command bench

def signoff_folder(tmp_path, inverter, chain):
    """What signoff hands a command bench: a header, the bench cell's netlist and a run folder."""
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    shutil.copy(inverter, extracted / "sg13g2_inv_1.spice")
    shutil.copy(CASES / "obp_dly_1_standin.spice", extracted / "obp_dly_1.spice")
    shutil.copy(chain, tmp_path / "cells.spice")
    header = [f"* {TYPICAL.name}", *TYPICAL.model_lines(), ".temp 25", ".param vdd=1.2"]
    (tmp_path / "header.spice").write_text("\n".join(header) + "\n")
    (tmp_path / "run").mkdir()
    return {"SIGNOFF_CORNER": TYPICAL.name, "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
            "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path / "run")}


def test_bench_prints_figures_and_ratios(inverter, tmp_path, monkeypatch, capsys):
    for name, value in signoff_folder(tmp_path, inverter, CASES / "obp_ref_chain_standin.spice").items():
        monkeypatch.setenv(name, value)
    study.run_bench(extracted=tmp_path / "build" / "extracted")
    out = capsys.readouterr().out
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}
    assert set(printed) == {"obp_dly_1_delay_ns", "obp_dly_1_charge_fc", "obp_ref_chain_delay_ns",
                            "obp_ref_chain_charge_fc", "chain_to_bbm_charge_350", "chain_to_bbm_delay_350"}
    assert printed["chain_to_bbm_charge_350"] == pytest.approx(
        printed["obp_ref_chain_charge_fc"] / printed["obp_dly_1_charge_fc"], rel=1e-3)
    assert printed["obp_ref_chain_delay_ns"] > printed["obp_dly_1_delay_ns"]
    assert "# missing: sg13g2_dlygate4sd3_1" in out
    deck = (tmp_path / "run" / "runs" / TYPICAL.name / "obp_ref_chain" / "deck.sp").read_text()
    assert f".include {tmp_path / 'header.spice'}" in deck and "cornerMOSlv" not in deck


def test_bench_exits_non_zero_when_a_simulation_fails(inverter, tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT),
                       **signoff_folder(tmp_path, inverter, CASES / "obp_ref_chain_garbled.spice"))
    run = subprocess.run([sys.executable, "-m", "obpulse.study", "bench"], cwd=tmp_path, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 1 and "ngspice failed" in run.stderr, run.stdout + run.stderr


def test_bench_without_signoff_or_cells_fails(inverter, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(StudyError, match="SIGNOFF_CORNER is not set"):
        study.run_bench(extracted=tmp_path)
    for name, value in signoff_folder(tmp_path, inverter, inverter).items():
        monkeypatch.setenv(name, value)
    (tmp_path / "build" / "extracted" / "obp_dly_1.spice").unlink()
    with pytest.raises(StudyError, match="no study cell has a netlist"):
        study.run_bench(extracted=tmp_path / "build" / "extracted")


def test_refusals_come_from_the_sizes_note(tmp_path):
    (tmp_path / "obp_dly_d1500").mkdir()
    (tmp_path / "obp_dly_d1500" / "obp_dly_d1500.spice").write_text(
        "* obp_dly_d1500: x\n* sizes: from a run\n* refused by the sizing limits: po goes 0.132 V outside a rail\n"
        "* refused by the sizing limits: delay 1467.5 ps is 2.2% from the target\n")
    (tmp_path / "obp_dly_1").mkdir()
    (tmp_path / "obp_dly_1" / "obp_dly_1.spice").write_text("* obp_dly_1: x\n* sizes: from a run\n")
    assert study.refusals("obp_dly_d1500", tmp_path) == ["po goes 0.132 V outside a rail",
                                                          "delay 1467.5 ps is 2.2% from the target"]
    assert study.refusals("obp_dly_1", tmp_path) == []
    assert study.refusals("sg13g2_dlygate4sd3_1", tmp_path) is None
