import argparse
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from obpulse import pcell_grid, row, schematic

REPO = Path(__file__).resolve().parent.parent
ROW = row.PATH


class BuildError(RuntimeError):
    pass


def cell_dir(cell, root=REPO):
    return Path(root) / "cells" / cell


def parameters(cell, root=REPO, build=None, row_path=ROW):
    root = Path(root)
    build = Path(build) if build else root / "build"
    template = row.load(row_path)
    circuit = schematic.read(cell_dir(cell, root) / f"{cell}.spice", cell)
    devices = {}
    for device in circuit.devices:
        # the macros draw ng fingers of one device, so a multiplier would be dropped from the layout
        if device.m != 1:
            raise BuildError(f"{cell}/{device.name}: m={device.m}; give the size as ng fingers")
        pcell_grid.check(device.w, device.l, device.ng, name=f"{cell}/{device.name}")
        devices[device.name] = {"model": device.model, "w": device.w, "l": device.l, "ng": device.ng}
    return {
        "cell": cell,
        "row": template,
        "devices": devices,
        "gds": str(build / "gds" / f"{cell}.gds"),
    }


def klayout_env():
    env = dict(os.environ)
    pdk_root = env.get("PDK_ROOT", "/opt/pdk")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not kit.is_dir():
        raise BuildError(f"no IHP SG13G2 klayout folder at {kit}")
    env["KLAYOUT_PATH"] = str(kit)
    env["KLAYOUT_HOME"] = env.get("KLAYOUT_HOME", str(REPO / "build" / "klayout-home"))
    Path(env["KLAYOUT_HOME"]).mkdir(parents=True, exist_ok=True)
    return env


def run_macro(macro, params_path=None, timeout=300, variables=None):
    variables = dict(variables or {})
    if params_path is not None:
        variables["params"] = params_path
    command = ["klayout", "-zz", "-r", str(macro)]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    # the kit's pcell library writes scratch files of fixed names into TMPDIR, so runs side by side
    # under make -j would overwrite each other's
    with tempfile.TemporaryDirectory(prefix="obp-klayout-") as scratch:
        try:
            done = subprocess.run(command, env=dict(klayout_env(), TMPDIR=scratch), capture_output=True, text=True,
                                  timeout=timeout)
        except FileNotFoundError:
            raise BuildError("klayout is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise BuildError(f"{macro} ran past {timeout} s") from None
    if done.returncode != 0:
        raise BuildError(f"{macro} failed:\n{done.stdout}{done.stderr}")
    return done


def draw_devices(requests, folder):
    """Draw each {kind, w, l, ng} with the kit's pcell and read back its gates (width along the
    channel, length) and its source and drain pads (area, perimeter), in um."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes, answers = folder / "sizes.json", folder / "drawn.json"
    sizes.write_text(json.dumps(list(requests)))
    answers.unlink(missing_ok=True)
    run_macro(REPO / "obpulse" / "pcell_probe.py", variables={"sizes": sizes, "out": answers})
    if not answers.is_file():
        raise BuildError(f"the pcell probe wrote no {answers}")
    found = json.loads(answers.read_text())
    if len(found) != len(requests):
        raise BuildError(f"the pcell probe answered {len(found)} of {len(requests)} sizes")
    return found


def check_layout(params):
    gds = Path(params["gds"])
    if not gds.is_file():
        raise BuildError(f"{gds} was not written")
    layout = db.Layout()
    layout.read(str(gds))
    tops = [c.name for c in layout.top_cells()]
    if tops != [params["cell"]]:
        raise BuildError(f"{gds} has top cells {tops}, expected [{params['cell']}]")
    top = layout.top_cell()
    gates = db.Region(top.begin_shapes_rec(layout.layer(5, 0))) & db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    fingers = sum(d["ng"] for d in params["devices"].values())
    count = gates.merged().count()
    if count != fingers:
        raise BuildError(f"{gds} has {count} gates where the schematic has {fingers}")


def build(cell, root=REPO, build_dir=None):
    root = Path(root)
    params = parameters(cell, root, build_dir)
    gds = Path(params["gds"])
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    params_path = gds.parent.parent / "params" / f"{cell}.json"
    params_path.parent.mkdir(parents=True, exist_ok=True)
    params_path.write_text(json.dumps(params, indent=1))
    run_macro(cell_dir(cell, root) / f"{cell}.rb", params_path)
    check_layout(params)
    return Path(params["gds"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obpulse.build")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default=None, help="build folder (default build/)")
    args = parser.parse_args(argv)
    for cell in args.cells:
        try:
            path = build(cell, REPO, args.build)
        except (BuildError, pcell_grid.GridError, row.TemplateError, schematic.SchematicError, OSError) as error:
            print(f"build: {cell}: {error}", file=sys.stderr)
            return 1
        print(f"build: {cell}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
