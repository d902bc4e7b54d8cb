import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from obpulse import liberty

SCRIPT = Path(__file__).resolve().parents[1] / "tests" / "cases" / "sta" / "pgen_chain.tcl"
CELL = "obp_pgen_1"
PULSER = "pulser"
LATCHES = ("upper", "lower")
CHECKS = {"max": ("setup", "^", "cell_rise"), "min": ("hold", "v", "cell_fall")}

# the latch checks are reported to six decimals, and OpenSTA interpolates the tables as numpy does here
TOLERANCE = 0.0001


class TimingError(RuntimeError):
    pass


@dataclass
class Line:
    values: dict
    edge: str | None
    text: str

    @property
    def pin(self):
        return self.text.split()[0] if self.edge else None


@dataclass
class Report:
    kind: str
    endpoint: str
    arrival: list = field(default_factory=list)
    required: list = field(default_factory=list)
    borrowing: bool = False
    slack: float | None = None


def run_sta(kit, ours, script=SCRIPT):
    """OpenSTA's report of the chain, refused on any error or warning."""
    if shutil.which("sta") is None:
        raise TimingError("sta is not on PATH")
    for path in (kit, ours, script):
        if not Path(path).is_file():
            raise TimingError(f"{path} is missing")
    environment = dict(os.environ, KIT_LIBERTY=str(Path(kit).resolve()), OBP_LIBERTY=str(Path(ours).resolve()))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            env=environment, check=False)
    output = result.stdout + result.stderr
    complaints = [line for line in output.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    if result.returncode != 0 or complaints:
        detail = "; ".join(complaints[:3]) or f"exit status {result.returncode}"
        raise TimingError(f"sta on {script}: {detail}")
    return output


def _line(text, columns, description):
    values = {}
    for match in re.finditer(r"\S+", text[:description]):
        name = columns.get(match.end())
        if name is None:
            raise TimingError(f"cannot place {match.group(0)!r} in a column: {text.strip()!r}")
        try:
            values[name] = float(match.group(0))
        except ValueError:
            raise TimingError(f"{match.group(0)!r} is not a number: {text.strip()!r}") from None
    rest = text[description:]
    edge = rest[1] if len(rest) > 1 and rest[1] in "^v" and rest[2:3] == " " else None
    return Line(values, edge, rest[3:].strip() if edge else rest.strip())


def read_reports(text):
    """The path reports of report_checks, each split at its data arrival time."""
    reports = []
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    for block in blocks[1:]:
        endpoint = re.search(r"^Endpoint: (.*)$", block, re.MULTILINE)
        kind = re.search(r"^Path Type: (max|min)$", block, re.MULTILINE)
        header = re.search(r"^( *\S.*Time)( +)Description$", block, re.MULTILINE)
        if not (endpoint and kind and header):
            raise TimingError(f"a path report without endpoint, path type or column header: {block[:200]!r}")
        columns = {match.end(): match.group(0) for match in re.finditer(r"\S+", header.group(1))}
        description = len(header.group(1))
        report = Report(kind.group(1), endpoint.group(1))
        body = block[header.end():].split("\n")
        target = report.arrival
        for number, text in enumerate(body):
            if not text.strip() or set(text.strip()) == {"-"}:
                continue
            line = _line(text, columns, description)
            if line.text == "data arrival time" and target is report.arrival:
                target = report.required
                continue
            if line.text.startswith("slack"):
                report.slack = line.values.get("Time")
                following = "\n".join(body[number + 1:]).lstrip()
                report.borrowing = following.startswith("Time Borrowing Information")
                break
            target.append(line)
        if report.slack is None or not report.required:
            raise TimingError(f"the path report to {report.endpoint} has no required time or slack")
        reports.append(report)
    return reports


def interpolate(index_1, index_2, values, slew, load):
    """Bilinear interpolation inside the table."""
    if not (index_1[0] <= slew <= index_1[-1] and index_2[0] <= load <= index_2[-1]):
        raise TimingError(f"slew {slew} ns and load {load} pF lie outside the table")
    row = np.array([np.interp(load, index_2, line) for line in values])
    return float(np.interp(slew, index_1, row))


@dataclass
class Window:
    latch: str
    opening: float
    closing: float
    setup_slack: float
    hold_slack: float
    borrow: bool


def latch_windows(text, library, cell=CELL, pulser=PULSER, latches=LATCHES, pin="P"):
    """For each latch, the P edge that its setup and hold checks are timed against, each checked
    against the Liberty arc of that edge at the slew and load that OpenSTA reports."""
    reports = read_reports(text)
    windows = []
    for latch in latches:
        found = {}
        for kind, (check, edge, table) in CHECKS.items():
            chosen = [report for report in reports if report.kind == kind and report.endpoint.startswith(f"{latch} ")]
            if len(chosen) != 1:
                raise TimingError(f"{len(chosen)} {check} checks at {latch}/D in the report, not one")
            report = chosen[0]
            names = [line.pin for line in report.required]
            gate = f"{latch}/GATE"
            if gate not in names:
                raise TimingError(f"the {check} check at {latch}/D is not timed at {gate}")
            position = names.index(gate)
            source, before = report.required[position - 1], report.required[position - 2]
            if source.pin != f"{pulser}/{pin}" or source.edge != edge or report.required[position].edge != edge:
                raise TimingError(f"the {check} check at {latch}/D is not timed against {edge} {pulser}/{pin} "
                                  f"(found {source.edge} {source.text})")
            try:
                slew, load, delay = before.values["Slew"], source.values["Cap"], source.values["Delay"]
            except KeyError as error:
                raise TimingError(f"the {check} check at {latch}/D lacks the {error} column") from None
            index_1, index_2, values = liberty.table(library, cell, pin, "CLK", table)
            expected = interpolate(index_1, index_2, values, slew, load)
            if abs(delay - expected) > TOLERANCE:
                raise TimingError(f"{pulser}/{pin} {edge} in the {check} check at {latch}/D takes {delay} ns, "
                                  f"where {table} gives {expected:.4f} ns at {slew} ns and {load} pF")
            found[check] = (report, source.values["Time"] - report.required[0].values["Time"])
        setup, hold = found["setup"], found["hold"]
        windows.append(Window(latch, setup[1], hold[1], setup[0].slack, hold[0].slack, setup[0].borrowing))
    for window in windows:
        if not window.borrow:
            raise TimingError(f"the setup check at {window.latch}/D borrows no time, so the latch is not open")
        if window.closing <= window.opening:
            raise TimingError(f"{window.latch} closes at {window.closing} ns, before it opens at {window.opening} ns")
    return windows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obpulse.pulse_timing",
                                     description="Time two kit latches clocked by obp_pgen_1 in OpenSTA.")
    parser.add_argument("--liberty", type=Path, default=Path("build/lib/obp_typ_1p20V_25C.lib"))
    parser.add_argument("--kit", type=Path, default=liberty.kit_liberty("typ_1p20V_25C"))
    options = parser.parse_args(argv)
    try:
        text = run_sta(options.kit, options.liberty)
        windows = latch_windows(text, liberty.read_library(options.liberty))
    except (TimingError, liberty.LibertyError) as error:
        print(f"pulse_timing: {error}", file=sys.stderr)
        return 1
    print(text)
    print("| latch | opens at P rise (ns) | closes at P fall (ns) | setup slack (ns) | hold slack (ns) |")
    print("|---|---|---|---|---|")
    for window in windows:
        print(f"| {window.latch} | {window.opening:.4f} | {window.closing:.4f} | {window.setup_slack:.4f} "
              f"| {window.hold_slack:.4f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
