import argparse
import hashlib
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from obpulse import characterise, lef, measure, spice
from obpulse.characterise import CharError
from obpulse.measure import MeasureError
from obpulse.spice import Corner, SpiceError

DRIVER = "sg13g2_inv_1"
KIT_CELL = "sg13g2_dlygate4sd3_1"
EXTRACTED = Path("build/extracted")
GDS = Path("build/gds")
OUT = Path("build/study")
CELLS = Path("cells")
DOC = Path("build/doc/study.md")
GENERATOR = "obpulse/study.py"

# target delay (ps), BBM cell, inverter chain of the same delay
POINTS = (
    (200, "obp_dly_d200", "obp_ref_chain_d200"),
    (350, "obp_dly_1", "obp_ref_chain"),
    (750, "obp_dly_d750", "obp_ref_chain_d750"),
    (1500, "obp_dly_d1500", "obp_ref_chain_d1500"),
)
KIT_POINT = 350

SLEW = 0.0186
LOAD = 0.01
START = 0.5
WINDOW = 10.0
STEP = "5p"
SETTLED = 0.02
SETTLE_CHECK = 0.2


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Subject:
    cell: str
    netlist: Path
    input: str = "A"
    output: str = "X"
    inverting: bool = False
    load: float = LOAD


def roster():
    """Every study cell with its target delay and role, in table order."""
    entries = []
    for target, bbm, chain in POINTS:
        entries.append({"target_ps": target, "role": "bbm", "cell": bbm})
        entries.append({"target_ps": target, "role": "chain", "cell": chain})
        if target == KIT_POINT:
            entries.append({"target_ps": target, "role": "kit", "cell": KIT_CELL})
    return entries


def subckts(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise StudyError(f"netlist {netlist}: {error.strerror}") from None
    return {match.group(1).lower(): match.group(2).split()
            for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)}


def digest(netlist):
    try:
        return hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    except OSError as error:
        raise StudyError(f"netlist {netlist}: {error.strerror}") from None


def times():
    return START, START + WINDOW, START + 2 * WINDOW


def study_deck(subject, corner, driver, header=None):
    """The driver inverter, fed by an ideal ramp, drives the cell's input up and then down."""
    first, second, stop = times()
    edge = characterise.ramp(SLEW)
    vdd = corner.vdd
    source = (f"PWL(0 {vdd:g} {first:g}n {vdd:g} {first + edge:.6g}n 0 {second:g}n 0 "
              f"{second + edge:.6g}n {vdd:g} {stop:g}n {vdd:g})")
    body = []
    if Path(driver).resolve() != Path(subject.netlist).resolve():
        body.append(f".include {Path(driver).resolve()}")
    driver_nets = {"A": "drive", "Y": "a", "VDD": "vdd_driver", "VSS": "0"}
    cell_nets = {subject.input: "a", subject.output: "x", "VDD": "vdd_cell", "VSS": "0"}
    body += [
        f"Xdriver {characterise.connect(driver, DRIVER, driver_nets)} {DRIVER}",
        f"Xdut {characterise.connect(subject.netlist, subject.cell, cell_nets)} {subject.cell}",
        f"Vcell vdd_cell 0 {vdd:g}",
        f"Vdriver vdd_driver 0 {vdd:g}",
        f"Vdrive drive 0 {source}",
        f"Cload x 0 {subject.load:g}p",
    ]
    return spice.deck(f"study {subject.cell} at {corner.name}", corner, subject.netlist, body,
                      f"tran {STEP} {stop:g}n", ["v(a)", "v(x)", "i(vcell)"], header)


def study_figures(subject, corner, result):
    """Delay of both output edges at 50 %, and the charge from the cell's own supply over both windows."""
    first, second, stop = times()
    vdd = corner.vdd
    time = result["time"] * 1e9
    vin, vout, supply = result["v(a)"], result["v(x)"], -result["i(vcell)"]
    figures = {}
    for start, end, input_edge in ((first, second, "rise"), (second, stop, "fall")):
        output_edge = input_edge if not subject.inverting else ("fall" if input_edge == "rise" else "rise")
        figures[f"{output_edge}_ns"] = measure.delay(time, vin, vout, vdd, input_edge, output_edge, start, end)
        target = vdd if output_edge == "rise" else 0.0
        if not measure.settled(time, vout, target, SETTLED * vdd, end - SETTLE_CHECK, end):
            raise MeasureError(f"{subject.cell}: {subject.output} has not settled within {SETTLED:.0%} "
                               f"of its rail by {end:g} ns")
    figures["delay_ns"] = (figures["rise_ns"] + figures["fall_ns"]) / 2
    charge = measure.integral(time, supply, first, stop) * 1e-9
    figures["charge_fc"] = charge * 1e15
    figures["energy_fj"] = charge * vdd * 1e15
    return figures


