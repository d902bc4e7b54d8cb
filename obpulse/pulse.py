import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from obpulse import measure, spice, window
from obpulse.characterise import (LOADS, POWER_TABLES, SETTLE_CHECK, SETTLED, STEP, THRESHOLDS, TIMING_TABLES, Arc,
                                  Characteriser, CharError, connect, extracted_netlists, measure_leakage,
                                  pulse_source, ramp, settle_time, states, when)
from obpulse.measure import MeasureError
from obpulse.sequential import CLOCK_INDEX
from obpulse.spice import SpiceError

CLOCK_FALL_POWER = "clock_fall_power"
EXTRACTED = Path("build/extracted")
WINDOW = Path("build/window/obp_pgen_1.json")

# least clock phases
PHASES = ("high", "low")
PEAK = 0.9
DELAY_LIMIT = 0.10
TOP = 1.0
STEP_DOWN = 0.05
SHORTEST = 0.05
CLOSING = 0.002
REFINE = 3
TRIALS = 32
PER_RUN = 4
# trial times are whole tenths of a ps
RESOLUTION = 0.0001
DATA_SLEW = 0.0186

# one block a trial, in ns between 50 % crossings: a reference pulse after a long low and with a long
# high stores the old value, D moves, the trial, D returns, and the latches are read before the next block
RELEASE = 0.3
FIRST = 1.0
LONG = 1.5
MOVE_BEFORE_FALL = 0.3
RETURN = 1.2
KEEP = 0.5
MARGIN = 0.1
OLD, NEW = 0, 1


def pulse_deck(bench, point):
    cell = bench.cell
    clock, output = cell.pulse["clock"], cell.outputs[0]
    source, times = pulse_source(0.0, bench.corner.vdd, point.slew, settle_time(point.load))
    probes = [f"v({clock})", f"v({output})", "i(vvdd)"]
    text = bench.deck(f"{cell.name} {clock} to {output} slew {point.slew:g} ns load {point.load:g} pF",
                      {clock: source}, {output: point.load}, f"tran {STEP} {times[-1]:.6g}n", probes)
    return text, times


def measure_pulse(bench, point, result, times, leakage):
    """Both edges of the pulse that a rising clock edge makes, and the energy of each clock edge.
    The rising window holds the whole pulse, so its energy is that of the pulse event."""
    cell, vdd = bench.cell, bench.corner.vdd
    clock, output = cell.pulse["clock"], cell.outputs[0]
    t = result["time"] * 1e9
    vin, vout, supply = result[f"v({clock})"], result[f"v({output})"], -result["i(vvdd)"]
    half = THRESHOLDS["delay"] * vdd
    low, high = THRESHOLDS["slew_low"], THRESHOLDS["slew_high"]
    where = f"{output} at slew {point.slew:g} ns and load {point.load:g} pF"

    # rising clock edge
    start, end = times[1], times[3]
    edge = measure.crossing(t, vin, half, "rise", start, end)
    try:
        rise = measure.crossing(t, vout, half, "rise", start, end)
    except MeasureError:
        raise MeasureError(f"{where} never crosses 50 % after the rising {clock} edge") from None
    try:
        fall = measure.crossing(t, vout, half, "fall", rise, end)
    except MeasureError:
        raise MeasureError(f"{where} rises at {rise:g} ns but does not fall through 50 % "
                           f"before the falling {clock} edge") from None
    try:
        again = measure.crossing(t, vout, half, "rise", fall, end)
    except MeasureError:
        again = None
    if again is not None:
        raise MeasureError(f"{where} pulses again at {again:g} ns while {clock} is high")
    peak = measure.peak(t, vout, rise, fall)[1]
    if peak < high * vdd:
        raise MeasureError(f"{where} peaks at {peak:.3f} V, below the {100 * high:g} % slew threshold")
    if not measure.settled(t, vout, 0.0, SETTLED * vdd, end - SETTLE_CHECK, end):
        raise MeasureError(f"{where} has not returned within {100 * SETTLED:g} % of VSS by {end:g} ns")
    rising = when({clock: 1})
    charge = measure.integral(t, supply, start, end) * 1e-9
    energy = vdd * charge - leakage[rising] * 1e-12 * (end - start) * 1e-9 - point.load * 1e-12 * vdd ** 2
    figures = {
        "cell_rise": rise - edge,
        "rise_transition": measure.slew(t, vout, vdd, "rise", start, end, low, high),
        "cell_fall": fall - edge,
        "fall_transition": measure.slew(t, vout, vdd, "fall", rise, end, low, high),
        "rise_power": energy * 1e12,
    }

    # falling clock edge, which must move no output
    start, end = times[3], times[5]
    peak = measure.peak(t, vout, start, end)[1]
    if peak >= half:
        raise MeasureError(f"{where} pulses to {peak:.3f} V on the falling {clock} edge")
    if not measure.settled(t, vout, 0.0, SETTLED * vdd, end - SETTLE_CHECK, end):
        raise MeasureError(f"{where} has not returned within {100 * SETTLED:g} % of VSS by {end:g} ns")
    falling = when({clock: 0})
    charge = measure.integral(t, supply, start, end) * 1e-9
    energy = vdd * charge - leakage[falling] * 1e-12 * (end - start) * 1e-9
    figures[CLOCK_FALL_POWER] = energy * 1e12
    return figures


