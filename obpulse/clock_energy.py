import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from obpulse import characterise, measure, spice
from obpulse.characterise import CharError
from obpulse.measure import MeasureError
from obpulse.spice import SpiceError

CELL = "obp_pgen_1"
LATCH = "sg13g2_dlhrq_1"
FLOP = "sg13g2_dfrbpq_1"
BITS = 8
FORMAT = 1

EXTRACTED = Path("build/extracted")
OUT = Path("build/energy")

# bench: 4 ns period, the kit's first slew index point on CLK, 2 fF on each Q, 16 fF of wiring on P
PERIOD = 4.0
SLEW = characterise.SLEWS[0]
Q_LOAD = 0.002
WIRE = 0.016
LEAD = 1.0
CYCLES = 3
SETTLING_CYCLES = 1
STEP = "2p"
# with a 2 ps max step ngspice-45 stops with a timestep too small on the second CLK fall; 5 ps moves no
# figure by more than 0.2 % from these
MAX_STEP = "10p"

# every supply and CLK current must have died down to this in the last SETTLE_SPAN ns before each
# edge, and the measured cycles must agree to within AGREE of their mean
SETTLE_SPAN = 0.5
SETTLED_CURRENT = 1e-6
AGREE = 0.02
WRITTEN = 0.10
PULSE_PEAK = 0.8

GROUPS = {"pulser": ("vpulser", "vlatch"), "flop": ("vflop",)}
CLOCKS = {"pulser": "vclk_pulser", "flop": "vclk_flop"}
NS = 1e-9


class EnergyError(RuntimeError):
    pass


def edges():
    """Starts of the CLK ramps in ns: each cycle rises at its start and falls half a period later."""
    rises = [LEAD + PERIOD * cycle for cycle in range(CYCLES)]
    return rises, [rise + PERIOD / 2 for rise in rises]


def clock_source(vdd):
    edge = characterise.ramp(SLEW)
    points = [(0.0, 0.0)]
    for rise, fall in zip(*edges()):
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return "PWL(" + " ".join(f"{moment:.6g}n {level:g}" for moment, level in points) + ")"


def stop():
    return LEAD + PERIOD * CYCLES


def probes():
    names = ["v(clk)", "v(p)", "v(d)"]
    names += [f"v(ql{index})" for index in range(1, BITS + 1)] + [f"v(qf{index})" for index in range(1, BITS + 1)]
    names += [f"i({source})" for group in GROUPS.values() for source in group]
    return names + [f"i({name})" for name in CLOCKS.values()]


def energy_deck(corner, found, data):
    """Both groups on one ideal CLK source, each group's CLK pins behind its own 0 V source and each
    group on its own supplies. D and RESET_B are held by ideal sources, which are not counted."""
    vdd = corner.vdd
    body = [f".include {Path(found[LATCH]).resolve()}", f".include {Path(found[FLOP]).resolve()}",
            f"Vclk clk 0 {clock_source(vdd)}",
            "Vclk_pulser clk clk_pulser 0", "Vclk_flop clk clk_flop 0",
            f"Vpulser vdd_pulser 0 {vdd:g}", f"Vlatch vdd_latch 0 {vdd:g}", f"Vflop vdd_flop 0 {vdd:g}",
            f"Vd d 0 {data * vdd:g}", f"Vreset reset_b 0 {vdd:g}",
            "",
            "* pulser group: one pulser, eight latches on P and the wiring of P",
            f"Xpulser {characterise.connect(found[CELL], CELL, {'CLK': 'clk_pulser', 'P': 'p', 'VDD': 'vdd_pulser', 'VSS': '0'})}"
            f" {CELL}",
            f"Cwire p 0 {WIRE:g}p"]
    for index in range(1, BITS + 1):
        nets = {"Q": f"ql{index}", "D": "d", "GATE": "p", "RESET_B": "reset_b", "VDD": "vdd_latch", "VSS": "0"}
        body += [f"Xlatch{index} {characterise.connect(found[LATCH], LATCH, nets)} {LATCH}", f"Cql{index} ql{index} 0 {Q_LOAD:g}p"]
    body += ["", "* flop group: eight flops"]
    for index in range(1, BITS + 1):
        nets = {"Q": f"qf{index}", "CLK": "clk_flop", "D": "d", "RESET_B": "reset_b", "VDD": "vdd_flop", "VSS": "0"}
        body += [f"Xflop{index} {characterise.connect(found[FLOP], FLOP, nets)} {FLOP}", f"Cqf{index} qf{index} 0 {Q_LOAD:g}p"]
    title = f"clock energy of {CELL} with {BITS} {LATCH} against {BITS} {FLOP} at {corner.name}, D held at {data}"
    return spice.deck(title, corner, found[CELL], body, f"tran {STEP} {stop():g}n 0 {MAX_STEP}", probes())


