import pytest

from fosrail import views
from conftest import ROOT, netlist

CELLS = ("esd_detector", "stnmos_clamp", "rail_clamp")
PORTS = "VDDH VDDL VSS TRIG"
NETLIST = f"""** sch_path: probe.sch
.subckt probe {PORTS}
+ w=1u
R1 VDDH VSS 1k
.ends
"""


def symbol(pins, extra_lines=""):
    boxes = "".join(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={pin} dir=inout}}\n"
                    for y, pin in zip(range(-30, 100, 20), pins))
    return ("v {xschem version=3.4.7 file_version=1.2\n}\nG {}\n"
            "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
            f"V {{}}\nS {{}}\nE {{}}\nL 4 -60 -40 60 -40 {{}}\n{boxes}{extra_lines}")


@pytest.fixture
def probe(tmp_path):
    """Writes a symbol for the cell probe and returns its path and the netlist's."""
    spice = tmp_path / "probe.spice"
    spice.write_text(NETLIST)

    def write(text):
        sym = tmp_path / "probe.sym"
        if isinstance(text, bytes):
            sym.write_bytes(text)
        else:
            sym.write_text(text)
        return sym, spice
    return write


@pytest.mark.parametrize("cell", CELLS)
def test_committed_symbols_match_their_subcircuits(tmp_path, cell):
    spice = netlist(ROOT / "xschem" / f"{cell}.sch", tmp_path)
    views.check_pins(ROOT / "xschem" / f"{cell}.sym", spice)


def test_block_symbol_order():
    assert views.symbol_pins(ROOT / "xschem" / "rail_clamp.sym") == ["VDDH", "VDDL", "VSS"]


def test_matching_probe_passes(probe):
    assert views.check_pins(*probe(symbol(PORTS.split()))) == PORTS.split()


@pytest.mark.parametrize("pins, message", [
    ("VDDH VDDL VSS", "lacks the port TRIG"),
    ("VDDH VDDL VSS TRIG EN", "has the pin EN"),
    ("VDDH VSS VDDL TRIG", "orders its pins"),
])
def test_pin_mismatch_fails(probe, pins, message):
    with pytest.raises(views.ViewError, match=message):
        views.check_pins(*probe(symbol(pins.split())))


@pytest.mark.parametrize("text, message", [
    (symbol([]), "has no pins"),
    ("", "not an xschem file"),
    (symbol(PORTS.split()).replace("B 5 -82.5 -12.5", "B 5 -82.5 x"), "garbled pin line"),
    (symbol(PORTS.split()).replace("name=VSS ", ""), "lacks name="),
    (symbol(PORTS.split(), "B 5 -82.5 60 -77.5 65 {name=VSS\n"), "garbled pin line"),
    (symbol(["VDDH", "VDDL", "VSS", "VSS"]), "repeats the pin VSS"),
    (b"v {xschem version=3.4.7\n\xff\xfe\n", "cannot read symbol"),
])
def test_garbled_symbol_fails(probe, text, message):
    with pytest.raises(views.ViewError, match=message):
        views.check_pins(*probe(text))


def test_missing_symbol_fails(tmp_path):
    (tmp_path / "probe.spice").write_text(NETLIST)
    with pytest.raises(views.ViewError, match="not found"):
        views.check_pins(tmp_path / "probe.sym", tmp_path / "probe.spice")


def test_netlist_without_the_subcircuit_fails(probe):
    sym, spice = probe(symbol(PORTS.split()))
    spice.write_text(NETLIST.replace(".subckt probe", ".subckt probe_b"))
    with pytest.raises(views.ViewError, match="has no .subckt probe"):
        views.check_pins(sym, spice)


def test_unreadable_netlist_fails(probe):
    sym, spice = probe(symbol(PORTS.split()))
    spice.write_bytes(b".subckt probe \xff\xfe\n")
    with pytest.raises(views.ViewError, match="cannot read netlist"):
        views.check_pins(sym, spice)
