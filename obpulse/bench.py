import argparse
import os
import sys
from pathlib import Path

import numpy as np

from obpulse import liberty, measure, safeguards, spice, window
from obpulse.measure import MeasureError
from obpulse.spice import SpiceError

INNER = ("ab", "po", "no", "y")
NS = 1e-9


class BenchError(RuntimeError):
    pass


def signal(signals, name):
    try:
        return signals[name]
    except KeyError:
        raise BenchError(f"no signal {name} in the raw file (has {', '.join(sorted(signals))})") from None


def windows(edges, held, stop):
    """Each event's window runs to the next event, and the last one to the end of the run."""
    events = sorted([(moment, "edge") for moment in edges] + [(moment, "held") for moment in held])
    if len({moment for moment, _ in events}) != len(events):
        raise BenchError("two events of the schedule fall at the same time")
    if events and events[-1][0] >= stop:
        raise BenchError(f"the schedule runs to {events[-1][0] / NS:g} ns, past the end of the run")
    ends = [moment for moment, _ in events[1:]] + [stop]
    return [(kind, start, end) for (start, kind), end in zip(events, ends)]


def safeguard_figures(signals, edges, held, t_max, instance="xdut", pin_in="a", pin_out="x", inner=INNER):
    """The three safeguards of one cell between its own rails v(vss) and v(vdd), in the raw file's
    time unit. Over- and undershoot and settling are judged after each input edge, and the bounce
    and output toggles in each window where the input is held."""
    time = signal(signals, "time")
    low, high = signal(signals, "v(vss)"), signal(signals, "v(vdd)")
    vin, vout = signal(signals, f"v({pin_in})"), signal(signals, f"v({pin_out})")
    nodes = {name: signal(signals, f"v({instance}.{name})") for name in inner}
    nodes[pin_out] = vout
    measure._check(time, low)
    measure._check(time, high)
    vdd = float(high[0] - low[0])
    if not vdd > 0:
        raise BenchError(f"the supply at the start of the run is {vdd:g} V")
    if not edges or not held:
        raise BenchError("the schedule needs input edges and held-input windows")

    overshoot, settle, bounce = {}, {}, {}
    toggles = 0
    for kind, start, end in windows(edges, held, float(time[-1])):
        if kind == "edge":
            direction = "rise" if np.interp(start, time, vin) < vdd / 2 else "fall"
            edge = measure.crossing(time, vin, vdd / 2, direction, start, end)
            label = f"after the {direction} at {edge / NS:.3f} ns"
            node, figure = safeguards.overshoot(time, nodes, low, high, start, end)
            overshoot[f"{node} {label}"] = figure
            node, figure = safeguards.settling(time, nodes, vdd, edge, t_max, end, low, high,
                                               expected={pin_out: direction == "rise"})
            settle[f"{node} {label}"] = figure
        else:
            if safeguards.toggles(time, vin, vdd, start, end):
                raise BenchError(f"{pin_in} is not held from {start / NS:g} to {end / NS:g} ns")
            node, figure = safeguards.disturbance(time, nodes, vdd, start, end, low, high)
            bounce[f"{node} in the bounce from {start / NS:g} ns"] = figure
            toggles += safeguards.toggles(time, vout, vdd, start, end)

    worst = {"toggles": toggles}
    for name, figures in (("overshoot", overshoot), ("settle", settle), ("bounce", bounce)):
        where = measure.slowest(figures)
        worst[name], worst[f"{name}_where"] = figures[where], where
    return worst


def edge_delays(signals, edges, held, pin_in="a", pin_out="x"):
    """Delay from the input to the output at half the supply, after the first rising and the first
    falling input edge of the schedule. The output follows the input."""
    time = signal(signals, "time")
    vin, vout = signal(signals, f"v({pin_in})"), signal(signals, f"v({pin_out})")
    vdd = float(signal(signals, "v(vdd)")[0] - signal(signals, "v(vss)")[0])
    if not vdd > 0:
        raise BenchError(f"the supply at the start of the run is {vdd:g} V")

    delays = {}
    for kind, start, end in windows(edges, held, float(time[-1])):
        if kind != "edge":
            continue
        direction = "rise" if np.interp(start, time, vin) < vdd / 2 else "fall"
        if direction in delays:
            continue
        # a missing input edge is an error of its own, not a missing output edge
        measure.crossing(time, vin, vdd / 2, direction, start, end)
        try:
            delays[direction] = measure.delay(time, vin, vout, vdd, direction, direction, start, end)
        except MeasureError as error:
            name = "rising" if direction == "rise" else "falling"
            raise BenchError(f"{pin_out.upper()} does not {direction} after the {name} {pin_in.upper()} edge "
                             f"at {start / NS:g} ns ({error})") from None
    return delays


