import json

import pya

ACTIV = (1, 0)
POLY = (5, 0)


def probe(layout, kind, w, l, ng):
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)})
    if cell is None:
        return {"error": f"SG13_dev gave no {kind}"}
    activ = pya.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).merged()
    gates = (pya.Region(cell.begin_shapes_rec(layout.layer(*POLY))) & activ).merged()
    pads = sorted(((activ - gates).merged()).each(), key=lambda polygon: polygon.bbox().left)
    micron = layout.dbu
    return {
        "gates": [[box.width() * micron, box.height() * micron] for box in (g.bbox() for g in gates.each())],
        "pads": [[pad.area() * micron * micron, pad.perimeter() * micron] for pad in pads],
    }


layout = pya.Layout()
layout.dbu = 0.001
requests = json.loads(open(sizes).read())
answers = [probe(layout, item["kind"], item["w"], item["l"], item["ng"]) for item in requests]
with open(out, "w") as handle:
    json.dump(answers, handle)