def measure_subjects(jobs, driver, folder, header=None, workers=None):
    """Run (subject, corner) jobs over one pool and return their figures in order."""
    driver = Path(driver)
    if not driver.is_file():
        raise StudyError(f"driver netlist {driver} is missing: run signoff extract signoff/obpulse.toml {DRIVER} first")
    texts = []
    for subject, corner in jobs:
        if not Path(subject.netlist).is_file():
            raise StudyError(f"netlist {subject.netlist} is missing: run signoff extract first")
        texts.append((study_deck(subject, corner, driver, header), Path(folder) / corner.name / subject.cell))
    results = spice.run_all(texts, workers)
    return [study_figures(subject, corner, result) for (subject, corner), result in zip(jobs, results)]


def ratios(cells):
    """Charge and mean delay of each reference over those of the BBM cell of its target delay,
    where both were measured."""
    found = []
    measured = {entry["cell"]: entry for entry in cells if "charge_fc" in entry}
    for target, bbm, chain in POINTS:
        for reference in [chain] + ([KIT_CELL] if target == KIT_POINT else []):
            if bbm in measured and reference in measured:
                found.append({"target_ps": target, "cell": bbm, "reference": reference,
                              "charge_ratio": measured[reference]["charge_fc"] / measured[bbm]["charge_fc"],
                              "delay_ratio": measured[reference]["delay_ns"] / measured[bbm]["delay_ns"]})
    return found


def figure_name(entry, quantity):
    role = "dlygate" if entry["reference"] == KIT_CELL else "chain"
    return f"{role}_to_bbm_{quantity}_{entry['target_ps']}"


# build/study

REFUSED = "* refused by the sizing limits:"


def refusals(cell, cells=CELLS):
    """Limits that the sizing run of a study cell could not keep, from its schematic's sizes note;
    None for a cell with no schematic here (the kit's)."""
    path = Path(cells) / cell / f"{cell}.spice"
    if not path.is_file():
        return None
    return [line[len(REFUSED):].strip() for line in path.read_text().splitlines() if line.startswith(REFUSED)]


def footprint(cell, gds=GDS):
    """Width and height in um, sites and area in um2: the kit cell's from the kit's LEF, every other
    cell's from the boundary of its drawn layout."""
    try:
        if cell == KIT_CELL:
            width, height, sites = lef.kit_size(cell, pdk_root=spice.pdk_root())
        else:
            path = Path(gds) / f"{cell}.gds"
            if not path.is_file():
                raise StudyError(f"layout {path} is missing, so the area of {cell} is unknown: draw it first")
            width, height, sites = lef.drawn_size(path, cell)
    except lef.LefError as error:
        raise StudyError(f"area of {cell}: {error}") from None
    return {"width_um": width, "height_um": height, "sites": sites, "area_um2": round(width * height, 4)}


def run_study(corners, extracted=EXTRACTED, gds=GDS, out=OUT, workers=None, cells_dir=None):
    ngspice = spice.version()
    driver = Path(extracted) / f"{DRIVER}.spice"
    netlists = {entry["cell"]: Path(extracted) / f"{entry['cell']}.spice" for entry in roster()}
    digests = {cell: digest(path) for cell, path in netlists.items() if path.is_file()}
    if not digests:
        raise StudyError(f"no study cell has a netlist in {extracted}: run signoff extract first")

    # areas before any simulation, so a missing layout stops the study early
    sizes = {cell: footprint(cell, gds) for cell in digests}

    driver_digest = digest(driver) if driver.is_file() else None
    jobs = [(Subject(cell, netlists[cell]), corner) for corner in corners for cell in digests]
    figures = iter(measure_subjects(jobs, driver, Path(out) / "runs", workers=workers))
    written = []
    for corner in corners:
        cells = []
        for entry in roster():
            cell = entry["cell"]
            if cell not in digests:
                cells.append({**entry, "missing": f"no {netlists[cell]}"})
                continue
            cells.append({**entry, "run": f"study {cell}/{corner.name} netlist {digests[cell][:12]} {ngspice}",
                          "netlist_sha256": digests[cell], "refused": refusals(cell, cells_dir or CELLS),
                          **sizes[cell],
                          **{name: round(value, 6) for name, value in next(figures).items()}})
        result = {
            "format": 1,
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
            "bench": {"driver": DRIVER, "driver_netlist_sha256": driver_digest, "input_slew_ns": SLEW,
                      "load_pf": LOAD, "window_ns": WINDOW, "settled_share": SETTLED, "ngspice": ngspice},
            "cells": cells,
            "ratios": [{**entry, "charge_ratio": round(entry["charge_ratio"], 4),
                        "delay_ratio": round(entry["delay_ratio"], 4)} for entry in ratios(cells)],
        }
        target = Path(out) / f"{corner.name}.json"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(json.dumps(result, indent=1) + "\n")
        written.append(target)
    return written


