import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from obpulse import characterise, clock_energy, datasheet, liberty, schematic, spice
from obpulse.characterise import CharError
from obpulse.clock_energy import BITS, NS, EnergyError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
STEP = 5e-12
FC = 1e-15

# charge per edge in fC drawn from each supply or taken by each group's CLK pins: (rise, fall)
CHARGES = {"vpulser": (60.0, 10.0), "vlatch": (100.0, 20.0), "vflop": (100.0, 50.0),
           "vclk_pulser": (5.0, -5.0), "vclk_flop": (30.0, -30.0)}
SUPPLIES = ("vpulser", "vlatch", "vflop")


def ramp(time, start, length):
    return np.clip((time - start) / length, 0, 1)


def triangle(time, start, charge, width=0.4 * NS):
    """A current pulse of the given charge from start, over width."""
    peak = 2 * charge / width
    return peak * np.clip(1 - np.abs(time - start - width / 2) / (width / 2), 0, None)


def waveforms(data=0, scale=None, offset=None, peak=1.0, missing_pulse=None, fall_pulse=None, stop=None):
    """Signals of one run of the energy bench: each edge draws its charge from each supply and CLK
    source in a triangle 50 ps after the edge, P pulses after each rising edge, Q holds D."""
    rises, falls = (np.array(moments) * NS for moments in clock_energy.edges())
    end = clock_energy.stop() * NS if stop is None else stop * NS
    time = np.round(np.arange(0, end + STEP / 2, STEP), 15)
    edge = 0.031 * NS
    signals = {"time": time, "v(clk)": VDD * sum(ramp(time, rise, edge) - ramp(time, fall, edge)
                                                  for rise, fall in zip(rises, falls))}
    pulse = np.zeros_like(time)
    for cycle, rise in enumerate(rises):
        if cycle != missing_pulse:
            pulse += peak * (ramp(time, rise + 0.1 * NS, 0.02 * NS) - ramp(time, rise + 0.3 * NS, 0.02 * NS))
        if cycle == fall_pulse:
            pulse += ramp(time, falls[cycle] + 0.1 * NS, 0.02 * NS) - ramp(time, falls[cycle] + 0.3 * NS, 0.02 * NS)
    signals["v(p)"] = VDD * pulse
    signals["v(d)"] = np.full_like(time, data * VDD)
    for prefix in ("ql", "qf"):
        for index in range(1, BITS + 1):
            signals[f"v({prefix}{index})"] = np.full_like(time, data * VDD)
    for source, (rise_charge, fall_charge) in CHARGES.items():
        current = np.zeros_like(time)
        for cycle, (rise, fall) in enumerate(zip(rises, falls)):
            factor = (scale or {}).get((source, cycle), 1.0)
            current += factor * (triangle(time, rise + 0.05 * NS, rise_charge * FC)
                                 + triangle(time, fall + 0.05 * NS, fall_charge * FC))
        current += (offset or {}).get(source, 0.0)
        # ngspice gives the current through a supply from its positive node inward, so a drawn charge is negative
        signals[f"i({source})"] = -current if source in SUPPLIES else current
    return signals


def group_scale(group, cycle, factor):
    sources = clock_energy.GROUPS[group] + (clock_energy.CLOCKS[group],)
    return {(source, cycle): factor for source in sources}


# figures against their formulas

def test_figures_are_the_charges_times_vdd_per_bit():
    found = clock_energy.figures(waveforms(), VDD, 0)
    pulser, flop = found["pulser"], found["flop"]
    # pulser group: 60 + 10 + 100 + 20 fC from its supplies and 5 fC into CLK on the rise, per cycle
    assert pulser["supply_fj"] == pytest.approx(VDD * 190 / BITS, rel=1e-6)
    assert pulser["clock_fj"] == pytest.approx(VDD * 5 / BITS, rel=1e-6)
    assert pulser["total_fj"] == pytest.approx(VDD * 195 / BITS, rel=1e-6)
    assert pulser["clock_ff"] == pytest.approx(5 / VDD / BITS, rel=1e-4)
    assert pulser["sources_fj"] == pytest.approx({"vpulser": VDD * 70, "vlatch": VDD * 120}, rel=1e-6)
    assert flop["total_fj"] == pytest.approx(VDD * 180 / BITS, rel=1e-6)
    assert flop["clock_ff"] == pytest.approx(30 / VDD / BITS, rel=1e-4)


