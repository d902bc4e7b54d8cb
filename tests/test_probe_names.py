import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "probe_names"
NODE_COUNTS = {"m": 4, "e": 4, "g": 4, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2}


def lines(path):
    joined = []
    for raw in Path(path).read_text().splitlines()[1 if Path(path).suffix == ".sp" else 0:]:
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def positional(words):
    return [word for word in words if "=" not in word]


def probes(line):
    found = []
    for inside in re.findall(r"\bv\(([^()]*)\)", line, re.IGNORECASE):
        found += [part.strip() for part in inside.split(",") if part.strip()]
    return found


def read(path):
    """Scopes of a netlist or deck: the top level and each subcircuit, each with its node names,
    the names its probes use, and its instances as {instance: subcircuit}."""
    scopes = {"": {"nodes": set(), "probes": set(), "instances": {}}}
    scope, control = "", False
    for line in lines(path):
        words = line.split()
        head = words[0].lower()
        if head in (".control", ".endc"):
            control = head == ".control"
        elif control:
            scopes[scope]["probes"].update(probes(line))
        elif head == ".subckt":
            scope = words[1]
            scopes[scope] = {"nodes": set(positional(words[2:])), "probes": set(), "instances": {}}
        elif head == ".ends":
            scope = ""
        elif head.startswith("."):
            scopes[scope]["probes"].update(probes(line))
        elif head[0] == "x":
            names = positional(words[1:])
            scopes[scope]["nodes"].update(names[:-1])
            scopes[scope]["instances"][words[0].lower()] = names[-1]
        elif head[0] in NODE_COUNTS:
            scopes[scope]["nodes"].update(words[1:1 + NODE_COUNTS[head[0]]])
        else:
            scopes[scope]["probes"].update(probes(line))
    for entry in scopes.values():
        entry["nodes"].discard("0")
    return scopes


def folded(names):
    """Groups of names that are equal once case is folded."""
    groups = {}
    for name in names:
        groups.setdefault(name.casefold(), set()).add(name)
    return sorted(tuple(sorted(group)) for group in groups.values() if len(group) > 1)


def clashes(path, cells):
    """Pairs of names in a file that differ only in case: nodes and probes of each scope, and each
    probe into an instance against the node names of the subcircuit that `cells` holds for it."""
    found = []
    for scope, entry in read(path).items():
        local = entry["nodes"] | {probe for probe in entry["probes"] if "." not in probe}
        found += [(f"{path.name} {scope or 'top'}", group) for group in folded(local)]
        for probe in entry["probes"]:
            if "." not in probe:
                continue
            instance, inner = probe.rsplit(".", 1)
            cell = entry["instances"].get(instance.lower())
            if cell is None or cell not in cells:
                continue
            same = [node for node in cells[cell] if node.casefold() == inner.casefold() and node != inner]
            if same and inner not in cells[cell]:
                found.append((f"{path.name} {probe}", (same[0], inner)))
    return found


def subcircuits(paths):
    cells = {}
    for path in paths:
        for scope, entry in read(path).items():
            if scope:
                cells[scope] = entry["nodes"]
    return cells


NETLISTS = sorted((ROOT / "cells").rglob("*.spice"))
DECKS = sorted((ROOT / "benches").glob("*.sp"))


def test_the_real_files_are_read():
    assert NETLISTS and DECKS
    cells = subcircuits(NETLISTS)
    assert {"obp_dly_1", "obp_pgen_1"} <= set(cells)
    assert {"pint", "P", "PB", "n", "nx"} <= cells["obp_pgen_1"]
    bench = read(ROOT / "benches" / "pgen.sp")[""]
    assert {"xbare.pint", "xload.PB", "p_load"} <= bench["probes"]
    assert bench["instances"]["xbare"] == "obp_pgen_1"


@pytest.mark.parametrize("path", NETLISTS + DECKS, ids=lambda path: str(path.relative_to(ROOT)))
def test_no_two_names_differ_only_in_case(path):
    assert clashes(path, subcircuits(NETLISTS)) == []


def test_folded_inner_node_is_caught():
    cells = subcircuits([CASES / "obp_case_fold.spice"])
    assert clashes(CASES / "obp_case_fold.spice", cells) == [("obp_case_fold.spice obp_case_fold", ("P", "p"))]


def test_folded_probes_are_caught():
    cells = subcircuits([CASES / "obp_case_fold.spice"])
    found = clashes(CASES / "folded_probe.sp", cells)
    assert sorted(found) == [("folded_probe.sp top", ("OUT", "out")), ("folded_probe.sp xdut.p", ("P", "p"))]


def test_probes_by_their_schematic_names_pass():
    cells = subcircuits([CASES / "obp_case_fold.spice"])
    assert clashes(CASES / "apart_probe.sp", cells) == []
