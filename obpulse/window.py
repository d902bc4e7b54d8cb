import argparse
import json
import math
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from obpulse import characterise, liberty, measure, spice
from obpulse.characterise import CharError
from obpulse.measure import MeasureError
from obpulse.spice import Corner, SpiceError

CELL = "obp_pgen_1"
LATCH = "sg13g2_dlhrq_1"
DRIVER = "sg13g2_inv_4"
LATCHES = 8
GATE_BUDGET = 0.00281
LOWER_RATIO = 1.5
UPPER_RATIO = 2.5
# P gets its edges from the output stage whatever the CLK slew, so the driver takes a sharp input
# edge; a 329.4 ps ramp through it gives a slow partial pulse that the cell never makes
DRIVER_SLEWS = (characterise.SLEWS[0],)
DATA_SLEW = characterise.SLEWS[0]
FORMAT = 1

EXTRACTED = Path("build/extracted")
CELLS = Path("cells/cells.toml")
OUT = Path("build/window")

# search
COARSE_STEP = 0.025
CHUNK = 4
TRIALS = 24
CLOSING = 0.002
# decks give times to six digits, so spans closer than this make the same deck
RESOLUTION = 1e-5
WRITTEN = 0.10

# one trial: reset released, a 1 stored by a long pulse where the trial writes 0, D set, the
# trial pulse, D set back, Q read at the end
RELEASE = 0.3
PRESET_DATA = 0.5
PRESET = 0.7
PRESET_FLAT = 0.5
TRIAL = 2.6
SETUP = 1.0
HOLD = 1.0
# GATE falls after the input has risen, by up to the loaded driver's delay at the slow corner
DRIVER_DELAY = 0.3
SETTLE = 1.0
STEP = characterise.STEP


class WindowError(RuntimeError):
    pass


class SearchError(WindowError):
    pass


# search

@dataclass(frozen=True)
class Outcome:
    writes: bool
    width: float | None


@dataclass
class Search:
    """Shortest writing pulse on GATE, searched over the span of the input pulse: a coarse sweep
    upward from `start` in chunks, then halving between the last failing and first writing span
    until their GATE widths lie within `closing`."""
    name: str
    start: float
    step: float = COARSE_STEP
    trials: int = TRIALS
    chunk: int = CHUNK
    closing: float = CLOSING
    case: object = None
    points: dict = field(default_factory=dict)
    result: tuple | None = None

    def proposals(self):
        if self.result is not None:
            return []
        ordered = sorted(self.points.items())
        writing = [span for span, outcome in ordered if outcome.writes]
        if not writing:
            return self.coarse()
        first = writing[0]
        if any(not outcome.writes for span, outcome in ordered if span > first):
            raise SearchError(f"{self.name}: writing and failing trials alternate along the input span "
                              f"({self.describe()})")
        failing = [span for span, _ in ordered if span < first]
        if not failing:
            raise SearchError(f"{self.name}: the shortest trial of the coarse sweep already writes "
                              f"({self.describe()})")
        below = failing[-1]
        writes, fails = self.points[first], self.points[below]
        if writes.width is None:
            raise SearchError(f"{self.name}: a trial writes with GATE under half VDD ({self.describe()})")
        fails_width = fails.width or 0.0
        if writes.width <= fails_width:
            raise SearchError(f"{self.name}: the GATE pulse of the writing trial is no wider than that of "
                              f"the failing one ({self.describe()})")
        if writes.width - fails_width <= self.closing + 1e-9:
            self.result = (writes.width, fails_width)
            return []
        if len(self.points) >= self.trials or first - below < RESOLUTION:
            raise SearchError(f"{self.name}: the search does not close in {len(self.points)} trials, it writes at "
                              f"{writes.width * 1e3:.2f} ps and fails at {fails_width * 1e3:.2f} ps on GATE, "
                              f"{(first - below) * 1e3:.3f} ps apart on the input span")
        return [(below + first) / 2]

    def coarse(self):
        done = len(self.points)
        if done >= self.trials:
            last = max(self.points) if self.points else self.start
            raise SearchError(f"{self.name}: the search does not close, no trial writes up to an input span "
                              f"of {last * 1e3:.1f} ps in {done} trials")
        return [self.start + self.step * index for index in range(done, min(done + self.chunk, self.trials))]

    def describe(self):
        return ", ".join(f"{span * 1e3:.1f} ps {'writes' if outcome.writes else 'fails'}"
                         for span, outcome in sorted(self.points.items()))


