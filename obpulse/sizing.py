import argparse
import math
import queue
import re
import sys
import time
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import NonlinearConstraint, differential_evolution

from obpulse import build, characterise, lef, measure, pcell_grid, safeguards, schematic, spice, window
from obpulse.measure import MeasureError
from obpulse.spice import SpiceError

REPO = Path(__file__).resolve().parent.parent
CORNER = "typ_1p20V_25C"
SLOW_CORNER = "slow_1p08V_125C"
T_MAX = {"delay": 2.0, "pulse": 1.0}
# the input edge kicks ab over VDD for about 20 ps, which a 5 ps step reads up to 0.006 V low
STEP = "1p"
# the pulse bench carries sixteen receiving latches, and a pulse of 150 ps or more reads to well under
# 1 ps from interpolated points 10 ps apart
PULSE_STEP = "10p"
THRESHOLD = 0.5

# bulk disturbance, in ns and V
BULK_STEP = 0.2
BULK_EDGE = 0.05
BULK_HOLD = 0.5
BULK_GAP = 0.3

FAILED = 1e6
CONSTRAINTS = 6
EDGE = 1e-12
# slower edge over faster at the slow corner, for candidates inside the typical band
SLOW_SYMMETRY = 1.30


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Variable:
    device: str
    quantity: str
    low: float
    high: float


@dataclass
class Setup:
    cell: str
    kind: str
    input: str
    output: str
    sense: str
    target: float
    slew: float
    load: float
    tolerance: float
    seed: int
    population: int
    generations: int
    variables: tuple
    finger: float | None = None
    fingers: dict = field(default_factory=dict)
    pulse: "PulseLimits | None" = None
    slow_symmetry: float = SLOW_SYMMETRY
    compare: str | None = None


def load_setup(path, cell):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    try:
        kind = data["kind"]
        if kind not in T_MAX:
            raise SizingError(f"{path}: kind must be one of {', '.join(T_MAX)}, not {kind!r}")
        sense = data.get("sense", "positive")
        if sense not in ("positive", "negative"):
            raise SizingError(f"{path}: sense must be positive or negative, not {sense!r}")
        variables, fingers = [], {}
        for device, ranges in data["devices"].items():
            if "ng" in ranges:
                fingers[device] = int(ranges["ng"])
                if fingers[device] < 1 or fingers[device] != ranges["ng"]:
                    raise SizingError(f"{path}: {device} ng must be a whole number of at least 1")
            quantities = [quantity for quantity in ("w", "l") if quantity in ranges]
            if not quantities or set(ranges) - {"w", "l", "ng"}:
                raise SizingError(f"{path}: {device} needs a w or l range, and nothing but w, l and ng")
            for quantity in quantities:
                low, high = (float(value) for value in ranges[quantity])
                if not 0 < low < high:
                    raise SizingError(f"{path}: {device} {quantity} range {low} to {high} is not a rising pair")
                variables.append(Variable(device, quantity, low, high))
        if kind == "pulse":
            pulse = pulse_limits(data, path)
            setup = Setup(cell, kind, data["input"], data["output"], sense, 0.0, min(pulse.slews), 0.0, 0.0,
                          int(data["seed"]), int(data["population"]), int(data["generations"]), tuple(variables),
                          data.get("finger"), fingers, pulse)
        else:
            setup = Setup(cell, kind, data["input"], data["output"], sense, float(data["target"]),
                          float(data["slew"]), float(data["load"]), float(data["tolerance"]), int(data["seed"]),
                          int(data["population"]), int(data["generations"]), tuple(variables), data.get("finger"),
                          fingers, slow_symmetry=float(data.get("slow_symmetry", SLOW_SYMMETRY)))
            if not setup.slow_symmetry >= 1:
                raise SizingError(f"{path}: slow_symmetry {setup.slow_symmetry} is a ratio of at least 1")
        setup.compare = data.get("compare")
        if setup.finger is not None and not setup.finger * 1000 >= pcell_grid.MIN_FINGER:
            raise SizingError(f"{path}: finger {setup.finger} um is below the pcell's {pcell_grid.MIN_FINGER / 1000} um")
    except KeyError as error:
        raise SizingError(f"{path}: no {error}") from None
    except (TypeError, ValueError) as error:
        raise SizingError(f"{path}: {error}") from None
    if setup.population < 1 or setup.generations < 1:
        raise SizingError(f"{path}: population and generations must be whole numbers of at least 1")
    return setup


# candidate netlist

def bounds(setup):
    """The loop searches the logarithm of each size, because lengths span more than a decade."""
    return [(np.log(v.low), np.log(v.high)) for v in setup.variables]


def decode(setup, circuit, vector):
    """(w, l, ng) of every device for one candidate, each put on the pcell grid. A sized device keeps
    the finger count that the setup gives it, or else is split into the fewest fingers no wider than
    the setup's finger, where it gives one."""
    values = {(v.device, v.quantity): float(np.exp(x)) for v, x in zip(setup.variables, vector)}
    sized = {v.device for v in setup.variables}
    sizes = {}
    for device in circuit.devices:
        w = values.get((device.name, "w"), device.w)
        l = values.get((device.name, "l"), device.l)
        ng = device.ng
        if device.name in setup.fingers:
            ng = setup.fingers[device.name]
        elif device.name in sized and setup.finger:
            ng = max(1, math.ceil(w / setup.finger - 1e-9))
        w, l = pcell_grid.decode(w, l, ng)
        sizes[device.name] = (w, l, ng)
    return sizes


