import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from obpulse import schematic, sizing
from obpulse.spice import models_dir, pdk_root

ROOT = Path(__file__).resolve().parents[2]
CELL = "obp_dly_1"
NETLIST = Path(f"build/extracted/{CELL}.spice")
CASES = Path(__file__).parents[1] / "cases" / "char"
EPSILON_0 = 8.854e-12


@pytest.fixture(scope="module")
def typical():
    return json.loads(Path(f"build/char/{CELL}/typ_1p20V_25C.json").read_text())


def entry(result, table, slew, load, group="arcs"):
    arc = result[group][0]
    return arc[table][arc["index_1"].index(slew)][arc["index_2"].index(load)]


def card(model, parameter):
    """A parameter of the kit's PSP card for sg13_lv_nmos or sg13_lv_pmos, less its corner factor."""
    text = (models_dir() / "sg13g2_moslv_parm.lib").read_text()
    name = model.replace("sg13_lv_", "sg13g2_lv_") + "_psp "
    section = text[text.index(f".model {name}"):]
    section = section[:section.index(".model", 1)]
    return float(re.search(rf"\b{parameter}\s*=\s*'([0-9.e+-]+)\*", section).group(1))


def oxide_capacitance(model):
    """F/m2 from TOXO and EPSROXO 3.9."""
    return 3.9 * EPSILON_0 / card(model, "toxo")


def wiring(node):
    capacitors = schematic.read(NETLIST, CELL, extracted=True).capacitors
    return sum(value for _, first, second, value in capacitors if node in (first, second))


def second_delay(slew, load, folder):
    """Delays and output slews of the separate deck at one slew and load, in s."""
    text = (CASES / "second_delay.sp").read_text().format(
        models=models_dir(), netlist=NETLIST.resolve(), slew=slew, ramp=f"{slew / 0.6:.6g}", load=load)
    (folder / "deck.sp").write_text(text)
    shutil.copy(pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    measured = dict(re.findall(r"^(rise_delay|fall_delay|rise_slew|fall_slew)\s*=\s*([0-9.e+-]+)", run.stdout, re.MULTILINE))
    assert run.returncode == 0 and len(measured) == 4, run.stdout[-2000:]
    return {name: float(value) for name, value in measured.items()}


def test_second_simulation_agrees_within_one_percent(typical, tmp_path):
    slew, load = 0.174, 0.039
    measured = second_delay(slew, load, tmp_path)
    assert entry(typical, "cell_rise", slew, load) == pytest.approx(measured["rise_delay"] * 1e9, rel=0.01)
    assert entry(typical, "cell_fall", slew, load) == pytest.approx(measured["fall_delay"] * 1e9, rel=0.01)
    assert entry(typical, "rise_transition", slew, load) == pytest.approx(measured["rise_slew"] * 1e9, rel=0.01)
    assert entry(typical, "fall_transition", slew, load) == pytest.approx(measured["fall_slew"] * 1e9, rel=0.01)


def test_bench_symmetry_agrees_with_second_simulation(tmp_path):
    corner = "typ_1p20V_25C"
    out = tmp_path / "signoff"
    run = subprocess.run(["signoff", "sim", "signoff/obpulse.toml", "safeguards", "--corner", corner, "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    line = re.search(rf"^safeguards {corner}: (.*)$", run.stdout, re.MULTILINE)
    assert line and "symmetry=" in line.group(1), run.stdout[-2000:] + run.stderr[-2000:]
    printed = {name: float(value) for name, value in re.findall(r"(\w+)=([0-9.e+-]+)", line.group(1))}

    # signoff sim extracts the GDS again, so its netlist must be the one that the second deck reads
    simulated = (out / "netlists" / f"{CELL}.spice").read_text()
    assert simulated == (ROOT / NETLIST).read_text(), "signoff sim simulated another netlist than build/extracted"

    (tmp_path / "second").mkdir()
    measured = second_delay(0.0186, 0.010, tmp_path / "second")
    ratio = max(measured["rise_delay"], measured["fall_delay"]) / min(measured["rise_delay"], measured["fall_delay"])
    assert printed["symmetry"] == pytest.approx(ratio, rel=0.01)

    # the ratio reads the same with the edges swapped, so each edge is compared as well
    assert printed["delay_rise_ps"] == pytest.approx(measured["rise_delay"] * 1e12, rel=0.01)
    assert printed["delay_fall_ps"] == pytest.approx(measured["fall_delay"] * 1e12, rel=0.01)


def gate_capacitance(devices, node):
    """Oxide capacitance times the drawn gate area (w is the total width over all fingers)."""
    total = 0.0
    for device in devices:
        if device.nets[1] == node:
            total += device.w * device.l * 1e-12 * oxide_capacitance(device.model)
    return total


def test_pin_capacitance_against_gate_area(typical):
    devices = schematic.read(NETLIST, CELL, extracted=True).devices
    hand = gate_capacitance(devices, "A") + wiring("A")
    for key in ("rise_capacitance", "fall_capacitance"):
        assert typical["pins"]["A"][key] * 1e-12 == pytest.approx(hand, rel=0.30)


def junction_capacitance(devices, node):
    """Zero-bias bottom and sidewall junction capacitance of the drains and sources on a node."""
    total = 0.0
    for device in devices:
        bottom, side = card(device.model, "cjorbot"), card(device.model, "cjorsti")
        for position, area in ((0, device.drain_area), (2, device.source_area)):
            if device.nets[position] == node:
                total += area * 1e-12 * bottom + 2 * (area / device.w + device.w) * 1e-6 * side
    return total


def test_energy_against_switched_capacitance(typical):
    devices = schematic.read(NETLIST, CELL, extracted=True).devices
    vdd = typical["corner"]["vdd"]
    switched = 0.0
    for node in ("ab", "po", "no", "y", "X"):
        switched += gate_capacitance(devices, node) + junction_capacitance(devices, node) + wiring(node)
    slew, load = 0.0186, 0.001
    energy = entry(typical, "rise_power", slew, load, "power") + entry(typical, "fall_power", slew, load, "power")
    assert energy * 1e-12 == pytest.approx(switched * vdd ** 2, rel=0.30)


def fingers(devices):
    """Each finger as its model, gate, length and width, with the diffusion area on each of its other two nets."""
    found = []
    for device in devices:
        drain, gate, source = device.nets[:3]
        sides = sorted(((drain, round(device.drain_area, 4)), (source, round(device.source_area, 4))))
        found.append((device.model, gate, round(device.w, 4), round(device.l, 4), tuple(sides)))
    return sorted(found)


def test_sizing_bench_devices_equal_the_extraction(tmp_path):
    circuit = schematic.read(ROOT / "cells" / CELL / f"{CELL}.spice", CELL)
    sizes = {device.name: (device.w, device.l, device.ng) for device in circuit.devices}
    path = tmp_path / "sizing.spice"
    path.write_text(sizing.netlist(circuit, sizes, CELL).replace(" NW SUB\n", "\n", 1).replace(" NW sg13", " VDD sg13")
                    .replace(" SUB sg13", " VSS sg13"))
    ours = schematic.read(path, CELL, extracted=True).devices
    extracted = schematic.read(ROOT / NETLIST, CELL, extracted=True).devices
    assert fingers(ours) == fingers(extracted)