# least clock phases

@dataclass(frozen=True)
class PhaseOutcome:
    """What one trial made: the latches written at each data value, the pulse of the trial edge at
    50 % (width None where P never rises or never falls), its peak over VDD, its delays from the
    trial CLK edge, those of the long-phase reference pulse of the same block, and whether P pulsed
    again before the latches were read."""
    written: tuple
    width: float | None
    peak: float
    rise: float | None
    fall: float | None
    reference: tuple
    twice: bool = False


@dataclass(frozen=True)
class Verdict:
    works: bool
    missed: tuple
    levels: dict


CRITERIA = {"written": "a", "width": "b", "peak": "c", "delay": "d"}


def _finite(value, what):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise MeasureError(f"{what} is {value!r}, not a number")
    return float(value)


def judge(outcome, lower, upper):
    """Whether a trial works: every latch written at both data values, one pulse inside the window
    at 50 %, a peak of at least 90 % of VDD, and each edge of P within 10 % of its delay after a long
    phase. The levels keep each figure for the record."""
    if len(outcome.written) != 2 or not all(isinstance(value, bool) for value in outcome.written):
        raise MeasureError(f"written {outcome.written!r} is not a pair of booleans for data 0 and 1")
    width = _finite(outcome.width, "the pulse width")
    peak = _finite(outcome.peak, "the peak of P")
    if peak is None:
        raise MeasureError("the peak of P is missing")
    reference = [_finite(value, "a reference delay") for value in outcome.reference]
    if len(reference) != 2 or any(value is None or value <= 0 for value in reference):
        raise MeasureError(f"reference delays {outcome.reference!r} are not two positive delays")
    delays = [_finite(outcome.rise, "the rise delay"), _finite(outcome.fall, "the fall delay")]

    missed = []
    if not all(outcome.written):
        missed.append("written")
    if width is None or outcome.twice or not lower <= width <= upper:
        missed.append("width")
    if peak < PEAK:
        missed.append("peak")
    ratios = [None if delay is None else delay / base for delay, base in zip(delays, reference)]
    if any(ratio is None or abs(ratio - 1) > DELAY_LIMIT for ratio in ratios):
        missed.append("delay")
    levels = {"written": list(outcome.written), "width": width, "peak": peak, "rise_ratio": ratios[0],
              "fall_ratio": ratios[1], "twice": outcome.twice}
    return Verdict(not missed, tuple(missed), levels)