def wiring(path, circuit):
    """Wiring capacitors of an extracted netlist of the cell, or of a study variant of it, as (name,
    net, net, farad). The subcircuit of the cell's name is read, else the file's only one; each net
    must be one of the schematic's."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such file; extract the cell first")
    names = re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.IGNORECASE | re.MULTILINE)
    if circuit.name not in names and len(names) != 1:
        raise SizingError(f"{path}: no subcircuit {circuit.name}, and {len(names)} others")
    try:
        extracted = schematic.read(path, circuit.name if circuit.name in names else names[0], extracted=True)
    except schematic.SchematicError as error:
        raise SizingError(str(error)) from None
    # spice folds case, and the extraction may spell a net in lower case
    nets = {net.lower(): net for net in (*circuit.ports, *inner_nets(circuit))}
    capacitors = []
    for capacitor, *ends, value in extracted.capacitors:
        unknown = [net for net in ends if net.lower() not in nets]
        if unknown:
            raise SizingError(f"{path}: {capacitor} is on {', '.join(unknown)}, which the schematic of "
                              f"{circuit.name} does not have")
        capacitors.append((capacitor, *(nets[net.lower()] for net in ends), value))
    if not capacitors:
        raise SizingError(f"{path}: no wiring capacitors of {circuit.name}")
    return capacitors


def netlist(circuit, sizes, name, capacitors=()):
    """The schematic with the candidate's sizes, pcell diffusion and each bulk on its own port: NW
    for the PMOS bulks and SUB for the NMOS bulks, so the well and the substrate can be stepped.
    With the layout's wiring capacitors, the devices take the kit's post-layout option, as in an
    extracted netlist, because its pre-layout option adds an estimate of the same parasitics."""
    layout = " pre_layout=0" if capacitors else ""
    lines = [f".subckt {name} {' '.join(circuit.ports)} NW SUB"]
    for device in circuit.devices:
        drain, gate, source, bulk = device.nets
        expected = "VDD" if device.model.endswith("pmos") else "VSS"
        if bulk != expected:
            raise SizingError(f"{circuit.name}/{device.name}: bulk on {bulk}, where the sizing bench expects {expected}")
        w, l, ng = sizes[device.name]
        well = "NW" if expected == "VDD" else "SUB"
        # one device for each finger, as the extraction writes them, because the kit's model ran
        # obp_dly_1 5 % faster with ng fingers in one device than with the same fingers one by one
        fingers = pcell_grid.finger_diffusion(w, ng)
        for index, (ad, as_, pd, ps) in enumerate(fingers):
            name = f"X{device.name}" if ng == 1 else f"X{device.name}_{index}"
            lines.append(f"{name} {drain} {gate} {source} {well} {device.model} w={w / ng:g}u l={l:g}u ng=1 "
                         f"ad={ad:g}p as={as_:g}p pd={pd:g}u ps={ps:g}u{layout}")
    for capacitor, first, second, value in capacitors:
        lines.append(f"{capacitor} {first} {second} {value:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# bench timeline, ns

@dataclass(frozen=True)
class Timeline:
    t_max: float
    ramp: float
    rise: float = 0.5

    @property
    def window(self):
        return self.t_max + 1.0

    @property
    def disturbance_span(self):
        return 2 * (BULK_GAP + 2 * BULK_EDGE + BULK_HOLD) + BULK_GAP

    @property
    def fall(self):
        return self.rise + self.window + self.disturbance_span

    @property
    def stop(self):
        return self.fall + self.window + self.disturbance_span

    def edges(self):
        """(edge, end of its window) for the rising and the falling input edge."""
        return ((self.rise, self.rise + self.window), (self.fall, self.fall + self.window))

    def disturbances(self):
        """Windows with the input held high, then low."""
        return tuple((end, end + self.disturbance_span) for _, end in self.edges())

    def bulk_pulses(self, bulk):
        """Start of each step of one bulk: the substrate first, then the well, in each window."""
        offset = BULK_GAP if bulk == "SUB" else 2 * BULK_GAP + 2 * BULK_EDGE + BULK_HOLD
        return [start + offset for start, _ in self.disturbances()]


def pwl(points):
    return "PWL(" + " ".join(f"{moment:.6g}n {level:.6g}" for moment, level in points) + ")"


def input_source(timeline, vdd):
    return pwl([(0, 0), (timeline.rise, 0), (timeline.rise + timeline.ramp, vdd),
                (timeline.fall, vdd), (timeline.fall + timeline.ramp, 0)])


def bulk_source(timeline, bulk, rest):
    points = [(0, rest)]
    for start in timeline.bulk_pulses(bulk):
        points += [(start, rest), (start + BULK_EDGE, rest + BULK_STEP),
                   (start + BULK_EDGE + BULK_HOLD, rest + BULK_STEP), (start + 2 * BULK_EDGE + BULK_HOLD, rest)]
    return pwl(points)


def probes(setup, circuit):
    inner = [net for net in inner_nets(circuit) if net != setup.output]
    return [f"v({setup.input})", f"v({setup.output})", *(f"v(xdut.{net})" for net in inner), "i(vvdd)"]


def inner_nets(circuit):
    ports = set(circuit.ports)
    nets = []
    for device in circuit.devices:
        for net in device.nets[:3]:
            if net not in ports and net not in nets:
                nets.append(net)
    return nets


def bench(setup, circuit, corner, netlist_path, timeline):
    name = f"{setup.cell}_sizing"
    ports = " ".join(circuit.ports)
    body = [f"Xdut {ports} NW SUB {name}", f"Vvdd VDD 0 {corner.vdd:g}", "Vvss VSS 0 0",
            f"Vin {setup.input} 0 {input_source(timeline, corner.vdd)}",
            f"Vnw NW 0 {bulk_source(timeline, 'NW', corner.vdd)}",
            f"Vsub SUB 0 {bulk_source(timeline, 'SUB', 0.0)}",
            f"Cload {setup.output} 0 {setup.load:g}p"]
    missing = [pin for pin in (setup.input, setup.output, "VDD", "VSS") if pin not in circuit.ports]
    if missing:
        raise SizingError(f"{circuit.name} has no port {', '.join(missing)}")
    return spice.deck(f"{setup.cell} sizing candidate at {corner.name}", corner, netlist_path, body,
                      f"tran {STEP} {timeline.stop:.6g}n", probes(setup, circuit))


# figures of one run

def figures(setup, circuit, result, timeline, vdd):
    t = result["time"] * 1e9
    vin, vout = result[f"v({setup.input})"], result[f"v({setup.output})"]
    nodes = {net: result[f"v(xdut.{net})"] for net in inner_nets(circuit) if net != setup.output}
    nodes[setup.output] = vout
    supply = -result["i(vvdd)"]
    (rise, rise_end), (fall, fall_end) = timeline.edges()
    first, second = ("rise", "fall") if setup.sense == "positive" else ("fall", "rise")
    found = {
        "delay_rise_input": measure.delay(t, vin, vout, vdd, "rise", first, rise, rise_end, THRESHOLD),
        "delay_fall_input": measure.delay(t, vin, vout, vdd, "fall", second, fall, fall_end, THRESHOLD),
    }
    found["delay"] = (found["delay_rise_input"] + found["delay_fall_input"]) / 2
    found["symmetry"] = measure.symmetry(found["delay_rise_input"], found["delay_fall_input"])
    found["charge_fc"] = sum(measure.integral(t, supply, start, end) for start, end in timeline.edges()) * 1e-9 * 1e15

    shoots = [safeguards.overshoot(t, nodes, 0.0, vdd, start, end) for start, end in timeline.edges()]
    finals = ((first == "rise"), (second == "rise"))
    settles = [safeguards.settling(t, nodes, vdd, start, timeline.t_max, end, expected={setup.output: final})
               for (start, end), final in zip(timeline.edges(), finals)]
    moves = [safeguards.disturbance(t, nodes, vdd, start, end) for start, end in timeline.disturbances()]
    for key, pairs in (("overshoot", shoots), ("settle", settles), ("disturbance", moves)):
        node, value = max(pairs, key=lambda pair: pair[1])
        found[key], found[f"{key}_node"] = value, node
    found["toggles"] = sum(safeguards.toggles(t, vout, vdd, start, end) for start, end in timeline.disturbances())
    return found


# pulse generators

PULSE_CONSTRAINTS = 8


@dataclass(frozen=True)
class PulseLimits:
    slews: tuple
    loads: tuple
    window: Path
    guard: float
    peak: float
    falling: float
    slow: bool
    latch: str | None = None
    latch_netlist: Path | None = None
    latches: int = 0
    gate_budget: float = 0.0
    settle_margin: float = 0.0

    def capacitor(self, load):
        """The part of a load that is a capacitor; the receiving latches take the rest."""
        return load - self.latches * self.gate_budget if load > 0 else 0.0

    def instances(self):
        """(slew, load) of every instance of a candidate's bench, slews first."""
        return [(slew, load) for slew in self.slews for load in self.loads]

    def reference(self):
        """Index of the instance whose charge is the objective: fastest slew, least load."""
        return self.instances().index((min(self.slews), min(self.loads)))


