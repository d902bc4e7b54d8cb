import itertools
import math
import re
from dataclasses import dataclass, field

import numpy as np

from obpulse import measure, spice
from obpulse.characterise import (LOADS, SLEWS, STEP, THRESHOLDS, Arc, Characteriser, CharError, evaluate,
                                  measure_leakage, ramp, states, when)
from obpulse.measure import MeasureError

CLOCK_INDEX = SLEWS[:4]
CLOCK_SLEWS = (0.0186, 0.174, 0.3294)
DATA_SLEWS = (0.0186, 0.174, 0.6408)
WIDTH_SLEW = 0.0186
CONSTRAINT_LOAD = LOADS[0]
PUSHOUT = 0.10
DISTURBED = 0.10
SETTLED = 0.10

# one trial a window: data set back at PREPARE, stored by a clock edge at SETBACK,
# then the trial edge at TRIAL; a window grows with the load so that the output settles
WINDOW = 5.0
WINDOW_PER_PF = 10.0
PREPARE = 0.4
SETBACK = 1.0
TRIAL = 3.2
HIGH = 0.8
SAFE = 1.0
EDGE_SEARCH = 0.6
LEAKAGE_SETTLE = 4.0

OFFSETS = (1.0, 0.5, 0.3, 0.2, 0.1, 0.05, 0.0, -0.05, -0.1, -0.2, -0.35, -0.5)
WIDTHS = (0.8, 0.5, 0.3, 0.2, 0.15, 0.1, 0.07, 0.05, 0.04)
REFINE = 6
ROUNDS = 3
RESOLUTION = 0.001


@dataclass(frozen=True)
class Flop:
    clock: str
    data: dict
    clear: tuple | None
    preset: tuple | None
    outputs: dict


def _control(expression, cell, role):
    """Pin and asserting level of a clear or preset such as !RESET_B."""
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z_0-9]*)\s*", expression)
    if not match or match.group(2) not in cell.inputs:
        raise CharError(f"{cell.name}: {role} {expression!r} must be one input pin, inverted or not")
    return match.group(2), 0 if match.group(1) else 1


