import hashlib
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
LIMITS = Path("signoff/obpulse.limits.toml")


class SpiceError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def models_dir():
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "models"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None

    def model_lines(self):
        models = models_dir()
        lines = [f".lib {models}/cornerMOSlv.lib mos_{self.process}"]
        if self.res:
            lines.append(f".lib {models}/cornerRES.lib res_{self.res}")
        if self.cap:
            lines.append(f".lib {models}/cornerCAP.lib cap_{self.cap}")
        return lines


def corners(path=LIMITS):
    """The corners of the locked limits file, by name."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res"), entry.get("cap"))
        except KeyError as error:
            raise SpiceError(f"{path}: corner without {error}") from None
        found[corner.name] = corner
    if not found:
        raise SpiceError(f"{path}: no [[corner]] entries")
    return found


def digest(path):
    """The first 12 hex digits of a file's SHA-256, as run strings name netlists."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if not match:
        raise SpiceError(f"cannot read the ngspice version from: {result.stdout.strip()!r}")
    return f"ngspice-{match.group(1)}"


def deck(title, corner, netlist, body, analysis, probes, header=None):
    """A whole deck: title, corner models, the netlist as it is, the bench and a binary raw write.
    A header file, such as the one signoff writes, stands in for the corner's models and temperature."""
    if header is None:
        setup = [*corner.model_lines(), f".include {Path(netlist).resolve()}", f".temp {corner.temp:g}"]
    else:
        setup = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    lines = [f"* {title}", *setup, "", *body, "", ".control", "set filetype=binary",
             "set num_threads=1", analysis, f"write out.raw {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Result:
    folder: Path
    plot: str
    signals: dict

    def __getitem__(self, name):
        try:
            return self.signals[name.lower()]
        except KeyError:
            raise SpiceError(f"{self.folder}: no signal {name!r} in out.raw "
                             f"(has {', '.join(sorted(self.signals))})") from None


def read_raw(path):
    """Read a real-valued binary raw file that holds one plot."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields, variables, in_variables = {}, [], False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise SpiceError(f"{path}: unreadable variable line {line!r}")
            variables.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: header without variable and point counts") from None
    if "complex" in fields.get("Flags", ""):
        raise SpiceError(f"{path}: complex data is not read here")
    if len(variables) != count:
        raise SpiceError(f"{path}: {len(variables)} variables listed, {count} declared")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SpiceError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return fields.get("Plotname", ""), {name: values[:, index].copy() for index, name in enumerate(variables)}


def run(text, folder):
    """Run one deck in its own emptied folder, with one thread, and read its raw file."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    spiceinit = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.exists():
        raise SpiceError(f"{spiceinit} is missing")
    shutil.copy(spiceinit, folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"], cwd=folder,
                                env=environment, capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = (folder / "ngspice.log").read_text(errors="replace") if (folder / "ngspice.log").exists() else ""
    errors = [line for line in (log + result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|aborted|singular matrix|timestep too small", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit status {result.returncode}"
        raise SpiceError(f"{folder}: ngspice failed: {detail}")
    raw = folder / "out.raw"
    if not raw.exists():
        raise SpiceError(f"{folder}: ngspice wrote no out.raw")
    plot, signals = read_raw(raw)
    return Result(folder, plot, signals)


def workers():
    return len(os.sched_getaffinity(0))


def run_all(jobs, count=None):
    """Run (text, folder) pairs over a pool of workers; results come back in order.
    Every job runs, and the first failure is raised after all have finished."""
    jobs = list(jobs)
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        futures = [pool.submit(run, text, folder) for text, folder in jobs]
    results, failures = [], []
    for future in futures:
        try:
            results.append(future.result())
        except SpiceError as error:
            failures.append(error)
            results.append(None)
    if failures:
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        raise SpiceError(f"{failures[0]}{more}")
    return results
