import re
from dataclasses import dataclass
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple[str, ...]
    w: float
    l: float
    ng: int
    m: int = 1
    drain_area: float | None = None
    source_area: float | None = None


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    capacitors: tuple[tuple[str, str, str, float], ...] = ()


def number(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise SchematicError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SUFFIX.get(match.group(2) or "", 1.0)


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise SchematicError("continuation line with nothing before it")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read(path, cell=None, extracted=False):
    """Read one subcircuit of kit transistors. With extracted=True the netlist is one that
    `signoff extract` wrote: its wiring capacitors are kept as (name, net, net, farad) and every
    device must carry ad and as."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SchematicError(f"{path}: {error.strerror}") from None
    subckt = None
    ports = ()
    devices = []
    found = None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if subckt is not None:
                raise SchematicError(f"{path}: nested .subckt {words[1]}")
            subckt = words[1]
            ports = tuple(words[2:])
            devices, capacitors = [], []
        elif head == ".ends":
            if subckt is None:
                raise SchematicError(f"{path}: .ends without .subckt")
            if cell is None or subckt == cell:
                found = Subckt(subckt, ports, tuple(devices), tuple(capacitors))
            subckt = None
        elif subckt is None:
            raise SchematicError(f"{path}: line outside a subcircuit: {line}")
        elif head.startswith("x"):
            devices.append(_device(path, words, extracted))
        elif extracted and head.startswith("c"):
            if len(words) != 4:
                raise SchematicError(f"{path}: {words[0]} needs two nets and a value")
            capacitors.append((words[0], words[1], words[2], number(words[3])))
        else:
            raise SchematicError(f"{path}: {words[0]} is not a kit transistor instance")
    if subckt is not None:
        raise SchematicError(f"{path}: .subckt {subckt} has no .ends")
    if found is None:
        raise SchematicError(f"{path}: no subcircuit {cell or ''}".rstrip())
    names = [d.name for d in found.devices]
    if len(set(names)) != len(names):
        raise SchematicError(f"{path}: device names repeat")
    return found


def _device(path, words, extracted=False):
    name = words[0][1:]
    positional = [w for w in words[1:] if "=" not in w]
    options = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if len(positional) != 5:
        raise SchematicError(f"{path}: {words[0]} needs four nets and a model")
    model = positional[4]
    if model not in MODELS:
        raise SchematicError(f"{path}: {words[0]} uses {model}, which is not one of {', '.join(MODELS)}")
    for key in ("w", "l"):
        if key not in options:
            raise SchematicError(f"{path}: {words[0]} has no {key}")
    ng = number(options.get("ng", "1"))
    if ng != int(ng) or ng < 1:
        raise SchematicError(f"{path}: {words[0]} has ng={options.get('ng')}")
    multiplier = number(options.get("m", "1"))
    if multiplier != int(multiplier) or multiplier < 1:
        raise SchematicError(f"{path}: {words[0]} has m={options.get('m')}")
    areas = {}
    if extracted:
        for key in ("ad", "as"):
            if key not in options:
                raise SchematicError(f"{path}: {words[0]} has no {key}")
            areas[key] = round(number(options[key]) * 1e12, 9)
    return Device(name, model, tuple(positional[:4]), round(number(options["w"]) * 1e6, 6),
                  round(number(options["l"]) * 1e6, 6), int(ng), int(multiplier),
                  areas.get("ad"), areas.get("as"))