def flop(cell):
    if not cell.ff:
        raise CharError(f"{cell.name} has no ff group")
    clock = cell.ff["clocked_on"].strip()
    if clock not in cell.inputs:
        raise CharError(f"{cell.name}: clocked_on must name one input pin, not {clock!r}")
    expression = cell.ff["next_state"]
    if re.search(r"\bIQN?\b", expression):
        raise CharError(f"{cell.name}: a next_state that reads the stored state is not characterised yet")
    pins = [pin for pin in cell.inputs if re.search(rf"\b{pin}\b", expression)]
    data = {}
    for pin in pins:
        others = [other for other in pins if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            low, high = evaluate(expression, {**side, pin: 0}), evaluate(expression, {**side, pin: 1})
            if low != high:
                data[pin] = (tuple(side.items()), high)
                break
    if not data:
        raise CharError(f"{cell.name}: next_state {expression!r} depends on no input")
    outputs = {}
    for pin, function in cell.functions.items():
        if function.strip() == "IQ":
            outputs[pin] = 1
        elif function.strip() == "IQN":
            outputs[pin] = 0
    if not outputs:
        raise CharError(f"{cell.name}: no output follows IQ or IQN")
    clear = _control(cell.ff["clear"], cell, "clear") if cell.ff.get("clear") else None
    preset = _control(cell.ff["preset"], cell, "preset") if cell.ff.get("preset") else None
    return Flop(clock, data, clear, preset, outputs)


class Wave:
    """A piecewise-linear source built from edges placed by their 50 % crossing."""

    def __init__(self, level):
        self.points = [(0.0, level)]
        self.level = level

    def to(self, level, middle, slew):
        if level == self.level:
            return
        length = ramp(slew)
        start = middle - length / 2
        if start <= self.points[-1][0] + 1e-6:
            raise CharError(f"an edge at {middle:g} ns overlaps the one before it")
        self.points += [(start, self.level), (start + length, level)]
        self.level = level

    def source(self, vdd):
        return "PWL(" + " ".join(f"{moment:.6g}n {level * vdd:g}" for moment, level in self.points) + ")"


@dataclass
class Trial:
    reference: str
    reference_edge: str
    at: float
    output: str
    edge: str
    end: float
    mode: str = "pushout"


class Run:
    """The stimulus of one ngspice run: trials in successive windows, with the side pins of one
    data pin at the levels that let it through. Slow edges stretch every window, and a heavy
    load lengthens it, so that edges never overlap and the output settles in its window."""

    def __init__(self, cell, flop, vdd, pin=None, slew=WIDTH_SLEW, load=CONSTRAINT_LOAD):
        self.cell, self.flop, self.vdd = cell, flop, vdd
        self.pin = pin or next(iter(flop.data))
        stretch = ramp(slew)
        self.prepare = PREPARE + stretch / 2
        self.setback = SETBACK + stretch
        self.trial = TRIAL + 2.5 * stretch
        self.window = WINDOW + 3.5 * stretch + WINDOW_PER_PF * load
        self.stretch = stretch
        self.trials = []
        levels = dict.fromkeys(cell.inputs, 0)
        for role in (flop.clear, flop.preset):
            if role:
                levels[role[0]] = 1 - role[1]
        for other, bit in flop.data[self.pin][0]:
            levels[other] = bit
        self.waves = {pin: Wave(level) for pin, level in levels.items()}

    def start(self):
        return len(self.trials) * self.window

    def end(self):
        return max(len(self.trials), 1) * self.window

    def edge(self, pin, level, middle, slew):
        self.waves[pin].to(level, middle, slew)

    def data_level(self, value, pin=None):
        """Level of a data pin that makes next_state equal value."""
        pin = pin or self.pin
        side, sense = self.flop.data[pin]
        for other, bit in side:
            if self.waves[other].level != bit:
                raise CharError(f"{other} is not at its side level for {pin}")
        return value if sense else 1 - value

    def clock_pulse(self, rise, width, slew):
        self.edge(self.flop.clock, 1, rise, slew)
        self.edge(self.flop.clock, 0, rise + width, slew)

    def expect(self, value, at, reference, reference_edge, mode="pushout"):
        output, polarity = next(iter(self.flop.outputs.items()))
        level = value if polarity else 1 - value
        self.trials.append(Trial(reference, reference_edge, at, output, "rise" if level else "fall",
                                 self.start() + self.window, mode))

    def control(self):
        """Pin, asserting level and forced value of the clear, else of the preset."""
        if self.flop.clear:
            return (*self.flop.clear, 0)
        if self.flop.preset:
            return (*self.flop.preset, 1)
        raise CharError(f"{self.cell.name} has neither clear nor preset")

    def sources(self):
        return {pin: wave.source(self.vdd) for pin, wave in self.waves.items()}


def setback(run, value, start, clock_slew, data_slew):
    """Store value with a safe clock pulse at the start of a window."""
    run.edge(run.pin, run.data_level(value), start + run.prepare, data_slew)
    run.clock_pulse(start + run.setback, HIGH, clock_slew)


def capture(run, value, clock_slew, data_slew, offset=SAFE):
    """Set back to the other value, then move the data pin `offset` before the clock edge."""
    start = run.start()
    setback(run, 1 - value, start, clock_slew, data_slew)
    at = start + run.trial
    run.edge(run.pin, run.data_level(value), at - offset, data_slew)
    run.clock_pulse(at, HIGH, clock_slew)
    run.expect(value, at, run.flop.clock, "rise")


def hold(run, value, clock_slew, data_slew, offset=SAFE):
    """Capture value, with the data pin leaving it `offset` after the clock edge."""
    start = run.start()
    setback(run, 1 - value, start, clock_slew, data_slew)
    at = start + run.trial
    run.edge(run.pin, run.data_level(value), at - SAFE - run.stretch, data_slew)
    run.clock_pulse(at, HIGH, clock_slew)
    run.edge(run.pin, run.data_level(1 - value), at + offset, data_slew)
    run.expect(value, at, run.flop.clock, "rise")


def forced_with_other_data(run, control_slew):
    """Assert the clear or preset with the data pin at the other value; returns the trial edge."""
    pin, asserted, forced = run.control()
    start = run.start()
    run.edge(run.pin, run.data_level(1 - forced), start + run.prepare, control_slew)
    run.edge(pin, asserted, start + run.setback, control_slew)
    return pin, asserted, forced, start + run.trial


def recovery(run, clock_slew, control_slew, offset=SAFE):
    """Release the clear or preset `offset` before a clock edge that stores the other value."""
    pin, asserted, forced, at = forced_with_other_data(run, control_slew)
    run.edge(pin, 1 - asserted, at - offset, control_slew)
    run.clock_pulse(at, HIGH, clock_slew)
    run.expect(1 - forced, at, run.flop.clock, "rise")


def removal(run, clock_slew, control_slew, offset=SAFE):
    """Release the clear or preset `offset` after a clock edge; the forced value must stay."""
    pin, asserted, forced, at = forced_with_other_data(run, control_slew)
    run.clock_pulse(at, HIGH, clock_slew)
    run.edge(pin, 1 - asserted, at + offset, control_slew)
    run.expect(forced, at, run.flop.clock, "rise", mode="steady")


def width_high(run, value, width, slew=WIDTH_SLEW):
    start = run.start()
    setback(run, 1 - value, start, slew, slew)
    at = start + run.trial
    run.edge(run.pin, run.data_level(value), at - SAFE, slew)
    run.clock_pulse(at, width, slew)
    run.expect(value, at, run.flop.clock, "rise")


def width_low(run, value, width, slew=WIDTH_SLEW):
    start = run.start()
    at = start + run.trial
    run.edge(run.pin, run.data_level(1 - value), start + run.prepare, slew)
    run.edge(run.flop.clock, 1, start + run.setback, slew)
    run.edge(run.pin, run.data_level(value), start + run.setback + PREPARE, slew)
    run.edge(run.flop.clock, 0, at - width, slew)
    run.clock_pulse(at, HIGH, slew)
    run.expect(value, at, run.flop.clock, "rise")


def width_control(run, width, slew=WIDTH_SLEW):
    """Store the unforced value, then assert the clear or preset for `width`."""
    pin, asserted, forced = run.control()
    start = run.start()
    setback(run, 1 - forced, start, slew, slew)
    at = start + run.trial
    run.edge(pin, asserted, at, slew)
    run.edge(pin, 1 - asserted, at + width, slew)
    run.expect(forced, at, pin, "rise" if asserted else "fall")


def control_edge(run, slew):
    """Store the unforced value, then assert the clear or preset: the clear or preset arc."""
    pin, asserted, forced = run.control()
    start = run.start()
    setback(run, 1 - forced, start, WIDTH_SLEW, WIDTH_SLEW)
    at = start + run.trial
    run.edge(pin, asserted, at, slew)
    run.expect(forced, at, pin, "rise" if asserted else "fall")


@dataclass
class Outcome:
    delay: float
    slew: float | None = None
    move: float | None = None


def outcomes(run, result):
    """For each trial: delay and slew from its reference edge to the output edge (an infinite
    delay when the output does not end at the expected rail), or for a steady trial the largest
    move of the output away from its rail after the reference edge."""
    vdd = run.vdd
    t = result["time"] * 1e9
    found = []
    for trial in run.trials:
        output = result[f"v({trial.output})"]
        target = vdd if trial.edge == "rise" else 0.0
        settled = measure.settled(t, output, target, SETTLED * vdd, trial.end - 0.2, trial.end)
        if trial.mode == "steady":
            low, high = measure.peak(t, output, trial.at, trial.end)
            found.append(Outcome(0.0 if settled else math.inf, move=high if target == 0.0 else vdd - low))
            continue
        reference = measure.crossing(t, result[f"v({trial.reference})"], THRESHOLDS["delay"] * vdd,
                                     trial.reference_edge, trial.at - EDGE_SEARCH, trial.at + EDGE_SEARCH)
        try:
            moment = measure.crossing(t, output, THRESHOLDS["delay"] * vdd, trial.edge, reference, trial.end)
            slew = measure.slew(t, output, vdd, trial.edge, reference, trial.end,
                                THRESHOLDS["slew_low"], THRESHOLDS["slew_high"])
        except MeasureError:
            moment, slew = math.inf, None
        found.append(Outcome(moment - reference if settled else math.inf, slew if settled else None))
    return found


def limit(offsets, delays, moves=None, vdd=None):
    """The offset (or width) at the limit, from points that run from safe to failing.
    Push-out trials use the first delay as reference; steady trials use the output's move."""
    order = np.argsort(-np.asarray(offsets, float))
    offsets = np.asarray(offsets, float)[order]
    if moves is not None:
        moves = np.asarray(moves, float)[order]
        return -measure.level_crossing(-offsets, moves, DISTURBED * vdd)
    delays = np.asarray(delays, float)[order]
    if not math.isfinite(delays[0]):
        raise MeasureError(f"the safest point ({offsets[0]:g} ns) does not work")
    return -measure.pushout_limit(-offsets, delays, delays[0], PUSHOUT)


def bracket(offsets, values, failed):
    """The two neighbouring offsets, safest first, between which the first failure lies."""
    pairs = sorted(zip(offsets, values), key=lambda pair: -pair[0])
    for (safe, _), (unsafe, value) in zip(pairs, pairs[1:]):
        if failed(value):
            return safe, unsafe
    raise MeasureError("no point of the sweep fails, so the limit lies beyond it")


def finer(safe, unsafe, count=REFINE):
    step = (safe - unsafe) / (count + 1)
    return [safe - step * index for index in range(1, count + 1)]


# characterisation

def at_offset(build, name="offset", **arguments):
    """A trial builder that takes the run and the swept value."""
    return lambda run, value: build(run, **arguments, **{name: value})


@dataclass
class Sweep:
    name: str
    build: object
    offsets: list
    slew: float
    pin: str = None
    steady: bool = False
    points: dict = field(default_factory=dict)
    value: float | None = None


def failed(sweep, outcome, vdd):
    if sweep.steady:
        return outcome.move > DISTURBED * vdd
    safest = sweep.points[max(sweep.points)]
    return not math.isfinite(outcome.delay) or outcome.delay > safest.delay * (1 + PUSHOUT)


def settle(sweep, vdd, coarse=False):
    """The limit from the points so far, or None with the offsets to try next. A coarse sweep
    is always refined once between the points around its first failure."""
    offsets = sorted(sweep.points, reverse=True)
    found = [sweep.points[offset] for offset in offsets]
    safe, unsafe = bracket(offsets, found, lambda outcome: failed(sweep, outcome, vdd))
    reason = "a coarse sweep is refined"
    if not coarse:
        try:
            if sweep.steady:
                return limit(offsets, None, [outcome.move for outcome in found], vdd), None
            return limit(offsets, [outcome.delay for outcome in found]), None
        except MeasureError as error:
            reason = error
        if safe - unsafe <= RESOLUTION:
            # capture fails before the output is pushed out by 10 %: the last safe point stands
            return safe, None
    return None, (finer(safe, unsafe), reason)


def worst(values):
    """The greatest of several limits; each must be a number."""
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"limits {values} are not all numbers")
    return max(values)


