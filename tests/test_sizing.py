import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from obpulse import build, lef, measure, pcell_grid, schematic, sizing, spice, window
from obpulse.spice import SpiceError

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "sizing"
DELAY_CELL = REPO / "cells" / "obp_dly_1"


@pytest.fixture
def delay_setup():
    return sizing.load_setup(DELAY_CELL / "sizing.toml", "obp_dly_1")


@pytest.fixture
def delay_circuit():
    return schematic.read(DELAY_CELL / "obp_dly_1.spice", "obp_dly_1")


def random_vectors(setup, count, seed=7):
    rng = np.random.default_rng(seed)
    return [np.array([rng.uniform(low, high) for low, high in sizing.bounds(setup)]) for _ in range(count)]


# decoding

def test_decoded_sizes_are_on_the_grid_and_inside_the_bounds(delay_setup, delay_circuit):
    ranges = {(v.device, v.quantity): (v.low, v.high) for v in delay_setup.variables}
    for vector in random_vectors(delay_setup, 200) + [np.array([low for low, _ in sizing.bounds(delay_setup)]),
                                                        np.array([high for _, high in sizing.bounds(delay_setup)])]:
        sizes = sizing.decode(delay_setup, delay_circuit, vector)
        for device in delay_circuit.devices:
            w, l, ng = sizes[device.name]
            assert pcell_grid.problems(w, l, ng) == []
            if (device.name, "w") in ranges:
                assert w / ng <= delay_setup.finger + 1e-9
                assert ng == 1 or w / (ng - 1) > delay_setup.finger
            for quantity, value in (("w", w), ("l", l)):
                low, high = ranges.get((device.name, quantity), (value, value))
                assert low - 1e-9 <= value <= high + 1e-9


def test_unsized_devices_keep_the_schematic_sizes(delay_setup, delay_circuit):
    sizes = sizing.decode(delay_setup, delay_circuit, random_vectors(delay_setup, 1)[0])
    assert sizes["MPI"] == (1.12, 0.13, 1)
    assert sizes["MNO"] == (0.74, 0.13, 1)


def test_decoded_sizes_read_back_from_the_pcell(delay_setup, delay_circuit, tmp_path):
    requests = []
    for vector in random_vectors(delay_setup, 6, seed=11):
        for name, (w, l, ng) in sizing.decode(delay_setup, delay_circuit, vector).items():
            kind = "pmos" if name.startswith("MP") else "nmos"
            requests.append({"kind": kind, "w": w, "l": l, "ng": ng})
    requests += [{"kind": "nmos", "w": 0.52, "l": 0.135, "ng": 2}, {"kind": "pmos", "w": 0.9, "l": 0.13, "ng": 3}]
    drawn = build.draw_devices(requests, tmp_path)
    for request, found in zip(requests, drawn):
        assert "error" not in found, found
        assert len(found["gates"]) == request["ng"]
        for length, width in found["gates"]:
            assert length == pytest.approx(request["l"], abs=1e-6)
            assert width == pytest.approx(request["w"] / request["ng"], abs=1e-6)
        pads = found["pads"]
        drain = [sum(p[k] for p in pads[0::2]) for k in (0, 1)]
        source = [sum(p[k] for p in pads[1::2]) for k in (0, 1)]
        ad, as_, pd, ps = pcell_grid.diffusion(request["w"], request["ng"])
        assert (ad, pd) == pytest.approx(tuple(drain), abs=1e-6)
        assert (as_, ps) == pytest.approx(tuple(source), abs=1e-6)


EVEN_FINGERS = [("nmos", 0.36, 2), ("pmos", 0.76, 4), ("pmos", 2.8, 4), ("nmos", 1.4, 4), ("nmos", 0.8, 2)]


def test_even_finger_counts_put_the_drain_on_both_end_pads(tmp_path):
    requests = [{"kind": kind, "w": w, "l": 0.13, "ng": ng} for kind, w, ng in EVEN_FINGERS]
    for request, found in zip(requests, build.draw_devices(requests, tmp_path)):
        pads = found["pads"]
        ends = [pads[0][k] + pads[-1][k] + sum(p[k] for p in pads[2:-1:2]) for k in (0, 1)]
        inner = [sum(p[k] for p in pads[1::2]) for k in (0, 1)]
        ad, as_, pd, ps = pcell_grid.diffusion(request["w"], request["ng"])
        assert (ad, pd) == pytest.approx(tuple(ends), rel=0.01)
        assert (as_, ps) == pytest.approx(tuple(inner), rel=0.01)
        assert ad > as_ and pd > ps


# candidate netlist

def test_netlist_puts_bulks_on_their_own_ports(delay_setup, delay_circuit):
    sizes = sizing.decode(delay_setup, delay_circuit, random_vectors(delay_setup, 1)[0])
    text = sizing.netlist(delay_circuit, sizes, "obp_dly_1_sizing")
    assert text.startswith(".subckt obp_dly_1_sizing A X VDD VSS NW SUB")
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == sum(ng for _, _, ng in sizes.values())
    for words in lines:
        assert words[4] == ("NW" if words[5].endswith("pmos") else "SUB")
        assert any(word.startswith("ad=") for word in words) and any(word.startswith("ps=") for word in words)


