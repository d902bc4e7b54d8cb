import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from obpulse import bench, pcell_grid, schematic, spice, window

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bench"
WINDOW = CASES / "window.json"
CORNER = "typ_1p20V_25C"
LOWER, UPPER = 120.0, 300.0
VDD = 1.2
NS = 1e-9
INSTANCES = ("bare", "load", "kit")
OUTPUTS = [f"q{index}" for index in range(1, 17)]
# the buffered CLK of xkit: later than the ramp, and 300 ps 20-80
KIT_DELAY, KIT_RAMP = 0.1, 0.5

# the limits of the bench's rows: (least, greatest)
LIMITS = {"width_lower": (1, None), "width_upper": (None, 1), "load_peak": (0.9, None), "written": (1, None),
          "fall_peak": (None, 0.1), "fall_changes": (None, 0), "idle_peak": (None, 0.1), "idle_changes": (None, 0),
          "idle_current": (None, 10), "restore_share": (None, 0.05), "bounce_share": (None, 0.1),
          "bounce_toggles": (None, 0), "overshoot_v": (None, 0.10), "settle_share": (None, 0.05)}

DELAY, WIDTH, EDGE = 0.2, 0.2, 0.02
BOUNCES_VDD = ((10, 12), (23, 25), (38, 40), (51, 53))
BOUNCES_VSS = ((14, 16), (27, 29), (42, 44), (55, 57))


def ramp(time, start, length):
    return np.clip((time - start * NS) / (length * NS), 0, 1)


def trapezoid(time, start, width, edge=EDGE):
    """0 to 1 and back, with a width of `width` ns between its half-height points."""
    return ramp(time, start, edge) - ramp(time, start + width, edge)


def triangle(time, at, width=0.1):
    return np.clip(1 - np.abs(time - at * NS) / (width * NS), 0, None)


def wire_at(corner):
    """The wiring on P that the deck gives at a corner, in F."""
    return (window.max_capacitance() - window.LATCHES * window.gate_capacitance(corner)) * 1e-12


class Run:
    """Ideal waveforms of one run of benches/pgen.sp: every node on its own rail, P pulsing
    DELAY ns after each rising CLK ramp begins, and the latches taking each pulse."""

    def __init__(self, time, rises, falls, clock_ramp, bounce):
        self.time = time
        self.rises, self.falls = rises, falls
        self.clk = VDD * sum(ramp(time, rise, clock_ramp) - ramp(time, fall, clock_ramp)
                             for rise, fall in zip(rises, falls))
        self.clk_kit = self.kit_clock(KIT_RAMP)
        self.wire = wire_at(CORNER)
        high_phase = sum(ramp(time, rise + 0.1, 0.05) - ramp(time, fall + 0.1, 0.05)
                         for rise, fall in zip(rises, falls))
        self.high = {name: np.full_like(time, VDD) for name in INSTANCES}
        self.low = {name: np.zeros_like(time) for name in INSTANCES}
        if bounce:
            for name in INSTANCES:
                for down, up in BOUNCES_VDD:
                    self.high[name] -= 0.1 * (ramp(time, down, 0.05) - ramp(time, up, 0.05))
                for rise, fall in BOUNCES_VSS:
                    self.low[name] += 0.1 * (ramp(time, rise, 0.05) - ramp(time, fall, 0.05))
        self.pulse = {name: sum(trapezoid(time, rise + DELAY, WIDTH) for rise in rises) for name in INSTANCES}
        self.levels = {"pint": 1 - high_phase, "n": 1 - high_phase, "nx": np.zeros_like(time)}
        self.extra = {(name, node): np.zeros_like(time)
                      for name in INSTANCES for node in ("pint", "n", "PB", "nx", "P")}
        self.queues = {name: np.zeros_like(time) for name in OUTPUTS}
        self.data = np.zeros_like(time)
        self.supply = {name: np.zeros_like(time) for name in INSTANCES}

    def kit_clock(self, length, delay=KIT_DELAY):
        return VDD * sum(ramp(self.time, rise + delay, length) - ramp(self.time, fall + delay, length)
                         for rise, fall in zip(self.rises, self.falls))

    def level(self, instance, node):
        if node == "P":
            return self.pulse[instance]
        if node == "PB":
            return 1 - self.pulse[instance]
        return self.levels[node]

    def node(self, instance, node):
        low, high = self.low[instance], self.high[instance]
        return low + self.level(instance, node) * (high - low) + self.extra[instance, node]

    def bump(self, instance, node, at, height, outward=True, width=0.1):
        """A triangle that leaves the node's rail outward (beyond it) or inward, `height` volts high."""
        on_high = np.interp(at * NS, self.time, self.level(instance, node)) > 0.5
        sign = 1 if on_high == outward else -1
        self.extra[instance, node] += sign * height * triangle(self.time, at, width)

    def sag(self, instance, node, start, end, depth):
        """The node stays `depth` volts away from its rail, towards the other one, from start to end."""
        on_high = np.interp(start * NS, self.time, self.level(instance, node)) > 0.5
        self.extra[instance, node] += (-1 if on_high else 1) * depth * (ramp(self.time, start, 0.01)
                                                                         - ramp(self.time, end, 0.01))

    def signals(self, leave_out=()):
        signals = {"time": self.time, "v(clk)": self.clk, "v(clk_kit)": self.clk_kit,
                   "v(vdd_latch)": np.full_like(self.time, VDD), "v(d)": self.data,
                   "v(reset_b)": VDD * ramp(self.time, 1.0, 0.05), "v(wire)": np.full_like(self.time, self.wire)}
        for name in INSTANCES:
            signals[f"v(p_{name})"] = self.node(name, "P")
            signals[f"v(vdd_{name})"] = self.high[name]
            signals[f"v(vss_{name})"] = self.low[name]
            for node in ("pint", "n", "PB", "nx"):
                signals[f"v(x{name}.{node.lower()})"] = self.node(name, node)
            signals[f"i(vvdd_{name})"] = -self.supply[name]
        signals.update({f"v({name})": value for name, value in self.queues.items()})
        return {name: value for name, value in signals.items() if name not in leave_out}


class EdgeRun(Run):
    def __init__(self, clock_ramp=0.031, bounce=True):
        time = np.round(np.arange(0, 12001) * 0.005, 6) * NS
        super().__init__(time, bench.RISES, bench.FALLS, clock_ramp, bounce)
        self.data = VDD * (ramp(time, 3.0, 0.05) - ramp(time, 8.0, 0.05) + ramp(time, 35.0, 0.05))
        written = ramp(time, bench.RISES[0] + DELAY + 0.05, 0.05) - ramp(time, bench.RISES[1] + DELAY + 0.05, 0.05)
        self.queues = {name: VDD * written for name in OUTPUTS}
        for name in INSTANCES:
            for moment in bench.RISES + bench.FALLS:
                self.supply[name] += 10e-6 * trapezoid(time, moment + 0.05, 0.1)


class IdleRun(Run):
    def __init__(self, held=0.5e-9, low=0.1e-9):
        fine = np.arange(0, 2000) * 0.005
        time = np.concatenate([fine, np.arange(10, 100000, 5.0), bench.IDLE_FALL - 5 + fine,
                               np.arange(100015, 125001, 5.0)]) * NS
        super().__init__(time, (bench.IDLE_RISE,), (bench.IDLE_FALL,), 0.031, False)
        self.data = VDD * (ramp(time, 3.0, 0.05) - ramp(time, 8.0, 0.05) + ramp(time, 20e3, 0.05)
                           - ramp(time, 40e3, 0.05) + ramp(time, 60e3, 0.05) - ramp(time, 80e3, 0.05))
        self.queues = {name: VDD * ramp(time, bench.IDLE_RISE + DELAY + 0.05, 0.05) for name in OUTPUTS}
        self.high_phase = ramp(time, bench.IDLE_RISE, 0.031) - ramp(time, bench.IDLE_FALL, 0.031)
        for name in INSTANCES:
            self.draw(name, held, low)

    def draw(self, instance, held, low):
        self.supply[instance] = held * self.high_phase + low * (1 - self.high_phase)


class Bench:
    def __init__(self, corner=CORNER):
        self.fast = EdgeRun()
        self.slow = EdgeRun(clock_ramp=0.549)
        self.idle = IdleRun()
        for run in (self.fast, self.slow, self.idle):
            run.wire = wire_at(corner)

    def runs(self, leave_out=()):
        return {"fast": self.fast.signals(leave_out), "slow": self.slow.signals(leave_out),
                "idle": self.idle.signals(leave_out)}


def figures(waveforms):
    found = bench.pgen_figures(waveforms.runs(), LOWER, UPPER)
    return {name: value for name, (value, _) in found.items()}