def pulse_limits(data, path):
    try:
        table = data["pulse"]
        slews = tuple(float(value) for value in table["slews"])
        loads = tuple(float(value) for value in table["loads"])
        window = REPO / table["window"]
        guard = float(table.get("guard", 0.0))
        peak = float(table["peak"])
        falling = float(table["falling"])
        slow = bool(table.get("slow", True))
        settle_margin = float(table.get("settle_margin", 0.0))
        receiving = table.get("latch")
        latch = latch_netlist = None
        latches, gate_budget = 0, 0.0
        if receiving is not None:
            latch = str(receiving["cell"])
            latch_netlist = REPO / receiving["netlist"]
            latches = int(receiving["count"])
            gate_budget = float(receiving["gate_pf"])
    except KeyError as error:
        raise SizingError(f"{path}: [pulse] has no {error}") from None
    except (TypeError, ValueError) as error:
        raise SizingError(f"{path}: [pulse]: {error}") from None
    if not slews or any(not value > 0 for value in slews) or len(set(slews)) != len(slews):
        raise SizingError(f"{path}: [pulse] slews must be distinct and above 0")
    if not loads or any(value < 0 for value in loads) or len(set(loads)) != len(loads):
        raise SizingError(f"{path}: [pulse] loads must be distinct and not below 0")
    if not 0 <= guard < 0.25:
        raise SizingError(f"{path}: [pulse] guard {guard} must lie from 0 to 0.25")
    if not 0 < peak <= 1 or not 0 < falling < 1:
        raise SizingError(f"{path}: [pulse] peak and falling are shares of VDD")
    if not 0 <= settle_margin < T_MAX["pulse"] / 2:
        raise SizingError(f"{path}: [pulse] settle_margin {settle_margin} ns must lie from 0 to {T_MAX['pulse'] / 2:g}")
    limits = PulseLimits(slews, loads, window, guard, peak, falling, slow, latch, latch_netlist, latches, gate_budget,
                         settle_margin)
    if latch is not None:
        if latches < 1 or not gate_budget > 0:
            raise SizingError(f"{path}: [pulse.latch] needs a count of at least 1 and a gate_pf above 0")
        if any(limits.capacitor(load) < 0 for load in loads):
            raise SizingError(f"{path}: a load is smaller than {latches} {latch} GATE pins")
    return limits


def pulse_window(limits, corner):
    """Window of the pulse width at a corner, in ns, narrowed by the guard at each end."""
    try:
        lower, upper = window.load(limits.window, corner)
    except window.WindowError as error:
        raise SizingError(str(error)) from None
    return lower * 1e-3 * (1 + limits.guard), upper * 1e-3 * (1 - limits.guard)


def instance_ports(circuit, setup, index):
    names = {setup.input: f"{setup.input}{index}", setup.output: f"{setup.output}{index}",
             "VDD": f"VDD{index}", "VSS": "VSS"}
    unknown = [port for port in circuit.ports if port not in names]
    if unknown:
        raise SizingError(f"{circuit.name}: port {', '.join(unknown)} has no place in the pulse bench")
    return [names[port] for port in circuit.ports]


def pulse_bench(setup, circuit, corner, netlist_path, timeline):
    name = f"{setup.cell}_sizing"
    missing = [pin for pin in (setup.input, setup.output, "VDD", "VSS") if pin not in circuit.ports]
    if missing:
        raise SizingError(f"{circuit.name} has no port {', '.join(missing)}")
    limits = setup.pulse
    body = ["Vvss VSS 0 0", f"Vnw NW 0 {bulk_source(timeline, 'NW', corner.vdd)}",
            f"Vsub SUB 0 {bulk_source(timeline, 'SUB', 0.0)}"]
    if limits.latch:
        if not limits.latch_netlist.is_file():
            raise SizingError(f"{limits.latch_netlist}: no such file; run signoff extract signoff/obpulse.toml "
                              f"{limits.latch} first")
        # the latches hold D low on a supply of their own, so only their GATE pins load P
        body += [f".include {limits.latch_netlist.resolve()}", f"Vlatch VLATCH 0 {corner.vdd:g}"]
    probes = []
    inner = [net for net in inner_nets(circuit) if net != setup.output]
    for index, (slew, load) in enumerate(setup.pulse.instances()):
        edge = characterise.ramp(slew)
        source = pwl([(0, 0), (timeline.rise, 0), (timeline.rise + edge, corner.vdd),
                      (timeline.fall, corner.vdd), (timeline.fall + edge, 0)])
        body += [f"Xdut{index} {' '.join(instance_ports(circuit, setup, index))} NW SUB {name}",
                 f"Vvdd{index} VDD{index} 0 {corner.vdd:g}",
                 f"Vin{index} {setup.input}{index} 0 {source}"]
        if load > 0 and limits.latch:
            for latch in range(limits.latches):
                nets = {"Q": f"q{index}_{latch}", "D": "VSS", "GATE": f"{setup.output}{index}", "RESET_B": "VLATCH",
                        "VDD": "VLATCH", "VSS": "VSS"}
                try:
                    pins = characterise.connect(limits.latch_netlist, limits.latch, nets)
                except characterise.CharError as error:
                    raise SizingError(str(error)) from None
                body.append(f"Xlatch{index}_{latch} {pins} {limits.latch}")
        if limits.capacitor(load) > 0:
            body.append(f"Cload{index} {setup.output}{index} 0 {limits.capacitor(load):g}p")
        probes += [f"v({setup.input}{index})", f"v({setup.output}{index})",
                   *(f"v(xdut{index}.{net})" for net in inner), f"i(vvdd{index})"]
    return spice.deck(f"{setup.cell} pulse sizing candidate at {corner.name}", corner, netlist_path, body,
                      f"tran {PULSE_STEP} {timeline.stop:.6g}n", probes)