def test_netlist_refuses_a_bulk_off_its_rail(tmp_path):
    path = tmp_path / "odd.spice"
    path.write_text(".subckt odd A X VDD VSS\nXMN X A VSS X sg13_lv_nmos w=0.74u l=0.13u ng=1\n.ends odd\n")
    circuit = schematic.read(path, "odd")
    with pytest.raises(sizing.SizingError, match="bulk on X"):
        sizing.netlist(circuit, {"MN": (0.74, 0.13, 1)}, "odd_sizing")


# setup file

@pytest.mark.parametrize("change, message", [
    (("kind = \"delay\"", "kind = \"oscillator\""), "kind must be"),
    (("seed = 1\n", ""), "no 'seed'"),
    (("l = [0.13, 0.14]", "l = [0.14, 0.13]"), "rising pair"),
    (("target = 0.25", "target = fast"), "sizing.toml"),
    (("sense = \"negative\"", "sense = \"both\""), "sense must be"),
])
def test_garbled_setup_fails(tmp_path, change, message):
    text = (CASES / "sizing.toml").read_text().replace(*change)
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load_setup(path, "obp_case_inv")


def test_missing_setup_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="No such file"):
        sizing.load_setup(tmp_path / "sizing.toml", "obp_case_inv")


# schematic rewrite

def test_rewrite_replaces_sizes_and_note():
    text = (DELAY_CELL / "obp_dly_1.spice").read_text()
    out = sizing.rewrite(text, "obp_dly_1", {"MP1": (0.2, 1.5, 1), "MNF": (0.6, 0.13, 2)}, ["new run", "more"])
    assert "XMP1 po ab VDD VDD sg13_lv_pmos w=0.2u l=1.5u ng=1" in out
    assert "XMNF po y no VSS sg13_lv_nmos w=0.6u l=0.13u ng=2" in out
    assert "* sizes: new run\n* more\n" in out
    assert out.count("* sizes:") == 1


def test_rewrite_renames_a_study_variant(tmp_path):
    text = (DELAY_CELL / "obp_dly_1.spice").read_text()
    out = sizing.rewrite(text, "obp_dly_1", {"MP1": (0.2, 1.5, 1)}, ["variant"], name="obp_dly_d750")
    path = tmp_path / "obp_dly_d750.spice"
    path.write_text(out)
    circuit = schematic.read(path, "obp_dly_d750")
    assert {d.name: (d.w, d.l) for d in circuit.devices}["MP1"] == (0.2, 1.5)
    assert ".ends obp_dly_d750" in out


def test_rewrite_without_a_note_fails():
    text = (DELAY_CELL / "obp_dly_1.spice").read_text().replace("* sizes:", "* widths:")
    with pytest.raises(sizing.SizingError, match="no '\\* sizes:' note"):
        sizing.rewrite(text, "obp_dly_1", {"MP1": (0.2, 1.5, 1)}, ["x"])


def test_rewrite_of_an_unknown_device_fails():
    text = (DELAY_CELL / "obp_dly_1.spice").read_text()
    with pytest.raises(sizing.SizingError, match="no device line for MQ9"):
        sizing.rewrite(text, "obp_dly_1", {"MQ9": (0.2, 1.5, 1)}, ["x"])


# loop

def analytic_loop(evaluated=None):
    def decode(vector):
        return tuple(round(float(x), 2) for x in vector)

    def evaluate(keys):
        if evaluated is not None:
            evaluated.extend(keys)
        return [{"x": np.array(key)} for key in keys]

    def constraints(item):
        x = item["x"]
        return np.array([0.5 - (x[0] + x[1]), 0.0])

    def objective(item):
        x = item["x"]
        return float((x[0] - 0.1) ** 2 + (x[1] - 0.2) ** 2 + 0.5 * x[2] ** 2)

    return sizing.Loop([(0, 1), (0, 1), (-1, 1)], decode, evaluate, constraints, objective,
                       seed=3, population=5, generations=25, width=2)


def test_loop_repeats_with_a_fixed_seed():
    first, second = [], []
    result_a, best_a = analytic_loop(first).run()
    result_b, best_b = analytic_loop(second).run()
    assert np.array_equal(result_a.x, result_b.x)
    assert first == second
    assert result_a.nit == 25
    assert best_a["x"][0] + best_a["x"][1] >= 0.5 - 1e-9
    assert best_a["x"][0] + best_a["x"][1] == pytest.approx(0.5, abs=0.03)


def test_loop_evaluates_a_decoded_candidate_once():
    evaluated = []
    analytic_loop(evaluated).run()
    assert len(evaluated) == len(set(evaluated))


def test_failed_candidates_are_never_best():
    def decode(vector):
        return (round(float(vector[0]), 2),)

    def evaluate(keys):
        # the unconstrained optimum near 0 fails to simulate
        return [{"x": key[0], "failed": key[0] < 0.3} for key in keys]

    loop = sizing.Loop([(0, 1)], decode, evaluate,
                       lambda item: np.array([sizing.FAILED if item["failed"] else 0.0]),
                       lambda item: np.inf if item["failed"] else item["x"],
                       seed=1, population=8, generations=10, width=1)
    _, best = loop.run()
    assert not best["failed"]
    assert best["x"] == pytest.approx(0.3)


# bench and measurement on ngspice

@pytest.fixture
def inverter_sizer(tmp_path):
    setup = sizing.load_setup(CASES / "sizing.toml", "obp_case_inv")
    return sizing.Sizer(setup, CASES / "obp_case_inv.spice", tmp_path / "runs", workers=1)