# build/doc/study.md

def load_results(out, names):
    results = []
    for name in names:
        path = Path(out) / f"{name}.json"
        try:
            results.append(json.loads(path.read_text()))
        except OSError:
            raise StudyError(f"{path} is missing: run python -m obpulse.study first") from None
        except json.JSONDecodeError as error:
            raise StudyError(f"{path}: {error}") from None
    return results


def _cell(result, name):
    for entry in result.get("cells", []):
        if entry.get("cell") == name:
            return entry
    raise StudyError(f"results of {result.get('corner', {}).get('name', '?')} have no entry for {name}")


def write_doc(results):
    names = [result["corner"]["name"] for result in results]
    bench = results[0]["bench"]
    lines = [
        f"<!-- generated by {GENERATOR} from build/study, do not edit -->",
        "# Delay cell study",
        "",
        "The study compares the charge that a delay cell draws from its own supply per input pulse (one rising "
        "and one falling input edge) at equal delay, by the method of Table 1 of \"Break-before-Make CMOS "
        "Inverter for Power-Efficient Delay Implementation\". Each BBM delay cell is set against the inverter "
        "chain of the same target delay (obp_ref_chain and its variants, with two plain inverters between the "
        f"same unit inverters), and the 350 ps point also against the kit's {KIT_CELL} as shipped.",
        "",
        "## Bench",
        "",
        "Every cell is simulated on the netlist that `signoff extract` writes. Its input A is driven by the "
        f"extracted {DRIVER}, which is fed by a straight ramp of {bench['input_slew_ns'] * 1000:g} ps from "
        f"20 % to 80 %, and X is loaded with {bench['load_pf'] * 1000:g} fF. The driver has its own supply, "
        "and only the current of the cell's VDD is counted. One run carries a rising and a falling input "
        f"edge {bench['window_ns']:g} ns apart. X must have settled within {bench['settled_share'] * 100:g} % "
        "of its rail before the next edge, or the run is refused. Delays run from A to X at 50 % of VDD. The "
        "charge is integrated over both edge windows and includes the charge taken by the load on a rising X.",
        "",
        "## Results",
        "",
        "Each charge ratio is the charge of the cell over that of the BBM cell of the same target delay. It "
        "compares the two at equal delay only as far as their mean delays agree.",
        "",
        "The area is that of the cell boundary in the drawn layout (build/gds), and the sites are counted along "
        f"the row. For {KIT_CELL} both come from the SIZE of its macro in the kit's LEF.",
    ]
    missing = {}
    for result in results:
        ratio = {(entry["reference"], entry["target_ps"]): entry["charge_ratio"] for entry in result.get("ratios", [])}
        lines += ["", f"### {result['corner']['name']}", "",
                  "| target delay | cell | rise (ps) | fall (ps) | mean (ps) | charge (fC) | charge ratio "
                  "| area (um2) | sites |",
                  "|---|---|---:|---:|---:|---:|---:|---:|---:|"]
        for entry in roster():
            measured = _cell(result, entry["cell"])
            row = f"| {entry['target_ps']} ps | {entry['cell']} |"
            if "missing" in measured:
                missing[entry["cell"]] = measured["missing"]
                lines.append(row + " missing | missing | missing | missing | | missing | missing |")
                continue
            if "area_um2" not in measured or "sites" not in measured:
                raise StudyError(f"results of {result['corner']['name']} have no area for {entry['cell']}: "
                                 "run python -m obpulse.study again")
            share = ratio.get((entry["cell"], entry["target_ps"]))
            lines.append(row + f" {measured['rise_ns'] * 1000:.1f} | {measured['fall_ns'] * 1000:.1f} |"
                         f" {measured['delay_ns'] * 1000:.1f} | {measured['charge_fc']:.2f} |"
                         + (" |" if share is None else f" {share:.3f} |")
                         + f" {measured['area_um2']:.2f} | {measured['sites']} |")
    if missing:
        lines += ["", "A cell is missing where no extracted netlist was found: "
                  + ", ".join(f"{cell} ({reason})" for cell, reason in missing.items()) + "."]

    lines += ["", "## Sizing", "",
              "Every cell but the kit's was sized by obpulse/sizing.py for its target delay on both edges, the "
              "delay after a rising and after a falling input edge each within 2 % of the target on the sizing "
              "bench, with at most 1.30 between the edges at the slow corner and the safeguards of over- and "
              "undershoot, steady state and substrate disturbance. Where the loop found no candidate within every "
              "limit, the study point keeps the least bad one, and the limits it breaks are listed, with the edge "
              "that misses the target and by how much.",
              "", "| cell | sizing |", "|---|---|"]
    first = results[0]
    for entry in roster():
        measured = _cell(first, entry["cell"])
        refused = measured.get("refused")
        if "missing" in measured:
            state = "missing"
        elif refused is None:
            state = "as shipped"
        elif refused:
            state = "breaks " + "; ".join(refused)
        else:
            state = "within every limit"
        lines.append(f"| {entry['cell']} | {state} |")

    lines += ["", "## Runs", "",
              f"The driver netlist is {DRIVER} with SHA-256 {bench['driver_netlist_sha256'][:12]}. Each figure "
              "comes from the run named here (cell, corner, the first 12 hex digits of the netlist's SHA-256 "
              "and the ngspice version).", ""]
    lines += ["| cell |" + "".join(f" run at {name} |" for name in names), "|---|" + "---|" * len(names)]
    for entry in roster():
        row = f"| {entry['cell']} |"
        for result in results:
            measured = _cell(result, entry["cell"])
            row += f" `{measured['run']}` |" if "run" in measured else " missing |"
        lines.append(row)
    return "\n".join(lines) + "\n"