# figures

def signal(signals, name):
    try:
        value = signals[name]
    except KeyError:
        raise EnergyError(f"no signal {name} in the raw file (has {', '.join(sorted(signals))})") from None
    return value


def _signals(signals):
    time = signal(signals, "time")
    found = {}
    for name in probes():
        try:
            found[name] = measure._check(time, signal(signals, name))[1]
        except MeasureError as error:
            raise EnergyError(f"{name}: {error}") from None
    return np.asarray(time, float), found


def _settled_currents(time, found, events, end):
    """The supply and CLK currents must have died down before each CLK edge and the end of the run."""
    # under the trapezoidal rule a current rings from one time point to the next by about a uA once
    # its node has settled, so the mean over the span is judged rather than its largest point
    span = SETTLE_SPAN * NS
    for moment in [*events[1:], end]:
        for name in (name for name in found if name.startswith("i(")):
            mean = measure.integral(time, found[name], moment - span, moment) / span
            if abs(mean) > SETTLED_CURRENT:
                raise EnergyError(f"{name} is still {mean * 1e6:.3g} uA on average in the {SETTLE_SPAN:g} ns before "
                                  f"{moment / NS:g} ns, over the {SETTLED_CURRENT * 1e6:g} uA of a settled current")


def figures(signals, vdd, data):
    """Energy per bit and cycle of both groups, in fJ, from the signals of one run with D held at
    `data`: from the group's supplies over each measured cycle, and at its CLK pins, VDD times the
    charge into them on the rising edge. The CLK capacitance per bit is that charge over VDD."""
    time, found = _signals(signals)
    rises, falls = ([moment * NS for moment in moments] for moments in edges())
    end = stop() * NS
    if not time[-1] >= end * (1 - 1e-9):
        raise EnergyError(f"the run ends at {time[-1] / NS:g} ns, before the {stop():g} ns of the bench")
    events = sorted(rises + falls)
    _settled_currents(time, found, events, end)

    clock = found["v(clk)"]
    for rise, fall in zip(rises, falls):
        for moment, direction in ((rise, "rise"), (fall, "fall")):
            try:
                measure.crossing(time, clock, vdd / 2, direction, moment, moment + characterise.ramp(SLEW) * NS)
            except MeasureError:
                raise EnergyError(f"CLK does not {direction} at {moment / NS:g} ns") from None
    if not measure.settled(time, found["v(d)"], data * vdd, WRITTEN * vdd, 0.0, end):
        raise EnergyError(f"D is not held at {data}")

    measured = list(range(SETTLING_CYCLES, CYCLES))
    begin = rises[measured[0]]
    pulse = found["v(p)"]
    for cycle in measured:
        rise, fall = rises[cycle], falls[cycle]
        try:
            measure.pulse(time, pulse, vdd, rise, fall)
        except MeasureError:
            raise EnergyError(f"P does not pulse after the CLK rise at {rise / NS:g} ns") from None
        top = measure.peak(time, pulse, rise, fall)[1]
        if top < PULSE_PEAK * vdd:
            raise EnergyError(f"P peaks at {top:.3f} V after the CLK rise at {rise / NS:g} ns, under "
                              f"{PULSE_PEAK:.0%} of VDD")
        after = rises[cycle + 1] if cycle + 1 < CYCLES else end
        if measure.peak(time, pulse, fall, after)[1] >= vdd / 2:
            raise EnergyError(f"P pulses after the CLK fall at {fall / NS:g} ns")
    for prefix, group in (("ql", "latch"), ("qf", "flop")):
        for index in range(1, BITS + 1):
            if not measure.settled(time, found[f"v({prefix}{index})"], data * vdd, WRITTEN * vdd, begin, end):
                raise EnergyError(f"Q of {group} {index} does not hold {data} after the settling cycle")

    result = {}
    for group, supplies in GROUPS.items():
        supply, clock_charge, parts = [], [], {source: [] for source in supplies}
        for cycle in measured:
            start = rises[cycle]
            finish = rises[cycle + 1] if cycle + 1 < CYCLES else end
            for source in supplies:
                parts[source].append(-vdd * measure.integral(time, found[f"i({source})"], start, finish))
            supply.append(sum(parts[source][-1] for source in supplies))
            clock_charge.append(measure.integral(time, found[f"i({CLOCKS[group]})"], start, falls[cycle]))
        totals = [energy + vdd * charge for energy, charge in zip(supply, clock_charge)]
        mean = float(np.mean(totals))
        if not mean > 0:
            raise EnergyError(f"the {group} group draws {mean * 1e15:.3g} fJ per cycle")
        spread = max(totals) - min(totals)
        if spread > AGREE * mean:
            raise EnergyError(f"the {group} group draws {', '.join(f'{value * 1e15:.2f}' for value in totals)} fJ "
                              f"in its measured cycles, more than {AGREE:.0%} apart")
        charge = float(np.mean(clock_charge))
        if not charge > 0:
            raise EnergyError(f"the {group} group's CLK pins take {charge * 1e15:.3g} fC on the rising edge")
        result[group] = {
            "total_fj": round(mean * 1e15 / BITS, 4),
            "supply_fj": round(float(np.mean(supply)) * 1e15 / BITS, 4),
            "clock_fj": round(vdd * charge * 1e15 / BITS, 4),
            "clock_ff": round(charge / vdd * 1e15 / BITS, 4),
            "sources_fj": {source: round(float(np.mean(values)) * 1e15, 4) for source, values in parts.items()},
        }
    return result