def read_signals(path):
    """The signals of an ngspice raw file; a missing or unreadable file stops the report."""
    try:
        return spice.read_raw(path)[1]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None


def report_safeguards(options):
    signals = read_signals(options.raw)
    figures = safeguard_figures(signals, options.edges, options.held, options.t_max * NS)
    delays = edge_delays(signals, options.edges, options.held)
    rise, fall = delays.get("rise"), delays.get("fall")
    symmetry = measure.symmetry(rise, fall)
    print(f"# worst overshoot: {figures['overshoot_where']}")
    print(f"# worst settling: {figures['settle_where']}")
    print(f"# worst bounce: {figures['bounce_where']}")

    # a node inside the rails has a negative overshoot, which would pass a lone max for the wrong reason
    print(f"overshoot_v = {max(0.0, figures['overshoot']):.4f}")
    print(f"settle_share = {figures['settle']:.4f}")
    print(f"bounce_share = {figures['bounce']:.4f}")
    print(f"bounce_toggles = {figures['toggles']}")
    print(f"delay_rise_ps = {rise * 1e12:.2f}")
    print(f"delay_fall_ps = {fall * 1e12:.2f}")
    print(f"symmetry = {symmetry:.4f}")


# pulse generator bench

PGEN_DECK = Path("benches/pgen.sp")
PGEN_KIT = ("sg13g2_dlhrq_1", "sg13g2_buf_1")
PGEN_RUNS = ("fast", "slow", "idle")
PGEN_SLEWS = {"fast": 18.6, "slow": 329.4}
PGEN_INSTANCES = ("bare", "load", "kit")
# xkit takes CLK from a kit buffer, the others from the straight ramp
PGEN_CLOCKS = {"bare": "v(clk)", "load": "v(clk)", "kit": "v(clk_kit)"}
PGEN_BUFFERS = {"kit": "sg13g2_buf_1"}
PGEN_LOADED = ("load", "kit")
PGEN_PANELS = ("bare", "load")
PGEN_INNER = ("pint", "n", "PB", "nx")
PGEN_POINTS = ("pint", "n", "PB", "P")
LATCH_OUTPUTS = tuple(f"q{index}" for index in range(1, 17))
PGEN_T_MAX = 1.0 * NS
# the deck rounds each of the eight GATE pins to 0.001 fF
WIRE_TOLERANCE = 0.01e-15
WRITTEN = 0.10

# schedule of benches/pgen.sp in ns: CLK ramps start at RISES and FALLS, each held window
# holds one VDD and one VSS step, and each write is (rising edge, value, D set back)
RISES = (5.0, 32.0)
FALLS = (19.0, 47.0)
HELD = (9.5, 22.5, 37.5, 50.5)
WRITES = ((5.0, 1, 8.0), (32.0, 0, 35.0))
IDLE_RISE = 5.0
IDLE_FALL = 100_005.0
IDLE_SPAN = 10_000.0


def _signals(signals):
    time = signal(signals, "time")
    for name, value in signals.items():
        try:
            measure._check(time, value)
        except MeasureError as error:
            raise BenchError(f"{name}: {error}") from None
    return time


def _instance(signals, instance):
    """Rails of one pulse generator, and its nodes that hold a level: the inner ones and P."""
    low, high = signal(signals, f"v(vss_{instance})"), signal(signals, f"v(vdd_{instance})")
    nodes = {name: signal(signals, f"v(x{instance}.{name})".lower()) for name in PGEN_INNER}
    nodes["P"] = signal(signals, f"v(p_{instance})")
    return low, high, nodes


def _supply(signals):
    vdd = float(signal(signals, "v(vdd_latch)")[0])
    if not vdd > 0:
        raise BenchError(f"the latch supply is {vdd:g} V")
    return vdd


