import argparse
import json
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from obpulse import bench, spice, window
from obpulse.measure import MeasureError
from obpulse.spice import SpiceError

CONFIG = Path("signoff/obpulse.toml")
NETLIST = Path("build/extracted/obp_pgen_1.spice")
EXTRACTED = Path("build/extracted")
REPORT = Path("runs/pgen_load.md")
LOAD = re.compile(r"^\.param load=\S+$", re.MULTILINE)

# loads in fF, from the eight GATE pins at the window's budget up to where the search stops
STEP = 1
CEILING = 100
FLOOR = math.ceil(window.LATCHES * window.GATE_BUDGET * 1e3)


class LoadError(RuntimeError):
    pass


def rows(config=CONFIG):
    """Binding rows of the pgen bench that the runs of CLK edges judge, as {figure: (min, max)}."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LoadError(f"{config}: {error}") from None
    found = {}
    for row in data.get("spec", []):
        bench_name, _, figure = row.get("figure", "").partition(".")
        if bench_name != "pgen" or row.get("stretch") or figure not in bench.EDGE_FIGURES:
            continue
        found[figure] = (row.get("min"), row.get("max"))
    missing = sorted({"width_lower", "width_upper", "load_peak", "written"} - set(found))
    if missing:
        raise LoadError(f"{config}: no binding pgen row for {', '.join(missing)}")
    return found


def misses(figures, limits):
    """Rows that the figures of one load break, by name."""
    broken = []
    for name, (least, greatest) in limits.items():
        if name not in figures:
            raise LoadError(f"no figure {name}")
        value = figures[name][0]
        if (least is not None and value < least) or (greatest is not None and value > greatest):
            broken.append(f"{name} {value:.4g}")
    return broken


def search(passes, start=39, ceiling=CEILING, floor=None):
    """Largest load in whole fF at which passes(load) holds, assuming that a load which fails
    is followed by no passing one. From start it doubles up to the ceiling, or halves down to the
    floor, then closes to one step. Returns (largest passing, least failing or None, tried)."""
    floor = floor if floor is not None else STEP
    tried = {}

    def judge(load):
        if load not in tried:
            tried[load] = passes(load)
        return tried[load]

    if judge(start):
        low, high = start, None
        while high is None and low < ceiling:
            probe = min(2 * low, ceiling)
            if judge(probe):
                low = probe
            else:
                high = probe
        if high is None:
            return low, None, tried
    else:
        low, high = None, start
        while low is None:
            probe = max(high // 2, floor)
            if judge(probe):
                low = probe
            elif probe == floor:
                raise LoadError(f"no load from {floor} fF up passes")
            else:
                high = probe
    while high - low > STEP:
        middle = (low + high) // 2
        if judge(middle):
            low = middle
        else:
            high = middle
    return low, high, tried


def deck_at(load_ff, deck=bench.PGEN_DECK):
    """The bench deck with P at load_ff, which the deck splits into the GATE pins and wiring."""
    if load_ff < FLOOR:
        raise LoadError(f"{load_ff} fF is less than the {window.LATCHES} GATE pins")
    changed, count = LOAD.subn(f".param load={load_ff:g}f", Path(deck).read_text())
    if count != 1:
        raise LoadError(f"{deck}: no single '.param load=' line")
    return changed


def evaluate(load_ff, corners, folder, limits, netlist, extracted):
    """Figures of the runs of CLK edges at every corner with P at load_ff, against the window found
    with GATE at that load, and the rows they break."""
    deck = Path(folder) / f"load_{load_ff}" / "pgen.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(deck_at(load_ff))
    by_name = {corner.name: corner for corner in corners}
    found, _ = window.run_window(by_name, extracted, folder=deck.parent / "window", load_pf=load_ff * 1e-3)
    kit = [Path(extracted) / f"{name}.spice" for name in bench.PGEN_KIT]
    window_path = deck.parent / "window.json"
    window_path.write_text(json.dumps(found))

    def one(corner):
        lower, upper = window.load(window_path, corner.name)
        runs = bench.run_pgen(corner, netlist, kit, deck.parent / corner.name, deck, last="slow")
        return corner.name, misses(bench.edge_figures(runs, lower, upper), limits)

    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        return dict(pool.map(one, corners))


def report(largest, failing, tried, run, target, stated):
    lines = ["# Largest load on P of obp_pgen_1", "",
             f"Written by `python -m obpulse.pulse_load` from run `{run}`. Each load is eight sg13g2_dlhrq_1 "
             "GATE pins, at the kit Liberty's rise_capacitance of the corner, and a capacitor of the rest. A load "
             "passes when every binding row of the pgen bench that the runs of CLK edges judge holds at both "
             "corners, at both CLK slew limits and with CLK from a kit buffer, against the window of each corner "
             f"found by obpulse.window at that same load (GATE pins at {window.GATE_BUDGET * 1e3:g} fF there).", "",
             "| load | result |", "|---|---|"]
    for load in sorted(tried):
        broken = tried[load]
        text = "passes" if not any(broken.values()) else "; ".join(
            f"{corner}: {', '.join(names)}" for corner, names in broken.items() if names)
        lines.append(f"| {load} fF | {text} |")
    lines.append("")
    if failing is None:
        lines.append(f"The largest load tried, {largest} fF, passes, and the search stops there.")
    else:
        lines.append(f"The largest load that passes is {largest} fF, and {failing} fF fails.")
    inside = "within" if stated <= largest else "over"
    verdict = "meets" if stated >= target else "misses"
    lines += [f"The max_capacitance that the cell states on P, {stated:g} fF, is {inside} the largest passing load "
              f"and {verdict} the target of {target} fF.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obpulse.pulse_load")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the kit cells' extracted netlists")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--target", type=int, default=39, help="target load in fF, where the search starts")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--out", default="build/pulse_load")
    options = parser.parse_args(argv)
    try:
        limits = rows(options.config)
        corners = list(spice.corners().values())
        netlists = [Path(options.netlist), *(Path(options.extracted) / f"{name}.spice" for name in bench.PGEN_KIT)]
        for path in netlists:
            if not path.is_file():
                raise LoadError(f"{path} is missing: run make first")
        digests = " ".join(spice.digest(path) for path in netlists)
        results = {}

        def passes(load):
            results[load] = evaluate(load, corners, options.out, limits, Path(options.netlist), Path(options.extracted))
            print(f"pulse_load: {load} fF: {results[load]}", file=sys.stderr, flush=True)
            return not any(results[load].values())

        largest, failing, _ = search(passes, options.target, floor=FLOOR)
        run = f"pulse_load obp_pgen_1 {digests} {spice.version()}"
        stated = round(window.max_capacitance() * 1e3, 3)
        Path(options.report).write_text(report(largest, failing, results, run, options.target, stated))
    except (LoadError, bench.BenchError, window.WindowError, SpiceError, MeasureError) as error:
        print(f"pulse_load: {error}", file=sys.stderr)
        return 1
    print(f"pulse_load: largest passing load {largest} fF, written to {options.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