def where(waveforms, name):
    return bench.pgen_figures(waveforms.runs(), LOWER, UPPER)[name][1]


def meets(name, value):
    least, greatest = LIMITS[name]
    return (least is None or value >= least) and (greatest is None or value <= greatest)


# clean bench

def test_clean_bench():
    found = figures(Bench())
    assert found["width_lower"] == pytest.approx(WIDTH * 1e3 / LOWER, abs=1e-6)
    assert found["width_upper"] == pytest.approx(WIDTH * 1e3 / UPPER, abs=1e-6)
    assert found["load_peak"] == pytest.approx(1.0)
    assert found["written"] == 1
    assert found["charge_fc"] == pytest.approx(2.0, abs=1e-6)
    assert found["idle_current"] == pytest.approx(5.0, rel=1e-6)
    for name in ("fall_peak", "fall_changes", "idle_peak", "idle_changes", "restore_share", "bounce_share",
                 "bounce_toggles", "settle_share"):
        assert found[name] == pytest.approx(0.0, abs=1e-9), name
    assert all(meets(name, found[name]) for name in LIMITS)


# pulse width against the window

def narrow(waveforms, run, instance, rise, width):
    waveforms_run = getattr(waveforms, run)
    waveforms_run.pulse[instance] -= trapezoid(waveforms_run.time, rise + DELAY, WIDTH)
    waveforms_run.pulse[instance] += trapezoid(waveforms_run.time, rise + DELAY, width)


@pytest.mark.parametrize("share, inside", [(0.99, False), (1.01, True)])
def test_width_lower_end(share, inside):
    waveforms = Bench()
    narrow(waveforms, "slow", "load", 32.0, share * LOWER * 1e-3)
    found = figures(waveforms)
    assert found["width_lower"] == pytest.approx(share, abs=1e-4)
    assert meets("width_lower", found["width_lower"]) == inside


@pytest.mark.parametrize("share, inside", [(1.01, False), (0.99, True)])
def test_width_upper_end(share, inside):
    waveforms = Bench()
    narrow(waveforms, "fast", "bare", 5.0, share * UPPER * 1e-3)
    found = figures(waveforms)
    assert found["width_upper"] == pytest.approx(share, abs=1e-4)
    assert meets("width_upper", found["width_upper"]) == inside


@pytest.mark.parametrize("first, second, worst", [(0.125, 0.13, "xbare after the CLK rise at 5 ns (CLK slew 18.6"),
                                                  (0.13, 0.125, "xload after the CLK rise at 32 ns (CLK slew 329.4")])
def test_width_lower_takes_the_least(first, second, worst):
    waveforms = Bench()
    narrow(waveforms, "fast", "bare", 5.0, first)
    narrow(waveforms, "slow", "load", 32.0, second)
    assert figures(waveforms)["width_min_ps"] == pytest.approx(125.0, abs=1e-3)
    assert worst in where(waveforms, "width_lower")


@pytest.mark.parametrize("first, second, worst", [
    (0.29, 0.31, "xload after the CLK rise at 32 ns (CLK slew 329.4"),
    (0.31, 0.29, "xbare after the CLK rise at 5 ns (CLK slew 18.6"),
])
def test_width_upper_takes_the_greatest(first, second, worst):
    waveforms = Bench()
    narrow(waveforms, "fast", "bare", 5.0, first)
    narrow(waveforms, "slow", "load", 32.0, second)
    assert figures(waveforms)["width_max_ps"] == pytest.approx(310.0, abs=1e-3)
    assert worst in where(waveforms, "width_upper")


def test_missing_pulse_gives_a_width_of_zero():
    waveforms = Bench()
    waveforms.fast.pulse["load"] -= trapezoid(waveforms.fast.time, 32.0 + DELAY, WIDTH)
    found = figures(waveforms)
    assert found["width_lower"] == 0.0 and not meets("width_lower", 0.0)


def test_pulse_under_half_vdd_gives_a_width_of_zero():
    waveforms = Bench()
    waveforms.slow.pulse["bare"] -= 0.55 * trapezoid(waveforms.slow.time, 5.0 + DELAY, WIDTH)
    assert figures(waveforms)["width_lower"] == 0.0


def test_pulse_that_never_falls_runs_to_the_end():
    waveforms = Bench()
    run = waveforms.fast
    run.pulse["bare"] += ramp(run.time, 32.0 + DELAY + WIDTH, EDGE)
    found = figures(waveforms)
    assert found["width_max_ps"] == pytest.approx((60.0 - 32.0 - DELAY - EDGE / 2) * 1e3, abs=1e-3)
    assert not meets("width_upper", found["width_upper"])


# pulse under load

@pytest.mark.parametrize("peak, inside", [(0.89, False), (0.91, True)])
def test_load_peak_limit(peak, inside):
    waveforms = Bench()
    waveforms.fast.pulse["load"] -= (1 - peak) * trapezoid(waveforms.fast.time, 32.0 + DELAY, WIDTH)
    found = figures(waveforms)
    assert found["load_peak"] == pytest.approx(peak, abs=1e-6)
    assert meets("load_peak", found["load_peak"]) == inside


@pytest.mark.parametrize("first, second, worst", [(0.93, 0.95, "after the CLK rise at 5 ns (CLK slew 18.6"),
                                                  (0.95, 0.93, "after the CLK rise at 32 ns (CLK slew 329.4")])
def test_load_peak_takes_the_least(first, second, worst):
    waveforms = Bench()
    waveforms.fast.pulse["load"] -= (1 - first) * trapezoid(waveforms.fast.time, 5.0 + DELAY, WIDTH)
    waveforms.slow.pulse["load"] -= (1 - second) * trapezoid(waveforms.slow.time, 32.0 + DELAY, WIDTH)
    assert figures(waveforms)["load_peak"] == pytest.approx(0.93, abs=1e-6)
    assert worst in where(waveforms, "load_peak")


def test_load_peak_reads_the_loaded_instance_only():
    waveforms = Bench()
    waveforms.fast.pulse["bare"] *= 0.8
    assert figures(waveforms)["load_peak"] == pytest.approx(1.0)


# written

def test_latch_that_never_switches_is_not_written():
    waveforms = Bench()
    waveforms.slow.queues["q2"][:] = 0.0
    assert figures(waveforms)["written"] == 0
    assert "q2 after the CLK rise at 5 ns (CLK slew 329.4 ps)" in where(waveforms, "written")


@pytest.mark.parametrize("level, written", [(0.89, 0), (0.91, 1)])
def test_written_within_a_tenth_of_vdd(level, written):
    waveforms = Bench()
    run = waveforms.fast
    run.queues["q7"] *= level
    assert figures(waveforms)["written"] == written


def test_latch_that_follows_d_back_is_not_written():
    waveforms = Bench()
    run = waveforms.fast
    run.queues["q4"] -= VDD * ramp(run.time, 8.02, 0.05) - VDD * ramp(run.time, 32.0 + DELAY + 0.05, 0.05)
    assert figures(waveforms)["written"] == 0
    assert "q4 after the CLK rise at 5 ns" in where(waveforms, "written")


def test_a_zero_that_is_not_written_counts():
    waveforms = Bench()
    run = waveforms.slow
    run.queues["q8"] += VDD * ramp(run.time, 32.0 + DELAY + 0.05, 0.05)
    assert figures(waveforms)["written"] == 0


# falling edge

@pytest.mark.parametrize("height, inside", [(0.099, True), (0.101, False)])
def test_falling_edge_peak_limit(height, inside):
    waveforms = Bench()
    waveforms.slow.bump("bare", "P", 47.5, height * VDD, outward=False)
    found = figures(waveforms)
    assert found["fall_peak"] == pytest.approx(height, abs=1e-6)
    assert meets("fall_peak", found["fall_peak"]) == inside


@pytest.mark.parametrize("first, second, worst", [
    (0.03, 0.06, "xload after the CLK fall at 47 ns (CLK slew 329.4"),
    (0.06, 0.03, "xbare after the CLK fall at 19 ns (CLK slew 18.6"),
])
def test_falling_edge_takes_the_greatest(first, second, worst):
    waveforms = Bench()
    waveforms.fast.bump("bare", "P", 19.5, first * VDD, outward=False)
    waveforms.slow.bump("load", "P", 47.5, second * VDD, outward=False)
    assert figures(waveforms)["fall_peak"] == pytest.approx(0.06, abs=1e-6)
    assert worst in where(waveforms, "fall_peak")


def test_falling_edge_peak_under_vss_prints_zero():
    waveforms = Bench()
    for run in (waveforms.fast, waveforms.slow):
        for name in INSTANCES:
            run.extra[name, "P"] -= 0.001
    found = bench.pgen_figures(waveforms.runs(), LOWER, UPPER)
    assert found["fall_peak"][0] < 0
    assert "fall_peak = 0.0000" in bench.printed(found)