def pulse_figures(setup, circuit, result, timeline, vdd, window):
    """Pulse widths, peaks and safeguards of every instance of one run, in ns, V and fC."""
    limits = setup.pulse
    t = result["time"] * 1e9
    edges, holds = timeline.edges(), timeline.disturbances()
    (rise, rise_end), (fall, fall_end) = edges
    inner = [net for net in inner_nets(circuit) if net != setup.output]
    widths, peaks, falling = {}, {}, {}
    shoots, settles, moves = [], [], []
    toggles = 0
    for index, (slew, load) in enumerate(limits.instances()):
        label = f"{slew * 1e3:g} ps, {load * 1e3:g} fF"
        out = result[f"v({setup.output}{index})"]
        nodes = {f"{net} ({label})": result[f"v(xdut{index}.{net})"] for net in inner}
        output = f"{setup.output} ({label})"
        nodes[output] = out
        try:
            widths[label] = measure.pulse(t, out, vdd, rise, rise_end)[1]
        except MeasureError:
            widths[label] = 0.0
        peaks[label] = measure.peak(t, out, rise, rise_end)[1]
        falling[label] = measure.peak(t, out, fall, fall_end)[1]
        settling = {name: value for name, value in nodes.items()
                    if name.split(" ")[0] not in safeguards.STACK_NODES}
        clock = result[f"v({setup.input}{index})"]
        for (start, end), direction in zip(edges, ("rise", "fall")):
            # t_max counts from the input's own 50 % crossing, as in the sign-off bench, so a slow
            # input ramp does not eat into it
            crossing = measure.crossing(t, clock, vdd / 2, direction, start, end)
            shoots.append(safeguards.overshoot(t, nodes, 0.0, vdd, start, end))
            settles.append(safeguards.settling(t, settling, vdd, crossing, timeline.t_max - limits.settle_margin,
                                               end, expected={output: False}))
        moves += [safeguards.disturbance(t, nodes, vdd, start, end) for start, end in holds]
        toggles += sum(safeguards.toggles(t, out, vdd, start, end) for start, end in holds)

    reference = limits.reference()
    supply = -result[f"i(vvdd{reference})"]
    loaded = [f"{slew * 1e3:g} ps, {load * 1e3:g} fF" for slew, load in limits.instances() if load == max(limits.loads)]
    lower, upper = window
    found = {"widths": widths, "peaks": peaks, "falling_peaks": falling, "window": window,
             "width_least": min(widths.values()), "width_greatest": max(widths.values()),
             "peak_loaded": min(peaks[label] for label in loaded) / vdd,
             "falling_peak": max(falling.values()) / vdd,
             "charge_fc": sum(measure.integral(t, supply, start, end) for start, end in edges) * 1e-9 * 1e15}
    found["width_low"] = found["width_least"] / lower
    found["width_high"] = found["width_greatest"] / upper
    for key, pairs in (("overshoot", shoots), ("settle", settles), ("disturbance", moves)):
        node, value = max(pairs, key=lambda pair: pair[1])
        found[key], found[f"{key}_node"] = value, node
    found["toggles"] = toggles
    return found


def pulse_constraints(setup, figures):
    limits = setup.pulse
    return np.array([1 - figures["width_low"], figures["width_high"] - 1, limits.peak - figures["peak_loaded"],
                     figures["falling_peak"] - limits.falling, figures["overshoot"] - safeguards.OVERSHOOT,
                     figures["settle"] - safeguards.SETTLE, figures["disturbance"] - safeguards.DISTURBANCE,
                     float(figures["toggles"])])


def pulse_reasons(setup, figures, corner):
    limits = setup.pulse
    lower, upper = figures["window"]
    reasons = [(kind, f"{reason} at {corner}") for kind, reason in safeguards.judge(figures)]
    if figures["width_low"] < 1:
        reasons.append(("width", f"the narrowest pulse is {figures['width_least'] * 1e3:.1f} ps, under "
                                 f"{lower * 1e3:.1f} ps at {corner}"))
    if figures["width_high"] > 1:
        reasons.append(("width", f"the widest pulse is {figures['width_greatest'] * 1e3:.1f} ps, over "
                                 f"{upper * 1e3:.1f} ps at {corner}"))
    if figures["peak_loaded"] < limits.peak:
        reasons.append(("peak", f"P peaks at {figures['peak_loaded']:.1%} of VDD at the largest load at {corner} "
                                f"(limit {limits.peak:.0%})"))
    if figures["falling_peak"] > limits.falling:
        reasons.append(("falling", f"P rises to {figures['falling_peak']:.1%} of VDD after a falling edge at "
                                   f"{corner} (limit {limits.falling:.0%})"))
    return reasons


@dataclass
class Candidate:
    sizes: dict
    figures: dict = field(default_factory=dict)
    failure: tuple | None = None
    reasons: list = field(default_factory=list)

    def constraints(self, setup):
        if setup.kind == "pulse":
            if self.failure:
                return np.full(PULSE_CONSTRAINTS, FAILED)
            values = pulse_constraints(setup, self.figures)
            if "slow" in self.figures:
                values = np.maximum(values, pulse_constraints(setup, self.figures["slow"]))
            return values
        if self.failure:
            return np.full(CONSTRAINTS, FAILED)
        f = self.figures
        # scipy keeps an infeasible trial only when it is no worse on every constraint, so both edges
        # share one entry, the edge further from the target
        band = max(edge_misses(setup, f)) - setup.tolerance
        # a candidate outside the typical band is not run at the slow corner, and its band entry refuses it
        slow = f["slow"]["symmetry"] - setup.slow_symmetry if "slow" in f else 0.0
        return np.array([band, f["overshoot"] - safeguards.OVERSHOOT, f["settle"] - safeguards.SETTLE,
                         f["disturbance"] - safeguards.DISTURBANCE, float(f["toggles"]), slow])

    def objective(self):
        return np.inf if self.failure else self.figures["charge_fc"]