def test_charge_equals_cv_of_the_load(inverter_sizer):
    sizes = inverter_sizer.decode(np.log([0.74, 0.13]))
    candidate = inverter_sizer.simulate(sizes)
    assert candidate.failure is None
    vdd = inverter_sizer.corner.vdd
    # one rising output edge per input pulse charges the 100 fF load from VDD
    assert candidate.figures["charge_fc"] == pytest.approx(100 * vdd, rel=0.10)
    assert candidate.figures["charge_fc"] > 100 * vdd
    assert candidate.figures["delay_rise_input"] > 0 and candidate.figures["delay_fall_input"] > 0


def test_garbled_result_fails_the_candidate_and_is_counted(inverter_sizer, monkeypatch):
    def garbled(text, folder):
        raw = Path(folder) / "out.raw"
        raw.parent.mkdir(parents=True, exist_ok=True)
        raw.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n\x00")
        spice.read_raw(raw)

    monkeypatch.setattr(spice, "run", garbled)
    keys = [tuple(sorted(inverter_sizer.decode(np.log([0.74, 0.13])).items()))]
    candidate = inverter_sizer.evaluate(keys)[0]
    assert candidate.failure[0] == "ngspice" and "bytes of data" in candidate.failure[1]
    assert inverter_sizer.failures["ngspice"] == 1
    assert candidate.objective() == np.inf
    assert np.all(candidate.constraints(inverter_sizer.setup) >= sizing.FAILED)


def test_missing_signal_fails_the_candidate(inverter_sizer, monkeypatch):
    def missing(text, folder):
        return spice.Result(Path(folder), "tran", {"time": np.linspace(0, 1e-8, 10)})

    monkeypatch.setattr(spice, "run", missing)
    keys = [tuple(sorted(inverter_sizer.decode(np.log([0.74, 0.13])).items()))]
    candidate = inverter_sizer.evaluate(keys)[0]
    assert candidate.failure[0] == "ngspice" and "no signal" in candidate.failure[1]


def test_output_that_never_switches_fails_the_measure(inverter_sizer, monkeypatch):
    time = np.linspace(0, 20e-9, 2001)

    def flat(text, folder):
        signals = {"time": time, "v(a)": np.interp(time * 1e9, [0, 0.5, 0.53, 10], [0, 0, 1.2, 1.2]),
                   "v(x)": np.full_like(time, 1.2), "i(vvdd)": np.zeros_like(time)}
        return spice.Result(Path(folder), "tran", signals)

    monkeypatch.setattr(spice, "run", flat)
    keys = [tuple(sorted(inverter_sizer.decode(np.log([0.74, 0.13])).items()))]
    candidate = inverter_sizer.evaluate(keys)[0]
    assert candidate.failure[0] == "measure"
    assert inverter_sizer.failures["measure"] == 1


def test_report_counts_failures(inverter_sizer, monkeypatch):
    def broken(text, folder):
        raise SpiceError(f"{folder}: ngspice failed: exit status 1")

    monkeypatch.setattr(spice, "run", broken)
    monkeypatch.setattr(spice, "version", lambda: "ngspice-45")
    run = inverter_sizer.run()
    assert inverter_sizer.failures["ngspice"] == run.evaluations > 0
    report = run.report("python -m obpulse.sizing obp_case_inv")
    assert f"| failed simulations | ngspice {run.evaluations} |" in report
    with pytest.raises(sizing.SizingError, match="best candidate failed"):
        run.check()


def test_the_inverter_case_sizes_end_to_end(inverter_sizer, tmp_path):
    run = inverter_sizer.run()
    best = run.check()
    assert best.figures["charge_fc"] == pytest.approx(120, rel=0.10)
    root = tmp_path / "root"
    (root / "cells" / "obp_case_inv").mkdir(parents=True)
    shutil.copy(CASES / "obp_case_inv.spice", root / "cells" / "obp_case_inv")
    schematic_path, report = sizing.write_result(run, "python -m obpulse.sizing obp_case_inv", root=root, area=False)
    circuit = schematic.read(schematic_path, "obp_case_inv")
    assert {d.name: (d.w, d.l, d.ng) for d in circuit.devices}["MN"] == best.sizes["MN"]
    assert "## Figures of the best candidate" in report.read_text()


# layout wiring

WIRED = """* obp_case_inv, extracted
.subckt obp_case_inv A X VDD VSS
X0 X A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 X A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cw0 A VSS 1.2e-16
Cw1 X VSS 3.4e-16
.ends obp_case_inv
"""


def test_wiring_is_read_and_switches_the_devices_to_post_layout(tmp_path):
    path = tmp_path / "obp_case_inv.spice"
    path.write_text(WIRED)
    circuit = schematic.read(CASES / "obp_case_inv.spice", "obp_case_inv")
    capacitors = sizing.wiring(path, circuit)
    assert capacitors == [("Cw0", "A", "VSS", pytest.approx(1.2e-16)), ("Cw1", "X", "VSS", pytest.approx(3.4e-16))]
    text = sizing.netlist(circuit, {"MP": (1.12, 0.13, 1), "MN": (0.74, 0.13, 1)}, "obp_case_inv_sizing", capacitors)
    assert "Cw1 X VSS 3.4e-16" in text
    assert all(line.endswith("pre_layout=0") for line in text.splitlines() if line.startswith("X"))
    bare = sizing.netlist(circuit, {"MP": (1.12, 0.13, 1), "MN": (0.74, 0.13, 1)}, "obp_case_inv_sizing")
    assert "pre_layout" not in bare and "Cw" not in bare