@dataclass
class PhaseSearch:
    """The least working phase, from which every longer trial works. Trials step down from `top` by
    `step`, one a round, until the first one fails; then `refine` trials at a time split the span
    between the greatest failing and the least working trial until it is no wider than `closing`.
    A working trial below a failing one is refused, because then no least phase stands for the rest."""
    name: str
    phase: str = "high"
    slew: float = CLOCK_INDEX[0]
    top: float = TOP
    step: float = STEP_DOWN
    shortest: float = SHORTEST
    closing: float = CLOSING
    refine: int = REFINE
    trials: int = TRIALS
    points: dict = field(default_factory=dict)
    result: tuple | None = None
    runs: int = 0

    def proposals(self):
        if self.result is not None:
            return []
        if not self.points:
            return [self.top]
        ordered = sorted(self.points)
        failing = [time for time in ordered if not self.points[time].works]
        if not failing:
            following = round(ordered[0] - self.step, 4)
            if following < self.shortest - 1e-9:
                raise MeasureError(f"{self.name}: the shortest trial already works ({self.describe()})")
            return [following]
        greatest = failing[-1]
        if any(self.points[time].works for time in ordered if time < greatest):
            raise MeasureError(f"{self.name}: working and failing trials alternate ({self.describe()})")
        working = [time for time in ordered if time > greatest]
        if not working:
            raise MeasureError(f"{self.name}: no trial works up to {ordered[-1] * 1e3:.1f} ps ({self.describe()})")
        least = working[0]
        if least - greatest <= self.closing + 1e-9:
            self.result = (least, greatest)
            return []
        if len(self.points) >= self.trials:
            raise MeasureError(f"{self.name}: does not close in {len(self.points)} trials, it works at "
                               f"{least * 1e3:.1f} ps and fails at {greatest * 1e3:.1f} ps")
        span = (least - greatest) / (self.refine + 1)
        chosen = sorted({round(greatest + span * index, 4) for index in range(1, self.refine + 1)})
        chosen = [time for time in chosen if greatest < time < least and time not in self.points]
        if not chosen:
            raise MeasureError(f"{self.name}: cannot split {greatest * 1e3:.1f} to {least * 1e3:.1f} ps "
                               f"at a resolution of {RESOLUTION * 1e3:g} ps")
        return chosen[:self.trials - len(self.points)]

    def bracket(self):
        """The span of phases that the search judged, from its first failing trial up to the top."""
        return min(time for time, verdict in self.points.items() if not verdict.works), max(self.points)

    def describe(self):
        return ", ".join(f"{time * 1e3:.1f} ps {'works' if verdict.works else 'fails'}"
                         for time, verdict in sorted(self.points.items()))


def clock_points(edges, length, start=0):
    """Points of a waveform between 0 and 1 from its edges, each (level, 50 % crossing), as straight
    ramps of `length`; two edges closer than that meet where their ramps cross."""
    points = [(0.0, float(start))]
    level, last = start, None
    for target, middle in edges:
        if target == level or (last is not None and middle <= last):
            raise CharError(f"an edge to {target} at {middle:g} ns does not follow the one before it")
        if middle - length / 2 <= 0:
            raise CharError(f"an edge at {middle:g} ns starts before the run")
        if last is not None and middle - last < length:
            gap = middle - last
            points[-1] = ((last + middle) / 2, 0.5 + gap / (2 * length) * (1 if level else -1))
        else:
            points.append((middle - length / 2, float(level)))
        points.append((middle + length / 2, float(target)))
        level, last = target, middle
    return points


def pwl(points, scale):
    pairs = [f"{moment:.6f}n {level * scale:.6g}" for moment, level in points]
    lines = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "PWL(" + "\n+ ".join(lines) + ")"


@dataclass(frozen=True)
class Block:
    time: float
    reference: float
    move: float
    begin: float
    rise: float
    back: float
    read: float


def schedule(phase, times, slew):
    """Clock and data edges of a run of independent trials, and the moments of each. Every block
    begins with a reference pulse after a long low phase and with a long high phase, which stores the
    old value and gives the delays that the trial is held to. For a high trial a long low follows and
    then the trial's high phase; for a low trial the trial's low phase follows the reference's high
    phase, and a long high phase follows the trial edge."""
    if phase not in PHASES:
        raise CharError(f"phase {phase!r} is neither high nor low")
    if not times or any(not time > 0 for time in times):
        raise CharError(f"trial times {list(times)} are not all positive")
    edge = ramp(slew)
    clock, data, blocks = [], [], []
    reference = FIRST + edge / 2
    for time in times:
        fall = reference + LONG
        move = fall - MOVE_BEFORE_FALL
        if phase == "high":
            rise = fall + LONG
            clock += [(1, reference), (0, fall), (1, rise), (0, rise + time)]
            begin = rise - edge / 2
            back = rise + RETURN
            following = max(rise + time + LONG, back + KEEP + edge / 2)
        else:
            rise = fall + time
            clock += [(1, reference), (0, fall), (1, rise), (0, rise + LONG)]
            begin = rise - min(edge, time) / 2
            back = rise + RETURN
            following = rise + 2 * LONG
        data += [(NEW, move), (OLD, back)]
        blocks.append(Block(time, reference, move, begin, rise, back, following - edge / 2))
        reference = following
    return clock, data, blocks, blocks[-1].read + MARGIN


