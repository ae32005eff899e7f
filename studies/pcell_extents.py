"""Draws kit PCells and writes their shapes as JSON: klayout -zz -r studies/pcell_extents.py -rd requests=IN -rd out=OUT

studies/area_model.py pcells runs it with the kit's environment and fits fosrail/area.py's PCell extents from
what it writes. Each request is {"pcell": NAME, "params": {...}}, and each answer gives the cell's bounding box
and the boxes of the layers that the model uses, in um.
"""

import json
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "MIM": (36, 0), "Metal5": (67, 0),
          "PolyRes": (128, 0)}


def edges(box):
    return [round(value, 4) for value in (box.left, box.bottom, box.right, box.top)]


def measure(layout, request):
    cell = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
    if cell is None:
        raise RuntimeError(f"the kit's PCell library has no {request['pcell']}; is KLAYOUT_PATH set?")
    shapes = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            shapes[name] = [edges(shape.dbox) for shape in cell.shapes(index).each()]
    return {**request, "bbox": edges(cell.dbbox()), "shapes": shapes}


def main(requests_path, out_path):
    layout = db.Layout()
    layout.dbu = 0.001
    with open(requests_path) as stream:
        requests = json.load(stream)
    answers = [measure(layout, request) for request in requests]
    with open(out_path, "w") as stream:
        json.dump(answers, stream)


try:
    main(requests, out)  # noqa: F821 (set by klayout -rd)
except Exception as error:
    print(f"studies/pcell_extents.py: {error}", file=sys.stderr)
    sys.exit(1)