@pytest.mark.parametrize("old, new, message", [
    ("Cw1 X VSS 3.4e-16", "Cw1 X Z 3.4e-16", "on Z"),
    ("Cw1 X VSS 3.4e-16", "Cw1 X VSS", "needs two nets and a value"),
    ("Cw1 X VSS 3.4e-16", "Cw1 X VSS lots", "not a number"),
    ("Cw0 A VSS 1.2e-16\nCw1 X VSS 3.4e-16\n", "", "no wiring capacitors"),
])
def test_garbled_wiring_fails(tmp_path, old, new, message):
    path = tmp_path / "obp_case_inv.spice"
    path.write_text(WIRED.replace(old, new))
    circuit = schematic.read(CASES / "obp_case_inv.spice", "obp_case_inv")
    with pytest.raises(sizing.SizingError, match=message):
        sizing.wiring(path, circuit)


def test_missing_extraction_fails(tmp_path):
    circuit = schematic.read(CASES / "obp_case_inv.spice", "obp_case_inv")
    with pytest.raises(sizing.SizingError, match="extract the cell first"):
        sizing.wiring(tmp_path / "none.spice", circuit)


# refused candidates

def refused_run(inverter_sizer):
    run = inverter_sizer.run()
    best = run.best
    best.reasons = [("overshoot", "X goes 0.120 V outside a rail (limit 0.1 V)")]
    return run


def test_a_refused_study_variant_is_written_with_its_reasons(inverter_sizer, tmp_path):
    run = refused_run(inverter_sizer)
    root = tmp_path / "root"
    (root / "cells" / "obp_case_inv").mkdir(parents=True)
    shutil.copy(CASES / "obp_case_inv.spice", root / "cells" / "obp_case_inv")
    with pytest.raises(sizing.SizingError, match="no candidate kept every limit"):
        sizing.write_result(run, "x", name="obp_case_inv_d1", root=root, area=False)
    assert (root / "runs" / "sizing" / "obp_case_inv_d1.md").is_file()
    assert not (root / "cells" / "obp_case_inv_d1").exists()
    path, _ = sizing.write_result(run, "x", name="obp_case_inv_d1", root=root, keep_refused=True, area=False)
    text = path.read_text()
    assert f"* {sizing.REFUSED} X goes 0.120 V outside a rail (limit 0.1 V)" in text
    assert (root / "cells" / "obp_case_inv_d1" / "obp_case_inv_d1.rb").read_text().startswith("load ")


def test_a_refused_candidate_never_resizes_the_cell_itself(inverter_sizer, tmp_path):
    run = refused_run(inverter_sizer)
    root = tmp_path / "root"
    (root / "cells" / "obp_case_inv").mkdir(parents=True)
    shutil.copy(CASES / "obp_case_inv.spice", root / "cells" / "obp_case_inv")
    with pytest.raises(sizing.SizingError, match="only a study variant"):
        sizing.write_result(run, "x", root=root, keep_refused=True, area=False)
    assert (root / "cells" / "obp_case_inv" / "obp_case_inv.spice").read_text() == (CASES / "obp_case_inv.spice").read_text()


def test_delays_and_charge_equal_ngspice_measures_of_the_same_run(inverter_sizer):
    sizes = inverter_sizer.decode(np.log([0.74, 0.13]))
    candidate = inverter_sizer.simulate(sizes)
    folder = inverter_sizer.folder / "worker0"
    vdd = inverter_sizer.corner.vdd
    (rise, rise_end), (fall, fall_end) = inverter_sizer.timeline.edges()
    measures = [
        f"meas tran rise_input trig v(A) val={vdd / 2} rise=1 targ v(X) val={vdd / 2} fall=1",
        f"meas tran fall_input trig v(A) val={vdd / 2} fall=1 targ v(X) val={vdd / 2} rise=1",
        f"meas tran first integ i(vvdd) from={rise}n to={rise_end}n",
        f"meas tran second integ i(vvdd) from={fall}n to={fall_end}n",
    ]
    text = (folder / "deck.sp").read_text().replace("write out.raw", "\n".join(measures) + "\nwrite out.raw")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK_ROOT=str(spice.pdk_root()), PDK=spice.KIT))
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", done.stdout, re.M)}
    assert candidate.figures["delay_rise_input"] == pytest.approx(found["rise_input"] * 1e9, rel=0.01)
    assert candidate.figures["delay_fall_input"] == pytest.approx(found["fall_input"] * 1e9, rel=0.01)
    assert candidate.figures["charge_fc"] == pytest.approx(-(found["first"] + found["second"]) * 1e15, rel=0.01)


def test_wiring_of_a_study_variant_is_read_from_its_only_subcircuit(tmp_path):
    path = tmp_path / "obp_case_inv_d1.spice"
    path.write_text(WIRED.replace("obp_case_inv", "obp_case_inv_d1"))
    circuit = schematic.read(CASES / "obp_case_inv.spice", "obp_case_inv")
    assert len(sizing.wiring(path, circuit)) == 2
    path.write_text(WIRED.replace("obp_case_inv", "obp_case_inv_d1") + WIRED.replace("obp_case_inv", "obp_case_inv_d2"))
    with pytest.raises(sizing.SizingError, match="no subcircuit obp_case_inv, and 2 others"):
        sizing.wiring(path, circuit)