# runs

def run(corners, extracted=EXTRACTED, folder=OUT / "runs", workers=None):
    found = characterise.extracted_netlists(extracted, (CELL, LATCH, FLOP))
    ngspice = spice.version()
    jobs, keys = [], []
    for corner in corners.values():
        for data in (0, 1):
            jobs.append((energy_deck(corner, found, data), Path(folder) / corner.name / f"d{data}"))
            keys.append((corner, data))
    # a netlist rewritten while the runs read it would leave them named after the wrong one
    hashes = {name: spice.digest(path) for name, path in found.items()}
    results = spice.run_all(jobs, workers)
    changed = [name for name, path in found.items() if spice.digest(path) != hashes[name]]
    if changed:
        raise EnergyError(f"the netlists of {', '.join(changed)} changed during the runs")
    report = {"format": FORMAT, "cell": CELL, "latch": LATCH, "flop": FLOP, "bits": BITS, "period_ns": PERIOD,
              "slew_ns": SLEW, "q_load_pf": Q_LOAD, "wire_pf": WIRE,
              "netlists": {name: hashes[name] for name in (CELL, LATCH, FLOP)}, "corners": {}}
    for (corner, data), result in zip(keys, results):
        entry = report["corners"].setdefault(corner.name, {
            "run": f"energy {CELL}/{corner.name} netlist {hashes[CELL]} dlhrq {hashes[LATCH]} "
                   f"dfrbpq {hashes[FLOP]} {ngspice}",
            "vdd": corner.vdd, "data": {}})
        try:
            entry["data"][str(data)] = figures(result.signals, corner.vdd, data)
        except (EnergyError, MeasureError) as error:
            raise EnergyError(f"{corner.name}, D held at {data}: {error}") from None
    return report