def judge(setup, candidate):
    """Fill in (kind, reason) for each limit a measured candidate breaks."""
    f = candidate.figures
    if setup.kind == "pulse":
        candidate.reasons = pulse_reasons(setup, f, CORNER)
        if "slow" in f:
            candidate.reasons += pulse_reasons(setup, f["slow"], SLOW_CORNER)
        return candidate
    candidate.reasons = safeguards.judge(f)
    for edge, key in (("rising", "delay_rise_input"), ("falling", "delay_fall_input")):
        miss = f[key] / setup.target - 1
        if abs(miss) > setup.tolerance:
            side = "over" if miss > 0 else "under"
            candidate.reasons.append((f"{edge} edge", f"the {edge} input edge's delay {f[key] * 1e3:.1f} ps is "
                                                     f"{abs(miss):.2%} {side} the target of {setup.target * 1e3:g} ps "
                                                     f"(limit {setup.tolerance:.0%})"))
    slow = f.get("slow")
    if slow and slow["symmetry"] > setup.slow_symmetry:
        candidate.reasons.append(("slow symmetry", f"the slower edge is {slow['symmetry']:.3f} times the faster at "
                                                   f"{SLOW_CORNER} (limit {setup.slow_symmetry:.2f})"))
    return candidate


def edge_misses(setup, figures):
    """Distance of the rising and the falling input edge's delay from the target, as shares of it."""
    return (abs(figures["delay_rise_input"] / setup.target - 1), abs(figures["delay_fall_input"] / setup.target - 1))


def in_band(setup, candidate):
    return not candidate.failure and max(edge_misses(setup, candidate.figures)) <= setup.tolerance


# loop

class Loop:
    """Differential evolution over a batch evaluator. Each candidate is decoded before it is
    evaluated, and a decoded candidate is evaluated once."""

    def __init__(self, bounds, decode, evaluate, constraints, objective, seed, population, generations, width,
                 log=None, start=None):
        self.bounds = list(bounds)
        self.start = start
        self.width = width
        self.log = log
        self.decode, self.evaluate = decode, evaluate
        self.constraint_of, self.objective_of = constraints, objective
        self.seed, self.population, self.generations = seed, population, generations
        self.cache = {}
        self.history = []

    def key(self, vector):
        decoded = self.decode(vector)
        return tuple(sorted(decoded.items())) if isinstance(decoded, dict) else tuple(decoded)

    def batch(self, vectors):
        vectors = np.atleast_2d(vectors)
        keys = [self.key(vector) for vector in vectors]
        fresh = [key for key in dict.fromkeys(keys) if key not in self.cache]
        if fresh:
            for key, value in zip(fresh, self.evaluate(fresh)):
                self.cache[key] = value
        return [self.cache[key] for key in keys]

    def _columns(self, x):
        x = np.asarray(x, float)
        return (x.T if x.ndim == 2 else x[None, :]), x.ndim == 1

    def constraint(self, x):
        vectors, single = self._columns(x)
        values = np.array([self.constraint_of(item) for item in self.batch(vectors)]).T
        return values[:, 0] if single else values

    def objective(self, x):
        vectors, single = self._columns(x)
        values = np.array([self.objective_of(item) for item in self.batch(vectors)])
        return values[0] if single else values

    def run(self):
        def progress(intermediate_result):
            self.history.append((len(self.cache), float(intermediate_result.fun)))
            if self.log:
                best = self.batch(np.asarray(intermediate_result.x)[None, :])[0]
                excess = ", ".join(f"{value:.3g}" for value in np.atleast_1d(self.constraint_of(best)))
                self.log(f"generation {len(self.history)}: {len(self.cache)} evaluations, "
                         f"best {intermediate_result.fun:.4g}, constraints {excess}")

        result = differential_evolution(
            self.objective, self.bounds, constraints=(NonlinearConstraint(self.constraint, -np.inf, np.zeros(self.width)),),
            rng=self.seed, popsize=self.population, maxiter=self.generations, tol=0, atol=0, polish=False,
            init="latinhypercube", updating="deferred", vectorized=True, callback=progress, x0=self.start)
        best = self.batch(result.x[None, :])[0]
        return result, best