def test_a_fixed_finger_count_is_kept(delay_circuit, tmp_path):
    text = (DELAY_CELL / "sizing.toml").read_text().replace("MP2 = { w = [0.15, 1.8]", "MP2 = { ng = 4, w = [0.60, 1.2]")
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    setup = sizing.load_setup(path, "obp_dly_1")
    assert setup.fingers == {"MP2": 4}
    for vector in random_vectors(setup, 50):
        w, l, ng = sizing.decode(setup, delay_circuit, vector)["MP2"]
        assert ng == 4 and pcell_grid.problems(w, l, ng) == []


@pytest.mark.parametrize("value", ["0", "1.5"])
def test_garbled_finger_count_fails(tmp_path, value):
    text = (DELAY_CELL / "sizing.toml").read_text().replace("MP2 = { w =", f"MP2 = {{ ng = {value}, w =")
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match="ng must be a whole number"):
        sizing.load_setup(path, "obp_dly_1")


def delay_figures(setup, rise=0.0, fall=0.0, slow=None):
    figures = {"delay_rise_input": setup.target * (1 + rise), "delay_fall_input": setup.target * (1 + fall),
               "overshoot": 0.0, "overshoot_node": "po", "settle": 0.0, "settle_node": "X", "disturbance": 0.0,
               "disturbance_node": "no", "toggles": 0, "charge_fc": 37.5}
    figures["delay"] = (figures["delay_rise_input"] + figures["delay_fall_input"]) / 2
    figures["symmetry"] = max(1 + rise, 1 + fall) / min(1 + rise, 1 + fall)
    if slow is not None:
        figures["slow"] = {"delay_rise_input": 0.5, "delay_fall_input": 0.5 * slow, "symmetry": slow}
    return figures


def judged(setup, figures):
    candidate = sizing.judge(setup, sizing.Candidate({}, figures))
    return candidate, bool(np.all(candidate.constraints(setup) <= 0))


@pytest.mark.parametrize("rise, fall, refused", [
    (0.021, 0.0, "rising edge"), (-0.021, 0.0, "rising edge"),
    (0.0, 0.021, "falling edge"), (0.0, -0.021, "falling edge"),
    (0.019, -0.019, None), (-0.019, 0.019, None), (0.019, 0.019, None)])
def test_each_edge_binds_the_target(delay_setup, rise, fall, refused):
    candidate, feasible = judged(delay_setup, delay_figures(delay_setup, rise, fall, slow=1.0))
    assert [kind for kind, _ in candidate.reasons] == ([refused] if refused else [])
    assert feasible == (refused is None)


def test_an_edge_off_target_is_refused_though_the_mean_is_on_it(delay_setup):
    candidate, feasible = judged(delay_setup, delay_figures(delay_setup, 0.3, -0.3, slow=1.0))
    assert not feasible
    assert {kind for kind, _ in candidate.reasons} == {"rising edge", "falling edge"}
    assert "30.00% over" in candidate.reasons[0][1] and "30.00% under" in candidate.reasons[1][1]


@pytest.mark.parametrize("ratio, kept", [(1.299, True), (1.301, False)])
def test_slow_symmetry_just_inside_and_just_past(delay_setup, ratio, kept):
    candidate, feasible = judged(delay_setup, delay_figures(delay_setup, slow=ratio))
    assert (candidate.reasons == []) == kept == feasible
    if not kept:
        assert candidate.reasons[0][0] == "slow symmetry"


def test_slow_symmetry_is_the_same_whichever_edge_is_slower(delay_setup):
    slow = {}
    for rise, fall in ((0.40, 0.56), (0.56, 0.40)):
        figures = delay_figures(delay_setup)
        figures["slow"] = {"delay_rise_input": rise, "delay_fall_input": fall,
                           "symmetry": measure.symmetry(rise, fall)}
        candidate, feasible = judged(delay_setup, figures)
        assert not feasible and candidate.reasons[0][0] == "slow symmetry"
        slow[rise < fall] = candidate.constraints(delay_setup)[-1]
    assert slow[True] == pytest.approx(slow[False]) == pytest.approx(1.4 - 1.3)


def test_only_candidates_inside_the_band_run_at_the_slow_corner(delay_setup, delay_circuit, tmp_path, monkeypatch):
    sizer = sizing.Sizer(delay_setup, DELAY_CELL / "obp_dly_1.spice", tmp_path, workers=1)
    shares = {0.1: (0.0, 0.0), 0.2: (0.021, 0.0), 0.3: (0.0, -0.021), 0.4: (0.019, -0.019)}
    corners = []

    def simulate(sizes, corner=None):
        corners.append((sizes["key"], (corner or sizer.corner).name))
        if corner is None:
            return sizing.Candidate(sizes, delay_figures(delay_setup, *shares[sizes["key"]]))
        return sizing.Candidate(sizes, delay_figures(delay_setup, 0.5, 0.9))

    monkeypatch.setattr(sizer, "simulate", simulate)
    candidates = sizer.evaluate([(("key", key),) for key in shares])
    slow = [key for key, corner in corners if corner == sizing.SLOW_CORNER]
    assert slow == [0.1, 0.4]
    assert candidates[0].figures["slow"]["symmetry"] == pytest.approx(1.9 / 1.5)
    assert "slow" not in candidates[1].figures
    assert sizer.refusals == {"rising edge": 1, "falling edge": 1}


