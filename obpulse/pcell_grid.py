import math

NM = 1000

MIN_LENGTH = 130
MIN_FINGER = 150
NARROW_FINGER = 300
GRID = 5
NARROW_GRID = 10


class GridError(ValueError):
    pass


def _nm(value_um):
    return round(value_um * NM, 6)


def problems(w, l, ng=1):
    """Reasons why the kit's mos pcell would not draw this size exactly (empty when it would)."""
    found = []
    if ng < 1 or int(ng) != ng:
        return [f"ng={ng} is not a positive whole number"]
    length = _nm(l)
    finger = _nm(w) / ng
    if length < MIN_LENGTH:
        found.append(f"l={l} um is below {MIN_LENGTH / NM} um")
    if length % GRID:
        found.append(f"l={l} um is off the {GRID} nm grid")
    if finger < MIN_FINGER:
        found.append(f"finger width {finger / NM} um is below {MIN_FINGER / NM} um")
    grid = NARROW_GRID if finger < NARROW_FINGER else GRID
    if finger % grid:
        found.append(f"finger width {finger / NM} um is off the {grid} nm grid")
    return found


def check(w, l, ng=1, name="device"):
    found = problems(w, l, ng)
    if found:
        raise GridError(f"{name}: " + "; ".join(found))


def decode(w, l, ng=1):
    """The nearest sizes at or above (w, l) that the pcell draws exactly."""
    length = max(MIN_LENGTH, math.ceil(_nm(l) / GRID - 1e-9) * GRID)
    finger = max(MIN_FINGER, _nm(w) / ng)
    grid = NARROW_GRID if finger < NARROW_FINGER else GRID
    finger = math.ceil(finger / grid - 1e-9) * grid
    return round(finger * ng / NM, 3), round(length / NM, 3)
