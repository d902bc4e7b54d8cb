import argparse
import sys

import numpy as np

from obpulse import measure, safeguards, spice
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


def report_safeguards(options):
    try:
        _, signals = spice.read_raw(options.raw)
    except OSError as error:
        raise BenchError(f"{options.raw}: {error.strerror}") from None
    figures = safeguard_figures(signals, options.edges, options.held, options.t_max * NS)
    print(f"# worst overshoot: {figures['overshoot_where']}")
    print(f"# worst settling: {figures['settle_where']}")
    print(f"# worst bounce: {figures['bounce_where']}")

    # a node inside the rails has a negative overshoot, which would pass a lone max for the wrong reason
    print(f"overshoot_v = {max(0.0, figures['overshoot']):.4f}")
    print(f"settle_share = {figures['settle']:.4f}")
    print(f"bounce_share = {figures['bounce']:.4f}")
    print(f"bounce_toggles = {figures['toggles']}")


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
    options = parser.parse_args(argv)
    try:
        report_safeguards(options)
    except (BenchError, SpiceError, MeasureError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