def test_a_slow_run_that_fails_fails_the_candidate(delay_setup, tmp_path, monkeypatch):
    sizer = sizing.Sizer(delay_setup, DELAY_CELL / "obp_dly_1.spice", tmp_path, workers=1)

    def simulate(sizes, corner=None):
        if corner is None:
            return sizing.Candidate(sizes, delay_figures(delay_setup))
        return sizing.Candidate(sizes, failure=("measure", "no rise crossing of 0.54"))

    monkeypatch.setattr(sizer, "simulate", simulate)
    candidate = sizer.evaluate([(("key", 1),)])[0]
    assert candidate.failure == (f"measure at {sizing.SLOW_CORNER}", "no rise crossing of 0.54")
    assert np.all(candidate.constraints(delay_setup) >= sizing.FAILED)


def test_report_gives_both_edges_at_both_corners(delay_setup):
    lines = sizing._figure_table(delay_setup, delay_figures(delay_setup, 0.01, -0.01, slow=1.2), sizing.CORNER)
    text = "\n".join(lines)
    assert f"| delay, rising input, {sizing.CORNER} | 353.5 ps | 350 ps within 2% |" in text
    assert f"| delay, falling input, {sizing.CORNER} | 346.5 ps | 350 ps within 2% |" in text
    assert f"| delay, falling input, {sizing.SLOW_CORNER} | 600.0 ps | |" in text
    assert f"| slower edge over faster, {sizing.SLOW_CORNER} | 1.200 | at most 1.30 |" in text
    unrun = "\n".join(sizing._figure_table(delay_setup, delay_figures(delay_setup, 0.05), sizing.CORNER))
    assert "not run, outside the typical band" in unrun


def test_garbled_slow_symmetry_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text((DELAY_CELL / "sizing.toml").read_text().replace("slow_symmetry = 1.30", "slow_symmetry = 0.9"))
    with pytest.raises(sizing.SizingError, match="slow_symmetry 0.9"):
        sizing.load_setup(path, "obp_dly_1")


# pulse generators

PULSE_CELL = REPO / "cells" / "obp_pgen_1"


@pytest.fixture
def pulse_setup():
    return sizing.load_setup(PULSE_CELL / "sizing.toml", "obp_pgen_1")


def pulse_figures(**change):
    figures = {"window": (0.15, 0.30), "width_least": 0.2, "width_greatest": 0.25, "width_low": 0.2 / 0.15,
               "width_high": 0.25 / 0.30, "peak_loaded": 0.97, "falling_peak": 0.01, "overshoot": 0.05,
               "overshoot_node": "pint", "settle": 0.01, "settle_node": "P", "disturbance": 0.02,
               "disturbance_node": "n", "toggles": 0}
    figures.update(change)
    return figures


def test_pulse_setup_reads_its_limits(pulse_setup):
    limits = pulse_setup.pulse
    assert limits.slews == (0.0186, 0.3294)
    assert limits.loads == (0.0, 0.048)
    assert limits.instances()[limits.reference()] == (0.0186, 0.0)
    assert {v.device for v in pulse_setup.variables} >= {"MFB", "MPO", "MNO"}
    assert {(v.device, v.quantity) for v in pulse_setup.variables if v.device == "MK"} == {("MK", "l")}
    assert limits.latch == "sg13g2_dlhrq_1" and limits.latches == 8
    assert limits.capacitor(0.048) == pytest.approx(0.048 - 8 * 0.002425)
    assert limits.capacitor(0.0) == 0.0


def test_pulse_setup_loads_p_as_the_pgen_bench_does(pulse_setup):
    # the largest load is max_capacitance, and each GATE pin counts at the least rise_capacitance of
    # the kit Liberty over the corners, which leaves the most wiring
    limits = pulse_setup.pulse
    assert max(limits.loads) == window.max_capacitance()
    least = min(window.gate_capacitance(corner) for corner in spice.corners(REPO / spice.LIMITS))
    assert limits.gate_budget == pytest.approx(least, abs=5e-7)


@pytest.mark.parametrize("change, message", [
    (("[pulse]\n", "[other]\n"), "has no 'slews'"),
    (("guard = 0.05", "guard = 0.3"), "guard"),
    (("peak = 0.93", "peak = 1.2"), "shares of VDD"),
    (("settle_margin = 0.1", "settle_margin = 0.6"), "settle_margin"),
    (("count = 8", "count = 0"), "count of at least 1"),
    (("gate_pf = 0.002425", "gate_pf = 0.01"), "smaller than 8"),
    (("slews = [0.0186, 0.3294]", "slews = [0.0186, 0.0186]"), "distinct"),
    (("loads = [0.0, 0.048]", "loads = [-0.001, 0.048]"), "not below 0"),
    (("falling = 0.1", "falling = low"), "sizing.toml"),
])
def test_garbled_pulse_setup_fails(tmp_path, change, message):
    text = (PULSE_CELL / "sizing.toml").read_text()
    assert change[0] in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(*change))
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load_setup(path, "obp_pgen_1")