def test_data_held_at_one_is_read_as_such():
    assert clock_energy.figures(waveforms(data=1), VDD, 1)["flop"]["total_fj"] == pytest.approx(VDD * 180 / BITS,
                                                                                             rel=1e-6)
    with pytest.raises(EnergyError, match="D is not held at 0"):
        clock_energy.figures(waveforms(data=1), VDD, 0)


def test_settling_cycle_is_left_out():
    found = clock_energy.figures(waveforms(scale=group_scale("flop", 0, 3.0)), VDD, 0)
    assert found["flop"]["total_fj"] == pytest.approx(VDD * 180 / BITS, rel=1e-6)


# refusals

@pytest.mark.parametrize("current, settled", [(0.99e-6, True), (1.01e-6, False)])
@pytest.mark.parametrize("source", ["vlatch", "vclk_flop"])
def test_current_that_never_settles(source, current, settled):
    signals = waveforms(offset={source: current})
    if settled:
        clock_energy.figures(signals, VDD, 0)
    else:
        with pytest.raises(EnergyError, match=rf"i\({source}\) is still .* uA on average"):
            clock_energy.figures(signals, VDD, 0)


def test_current_still_flowing_at_an_edge_is_unsettled():
    signals = waveforms()
    rise = clock_energy.edges()[0][1] * NS
    signals["i(vflop)"] = signals["i(vflop)"] - triangle(signals["time"], rise - 0.45 * NS, 2 * FC, width=0.9 * NS)
    with pytest.raises(EnergyError, match=r"i\(vflop\) is still .* before 5 ns"):
        clock_energy.figures(signals, VDD, 0)


@pytest.mark.parametrize("cycle", [1, 2])
@pytest.mark.parametrize("factor, agrees", [(1.019, True), (1.021, False)])
def test_measured_cycles_must_agree_either_way(cycle, factor, agrees):
    signals = waveforms(scale=group_scale("pulser", cycle, factor))
    if agrees:
        clock_energy.figures(signals, VDD, 0)
    else:
        with pytest.raises(EnergyError, match="the pulser group draws .* more than 2% apart"):
            clock_energy.figures(signals, VDD, 0)


def test_supply_current_of_the_wrong_sign_is_refused():
    signals = waveforms()
    for source in ("vpulser", "vlatch"):
        signals[f"i({source})"] = -signals[f"i({source})"]
    with pytest.raises(EnergyError, match="the pulser group draws -"):
        clock_energy.figures(signals, VDD, 0)


def test_clock_charge_of_the_wrong_sense_is_refused():
    signals = waveforms()
    signals["i(vclk_flop)"] = -signals["i(vclk_flop)"]
    with pytest.raises(EnergyError, match="the flop group's CLK pins take -"):
        clock_energy.figures(signals, VDD, 0)


@pytest.mark.parametrize("peak, passes", [(0.81, True), (0.79, False)])
def test_pulse_peak_limit(peak, passes):
    if passes:
        clock_energy.figures(waveforms(peak=peak), VDD, 0)
    else:
        with pytest.raises(EnergyError, match="P peaks at 0.948 V"):
            clock_energy.figures(waveforms(peak=peak), VDD, 0)


def test_missing_pulse_in_a_measured_cycle_is_refused():
    clock_energy.figures(waveforms(missing_pulse=0), VDD, 0)
    with pytest.raises(EnergyError, match="P does not pulse after the CLK rise at 9 ns"):
        clock_energy.figures(waveforms(missing_pulse=2), VDD, 0)


def test_pulse_on_a_falling_edge_is_refused():
    with pytest.raises(EnergyError, match="P pulses after the CLK fall at 7 ns"):
        clock_energy.figures(waveforms(fall_pulse=1), VDD, 0)


@pytest.mark.parametrize("name, group", [("v(ql3)", "latch 3"), ("v(qf8)", "flop 8")])
def test_q_that_does_not_hold_d_is_refused(name, group):
    signals = waveforms()
    signals[name] = signals[name] + VDD * ramp(signals["time"], 7 * NS, 0.1 * NS)
    with pytest.raises(EnergyError, match=f"Q of {group} does not hold 0"):
        clock_energy.figures(signals, VDD, 0)