def pulse_width(time, value, vdd, start, end):
    """Width at half vdd of the first pulse that rises in [start, end]: 0 when none rises, and up to
    the end of the run when it never falls."""
    try:
        return measure.pulse(time, value, vdd, start, end)[1]
    except MeasureError:
        pass
    try:
        rise = measure.crossing(time, value, vdd / 2, "rise", start, end)
    except MeasureError:
        return 0.0
    return float(time[-1]) - rise


def edge_run(signals, label):
    """Figures of one run of rising and falling CLK edges with rail bounce, each by where it was
    found. Counts of toggles and Q changes are summed."""
    time = _signals(signals)
    vdd = _supply(signals)
    clk, data = signal(signals, "v(clk)"), signal(signals, "v(d)")
    clocks = {node: signal(signals, node) for node in PGEN_CLOCKS.values()}
    outputs = {name: signal(signals, f"v({name})") for name in LATCH_OUTPUTS}
    instances = {name: _instance(signals, name) for name in PGEN_INSTANCES}
    current = -signal(signals, "i(vvdd_bare)")
    found = {key: {} for key in ("width", "load_peak", "fall_peak", "overshoot", "settle", "bounce", "bounce_stack",
                                 "restore", "charge", "kit_slew")}
    found.update(fall_changes=0, bounce_toggles=0, unwritten=[])

    for kind, start, end in windows([moment * NS for moment in RISES + FALLS], [moment * NS for moment in HELD],
                                    float(time[-1])):
        if kind == "held":
            if safeguards.toggles(time, clk, vdd, start, end):
                raise BenchError(f"CLK is not held from {start / NS:g} to {end / NS:g} ns ({label})")
            for instance, (low, high, nodes) in instances.items():
                held = {name: value for name, value in nodes.items() if name not in safeguards.STACK_NODES}
                node, figure = safeguards.disturbance(time, held, vdd, start, end, low, high)
                found["bounce"][f"{node} of x{instance} in the bounce from {start / NS:g} ns ({label})"] = figure
                stack = {name: value for name, value in nodes.items() if name in safeguards.STACK_NODES}
                node, figure = safeguards.disturbance(time, stack, vdd, start, end, low, high)
                found["bounce_stack"][f"{node} of x{instance} in the bounce from {start / NS:g} ns ({label})"] = figure
                found["bounce_toggles"] += safeguards.toggles(time, nodes["P"] - low, vdd, start, end)
            found["bounce_toggles"] += sum(safeguards.toggles(time, q, vdd, start, end) for q in outputs.values())
            continue

        rising = round(start / NS, 6) in RISES
        direction = "rise" if rising else "fall"
        found["charge"][round(start / NS, 6)] = measure.integral(time, current, start, end)
        crossings = {node: measure.crossing(time, clock, vdd / 2, direction, start, end)
                     for node, clock in clocks.items()}
        for instance, (low, high, nodes) in instances.items():
            edge = crossings[PGEN_CLOCKS[instance]]
            buffer = PGEN_BUFFERS.get(instance)
            through = f", through {buffer}" if buffer else ""
            where = f"the CLK {direction} at {start / NS:g} ns ({label}{through})"
            if buffer:
                slew = measure.slew(time, clocks[PGEN_CLOCKS[instance]], vdd, direction, start, end)
                if slew * 1e12 > PGEN_SLEWS["slow"] * (1 + 1e-6):
                    raise BenchError(f"the buffered CLK {direction} at {start / NS:g} ns ({label}) takes {slew * 1e12:.1f} "
                                     f"ps 20-80, over the CLK max_transition of {PGEN_SLEWS['slow']:g} ps")
                found["kit_slew"][where] = slew
            output = nodes["P"] - low
            node, figure = safeguards.overshoot(time, nodes, low, high, start, end)
            found["overshoot"][f"{node} of x{instance} after {where}"] = figure
            driven = {name: value for name, value in nodes.items() if name not in safeguards.STACK_NODES}
            node, figure = safeguards.settling(time, driven, vdd, edge, PGEN_T_MAX, end, low, high,
                                               expected={"P": False})
            found["settle"][f"{node} of x{instance} after {where}"] = figure
            peak = measure.peak(time, output, start, end)[1] / vdd
            if rising:
                found["width"][f"x{instance} after {where}"] = pulse_width(time, output, vdd, start, end)
                if instance in PGEN_LOADED:
                    found["load_peak"][f"x{instance} after {where}"] = peak
                distance = abs(float(np.interp(start, time, high - nodes["n"]))) / vdd
                found["restore"][f"n of x{instance} before {where}"] = distance
            else:
                found["fall_peak"][f"x{instance} after {where}"] = peak
        if not rising:
            found["fall_changes"] += sum(safeguards.toggles(time, q, vdd, start, end) for q in outputs.values())

    for edge, value, back in WRITES:
        if not measure.settled(time, data, value * vdd, WRITTEN * vdd, (edge - 1) * NS, edge * NS):
            raise BenchError(f"D is not at {value} from 1 ns before the CLK rise at {edge:g} ns ({label})")
        measure.crossing(time, data, vdd / 2, "fall" if value else "rise", back * NS, (back + 1) * NS)
        until = min(moment for moment in FALLS if moment > edge) * NS
        for name, q in outputs.items():
            if not measure.settled(time, q, value * vdd, WRITTEN * vdd, back * NS, until):
                found["unwritten"].append(f"{name} after the CLK rise at {edge:g} ns ({label})")
    return found