class SequentialCharacteriser(Characteriser):
    def __init__(self, cell, corner, netlist, folder, workers=None):
        super().__init__(cell, corner, netlist, folder, workers)
        self.flop = flop(cell)
        self.sequential = {"kind": "ff", "state": "IQ", "clocked_on": cell.ff["clocked_on"],
                           "next_state": cell.ff["next_state"], "clear": cell.ff.get("clear"),
                           "preset": cell.ff.get("preset")}

    def new_run(self, pin=None, slew=WIDTH_SLEW, load=CONSTRAINT_LOAD):
        return Run(self.cell, self.flop, self.corner.vdd, pin, slew, load)

    def deck(self, title, run, load=CONSTRAINT_LOAD):
        probes = [f"v({pin})" for pin in (*self.cell.inputs, *self.flop.outputs)] + ["i(vvdd)"]
        probes += [f"i(vpin_{pin})" for pin in self.cell.inputs]
        return self.bench.deck(title, run.sources(), dict.fromkeys(self.flop.outputs, load),
                               f"tran {STEP} {run.end():.6g}n", probes)

    # arcs

    def arcs(self):
        found = []
        for output, polarity in self.flop.outputs.items():
            found.append(Arc(output, self.flop.clock, "non_unate", ((),), "rising_edge"))
            for role, kind, forced in ((self.flop.clear, "clear", 0), (self.flop.preset, "preset", 1)):
                if role:
                    pin, asserted = role
                    falls = (forced if polarity else 1 - forced) == 0
                    sense = "positive_unate" if (asserted == 0) == falls else "negative_unate"
                    found.append(Arc(output, pin, sense, ((),), kind))
        return found

    def slew_grid(self, arc):
        if arc.kind == "rising_edge":
            return CLOCK_INDEX, ()
        return super().slew_grid(arc)

    def max_transition(self, pin):
        """The clock takes the kit's first four slews; a pin with constraint tables takes their range."""
        if pin == self.flop.clock:
            return CLOCK_INDEX[-1]
        if pin in self.flop.data or any(role and role[0] == pin for role in (self.flop.clear, self.flop.preset)):
            return DATA_SLEWS[-1]
        return super().max_transition(pin)

    def job(self, point):
        if point.arc.kind == "combinational":
            return super().job(point)
        run = self.new_run(slew=point.slew, load=point.load)
        if point.arc.kind == "rising_edge":
            capture(run, 1, point.slew, WIDTH_SLEW)
            capture(run, 0, point.slew, WIDTH_SLEW)
        else:
            control_edge(run, point.slew)
        title = f"{self.cell.name} {point.arc.related_pin} to {point.arc.pin} slew {point.slew:g} ns load {point.load:g} pF"
        return self.deck(title, run, point.load), run

    def measure_point(self, point, result, run, leakage):
        if point.arc.kind == "combinational":
            return super().measure_point(point, result, run, leakage)
        figures = {}
        for trial, outcome in zip(run.trials, outcomes(run, result)):
            if not math.isfinite(outcome.delay):
                raise MeasureError(f"{trial.output} did not reach its {trial.edge} rail after {trial.reference}")
            figures[f"cell_{trial.edge}"] = outcome.delay
            figures[f"{trial.edge}_transition"] = outcome.slew
        return figures

    # leakage and capacitance

    def leakage(self):
        """Leakage of every reachable state. A transient stores the value and brings the inputs to
        the state; the operating point is then solved from every net's final voltage, because a
        stacked node can take tens of nanoseconds to settle in a transient."""
        output, polarity = next(iter(self.flop.outputs.items()))
        setting, keys = [], []
        for state in states(self.cell):
            for stored in (0, 1):
                forced = self.forced(state)
                if forced is not None and forced != stored:
                    continue
                run = self.new_run()
                self.hold_state(run, state, stored)
                level = stored if polarity else 1 - stored
                name = when({**state, output: level})
                text = spice.deck(f"{self.cell.name} state {name}", self.corner, self.netlist, self.body(run),
                                  f"tran {STEP} {run.end():.6g}n", ["all"])
                setting.append((f"state_{len(setting)}", text))
                keys.append((name, state, level))
        settled = self.batch("leakage", setting)
        jobs = []
        for (name, state, level), result in zip(keys, settled):
            nets = {key[2:-1]: values[-1] for key, values in result.signals.items()
                    if re.fullmatch(r"v\(xdut\.[^.#]+\)", key)}
            if not nets:
                raise MeasureError(f"state {name}: the transient wrote no inner net of the cell")
            sources = {pin: f"DC {bit * self.corner.vdd:g}" for pin, bit in state.items()}
            body = self.bench.body(sources, {}) + [".nodeset " + " ".join(f"v({net})={value:.6g}"
                                                                          for net, value in sorted(nets.items()))]
            probes = ["i(vvdd)", f"v({output})"] + [f"i(vpin_{pin})" for pin in state]
            jobs.append((f"leakage_{len(jobs)}", spice.deck(f"{self.cell.name} leakage {name}", self.corner,
                                                             self.netlist, body, "op", probes)))
        results = self.batch("leakage", jobs)
        found = {}
        for (name, state, level), result in zip(keys, results):
            if abs(result[f"v({output})"][0] - level * self.corner.vdd) > SETTLED * self.corner.vdd:
                raise MeasureError(f"state {name} did not hold at the operating point")
            found[name] = measure_leakage(self.bench, state, result)
        return found

    def body(self, run, load=CONSTRAINT_LOAD):
        return self.bench.body(run.sources(), dict.fromkeys(self.flop.outputs, load))

    def forced(self, state):
        for role, value in ((self.flop.clear, 0), (self.flop.preset, 1)):
            if role and state[role[0]] == role[1]:
                return value
        return None

    def hold_state(self, run, state, stored):
        """Store a value with a clock pulse, then bring the inputs to a state and wait."""
        setback(run, stored, 0.0, WIDTH_SLEW, WIDTH_SLEW)
        moment = run.setback + HIGH + PREPARE
        if state[self.flop.clock]:
            run.edge(self.flop.clock, 1, moment, WIDTH_SLEW)
        for pin in self.cell.inputs:
            if pin != self.flop.clock:
                moment += PREPARE
                run.edge(pin, state[pin], moment, WIDTH_SLEW)
        run.window = moment + LEAKAGE_SETTLE

    def resting_level(self, pin):
        return self.new_run().waves[pin].level

    # constraints

    def sweeps(self, sweeps):
        vdd = self.corner.vdd
        queue = {index: list(sweep.offsets) for index, sweep in enumerate(sweeps)}
        for round_ in range(ROUNDS + 1):
            jobs, runs = [], []
            for index, offsets in queue.items():
                sweep = sweeps[index]
                run = self.new_run(sweep.pin, sweep.slew)
                for offset in offsets:
                    sweep.build(run, offset)
                jobs.append((f"{sweep.name}_{round_}", self.deck(f"{self.cell.name} {sweep.name}", run)))
                runs.append((index, offsets, run))
            results = self.batch("constraint", jobs)
            following = {}
            for (index, offsets, run), result in zip(runs, results):
                sweep = sweeps[index]
                sweep.points.update(zip(offsets, outcomes(run, result)))
                value, more = settle(sweep, vdd, coarse=round_ == 0)
                if more is None:
                    sweep.value = value
                elif round_ == ROUNDS:
                    raise MeasureError(f"{sweep.name}: {more[1]}")
                else:
                    following[index] = more[0]
            queue = following
            if not queue:
                break
        return sweeps

    def constraint_sweeps(self):
        sweeps = []
        for pin, (side, sense) in self.flop.data.items():
            for data_slew, clock_slew in itertools.product(DATA_SLEWS, CLOCK_SLEWS):
                for edge in ("rise", "fall"):
                    rising = edge == "rise"
                    setup_value = int(rising == bool(sense))
                    tag = f"{pin}_{edge}_{data_slew:g}_{clock_slew:g}"
                    arguments = {"clock_slew": clock_slew, "data_slew": data_slew}
                    sweeps.append(Sweep(f"setup_{tag}", at_offset(capture, value=setup_value, **arguments),
                                        list(OFFSETS), max(data_slew, clock_slew), pin))
                    sweeps.append(Sweep(f"hold_{tag}", at_offset(hold, value=1 - setup_value, **arguments),
                                        list(OFFSETS), max(data_slew, clock_slew), pin))
        for role in (self.flop.clear, self.flop.preset):
            if role:
                for control_slew, clock_slew in itertools.product(DATA_SLEWS, CLOCK_SLEWS):
                    tag = f"{role[0]}_{control_slew:g}_{clock_slew:g}"
                    arguments = {"clock_slew": clock_slew, "control_slew": control_slew}
                    sweeps.append(Sweep(f"recovery_{tag}", at_offset(recovery, **arguments),
                                        list(OFFSETS), max(control_slew, clock_slew)))
                    sweeps.append(Sweep(f"removal_{tag}", at_offset(removal, **arguments),
                                        list(OFFSETS), max(control_slew, clock_slew), steady=True))
        for value in (0, 1):
            sweeps.append(Sweep(f"width_high_{value}", at_offset(width_high, value=value, name="width"),
                                list(WIDTHS), WIDTH_SLEW))
            sweeps.append(Sweep(f"width_low_{value}", at_offset(width_low, value=value, name="width"),
                                list(WIDTHS), WIDTH_SLEW))
        if self.flop.clear or self.flop.preset:
            sweeps.append(Sweep("width_control", at_offset(width_control, name="width"), list(WIDTHS), WIDTH_SLEW))
        return sweeps

    def run(self):
        found = super().run()
        sweeps = {sweep.name: sweep for sweep in self.sweeps(self.constraint_sweeps())}
        self.constraints = self.tables(sweeps)
        self.pulse_widths = [{"pin": self.flop.clock,
                              "high": round(worst([sweeps[f"width_high_{value}"].value for value in (0, 1)]), 6),
                              "low": round(worst([sweeps[f"width_low_{value}"].value for value in (0, 1)]), 6)}]
        for role in (self.flop.clear, self.flop.preset):
            if role:
                width = round(sweeps["width_control"].value, 6)
                self.pulse_widths.append({"pin": role[0], "high": width if role[1] else None,
                                          "low": None if role[1] else width})
        return found

    def tables(self, sweeps):
        entries = []

        def table(prefix):
            return [[round(sweeps[f"{prefix}_{data:g}_{clock:g}"].value, 6) for clock in CLOCK_SLEWS]
                    for data in DATA_SLEWS]

        common = {"related_pin": self.flop.clock, "index_1": list(DATA_SLEWS), "index_2": list(CLOCK_SLEWS)}
        for pin in self.flop.data:
            for check in ("setup", "hold"):
                entries.append({"pin": pin, "timing_type": f"{check}_rising", **common,
                                "rise_constraint": table(f"{check}_{pin}_rise"),
                                "fall_constraint": table(f"{check}_{pin}_fall")})
        for role in (self.flop.clear, self.flop.preset):
            if role:
                edge = "rise_constraint" if role[1] == 0 else "fall_constraint"
                for check in ("recovery", "removal"):
                    entries.append({"pin": role[0], "timing_type": f"{check}_rising", **common,
                                    edge: table(f"{check}_{role[0]}")})
        return entries
