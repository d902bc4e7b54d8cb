import numpy as np

from obpulse import measure
from obpulse.measure import MeasureError

OVERSHOOT = 0.10
SETTLE = 0.05
DISTURBANCE = 0.10

# nx, between the two stacked devices of a pulse generator's NAND2, floats at about VDD less a
# threshold while CLK is high, so it holds no level and has no rail to settle to
STACK_NODES = ("nx",)


def _rail(value, time):
    """A rail as an array over the run, from a number or a waveform."""
    if np.ndim(value) == 0:
        return np.full_like(time, float(value))
    value = np.asarray(value, float)
    if value.shape != time.shape:
        raise MeasureError("a rail waveform must have one value per time point")
    return value


def _nodes(time, nodes):
    if not nodes:
        raise MeasureError("no nodes to judge")
    checked = {}
    for name, value in nodes.items():
        checked[name] = measure._check(time, value)[1]
    return np.asarray(time, float), checked


def _worst(figures):
    """The node with the greatest figure; ties keep the first."""
    name = measure.slowest(figures)
    return name, figures[name]


def overshoot(time, nodes, low, high, start, end):
    """Node that strays furthest outside [low, high] in the window, and by how many volts
    (negative when every node stays inside). low and high may be rail waveforms."""
    time, nodes = _nodes(time, nodes)
    start, end = measure._window(time, start, end)
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise MeasureError(f"no points between {start:g} and {end:g}")
    low, high = _rail(low, time), _rail(high, time)
    figures = {}
    for name, value in nodes.items():
        figures[name] = float(max(np.max(value[inside] - high[inside]), np.max(low[inside] - value[inside])))
    return _worst(figures)


def settling(time, nodes, vdd, edge, t_max, end, low=0.0, high=None, expected=None):
    """Node furthest from its rail at edge + t_max, as a share of vdd. A node's rail is the one
    that `expected` names for it (True for the high rail), else the one nearest its value at
    `end`. A node still away from its rail at `end` counts with its distance there, when that is
    larger, so an output that never switches is not settled."""
    time, nodes = _nodes(time, nodes)
    check = edge + t_max
    if not edge < check <= end:
        raise MeasureError(f"settling is judged at {check:g}, which must lie after the edge and by {end:g}")
    measure._window(time, edge, end)
    low = _rail(low, time)
    high = _rail(vdd if high is None else high, time)
    figures = {}
    for name, value in nodes.items():
        final = np.interp(end, time, value)
        rail_low, rail_high = np.interp([end], time, low)[0], np.interp([end], time, high)[0]
        if expected is not None and name in expected:
            use_high = bool(expected[name])
        else:
            use_high = abs(final - rail_high) < abs(final - rail_low)
        rails = high if use_high else low
        at_check = abs(np.interp(check, time, value) - np.interp(check, time, rails))
        at_end = abs(final - (rail_high if use_high else rail_low))
        figures[name] = float(max(at_check, at_end) / vdd)
    return _worst(figures)


def disturbance(time, nodes, vdd, start, end, low=None, high=None):
    """Node that moves most in the window from its value at `start`, as a share of vdd. With rail
    waveforms, each node is judged against the rail nearest it at `start`, so a node that follows
    its own rail does not count as moved."""
    time, nodes = _nodes(time, nodes)
    start, end = measure._window(time, start, end)
    inside = (time >= start) & (time <= end)
    if (low is None) != (high is None):
        raise MeasureError("give both rails or neither")
    figures = {}
    for name, value in nodes.items():
        relative = value
        if low is not None:
            low_rail, high_rail = _rail(low, time), _rail(high, time)
            at_start = np.interp(start, time, value)
            near_high = abs(at_start - np.interp(start, time, high_rail)) < abs(at_start - np.interp(start, time, low_rail))
            relative = value - (high_rail if near_high else low_rail)
        reference = np.interp(start, time, relative)
        figures[name] = float(np.max(np.abs(relative[inside] - reference)) / vdd)
    return _worst(figures)


def toggles(time, value, vdd, start, end):
    """Number of crossings of vdd/2 in the window."""
    time, value = measure._check(time, value)
    start, end = measure._window(time, start, end)
    inside = (time >= start) & (time <= end)
    above = value[inside] >= vdd / 2
    return int(np.count_nonzero(above[1:] != above[:-1]))


def judge(figures):
    """(safeguard, reason) for each safeguard a candidate breaks; empty when it keeps all three."""
    reasons = []
    if figures["overshoot"] > OVERSHOOT:
        reasons.append(("overshoot", f"{figures['overshoot_node']} goes {figures['overshoot']:.3f} V outside a rail "
                                     f"(limit {OVERSHOOT} V)"))
    if figures["settle"] > SETTLE:
        reasons.append(("settle", f"{figures['settle_node']} is {figures['settle']:.1%} of VDD from its rail at t_max "
                                  f"(limit {SETTLE:.0%})"))
    if figures["disturbance"] > DISTURBANCE:
        reasons.append(("disturbance", f"{figures['disturbance_node']} moves {figures['disturbance']:.1%} of VDD "
                                       f"under a bulk step (limit {DISTURBANCE:.0%})"))
    if figures["toggles"]:
        reasons.append(("toggles", f"the output toggles {figures['toggles']} times under a bulk step"))
    return reasons
