"""Redraws every kit PCell of a GDS from its stored parameters:
klayout -zz -r pcell_reference.py -rd src=GDS -rd dst=GDS.

An editable layout that reads a GDS while the kit's library is loaded rebuilds each PCell cell from the
parameters stored with it, so dst holds the kit's own draw of every device under the cell names of src.
"""

import sys

import klayout.db as db

LIBRARY = "SG13_dev"


def fail(message):
    print(f"pcell_reference.py: {message}", file=sys.stderr)
    sys.exit(1)


if db.Library.library_by_name(LIBRARY) is None:
    fail(f"the kit's PCell library {LIBRARY} is not loaded; run under klayout -zz with KLAYOUT_PATH set")

layout = db.Layout()
if not layout.is_editable():
    fail("the layout is not editable, so KLayout would keep the stored PCell cells; run under klayout -zz")
try:
    layout.read(src)  # noqa: F821 (set by klayout -rd)
except RuntimeError as error:
    fail(str(error).splitlines()[0])

# a proxy that the library could not rebuild keeps the stored shapes and would compare equal to itself
stale = [cell.name for cell in layout.each_cell() if cell.is_proxy() and not cell.is_pcell_variant()]
if stale:
    fail(f"the kit's library did not rebuild {', '.join(sorted(stale))}")
layout.write(dst)  # noqa: F821