class Sizer:
    def __init__(self, setup, schematic_path, folder, workers=None, extracted=None, start_from=None):
        self.setup = setup
        self.circuit = schematic.read(schematic_path, setup.cell)
        self.start_from = Path(start_from) if start_from else None
        self.extracted = Path(extracted) if extracted else None
        self.capacitors = wiring(self.extracted, self.circuit) if self.extracted else []
        known = spice.corners(REPO / spice.LIMITS)
        self.corner = known[CORNER]
        self.slow_corner = known[SLOW_CORNER]
        self.windows = {}
        if setup.kind == "pulse":
            self.windows = {name: pulse_window(setup.pulse, name) for name in (CORNER, SLOW_CORNER)}
        self.folder = Path(folder)
        self.workers = workers or spice.workers()
        self.timeline = Timeline(T_MAX[setup.kind], characterise.ramp(setup.slew))
        names = {device.name for device in self.circuit.devices}
        unknown = sorted({v.device for v in setup.variables} - names)
        if unknown:
            raise SizingError(f"{setup.cell}: sized devices {', '.join(unknown)} are not in the schematic")
        self.failures = Counter()
        self.refusals = Counter()
        self.slots = queue.Queue()
        for index in range(self.workers):
            self.slots.put(self.folder / f"worker{index}")

    def decode(self, vector):
        return decode(self.setup, self.circuit, vector)

    def wiring_note(self):
        if not self.extracted:
            return "none (schematic devices with the kit's pre-layout option)"
        digest = spice.digest(self.extracted)
        return (f"{len(self.capacitors)} capacitors of {self.extracted.name} (SHA-256 {digest}), "
                "devices with the kit's post-layout option")

    def simulate(self, sizes, corner=None):
        corner = corner or self.corner
        slot = self.slots.get()
        try:
            slot.parent.mkdir(parents=True, exist_ok=True)
            path = slot.with_suffix(".spice")
            path.write_text(netlist(self.circuit, sizes, f"{self.setup.cell}_sizing", self.capacitors))
            pulse = self.setup.kind == "pulse"
            make = pulse_bench if pulse else bench
            text = make(self.setup, self.circuit, corner, path, self.timeline)
            candidate = Candidate(sizes)
            try:
                result = spice.run(text, slot)
                if pulse:
                    candidate.figures = pulse_figures(self.setup, self.circuit, result, self.timeline, corner.vdd,
                                                      self.windows[corner.name])
                else:
                    candidate.figures = figures(self.setup, self.circuit, result, self.timeline, corner.vdd)
            except SpiceError as error:
                candidate.failure = ("ngspice", str(error))
            except MeasureError as error:
                candidate.failure = ("measure", str(error))
            return candidate
        finally:
            self.slots.put(slot)

    def evaluate(self, keys):
        sizes = [dict(key) for key in keys]
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            candidates = list(pool.map(self.simulate, sizes))
        if self.setup.kind == "pulse" and self.setup.pulse.slow:
            self.slow_runs(candidates)
        elif self.setup.kind == "delay":
            self.slow_delays(candidates)
        for candidate in candidates:
            if candidate.failure:
                self.failures[candidate.failure[0]] += 1
            else:
                judge(self.setup, candidate)
                self.refusals.update(kind for kind, _ in candidate.reasons)
        return candidates

    def slow_runs(self, candidates):
        """Run the candidates that meet every limit at the typical corner again at the slow corner."""
        chosen = [candidate for candidate in candidates
                  if not candidate.failure and np.all(pulse_constraints(self.setup, candidate.figures) <= 0)]
        self.rerun(chosen, lambda figures: figures)

    def slow_delays(self, candidates):
        """Run the candidates inside the typical band on both edges again at the slow corner, where the
        edge that passes a low through the triode PMOS slows the most."""
        chosen = [candidate for candidate in candidates if in_band(self.setup, candidate)]
        self.rerun(chosen, lambda figures: {key: figures[key]
                                            for key in ("delay_rise_input", "delay_fall_input", "symmetry")})

    def rerun(self, chosen, keep):
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            slow = list(pool.map(lambda candidate: self.simulate(candidate.sizes, self.slow_corner), chosen))
        for candidate, again in zip(chosen, slow):
            if again.failure:
                candidate.failure = (f"{again.failure[0]} at {SLOW_CORNER}", again.failure[1])
            else:
                candidate.figures["slow"] = keep(again.figures)

    def start(self):
        """The sizes of the seed schematic as a point of the search, each inside its bounds: the cell's
        own, or a study variant's where it has been sized before."""
        circuit = self.circuit
        if self.start_from:
            circuit = schematic.read(self.start_from, self.start_from.stem)
        sizes = {device.name: device for device in circuit.devices}
        point = []
        for variable, (low, high) in zip(self.setup.variables, bounds(self.setup)):
            value = getattr(sizes[variable.device], variable.quantity)
            # scipy refuses a start that its own rescaling puts a rounding error outside the bounds,
            # so a size on a bound is moved inside by far less than the pcell grid
            point.append(min(max(np.log(value), low + EDGE), high - EDGE))
        return np.array(point)

    def loop(self, seeded=False):
        width = PULSE_CONSTRAINTS if self.setup.kind == "pulse" else CONSTRAINTS
        return Loop(bounds(self.setup), self.decode, self.evaluate, lambda c: c.constraints(self.setup), Candidate.objective,
                    self.setup.seed, self.setup.population, self.setup.generations, width, start=self.start() if seeded else None,
                    log=lambda line: print(f"sizing {self.setup.cell}: {line}", file=sys.stderr, flush=True))

    def run(self, seeded=False):
        started = time.monotonic()
        self.seeded = seeded
        loop = self.loop(seeded)
        result, best = loop.run()
        return Run(self, loop, result, best, time.monotonic() - started)


@dataclass
class Run:
    sizer: Sizer
    loop: Loop
    result: object
    best: Candidate
    seconds: float

    @property
    def evaluations(self):
        return len(self.loop.cache)

    def check(self):
        """The best candidate must be a measured one that keeps every limit."""
        if self.best.failure:
            raise SizingError(f"{self.sizer.setup.cell}: the best candidate failed ({self.best.failure[1]})")
        if self.best.reasons:
            raise SizingError(f"{self.sizer.setup.cell}: no candidate kept every limit; the least bad: "
                              + "; ".join(reason for _, reason in self.best.reasons))
        return self.best

    def aim(self, command):
        setup, corner = self.sizer.setup, self.sizer.corner.name
        common = (f"The objective is the charge drawn from VDD per input pulse. Each candidate was simulated on the "
                  f"schematic, with its sizes put on the pcell grid, the pcell's drain and source areas and perimeters, "
                  f"and the bulks driven as their own nodes.")
        if setup.kind == "pulse":
            limits = setup.pulse
            slews = " and ".join(f"{slew * 1e3:g} ps" for slew in limits.slews)
            loads = " and ".join(f"{load * 1e3:g} fF" for load in limits.loads)
            receiving = (f" Each load above 0 is {limits.latches} {limits.latch} at {limits.gate_budget * 1e3:g} fF "
                         f"of GATE and a capacitor of the rest." if limits.latch else "")
            margin = (f" Settling is judged {limits.settle_margin * 1e3:g} ps before t_max." if limits.settle_margin
                      else "")
            return (f"{setup.cell} was sized by `{command}` for the least charge per input pulse with the width of "
                    f"{setup.output} at 50 % inside its window (from {limits.window.relative_to(REPO)}, narrowed by "
                    f"{limits.guard:.0%} at each end), at input slews of {slews} and loads of {loads} on "
                    f"{setup.output}, a peak of {setup.output} of at least {limits.peak:.0%} of VDD at the largest load, "
                    f"and at most {limits.falling:.0%} of VDD on {setup.output} after a falling input edge.{receiving}"
                    f"{margin} Candidates "
                    f"that meet every limit at {corner} are run again at {SLOW_CORNER}, against its own window. "
                    f"The charge is that of the instance at {min(limits.slews) * 1e3:g} ps and "
                    f"{min(limits.loads) * 1e3:g} fF. {common}")
        return (f"{setup.cell} was sized by `{command}` for a delay of {setup.target * 1e3:g} ps on both edges "
                f"(the delay after a rising and after a falling input edge, each within {setup.tolerance:.0%}) at "
                f"{corner}, with an input slew of {setup.slew * 1e3:g} ps and {setup.load * 1e3:g} fF on "
                f"{setup.output}. Candidates inside that band are run again at {SLOW_CORNER}, where the slower "
                f"edge may be at most {setup.slow_symmetry:.2f} times the faster. {common}")

    def first_generation(self):
        if not getattr(self.sizer, "seeded", False):
            return "latin hypercube"
        seed = self.sizer.start_from or REPO / "cells" / self.sizer.setup.cell / f"{self.sizer.setup.cell}.spice"
        try:
            seed = seed.relative_to(REPO)
        except ValueError:
            pass
        return f"latin hypercube, with the sizes of {seed} before the run as one member"

    def report(self, command):
        setup, best, f = self.sizer.setup, self.best, self.best.figures
        lines = [f"# Sizing run of {setup.cell}", "", self.aim(command), "",
                 "| setting | value |", "|---|---|",
                 f"| seed | {setup.seed} |",
                 f"| population | {setup.population} per variable ({setup.population * len(setup.variables)} candidates) |",
                 f"| generations | {setup.generations} |",
                 f"| first generation | {self.first_generation()} |",
                 f"| evaluations | {self.evaluations} (distinct decoded candidates) |",
                 f"| failed simulations | {_counts(self.sizer.failures)} |",
                 f"| refusals by limit | {_counts(self.sizer.refusals)} |",
                 f"| t_max | {self.sizer.timeline.t_max:g} ns |",
                 f"| wiring | {self.sizer.wiring_note()} |",
                 f"| wall time | {self.seconds / 60:.1f} min on {self.sizer.workers} workers |",
                 f"| ngspice | {spice.version()} |", "",
                 "## Bounds and result", "",
                 "| device | W range (um) | L range (um) | W (um) | L (um) | fingers |", "|---|---|---|---|---|---|"]
        ranges = {}
        for v in setup.variables:
            ranges.setdefault(v.device, {})[v.quantity] = f"{v.low:g} to {v.high:g}"
        for device in self.sizer.circuit.devices:
            w, l, ng = best.sizes[device.name]
            sized = ranges.get(device.name, {})
            lines.append(f"| {device.name} | {sized.get('w', 'fixed')} | {sized.get('l', 'fixed')} | {w:g} | {l:g} | {ng} |")
        lines += ["", "## Figures of the best candidate", ""]
        if best.failure:
            lines += [f"The best candidate failed ({best.failure[0]}): {best.failure[1]}", ""]
        elif setup.kind == "pulse":
            lines += _pulse_table(setup, f, self.sizer.corner.name)
            if "slow" in f:
                lines += _pulse_table(setup, f["slow"], SLOW_CORNER)
            else:
                lines += [f"The best candidate was not run at {SLOW_CORNER}, because it misses a limit at "
                          f"{self.sizer.corner.name}.", ""]
        else:
            lines += _figure_table(setup, f, self.sizer.corner.name)
        if best.reasons:
            lines += ["It breaks these limits: " + "; ".join(reason for _, reason in best.reasons) + ".", ""]
        lines += ["## Best charge by generation", "",
                  "| generation | evaluations | charge (fC) |", "|---|---|---|"]
        for generation, (count, value) in enumerate(self.loop.history, 1):
            shown = f"{value:.2f}" if np.isfinite(value) else "no feasible candidate"
            lines.append(f"| {generation} | {count} | {shown} |")
        return "\n".join(lines) + "\n"