def idle_run(signals):
    """Figures of the run with CLK held high for 100 us after one rising edge."""
    time = _signals(signals)
    vdd = _supply(signals)
    clk, data = signal(signals, "v(clk)"), signal(signals, "v(d)")
    outputs = {name: signal(signals, f"v({name})") for name in LATCH_OUTPUTS}
    instances = {name: _instance(signals, name) for name in PGEN_INSTANCES}
    end = float(time[-1])

    # each instance's pulse ends t_max after its own CLK edge, which the buffer of xkit delays
    fall = IDLE_FALL * NS
    starts = {}
    for node in dict.fromkeys(PGEN_CLOCKS.values()):
        clock = signal(signals, node)
        begin = measure.crossing(time, clock, vdd / 2, "rise", IDLE_RISE * NS, (IDLE_RISE + 1) * NS) + PGEN_T_MAX
        measure._window(time, begin, fall)
        if safeguards.toggles(time, clock, vdd, begin, fall):
            names = " and ".join(f"x{name}" for name, own in PGEN_CLOCKS.items() if own == node)
            raise BenchError(f"the CLK of {names} is not held high from {begin / NS:g} to {fall / NS:g} ns")
        starts.update({name: begin for name, own in PGEN_CLOCKS.items() if own == node})
    if safeguards.toggles(time, data, vdd, min(starts.values()), fall) < 2:
        raise BenchError("D is not toggled while CLK is held high")
    low_start = end - IDLE_SPAN * NS
    if not fall + PGEN_T_MAX < low_start:
        raise BenchError(f"the run ends at {end / NS:g} ns, too soon after CLK falls to read the current with CLK low")
    measure.crossing(time, clk, vdd / 2, "fall", fall, fall + NS)
    if safeguards.toggles(time, clk, vdd, fall + NS, end):
        raise BenchError("CLK is not held low after its fall")

    found = {"peak": {}, "current": {}}
    for instance, (low, high, nodes) in instances.items():
        found["peak"][f"x{instance}"] = measure.peak(time, nodes["P"] - low, starts[instance], fall)[1] / vdd
        supply = -signal(signals, f"i(vvdd_{instance})")
        held = measure.integral(time, supply, fall - IDLE_SPAN * NS, fall) / (IDLE_SPAN * NS)
        leakage = measure.integral(time, supply, low_start, end) / (IDLE_SPAN * NS)
        if not leakage > 0:
            raise BenchError(f"x{instance} draws {leakage:g} A with CLK low, which is no leakage current")
        found["current"][f"x{instance}, {held:.4g} A high against {leakage:.4g} A low"] = held / leakage
    latest = max(starts.values())
    found["changes"] = sum(safeguards.toggles(time, q, vdd, latest, fall) for q in outputs.values())
    return found


def _merge(runs, key):
    merged = {}
    for found in runs:
        merged.update(found[key])
    return merged


def _least(figures):
    where = measure.slowest({key: -value for key, value in figures.items()})
    return where, figures[where]


def _greatest(figures):
    where = measure.slowest(figures)
    return where, figures[where]


