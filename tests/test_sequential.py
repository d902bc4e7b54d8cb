import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from obpulse import characterise as char
from obpulse import liberty, sequential as seq
from obpulse.characterise import Cell, CharError
from obpulse.measure import MeasureError
from obpulse.sequential import Outcome, Run, Sweep
from obpulse.spice import Corner, Result

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
KIT_FLOP = "sg13g2_dfrbpq_1"
KIT_LIBERTY = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
FLOP = Cell(KIT_FLOP, ("CLK", "D", "RESET_B"), ("Q",), {"Q": "IQ"},
            ff={"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"})


def test_flop_finds_data_pins_and_their_side_levels():
    found = seq.flop(FLOP)
    assert found.clock == "CLK" and found.clear == ("RESET_B", 0) and found.preset is None
    assert found.data == {"D": ((), 1)}
    scan = Cell("s", ("CLK", "D", "SCD", "SCE"), ("Q",), {"Q": "IQ"},
                ff={"clocked_on": "CLK", "next_state": "(SCE&SCD)|(!SCE&D)"})
    data = seq.flop(scan).data
    assert data["D"] == ((("SCD", 0), ("SCE", 0)), 1)
    assert data["SCD"] == ((("D", 0), ("SCE", 1)), 1)
    assert data["SCE"] == ((("D", 0), ("SCD", 1)), 1)


@pytest.mark.parametrize("ff, message", [
    ({"clocked_on": "CLK", "next_state": "D&IQ"}, "stored state"),
    ({"clocked_on": "CLK", "next_state": "D", "clear": "RESET_B&D"}, "one input pin"),
    ({"clocked_on": "CLK&D", "next_state": "D"}, "clocked_on"),
])
def test_flop_refuses_what_it_cannot_drive(ff, message):
    with pytest.raises(CharError, match=message):
        seq.flop(Cell("f", ("CLK", "D", "RESET_B"), ("Q",), {"Q": "IQ"}, ff=ff))


def test_flop_needs_an_output_that_follows_the_state():
    with pytest.raises(CharError, match="no output follows"):
        seq.flop(Cell("f", ("CLK", "D"), ("Q",), {"Q": "D"}, ff={"clocked_on": "CLK", "next_state": "D"}))


def test_wave_places_edges_by_their_middle_and_refuses_overlap():
    wave = seq.Wave(0)
    wave.to(1, 2.0, 0.06)
    assert wave.points == [(0.0, 0), (pytest.approx(1.95), 0), (pytest.approx(2.05), 1)]
    wave.to(1, 3.0, 0.06)
    assert len(wave.points) == 3
    with pytest.raises(CharError, match="overlaps"):
        wave.to(0, 2.08, 0.06)
    assert wave.source(1.2).startswith("PWL(0n 0 1.95n 0 2.05n 1.2")


@pytest.mark.parametrize("slews", [(0.0186, 0.0186), (0.6408, 0.3294), (0.0186, 0.3294)])
def test_every_offset_of_every_sweep_can_be_drawn(slews):
    data_slew, clock_slew = slews
    flop = seq.flop(FLOP)
    for build in (seq.capture, seq.hold):
        run = Run(FLOP, flop, 1.2, slew=max(slews))
        for offset in seq.OFFSETS:
            build(run, 1, clock_slew, data_slew, offset)
            build(run, 0, clock_slew, data_slew, offset)
        assert [trial.edge for trial in run.trials[:2]] == ["rise", "fall"]
    for build in (seq.recovery, seq.removal):
        run = Run(FLOP, flop, 1.2, slew=max(slews))
        for offset in seq.OFFSETS:
            build(run, clock_slew, data_slew, offset)
    for build in (seq.width_high, seq.width_low):
        run = Run(FLOP, flop, 1.2)
        for width in seq.WIDTHS:
            build(run, 1, width)
    run = Run(FLOP, flop, 1.2)
    for width in seq.WIDTHS:
        seq.width_control(run, width)


