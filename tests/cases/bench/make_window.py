"""Writes window.json, a window file for the pgen bench tests, through obpulse.window.report and
with no simulation: a write limit of 80 ps at both corners, so the window runs from 120 to 300 ps.
Run from the project's root after a change of the window file's format."""
import json
from pathlib import Path

from obpulse import spice, window

WRITE_NS = 0.080
FAILING_NS = 0.0785


def main():
    corners = spice.corners()
    searches = []
    for corner in corners.values():
        for slew in window.DRIVER_SLEWS:
            for data in (0, 1):
                search = window.new_search(window.Case(corner, slew, data))
                search.result = (WRITE_NS, FAILING_NS) if data else (WRITE_NS - 0.005, FAILING_NS - 0.005)
                search.points = {index * 0.01: None for index in range(10)}
                searches.append(search)
    report = window.report(list(corners), searches, 0.039, "written by tests/cases/bench/make_window.py")
    Path(__file__).with_name("window.json").write_text(json.dumps(report, indent=1) + "\n")


if __name__ == "__main__":
    main()