def pgen_figures(runs, lower_ps, upper_ps):
    """Every figure of the pulse generator bench from the signals of its three runs, with the
    window's ends in ps. Values are (figure, where) pairs."""
    if "idle" not in runs:
        raise BenchError("no idle run")
    figures = edge_figures(runs, lower_ps, upper_ps)
    idle = idle_run(runs["idle"])
    where, value = _greatest(idle["peak"])
    figures["idle_peak"] = (value, where)
    figures["idle_changes"] = (idle["changes"], "Q while CLK is held high")
    where, value = _greatest(idle["current"])
    figures["idle_current"] = (value, where)
    return {name: figures[name] for name in (*FORMATS, *NOTED)}


def edge_figures(runs, lower_ps, upper_ps):
    """The figures of the two runs of CLK edges, one at each CLK slew limit."""
    for name in PGEN_SLEWS:
        if name not in runs:
            raise BenchError(f"no {name} run")
    if not 0 < lower_ps < upper_ps:
        raise BenchError(f"the window {lower_ps:g} to {upper_ps:g} ps is no window")
    edges = [edge_run(runs[name], f"CLK slew {slew:g} ps") for name, slew in PGEN_SLEWS.items()]

    widths = _merge(edges, "width")
    least, greatest = _least(widths), _greatest(widths)
    figures = {
        "width_lower": (least[1] * 1e12 / lower_ps, f"{least[1] * 1e12:.2f} ps, {least[0]}"),
        "width_upper": (greatest[1] * 1e12 / upper_ps, f"{greatest[1] * 1e12:.2f} ps, {greatest[0]}"),
        "width_min_ps": (least[1] * 1e12, least[0]),
        "width_max_ps": (greatest[1] * 1e12, greatest[0]),
    }
    where, value = _least(_merge(edges, "load_peak"))
    figures["load_peak"] = (value, where)
    unwritten = [entry for found in edges for entry in found["unwritten"]]
    listed = "; ".join(unwritten[:4]) + (f"; and {len(unwritten) - 4} more" if len(unwritten) > 4 else "")
    figures["written"] = (0 if unwritten else 1, f"not written: {listed}" if unwritten else "every latch at both slews")
    where, value = _greatest(_merge(edges, "fall_peak"))
    figures["fall_peak"] = (value, where)
    figures["fall_changes"] = (sum(found["fall_changes"] for found in edges), "Q across the falling CLK edges")
    where, value = _greatest(_merge(edges, "restore"))
    figures["restore_share"] = (value, where)
    where, value = _greatest(_merge(edges, "bounce"))
    figures["bounce_share"] = (value, where)
    where, value = _greatest(_merge(edges, "bounce_stack"))
    figures["bounce_stack_share"] = (value, where)
    figures["bounce_toggles"] = (sum(found["bounce_toggles"] for found in edges), "P crossings and Q changes")
    charges = edges[0]["charge"]
    cycles = [charges[rise] + charges[fall] for rise, fall in zip(RISES, FALLS)]
    figures["charge_fc"] = (float(np.mean(cycles)) * 1e15, f"xbare, mean of {len(cycles)} CLK cycles at "
                                                          f"{PGEN_SLEWS['fast']:g} ps")
    where, value = _greatest(_merge(edges, "overshoot"))
    figures["overshoot_v"] = (value, where)
    where, value = _greatest(_merge(edges, "settle"))
    figures["settle_share"] = (value, where)
    where, value = _greatest(_merge(edges, "kit_slew"))
    figures["kit_slew"] = (value, f"slowest buffered CLK edge {value * 1e12:.1f} ps 20-80, {where}")
    return figures


FORMATS = {"width_lower": ".4f", "width_upper": ".4f", "width_min_ps": ".2f", "width_max_ps": ".2f",
           "load_peak": ".4f", "written": "d", "fall_peak": ".4f", "fall_changes": "d", "idle_peak": ".4f",
           "idle_changes": "d", "idle_current": ".3f", "restore_share": ".4f", "bounce_share": ".4f", "bounce_stack_share": ".4f",
           "bounce_toggles": "d", "charge_fc": ".2f", "overshoot_v": ".4f", "settle_share": ".4f"}
EDGE_FIGURES = tuple(name for name in FORMATS if not name.startswith("idle_"))
# figures that the post script prints as comments only
NOTED = ("kit_slew",)
# a peak or overshoot that stays inside the rails is printed as 0, since a negative figure would
# pass a lone max for the wrong reason
CLAMPED = ("fall_peak", "idle_peak", "overshoot_v")


