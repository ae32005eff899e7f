"""Draws kit PCells and writes each one's bounding box in um as JSON:
klayout -zz -r tests/cases/pcell_bbox.py -rd requests=IN -rd out=OUT, each request {"pcell": NAME, "params": {...}}."""

import json
import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
found = []
try:
    for request in json.load(open(requests)):  # noqa: F821 (set by klayout -rd)
        cell = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
        if cell is None:
            raise RuntimeError(f"the kit's PCell library has no {request['pcell']}; is KLAYOUT_PATH set?")
        box = cell.dbbox()
        found.append([box.left, box.bottom, box.right, box.top])
    json.dump(found, open(out, "w"))  # noqa: F821
except Exception as error:
    print(f"pcell_bbox.py: {error}", file=sys.stderr)
    sys.exit(1)