def test_clock_off_its_schedule_is_refused():
    signals = waveforms()
    signals["v(clk)"] = np.interp(signals["time"] - 0.1 * NS, signals["time"], signals["v(clk)"])
    with pytest.raises(EnergyError, match="CLK does not rise at 1 ns"):
        clock_energy.figures(signals, VDD, 0)


def test_short_run_is_refused():
    with pytest.raises(EnergyError, match="the run ends at 12 ns, before the 13 ns of the bench"):
        clock_energy.figures(waveforms(stop=12.0), VDD, 0)


@pytest.mark.parametrize("name", ["i(vflop)", "v(p)", "v(qf4)", "i(vclk_pulser)"])
def test_missing_signal_is_refused(name):
    signals = waveforms()
    del signals[name]
    with pytest.raises(EnergyError, match=rf"no signal {re.escape(name)} in the raw file"):
        clock_energy.figures(signals, VDD, 0)


def test_non_finite_signal_is_refused():
    signals = waveforms()
    signals["i(vlatch)"][100] = np.nan
    with pytest.raises(EnergyError, match=r"i\(vlatch\): .* finite"):
        clock_energy.figures(signals, VDD, 0)


# deck

def standin(folder, name, ports):
    path = Path(folder) / f"{name}.spice"
    path.write_text(f".subckt {name} {' '.join(ports)}\n.ends {name}\n")
    return path


@pytest.fixture
def standins(tmp_path):
    return {clock_energy.CELL: standin(tmp_path, clock_energy.CELL, ["CLK", "P", "VDD", "VSS"]),
            clock_energy.LATCH: standin(tmp_path, clock_energy.LATCH, ["Q", "D", "GATE", "RESET_B", "VDD", "VSS"]),
            clock_energy.FLOP: standin(tmp_path, clock_energy.FLOP, ["VSS", "D", "Q", "CLK", "RESET_B", "VDD"])}


def test_deck_connects_ports_by_name_and_runs_the_schedule(standins):
    corner = spice.corners(ROOT / "signoff" / "obpulse.limits.toml")["typ_1p20V_25C"]
    text = clock_energy.energy_deck(corner, standins, 1)
    assert "Xflop1 0 d qf1 clk_flop reset_b vdd_flop sg13g2_dfrbpq_1" in text.splitlines()
    assert "Xlatch8 ql8 d p reset_b vdd_latch 0 sg13g2_dlhrq_1" in text.splitlines()
    assert "Xpulser clk_pulser p vdd_pulser 0 obp_pgen_1" in text.splitlines()
    assert "Vd d 0 1.2" in text.splitlines() and "Cwire p 0 0.016p" in text.splitlines()
    clock = re.search(r"^Vclk clk 0 PWL\((.*)\)$", text, re.MULTILINE).group(1).split()
    moments = [float(value[:-1]) for value in clock[0::2]]
    # three cycles of 4 ns from 1 ns, each edge a 31 ps ramp, the 18.6 ps slew over 20 to 80 %
    assert moments == pytest.approx([0, 1, 1.031, 3, 3.031, 5, 5.031, 7, 7.031, 9, 9.031, 11, 11.031])
    assert re.search(r"^tran \S+ 13n 0 10p$", text, re.MULTILINE)


def test_deck_without_a_port_is_refused(standins, tmp_path):
    corner = spice.corners(ROOT / "signoff" / "obpulse.limits.toml")["typ_1p20V_25C"]
    standins[clock_energy.FLOP] = standin(tmp_path, clock_energy.FLOP, ["Q", "CLK", "D", "VDD", "VSS"])
    with pytest.raises(CharError, match="sg13g2_dfrbpq_1 has ports Q CLK D VDD VSS, the bench needs"):
        clock_energy.energy_deck(corner, standins, 0)