def printed(figures):
    lines = []
    for name, (_, where) in figures.items():
        lines.append(f"# {name}: {where}")
    for name, (value, _) in figures.items():
        if name in NOTED:
            continue
        if name in CLAMPED:
            value = max(0.0, value)
        lines.append(f"{name} = {value:{FORMATS[name]}}")
    return lines


def read_pgen_runs(folder, names=PGEN_RUNS):
    """The signals of the bench's runs, by name, from the raw files in its run folder."""
    return {name: read_signals(Path(folder) / f"pgen_{name}.raw") for name in names}


def load_window(path, corner):
    try:
        return window.load(path, corner)
    except window.WindowError as error:
        raise BenchError(str(error)) from None


def points(signals, before=0.1, after=1.0):
    """Waveform points of CLK and of pint, n, PB and P of both instances around the first rising
    CLK edge, time in ps from the start of its ramp, as columns."""
    time = _signals(signals)
    start, slack = RISES[0] * NS, 1e-6 * NS
    keep = (time >= start - before * NS - slack) & (time <= start + after * NS + slack)
    if np.count_nonzero(keep) < 2:
        raise BenchError(f"no points around the CLK rise at {RISES[0]:g} ns")
    columns = {"time_ps": (time[keep] - start) * 1e12, "CLK": signal(signals, "v(clk)")[keep]}
    for instance in PGEN_PANELS:
        _, _, nodes = _instance(signals, instance)
        for name in PGEN_POINTS:
            columns[f"{name}_{instance}"] = nodes[name][keep]
    return columns


def pgen_deck(corner, netlist, kit, deck=PGEN_DECK, last=PGEN_RUNS[-1]):
    """The bench deck for obpulse.spice: the corner's models, the cell's netlist, the netlists of the
    kit cells, and the deck's own lines, its control block cut after the write of run `last`."""
    lines = Path(deck).read_text().splitlines()[1:]
    try:
        opening = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
        closing = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise BenchError(f"{deck}: no .control block") from None
    control = lines[opening + 1:closing]
    marker = f"write pgen_{last}.raw"
    try:
        cut = next(index for index, line in enumerate(control) if line.strip().startswith(marker))
    except StopIteration:
        raise BenchError(f"{deck}: no '{marker}' line") from None
    cut += 1
    while cut < len(control) and control[cut].lstrip().startswith("+"):
        cut += 1
    body = [*(f".include {Path(path).resolve()}" for path in kit), f".param vdd={corner.vdd:g}", *lines[:opening]]
    return spice.deck(f"pgen bench of obp_pgen_1 at {corner.name}", corner, netlist, body,
                      "\n".join(control[:cut]), ["v(clk)"])


def run_pgen(corner, netlist, kit, folder, deck=PGEN_DECK, last=PGEN_RUNS[-1]):
    """Run the bench deck through obpulse.spice and read the raw files of its runs up to `last`."""
    spice.run(pgen_deck(corner, netlist, kit, deck, last), folder)
    return read_pgen_runs(folder, PGEN_RUNS[:PGEN_RUNS.index(last) + 1])


def check_wire(runs, corner, cells=window.CELLS):
    """The wiring capacitor of each run, read from v(wire), must bring P to max_capacitance with the
    GATE pins at the kit Liberty's rise_capacitance of the corner."""
    try:
        expected = window.wiring(window.max_capacitance(cells), corner) * 1e-12
    except window.WindowError as error:
        raise BenchError(str(error)) from None
    for name, signals in runs.items():
        value = float(signal(signals, "v(wire)")[0])
        if abs(value - expected) > WIRE_TOLERANCE:
            raise BenchError(f"the {name} run has {value * 1e15:.3f} fF of wiring on P, where max_capacitance with "
                             f"the GATE pins of {corner} leaves {expected * 1e15:.3f} fF")
    return expected


def corner_of(options):
    if not options.corner:
        raise BenchError("no corner: SIGNOFF_CORNER is not set and --corner is not given")
    return options.corner


