import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from obpulse import bench, safeguards

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
NS = 1e-9
TIME = np.arange(0, 5601) * 5e-12
EDGES, HELD = "1,14.5", "6,19.5"
NODES = ("ab", "po", "no", "y")


def ramp(start, length=0.05):
    return np.clip((TIME - start * NS) / (length * NS), 0, 1)


def write_raw(path, signals):
    names = list(signals)
    header = ["Title: synthetic safeguard bench", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(TIME)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([signals[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    return path


class Bench:
    """Ideal waveforms of the safeguard bench: A rises at 1 ns and falls at 14.5 ns, and every node
    sits on its own rail, following A (po, no, X) or its inverse (ab, y). The nodes switch in 50 ps
    ramps that start at `rising` and `falling` ns."""

    def __init__(self, bounce=True, rising=1.3, falling=14.8):
        self.low = np.zeros_like(TIME)
        self.high = np.full_like(TIME, VDD)
        if bounce:
            for down, up in ((6.5, 8.5), (20.0, 22.0)):
                self.high -= 0.1 * (ramp(down) - ramp(up))
            for rise, fall in ((10.5, 12.5), (24.0, 26.0)):
                self.low += 0.1 * (ramp(rise) - ramp(fall))
        self.a = VDD * (ramp(1.0, 0.031) - ramp(14.5, 0.031))
        follows = ramp(rising) - ramp(falling)
        self.levels = {"ab": 1 - follows, "po": follows, "no": follows, "y": 1 - follows, "x": follows}
        self.extra = {name: np.zeros_like(TIME) for name in self.levels}

    def node(self, name):
        return self.low + self.levels[name] * (self.high - self.low) + self.extra[name]

    def level(self, name, at):
        return np.interp(at * NS, TIME, self.levels[name]) > 0.5

    def bump(self, name, at, height, outward=True, width=0.1):
        """A triangle that leaves the node's rail outward (beyond it) or inward (towards the other rail)."""
        sign = 1 if self.level(name, at) == outward else -1
        self.extra[name] += sign * height * np.clip(1 - np.abs(TIME - at * NS) / (width * NS), 0, None)

    def sag(self, name, start, end, depth):
        """The node stays depth away from its rail, towards the other one, from start to end."""
        sign = -1 if self.level(name, start) else 1
        self.extra[name] += sign * depth * (ramp(start) - ramp(end))

    def signals(self, leave_out=()):
        signals = {"time": TIME, "v(a)": self.a, "v(x)": self.node("x")}
        signals.update({f"v(xdut.{name})": self.node(name) for name in NODES})
        signals.update({"v(vdd)": self.high, "v(vss)": self.low})
        return {name: value for name, value in signals.items() if name not in leave_out}


def figures(tmp_path, waveforms, capsys, leave_out=()):
    raw = write_raw(tmp_path / "safeguards.raw", waveforms.signals(leave_out))
    status = bench.main(["safeguards", str(raw), "--edges", EDGES, "--held", HELD])
    out = capsys.readouterr()
    assert status == 0, out.err
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out.out, re.MULTILINE)}, out.out


def failure(tmp_path, waveforms, capsys, leave_out=(), edges=EDGES, held=HELD):
    raw = write_raw(tmp_path / "safeguards.raw", waveforms.signals(leave_out))
    status = bench.main(["safeguards", str(raw), "--edges", edges, "--held", held])
    out = capsys.readouterr()
    assert status == 1 and not re.search(r"^\w+ = ", out.out, re.MULTILINE)
    return out.err


# clean cell

def test_clean_cell(tmp_path, capsys):
    printed, _ = figures(tmp_path, Bench(), capsys)
    assert printed == {"overshoot_v": 0.0, "settle_share": 0.0, "bounce_share": 0.0, "bounce_toggles": 0,
                       "delay_rise_ps": 309.5, "delay_fall_ps": 309.5, "symmetry": 1.0}


def test_overshoot_inside_the_rails_prints_zero_not_a_negative_figure(tmp_path, capsys):
    waveforms = Bench()
    for name, level in waveforms.levels.items():
        waveforms.extra[name] = 0.02 * (1 - 2 * level)
    printed, _ = figures(tmp_path, waveforms, capsys)
    assert printed["overshoot_v"] == 0.0
    worst = bench.safeguard_figures(waveforms.signals(), [1 * NS, 14.5 * NS], [6 * NS, 19.5 * NS], 2 * NS)
    assert worst["overshoot"] == pytest.approx(-0.02, abs=1e-6)


def test_nodes_are_judged_against_their_own_rails(tmp_path, capsys):
    waveforms = Bench()
    waveforms.extra["po"] = waveforms.high[0] - waveforms.high
    printed, _ = figures(tmp_path, waveforms, capsys)
    assert printed["bounce_share"] == pytest.approx(0.1 / VDD, abs=1e-4)


# each limit, just inside and just past

@pytest.mark.parametrize("height, inside", [(0.099, True), (0.101, False)])
@pytest.mark.parametrize("name, outward", [("po", True), ("y", True)])
def test_overshoot_limit(tmp_path, capsys, height, inside, name, outward):
    waveforms = Bench()
    waveforms.bump(name, 3.0, height, outward)
    printed, text = figures(tmp_path, waveforms, capsys)
    assert printed["overshoot_v"] == pytest.approx(height, abs=1e-4)
    assert (printed["overshoot_v"] <= safeguards.OVERSHOOT) == inside
    assert f"worst overshoot: {name} after the rise" in text


@pytest.mark.parametrize("depth, inside", [(0.049, True), (0.051, False)])
def test_settling_limit(tmp_path, capsys, depth, inside):
    waveforms = Bench()
    waveforms.sag("x", 2.5, 3.5, depth * VDD)
    printed, _ = figures(tmp_path, waveforms, capsys)
    assert printed["settle_share"] == pytest.approx(depth, abs=1e-4)
    assert (printed["settle_share"] <= safeguards.SETTLE) == inside


def test_output_that_never_switches_is_not_settled(tmp_path, capsys):
    waveforms = Bench()
    waveforms.levels["x"] = np.zeros_like(TIME)
    worst = bench.safeguard_figures(waveforms.signals(), [1 * NS, 14.5 * NS], [6 * NS, 19.5 * NS], 2 * NS)
    assert worst["settle"] > safeguards.SETTLE
    assert "X does not rise after the rising A edge at 1 ns" in failure(tmp_path, waveforms, capsys)


@pytest.mark.parametrize("share, inside", [(0.099, True), (0.101, False)])
def test_bounce_limit(tmp_path, capsys, share, inside):
    waveforms = Bench()
    waveforms.bump("no", 7.5, share * VDD, outward=False)
    printed, _ = figures(tmp_path, waveforms, capsys)
    assert printed["bounce_share"] == pytest.approx(share, abs=1e-4)
    assert (printed["bounce_share"] <= safeguards.DISTURBANCE) == inside


@pytest.mark.parametrize("lowest, count", [(VDD / 2 + 0.01, 0), (VDD / 2 - 0.01, 2)])
def test_toggle_limit(tmp_path, capsys, lowest, count):
    waveforms = Bench()
    waveforms.bump("x", 11.0, VDD - lowest, outward=False)
    printed, _ = figures(tmp_path, waveforms, capsys)
    assert printed["bounce_toggles"] == count


def test_toggles_add_up_over_both_held_windows(tmp_path, capsys):
    waveforms = Bench()
    waveforms.bump("x", 11.0, 0.8, outward=False)
    waveforms.bump("x", 25.0, 0.8, outward=False)
    printed, _ = figures(tmp_path, waveforms, capsys)
    assert printed["bounce_toggles"] == 4


# the worst window, in both orders

@pytest.mark.parametrize("first, second, where", [(0.05, 0.08, "fall"), (0.08, 0.05, "rise")])
def test_overshoot_takes_the_worse_edge(tmp_path, capsys, first, second, where):
    waveforms = Bench()
    waveforms.bump("po", 3.0, first)
    waveforms.bump("po", 17.0, second)
    printed, text = figures(tmp_path, waveforms, capsys)
    assert printed["overshoot_v"] == pytest.approx(0.08, abs=1e-4)
    assert f"worst overshoot: po after the {where}" in text


@pytest.mark.parametrize("first, second, where", [(0.02, 0.04, "fall"), (0.04, 0.02, "rise")])
def test_settling_takes_the_worse_edge(tmp_path, capsys, first, second, where):
    waveforms = Bench()
    waveforms.sag("x", 2.5, 3.5, first * VDD)
    waveforms.sag("x", 16.0, 17.0, second * VDD)
    printed, text = figures(tmp_path, waveforms, capsys)
    assert printed["settle_share"] == pytest.approx(0.04, abs=1e-4)
    assert f"worst settling: x after the {where}" in text


@pytest.mark.parametrize("first, second, where", [(0.03, 0.06, "19.5"), (0.06, 0.03, "6")])
def test_bounce_takes_the_worse_window(tmp_path, capsys, first, second, where):
    waveforms = Bench()
    waveforms.bump("no", 7.5, first * VDD, outward=False)
    waveforms.bump("no", 21.0, second * VDD, outward=False)
    printed, text = figures(tmp_path, waveforms, capsys)
    assert printed["bounce_share"] == pytest.approx(0.06, abs=1e-4)
    assert f"worst bounce: no in the bounce from {where} ns" in text


# edge delays and symmetry

# A crosses half VDD 15.5 ps into its ramp and X 25 ps into its own
@pytest.mark.parametrize("rise, fall, rise_ps, fall_ps", [(1.2, 14.9, 209.5, 409.5), (1.4, 14.7, 409.5, 209.5)])
def test_symmetry_is_the_slower_edge_over_the_faster(tmp_path, capsys, rise, fall, rise_ps, fall_ps):
    printed, _ = figures(tmp_path, Bench(rising=rise, falling=fall), capsys)
    assert printed["delay_rise_ps"] == pytest.approx(rise_ps, abs=0.01)
    assert printed["delay_fall_ps"] == pytest.approx(fall_ps, abs=0.01)
    assert printed["symmetry"] == pytest.approx(409.5 / 209.5, abs=1e-4)


@pytest.mark.parametrize("level, message", [(lambda: np.zeros_like(TIME), "X does not rise after the rising A edge"),
                                            (lambda: ramp(1.3), "X does not fall after the falling A edge")])
def test_missing_output_edge_fails(tmp_path, capsys, level, message):
    waveforms = Bench()
    waveforms.levels["x"] = level()
    assert message in failure(tmp_path, waveforms, capsys)


# missing or garbled input

def test_missing_raw_file_fails(tmp_path, capsys):
    assert bench.main(["safeguards", str(tmp_path / "none.raw"), "--edges", EDGES, "--held", HELD]) == 1
    assert "none.raw" in capsys.readouterr().err


def test_truncated_raw_file_fails(tmp_path, capsys):
    raw = write_raw(tmp_path / "safeguards.raw", Bench().signals())
    raw.write_bytes(raw.read_bytes()[:-8])
    assert bench.main(["safeguards", str(raw), "--edges", EDGES, "--held", HELD]) == 1
    assert "bytes of data" in capsys.readouterr().err


def test_missing_signal_fails(tmp_path, capsys):
    assert "no signal v(xdut.po)" in failure(tmp_path, Bench(), capsys, leave_out=("v(xdut.po)",))
    assert "no signal v(vss)" in failure(tmp_path, Bench(), capsys, leave_out=("v(vss)",))


def test_non_finite_value_fails(tmp_path, capsys):
    waveforms = Bench()
    waveforms.extra["y"][100] = np.nan
    assert "finite" in failure(tmp_path, waveforms, capsys)


def test_schedule_that_misses_the_input_fails(tmp_path, capsys):
    assert "no rise crossing" in failure(tmp_path, Bench(), capsys, edges="0.2,14.5", held="0.5,19.5")
    assert "is not held" in failure(tmp_path, Bench(), capsys, edges="14.5", held="0.5,19.5")
    assert "past the end" in failure(tmp_path, Bench(), capsys, held="6,30")


def test_garbled_schedule_is_refused():
    with pytest.raises(SystemExit):
        bench.main(["safeguards", "x.raw", "--edges", "1,one", "--held", HELD])


def test_module_exits_non_zero(tmp_path):
    run = subprocess.run([sys.executable, "-m", "obpulse.bench", "safeguards", str(tmp_path / "none.raw"),
                          "--edges", EDGES, "--held", HELD], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1 and "bench:" in run.stderr


# the deck and its post script

def pwl(deck, source):
    text = re.sub(r"\n\+", " ", deck)
    match = re.search(rf"^{source}\s+\S+\s+\S+\s+PWL\((.*?)\)", text, re.MULTILINE | re.IGNORECASE)
    tokens = match.group(1).split()
    moments = [float(token.rstrip("n")) for token in tokens[0::2]]
    return moments, tokens[1::2]


def steps(moments, levels):
    return [moments[index] for index in range(len(levels) - 1) if levels[index] != levels[index + 1]]


def test_post_schedule_matches_the_deck():
    config = tomllib.loads((ROOT / "signoff" / "obpulse.toml").read_text())
    entry = next(item for item in config["bench"] if item["name"] == "safeguards")
    deck = (ROOT / entry["deck"]).read_text()
    edges = [float(value) for value in re.search(r"--edges (\S+)", entry["post"]).group(1).split(",")]
    held = [float(value) for value in re.search(r"--held (\S+)", entry["post"]).group(1).split(",")]
    assert steps(*pwl(deck, "Va")) == edges
    bounces = steps(*pwl(deck, "Vvdd")) + steps(*pwl(deck, "Vvss"))
    for moment in bounces:
        starts = [start for start in held if start < moment]
        assert starts, f"rail step at {moment} ns before any held window"
        assert not [edge for edge in edges if starts[-1] < edge < moment], f"rail step at {moment} ns after an edge"