def test_q_change_across_a_falling_edge_counts():
    waveforms = Bench()
    run = waveforms.fast
    run.queues["q3"] -= VDD * triangle(run.time, 20.0, 0.5)
    found = figures(waveforms)
    assert found["fall_changes"] == 2 and not meets("fall_changes", 2)


# idle high

@pytest.mark.parametrize("height, inside", [(0.099, True), (0.101, False)])
def test_idle_peak_limit(height, inside):
    waveforms = Bench()
    waveforms.idle.bump("load", "P", 50e3, height * VDD, outward=False, width=20)
    found = figures(waveforms)
    assert found["idle_peak"] == pytest.approx(height, abs=1e-6)
    assert meets("idle_peak", found["idle_peak"]) == inside


@pytest.mark.parametrize("first, second, worst", [(0.03, 0.06, "xload"), (0.06, 0.03, "xbare")])
def test_idle_peak_takes_the_greatest(first, second, worst):
    waveforms = Bench()
    waveforms.idle.bump("bare", "P", 30e3, first * VDD, outward=False, width=20)
    waveforms.idle.bump("load", "P", 70e3, second * VDD, outward=False, width=20)
    assert figures(waveforms)["idle_peak"] == pytest.approx(0.06, abs=1e-6)
    assert where(waveforms, "idle_peak") == worst


def test_q_change_while_idle_counts():
    waveforms = Bench()
    run = waveforms.idle
    run.queues["q5"] -= VDD * ramp(run.time, 50e3, 0.05)
    found = figures(waveforms)
    assert found["idle_changes"] == 1 and not meets("idle_changes", 1)


@pytest.mark.parametrize("ratio, inside", [(9.9, True), (10.1, False)])
def test_idle_current_limit(ratio, inside):
    waveforms = Bench()
    waveforms.idle = IdleRun(held=ratio * 0.1e-9, low=0.1e-9)
    found = figures(waveforms)
    assert found["idle_current"] == pytest.approx(ratio, rel=1e-6)
    assert meets("idle_current", found["idle_current"]) == inside


@pytest.mark.parametrize("bare, load, worst", [(3.0, 6.0, "xload"), (6.0, 3.0, "xbare")])
def test_idle_current_takes_the_greatest(bare, load, worst):
    waveforms = Bench()
    waveforms.idle.draw("bare", bare * 0.1e-9, 0.1e-9)
    waveforms.idle.draw("load", load * 0.1e-9, 0.1e-9)
    assert figures(waveforms)["idle_current"] == pytest.approx(6.0, rel=1e-3)
    assert where(waveforms, "idle_current").startswith(worst)


def test_idle_current_with_no_leakage_fails():
    waveforms = Bench()
    waveforms.idle = IdleRun(held=1e-9, low=0.0)
    with pytest.raises(bench.BenchError, match="no leakage"):
        figures(waveforms)


# restore

@pytest.mark.parametrize("depth, inside", [(0.049, True), (0.051, False)])
def test_restore_limit(depth, inside):
    waveforms = Bench()
    waveforms.slow.sag("load", "n", 4.0, 5.5, depth * VDD)
    found = figures(waveforms)
    assert found["restore_share"] == pytest.approx(depth, abs=1e-6)
    assert meets("restore_share", found["restore_share"]) == inside


@pytest.mark.parametrize("first, second, worst", [
    (0.02, 0.04, "n of xload before the CLK rise at 5 ns (CLK slew 329.4"),
    (0.04, 0.02, "n of xbare before the CLK rise at 5 ns (CLK slew 18.6"),
])
def test_restore_takes_the_greatest(first, second, worst):
    waveforms = Bench()
    waveforms.fast.sag("bare", "n", 4.0, 5.5, first * VDD)
    waveforms.slow.sag("load", "n", 4.0, 5.5, second * VDD)
    assert figures(waveforms)["restore_share"] == pytest.approx(0.04, abs=1e-6)
    assert worst in where(waveforms, "restore_share")


def test_n_that_never_rises_counts_its_whole_distance():
    waveforms = Bench()
    run = waveforms.fast
    run.levels["n"] = run.levels["n"] * 0 + 0.25
    assert figures(waveforms)["restore_share"] == pytest.approx(0.75, abs=1e-6)


# rail bounce

@pytest.mark.parametrize("share, inside", [(0.099, True), (0.101, False)])
def test_bounce_limit(share, inside):
    waveforms = Bench()
    waveforms.fast.bump("load", "n", 11.0, share * VDD, outward=False)
    found = figures(waveforms)
    assert found["bounce_share"] == pytest.approx(share, abs=1e-6)
    assert meets("bounce_share", found["bounce_share"]) == inside


def test_bounce_of_the_stack_node_is_printed_apart():
    waveforms = Bench()
    waveforms.fast.bump("load", "nx", 11.0, 0.2 * VDD, outward=False)
    found = figures(waveforms)
    assert found["bounce_stack_share"] == pytest.approx(0.2, abs=1e-6)
    assert found["bounce_share"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second, worst", [
    (0.03, 0.06, "PB of xload in the bounce from 50.5 ns (CLK slew 329.4"),
    (0.06, 0.03, "pint of xbare in the bounce from 9.5 ns (CLK slew 18.6"),
])
def test_bounce_takes_the_greatest(first, second, worst):
    waveforms = Bench()
    waveforms.fast.bump("bare", "pint", 11.0, first * VDD, outward=False)
    waveforms.slow.bump("load", "PB", 56.0, second * VDD, outward=False)
    assert figures(waveforms)["bounce_share"] == pytest.approx(0.06, abs=1e-6)
    assert worst in where(waveforms, "bounce_share")


def test_nodes_follow_their_own_rails():
    waveforms = Bench()
    waveforms.fast.extra["bare", "n"] += VDD - waveforms.fast.high["bare"]
    assert figures(waveforms)["bounce_share"] == pytest.approx(0.1 / VDD, abs=1e-6)


@pytest.mark.parametrize("lowest, count", [(VDD / 2 + 0.01, 0), (VDD / 2 - 0.01, 2)])
def test_bounce_toggles_of_p(lowest, count):
    waveforms = Bench()
    waveforms.slow.bump("bare", "P", 24.0, VDD - lowest, outward=False)
    assert figures(waveforms)["bounce_toggles"] == count


def test_bounce_toggles_count_q_changes():
    waveforms = Bench()
    run = waveforms.slow
    run.queues["q6"] -= VDD * triangle(run.time, 15.0, 0.5)
    assert figures(waveforms)["bounce_toggles"] == 2


# charge

def test_charge_is_the_mean_over_both_cycles():
    waveforms = Bench()
    run = waveforms.fast
    run.supply["bare"] += 10e-6 * trapezoid(run.time, 32.5, 0.1)
    run.supply["load"] += 50e-6 * trapezoid(run.time, 5.5, 0.1)
    assert figures(waveforms)["charge_fc"] == pytest.approx(2.5, abs=1e-6)


# overshoot and settling

@pytest.mark.parametrize("height, inside", [(0.099, True), (0.101, False)])
def test_overshoot_limit(height, inside):
    waveforms = Bench()
    waveforms.slow.bump("bare", "n", 33.0, height)
    found = figures(waveforms)
    assert found["overshoot_v"] == pytest.approx(height, abs=1e-6)
    assert meets("overshoot_v", found["overshoot_v"]) == inside


@pytest.mark.parametrize("first, second, worst", [
    (0.05, 0.08, "PB of xload after the CLK fall at 47 ns (CLK slew 18.6"),
    (0.08, 0.05, "n of xbare after the CLK rise at 5 ns (CLK slew 18.6"),
])
def test_overshoot_takes_the_greatest(first, second, worst):
    waveforms = Bench()
    waveforms.fast.bump("bare", "n", 6.0, first)
    waveforms.fast.bump("load", "PB", 48.0, second)
    assert figures(waveforms)["overshoot_v"] == pytest.approx(0.08, abs=1e-6)
    assert worst in where(waveforms, "overshoot_v")


def test_overshoot_inside_the_rails_prints_zero():
    waveforms = Bench()
    for run in (waveforms.fast, waveforms.slow):
        for name in INSTANCES:
            for node in ("pint", "n", "PB", "nx", "P"):
                run.extra[name, node] += 0.01 * (1 - 2 * run.level(name, node))
    found = bench.pgen_figures(waveforms.runs(), LOWER, UPPER)
    assert found["overshoot_v"][0] < 0
    assert "overshoot_v = 0.0000" in bench.printed(found)