def report_pgen(options):
    lower, upper = load_window(options.window, corner_of(options))
    runs = read_pgen_runs(options.folder)
    wire = check_wire(runs, options.corner)
    figures = pgen_figures(runs, lower, upper)
    print(f"# wiring on P: {wire * 1e15:.3f} fF")
    print(f"# window at {options.corner}: {lower:g} to {upper:g} ps")
    print("\n".join(printed(figures)))


# least CLK high and low time bench

MIN_PULSE_RAW = "pgen_min_pulse.raw"
LIBERTY = "build/lib/obp_{corner}.lib"
# each case holds one CLK phase at its least time in Liberty, at one CLK slew in ps
MIN_PULSE_CASES = {f"{level}_{name}": (level, slew) for level in ("high", "low") for name, slew in PGEN_SLEWS.items()}
# schedule of benches/pgen_min_pulse.sp in ns: each test is (CLK rise that starts the short high phase or
# ends the short low phase, value written, D set back)
MIN_PULSE_TESTS = ((8.0, 1, 11.0), (23.0, 0, 26.0))
# the short phase lies within SPAN of its test edge, Q holds the old value for HELD before it and the new
# one for KEPT after D is set back
MIN_PULSE_SPAN = 3.0
MIN_PULSE_HELD = 2.0
MIN_PULSE_KEPT = 2.0
# CLK time and edge slews against Liberty and the slew of the case
CLK_TOLERANCE = 1e-12


def min_pulse_times(path):
    """Each case's least CLK high or low time in s, from the min_pulse_width of CLK of obp_pgen_1 in a
    Liberty file, at the case's CLK slew."""
    try:
        widths = liberty.min_pulse_width(path, window.CELL, "CLK")
        return {case: widths.at(slew * 1e-3, level) * NS for case, (level, slew) in MIN_PULSE_CASES.items()}
    except liberty.LibertyError as error:
        raise BenchError(f"{error}, so the bench cannot run at the least CLK high and low time") from None


def short_phase(time, clock, vdd, level, edge):
    """Width at half vdd of the short CLK phase at a test edge, and the slews of its two edges. Each
    slew is twice the time from the 20 % or 80 % level on the side of the rail that the phase leaves
    to 50 %, since the phase may turn before it reaches the other rail."""
    after, before = edge - MIN_PULSE_SPAN * NS, edge + MIN_PULSE_SPAN * NS
    first, second = ("rise", "fall") if level == "high" else ("fall", "rise")
    outer = 0.2 if level == "high" else 0.8
    leave = measure.crossing(time, clock, outer * vdd, first, after, before)
    start = measure.crossing(time, clock, vdd / 2, first, leave, before)
    end = measure.crossing(time, clock, vdd / 2, second, start, before)
    back = measure.crossing(time, clock, outer * vdd, second, end, before)
    return end - start, (2 * (start - leave), 2 * (back - end))


def _check_data(time, data, vdd):
    for edge, value, back in MIN_PULSE_TESTS:
        if not measure.settled(time, data, value * vdd, WRITTEN * vdd, (edge - 1) * NS, (edge + 1) * NS):
            raise BenchError(f"D is not at {value} from 1 ns before to 1 ns after the CLK rise at {edge:g} ns")
        try:
            measure.crossing(time, data, vdd / 2, "fall" if value else "rise", back * NS, (back + 1) * NS)
        except MeasureError:
            raise BenchError(f"D is not set back from {value} at {back:g} ns") from None