@pytest.mark.parametrize("change, kind", [
    ({"width_low": 0.999}, "width"), ({"width_high": 1.001}, "width"), ({"peak_loaded": 0.929}, "peak"),
    ({"falling_peak": 0.101}, "falling"), ({"overshoot": 0.101}, "overshoot"), ({"settle": 0.051}, "settle"),
    ({"disturbance": 0.101}, "disturbance"), ({"toggles": 1}, "toggles"),
])
def test_pulse_limits_just_past(pulse_setup, change, kind):
    candidate = sizing.judge(pulse_setup, sizing.Candidate({}, pulse_figures(**change)))
    assert [found for found, _ in candidate.reasons] == [kind]
    assert np.max(candidate.constraints(pulse_setup)) > 0


@pytest.mark.parametrize("change", [
    {"width_low": 1.001}, {"width_high": 0.999}, {"peak_loaded": 0.931}, {"falling_peak": 0.099},
    {"overshoot": 0.099}, {"settle": 0.049}, {"disturbance": 0.099},
])
def test_pulse_limits_just_inside(pulse_setup, change):
    candidate = sizing.judge(pulse_setup, sizing.Candidate({}, pulse_figures(**change)))
    assert candidate.reasons == []
    assert np.all(candidate.constraints(pulse_setup) <= 0)


@pytest.mark.parametrize("typical, slow", [(0.999, 1.05), (1.05, 0.999)])
def test_pulse_constraints_take_the_worse_corner(pulse_setup, typical, slow):
    figures = pulse_figures(width_low=typical)
    figures["slow"] = pulse_figures(width_low=slow)
    candidate = sizing.judge(pulse_setup, sizing.Candidate({}, figures))
    assert candidate.constraints(pulse_setup)[0] == pytest.approx(0.001)
    corner = sizing.CORNER if typical < 1 else sizing.SLOW_CORNER
    assert [reason for _, reason in candidate.reasons][0].endswith(corner)


def test_failed_pulse_candidate_breaks_every_constraint(pulse_setup):
    candidate = sizing.Candidate({}, failure=("ngspice", "x"))
    assert list(candidate.constraints(pulse_setup)) == [sizing.FAILED] * sizing.PULSE_CONSTRAINTS


def test_pulse_window_narrows_both_ends(pulse_setup, monkeypatch):
    from obpulse import window
    monkeypatch.setattr(window, "load", lambda path, corner: (140.0, 350.0))
    lower, upper = sizing.pulse_window(pulse_setup.pulse, sizing.CORNER)
    assert lower == pytest.approx(0.140 * 1.05)
    assert upper == pytest.approx(0.350 * 0.95)


def test_missing_window_fails(pulse_setup, tmp_path):
    limits = sizing.PulseLimits(**{**pulse_setup.pulse.__dict__, "window": tmp_path / "none.json"})
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.pulse_window(limits, sizing.CORNER)


def test_wiring_folds_case_to_the_schematic_nets(tmp_path):
    circuit = schematic.read(PULSE_CELL / "obp_pgen_1.spice", "obp_pgen_1")
    extracted = tmp_path / "obp_pgen_1.spice"
    extracted.write_text(".subckt obp_pgen_1 CLK P VDD VSS\n"
                         "X0 pb CLK nx VSS sg13_lv_nmos ad=0.25p as=0.14p w=0.74u l=0.13u\n"
                         "Cw0 pb VSS 1.2e-15\nCw1 PINT n 2e-16\n.ends\n")
    assert sizing.wiring(extracted, circuit) == [("Cw0", "PB", "VSS", 1.2e-15), ("Cw1", "pint", "n", 2e-16)]
    extracted.write_text(extracted.read_text().replace("Cw1 PINT n", "Cw1 q n"))
    with pytest.raises(sizing.SizingError, match="on q"):
        sizing.wiring(extracted, circuit)


