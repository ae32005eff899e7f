import re

import pytest

from fosrail import design, spice
from conftest import DESIGN, ROOT, netlist

FIGURES = ("i_vddh_na", "i_vddl_na")
SUBCIRCUIT = re.compile(r"^\.subckt\b.*?^\.ends\b.*?$", re.M | re.S | re.I)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The standby deck as xschem writes it for the build."""
    folder = tmp_path_factory.mktemp("standby")
    return netlist(ROOT / "xschem" / "standby.sch", folder, top_is_subckt=False).read_text()


def statements(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_deck_holds_the_block_and_its_supplies(bench):
    top = statements(SUBCIRCUIT.sub("", bench))
    ground = ("0", "GND")
    instances = [fields for fields in top if fields[0].lower().startswith("x")]
    assert len(instances) == 1
    name, vddh, vddl, vss, cell = instances[0]
    assert (name, vddh, vddl, cell) == ("x1", "VDDH", "VDDL", "rail_clamp") and vss in ground

    sources = {fields[0]: fields[1:] for fields in top if fields[0].lower().startswith("v")}
    assert sources.keys() == {"Vvddh", "Vvddl"}
    assert sources["Vvddh"][0] == "VDDH" and sources["Vvddh"][1] in ground and sources["Vvddh"][2:] == ["{vdd}"]
    assert sources["Vvddl"][0] == "VDDL" and sources["Vvddl"][1] in ground and sources["Vvddl"][2:] == ["{vddl}"]


def test_deck_prints_each_figure_once_and_leaves_the_corner_out(bench):
    control = re.search(r"^\.control$(.*?)^\.endc$", bench, re.M | re.S)
    assert control and "op" in control.group(1).split()
    for figure in FIGURES:
        echoes = [line for line in bench.splitlines() if re.match(rf'echo "{figure} = \$&{figure}"$', line)]
        printed = [line for line in bench.splitlines()
                   if re.match(r"\.?(echo|print|meas)", line, re.I) and figure in line]
        assert len(echoes) == 1 and len(printed) == 1, figure
    for fields in statements(bench):
        assert fields[0].lower() not in (".lib", ".include", ".inc", ".temp", ".param"), fields


def test_standby_supply_currents_at_tt(bench, tmp_path):
    cells = netlist(ROOT / "xschem" / "rail_clamp.sch", tmp_path).read_text()
    title, body = bench.split("\n", 1)
    deck = "\n".join([title, *spice.corner_lines(), ".param vdd=3.3 vddl=1.2", ".temp 27", cells,
                      SUBCIRCUIT.sub("", body)])
    figures = spice.run(deck, tmp_path / "run", FIGURES)

    # the gl divider is the only DC path from VDDL; Rg only feeds a gate
    resistors = design.load(DESIGN).resistors
    expected_na = 1.2 / (resistors["R2"].ohms + resistors["R3"].ohms) * 1e9
    assert figures["i_vddl_na"] == pytest.approx(expected_na, rel=0.03)
    assert 0 <= figures["i_vddh_na"] < 200