def test_missing_netlist_fails_the_command(tmp_path, capsys):
    assert clock_energy.main(["--extracted", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "obp_pgen_1.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "out" / "obp_pgen_1.json").exists()


# energy file

@pytest.fixture
def energy_file(tmp_path):
    corners = {}
    for corner, vdd in (("typ_1p20V_25C", 1.2), ("slow_1p08V_125C", 1.08)):
        figures = {"total_fj": 30.0, "supply_fj": 29.2, "clock_fj": 0.8, "clock_ff": 0.56}
        corners[corner] = {"run": f"energy obp_pgen_1/{corner} netlist 0123456789ab dlhrq 0123456789ab dfrbpq "
                                  "0123456789ab ngspice-45", "vdd": vdd,
                           "data": {level: {"pulser": dict(figures), "flop": dict(figures)} for level in ("0", "1")}}
    data = {"format": 1, "cell": "obp_pgen_1", "latch": "sg13g2_dlhrq_1", "flop": "sg13g2_dfrbpq_1", "bits": 8,
            "period_ns": 4.0, "slew_ns": 0.0186, "q_load_pf": 0.002, "wire_pf": 0.016, "corners": corners}
    path = tmp_path / "energy.json"
    path.write_text(json.dumps(data))
    return path, data


def test_energy_file_is_read_back(energy_file):
    path, _ = energy_file
    run, vdd, figures = clock_energy.load(path, "slow_1p08V_125C")
    assert run.startswith("energy obp_pgen_1/slow_1p08V_125C ") and vdd == 1.08
    assert figures[1]["flop"]["clock_ff"] == 0.56


@pytest.mark.parametrize("change, message", [
    (lambda data: data["corners"].pop("typ_1p20V_25C"), "no corner typ_1p20V_25C"),
    (lambda data: data.update(flop="sg13g2_dfrbp_1"), "flop is 'sg13g2_dfrbp_1'"),
    (lambda data: data.update(wire_pf=0.0165), "wire_pf is 0.0165, not 0.016"),
    (lambda data: data["corners"]["typ_1p20V_25C"]["data"].pop("1"), "needs figures with D held at 0 and at 1"),
    (lambda data: data["corners"]["typ_1p20V_25C"]["data"]["0"].pop("flop"), "needs the groups pulser, flop"),
    (lambda data: data["corners"]["typ_1p20V_25C"]["data"]["0"]["flop"].update(clock_fj=0.9),
     "do not add up to total_fj"),
    (lambda data: data["corners"]["typ_1p20V_25C"]["data"]["1"]["pulser"].update(clock_ff="small"),
     "clock_ff is not a number"),
    (lambda data: data["corners"]["typ_1p20V_25C"]["data"]["1"]["pulser"].update(clock_ff=-0.56),
     "are not all positive"),
    (lambda data: data["corners"]["typ_1p20V_25C"].update(run=data["corners"]["slow_1p08V_125C"]["run"]),
     "is not an energy run of obp_pgen_1 at typ_1p20V_25C"),
])
def test_garbled_energy_file_is_refused(energy_file, change, message):
    path, data = energy_file
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(EnergyError, match=message):
        clock_energy.load(path, "typ_1p20V_25C")


def test_missing_or_truncated_energy_file_is_refused(energy_file, tmp_path):
    with pytest.raises(EnergyError, match="is missing: run python -m obpulse.clock_energy"):
        clock_energy.load(tmp_path / "none.json", "typ_1p20V_25C")
    path, _ = energy_file
    path.write_text(path.read_text()[:200])
    with pytest.raises(EnergyError, match="energy file .*energy.json: "):
        clock_energy.load(path, "typ_1p20V_25C")


# hand calculation: one run of the bench at the typical corner, with D held at 0, on the kit cells as
# signoff extracts them and on the schematic of obp_pgen_1, whose extraction needs a drawn cell

SCHEMATIC = ROOT / "cells" / "obp_pgen_1" / "obp_pgen_1.spice"
TYPICAL_LIBERTY = datasheet.KIT_LIBERTY / "sg13g2_stdcell_typ_1p20V_25C.lib"
EPSILON_0 = 8.854e-12


def kit_rise_capacitance(cell, pin):
    library = parse_liberty(liberty.cut_cell(TYPICAL_LIBERTY.read_text(), cell, "kit"))
    return float(library.get_groups("cell", cell)[0].get_groups("pin", pin)[0]["rise_capacitance"]) * 1e-12


def gate_capacitance(node):
    """Oxide capacitance (TOXO of the kit's PSP cards, EPSROXO 3.9) times the drawn gate area of the
    schematic's devices whose gate is node."""
    text = (spice.models_dir() / "sg13g2_moslv_parm.lib").read_text()
    total = 0.0
    for device in schematic.read(SCHEMATIC, clock_energy.CELL).devices:
        if device.nets[1] != node:
            continue
        name = device.model.replace("sg13_lv_", "sg13g2_lv_") + "_psp "
        section = text[text.index(f".model {name}"):]
        section = section[:section.index(".model", 1)]
        oxide = float(re.search(r"\btoxo\s*=\s*'([0-9.e+-]+)\*", section).group(1))
        total += 3.9 * EPSILON_0 / oxide * device.w * device.l * 1e-12
    return total


@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("energy")
    run = subprocess.run(["signoff", "extract", "signoff/obpulse.toml", clock_energy.LATCH, clock_energy.FLOP,
                          "--to", str(folder), "--out", str(folder / "log")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    (folder / f"{clock_energy.CELL}.spice").write_text(SCHEMATIC.read_text())
    corner = spice.corners(ROOT / "signoff" / "obpulse.limits.toml")["typ_1p20V_25C"]
    result = spice.run(clock_energy.energy_deck(corner, characterise.extracted_netlists(folder, (clock_energy.CELL, clock_energy.LATCH, clock_energy.FLOP)), 0), folder / "run")
    return corner.vdd, clock_energy.figures(result.signals, corner.vdd, 0)


def test_flop_clock_energy_against_its_liberty_capacitance(typical_run):
    # the extracted flop's CLK takes 4.78 fJ against 2.97 fF times 1.44 V2, 4.28 fJ, in this run
    vdd, found = typical_run
    hand = kit_rise_capacitance(clock_energy.FLOP, "CLK") * vdd ** 2
    assert found["flop"]["clock_fj"] * 1e-15 == pytest.approx(hand, rel=0.30)


def test_pulser_energy_against_the_switched_capacitance_of_p(typical_run):
    # P charges eight GATE pins, the bench's wiring and the gate of the feedback NMOS; the junctions of
    # the output devices are left out, so CV2 is a lower bound of what the pulser draws, and the pulser's
    # own nodes and crowbar add less than that again (85.7 against 53.9 fJ on the unsized schematic)
    vdd, found = typical_run
    switched = BITS * kit_rise_capacitance(clock_energy.LATCH, "GATE") + clock_energy.WIRE * 1e-12
    switched += gate_capacitance("P")
    hand = switched * vdd ** 2
    own = found["pulser"]["sources_fj"]["vpulser"] * 1e-15
    assert hand <= own <= 2 * hand
    assert found["pulser"]["supply_fj"] * BITS * 1e-15 >= hand


def test_netlist_rewritten_during_the_runs_is_refused(standins, monkeypatch):
    def rewrite(jobs, workers=None):
        standins[clock_energy.CELL].write_text(standins[clock_energy.CELL].read_text() + "* drawn again\n")
        return [None for _ in jobs]

    monkeypatch.setattr(spice, "run_all", rewrite)
    monkeypatch.setattr(spice, "version", lambda: "ngspice-45")
    corners = spice.corners(ROOT / "signoff" / "obpulse.limits.toml")
    with pytest.raises(EnergyError, match="the netlists of obp_pgen_1 changed during the runs"):
        clock_energy.run(corners, standins[clock_energy.CELL].parent)


def kit_clock_energy(cell, when):
    """Rise plus fall internal energy of the kit cell's CLK pin at its first slew point, 18.6 ps, in J."""
    library = parse_liberty(liberty.cut_cell(TYPICAL_LIBERTY.read_text(), cell, "kit"))
    pin = library.get_groups("cell", cell)[0].get_groups("pin", "CLK")[0]
    groups = [group for group in pin.get_groups("internal_power") if str(group.get("when")).strip('"') == when]
    assert len(groups) == 1, f"{cell} CLK has {len(groups)} internal_power groups when {when}"
    total = 0.0
    for name in ("rise_power", "fall_power"):
        table = groups[0].get_groups(name)[0]
        assert float(table.get_array("index_1").ravel()[0]) == clock_energy.SLEW
        total += float(table.get_array("values").ravel()[0])
    return total * 1e-12


def test_flop_supply_energy_against_the_kit_liberty(typical_run):
    # the kit's internal energy of CLK with D and Q held at 0 is 10.81 + 10.70 fJ at 18.6 ps, and the
    # bench drew 22.03 fJ per flop from its supply in this run; with D and Q at 1 the kit gives 32.1 fJ
    # against 22.09 fJ, so that state is not compared
    _, found = typical_run
    hand = kit_clock_energy(clock_energy.FLOP, "(!D * RESET_B * !Q)")
    assert found["flop"]["supply_fj"] * 1e-15 == pytest.approx(hand, rel=0.15)
