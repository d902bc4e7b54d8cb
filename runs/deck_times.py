"""Times one characterisation run of each kind on one core and prints a Markdown table.

    build/venv/bin/python runs/deck_times.py obp_dly_1 [--repeat 3]

The process pins itself to the first core it may use, so every ngspice child runs there alone.
"""
import argparse
import os
import statistics
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from obpulse import characterise as char  # noqa: E402
from obpulse import spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("--corner", default="slow_1p08V_125C")
    parser.add_argument("--repeat", type=int, default=3)
    options = parser.parse_args()
    os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})

    cell = char.load_cell("cells/cells.toml", options.cell)
    corner = spice.corners()[options.corner]
    netlist = Path(f"build/extracted/{cell.name}.spice")
    bench = char.Bench(cell, corner, netlist, char.subckt_ports(netlist, cell.name))
    arc = char.arcs(cell)[0]
    side = arc.side[0]
    decks = [
        ("delay point, both edges, smallest slew and load",
         char.delay_deck(bench, char.Point(arc, side, char.SLEWS[0], char.LOADS[0]))[0]),
        ("delay point, both edges, largest slew and load",
         char.delay_deck(bench, char.Point(arc, side, char.SLEWS[-1], char.LOADS[-1]))[0]),
        ("capacitance", char.capacitance_deck(bench, cell.inputs[0], ())[0]),
        ("leakage, one state", char.leakage_deck(bench, dict.fromkeys(cell.inputs, 0))),
    ]
    print(f"| run ({cell.name}, {corner.name}, one core, median of {options.repeat}) | wall time |")
    print("|---|---|")
    with tempfile.TemporaryDirectory() as folder:
        for name, text in decks:
            times = []
            for _ in range(options.repeat):
                start = time.monotonic()
                spice.run(text, Path(folder) / "run")
                times.append(time.monotonic() - start)
            print(f"| {name} | {statistics.median(times):.2f} s |")


if __name__ == "__main__":
    main()