def test_capture_puts_the_data_edge_before_the_clock_edge():
    run = Run(FLOP, seq.flop(FLOP), 1.2)
    seq.capture(run, 1, 0.0186, 0.0186, offset=0.15)
    trial = run.trials[0]
    data = run.waves["D"].points
    middle = (data[-2][0] + data[-1][0]) / 2
    assert data[-1][1] == 1 and trial.at - middle == pytest.approx(0.15)
    assert trial.edge == "rise" and trial.reference == "CLK" and trial.end == run.window


def synthetic(run, delay, top=1.0, trial_index=0):
    trial = run.trials[trial_index]
    t = np.linspace(0, run.end(), 200001)
    clock = np.clip((t - trial.at) / 0.031 + 0.5, 0, 1) * 1.2
    level = np.clip((t - trial.at - delay) / 0.02 + 0.5, 0, 1)
    output = (level if trial.edge == "rise" else 1 - level) * 1.2 * top
    return Result(None, "tran", {"time": t * 1e-9, "v(clk)": clock, "v(q)": output, "v(reset_b)": clock})


def test_outcomes_read_delay_and_refuse_an_unsettled_output():
    run = Run(FLOP, seq.flop(FLOP), 1.2)
    seq.capture(run, 1, 0.0186, 0.0186)
    outcome = seq.outcomes(run, synthetic(run, 0.14))[0]
    assert outcome.delay == pytest.approx(0.14, abs=1e-4)
    assert outcome.slew == pytest.approx(0.012, abs=1e-4)
    assert seq.outcomes(run, synthetic(run, 0.14, top=0.85))[0].delay == math.inf


def test_limit_reads_the_pushout_in_either_order():
    offsets = [0.3, 0.2, 0.1, 0.0]
    delays = [0.100, 0.102, 0.108, 0.130]
    expected = 0.1 - 0.1 * 2 / 22
    assert seq.limit(offsets, delays) == pytest.approx(expected)
    assert seq.limit(offsets[::-1], delays[::-1]) == pytest.approx(expected)
    with pytest.raises(MeasureError, match="safest point"):
        seq.limit(offsets, [math.inf] * 4)


def test_limit_of_a_steady_output():
    assert seq.limit([0.2, 0.1, 0.0], None, [0.0, 0.06, 0.30], 1.2) == pytest.approx(0.1 - 0.1 * 0.06 / 0.24)


def test_bracket_and_finer():
    values = [0.1, 0.1, 0.5, 0.9]
    assert seq.bracket([0.3, 0.2, 0.1, 0.0], values, lambda value: value > 0.4) == (0.2, 0.1)
    assert seq.bracket([0.0, 0.1, 0.2, 0.3], values[::-1], lambda value: value > 0.4) == (0.2, 0.1)
    with pytest.raises(MeasureError, match="no point"):
        seq.bracket([0.3, 0.2], [0.1, 0.1], lambda value: value > 0.4)
    assert seq.finer(0.2, 0.1, 4) == pytest.approx([0.18, 0.16, 0.14, 0.12])


def test_settle_takes_the_safe_end_of_an_abrupt_failure_only_below_the_resolution():
    sweep = Sweep("case", None, [], 0.0186)
    sweep.points = {0.2: Outcome(0.100), 0.1005: Outcome(0.101), 0.1: Outcome(math.inf)}
    assert seq.settle(sweep, 1.2) == (0.1005, None)
    sweep.points = {0.2: Outcome(0.100), 0.102: Outcome(0.101), 0.1: Outcome(math.inf)}
    value, (offsets, reason) = seq.settle(sweep, 1.2)
    assert value is None and min(offsets) > 0.1 and max(offsets) < 0.102 and "too coarse" in str(reason)


def test_worst_width_in_both_orders():
    assert seq.worst([0.064, 0.080]) == 0.080
    assert seq.worst([0.080, 0.064]) == 0.080
    with pytest.raises(MeasureError):
        seq.worst([0.080, math.inf])
    with pytest.raises(MeasureError):
        seq.worst([])