def phase_outcome(result, block, vdd, clock="CLK", output="P"):
    """The outcome of one trial block. Latches 1 to 4 take D and latches 5 to 8 its complement, so
    every trial writes both values. The bench is checked on the waveforms: the reference pulse must
    end and every latch hold the old value before D moves, and P must stay low until the trial edge."""
    t = result["time"] * 1e9
    clk, p = result[f"v({clock})"], result[f"v({output})"]
    outputs = [result[f"v(q{index})"] for index in range(1, window.LATCHES + 1)]
    half, middle = window.LATCHES // 2, vdd / 2
    where = f"{block.time * 1e3:.1f} ps trial"

    # reference pulse
    try:
        edge = measure.crossing(t, clk, middle, "rise", block.reference - LONG / 2, block.move)
        start = measure.crossing(t, p, middle, "rise", edge, block.move)
        end = measure.crossing(t, p, middle, "fall", start, block.move)
    except MeasureError:
        raise MeasureError(f"{where}: the reference pulse of {output} does not rise and fall before D moves") from None
    reference = (start - edge, end - edge)
    if (1 + DELAY_LIMIT) * reference[1] > RETURN - MARGIN:
        raise MeasureError(f"{where}: the reference pulse ends {reference[1] * 1e3:.1f} ps after {clock}, too late "
                           f"for D to return {RETURN:g} ns after the trial edge")
    if not measure.settled(t, p, 0.0, window.WRITTEN * vdd, block.move - MARGIN, block.begin):
        raise MeasureError(f"{where}: {output} is not low from before D moves until the trial {clock} edge")
    levels = [OLD] * half + [1 - OLD] * half
    for index, (q, old) in enumerate(zip(outputs, levels)):
        if not measure.settled(t, q, old * vdd, window.WRITTEN * vdd, block.move, block.begin):
            raise MeasureError(f"{where}: Q of latch {index + 1} does not hold {old} before the trial {clock} edge")

    # trial pulse
    edge = measure.crossing(t, clk, middle, "rise", block.begin - 1e-3, block.read)
    peak = measure.peak(t, p, block.begin, block.read)[1] / vdd
    rise = fall = None
    twice = False
    try:
        start = measure.crossing(t, p, middle, "rise", block.begin, block.read)
        rise = start - edge
        end = measure.crossing(t, p, middle, "fall", start, block.read)
        fall = end - edge
        measure.crossing(t, p, middle, "rise", end, block.read)
        twice = True
    except MeasureError:
        pass
    ends = [float(np.interp(block.read, t, q)) for q in outputs]
    found = [abs(level - (1 - old) * vdd) <= window.WRITTEN * vdd for level, old in zip(ends, levels)]
    written = {NEW: all(found[:half]), OLD: all(found[half:])}
    width = None if fall is None else fall - rise
    return PhaseOutcome((written[0], written[1]), width, peak, rise, fall, reference, twice)

