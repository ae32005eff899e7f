"""Renders the cells' xschem schematics and the benches from templates, with the sizes of the design file."""

from pathlib import Path

import jinja2

from . import design as design_file
from . import isolation

CELLS = ("esd_detector", "stnmos_clamp", "rail_clamp")
BENCHES = ("standby",)
SHEETS = CELLS + BENCHES
TEMPLATES = Path(__file__).parent / "templates"


def render(design, cell):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template(f"{cell}.sch.j2")
    text = template.render(
        mos=design.mos,
        res=design.resistors,
        cap=design.capacitors,
        isolbox=isolation.isolbox_size(design),
        gmin=isolation.GMIN,
        generator="fosrail schematic",
    )
    return "\n".join(line for line in text.splitlines() if line.strip()) + "\n"


def write(design_path, out_dir, cells=SHEETS):
    design = design_file.load(design_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        if cell not in SHEETS:
            raise design_file.DesignError(f"unknown cell {cell}")
        path = out_dir / f"{cell}.sch"
        path.write_text(render(design, cell))
        written.append(path)
    return written
