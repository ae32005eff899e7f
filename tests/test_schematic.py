import re
import subprocess

import pytest

from fosrail import schematic
from conftest import DESIGN, ROOT, kit_environment, need

# the plan's device table: drain, gate, source, bulk; resistors and capacitors: both ends
CONNECTIONS = {
    "esd_detector": {
        "Mp1": ("sg13_hv_pmos", "mid_p rc VDDH VDDH"),
        "Mp2": ("sg13_hv_pmos", "TRIG gl mid_p VDDH"),
        "Mn1": ("sg13_lv_nmos", "TRIG gl VSS VSS"),
        "Mn2": ("sg13_hv_nmos", "gl TRIG VSS VSS"),
        "R1": ("rhigh", "VDDH rc VSS"),
        "C": ("cap_cmim", "rc VSS"),
        "R2": ("rppd", "VDDL gl VSS"),
        "R3": ("rhigh", "gl VSS VSS"),
        "Cgl": ("cap_cmim", "gl VSS"),
    },
    "stnmos_clamp": {
        "Mtop": ("sg13_hv_nmos", "VDDH gtop mid_n TRIG"),
        "Mbot": ("sg13_hv_nmos", "mid_n VSS VSS TRIG"),
        "Rg": ("rppd", "VDDL gtop VSS"),
    },
}
PORTS = {"esd_detector": "VDDH VDDL VSS TRIG", "stnmos_clamp": "VDDH VDDL VSS TRIG", "rail_clamp": "VDDH VDDL VSS"}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Renders the schematics and netlists them with xschem, as the build does."""
    need("xschem")
    tmp = tmp_path_factory.mktemp("schematic")
    env = kit_environment(tmp)
    sheets = tmp / "xschem"
    schematic.write(DESIGN, sheets)
    for symbol in ("esd_detector.sym", "stnmos_clamp.sym"):
        (sheets / symbol).write_text((ROOT / "xschem" / symbol).read_text())
    texts = {}
    for cell in schematic.CELLS:
        subprocess.run(
            ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
             "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", str(tmp), "-N", f"{cell}.spice",
             str(sheets / f"{cell}.sch")],
            cwd=tmp, env=env, check=True, capture_output=True, timeout=120)
        texts[cell] = (tmp / f"{cell}.spice").read_text()
    return texts


def subcircuit(text, cell):
    match = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    assert match, f"no .subckt {cell}"
    return match.group(1).split(), [line.split() for line in match.group(2).splitlines()
                                    if line and line[0] in "Xx"]


def test_committed_schematics_are_the_rendered_ones():
    loaded = schematic.design_file.load(DESIGN)
    for cell in schematic.SHEETS:
        committed = (ROOT / "xschem" / f"{cell}.sch").read_text()
        assert committed == schematic.render(loaded, cell), f"xschem/{cell}.sch is stale: run make schematic"


@pytest.mark.parametrize("cell", ["esd_detector", "stnmos_clamp"])
def test_devices_follow_the_plan(netlists, cell):
    ports, lines = subcircuit(netlists[cell], cell)
    assert ports == PORTS[cell].split()
    found = {}
    for fields in lines:
        name = fields[0][1:]
        model_index = next(i for i, field in enumerate(fields) if field in
                           ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_nmos", "rppd", "rhigh", "cap_cmim"))
        found[name] = (fields[model_index], " ".join(fields[1:model_index]))
    assert found == CONNECTIONS[cell]


def test_sizes_come_from_the_design_file(netlists):
    _, lines = subcircuit(netlists["stnmos_clamp"], "stnmos_clamp")
    mtop = next(fields for fields in lines if fields[0] == "XMtop")
    assert "w=300u" in mtop and "l=0.45u" in mtop and "ng=20" in mtop


def test_block_joins_the_two_cells_at_trig(netlists):
    ports, lines = subcircuit(netlists["rail_clamp"], "rail_clamp")
    assert ports == PORTS["rail_clamp"].split()
    assert sorted(" ".join(fields) for fields in lines) == [
        "xclamp VDDH VDDL VSS TRIG stnmos_clamp", "xdet VDDH VDDL VSS TRIG esd_detector"]


@pytest.mark.parametrize("cell", ["esd_detector", "stnmos_clamp"])
def test_symbol_pins_are_the_subcircuit_ports(netlists, cell):
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=", (ROOT / "xschem" / f"{cell}.sym").read_text(), re.M)
    ports, _ = subcircuit(netlists[cell], cell)
    assert pins == ports


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(schematic.design_file.DesignError, match="unknown cell"):
        schematic.write(DESIGN, tmp_path, ["esd_clamp"])


def test_missing_design_fails(tmp_path):
    with pytest.raises(schematic.design_file.DesignError, match="not found"):
        schematic.write(tmp_path / "absent.toml", tmp_path)