def close(searches, evaluate):
    """Run searches side by side, each round in one batch; evaluate takes (search, proposal) pairs,
    one for each proposal of each search, and returns their outcomes in order."""
    rounds = 0
    while True:
        pending = [(search, span) for search in searches for span in search.proposals()]
        if not pending:
            return rounds
        outcomes = evaluate(pending)
        if len(outcomes) != len(pending):
            raise WindowError(f"{len(pending)} trials were asked for and {len(outcomes)} came back")
        for (search, span), outcome in zip(pending, outcomes):
            search.points[span] = outcome
        rounds += 1


def greatest(cases):
    """The greatest write width over cases, each a dict with write_ps."""
    if not cases:
        raise WindowError("no case to take the write limit from")
    widths = [case["write_ps"] for case in cases]
    if not all(isinstance(width, (int, float)) and math.isfinite(width) and width > 0 for width in widths):
        raise WindowError(f"write widths {widths} are not all positive numbers")
    return max(widths)


# bench

@dataclass(frozen=True)
class Case:
    corner: Corner
    slew: float
    data: int

    def name(self):
        return f"{self.corner.name}, input slew {self.slew * 1e3:g} ps, data {self.data}"

    def folder(self):
        return f"{self.corner.name}/slew{self.slew * 1e3:g}_data{self.data}"