@pytest.mark.parametrize("depth, inside", [(0.049, True), (0.051, False)])
def test_settling_limit(depth, inside):
    waveforms = Bench()
    waveforms.fast.sag("load", "pint", 5.5, 6.5, depth * VDD)
    found = figures(waveforms)
    assert found["settle_share"] == pytest.approx(depth, abs=1e-6)
    assert meets("settle_share", found["settle_share"]) == inside


@pytest.mark.parametrize("first, second, worst", [
    (0.02, 0.04, "P of xbare after the CLK fall at 19 ns (CLK slew 329.4"),
    (0.04, 0.02, "pint of xload after the CLK rise at 5 ns (CLK slew 18.6"),
])
def test_settling_takes_the_greatest(first, second, worst):
    waveforms = Bench()
    waveforms.fast.sag("load", "pint", 5.5, 6.5, first * VDD)
    waveforms.slow.sag("bare", "P", 19.5, 20.5, second * VDD)
    assert figures(waveforms)["settle_share"] == pytest.approx(0.04, abs=1e-6)
    assert worst in where(waveforms, "settle_share")


def test_p_that_stays_high_is_not_settled():
    waveforms = Bench()
    run = waveforms.slow
    run.pulse["load"] += ramp(run.time, 19.0, 0.1) - ramp(run.time, 21.0, 0.1)
    assert not meets("settle_share", figures(waveforms)["settle_share"])


def test_nx_is_left_out_of_settling_and_of_the_held_nodes():
    waveforms = Bench()
    run = waveforms.fast
    run.levels["nx"] = 0.7 * (ramp(run.time, 5.1, 0.05) - ramp(run.time, 19.1, 0.05))
    found = figures(waveforms)
    assert found["settle_share"] == pytest.approx(0.0, abs=1e-9)
    run.bump("bare", "nx", 11.0, 0.101 * VDD, outward=True)
    found = figures(waveforms)
    assert found["bounce_share"] < 0.1
    assert found["bounce_stack_share"] > 0.1


# xkit, whose CLK comes through a kit buffer

@pytest.mark.parametrize("length, allowed", [(0.5488, True), (0.5492, False)])
def test_buffered_clock_edge_within_the_clk_max_transition(length, allowed):
    waveforms = Bench()
    waveforms.slow.clk_kit = waveforms.slow.kit_clock(length)
    if allowed:
        assert where(waveforms, "kit_slew").startswith(f"slowest buffered CLK edge {length * 600:.1f} ps 20-80")
    else:
        with pytest.raises(bench.BenchError, match="over the CLK max_transition of 329.4 ps"):
            figures(waveforms)


def test_kit_pulse_counts_from_its_own_clock():
    # P of xkit falls at 6.2 ns: before 1 ns after its own CLK crosses half VDD (6.35 ns, after
    # 0.1 ns delay and half of 0.5 ns), and after 1 ns past a crossing at the ramp's (6.016 ns)
    waveforms = Bench()
    run = waveforms.fast
    run.pulse["kit"] -= trapezoid(run.time, 5.0 + DELAY, WIDTH)
    run.pulse["kit"] += trapezoid(run.time, 5.0 + DELAY, 1.0)
    assert figures(waveforms)["settle_share"] == pytest.approx(0.0, abs=1e-9)
    run.clk_kit = run.kit_clock(0.031, delay=0.0)
    assert not meets("settle_share", figures(waveforms)["settle_share"])


@pytest.mark.parametrize("delay, counted", [(0.3, False), (0.0, True)])
def test_idle_peak_starts_one_t_max_after_each_instance_clock(delay, counted):
    waveforms = Bench()
    run = waveforms.idle
    run.clk_kit = run.kit_clock(0.031, delay=delay)
    run.pulse["kit"] -= trapezoid(run.time, bench.IDLE_RISE + DELAY, WIDTH)
    run.pulse["kit"] += trapezoid(run.time, bench.IDLE_RISE + DELAY, 1.1)
    assert (figures(waveforms)["idle_peak"] > 0.5) == counted


def test_buffered_clock_that_falls_while_idle_fails():
    waveforms = Bench()
    run = waveforms.idle
    run.clk_kit = run.clk_kit - VDD * triangle(run.time, 50e3, 1.0)
    with pytest.raises(bench.BenchError, match="the CLK of xkit is not held high"):
        figures(waveforms)


def test_load_peak_of_the_buffered_instance_counts():
    waveforms = Bench()
    waveforms.slow.pulse["kit"] -= 0.2 * trapezoid(waveforms.slow.time, 32.0 + DELAY, WIDTH)
    assert figures(waveforms)["load_peak"] == pytest.approx(0.8, abs=1e-6)
    assert "xkit after the CLK rise at 32 ns (CLK slew 329.4 ps, through sg13g2_buf_1)" in where(waveforms, "load_peak")


def test_latch_of_the_buffered_instance_that_never_switches_is_not_written():
    waveforms = Bench()
    waveforms.fast.queues["q12"][:] = 0.0
    assert figures(waveforms)["written"] == 0
    assert "q12 after the CLK rise at 5 ns" in where(waveforms, "written")


# wiring on P

def test_wiring_against_a_hand_figure():
    # 48 fF less eight GATE pins at 2.58692 fF (typical) and 2.42486 fF (slow), the kit Liberty's
    # rise_capacitance of sg13g2_dlhrq_1
    assert wire_at("typ_1p20V_25C") * 1e15 == pytest.approx(48 - 8 * 2.58692, abs=1e-6)
    assert wire_at("slow_1p08V_125C") * 1e15 == pytest.approx(48 - 8 * 2.42486, abs=1e-6)


@pytest.mark.parametrize("offset, allowed", [(0.009e-15, True), (-0.009e-15, True), (0.011e-15, False),
                                             (-0.011e-15, False)])
def test_wiring_tolerance(tmp_path, capsys, offset, allowed):
    waveforms = Bench()
    waveforms.slow.wire += offset
    status, out = post(write_runs(tmp_path, waveforms), capsys)
    assert (status == 0) == allowed
    if not allowed:
        assert "the slow run has" in out.err and " = " not in out.out


def test_wiring_of_the_other_corner_fails(tmp_path, capsys):
    status, out = post(write_runs(tmp_path, Bench("slow_1p08V_125C")), capsys)
    assert status == 1 and "28.601 fF of wiring on P" in out.err and "leaves 27.305 fF" in out.err


def test_wiring_at_an_unknown_corner_fails(tmp_path, capsys):
    status = bench.main(["pgen", str(write_runs(tmp_path, Bench())), "--window", str(WINDOW), "--corner", "nocorner"])
    assert status == 1 and "nocorner" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["pgen.sp", "pgen_min_pulse.sp"])
def test_deck_gives_the_kit_gate_capacitance_of_each_corner(name):
    deck = (ROOT / "benches" / name).read_text()
    expression = re.search(r"^\.param gate=\{(.*)\}$", deck, re.MULTILINE).group(1)
    pairs = {float(vdd): float(value) for vdd, value in re.findall(r"vdd == ([0-9.]+) \? ([0-9.]+)f", expression)}
    assert expression.endswith(": 0")
    corners = spice.corners(ROOT / "signoff" / "obpulse.limits.toml")
    assert sorted(pairs) == sorted(corner.vdd for corner in corners.values())
    for name, corner in corners.items():
        assert pairs[corner.vdd] == pytest.approx(window.gate_capacitance(name) * 1e3, abs=5e-4)


# schedule checks

def test_clock_that_moves_in_a_held_window_fails():
    waveforms = Bench()
    waveforms.fast.clk -= VDD * triangle(waveforms.fast.time, 11.0, 0.5)
    with pytest.raises(bench.BenchError, match="CLK is not held"):
        figures(waveforms)


def test_d_set_late_fails():
    waveforms = Bench()
    run = waveforms.slow
    run.data = VDD * (ramp(run.time, 4.5, 0.05) - ramp(run.time, 8.0, 0.05) + ramp(run.time, 35.0, 0.05))
    with pytest.raises(bench.BenchError, match="D is not at 1"):
        figures(waveforms)


def test_d_not_toggled_while_idle_fails():
    waveforms = Bench()
    run = waveforms.idle
    run.data = VDD * (ramp(run.time, 3.0, 0.05) - ramp(run.time, 8.0, 0.05))
    with pytest.raises(bench.BenchError, match="D is not toggled"):
        figures(waveforms)


def test_missing_run_fails():
    runs = Bench().runs()
    del runs["idle"]
    with pytest.raises(bench.BenchError, match="no idle run"):
        bench.pgen_figures(runs, LOWER, UPPER)


