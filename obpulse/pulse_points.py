import argparse
import json
import math
import sys
from pathlib import Path

from obpulse import bench, schematic, spice
from obpulse.bench import BenchError
from obpulse.measure import MeasureError
from obpulse.spice import SpiceError

CELL = "obp_pgen_1"
LATCH = "sg13g2_dlhrq_1"
FORMAT = 1
EXTRACTED = Path("build/extracted")
OUT = Path("build/points")

# the first run of the bench, stopped once the pulse of its first rising CLK edge (at 5 ns) has
# settled; the waveforms up to here are those of the whole run, which goes on to 60 ns
CUT = 6.5
COLUMNS = ("time_ps", "CLK", *(f"{name}_{instance}" for instance in bench.PGEN_PANELS for name in bench.PGEN_POINTS))


class PointsError(RuntimeError):
    pass


def cut_deck(corner, netlist, kit, deck=bench.PGEN_DECK):
    """The bench deck cut after its first run, with that run stopped at CUT ns."""
    text = bench.pgen_deck(corner, netlist, kit, deck, last="fast")
    lines = text.splitlines()
    runs = [index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(runs) != 1:
        raise PointsError(f"{deck}: the first run should hold one tran line, found {len(runs)}")
    words = lines[runs[0]].split()
    if len(words) != 5:
        raise PointsError(f"{deck}: '{lines[runs[0]]}' is not tran STEP STOP START MAX")
    try:
        stop = schematic.number(words[2]) * 1e9
    except schematic.SchematicError:
        stop = None
    if stop is None or not stop > CUT:
        raise PointsError(f"{deck}: the first run stops at {words[2]}, not after {CUT:g} ns")
    words[2] = f"{CUT:g}n"
    lines[runs[0]] = " ".join(words)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def run(corners, extracted=EXTRACTED, folder=OUT / "runs", workers=None, deck=bench.PGEN_DECK):
    netlists = {name: Path(extracted) / f"{name}.spice" for name in (CELL, *bench.PGEN_KIT)}
    for path in netlists.values():
        if not path.is_file():
            raise PointsError(f"netlist {path} is missing: run signoff extract signoff/obpulse.toml {path.stem}")
    ngspice = spice.version()
    kit = [netlists[name] for name in bench.PGEN_KIT]
    jobs = [(cut_deck(corner, netlists[CELL], kit, deck), Path(folder) / corner.name) for corner in corners.values()]
    # a netlist rewritten while the runs read it would leave them named after the wrong one
    hashes = {name: spice.digest(path) for name, path in netlists.items()}
    spice.run_all(jobs, workers)
    if {name: spice.digest(path) for name, path in netlists.items()} != hashes:
        raise PointsError("the netlists changed during the runs")
    report = {"format": FORMAT, "cell": CELL, "latch": LATCH, "cut_ns": CUT, "slew_ps": bench.PGEN_SLEWS["fast"],
              "netlists": hashes, "corners": {}}
    kit_hashes = f"dlhrq {hashes['sg13g2_dlhrq_1']} buf1 {hashes['sg13g2_buf_1']}"
    for corner in corners.values():
        columns = bench.points(bench.read_pgen_runs(Path(folder) / corner.name, ("fast",))["fast"])
        report["corners"][corner.name] = {
            "run": f"pgen first run to {CUT:g} ns {CELL}/{corner.name} netlist {hashes[CELL]} {kit_hashes} {ngspice}",
            "vdd": corner.vdd,
            "columns": {name: [float(f"{value:.6g}") for value in values] for name, values in columns.items()}}
    return report


def load(path, corner):
    """The run string, VDD and the columns of a corner's waveform points from a points file."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PointsError(f"points file {path} is missing: run python -m obpulse.pulse_points") from None
    except (OSError, ValueError) as error:
        raise PointsError(f"points file {path}: {error}") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT or data.get("cell") != CELL:
        raise PointsError(f"{path}: not a points file of {CELL} in format {FORMAT}")
    for key, expected in (("latch", LATCH), ("cut_ns", CUT), ("slew_ps", bench.PGEN_SLEWS["fast"])):
        if data.get(key) != expected:
            raise PointsError(f"{path}: {key} is {data.get(key)!r}, not {expected!r}")
    corners = data.get("corners")
    if not isinstance(corners, dict) or not isinstance(corners.get(corner), dict):
        raise PointsError(f"{path}: no corner {corner}")
    entry, where = corners[corner], f"{path}: {corner}"
    run_text = entry.get("run")
    if not isinstance(run_text, str) or f" {CELL}/{corner} " not in run_text or "`" in run_text:
        raise PointsError(f"{where}: run {run_text!r} is not a bench run of {CELL} at {corner}")
    vdd = entry.get("vdd")
    if not isinstance(vdd, (int, float)) or isinstance(vdd, bool) or not vdd > 0:
        raise PointsError(f"{where}: vdd {vdd!r} is not a supply")
    columns = entry.get("columns")
    if not isinstance(columns, dict) or list(columns) != list(COLUMNS):
        found = list(columns) if isinstance(columns, dict) else columns
        raise PointsError(f"{where}: columns must be {', '.join(COLUMNS)}, found {found!r}")
    count = len(columns["time_ps"]) if isinstance(columns["time_ps"], list) else 0
    for name, values in columns.items():
        if (not isinstance(values, list) or len(values) != count or count < 2
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                           for value in values)):
            raise PointsError(f"{where}: column {name} is not {max(count, 2)} or more finite numbers like time_ps")
    times = columns["time_ps"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PointsError(f"{where}: time_ps does not rise")
    return run_text, float(vdd), columns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obpulse.pulse_points",
                                     description=f"Waveform points of {CELL} on the first rising CLK edge of its "
                                                 "bench's first run, at every corner of the limits file.")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--limits", default=str(spice.LIMITS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("-j", "--workers", type=int, default=2)
    options = parser.parse_args(argv)
    target = Path(options.out) / f"{CELL}.json"
    target.unlink(missing_ok=True)
    try:
        report = run(spice.corners(options.limits), options.extracted, Path(options.out) / "runs", options.workers)
    except (PointsError, BenchError, SpiceError, MeasureError) as error:
        print(f"pulse_points: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(report, indent=1) + "\n")
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
