import klayout.db as db

NAME = "obp_lef_case"
WIDTH = 1440
HEIGHT = 3780

METAL = (8, 0)
PIN = (8, 2)
TEXT = (8, 25)
BOUNDARY = (189, 4)

# metal, pin shape and label point per pin, in nm
PINS = {
    "A": ((180, 1300, 700, 1800), (180, 1300, 460, 1800), (300, 1550)),
    "X": ((1000, 600, 1240, 3100), (1000, 600, 1240, 3100), (1120, 1800)),
    "VDD": ((0, 3560, 1440, 4000), (0, 3560, 1440, 4000), (720, 3780)),
    "VSS": ((0, -220, 1440, 220), (0, -220, 1440, 220), (720, 0)),
}
INNER_WIRE = (560, 2000, 800, 3200)
INNER_LABEL = ("n1", (680, 2600))


def make_cell(path, *, name=NAME, boundary=True, drop_pin=None, unlabelled_pin=False, stray_label=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def add(layer, shape):
        cell.shapes(layout.layer(*layer)).insert(shape)

    if boundary:
        add(BOUNDARY, db.Box(0, 0, WIDTH, HEIGHT))

    for name, (metal, pin, (x, y)) in PINS.items():
        add(METAL, db.Box(*metal))
        if name == drop_pin:
            continue
        add(PIN, db.Box(*pin))
        add(TEXT, db.Text(name, db.Trans(x, y)))

    add(METAL, db.Box(*INNER_WIRE))
    label, (x, y) = INNER_LABEL
    add(TEXT, db.Text(label, db.Trans(x, y)))

    # extra shapes for the failure cases, both on the inner wire
    if unlabelled_pin:
        add(PIN, db.Box(600, 2100, 760, 2300))
    if stray_label:
        add(PIN, db.Box(600, 2800, 760, 3000))
        add(TEXT, db.Text(stray_label, db.Trans(680, 2900)))

    layout.write(str(path))
    return path