# signoff command bench

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise StudyError(f"{name} is not set: the bench runs under signoff")
    return value


def run_bench(extracted=EXTRACTED, workers=None):
    """One corner under signoff: cells in SIGNOFF_NETLIST come from there, the others from build/extracted."""
    name = environment("SIGNOFF_CORNER")
    header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        corner = Corner(name, environment("SIGNOFF_PROCESS"), float(environment("SIGNOFF_VDD")),
                        float(environment("SIGNOFF_TEMP")))
    except ValueError:
        raise StudyError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    if not header.is_file():
        raise StudyError(f"header {header} is missing")
    handed = subckts(netlist)

    def source(cell):
        return netlist if cell.lower() in handed else Path(extracted) / f"{cell}.spice"

    driver = source(DRIVER)
    entries, jobs = [], []
    for entry in roster():
        path = source(entry["cell"])
        if path.is_file():
            entries.append(entry)
            jobs.append((Subject(entry["cell"], path), corner))
        else:
            print(f"# missing: {entry['cell']} (no {path})")
    if not jobs:
        raise StudyError("no study cell has a netlist")
    figures = measure_subjects(jobs, driver, folder / "runs", header=header, workers=workers)
    cells = []
    for entry, measured in zip(entries, figures):
        cells.append({**entry, **measured})
        print(f"{entry['cell']}_delay_ns = {measured['delay_ns']:.5f}")
        print(f"{entry['cell']}_charge_fc = {measured['charge_fc']:.4f}")
    for entry in ratios(cells):
        print(f"{figure_name(entry, 'charge')} = {entry['charge_ratio']:.4f}")
        print(f"{figure_name(entry, 'delay')} = {entry['delay_ratio']:.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0].startswith("-"):
        argv = ["run", *argv]
    parser = argparse.ArgumentParser(prog="python -m obpulse.study")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="simulate every extracted study cell (the default)")
    run.add_argument("--corner", action="append", help="corner name (default: every corner of the limits file)")
    run.add_argument("--limits", default=str(spice.LIMITS))
    run.add_argument("-j", "--workers", type=int)
    doc = commands.add_parser("doc", help="write the study document from build/study")
    doc.add_argument("--limits", default=str(spice.LIMITS))
    doc.add_argument("--out", default=str(DOC))
    bench = commands.add_parser("bench", help="one corner under signoff, printing name = number figures")
    bench.add_argument("-j", "--workers", type=int)
    options = parser.parse_args(argv)
    try:
        if options.command == "bench":
            run_bench(workers=options.workers)
        elif options.command == "doc":
            text = write_doc(load_results(OUT, list(spice.corners(options.limits))))
            target = Path(options.out)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(text)
            print(target)
        else:
            known = spice.corners(options.limits)
            names = options.corner or list(known)
            unknown = [name for name in names if name not in known]
            if unknown:
                raise StudyError(f"no corner {', '.join(unknown)} in {options.limits}")
            for path in run_study([known[name] for name in names], workers=options.workers):
                print(path)
    except (StudyError, CharError, SpiceError, MeasureError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
