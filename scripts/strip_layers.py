"""Copies a GDS without the listed layers: klayout -zz -r strip_layers.py -rd src= -rd dst= -rd drop=32/0."""

import klayout.db as db

layout = db.Layout()
layout.read(src)  # noqa: F821 (set by klayout -rd)
for spec in drop.split(","):  # noqa: F821
    if spec == "none":
        continue
    number, datatype = (int(part) for part in spec.split("/"))
    index = layout.find_layer(number, datatype)
    if index is not None:
        layout.clear_layer(index)
layout.write(dst)  # noqa: F821