def test_arc_senses_of_clear_and_preset():
    characteriser = seq.SequentialCharacteriser.__new__(seq.SequentialCharacteriser)
    characteriser.flop = seq.flop(FLOP)
    arcs = {(arc.pin, arc.kind): arc.sense for arc in characteriser.arcs()}
    assert arcs == {("Q", "rising_edge"): "non_unate", ("Q", "clear"): "positive_unate"}
    preset = Cell("p", ("CLK", "D", "SET_B"), ("Q", "QN"), {"Q": "IQ", "QN": "IQN"},
                  ff={"clocked_on": "CLK", "next_state": "D", "preset": "!SET_B"})
    characteriser.flop = seq.flop(preset)
    arcs = {(arc.pin, arc.kind): arc.sense for arc in characteriser.arcs()}
    assert arcs[("Q", "preset")] == "negative_unate" and arcs[("QN", "preset")] == "positive_unate"


# the kit's flop, extracted and characterised at one point of each kind

@pytest.fixture(scope="module")
def kit_flop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop")
    done = subprocess.run(["signoff", "extract", "signoff/obpulse.toml", KIT_FLOP, "--to", str(folder),
                           "--out", str(folder / "log")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return seq.SequentialCharacteriser(FLOP, TYPICAL, folder / f"{KIT_FLOP}.spice", folder / "char")


@pytest.fixture(scope="module")
def kit_library():
    return liberty.read_library(KIT_LIBERTY)


def kit_value(library, pin, timing_type, table):
    for group in library.get_group("cell", KIT_FLOP).get_group("pin", pin).get_groups("timing"):
        if group["timing_type"] == timing_type:
            return float(group.get_groups(table)[0].get_array("values").flatten()[0])
    raise KeyError(timing_type)


def test_kit_flop_clock_to_output(kit_flop, kit_library):
    arc = kit_flop.arcs()[0]
    figures = kit_flop.points([char.Point(arc, (), 0.0186, 0.001)], {})
    found = next(iter(figures.values()))
    for table in ("cell_rise", "cell_fall"):
        assert found[table] == pytest.approx(kit_value(kit_library, "Q", "rising_edge", table), rel=0.20)


def test_kit_flop_leakage(kit_flop, kit_library):
    found = kit_flop.leakage()
    kit = {group["when"].value if hasattr(group["when"], "value") else str(group["when"]).strip('"'):
           float(group["value"]) for group in kit_library.get_group("cell", KIT_FLOP).get_groups("leakage_power")}
    assert set(found) == set(kit)
    for state, value in found.items():
        assert value == pytest.approx(kit[state], rel=0.20)


def test_kit_flop_constraints_at_one_point(kit_flop, kit_library, monkeypatch):
    monkeypatch.setattr(seq, "DATA_SLEWS", (0.0186,))
    monkeypatch.setattr(seq, "CLOCK_SLEWS", (0.0186,))
    sweeps = {sweep.name: sweep.value for sweep in kit_flop.sweeps(kit_flop.constraint_sweeps())}
    pairs = [
        ("setup_D_rise_0.0186_0.0186", kit_value(kit_library, "D", "setup_rising", "rise_constraint")),
        ("setup_D_fall_0.0186_0.0186", kit_value(kit_library, "D", "setup_rising", "fall_constraint")),
        ("hold_D_rise_0.0186_0.0186", kit_value(kit_library, "D", "hold_rising", "rise_constraint")),
        ("hold_D_fall_0.0186_0.0186", kit_value(kit_library, "D", "hold_rising", "fall_constraint")),
        ("recovery_RESET_B_0.0186_0.0186", kit_value(kit_library, "RESET_B", "recovery_rising", "rise_constraint")),
        ("removal_RESET_B_0.0186_0.0186", kit_value(kit_library, "RESET_B", "removal_rising", "rise_constraint")),
        ("width_control", kit_value(kit_library, "RESET_B", "min_pulse_width", "fall_constraint")),
    ]
    pairs.append((max(sweeps["width_high_0"], sweeps["width_high_1"]),
                  kit_value(kit_library, "CLK", "min_pulse_width", "rise_constraint")))
    pairs.append((max(sweeps["width_low_0"], sweeps["width_low_1"]),
                  kit_value(kit_library, "CLK", "min_pulse_width", "fall_constraint")))
    for name, kit in pairs:
        ours = sweeps[name] if isinstance(name, str) else name
        # the kit's own criterion is not published, so only sign and size are held to it
        assert abs(ours - kit) <= 0.5 * abs(kit) + 0.020, (name, ours, kit)
