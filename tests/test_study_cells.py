import math
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from obpulse import build, schematic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study" / "function"
STUDY = ROOT / "signoff" / "study.toml"
BENCH = ROOT / "benches" / "study_function.sp"
CHAIN = "obp_ref_chain"
DELAY_CELL = "obp_dly_1"

# corners of the size box of the middle inverters, w and l in um
SMALLEST = {name: (0.15, 0.13) for name in ("MP1", "MN1", "MP2", "MN2")}
LARGEST = {name: (0.50, 6.0) for name in ("MP1", "MN1", "MP2", "MN2")}
MIXED = {"MP1": (0.50, 6.0), "MN1": (0.15, 0.13), "MP2": (0.15, 6.0), "MN2": (0.50, 0.13)}


def variant(tree, base, name, sizes=None, macro=None):
    """A study point as the sizing loop writes it: the base schematic renamed and resized, and a
    macro of one line that loads the base macro."""
    text = (tree / "cells" / base / f"{base}.spice").read_text().replace(base, name)
    for device, (w, l) in (sizes or {}).items():
        text, count = re.subn(rf"^(X{device} .*) w=\S+ l=\S+", rf"\1 w={w}u l={l}u", text, flags=re.M)
        assert count == 1, device
    folder = tree / "cells" / name
    folder.mkdir()
    (folder / f"{name}.spice").write_text(text)
    (folder / f"{name}.rb").write_text(f'load File.expand_path("../{macro or base}/{macro or base}.rb", __dir__)\n')
    return name


