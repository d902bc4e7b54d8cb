import argparse
import hashlib
import itertools
import json
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from obpulse import lef, measure, spice
from obpulse.liberty import PULSE_TYPES
from obpulse.measure import MeasureError
from obpulse.spice import SpiceError

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
BASE_SLEWS = (0.0186, 0.174, 0.6408, 2.5074)
BASE_LOADS = (0.001, 0.039, 0.108, 0.3)
THRESHOLDS = {"delay": 0.5, "slew_low": 0.2, "slew_high": 0.8}
UNITS = {"time": "ns", "capacitance": "pF", "energy": "pJ", "power": "pW"}

# a point is kept where linear interpolation between its neighbours misses by more than both
BEND_RELATIVE = 0.02
BEND_ABSOLUTE = 0.001

CAPACITANCE_SLEW = 0.0966
SETTLED = 0.02
SETTLE_CHECK = 0.2
START = 0.5
STEP = "10p"


class CharError(RuntimeError):
    pass


# cell description

@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict
    max_capacitance: float = 0.3
    ff: dict | None = None
    pulse: dict | None = None

    def state_names(self):
        return ("IQ", "IQN") if self.ff else ()


def evaluate(expression, values):
    """Evaluate a Liberty function (! & * ^ | + and parentheses) for 0/1 input values."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[!&*^|+()']|\S", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise CharError(f"{expression!r} ends too early")
        position += 1
        return tokens[position - 1]

    def primary():
        token = peek()
        if token == "!":
            take()
            return 1 - primary()
        if token == "(":
            take()
            value = alternative()
            if take() != ")":
                raise CharError(f"unbalanced parentheses in {expression!r}")
            return value
        if token in ("0", "1"):
            take()
            return int(token)
        if token is None or not re.fullmatch(r"[A-Za-z_][A-Za-z_0-9]*", token):
            raise CharError(f"cannot read {expression!r} at {token!r}")
        take()
        if token not in values:
            raise CharError(f"{expression!r} names {token}, which is not an input")
        return values[token]

    def conjunction():
        value = primary()
        while peek() in ("&", "*"):
            take()
            value &= primary()
        return value

    def exclusive():
        value = conjunction()
        while peek() == "^":
            take()
            value ^= conjunction()
        return value

    def alternative():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value |= exclusive()
        return value

    result = alternative()
    if position != len(tokens):
        raise CharError(f"cannot read {expression!r} after {tokens[position - 1]!r}")
    return result


def load_cell(path, name):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{path}: {error}") from None
    if name not in data:
        raise CharError(f"{path}: no entry for {name}")
    entry = data[name]
    if "pulse" in entry:
        return load_pulse_cell(path, name, entry)
    try:
        inputs, outputs = tuple(entry["inputs"]), tuple(entry["outputs"])
        functions = {}
        for text in ([entry["function"]] if isinstance(entry["function"], str) else entry["function"]):
            pin, expression = (part.strip() for part in text.split("=", 1))
            functions[pin] = expression
    except (KeyError, ValueError, TypeError) as error:
        raise CharError(f"{path}: [{name}] needs inputs, outputs and function ({error})") from None
    if set(functions) != set(outputs):
        raise CharError(f"{path}: [{name}] functions are given for {sorted(functions)}, outputs are {sorted(outputs)}")
    ff = entry.get("ff")
    if ff is not None:
        if not isinstance(ff, dict) or set(ff) - {"clocked_on", "next_state", "clear", "preset"} \
                or not {"clocked_on", "next_state"} <= set(ff):
            raise CharError(f"{path}: [{name}] ff needs clocked_on and next_state, and may have clear and preset")
        for key, expression in ff.items():
            evaluate(expression, dict.fromkeys(inputs, 0))
    cell = Cell(name, inputs, outputs, functions, float(entry.get("max_capacitance", 0.3)), ff)
    for expression in functions.values():
        evaluate(expression, dict.fromkeys(inputs + cell.state_names(), 0))
    return cell


def load_pulse_cell(path, name, entry):
    """A pulse generator: its clock is its only input, and its one output has no function."""
    where = f"{path}: [{name}]"
    try:
        inputs, outputs = tuple(entry["inputs"]), tuple(entry["outputs"])
    except (KeyError, TypeError) as error:
        raise CharError(f"{where} needs inputs and outputs ({error})") from None
    for key in ("function", "ff"):
        if key in entry:
            raise CharError(f"{where} has pulse, which takes the place of {key}")
    pulse = entry["pulse"]
    if not isinstance(pulse, dict) or set(pulse) != {"clock", "type"}:
        found = sorted(pulse) if isinstance(pulse, dict) else type(pulse).__name__
        raise CharError(f"{where} pulse needs clock and type and nothing else, found {found}")
    if pulse["type"] not in PULSE_TYPES:
        raise CharError(f"{where} pulse type {pulse['type']!r} is not one of {', '.join(sorted(PULSE_TYPES))}")
    if pulse["clock"] not in inputs:
        raise CharError(f"{where} pulse clock {pulse['clock']!r} is not an input")
    if len(inputs) != 1 or len(outputs) != 1:
        raise CharError(f"{where} a pulse cell has its clock as its only input and one output")
    try:
        max_capacitance = float(entry.get("max_capacitance", 0.3))
    except (TypeError, ValueError):
        raise CharError(f"{where} max_capacitance {entry['max_capacitance']!r} is not a number") from None
    return Cell(name, inputs, outputs, {}, max_capacitance, pulse=dict(pulse))


def states(cell):
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        yield dict(zip(cell.inputs, bits))


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    sense: str
    side: tuple
    kind: str = "combinational"


def arcs(cell):
    """Every input-to-output arc with the side states that let it through."""
    found = []
    for output, expression in cell.functions.items():
        if any(re.search(rf"\b{name}\b", expression) for name in cell.state_names()):
            continue
        for related in cell.inputs:
            senses = {}
            others = [pin for pin in cell.inputs if pin != related]
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                low = evaluate(expression, {**side, related: 0})
                high = evaluate(expression, {**side, related: 1})
                if low != high:
                    senses.setdefault("positive_unate" if high else "negative_unate", []).append(side)
            if len(senses) > 1:
                raise CharError(f"{cell.name}: {related} to {output} is not unate, which is not characterised yet")
            for sense, sides in senses.items():
                found.append(Arc(output, related, sense, tuple(tuple(sorted(side.items())) for side in sides)))
    return found


# netlist

def subckt_ports(netlist, name):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharError(f"netlist {netlist}: {error.strerror}") from None
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharError(f"{netlist}: no .subckt {name}")
    return match.group(1).split()


def extracted_netlists(folder, names):
    """The extracted netlist of each named cell, as signoff extract writes them into folder."""
    found = {}
    for name in names:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise CharError(f"netlist {path} is missing: run signoff extract signoff/obpulse.toml {' '.join(names)}")
        found[name] = path
    return found


def connect(netlist, cell, nets):
    """The nets of a bench in the port order of a subcircuit, matched by name without case."""
    ports = subckt_ports(netlist, cell)
    by_name = {name.upper(): net for name, net in nets.items()}
    if sorted(port.upper() for port in ports) != sorted(by_name):
        raise CharError(f"{netlist}: {cell} has ports {' '.join(ports)}, the bench needs {' '.join(nets)}")
    return " ".join(by_name[port.upper()] for port in ports)


def lef_area(path, name):
    try:
        width, height = lef.macro_size(path, name)
    except lef.LefError as error:
        raise CharError(f"no SIZE for {name}: {error}") from None
    return round(width * height, 6)


# benches

class Bench:
    def __init__(self, cell, corner, netlist, ports):
        self.cell, self.corner, self.netlist, self.ports = cell, corner, netlist, ports
        missing = [pin for pin in (*cell.inputs, *cell.outputs, "VDD", "VSS") if pin not in ports]
        if missing:
            raise CharError(f"{netlist}: {cell.name} has no port {', '.join(missing)}")

    def body(self, sources, loads):
        body = [f"Xdut {' '.join(self.ports)} {self.cell.name}", f"Vvdd VDD 0 {self.corner.vdd:g}", "Vvss VSS 0 0"]
        for pin, source in sources.items():
            body.append(f"Vpin_{pin} {pin} 0 {source}")
        for pin, load in loads.items():
            body.append(f"Cload_{pin} {pin} 0 {load:g}p")
        return body

    def deck(self, title, sources, loads, analysis, probes):
        return spice.deck(title, self.corner, self.netlist, self.body(sources, loads), analysis, probes)

    def level(self, bit):
        return self.corner.vdd if bit else 0.0


def ramp(slew):
    return slew / (THRESHOLDS["slew_high"] - THRESHOLDS["slew_low"])


def settle_time(load):
    return 4.0 + 30.0 * load


@dataclass(frozen=True)
class Point:
    arc: Arc
    side: tuple
    slew: float
    load: float


def pulse_source(low, high, slew, hold):
    """Low, a ramp up at START, high for `hold`, a ramp down, low for `hold`."""
    edge = ramp(slew)
    times = [0, START, START + edge, START + edge + hold, START + 2 * edge + hold, START + 2 * edge + 2 * hold]
    levels = [low, low, high, high, low, low]
    return "PWL(" + " ".join(f"{moment:.6g}n {level:g}" for moment, level in zip(times, levels)) + ")", times


def delay_deck(bench, point):
    cell, arc = bench.cell, point.arc
    hold = settle_time(point.load)
    source, times = pulse_source(0.0, bench.corner.vdd, point.slew, hold)
    sources = {pin: f"DC {bench.level(bit):g}" for pin, bit in point.side}
    sources[arc.related_pin] = source
    loads = {arc.pin: point.load}
    probes = [f"v({arc.related_pin})", f"v({arc.pin})", "i(vvdd)"]
    text = bench.deck(f"{cell.name} {arc.related_pin} to {arc.pin} slew {point.slew:g} ns load {point.load:g} pF",
                      sources, loads, f"tran {STEP} {times[-1]:.6g}n", probes)
    return text, times


def measure_delay(bench, point, result, times, leakage):
    arc, vdd = point.arc, bench.corner.vdd
    t = result["time"] * 1e9
    vin, vout, supply = result[f"v({arc.related_pin})"], result[f"v({arc.pin})"], -result["i(vvdd)"]
    first = "rise" if arc.sense == "positive_unate" else "fall"
    second = "fall" if first == "rise" else "rise"
    windows = ((times[1], times[3], "rise", first, 1), (times[3], times[5], "fall", second, 0))
    figures = {}
    for start, end, input_edge, output_edge, input_level in windows:
        delay = measure.delay(t, vin, vout, vdd, input_edge, output_edge, start, end, THRESHOLDS["delay"])
        slew = measure.slew(t, vout, vdd, output_edge, start, end, THRESHOLDS["slew_low"], THRESHOLDS["slew_high"])
        target = vdd if output_edge == "rise" else 0.0
        if not measure.settled(t, vout, target, SETTLED * vdd, end - SETTLE_CHECK, end):
            raise MeasureError(f"{arc.pin} has not settled within {SETTLED:.0%} of its rail by {end:g} ns")
        levels = {**dict(point.side), arc.related_pin: input_level}
        state = when({pin: levels[pin] for pin in bench.cell.inputs})
        charge = measure.integral(t, supply, start, end) * 1e-9
        energy = vdd * charge - leakage[state] * 1e-12 * (end - start) * 1e-9
        if output_edge == "rise":
            energy -= point.load * 1e-12 * vdd ** 2
        figures[f"cell_{output_edge}"] = delay
        figures[f"{output_edge}_transition"] = slew
        figures[f"{output_edge}_power"] = energy * 1e12
    return figures


def capacitance_deck(bench, pin, side):
    hold = settle_time(0.0)
    source, times = pulse_source(0.0, bench.corner.vdd, CAPACITANCE_SLEW, hold)
    sources = {other: f"DC {bench.level(bit):g}" for other, bit in side}
    sources[pin] = source
    loads = {output: LOADS[0] for output in bench.cell.outputs}
    text = bench.deck(f"{bench.cell.name} capacitance of {pin}", sources, loads,
                      f"tran {STEP} {times[-1]:.6g}n", [f"i(vpin_{pin})"])
    return text, times


def measure_capacitance(bench, pin, result, times):
    t = result["time"] * 1e9
    current = -result[f"i(vpin_{pin})"]
    rise = measure.integral(t, current, times[0], times[3]) * 1e-9
    fall = measure.integral(t, current, times[3], times[5]) * 1e-9
    swing = bench.corner.vdd
    if rise <= 0 or fall >= 0:
        raise MeasureError(f"{pin}: the charge into the pin has the wrong sign ({rise:g} C rising, {fall:g} C falling)")
    return {"rise_capacitance": rise / swing * 1e12, "fall_capacitance": -fall / swing * 1e12}


def leakage_deck(bench, state):
    sources = {pin: f"DC {bench.level(bit):g}" for pin, bit in state.items()}
    probes = ["i(vvdd)"] + [f"i(vpin_{pin})" for pin in state]
    return bench.deck(f"{bench.cell.name} leakage {when(state)}", sources, {}, "op", probes)


def measure_leakage(bench, state, result):
    power = bench.corner.vdd * -result["i(vvdd)"][0]
    for pin, bit in state.items():
        power += bench.level(bit) * -result[f"i(vpin_{pin})"][0]
    if not np.isfinite(power) or power <= 0:
        raise MeasureError(f"leakage in state {when(state)} is {power:g} W, not a positive power")
    return power * 1e12


# grid

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def bends(measured, neighbours, position):
    """Largest miss of linear interpolation between two neighbour points, over the delay and slew tables."""
    (low_x, low), (high_x, high) = neighbours
    share = (position - low_x) / (high_x - low_x)
    worst = 0.0
    for name in (name for name in TIMING_TABLES if name in measured):
        guess = low[name] + share * (high[name] - low[name])
        miss = abs(measured[name] - guess)
        if miss > max(BEND_RELATIVE * abs(measured[name]), BEND_ABSOLUTE):
            worst = max(worst, miss)
    return worst


def between(values, position):
    lower = max(value for value in values if value < position)
    upper = min(value for value in values if value > position)
    return lower, upper


class Characteriser:
    table_names = TIMING_TABLES + POWER_TABLES

    def __init__(self, cell, corner, netlist, folder, workers=None):
        self.cell, self.corner, self.netlist = cell, corner, Path(netlist)
        self.folder, self.workers = Path(folder), workers
        self.bench = Bench(cell, corner, self.netlist, subckt_ports(self.netlist, cell.name))
        self.decks, self.counts, self.seconds = {}, {}, {}
        self.constraints, self.pulse_widths, self.sequential = [], [], None

    def batch(self, kind, jobs):
        """Run (name, text) jobs in their own folders; keep one deck of each kind for the record."""
        jobs = list(jobs)
        if not jobs:
            return []
        self.decks.setdefault(kind, jobs[0][1])
        start = time.monotonic()
        results = spice.run_all(((text, self.folder / "runs" / name) for name, text in jobs), self.workers)
        self.counts[kind] = self.counts.get(kind, 0) + len(jobs)
        self.seconds[kind] = self.seconds.get(kind, 0.0) + time.monotonic() - start
        return results

    def leakage(self):
        all_states = list(states(self.cell))
        results = self.batch("leakage", ((f"leakage_{index}", leakage_deck(self.bench, state))
                                         for index, state in enumerate(all_states)))
        return {when(state): measure_leakage(self.bench, state, result)
                for state, result in zip(all_states, results)}

    def capacitance(self):
        jobs, keys = [], []
        for pin in self.cell.inputs:
            side = tuple((other, self.resting_level(other)) for other in self.cell.inputs if other != pin)
            text, times = capacitance_deck(self.bench, pin, side)
            jobs.append((f"capacitance_{pin}", text))
            keys.append((pin, times))
        results = self.batch("capacitance", jobs)
        return {pin: measure_capacitance(self.bench, pin, result, times) for (pin, times), result in zip(keys, results)}

    def resting_level(self, pin):
        """Level of an input while another one is ramped for its capacitance."""
        return 0

    def job(self, point):
        """Deck of one grid point and what its measurement needs to know."""
        return delay_deck(self.bench, point)

    def measure_point(self, point, result, context, leakage):
        return measure_delay(self.bench, point, result, context, leakage)

    def points(self, points, leakage):
        jobs, contexts = [], []
        for point in points:
            text, context = self.job(point)
            side = "_".join(f"{pin}{bit}" for pin, bit in point.side)
            jobs.append((f"delay_{point.arc.related_pin}_{point.arc.pin}_{side}_{point.slew:g}_{point.load:g}", text))
            contexts.append(context)
        results = self.batch("delay", jobs)
        return {point: self.measure_point(point, result, context, leakage)
                for point, result, context in zip(points, results, contexts)}

    def slowest_side(self, arc, leakage):
        if len(arc.side) == 1:
            return arc.side[0]
        probes = [Point(arc, side, BASE_SLEWS[1], BASE_LOADS[1]) for side in arc.side]
        figures = self.points(probes, leakage)
        worst = measure.slowest({point.side: max(figures[point]["cell_rise"], figures[point]["cell_fall"])
                                 for point in probes})
        return worst

    def load_grid(self):
        """Base loads, and the other index points that are tried for bends."""
        loads = [load for load in LOADS if load <= self.cell.max_capacitance + 1e-12]
        base_loads = [load for load in BASE_LOADS if load in loads]
        if len(base_loads) < 2:
            raise CharError(f"{self.cell.name}: max_capacitance {self.cell.max_capacitance:g} pF leaves too few loads")
        return base_loads, [load for load in loads if load not in base_loads]

    def arc_tables(self, arc, leakage):
        side = self.slowest_side(arc, leakage)
        base_loads, extra_loads = self.load_grid()
        base_slews, extra_slews = self.slew_grid(arc)
        first = [Point(arc, side, slew, load) for slew, load in itertools.product(base_slews, base_loads)]
        first += [Point(arc, side, slew, load) for slew, load in itertools.product(extra_slews, base_loads)]
        first += [Point(arc, side, slew, load) for slew, load in itertools.product(base_slews, extra_loads)]
        figures = self.points(first, leakage)

        def at(slew, load):
            return figures[Point(arc, side, slew, load)]

        kept_slews, kept_loads, record = [], [], []
        for slew in extra_slews:
            low, high = between(base_slews, slew)
            miss = max(bends(at(slew, load), ((low, at(low, load)), (high, at(high, load))), slew)
                       for load in base_loads)
            record.append({"index": "slew", "value": slew, "miss": round(miss, 6), "kept": miss > 0})
            if miss > 0:
                kept_slews.append(slew)
        for load in extra_loads:
            low, high = between(base_loads, load)
            miss = max(bends(at(slew, load), ((low, at(slew, low)), (high, at(slew, high))), load)
                       for slew in base_slews)
            record.append({"index": "load", "value": load, "miss": round(miss, 6), "kept": miss > 0})
            if miss > 0:
                kept_loads.append(load)
        index_1 = sorted(tuple(base_slews) + tuple(kept_slews))
        index_2 = sorted(base_loads + kept_loads)
        figures.update(self.points([Point(arc, side, slew, load) for slew, load in itertools.product(kept_slews, kept_loads)],
                                   leakage))
        names = [name for name in self.table_names if name in at(index_1[0], index_2[0])]
        tables = {name: [[round(at(slew, load)[name], 7) for load in index_2] for slew in index_1] for name in names}
        return side, index_1, index_2, tables, record

    def arcs(self):
        return arcs(self.cell)

    def slew_grid(self, arc):
        """Base input slews of an arc, and the other index points that are tried for bends."""
        return BASE_SLEWS, tuple(slew for slew in SLEWS if slew not in BASE_SLEWS)

    def max_transition(self, pin):
        return SLEWS[-1]

    def run(self):
        leakage = self.leakage()
        capacitance = self.capacitance()
        timing, power, bend_record = [], [], []
        for arc in self.arcs():
            side, index_1, index_2, tables, record = self.arc_tables(arc, leakage)
            common = {"pin": arc.pin, "related_pin": arc.related_pin, "when": None,
                      "index_1": index_1, "index_2": index_2}
            timing.append({**common, "timing_type": arc.kind, "timing_sense": arc.sense,
                           **{name: tables[name] for name in TIMING_TABLES if name in tables}})
            if all(name in tables for name in POWER_TABLES):
                power.append({**common, **{name: tables[name] for name in POWER_TABLES}})
            bend_record.append({"pin": arc.pin, "related_pin": arc.related_pin,
                                "side_state": when(dict(side)) if side else "", "candidates": record})
        return leakage, capacitance, timing, power, bend_record


def characterise(cell, corner, netlist, lef, folder, workers=None, window=None, extracted=None):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharError(f"netlist {netlist} is missing: run signoff extract signoff/obpulse.toml {cell.name} first")
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()
    ngspice = spice.version()
    if cell.ff:
        from obpulse.sequential import SequentialCharacteriser
        characteriser = SequentialCharacteriser(cell, corner, netlist, folder, workers)
    elif cell.pulse:
        from obpulse.pulse import PulseCharacteriser
        options = {key: value for key, value in (("window_path", window), ("extracted", extracted)) if value}
        characteriser = PulseCharacteriser(cell, corner, netlist, folder, workers, **options)
    else:
        characteriser = Characteriser(cell, corner, netlist, folder, workers)
    leakage, capacitance, timing, power, bend_record = characteriser.run()
    pins = {}
    for pin in cell.inputs:
        pins[pin] = {"direction": "input", **{key: round(value, 8) for key, value in capacitance[pin].items()},
                     "max_transition": characteriser.max_transition(pin)}
    for pin in cell.outputs:
        if cell.pulse:
            pins[pin] = {"direction": "output", "pulse_clock": cell.pulse["type"]}
        else:
            pins[pin] = {"direction": "output", "function": cell.functions[pin]}
        pins[pin].update(min_capacitance=LOADS[0], max_capacitance=cell.max_capacitance)
    result = {
        "format": 1,
        "cell": cell.name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "units": UNITS,
        "thresholds": THRESHOLDS,
        "run": f"char {cell.name}/{corner.name} netlist {digest[:12]} {ngspice}",
        "source": {"netlist": str(netlist), "netlist_sha256": digest, "ngspice": ngspice,
                   "models": [line.split("/")[-1] for line in corner.model_lines()],
                   "decks": characteriser.decks},
        "area": lef_area(lef, cell.name),
        "pins": pins,
        "leakage": [{"when": state, "value": round(value, 4)} for state, value in leakage.items()],
        "arcs": timing,
        "power": power,
        "constraints": characteriser.constraints,
        "min_pulse_width": characteriser.pulse_widths,
        "sequential": characteriser.sequential,
        "bends": bend_record,
        "runs": {kind: {"count": characteriser.counts[kind], "seconds": round(characteriser.seconds[kind], 2)}
                 for kind in characteriser.counts},
    }
    if getattr(characteriser, "phase_record", None) is not None:
        result["min_pulse_width_search"] = characteriser.phase_record
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obpulse.characterise")
    parser.add_argument("cell")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the limits file)")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--lef", default="build/lef/obp.lef")
    parser.add_argument("--cells", default="cells/cells.toml")
    parser.add_argument("--limits", default=str(spice.LIMITS))
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--window", help="window file of a pulse cell (default build/window/obp_pgen_1.json)")
    parser.add_argument("--extracted", help="folder of the receiving latch of a pulse cell (default build/extracted)")
    parser.add_argument("-j", "--workers", type=int)
    options = parser.parse_args(argv)
    try:
        cell = load_cell(options.cells, options.cell)
        known = spice.corners(options.limits)
        names = options.corner or list(known)
        unknown = [name for name in names if name not in known]
        if unknown:
            raise CharError(f"no corner {', '.join(unknown)} in {options.limits}")
        netlist = options.netlist or f"build/extracted/{cell.name}.spice"
        for name in names:
            folder = Path(options.out) / cell.name / name
            result = characterise(cell, known[name], netlist, options.lef, folder, options.workers, options.window,
                                  options.extracted)
            target = Path(options.out) / cell.name / f"{name}.json"
            target.write_text(json.dumps(result, indent=1) + "\n")
            runs = ", ".join(f"{kind} {value['count']} in {value['seconds']:.1f} s" for kind, value in result["runs"].items())
            print(f"{target}: {runs}")
    except (CharError, SpiceError, MeasureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
