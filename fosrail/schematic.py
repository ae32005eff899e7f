"""Renders the cells' xschem schematics and the benches that hold them from templates, with the sizes of the
design file.

Each template is a drawn xschem sheet whose device sizes are template fields. The build renders into
build/xschem, and the committed sheets in xschem/ must equal those renders (differing()).
"""

import re
from pathlib import Path

import jinja2

from . import design as design_file
from . import bounce, detector, isolation, stress

CELLS = ("esd_detector", "stnmos_clamp", "rail_clamp")
BENCHES = ("standby", "esd_ramp", "hold_time", "power_on", "bounce", "power_on_high_first")
SHEETS = CELLS + BENCHES
# the power-on reset, rendered from design/por.toml
POR_CELLS = ("por",)
POR_BENCHES = ("por_ramp", "por_iq", "por_fast", "por_dip", "por_slow", "por_deep", "por_mid")
POR_SHEETS = POR_CELLS + POR_BENCHES
BLOCK_SHEETS = {"rail_clamp": SHEETS, "por": POR_SHEETS}
TEMPLATES = Path(__file__).parent / "templates"
KIT_INSTANCE = re.compile(r"^C \{sg13g2_pr/(\w+)\.sym\} [^{]*\{name=(\w+)$", re.M)


class SchematicError(RuntimeError):
    pass


def _drawn_models_match(design, cell, text):
    """The sheets draw each device's kit symbol, so a model changed in the design file must fail here."""
    devices = {**design.mos, **design.resistors, **design.capacitors}
    devices.update({f"{name}_{index}": device for name, device in (design.pnp or {}).items()
                    for index in range(1, device.count + 1)})
    devices.update({name: device for name, device in (design.pnp or {}).items() if device.count == 1})
    for symbol, name in KIT_INSTANCE.findall(text):
        if name not in devices:
            raise design_file.DesignError(f"{cell}.sch draws {name}, which the design file does not size")
        if devices[name].model != symbol:
            raise design_file.DesignError(
                f"{cell}.sch draws {name} as {symbol}, but the design file makes it {devices[name].model}")


def _stress_control(instances):
    """The stress lines of fosrail.stress, escaped for the value of an xschem code block."""
    return "\n".join(stress.control(instances)).replace('"', '\\\\"')


# the devices through which each branch of the power-on reset takes its current from VDDH
POR_REFERENCE = ("M3", "M4", "M5")
POR_COMPARATOR = ("Mt", "Mcl")
POR_SUPPLY_FED = ("Ms1", "Mpu1", "Mri", "Mib", "MP1", "Msp", "Mg1p", "Mg2p", "Mop", "MN3")


def _ids(name, design):
    kind = design.mos[name].model
    return f"@n.x1.x{name.lower()}.n{kind}[ids]"


def por_branches(design):
    """The save list and the sums of por_iq's branch currents, by device."""
    missing = [name for name in POR_REFERENCE + POR_COMPARATOR + POR_SUPPLY_FED if name not in design.mos]
    if missing:
        raise design_file.DesignError(f"{design.path} has no {', '.join(missing)}, which por_iq reads")
    def total(names):
        return " + ".join(_ids(name, design) for name in names)
    # ids is the magnitude of the channel current, from VDDH for the pMOS sources and for MN3's drain alike
    rest = total(POR_SUPPLY_FED)
    saved = " ".join(_ids(name, design) for name in POR_REFERENCE + POR_COMPARATOR + POR_SUPPLY_FED)
    return {"saved": saved + " @n.x1.xrbot.nr1[v] @n.x1.xrbot.nr1[r_dc]", "reference": total(POR_REFERENCE),
            "comparator": total(POR_COMPARATOR), "rest": rest}


def render(design, cell):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template(f"{cell}.sch.j2")
    if cell in POR_SHEETS:
        text = template.render(mos=design.mos, res=design.resistors, cap=design.capacitors, pnp=design.pnp,
                               generator="fosrail schematic", **por_branches(design))
        if cell in POR_CELLS:
            _drawn_models_match(design, cell, text)
        return text
    text = template.render(
        mos=design.mos,
        res=design.resistors,
        cap=design.capacitors,
        isolbox=isolation.isolbox_size(design),
        gmin=isolation.GMIN,
        vtp_bias=detector.VTP_BIAS,
        generator="fosrail schematic",
        stress_control=_stress_control,
        gl_ratio=design_file.gl_ratio(design),
        bounce_pwl=bounce.edge_pwl().replace("{", "\\{").replace("}", "\\}"),
    )
    # a bench draws its own sources and the isolbox, which the design file does not size
    if cell in CELLS:
        _drawn_models_match(design, cell, text)
    return text


def write(design_path, out_dir, cells=SHEETS):
    design = design_file.load(design_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        if cell not in BLOCK_SHEETS.get(design.block, ()):
            raise design_file.DesignError(f"unknown cell {cell}")
        path = out_dir / f"{cell}.sch"
        path.write_text(render(design, cell))
        written.append(path)
    return written


def differing(committed_dir, built_dir, cells=SHEETS):
    """The sheets whose committed copy is not the one the build rendered."""
    committed_dir, built_dir = Path(committed_dir), Path(built_dir)
    missing = [str(folder / f"{cell}.sch") for folder in (committed_dir, built_dir) for cell in cells
               if not (folder / f"{cell}.sch").is_file()]
    if missing:
        raise SchematicError(f"missing sheets: {', '.join(missing)}")
    return [cell for cell in cells
            if (committed_dir / f"{cell}.sch").read_bytes() != (built_dir / f"{cell}.sch").read_bytes()]