@pytest.fixture(scope="module")
def receiving_latch(tmp_path_factory):
    """sg13g2_dlhrq_1 as signoff extracts it, written apart from build/."""
    folder = tmp_path_factory.mktemp("latch")
    run = subprocess.run(["signoff", "extract", "signoff/obpulse.toml", "sg13g2_dlhrq_1", "--to", str(folder),
                          "--out", str(folder / "log")], cwd=REPO, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return folder / "sg13g2_dlhrq_1.spice"


def test_pulse_bench_without_the_latch_netlist_fails(pulse_setup, tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "pulse_window", lambda limits, corner: (0.10, 0.40))
    pulse_setup.pulse = sizing.PulseLimits(**{**pulse_setup.pulse.__dict__, "latch_netlist": tmp_path / "none.spice"})
    sizer = sizing.Sizer(pulse_setup, PULSE_CELL / "obp_pgen_1.spice", tmp_path / "runs", workers=1)
    with pytest.raises(sizing.SizingError, match="none.spice: no such file; run signoff extract"):
        sizer.simulate({d.name: (d.w, d.l, d.ng) for d in sizer.circuit.devices})


def test_pulse_candidate_of_the_schematic_sizes(pulse_setup, receiving_latch, tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "pulse_window", lambda limits, corner: (0.10, 0.40))
    pulse_setup.pulse = sizing.PulseLimits(**{**pulse_setup.pulse.__dict__, "slews": (0.0186,), "slow": False,
                                              "latch_netlist": receiving_latch})
    sizer = sizing.Sizer(pulse_setup, PULSE_CELL / "obp_pgen_1.spice", tmp_path / "runs", workers=1)
    sizes = {d.name: (d.w, d.l, d.ng) for d in sizer.circuit.devices}
    candidate = sizer.simulate(sizes)
    assert candidate.failure is None
    f = candidate.figures
    assert set(f["widths"]) == {"18.6 ps, 0 fF", "18.6 ps, 48 fF"}
    # the loaded pulse is wider, because MFB waits for the loaded P
    assert f["widths"]["18.6 ps, 48 fF"] > f["widths"]["18.6 ps, 0 fF"] > 0.05
    assert f["width_low"] == pytest.approx(f["width_least"] / 0.10)
    assert 0.8 < f["peak_loaded"] <= 1.05
    assert f["charge_fc"] > 0


def test_seeded_loop_starts_from_the_schematic_sizes(pulse_setup, tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "pulse_window", lambda limits, corner: (0.10, 0.40))
    sizer = sizing.Sizer(pulse_setup, PULSE_CELL / "obp_pgen_1.spice", tmp_path / "runs", workers=1)
    start = sizer.start()
    decoded = sizer.decode(start)
    for device in sizer.circuit.devices:
        assert decoded[device.name] == (device.w, device.l, device.ng)
    assert sizer.loop(seeded=True).start is not None
    assert sizer.loop().start is None


# area of the sized cell

def test_area_section_draws_the_cell_beside_the_kit_cell(delay_setup):
    delay_setup.compare = "sg13g2_dlygate4sd3_1"
    text = sizing.area_section("obp_dly_1", delay_setup)
    drawn = lef.drawn_size(REPO / "build" / "sizing" / "obp_dly_1" / "drawn" / "gds" / "obp_dly_1.gds", "obp_dly_1")
    width, height, sites = drawn
    assert sites == round(width / 0.48) and height == pytest.approx(3.78)
    assert f"| obp_dly_1 | {width:.2f} | 3.78 | {sites} | {width * height:.2f} |" in text
    assert "| sg13g2_dlygate4sd3_1 | 4.32 | 3.78 | 9 | 16.33 |" in text


def test_area_section_of_an_unknown_kit_cell_fails(delay_setup):
    delay_setup.compare = "nokit_dly_1"
    with pytest.raises(sizing.SizingError, match="no MACRO nokit_dly_1"):
        sizing.area_section("obp_dly_1", delay_setup)


def test_a_start_on_a_bound_lies_inside_it_and_decodes_to_the_schematic(delay_setup, tmp_path):
    sizer = sizing.Sizer(delay_setup, DELAY_CELL / "obp_dly_1.spice", tmp_path, workers=1)
    variable = delay_setup.variables[0]
    size = {d.name: d for d in sizer.circuit.devices}[variable.device]
    delay_setup.variables = (sizing.Variable(variable.device, variable.quantity, getattr(size, variable.quantity),
                                             10.0), *delay_setup.variables[1:])
    start = sizer.start()
    low, high = sizing.bounds(delay_setup)[0]
    scaled = (start[0] - 0.5 * (low + high)) / (high - low) + 0.5
    assert 0 < scaled < 1
    assert sizer.decode(start)[variable.device] == (size.w, size.l, size.ng)


def test_a_variant_is_seeded_from_its_own_schematic(delay_setup, tmp_path):
    variant = tmp_path / "obp_dly_d750.spice"
    text = (DELAY_CELL / "obp_dly_1.spice").read_text().replace("obp_dly_1", "obp_dly_d750")
    variant.write_text(re.sub(r"XMP1 (.*) w=\S+ l=\S+ ng=\S+", r"XMP1 \1 w=0.5u l=0.4u ng=2", text))
    sizer = sizing.Sizer(delay_setup, DELAY_CELL / "obp_dly_1.spice", tmp_path, workers=1, start_from=variant)
    assert sizer.decode(sizer.start())["MP1"] == (0.5, 0.4, 2)
    own = sizing.Sizer(delay_setup, DELAY_CELL / "obp_dly_1.spice", tmp_path, workers=1)
    assert own.decode(own.start())["MP1"] == {d.name: (d.w, d.l, d.ng) for d in own.circuit.devices}["MP1"]


# one device a finger

def test_an_inner_pad_is_shared_half_and_half():
    # 0.3 um fingers: end pads 0.34 by 0.3 um, inner pads 0.38 by 0.3 um
    first, middle, last = pcell_grid.finger_diffusion(0.9, 3)
    assert first[:2] == pytest.approx((0.102, 0.057))
    assert middle[:2] == pytest.approx((0.057, 0.057))
    assert last[:2] == pytest.approx((0.057, 0.102))


def test_a_multi_finger_device_is_written_finger_by_finger(delay_setup, delay_circuit):
    sizes = {d.name: (d.w, d.l, d.ng) for d in delay_circuit.devices}
    sizes["MPT"] = (2.1, 0.13, 7)
    text = sizing.netlist(delay_circuit, sizes, "obp_dly_1_sizing")
    fingers = [line.split() for line in text.splitlines() if line.startswith("XMPT")]
    assert [words[0] for words in fingers] == [f"XMPT_{index}" for index in range(7)]
    assert all(words[1:5] == ["po", "VSS", "no", "NW"] and "w=0.3u" in words and "ng=1" in words for words in fingers)
    assert len([line for line in text.splitlines() if line.startswith("XMPI ")]) == 1
