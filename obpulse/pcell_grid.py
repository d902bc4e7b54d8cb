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


# diffusion of the kit's mos pcell, read from drawn devices (tests/test_pcell_grid.py redraws it)
CONTACT_PAD = 0.09
NARROW_NECK = 0.07
NARROW_PERIMETER = 1.34
END_LENGTH = 0.34
INNER_LENGTH = 0.38


def _pad(finger, inner):
    """Area (um2) and perimeter (um) of one source or drain region of a finger."""
    if finger * NM < NARROW_FINGER:
        # under 0.3 um the pcell widens each pad to hold its contact, and an inner pad gets a neck on both sides
        necks = 2 if inner else 1
        return CONTACT_PAD + necks * NARROW_NECK * finger, NARROW_PERIMETER + (necks - 1) * 2 * NARROW_NECK
    length = INNER_LENGTH if inner else END_LENGTH
    return length * finger, 2 * (length + finger)


def diffusion(w, ng=1):
    """Drain and source areas and perimeters of a device as the pcell draws it, as
    (ad, as, pd, ps) in um2 and um. The drain takes the first pad and every second one after it, as
    the cell macros wire it, so with an even finger count it has both end pads."""
    fingers = finger_diffusion(w, ng)
    return tuple(round(sum(finger[index] for finger in fingers), 6) for index in range(4))


def finger_diffusion(w, ng=1):
    """(ad, as, pd, ps) of each finger of a device, with a pad between two fingers shared half and half,
    as the extraction splits it."""
    if problems(w, 0.13, ng):
        raise GridError(f"w={w} ng={ng}: " + "; ".join(problems(w, 0.13, ng)))
    finger = w / ng
    pads = [_pad(finger, 0 < index < ng) for index in range(ng + 1)]
    fingers = []
    for index in range(ng):
        sides = {"d": [0.0, 0.0], "s": [0.0, 0.0]}
        for pad in (index, index + 1):
            share = 1.0 if pad in (0, ng) else 0.5
            side = sides["d" if pad % 2 == 0 else "s"]
            side[0] += share * pads[pad][0]
            side[1] += share * pads[pad][1]
        fingers.append(tuple(round(value, 6) for value in (sides["d"][0], sides["s"][0], sides["d"][1], sides["s"][1])))
    return fingers