class PulseCharacteriser(Characteriser):
    """A pulse generator: two arcs from the rising clock edge, combinational_rise to the output's
    rising edge and combinational_fall to the end of the pulse, measured in the same run."""

    table_names = TIMING_TABLES + POWER_TABLES + (CLOCK_FALL_POWER,)

    def __init__(self, cell, corner, netlist, folder, workers=None, window_path=WINDOW, extracted=EXTRACTED):
        if not cell.pulse:
            raise CharError(f"{cell.name} is not a pulse cell")
        super().__init__(cell, corner, netlist, folder, workers)
        self.clock, self.output = cell.pulse["clock"], cell.outputs[0]
        self.window_path, self.extracted = Path(window_path), Path(extracted)
        self.phase_record = None

    def slew_grid(self, arc):
        return CLOCK_INDEX, ()

    def load_grid(self):
        """The least load and max_capacitance, with the kit's index points between them tried for bends."""
        largest = self.cell.max_capacitance
        if largest <= LOADS[0]:
            raise CharError(f"{self.cell.name}: max_capacitance {largest:g} pF is not above {LOADS[0]:g} pF")
        return [LOADS[0], largest], [load for load in LOADS if LOADS[0] < load < largest - 1e-12]

    def max_transition(self, pin):
        return CLOCK_INDEX[-1]

    def job(self, point):
        return pulse_deck(self.bench, point)

    def measure_point(self, point, result, context, leakage):
        return measure_pulse(self.bench, point, result, context, leakage)

    def leakage(self):
        """DC leakage with the clock low and high; the output must rest low in both."""
        all_states = list(states(self.cell))
        jobs = []
        for index, state in enumerate(all_states):
            sources = {pin: f"DC {self.bench.level(bit):g}" for pin, bit in state.items()}
            probes = ["i(vvdd)", f"v({self.output})"] + [f"i(vpin_{pin})" for pin in state]
            jobs.append((f"leakage_{index}", self.bench.deck(f"{self.cell.name} leakage {when(state)}", sources,
                                                             {}, "op", probes)))
        results = self.batch("leakage", jobs)
        found = {}
        for state, result in zip(all_states, results):
            level = result[f"v({self.output})"][0]
            if abs(level) > SETTLED * self.corner.vdd:
                raise MeasureError(f"{self.output} rests at {level:.3f} V in state {when(state)}, not at VSS")
            found[when(state)] = measure_leakage(self.bench, state, result)
        return found

    def run(self):
        leakage = self.leakage()
        capacitance = self.capacitance()
        arc = Arc(self.output, self.clock, "positive_unate", ((),), "pulse")
        side, index_1, index_2, tables, record = self.arc_tables(arc, leakage)
        common = {"pin": self.output, "related_pin": self.clock, "when": None, "index_1": index_1, "index_2": index_2}
        timing = [{**common, "timing_type": "combinational_rise", "timing_sense": "positive_unate",
                   "cell_rise": tables["cell_rise"], "rise_transition": tables["rise_transition"]},
                  {**common, "timing_type": "combinational_fall", "timing_sense": "negative_unate",
                   "cell_fall": tables["cell_fall"], "fall_transition": tables["fall_transition"]}]

        # the falling clock edge moves no output, so its energy is taken at the least load
        clock_fall = [row[0] for row in tables[CLOCK_FALL_POWER]]
        power = [{**common, "rise_power": tables["rise_power"],
                  "fall_power": [[0.0] * len(index_2) for _ in index_1]},
                 {"pin": self.clock, "related_pin": None, "when": None, "index_1": index_1,
                  "rise_power": [0.0] * len(index_1), "fall_power": clock_fall}]
        bend_record = [{"pin": self.output, "related_pin": self.clock, "side_state": "", "candidates": record}]
        self.pulse_widths, self.phase_record = self.phase_tables()
        return leakage, capacitance, timing, power, bend_record

    # least clock phases

    def phase_load(self):
        """The receiving latch's netlist, the window's ends in ns, the wiring on P in pF (max_capacitance
        less the GATE pins at the kit Liberty's rise_capacitance of the corner) and the window's run."""
        latch = extracted_netlists(self.extracted, (window.LATCH,))[window.LATCH]
        try:
            lower, upper = (end / 1e3 for end in window.load(self.window_path, self.corner.name))
            wire = window.wiring(self.cell.max_capacitance, self.corner.name)
        except window.WindowError as error:
            raise CharError(str(error)) from None
        run = json.loads(self.window_path.read_text()).get("run")
        if not isinstance(run, str) or not run.startswith("window ") or "\n" in run:
            raise CharError(f"{self.window_path}: run {run!r} is not one line naming a window run")
        if not wire > 0:
            raise CharError(f"{self.cell.name}: max_capacitance {self.cell.max_capacitance:g} pF leaves no wiring "
                            f"beside {window.LATCHES} {window.LATCH} GATE pins")
        return latch, (lower, upper), wire, run

    def phase_deck(self, phase, slew, times, latch, wire):
        vdd = self.corner.vdd
        clock, data, blocks, end = schedule(phase, times, slew)
        sources = {self.clock: pwl(clock_points(clock, ramp(slew)), vdd)}
        body = self.bench.body(sources, {})
        body.append(f".include {Path(latch).resolve()}")
        half = window.LATCHES // 2
        for index in range(1, window.LATCHES + 1):
            nets = {"Q": f"q{index}", "D": "d" if index <= half else "db", "GATE": self.output,
                    "RESET_B": "reset_b", "VDD": "VDD", "VSS": "VSS"}
            body.append(f"Xlatch{index} {connect(latch, window.LATCH, nets)} {window.LATCH}")
        data_points = clock_points(data, ramp(DATA_SLEW), start=OLD)
        body += [f"Cwire {self.output} 0 {wire:.6g}p",
                 f"Vd d 0 {pwl(data_points, vdd)}",
                 f"Vdb db 0 {pwl([(moment, 1 - level) for moment, level in data_points], vdd)}",
                 f"Vreset reset_b 0 {pwl(clock_points([(1, RELEASE)], ramp(DATA_SLEW)), vdd)}"]
        probes = [f"v({self.clock})", f"v({self.output})", "v(d)", "v(db)"]
        probes += [f"v(q{index})" for index in range(1, window.LATCHES + 1)]
        title = (f"{self.cell.name} least {self.clock} {phase} at slew {slew:g} ns, trials "
                 + ", ".join(f"{time * 1e3:.1f}" for time in times) + " ps")
        return spice.deck(title, self.corner, self.netlist, body, f"tran {STEP} {end:.6f}n", probes), blocks

    def phase_evaluator(self, latch, window_ends, wire, outcomes):
        """An evaluate function for window.close(), which asks for (search, time) pairs: the trials of
        a search go into runs of PER_RUN blocks."""

        def evaluate(pending):
            asked = {}
            for search, time in pending:
                asked.setdefault(search.name, (search, []))[1].append(time)
            jobs, keys = [], []
            for search, times in asked.values():
                for first in range(0, len(times), PER_RUN):
                    text, blocks = self.phase_deck(search.phase, search.slew, times[first:first + PER_RUN],
                                                   latch, wire)
                    jobs.append((f"{search.phase}_{search.slew:g}_{search.runs}", text))
                    keys.append((search, blocks))
                    search.runs += 1
            results = self.batch("phase", jobs)
            verdicts = {}
            for (search, blocks), result in zip(keys, results):
                for block in blocks:
                    try:
                        outcome = phase_outcome(result, block, self.corner.vdd, self.clock, self.output)
                        verdict = judge(outcome, *window_ends)
                    except (MeasureError, SpiceError) as error:
                        raise MeasureError(f"{search.name}: {error}") from None
                    outcomes[search.name, block.time] = outcome
                    verdicts[search.name, block.time] = verdict
            return [verdicts[search.name, time] for search, time in pending]

        return evaluate

    def phase_tables(self):
        """Least high and low time of the clock over its slew index, each the least working trial of
        its search, and the record of every search."""
        latch, window_ends, wire, window_run = self.phase_load()
        searches = [PhaseSearch(f"{self.cell.name} least {self.clock} {phase} at slew {slew:g} ns", phase, slew)
                    for phase in PHASES for slew in CLOCK_INDEX]
        outcomes = {}
        rounds = window.close(searches, self.phase_evaluator(latch, window_ends, wire, outcomes))

        tables = {phase: [round(search.result[0], 6) for search in searches if search.phase == phase]
                  for phase in PHASES}
        widths = [{"pin": self.clock, "index_1": list(CLOCK_INDEX), **tables}]
        points = []
        for search in searches:
            least, failing = search.result
            points.append({
                "phase": search.phase, "slew": search.slew, "works": least, "fails": failing,
                "binding": [CRITERIA[name] for name in search.points[failing].missed],
                "missed": list(search.points[failing].missed), "trials": len(search.points), "runs": search.runs,
                "bracket": [round(end, 6) for end in search.bracket()],
                "at_works": _levels(search.points[least], outcomes[search.name, least]),
                "at_fails": _levels(search.points[failing], outcomes[search.name, failing]),
                "outcomes": "".join("w" if verdict.works else "f" for _, verdict in sorted(search.points.items()))})
        record = {"run": (f"phases {self.cell.name}/{self.corner.name} netlist {spice.digest(self.netlist)} "
                          f"dlhrq {spice.digest(latch)} {spice.version()}"),
                  "window": window_run, "lower": round(window_ends[0], 6), "upper": round(window_ends[1], 6),
                  "wire": round(wire, 7), "latches": window.LATCHES, "rounds": rounds, "points": points}
        return widths, record


def _levels(verdict, outcome):
    def rounded(value, digits):
        return None if value is None else round(value, digits)

    return {"width": rounded(verdict.levels["width"], 6), "peak": round(verdict.levels["peak"], 4),
            "rise": rounded(outcome.rise, 6), "fall": rounded(outcome.fall, 6),
            "reference_rise": round(outcome.reference[0], 6), "reference_fall": round(outcome.reference[1], 6),
            "rise_ratio": rounded(verdict.levels["rise_ratio"], 4),
            "fall_ratio": rounded(verdict.levels["fall_ratio"], 4),
            "written": verdict.levels["written"], "twice": outcome.twice}