def drawn_gates(gds):
    """(kind, w, l) of every gate in the layout, from GatPoly over Activ, pmos where NWell covers it."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    well = region(31, 0)
    found = []
    for polygon in (region(5, 0) & region(1, 0)).merged().each():
        assert polygon.is_box(), f"gate {polygon} is not a rectangle"
        box = polygon.bbox()
        kind = "pmos" if not db.Region(box).inside(well).is_empty() else "nmos"
        found.append((kind, round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3)))
    return sorted(found)


def schematic_gates(path, cell):
    circuit = schematic.read(path, cell)
    kinds = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}
    return sorted((kinds[d.model], round(d.w / d.ng, 3), round(d.l, 3)) for d in circuit.devices for _ in range(d.ng))


# every layout of this file is drawn once, side by side, in one copy of the tree
@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    tree = tmp_path_factory.mktemp("study")
    shutil.copytree(ROOT / "ruby", tree / "ruby")
    for cell in (CHAIN, DELAY_CELL):
        shutil.copytree(ROOT / "cells" / cell, tree / "cells" / cell)

    variant(tree, CHAIN, "obp_ref_chain_smallest", SMALLEST)
    variant(tree, CHAIN, "obp_ref_chain_largest", LARGEST)
    variant(tree, CHAIN, "obp_ref_chain_mixed", MIXED)
    # widths on the 5 nm grid whose half is not, as the sizing run gave obp_ref_chain
    variant(tree, CHAIN, "obp_ref_chain_odd", {"MP2": (0.495, 0.535), "MN2": (0.445, 0.38)})
    variant(tree, DELAY_CELL, "obp_dly_d200")
    variant(tree, CHAIN, "obp_ref_chain_inside", {"MN1": (0.74, 0.13), "MP2": (1.16, 0.13)})
    variant(tree, CHAIN, "obp_ref_chain_wide_n", {"MN1": (0.745, 0.13)})
    variant(tree, CHAIN, "obp_ref_chain_wide_p", {"MP2": (1.165, 0.13)})
    short = tree / "cells" / variant(tree, CHAIN, "obp_ref_chain_short") / "obp_ref_chain_short.spice"
    short.write_text(re.sub(r"^XMN2 .*\n", "", short.read_text(), flags=re.M))
    variant(tree, CHAIN, "obp_ref_chain_orphan", macro="obp_ref_nochain")

    def attempt(cell):
        try:
            return build.build(cell, root=tree, build_dir=tree / "build")
        except build.BuildError as error:
            return error

    cells = sorted(path.name for path in (tree / "cells").iterdir())
    with ThreadPoolExecutor() as pool:
        results = dict(zip(cells, pool.map(attempt, cells)))
    return tree, results


def drawn(layouts, cell):
    tree, results = layouts
    if isinstance(results[cell], Exception):
        raise results[cell]
    return drawn_gates(results[cell]), schematic_gates(tree / "cells" / cell / f"{cell}.spice", cell)


def refused(layouts, cell):
    result = layouts[1][cell]
    assert isinstance(result, build.BuildError), f"{cell} was drawn"
    return str(result)


# layout over the size box

@pytest.mark.parametrize("cell", [CHAIN, "obp_ref_chain_smallest", "obp_ref_chain_largest", "obp_ref_chain_mixed",
                                  "obp_ref_chain_odd"])
def test_chain_draws_the_schematic_sizes(layouts, cell):
    gates, wanted = drawn(layouts, cell)
    assert len(gates) == 8
    assert gates == wanted


def test_delay_cell_variant_loads_the_base_macro(layouts):
    gates, wanted = drawn(layouts, "obp_dly_d200")
    fingers = sum(d.ng for d in schematic.read(ROOT / "cells" / DELAY_CELL / f"{DELAY_CELL}.spice", DELAY_CELL).devices)
    assert len(gates) == fingers
    assert gates == wanted


# the floorplan's own limits, either side

def test_sizes_at_the_floorplan_limits(layouts):
    gates, wanted = drawn(layouts, "obp_ref_chain_inside")
    assert gates == wanted


@pytest.mark.parametrize("cell, message", [
    ("obp_ref_chain_wide_n", "gap between MN1 and MP1 holds no contact"),
    ("obp_ref_chain_wide_p", "MP2 gate is not enclosed by pSD by 0.30 um"),
    ("obp_ref_chain_short", "device MN2 is not in the schematic"),
    ("obp_ref_chain_orphan", "obp_ref_nochain.rb"),
])
def test_refused_layouts(layouts, cell, message):
    assert message in refused(layouts, cell)


# the study function bench, on stand-in schematics

def rows():
    return {row["figure"]: row for row in tomllib.loads(STUDY.read_text())["spec"]}


def meets(value, row):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def simulate(tmp_path, standin):
    for folder in ("signoff", "benches", "cells"):
        (tmp_path / folder).mkdir()
    shutil.copy(CASES / "bench.toml", tmp_path / "signoff" / "bench.toml")
    # the bench with obp_ref_chain alone, played by the stand-in
    others = [cell for cell in re.search(r"^\s*foreach cell (.*)$", BENCH.read_text(), re.M).group(1).split()
              if cell != CHAIN]
    lines = [line for line in BENCH.read_text().splitlines()
             if not any(re.match(rf"^[XC]{cell} ", line) for cell in others)]
    text = "\n".join(lines) + "\n"
    text = re.sub(r"^(\s*foreach cell ).*$", rf"\g<1>{CHAIN}", text, flags=re.M)
    (tmp_path / "benches" / BENCH.name).write_text(text)
    shutil.copy(standin, tmp_path / "cells" / "standin.spice")
    return subprocess.run(["signoff", "sim", "signoff/bench.toml", "study_function", "--schematic",
                           "--corner", "typ_1p20V_25C"], cwd=tmp_path, capture_output=True, text=True)


@pytest.mark.parametrize("standin, swing_ok, edges_ok", [
    (ROOT / "cells" / CHAIN / f"{CHAIN}.spice", True, True),
    (CASES / "high_enough.spice", True, True),
    (CASES / "high_short.spice", False, True),
    (CASES / "low_short.spice", False, True),
    (CASES / "inverting.spice", False, True),
    (CASES / "glitch.spice", True, False),
    (CASES / "stuck_high.spice", False, False),
], ids=lambda value: value.stem if isinstance(value, Path) else None)
def test_function_figures(tmp_path, standin, swing_ok, edges_ok):
    done = simulate(tmp_path, standin)
    assert done.returncode == 0, done.stdout + done.stderr
    line = next(line for line in done.stdout.splitlines() if line.startswith("study_function typ_1p20V_25C:"))
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
    table = rows()
    assert meets(figures[f"{CHAIN}_swing"], table[f"study_function.{CHAIN}_swing"]) == swing_ok
    assert meets(figures[f"{CHAIN}_edges"], table[f"study_function.{CHAIN}_edges"]) == edges_ok


def test_function_bench_without_the_cell(tmp_path):
    done = simulate(tmp_path, CASES / "other_name.spice")
    assert done.returncode != 0
    assert "no .subckt obp_ref_chain" in done.stdout + done.stderr


# every study cell in each list

def test_study_cells_are_listed_everywhere():
    make = re.search(r"^STUDY_CELLS := (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    config = tomllib.loads(STUDY.read_text())
    bench = BENCH.read_text()
    listed = re.search(r"^\s*foreach cell (.*)$", bench, re.M)
    assert [cell["name"] for cell in config["cell"]] == make
    assert listed.group(1).split() == make
    for cell in make:
        assert re.search(rf"^X{cell} A X_{cell} VDD VSS {cell}$", bench, re.M), cell
        assert {f"study_function.{cell}_swing", f"study_function.{cell}_edges"} <= set(rows()), cell