def _number(entry, key, where):
    value = entry.get(key) if isinstance(entry, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise EnergyError(f"{where}: {key} is not a number ({value!r})")
    return float(value)


def load(path, corner):
    """The run string and the figures of a corner by D level and group, from an energy file."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise EnergyError(f"energy file {path} is missing: run python -m obpulse.clock_energy") from None
    except (OSError, ValueError) as error:
        raise EnergyError(f"energy file {path}: {error}") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise EnergyError(f"{path}: not an energy file of format {FORMAT}")
    for key, expected in (("cell", CELL), ("latch", LATCH), ("flop", FLOP), ("bits", BITS), ("period_ns", PERIOD),
                          ("slew_ns", SLEW), ("q_load_pf", Q_LOAD), ("wire_pf", WIRE)):
        if data.get(key) != expected:
            raise EnergyError(f"{path}: {key} is {data.get(key)!r}, not {expected!r}")
    corners = data.get("corners")
    if not isinstance(corners, dict) or not isinstance(corners.get(corner), dict):
        raise EnergyError(f"{path}: no corner {corner}")
    entry, where = corners[corner], f"{path}: {corner}"
    run_text = entry.get("run")
    if not isinstance(run_text, str) or not run_text.startswith(f"energy {CELL}/{corner} ") or "`" in run_text:
        raise EnergyError(f"{where}: run {run_text!r} is not an energy run of {CELL} at {corner}")
    levels = entry.get("data")
    if not isinstance(levels, dict) or sorted(levels) != ["0", "1"]:
        raise EnergyError(f"{where}: needs figures with D held at 0 and at 1")
    figures_by_level = {}
    for level, groups in levels.items():
        if not isinstance(groups, dict) or sorted(groups) != sorted(GROUPS):
            raise EnergyError(f"{where}, D = {level}: needs the groups {', '.join(GROUPS)}")
        figures_by_level[int(level)] = {}
        for group, values in groups.items():
            place = f"{where}, D = {level}, {group}"
            numbers = {key: _number(values, key, place) for key in ("total_fj", "supply_fj", "clock_fj", "clock_ff")}
            if not all(value > 0 for value in numbers.values()):
                raise EnergyError(f"{place}: figures {numbers} are not all positive")
            if abs(numbers["supply_fj"] + numbers["clock_fj"] - numbers["total_fj"]) > 0.001:
                raise EnergyError(f"{place}: supply_fj and clock_fj do not add up to total_fj")
            figures_by_level[int(level)][group] = numbers
    return run_text, _number(entry, "vdd", where), figures_by_level


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obpulse.clock_energy",
                                     description=f"Per-bit clock energy of {CELL} with {BITS} {LATCH} against "
                                                 f"{BITS} {FLOP}, at every corner of the limits file.")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--limits", default=str(spice.LIMITS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("-j", "--workers", type=int, default=2)
    options = parser.parse_args(argv)
    target = Path(options.out) / f"{CELL}.json"
    target.unlink(missing_ok=True)
    try:
        report = run(spice.corners(options.limits), options.extracted, Path(options.out) / "runs", options.workers)
    except (EnergyError, CharError, SpiceError, MeasureError) as error:
        print(f"clock_energy: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(report, indent=1) + "\n")
    for name, entry in report["corners"].items():
        for level, groups in entry["data"].items():
            print(f"{name} D={level}: " + ", ".join(
                f"{group} {values['total_fj']:.2f} fJ ({values['clock_fj']:.2f} at CLK, {values['clock_ff']:.2f} fF)"
                for group, values in groups.items()))
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