def max_capacitance(cells=CELLS, cell=CELL):
    """The max_capacitance of the pulse output, in pF."""
    try:
        data = tomllib.loads(Path(cells).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WindowError(f"{cells}: {error}") from None
    value = data.get(cell, {}).get("max_capacitance")
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > LATCHES * GATE_BUDGET:
        raise WindowError(f"{cells}: [{cell}] needs a max_capacitance in pF above the {LATCHES} GATE pins "
                          f"({LATCHES * GATE_BUDGET:g} pF), not {value!r}")
    return float(value)


def gate_capacitance(corner):
    """rise_capacitance of the receiving latch's GATE pin in the kit Liberty of a corner, in pF."""
    try:
        return liberty.pin_capacitance(liberty.kit_liberty(corner), LATCH, "GATE")
    except liberty.LibertyError as error:
        raise WindowError(str(error)) from None


def wiring(load_pf, corner):
    """Capacitance on P beside the GATE pins of the receiving latches when P carries load_pf, in pF."""
    return load_pf - LATCHES * gate_capacitance(corner)


def negative_pulse(start, span, slew, vdd):
    """Points of a pulse from vdd that falls at the slope of `slew` for `span` and rises back at the
    same slope; a span shorter than the whole edge leaves it short of 0 V."""
    edge = characterise.ramp(slew)
    if span < edge:
        return [(start, vdd), (start + span, vdd * (1 - span / edge)), (start + 2 * span, vdd)]
    return [(start, vdd), (start + edge, 0.0), (start + span, 0.0), (start + span + edge, vdd)]


def pwl(points):
    return "PWL(" + " ".join(f"{moment:.6g}n {level:.6g}" for moment, level in points) + ")"


def data_edge(level, middle, slew):
    edge = characterise.ramp(slew)
    return [(middle - edge / 2, 1 - level), (middle + edge / 2, level)]


@dataclass(frozen=True)
class Timing:
    trial: float
    data_set: float
    data_back: float
    end: float


def timing(case, span):
    edge = characterise.ramp(case.slew)
    trial = TRIAL + 2 * edge
    returned = trial + span + min(span, edge)
    data_back = returned + DRIVER_DELAY + HOLD + characterise.ramp(DATA_SLEW)
    return Timing(trial, trial - SETUP - characterise.ramp(DATA_SLEW) / 2, data_back, data_back + SETTLE)


def trial_deck(case, span, latch, driver, load_pf):
    vdd, old = case.corner.vdd, 1 - case.data
    marks = timing(case, span)
    drive = []
    data = [(0.0, 0.0)]
    if old:
        data += data_edge(1, PRESET_DATA, DATA_SLEW)
        drive += negative_pulse(PRESET, PRESET_FLAT + characterise.ramp(case.slew), case.slew, vdd)
    drive += negative_pulse(marks.trial, span, case.slew, vdd)
    data += data_edge(case.data, marks.data_set, DATA_SLEW) + data_edge(old, marks.data_back, DATA_SLEW)
    reset = [(0.0, 0.0), *data_edge(1, RELEASE, DATA_SLEW)]
    body = [f".include {Path(driver).resolve()}",
            f"Xdriver {characterise.connect(driver, DRIVER, {'A': 'drive', 'Y': 'gate', 'VDD': 'vdd', 'VSS': '0'})} {DRIVER}"]
    for index in range(1, LATCHES + 1):
        nets = {"Q": f"q{index}", "D": "d", "GATE": "gate", "RESET_B": "reset_b", "VDD": "vdd", "VSS": "0"}
        body.append(f"Xlatch{index} {characterise.connect(latch, LATCH, nets)} {LATCH}")
    body += [f"Cwire gate 0 {load_pf - LATCHES * GATE_BUDGET:.6g}p",
             f"Vvdd vdd 0 {vdd:g}",
             f"Vdrive drive 0 {pwl([(0.0, vdd), *drive])}",
             f"Vdata d 0 {pwl([(moment, level * vdd) for moment, level in data])}",
             f"Vreset reset_b 0 {pwl([(moment, level * vdd) for moment, level in reset])}"]
    probes = ["v(drive)", "v(gate)", "v(d)"] + [f"v(q{index})" for index in range(1, LATCHES + 1)]
    title = f"window {LATCH} {case.name()} input span {span * 1e3:.2f} ps"
    return spice.deck(title, case.corner, latch, body, f"tran {STEP} {marks.end:.6g}n", probes)


def outcome(case, span, result):
    """Whether the trial writes, and the width of its GATE pulse at half VDD (None when GATE stays
    under it). The bench conditions are checked on the waveforms."""
    vdd, old = case.corner.vdd, 1 - case.data
    marks = timing(case, span)
    t = result["time"] * 1e9
    gate, data = result["v(gate)"], result["v(d)"]
    outputs = [result[f"v(q{index})"] for index in range(1, LATCHES + 1)]
    for index, q in enumerate(outputs, 1):
        if not measure.settled(t, q, old * vdd, WRITTEN * vdd, marks.trial - 0.2, marks.trial):
            raise MeasureError(f"{case.name()}: Q of latch {index} does not hold {old} before the trial pulse")
    ends = [float(np.interp(marks.end, t, q)) for q in outputs]
    writes = all(abs(level - case.data * vdd) <= WRITTEN * vdd for level in ends)
    try:
        measure.crossing(t, gate, vdd / 2, "rise", marks.trial, marks.data_back)
    except MeasureError:
        return Outcome(writes, None)
    start, width = measure.pulse(t, gate, vdd, marks.trial, marks.data_back)
    data_set = measure.crossing(t, data, vdd / 2, "rise" if case.data else "fall", marks.data_set - 0.1)
    data_back = measure.crossing(t, data, vdd / 2, "fall" if case.data else "rise", marks.data_back - 0.1)
    if start - data_set < SETUP or data_back - (start + width) < HOLD:
        raise MeasureError(f"{case.name()}: D is set {start - data_set:.3f} ns before the GATE pulse and set "
                           f"back {data_back - start - width:.3f} ns after it, less than {SETUP:g} and {HOLD:g} ns")
    return Outcome(writes, width)


@dataclass
class Counter:
    runs: int = 0
    seconds: float = 0.0


def simulator(latch, driver, load_pf, folder, workers=None, counter=None):
    """An evaluate function for close(): every trial is its own ngspice run."""
    numbers = {}

    def evaluate(pending):
        jobs = []
        for search, span in pending:
            case = search.case
            numbers[case.folder()] = numbers.get(case.folder(), 0) + 1
            jobs.append((trial_deck(case, span, latch, driver, load_pf),
                         Path(folder) / case.folder() / f"trial{numbers[case.folder()]:02d}"))
        began = time.monotonic()
        results = spice.run_all(jobs, workers)
        if counter is not None:
            counter.runs += len(jobs)
            counter.seconds += time.monotonic() - began
        return [outcome(search.case, span, result) for (search, span), result in zip(pending, results)]

    return evaluate


def new_search(case, step=COARSE_STEP, trials=TRIALS, chunk=CHUNK):
    """The coarse sweep starts where the input pulse just reaches half VDD."""
    return Search(case.name(), characterise.ramp(case.slew) / 2, step, trials, chunk, case=case)


# window file

def report(corner_names, searches, load_pf, run):
    """The window file from closed searches, a corner's limit the greatest over its cases."""
    result = {"format": FORMAT, "latch": LATCH, "driver": DRIVER, "load_pf": load_pf, "latches": LATCHES,
              "gate_budget_pf": GATE_BUDGET, "lower_ratio": LOWER_RATIO, "upper_ratio": UPPER_RATIO,
              "run": run, "corners": {}}
    for name in corner_names:
        entries = [{"slew_ns": search.case.slew, "data": search.case.data,
                    "write_ps": round(search.result[0] * 1e3, 2), "failing_ps": round(search.result[1] * 1e3, 2),
                    "trials": len(search.points)}
                   for search in searches if search.case.corner.name == name]
        write = greatest(entries)
        lower = round(LOWER_RATIO * write, 3)
        result["corners"][name] = {"write_ps": write, "lower_ps": lower, "upper_ps": round(UPPER_RATIO * lower, 3),
                                   "cases": entries}
    return result


def run_window(corners, extracted=EXTRACTED, cells=CELLS, folder=OUT / "runs", workers=None, step=COARSE_STEP,
               load_pf=None):
    """The window file at the max_capacitance of the cell table, or at load_pf where it is given."""
    found = characterise.extracted_netlists(extracted, (LATCH, DRIVER))
    load_pf = max_capacitance(cells) if load_pf is None else load_pf
    ngspice = spice.version()
    cases = [Case(corner, slew, data) for corner in corners.values() for slew in DRIVER_SLEWS for data in (0, 1)]
    searches = [new_search(case, step) for case in cases]
    counter = Counter()
    close(searches, simulator(found[LATCH], found[DRIVER], load_pf, folder, workers, counter))
    run = f"window {CELL} dlhrq {spice.digest(found[LATCH])} inv4 {spice.digest(found[DRIVER])} {ngspice}"
    return report(list(corners), searches, load_pf, run), counter


def _number(entry, key, where):
    value = entry.get(key) if isinstance(entry, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise WindowError(f"{where}: {key} is not a number ({value!r})")
    return float(value)


def _near(first, second):
    return abs(first - second) <= 0.01 + 1e-9 * abs(second)


def load(path, corner):
    """Lower and upper end of the pulse width window at a corner, in ps, from a window file."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise WindowError(f"window file {path} is missing: run python -m obpulse.window") from None
    except (OSError, ValueError) as error:
        raise WindowError(f"window file {path}: {error}") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise WindowError(f"{path}: not a window file of format {FORMAT}")
    if data.get("latch") != LATCH or data.get("driver") != DRIVER:
        raise WindowError(f"{path}: measured on {data.get('latch')!r} driven by {data.get('driver')!r}, "
                          f"not {LATCH} driven by {DRIVER}")
    for key, expected in (("latches", LATCHES), ("gate_budget_pf", GATE_BUDGET), ("lower_ratio", LOWER_RATIO),
                          ("upper_ratio", UPPER_RATIO)):
        if _number(data, key, path) != expected:
            raise WindowError(f"{path}: {key} is {data[key]!r}, not {expected:g}")
    if not _number(data, "load_pf", path) > LATCHES * GATE_BUDGET:
        raise WindowError(f"{path}: load_pf {data['load_pf']!r} does not exceed the {LATCHES} GATE pins")
    corners = data.get("corners")
    if not isinstance(corners, dict) or corner not in corners:
        raise WindowError(f"{path}: no corner {corner}")
    entry, where = corners[corner], f"{path}: {corner}"
    write, lower, upper = (_number(entry, key, where) for key in ("write_ps", "lower_ps", "upper_ps"))
    if write <= 0:
        raise WindowError(f"{where}: write_ps {write:g} is not a positive width")
    if not _near(lower, LOWER_RATIO * write) or not _near(upper, UPPER_RATIO * lower):
        raise WindowError(f"{where}: lower_ps {lower:g} and upper_ps {upper:g} are not {LOWER_RATIO:g} times "
                          f"write_ps {write:g} and {UPPER_RATIO:g} times lower_ps")
    cases = entry.get("cases")
    if not isinstance(cases, list) or not cases:
        raise WindowError(f"{where}: no cases")
    seen = set()
    for case in cases:
        slew, data_value = _number(case, "slew_ns", where), case.get("data") if isinstance(case, dict) else None
        if data_value not in (0, 1) or isinstance(data_value, bool):
            raise WindowError(f"{where}: a case has data {data_value!r}, not 0 or 1")
        label = f"{where}, input slew {slew * 1e3:g} ps, data {data_value}"
        written, failing = _number(case, "write_ps", label), _number(case, "failing_ps", label)
        if failing < 0 or written <= 0:
            raise WindowError(f"{label}: write_ps {written:g} and failing_ps {failing:g} are not both widths")
        if failing >= written or written - failing > CLOSING * 1e3 + 0.01:
            raise WindowError(f"{label}: write_ps {written:g} and failing_ps {failing:g} do not close within "
                              f"{CLOSING * 1e3:g} ps")
        seen.add((slew, data_value))
    expected = {(slew, value) for slew in DRIVER_SLEWS for value in (0, 1)}
    if seen != expected or len(cases) != len(expected):
        raise WindowError(f"{where}: cases {sorted(seen)} are not each driver input slew at each data value once")
    if not _near(write, greatest(cases)):
        raise WindowError(f"{where}: write_ps {write:g} is not the greatest over its cases")
    return lower, upper


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obpulse.window")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--cells", default=str(CELLS))
    parser.add_argument("--limits", default=str(spice.LIMITS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("-j", "--workers", type=int)
    options = parser.parse_args(argv)
    target = Path(options.out) / f"{CELL}.json"
    target.unlink(missing_ok=True)
    try:
        corners = spice.corners(options.limits)
        result, counter = run_window(corners, options.extracted, options.cells, Path(options.out) / "runs",
                                     options.workers)
    except (WindowError, CharError, SpiceError, MeasureError) as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(result, indent=1) + "\n")
    for name, entry in result["corners"].items():
        print(f"{name}: write {entry['write_ps']:.2f} ps, window {entry['lower_ps']:.2f} to {entry['upper_ps']:.2f} ps")
    print(f"{target}: {counter.runs} runs in {counter.seconds:.1f} s on {options.workers or spice.workers()} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
