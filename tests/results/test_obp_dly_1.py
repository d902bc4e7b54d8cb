import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from obpulse import schematic
from obpulse.spice import models_dir, pdk_root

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


def test_second_simulation_agrees_within_one_percent(typical, tmp_path):
    slew, load = 0.174, 0.039
    text = (CASES / "second_delay.sp").read_text().format(
        models=models_dir(), netlist=NETLIST.resolve(), slew=slew, ramp=f"{slew / 0.6:.6g}", load=load)
    (tmp_path / "deck.sp").write_text(text)
    shutil.copy(pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, env=environment)
    measured = dict(re.findall(r"^(rise_delay|fall_delay|rise_slew|fall_slew)\s*=\s*([0-9.e+-]+)", run.stdout, re.MULTILINE))
    assert run.returncode == 0 and len(measured) == 4, run.stdout[-2000:]
    assert entry(typical, "cell_rise", slew, load) == pytest.approx(float(measured["rise_delay"]) * 1e9, rel=0.01)
    assert entry(typical, "cell_fall", slew, load) == pytest.approx(float(measured["fall_delay"]) * 1e9, rel=0.01)
    assert entry(typical, "rise_transition", slew, load) == pytest.approx(float(measured["rise_slew"]) * 1e9, rel=0.01)
    assert entry(typical, "fall_transition", slew, load) == pytest.approx(float(measured["fall_slew"]) * 1e9, rel=0.01)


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