def _figure_table(setup, f, corner):
    band = f"{setup.target * 1e3:g} ps within {setup.tolerance:.0%}"
    lines = ["| figure | value | limit |", "|---|---|---|",
             f"| delay, rising input, {corner} | {f['delay_rise_input'] * 1e3:.1f} ps | {band} |",
             f"| delay, falling input, {corner} | {f['delay_fall_input'] * 1e3:.1f} ps | {band} |",
             f"| mean delay, {corner} | {f['delay'] * 1e3:.1f} ps | |",
             f"| slower edge over faster, {corner} | {f['symmetry']:.3f} | |"]
    slow = f.get("slow")
    if slow:
        lines += [f"| delay, rising input, {SLOW_CORNER} | {slow['delay_rise_input'] * 1e3:.1f} ps | |",
                  f"| delay, falling input, {SLOW_CORNER} | {slow['delay_fall_input'] * 1e3:.1f} ps | |",
                  f"| slower edge over faster, {SLOW_CORNER} | {slow['symmetry']:.3f} | at most "
                  f"{setup.slow_symmetry:.2f} |"]
    else:
        lines.append(f"| slower edge over faster, {SLOW_CORNER} | not run, outside the typical band | at most "
                     f"{setup.slow_symmetry:.2f} |")
    return lines + _safeguard_rows(f)


def _safeguard_rows(f):
    return [f"| charge per input pulse | {f['charge_fc']:.2f} fC | smallest |",
            f"| over- or undershoot | {f['overshoot']:.3f} V ({f['overshoot_node']}) | {safeguards.OVERSHOOT} V |",
            f"| distance from rail at t_max | {f['settle']:.2%} of VDD ({f['settle_node']}) | {safeguards.SETTLE:.0%} |",
            f"| move under a 0.2 V bulk step | {f['disturbance']:.2%} of VDD ({f['disturbance_node']}) | "
            f"{safeguards.DISTURBANCE:.0%} |",
            f"| output toggles under the bulk steps | {f['toggles']} | 0 |", ""]


def _pulse_table(setup, f, corner):
    lower, upper = f["window"]
    lines = [f"At {corner}, with the window {lower * 1e3:.1f} to {upper * 1e3:.1f} ps after the guard:", "",
             "| input slew and load | width of P | peak of P | peak after the falling edge |", "|---|---|---|---|"]
    for label, width in f["widths"].items():
        lines.append(f"| {label} | {width * 1e3:.1f} ps | {f['peaks'][label]:.3f} V | {f['falling_peaks'][label]:.3f} V |")
    lines += ["", "| figure | value | limit |", "|---|---|---|",
              f"| narrowest pulse over the lower end | {f['width_low']:.3f} | at least 1 |",
              f"| widest pulse over the upper end | {f['width_high']:.3f} | at most 1 |",
              f"| peak at the largest load | {f['peak_loaded']:.1%} of VDD | at least {setup.pulse.peak:.0%} |",
              f"| peak after a falling edge | {f['falling_peak']:.1%} of VDD | at most {setup.pulse.falling:.0%} |",
              *_safeguard_rows(f)]
    return lines


def _counts(counter):
    if not counter:
        return "none"
    return ", ".join(f"{kind} {count}" for kind, count in sorted(counter.items()))


# schematic

DEVICE_LINE = re.compile(r"^(X(\S+)\s.*?)\bw=\S+\s+l=\S+(?:\s+ng=\S+)?(.*)$", re.IGNORECASE)