def test_deck_keeps_the_post_schedule():
    deck = (ROOT / "benches" / "pgen.sp").read_text()
    text = re.sub(r"\n\+", " ", deck)
    parameters = dict(re.findall(r"(\w+)=(\S+)", " ".join(re.findall(r"^\.param (.*)$", text, re.MULTILINE))))
    idle = dict(re.findall(r"^alterparam (\w+)=(\S+)$", text, re.MULTILINE))

    def ns(value):
        scale = {"n": 1.0, "p": 1e-3, "u": 1e3}
        return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e9

    clock = re.search(r"^Vclk clk 0 PWL\(0 0 (\S+) 0 ", text, re.MULTILINE).group(1)
    assert (ns(clock), ns(parameters["rise2"])) == bench.RISES
    assert (ns(parameters["fall1"]), ns(parameters["fall2"])) == bench.FALLS
    assert (ns(clock), ns(idle["fall1"])) == (bench.IDLE_RISE, bench.IDLE_FALL)
    assert ns(parameters["ramp"]) == pytest.approx(bench.PGEN_SLEWS["fast"] / 0.6 * 1e-3, abs=1e-6)
    assert ns(idle["ramp"]) == pytest.approx(bench.PGEN_SLEWS["fast"] / 0.6 * 1e-3, abs=1e-6)
    assert ns(re.search(r"^alterparam ramp=(\S+)$", text, re.MULTILINE).group(1)) == pytest.approx(
        bench.PGEN_SLEWS["slow"] / 0.6 * 1e-3, abs=1e-6)

    first, second = bench.WRITES
    assert ns(parameters["d1"]) <= first[0] - 1 and ns(parameters["d2"]) == first[2]
    assert ns(parameters["d2"]) <= second[0] - 1 and ns(parameters["d3"]) == second[2]
    assert all(bench.IDLE_RISE < ns(idle[name]) < bench.IDLE_FALL for name in ("d3", "d4", "d5", "d6"))
    stop = ns(re.findall(r"^tran \S+ (\S+)", text, re.MULTILINE)[-1])
    assert stop - bench.IDLE_SPAN > bench.IDLE_FALL

    for source in ("Vvdd_bare", "Vvss_bare", "Vvdd_load", "Vvss_load", "Vvdd_kit", "Vvss_kit"):
        points = re.search(rf"^{source} \S+ 0 PWL\((.*?)\)", text, re.MULTILINE).group(1).split()
        moments = [ns(token) for token in points[0::2]]
        levels = points[1::2]
        steps = [moments[index] for index in range(len(levels) - 1) if levels[index] != levels[index + 1]]
        assert len(steps) == 8
        for moment in steps:
            starts = [start for start in bench.HELD if start < moment]
            assert starts, f"{source} steps at {moment} ns before any held window"
            events = bench.RISES + bench.FALLS
            assert not [edge for edge in events if starts[-1] < edge < moment + 0.05], \
                f"{source} steps at {moment} ns after a CLK edge"
    for name in ("d1", "d2", "d3"):
        moment = ns(parameters[name])
        earlier = [(start, "held") for start in bench.HELD if start <= moment]
        earlier += [(edge, "edge") for edge in bench.RISES + bench.FALLS if edge <= moment]
        assert not earlier or max(earlier)[1] == "edge", f"D moves at {moment} ns in a held window"


# the post script and its inputs