def min_pulse_run(signals, expected):
    """Figures of the least CLK high and low time bench, with each case's least time from Liberty in
    s. A CLK time or slew that is not the case's refuses the run, and so does a latch that does not
    hold the other value before its test."""
    time = _signals(signals)
    vdd = float(signal(signals, "v(vdd)")[0])
    if not vdd > 0:
        raise BenchError(f"the supply is {vdd:g} V")
    _check_data(time, signal(signals, "v(d)"), vdd)
    found = {"cases": {}, "unwritten": []}

    for case, (level, slew) in MIN_PULSE_CASES.items():
        clock, output = signal(signals, f"v(clk_{case})"), signal(signals, f"v(p_{case})")
        outputs = {index: signal(signals, f"v(q_{case}_{index})") for index in range(1, window.LATCHES + 1)}
        for edge, value, back in MIN_PULSE_TESTS:
            where = f"x{case} at {edge:g} ns"
            try:
                width, slews = short_phase(time, clock, vdd, level, edge * NS)
            except MeasureError as error:
                raise BenchError(f"CLK of {where} has no short {level} phase ({error})") from None
            if abs(width - expected[case]) > CLK_TOLERANCE:
                raise BenchError(f"CLK of {where} is {level} for {width * 1e12:.2f} ps, where Liberty states "
                                 f"{expected[case] * 1e12:.2f} ps at {slew:g} ps slew")
            for edge_slew in slews:
                if abs(edge_slew - slew * 1e-12) > CLK_TOLERANCE:
                    raise BenchError(f"CLK of {where} has an edge of {edge_slew * 1e12:.2f} ps 20-80, not "
                                     f"{slew:g} ps")

            start, stop = edge * NS, (edge + MIN_PULSE_SPAN) * NS
            found["cases"][f"x{case}, data {value}"] = {
                "level": level, "slew": slew, "clock": width, "width": pulse_width(time, output, vdd, start, stop),
                "peak": measure.peak(time, output, start, stop)[1] / vdd}
            for index, q in outputs.items():
                if not measure.settled(time, q, (1 - value) * vdd, WRITTEN * vdd, (edge - MIN_PULSE_HELD) * NS,
                                       start):
                    raise BenchError(f"Q of latch {index} of x{case} does not hold {1 - value} before the CLK rise "
                                     f"at {edge:g} ns")
                if not measure.settled(time, q, value * vdd, WRITTEN * vdd, back * NS,
                                       (back + MIN_PULSE_KEPT) * NS):
                    found["unwritten"].append(f"q_{case}_{index} after the CLK rise at {edge:g} ns")
    found["written"] = 0 if found["unwritten"] else 1
    return found


def min_pulse_lines(found):
    lines = []
    for name, case in found["cases"].items():
        lines.append(f"# {name}: CLK {case['level']} {case['clock'] * 1e12:.2f} ps at {case['slew']:g} ps slew, "
                     f"P {case['width'] * 1e12:.2f} ps at 50 % and peak {case['peak']:.4f} of VDD")
    unwritten = found["unwritten"]
    if unwritten:
        listed = "; ".join(unwritten[:4]) + (f"; and {len(unwritten) - 4} more" if len(unwritten) > 4 else "")
        lines.append(f"# not written: {listed}")
    lines.append(f"written = {found['written']}")
    return lines


def report_min_pulse(options):
    path = Path(options.liberty or LIBERTY.format(corner=corner_of(options)))
    expected = min_pulse_times(path)
    signals = read_signals(Path(options.folder) / MIN_PULSE_RAW)
    wire = check_wire({"min_pulse": signals}, options.corner)
    found = min_pulse_run(signals, expected)
    print(f"# wiring on P: {wire * 1e15:.3f} fF")
    print(f"# least CLK times from {path}")
    print("\n".join(min_pulse_lines(found)))


def times(text):
    try:
        return [float(part) * NS for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of times in ns: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obpulse.bench")
    commands = parser.add_subparsers(dest="command", required=True)
    judge = commands.add_parser("safeguards", help="figures of a safeguard bench's raw file")
    judge.add_argument("raw")
    judge.add_argument("--edges", type=times, required=True, help="starts of the input edges, ns, comma separated")
    judge.add_argument("--held", type=times, required=True, help="starts of the held-input rail bounce, ns")
    judge.add_argument("--t-max", type=float, default=2.0, help="settling time after an edge, ns")
    pgen = commands.add_parser("pgen", help="figures of the obp_pgen_1 bench from its run folder")
    pgen.add_argument("folder")
    pgen.add_argument("--window", required=True, help="window file of obp_pgen_1")
    pgen.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="default: $SIGNOFF_CORNER")
    least = commands.add_parser("pgen_min_pulse", help="written figure of the least CLK high and low time bench")
    least.add_argument("folder")
    least.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="default: $SIGNOFF_CORNER")
    least.add_argument("--liberty", help=f"Liberty of the corner, default: {LIBERTY.format(corner='CORNER')}")
    options = parser.parse_args(argv)
    try:
        if options.command == "pgen":
            report_pgen(options)
        elif options.command == "pgen_min_pulse":
            report_min_pulse(options)
        else:
            report_safeguards(options)
    except (BenchError, SpiceError, MeasureError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