def rewrite(text, cell, sizes, note, name=None):
    """The schematic text with new (w, l, ng), its sizes note replaced, and, for a study variant, the
    subcircuit renamed. The note is the comment block that starts with '* sizes:'."""
    lines = text.splitlines()
    out, seen, skipping, noted = [], set(), False, False
    for line in lines:
        if line.startswith("* sizes:"):
            skipping = True
            if not noted:
                out += [f"* sizes: {note[0]}", *(f"* {more}" for more in note[1:])]
                noted = True
            continue
        if skipping and line.startswith("*"):
            continue
        skipping = False
        match = DEVICE_LINE.match(line)
        if match and match.group(2) in sizes:
            w, l, ng = sizes[match.group(2)]
            line = f"{match.group(1)}w={w:g}u l={l:g}u ng={ng}{match.group(3)}"
            seen.add(match.group(2))
        if name and name != cell:
            line = re.sub(rf"^(\.(?:subckt|ends)\s+){re.escape(cell)}\b", rf"\g<1>{name}", line, flags=re.IGNORECASE)
            if line.startswith(f"* {cell}:"):
                line = f"* {name}:" + line[len(cell) + 3:]
        out.append(line)
    if not noted:
        raise SizingError(f"{cell}: the schematic has no '* sizes:' note to replace")
    missing = sorted(set(sizes) - seen)
    if missing:
        raise SizingError(f"{cell}: no device line for {', '.join(missing)}")
    return "\n".join(out) + "\n"


VARIANT_MACRO = 'load File.expand_path("../{base}/{base}.rb", __dir__)\n'


REFUSED = "refused by the sizing limits:"


def write_result(run, command, name=None, root=REPO, keep_refused=False, area=True):
    """Write the run's report, then, when its best candidate keeps every limit, the sized schematic
    (the cell's own, or a study variant under a new name with a macro that draws it like the cell).
    With keep_refused, a study variant whose best candidate breaks a limit is written too, and its
    schematic names the limits it breaks."""
    setup = run.sizer.setup
    name = name or setup.cell
    report = Path(root) / "runs" / "sizing" / f"{name}.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(run.report(command))
    if keep_refused and name == setup.cell:
        raise SizingError(f"{setup.cell}: only a study variant may keep a refused candidate")
    best = run.best
    if best.failure or not keep_refused:
        best = run.check()
    source = Path(root) / "cells" / setup.cell / f"{setup.cell}.spice"
    note = [f"from the sizing run in runs/sizing/{name}.md ({run.result.nit} generations, "
            f"{run.evaluations} evaluations, seed {setup.seed}),"]
    if setup.kind == "pulse":
        note.append(f"pulse width {best.figures['width_least'] * 1e3:.1f} to {best.figures['width_greatest'] * 1e3:.1f} ps "
                    f"at {run.sizer.corner.name}, {best.figures['charge_fc']:.2f} fC per input pulse")
    else:
        note.append(f"delay {best.figures['delay_rise_input'] * 1e3:.1f} ps rising and "
                    f"{best.figures['delay_fall_input'] * 1e3:.1f} ps falling for a target of {setup.target * 1e3:g} ps "
                    f"at {run.sizer.corner.name}, {best.figures['charge_fc']:.2f} fC per input pulse")
    note += [f"{REFUSED} {reason}" for _, reason in best.reasons]
    sized = {v.device for v in setup.variables}
    text = rewrite(source.read_text(), setup.cell, {k: v for k, v in best.sizes.items() if k in sized}, note, name)
    target = Path(root) / "cells" / name / f"{name}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    if name != setup.cell:
        macro = target.with_suffix(".rb")
        if not macro.exists():
            macro.write_text(VARIANT_MACRO.format(base=setup.cell))
    if area:
        with report.open("a") as handle:
            handle.write(area_section(name, setup, root))
    return target, report


def area_section(name, setup, root=REPO):
    """The area of the cell drawn from the new schematic by its own macro, beside the kit cell of the
    setup's compare key."""
    folder = Path(root) / "build" / "sizing" / name / "drawn"
    try:
        gds = build.build(name, root, folder)
        width, height, sites = lef.drawn_size(gds, name)
    except (build.BuildError, lef.LefError) as error:
        raise SizingError(f"{name}: the sized cell could not be drawn: {error}") from None
    lines = ["", "## Area", "", "| cell | width (um) | height (um) | sites | area (um2) |", "|---|---|---|---|---|",
             f"| {name} | {width:.2f} | {height:.2f} | {sites} | {width * height:.2f} |"]
    if setup.compare:
        try:
            kit_width, kit_height, kit_sites = lef.kit_size(setup.compare, pdk_root=spice.pdk_root())
        except lef.LefError as error:
            raise SizingError(str(error)) from None
        lines.append(f"| {setup.compare} | {kit_width:.2f} | {kit_height:.2f} | {kit_sites} | "
                     f"{kit_width * kit_height:.2f} |")
    lines += ["", f"The first row is the cell as its macro draws these sizes, in build/sizing/{name}/drawn."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obpulse.sizing")
    parser.add_argument("cell")
    parser.add_argument("--target-ps", type=float, help="target delay in ps (default: the cell's sizing.toml)")
    parser.add_argument("--name", help="write a study variant of this name instead of rewriting the cell")
    parser.add_argument("--extracted", type=Path, help="extracted netlist that gives the wiring "
                        "(default: build/extracted/CELL.spice)")
    parser.add_argument("--setup", type=Path, help="sizing setup (default: cells/CELL/sizing.toml)")
    parser.add_argument("--keep-refused", action="store_true",
                        help="write a study variant even when its best candidate breaks a limit")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--seeded", action="store_true",
                        help="make the schematic's present sizes one member of the first generation")
    args = parser.parse_args(argv)
    try:
        setup = load_setup(args.setup or REPO / "cells" / args.cell / "sizing.toml", args.cell)
        if args.target_ps:
            setup.target = args.target_ps / 1000
        name = args.name or args.cell
        variant = REPO / "cells" / name / f"{name}.spice"
        sizer = Sizer(setup, REPO / "cells" / args.cell / f"{args.cell}.spice",
                      REPO / "build" / "sizing" / name, args.workers,
                      extracted=args.extracted or REPO / "build" / "extracted" / f"{args.cell}.spice",
                      start_from=variant if name != args.cell and variant.is_file() else None)
        run = sizer.run(args.seeded)
        command = "python -m obpulse.sizing " + " ".join(argv if argv is not None else sys.argv[1:])
        schematic_path, report = write_result(run, command, name, keep_refused=args.keep_refused)
    except (SizingError, SpiceError, schematic.SchematicError, pcell_grid.GridError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"sizing: {schematic_path} and {report} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