def write_raw(path, signals):
    names = list(signals)
    points = len(signals["time"])
    header = ["Title: synthetic pgen bench", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([signals[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    return path


def write_runs(folder, waveforms, leave_out=()):
    for name, signals in waveforms.runs(leave_out).items():
        write_raw(folder / f"pgen_{name}.raw", signals)
    return folder


def post(folder, capsys, *extra):
    status = bench.main(["pgen", str(folder), "--window", str(WINDOW), "--corner", CORNER, *extra])
    out = capsys.readouterr()
    return status, out


def test_post_script_prints_every_figure(tmp_path, capsys):
    status, out = post(write_runs(tmp_path, Bench()), capsys)
    assert status == 0, out.err
    printed = dict(re.findall(r"^(\w+) = (\S+)$", out.out, re.MULTILINE))
    assert set(printed) == set(bench.FORMATS)
    assert float(printed["width_lower"]) == pytest.approx(WIDTH * 1e3 / LOWER, abs=1e-4)
    assert printed["written"] == "1"


def test_post_script_takes_the_corner_from_signoff(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_1p08V_125C")
    folder = write_runs(tmp_path, Bench("slow_1p08V_125C"))
    assert bench.main(["pgen", str(folder), "--window", str(WINDOW)]) == 0
    assert "# window at slow_1p08V_125C: 120 to 300 ps" in capsys.readouterr().out


def test_missing_corner_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    folder = write_runs(tmp_path, Bench())
    assert bench.main(["pgen", str(folder), "--window", str(WINDOW)]) == 1
    assert "no corner" in capsys.readouterr().err


def test_missing_window_corner_fails(tmp_path, capsys):
    status = bench.main(["pgen", str(write_runs(tmp_path, Bench())), "--window", str(WINDOW), "--corner", "nocorner"])
    out = capsys.readouterr()
    assert status == 1 and "no corner nocorner" in out.err and " = " not in out.out


def test_missing_window_file_fails(tmp_path, capsys):
    folder = write_runs(tmp_path, Bench())
    status = bench.main(["pgen", str(folder), "--window", str(tmp_path / "none.json"), "--corner", CORNER])
    assert status == 1 and "none.json" in capsys.readouterr().err


def test_missing_raw_file_fails(tmp_path, capsys):
    folder = write_runs(tmp_path, Bench())
    (folder / "pgen_slow.raw").unlink()
    status, out = post(folder, capsys)
    assert status == 1 and "pgen_slow.raw" in out.err and " = " not in out.out


def test_truncated_raw_file_fails(tmp_path, capsys):
    folder = write_runs(tmp_path, Bench())
    raw = folder / "pgen_idle.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    status, out = post(folder, capsys)
    assert status == 1 and "bytes of data" in out.err


@pytest.mark.parametrize("name", ["v(xload.nx)", "v(xbare.pint)", "v(q8)", "i(vvdd_bare)", "v(vdd_latch)"])
def test_missing_signal_fails(tmp_path, capsys, name):
    status, out = post(write_runs(tmp_path, Bench(), leave_out=(name,)), capsys)
    assert status == 1 and f"no signal {name}" in out.err


def test_non_finite_value_fails(tmp_path, capsys):
    waveforms = Bench()
    waveforms.slow.extra["bare", "PB"][500] = np.nan
    status, out = post(write_runs(tmp_path, waveforms), capsys)
    assert status == 1 and "finite" in out.err


def test_module_exits_non_zero(tmp_path):
    run = subprocess.run([sys.executable, "-m", "obpulse.bench", "pgen", str(tmp_path), "--window", str(WINDOW),
                          "--corner", CORNER], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1 and "bench:" in run.stderr


# waveform points for the datasheet

def test_points_of_the_first_rising_edge(tmp_path):
    columns = bench.points(bench.read_pgen_runs(write_runs(tmp_path, Bench()), ("fast",))["fast"])
    assert list(columns) == ["time_ps", "CLK", "pint_bare", "n_bare", "PB_bare", "P_bare",
                             "pint_load", "n_load", "PB_load", "P_load"]
    table = np.column_stack(list(columns.values()))
    assert table[0, 0] == pytest.approx(-100.0) and table[-1, 0] == pytest.approx(1000.0)
    peak = table[np.argmax(table[:, 5])]
    assert peak[5] == pytest.approx(VDD) and DELAY * 1e3 < peak[0] < (DELAY + WIDTH) * 1e3


# one simulation: the bench deck's first run on the schematic at the typical corner

SCHEMATIC = ROOT / "cells" / "obp_pgen_1" / "obp_pgen_1.spice"
EPSILON_0 = 8.854e-12


@pytest.fixture(scope="module")
def first_run(tmp_path_factory):
    corner = spice.corners(ROOT / "signoff" / "obpulse.limits.toml")["typ_1p20V_25C"]
    kit = spice.pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    folder = tmp_path_factory.mktemp("pgen")
    runs = bench.run_pgen(corner, SCHEMATIC, [kit], folder / "bench", ROOT / "benches" / "pgen.sp", last="fast")
    return corner, bench.edge_run(runs["fast"], "CLK slew 18.6 ps"), folder


def test_pulse_width_equals_a_separate_measure(first_run):
    corner, found, folder = first_run
    text = (CASES / "pulse_width.sp").read_text().format(models=spice.models_dir(), netlist=SCHEMATIC)
    (folder / "apart").mkdir()
    (folder / "apart" / "deck.sp").write_text(text)
    shutil.copy(spice.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / "apart")
    environment = dict(os.environ, PDK_ROOT=str(spice.pdk_root()), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder / "apart", capture_output=True, text=True,
                         env=environment)
    measured = re.search(r"^width\s*=\s*([0-9.e+-]+)", run.stdout, re.MULTILINE)
    assert run.returncode == 0 and measured, run.stdout[-2000:]
    width = found["width"]["xbare after the CLK rise at 5 ns (CLK slew 18.6 ps)"]
    assert width == pytest.approx(float(measured.group(1)), abs=1e-12)


def card(model, parameter):
    """A parameter of the kit's PSP card for sg13_lv_nmos or sg13_lv_pmos, less its corner factor."""
    text = (spice.models_dir() / "sg13g2_moslv_parm.lib").read_text()
    name = model.replace("sg13_lv_", "sg13g2_lv_") + "_psp "
    section = text[text.index(f".model {name}"):]
    section = section[:section.index(".model", 1)]
    return float(re.search(rf"\b{parameter}\s*=\s*'([0-9.e+-]+)\*", section).group(1))


def switched_capacitance(node):
    """Gate capacitance (oxide capacitance times drawn W L) of the devices that the node drives, and
    zero-bias junction capacitance (bottom times area, sidewall times perimeter, as the PCell draws
    the pads) of those whose drain or source it is, from the schematic sizes."""
    total = 0.0
    for device in schematic.read(SCHEMATIC, "obp_pgen_1").devices:
        if device.nets[1] == node:
            total += 3.9 * EPSILON_0 / card(device.model, "toxo") * device.w * device.l * 1e-12
        drain_area, source_area, drain_perimeter, source_perimeter = pcell_grid.diffusion(device.w, device.ng)
        for position, area, perimeter in ((0, drain_area, drain_perimeter), (2, source_area, source_perimeter)):
            if device.nets[position] == node:
                total += card(device.model, "cjorbot") * area * 1e-12 + card(device.model, "cjorsti") * perimeter * 1e-6
    return total


def test_charge_against_switched_capacitance(first_run):
    # pint, n, PB and P each swing once from VSS to VDD in a CLK cycle; nx, which reaches only about
    # VDD less a threshold, and the crowbar current through MPC and MN1 are left out
    corner, found, _ = first_run
    hand = sum(switched_capacitance(node) for node in ("pint", "n", "PB", "P")) * corner.vdd
    cycles = [found["charge"][rise] + found["charge"][fall] for rise, fall in zip(bench.RISES, bench.FALLS)]
    assert np.mean(cycles) == pytest.approx(hand, rel=0.30)


# least CLK high and low time bench

MIN_PULSE_LIBERTY = CASES / "min_pulse_table.lib"
# the least CLK times of min_pulse_table.lib in ns, at 18.6 and 329.4 ps
MIN_PULSE_TIMES = {"high_fast": 0.15, "high_slow": 0.4, "low_fast": 0.2, "low_slow": 0.45}
MIN_PULSE_RAMPS = {"fast": 0.031, "slow": 0.549}
MIN_PULSE_CASES = tuple(MIN_PULSE_TIMES)
TEST1, TEST2 = (test[0] for test in bench.MIN_PULSE_TESTS)
# the full pulse that stores 1 between the tests, and the end of the run, in ns
PRESET, MIN_PULSE_STOP = 15.0, 28.0


def phase_points(level, start, width, ramp):
    """A short CLK phase from `start` as the deck writes it, in ns and shares of VDD: straight ramps that
    meet short of the rail where the phase is shorter than its ramp."""
    top = min(ramp, (ramp + width) / 2)
    end = max(width, top + 1e-5)
    swing = min(1.0, (ramp + width) / (2 * ramp))
    if level == "high":
        return [(start, 0.0), (start + top, swing), (start + end, swing), (start + width + ramp, 0.0)]
    return [(start, 1.0), (start + top, 1 - swing), (start + end, 1 - swing), (start + width + ramp, 1.0)]


class MinPulseRun:
    """Ideal waveforms of benches/pgen_min_pulse.sp: each case's CLK as the deck draws it, P pulsing
    DELAY ns after each rising CLK edge, and every latch taking each test."""

    def __init__(self, times=MIN_PULSE_TIMES, corner=CORNER, second=None, ramps=None):
        self.times = dict(times)
        self.second = dict(second or times)
        self.ramps = {case: MIN_PULSE_RAMPS[case.split("_")[1]] for case in MIN_PULSE_CASES}
        self.ramps.update(ramps or {})
        self.points = {case: self.clock_points(case) for case in MIN_PULSE_CASES}
        grid = np.round(np.arange(0, 5601) * 0.005, 6)
        corners = [moment for points in self.points.values() for moment, _ in points]
        self.time = np.unique(np.concatenate([grid, corners])) * NS
        self.wire = wire_at(corner)
        self.data = VDD * (ramp(self.time, 5.0, 0.05) - ramp(self.time, 11.0, 0.05) + ramp(self.time, 12.0, 0.05)
                           - ramp(self.time, 18.0, 0.05) + ramp(self.time, 26.0, 0.05))
        self.clocks, self.pulses, self.queues = {}, {}, {}
        for case in MIN_PULSE_CASES:
            moments, levels = zip(*self.points[case])
            self.clocks[case] = VDD * np.interp(self.time, np.array(moments) * NS, levels)
            rises = [moment for moment in (2.0, TEST1, PRESET, TEST2) if case.startswith("low") or moment != 2.0]
            self.pulses[case] = VDD * sum(trapezoid(self.time, rise + self.ramps[case] / 2 + DELAY, WIDTH)
                                          for rise in rises)
            written = ramp(self.time, TEST1 + 0.5, 0.05) - ramp(self.time, TEST2 + 0.5, 0.05)
            for index in range(1, 9):
                self.queues[case, index] = VDD * written

    def clock_points(self, case):
        level, first, second, length = case.split("_")[0], self.times[case], self.second[case], self.ramps[case]
        if level == "high":
            points = [(0.0, 0.0), *phase_points("high", TEST1, first, length), (PRESET, 0.0), (PRESET + length, 1.0),
                      (19.0, 1.0), (19.0 + length, 0.0), *phase_points("high", TEST2, second, length)]
        else:
            points = [(0.0, 0.0), (2.0, 0.0), (2.0 + length, 1.0), *phase_points("low", TEST1 - first, first, length),
                      (13.0, 1.0), (13.0 + length, 0.0), (PRESET, 0.0), (PRESET + length, 1.0),
                      *phase_points("low", TEST2 - second, second, length)]
        return points + [(MIN_PULSE_STOP, points[-1][1])]

    def signals(self, leave_out=()):
        signals = {"time": self.time, "v(vdd)": np.full_like(self.time, VDD), "v(d)": self.data,
                   "v(reset_b)": VDD * ramp(self.time, 1.0, 0.05), "v(wire)": np.full_like(self.time, self.wire)}
        for case in MIN_PULSE_CASES:
            signals[f"v(clk_{case})"] = self.clocks[case]
            signals[f"v(p_{case})"] = self.pulses[case]
            for index in range(1, 9):
                signals[f"v(q_{case}_{index})"] = self.queues[case, index]
        return {name: value for name, value in signals.items() if name not in leave_out}


def expected(times=MIN_PULSE_TIMES):
    return {case: width * NS for case, width in times.items()}


def min_pulse(run, times=MIN_PULSE_TIMES):
    return bench.min_pulse_run(run.signals(), expected(times))


def test_min_pulse_clean_run():
    found = min_pulse(MinPulseRun())
    assert found["written"] == 1 and found["unwritten"] == []
    assert len(found["cases"]) == 8
    for name, case in found["cases"].items():
        width = MIN_PULSE_TIMES[name.split(",")[0][1:]]
        assert case["clock"] == pytest.approx(width * NS, abs=0.05e-12), name
        assert case["width"] == pytest.approx(WIDTH * NS, abs=1e-15) and case["peak"] == pytest.approx(1.0)


def test_min_pulse_reads_a_phase_shorter_than_its_ramp():
    run = MinPulseRun()
    inside = (run.time >= TEST1 * NS) & (run.time <= (TEST1 + 1) * NS)
    assert run.clocks["high_slow"][inside].max() == pytest.approx(VDD * (0.549 + 0.4) / (2 * 0.549), rel=1e-3)
    assert run.clocks["low_slow"][inside].min() < 0.1 * VDD
    assert min_pulse(run)["written"] == 1


@pytest.mark.parametrize("case, offset, allowed", [
    ("high_fast", 0.99e-3, True), ("high_fast", -0.99e-3, True), ("high_fast", 1.01e-3, False),
    ("high_fast", -1.01e-3, False), ("low_slow", 0.99e-3, True), ("low_slow", -0.99e-3, True),
    ("low_slow", 1.01e-3, False), ("low_slow", -1.01e-3, False),
])
def test_min_pulse_clock_time_tolerance(case, offset, allowed):
    times = dict(MIN_PULSE_TIMES)
    times[case] += offset
    run = MinPulseRun(times)
    if allowed:
        assert min_pulse(run)["written"] == 1
    else:
        level = case.split("_")[0]
        with pytest.raises(bench.BenchError, match=rf"CLK of x{case} at 8 ns is {level} for .* where Liberty states"):
            min_pulse(run)


@pytest.mark.parametrize("case, offset", [("high_slow", 0.002), ("low_fast", -0.002)])
def test_min_pulse_clock_time_of_the_second_test_counts(case, offset):
    second = dict(MIN_PULSE_TIMES)
    second[case] += offset
    with pytest.raises(bench.BenchError, match=rf"CLK of x{case} at 23 ns is"):
        min_pulse(MinPulseRun(second=second))


@pytest.mark.parametrize("case, length, allowed", [
    ("high_slow", 0.5506, True), ("high_slow", 0.5474, True), ("high_slow", 0.5507, False),
    ("high_slow", 0.5473, False),
    ("low_fast", 0.0326, True), ("low_fast", 0.0293, False),
])
def test_min_pulse_clock_slew_tolerance(case, length, allowed):
    # the slew is 0.6 of the ramp: 1.6 ps off the ramp is 0.96 ps off the slew, and 1.7 ps is 1.02 ps
    run = MinPulseRun(ramps={case: length})
    if allowed:
        assert min_pulse(run)["written"] == 1
    else:
        with pytest.raises(bench.BenchError, match=rf"CLK of x{case} at 8 ns has an edge of"):
            min_pulse(run)


def test_min_pulse_against_other_times_fails():
    with pytest.raises(bench.BenchError, match=r"CLK of xhigh_fast at 8 ns is high for 150.00 ps, where Liberty "
                                               r"states 200.00 ps at 18.6 ps slew"):
        min_pulse(MinPulseRun(), dict(MIN_PULSE_TIMES, high_fast=0.2))


@pytest.mark.parametrize("case, edge", [("high_fast", TEST1), ("low_slow", TEST2), ("high_slow", TEST2),
                                        ("low_fast", TEST1)])
def test_min_pulse_one_latch_not_written(case, edge):
    run = MinPulseRun()
    if edge == TEST1:
        # the 1 is stored by the full pulse in between instead
        run.queues[case, 3] = VDD * (ramp(run.time, PRESET + 0.5, 0.05) - ramp(run.time, TEST2 + 0.5, 0.05))
    else:
        run.queues[case, 3] = VDD * ramp(run.time, TEST1 + 0.5, 0.05)
    found = min_pulse(run)
    assert found["written"] == 0
    assert found["unwritten"] == [f"q_{case}_3 after the CLK rise at {edge:g} ns"]


@pytest.mark.parametrize("edge, value, back", bench.MIN_PULSE_TESTS)
def test_min_pulse_latch_that_loses_the_value_is_not_written(edge, value, back):
    run = MinPulseRun()
    # Q follows D back, and a 1 lost after the first test comes back with the full pulse
    lost = ramp(run.time, back + 0.02, 0.05)
    if value:
        run.queues["low_fast", 8] -= VDD * (lost - ramp(run.time, PRESET + 0.5, 0.05))
    else:
        run.queues["low_fast", 8] += VDD * lost
    found = min_pulse(run)
    assert found["written"] == 0 and found["unwritten"] == [f"q_low_fast_8 after the CLK rise at {edge:g} ns"]


@pytest.mark.parametrize("level, written", [(0.89, 0), (0.91, 1)])
def test_min_pulse_written_within_a_tenth_of_vdd(level, written):
    run = MinPulseRun()
    run.queues["high_slow", 5] = VDD * (ramp(run.time, TEST1 + 0.5, 0.05) - level * ramp(run.time, TEST2 + 0.5, 0.05))
    assert min_pulse(run)["written"] == written


def test_min_pulse_latch_not_holding_before_its_test_fails():
    run = MinPulseRun()
    run.queues["low_slow", 2] = VDD * (ramp(run.time, TEST1 + 0.5, 0.05) - ramp(run.time, 19.0, 0.05))
    with pytest.raises(bench.BenchError, match="Q of latch 2 of xlow_slow does not hold 1 before the CLK rise at 23"):
        min_pulse(run)


def test_min_pulse_missing_pulse_gives_zero_width():
    run = MinPulseRun()
    run.pulses["high_fast"] -= VDD * trapezoid(run.time, TEST1 + 0.031 / 2 + DELAY, WIDTH)
    run.queues["high_fast", 1] = VDD * (ramp(run.time, PRESET + 0.5, 0.05) - ramp(run.time, TEST2 + 0.5, 0.05))
    found = min_pulse(run)
    assert found["cases"]["xhigh_fast, data 1"]["width"] == 0.0 and found["written"] == 0


def test_min_pulse_d_set_late_fails():
    run = MinPulseRun()
    run.data = VDD * (ramp(run.time, 7.5, 0.05) - ramp(run.time, 11.0, 0.05) + ramp(run.time, 12.0, 0.05)
                      - ramp(run.time, 18.0, 0.05) + ramp(run.time, 26.0, 0.05))
    with pytest.raises(bench.BenchError, match="D is not at 1 from 1 ns before"):
        min_pulse(run)


def test_min_pulse_d_not_set_back_fails():
    run = MinPulseRun()
    run.data = VDD * (ramp(run.time, 5.0, 0.05) - ramp(run.time, 11.0, 0.05) + ramp(run.time, 12.0, 0.05)
                      - ramp(run.time, 18.0, 0.05))
    with pytest.raises(bench.BenchError, match="D is not set back from 0 at 26 ns"):
        min_pulse(run)


# the post script of the least CLK time bench

def write_min_pulse(folder, run, leave_out=()):
    write_raw(folder / bench.MIN_PULSE_RAW, run.signals(leave_out))
    return folder


def post_min_pulse(folder, capsys, liberty=MIN_PULSE_LIBERTY, corner=CORNER):
    status = bench.main(["pgen_min_pulse", str(folder), "--corner", corner, "--liberty", str(liberty)])
    return status, capsys.readouterr()


def test_min_pulse_post_prints_written(tmp_path, capsys):
    status, out = post_min_pulse(write_min_pulse(tmp_path, MinPulseRun()), capsys)
    assert status == 0, out.err
    assert re.findall(r"^(\w+) = (\S+)$", out.out, re.MULTILINE) == [("written", "1")]
    # the deck's 10 fs top lengthens a phase shorter than its ramp by 0.0065 ps
    assert "# xlow_slow, data 0: CLK low 450.01 ps at 329.4 ps slew, P 200.00 ps at 50 % and peak 1.0000 of VDD" \
        in out.out
    assert "# xhigh_fast, data 1: CLK high 150.00 ps at 18.6 ps slew" in out.out


def test_min_pulse_post_prints_what_was_not_written(tmp_path, capsys):
    run = MinPulseRun()
    run.queues["high_slow", 6] = VDD * ramp(run.time, TEST1 + 0.5, 0.05)
    status, out = post_min_pulse(write_min_pulse(tmp_path, run), capsys)
    assert status == 0 and "written = 0" in out.out
    assert "# not written: q_high_slow_6 after the CLK rise at 23 ns" in out.out


def test_min_pulse_post_reads_the_scalar_form(tmp_path, capsys):
    times = dict(MIN_PULSE_TIMES, high_slow=0.15, low_slow=0.2)
    status, out = post_min_pulse(write_min_pulse(tmp_path, MinPulseRun(times)), capsys, CASES / "min_pulse_scalar.lib")
    assert status == 0 and "written = 1" in out.out


def test_min_pulse_post_takes_the_corner_liberty(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench, "LIBERTY", str(tmp_path / "obp_{corner}.lib"))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_1p08V_125C")
    shutil.copy(MIN_PULSE_LIBERTY, tmp_path / "obp_slow_1p08V_125C.lib")
    folder = tmp_path / "run"
    folder.mkdir()
    assert bench.main(["pgen_min_pulse", str(write_min_pulse(folder, MinPulseRun(corner="slow_1p08V_125C")))]) == 0
    assert f"# least CLK times from {tmp_path / 'obp_slow_1p08V_125C.lib'}" in capsys.readouterr().out


def test_min_pulse_post_without_a_corner_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    status = bench.main(["pgen_min_pulse", str(write_min_pulse(tmp_path, MinPulseRun()))])
    out = capsys.readouterr()
    assert status == 1 and "no corner" in out.err and " = " not in out.out


def test_min_pulse_post_names_the_built_liberty(tmp_path, capsys):
    status = bench.main(["pgen_min_pulse", str(write_min_pulse(tmp_path, MinPulseRun())), "--corner", "nocorner"])
    out = capsys.readouterr()
    assert status == 1 and "build/lib/obp_nocorner.lib: cannot read" in out.err and " = " not in out.out


def test_min_pulse_post_without_a_min_pulse_width_fails(tmp_path, capsys):
    liberty_path = tmp_path / "none.lib"
    liberty_path.write_text(MIN_PULSE_LIBERTY.read_text().replace("min_pulse_width", "setup_rising"))
    status, out = post_min_pulse(write_min_pulse(tmp_path, MinPulseRun()), capsys, liberty_path)
    assert status == 1 and " = " not in out.out
    assert "no min_pulse_width group on pin CLK of cell obp_pgen_1" in out.err
    assert "so the bench cannot run at the least CLK high and low time" in out.err


def test_min_pulse_post_with_a_slew_off_the_index_fails(tmp_path, capsys):
    liberty_path = tmp_path / "index.lib"
    liberty_path.write_text(MIN_PULSE_LIBERTY.read_text().replace("0.174, 0.3294", "0.174, 0.6408"))
    status, out = post_min_pulse(write_min_pulse(tmp_path, MinPulseRun()), capsys, liberty_path)
    assert status == 1 and "slew 0.3294 ns is not a point of the index" in out.err and " = " not in out.out


def test_min_pulse_post_with_a_garbled_liberty_fails(tmp_path, capsys):
    liberty_path = tmp_path / "garbled.lib"
    liberty_path.write_text(MIN_PULSE_LIBERTY.read_text().replace('"0.2, 0.24, 0.3, 0.45"', '"0.2, 0.24, 0.3, long"'))
    status, out = post_min_pulse(write_min_pulse(tmp_path, MinPulseRun()), capsys, liberty_path)
    assert status == 1 and "not a list of numbers" in out.err and " = " not in out.out


def test_min_pulse_post_at_the_other_corner_fails_on_the_wiring(tmp_path, capsys):
    status, out = post_min_pulse(write_min_pulse(tmp_path, MinPulseRun(corner="slow_1p08V_125C")), capsys)
    assert status == 1 and "the min_pulse run has 28.601 fF of wiring on P" in out.err and " = " not in out.out


def test_min_pulse_post_without_a_raw_file_fails(tmp_path, capsys):
    status, out = post_min_pulse(tmp_path, capsys)
    assert status == 1 and "pgen_min_pulse.raw" in out.err


@pytest.mark.parametrize("name", ["v(clk_low_slow)", "v(p_high_fast)", "v(q_low_fast_8)", "v(vdd)", "v(wire)", "v(d)"])
def test_min_pulse_post_with_a_missing_signal_fails(tmp_path, capsys, name):
    status, out = post_min_pulse(write_min_pulse(tmp_path, MinPulseRun(), leave_out=(name,)), capsys)
    assert status == 1 and f"no signal {name}" in out.err


def test_min_pulse_post_module_exits_non_zero(tmp_path):
    run = subprocess.run([sys.executable, "-m", "obpulse.bench", "pgen_min_pulse", str(tmp_path), "--corner", CORNER,
                          "--liberty", str(MIN_PULSE_LIBERTY)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1 and "bench:" in run.stderr


# the least CLK time deck

MIN_PULSE_DECK = ROOT / "benches" / "pgen_min_pulse.sp"


def deck_parameters(text):
    text = re.sub(r"\n\+", " ", text)
    return dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", " ".join(re.findall(r"^\.param (.*)$", text, re.MULTILINE))))


def ns(value):
    scale = {"n": 1.0, "p": 1e-3, "f": 1e-6}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e9


def test_min_pulse_deck_has_one_loaded_pulser_a_case():
    text = MIN_PULSE_DECK.read_text()
    for case in MIN_PULSE_CASES:
        pulser = re.findall(rf"^X{case} (\S+) (\S+) vdd 0 obp_pgen_1$", text, re.MULTILINE)
        assert pulser == [(f"clk_{case}", f"p_{case}")]
        latches = re.findall(rf"^Xlatch_{case}_(\d) q_{case}_\1 d p_{case} reset_b vdd 0 sg13g2_dlhrq_1$", text,
                             re.MULTILINE)
        assert latches == [str(index) for index in range(1, 9)]
        assert re.findall(rf"^Cwire_{case} (\S+) 0 \{{wire\}}$", text, re.MULTILINE) == [f"p_{case}"]
        assert len(re.findall(rf"^Vclk_{case} clk_{case} 0 PWL\(", text, re.MULTILINE)) == 1
    assert re.search(r"^\.param wire=\{load - 8\*gate\}$", text, re.MULTILINE)
    assert ns(deck_parameters(text)["load"]) * 1e-9 == pytest.approx(window.max_capacitance() * 1e-12, abs=1e-18)
    assert re.search(r"^Vwire wire 0 \{wire\}$", text, re.MULTILINE)


def test_min_pulse_deck_states_a_time_a_corner_with_no_fallback():
    parameters = deck_parameters(MIN_PULSE_DECK.read_text())
    corners = spice.corners(ROOT / "signoff" / "obpulse.limits.toml")
    for case in MIN_PULSE_CASES:
        expression = parameters[case]
        pairs = dict(re.findall(r"vdd == ([0-9.]+) \? ([0-9.]+p)", expression))
        assert sorted(float(vdd) for vdd in pairs) == sorted(corner.vdd for corner in corners.values()), case
        assert expression.endswith(": 0}"), case


def test_min_pulse_deck_keeps_the_post_schedule():
    text = re.sub(r"\n\+", " ", MIN_PULSE_DECK.read_text())
    parameters = deck_parameters(text)
    first, second = bench.MIN_PULSE_TESTS
    assert (ns(parameters["test1"]), ns(parameters["test2"])) == (first[0], second[0])
    assert ns(parameters["ramp_fast"]) == pytest.approx(bench.PGEN_SLEWS["fast"] / 0.6 * 1e-3, abs=1e-6)
    assert ns(parameters["ramp_slow"]) == pytest.approx(bench.PGEN_SLEWS["slow"] / 0.6 * 1e-3, abs=1e-6)
    points = re.search(r"^Vd d 0 PWL\((.*?)\)", text, re.MULTILINE).group(1).split()
    moments, levels = [ns(token) for token in points[0::2]], points[1::2]
    steps = [(moments[index], levels[index + 1]) for index in range(len(levels) - 1)
             if levels[index] != levels[index + 1]]
    for edge, value, back in bench.MIN_PULSE_TESTS:
        before = [level for moment, level in steps if moment <= edge - 1]
        assert before[-1] == ("{vdd}" if value else "0"), f"D is not at {value} before {edge} ns"
        assert not [moment for moment, _ in steps if edge - 1 < moment < back], f"D moves during the test at {edge} ns"
        assert (back, "0" if value else "{vdd}") in steps
    assert ns(re.search(r"^tran \S+ (\S+)", text, re.MULTILINE).group(1)) == MIN_PULSE_STOP
    assert second[2] + bench.MIN_PULSE_KEPT <= MIN_PULSE_STOP
    # the synthetic waveforms above follow the deck's preset and first edge
    assert (ns(parameters["first"]), ns(parameters["preset_fall"]), ns(parameters["preset"]),
            ns(parameters["preset_end"])) == (2.0, 13.0, PRESET, 19.0)


def test_min_pulse_deck_draws_the_short_phase_as_the_tests_do():
    parameters = deck_parameters(MIN_PULSE_DECK.read_text())
    for case in MIN_PULSE_CASES:
        speed = case.split("_")[1]
        assert parameters[f"top_{case}"] == f"{{min(ramp_{speed}, (ramp_{speed} + {case})/2)}}"
        assert parameters[f"end_{case}"] == f"{{max({case}, top_{case} + 10f)}}"
        assert parameters[f"swing_{case}"] == f"{{vdd*min(1, (ramp_{speed} + {case})/(2*ramp_{speed}))}}"


def test_min_pulse_bench_and_row_in_the_configuration():
    config = tomllib.loads((ROOT / "signoff" / "obpulse.toml").read_text())
    entry = next(item for item in config["bench"] if item["name"] == "pgen_min_pulse")
    assert entry["deck"] == "benches/pgen_min_pulse.sp" and " pgen_min_pulse $SIGNOFF_DIR" in entry["post"]
    row = next(item for item in config["spec"] if item["name"] == "pgen_min_pulse_written")
    assert (row["figure"], row["min"], row["max"]) == ("pgen_min_pulse.written", 1, 1)
