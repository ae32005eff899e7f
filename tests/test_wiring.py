import pytest

from fosrail import wiring
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
LADDER = CASES / "wiring_ladder.spice"


def variant(tmp_path, old, new, source=LADDER):
    text = source.read_text()
    assert old in text, old
    path = tmp_path / "variant.spice"
    path.write_text(text.replace(old, new))
    return path


def test_ladder_against_hand_calculation():
    result = wiring.spread(LADDER, "VDDH", "d")
    assert result.terminals == 2
    assert result.nearest_ohm == pytest.approx(0.5)
    assert result.farthest_ohm == pytest.approx(2.5)
    assert (result.nearest, result.farthest) == ("X0.d", "X1.d")


def test_fingers_listed_in_the_other_order(tmp_path):
    text = LADDER.read_text()
    first = "X0 VDDH__t0 G VSS B sg13_hv_nmos w=15u l=0.45u\n"
    second = "X1 VDDH__t1 G VSS B sg13_hv_nmos w=15u l=0.45u\n"
    path = tmp_path / "swapped.spice"
    path.write_text(text.replace(first + second, second + first))
    result = wiring.spread(path, "VDDH", "d")
    assert (result.nearest, result.nearest_ohm) == ("X0.d", pytest.approx(0.5))
    assert (result.farthest, result.farthest_ohm) == ("X1.d", pytest.approx(2.5))


def test_far_finger_made_nearest(tmp_path):
    path = variant(tmp_path, "Rw3 VDDH VDDH__t0 0.5", "Rw3 VDDH VDDH__t0 2.6")
    result = wiring.spread(path, "VDDH", "d")
    assert (result.nearest, result.nearest_ohm) == ("X1.d", pytest.approx(2.5))
    assert (result.farthest, result.farthest_ohm) == ("X0.d", pytest.approx(2.6))


def test_bridge_against_hand_calculation():
    result = wiring.spread(CASES / "wiring_bridge.spice", "VSS", "s")
    assert result.nearest_ohm == pytest.approx(1.4)
    assert result.farthest_ohm == pytest.approx(1.4)


def test_report_has_a_row_per_net():
    table = wiring.report(LADDER, [("VDDH", "d")])
    assert "| VDDH | d | 2 | 0.500 | 2.500 | X0.d | X1.d |" in table


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="not found"):
        wiring.spread(tmp_path / "absent.spice", "VDDH", "d")


def test_garbled_resistor_fails(tmp_path):
    path = variant(tmp_path, "VDDH__n2 1.0", "VDDH__n2 1.0x")
    with pytest.raises(wiring.WiringError, match="not a resistance"):
        wiring.spread(path, "VDDH", "d")


def test_cut_resistor_line_fails(tmp_path):
    path = variant(tmp_path, "Rw2 VDDH__n1 VDDH__n2 1.0", "Rw2 VDDH__n1")
    with pytest.raises(wiring.WiringError, match="cannot read"):
        wiring.spread(path, "VDDH", "d")


@pytest.mark.parametrize("old, new, message", [
    ("VDDH__n2 1.0", "VDDH__n2 0", "not positive"),
    ("Rw4 VDDH__n2 VDDH__t1 0.5", "Rw4 VDDH__n3 VDDH__t1 0.5", "VDDH__t1 not joined"),
    (".subckt ladder VDDH VSS G B", "* no subcircuit line", "no .subckt"),
])
def test_changed_ladder_fails(tmp_path, old, new, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.spread(variant(tmp_path, old, new), "VDDH", "d")


@pytest.mark.parametrize("net, pins, message", [
    ("VDDL", "d", "VDDL has no extracted resistor"),
    ("VDDH", "g", "no MOS g terminal"),
    ("VDDH", "q", "letters of dgsb"),
])
def test_request_the_ladder_cannot_answer_fails(net, pins, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.spread(LADDER, net, pins)


def test_netlist_without_resistance_fails(tmp_path):
    path = tmp_path / "c_only.spice"
    path.write_text(".subckt c_only VDDH VSS G B\nX0 VDDH G VSS B sg13_hv_nmos w=15u l=0.45u\n"
                    "Cw0 VDDH VSS 1e-15\n.ends c_only\n")
    with pytest.raises(wiring.WiringError, match="no extracted resistor"):
        wiring.spread(path, "VDDH", "d")


def test_net_whose_port_piece_is_missing_fails(tmp_path):
    path = variant(tmp_path, "Rw0 VDDH VDDH__n1 2.0\nRw1 VDDH VDDH__n1 2.0\nRw2 VDDH__n1",
                   "Rw0 VDDH__n0 VDDH__n1 2.0\nRw1 VDDH__n0 VDDH__n1 2.0\nRw2 VDDH__n1")
    text = path.read_text().replace("Rw3 VDDH VDDH__t0", "Rw3 VDDH__n0 VDDH__t0")
    path.write_text(text)
    with pytest.raises(wiring.WiringError, match="no piece of VDDH carries"):
        wiring.spread(path, "VDDH", "d")


def test_supply_spread_against_hand_count():
    """The clamp's built netlist against a count of squares along its supply straps.

    Every finger sees the same column, vias and diffusion, so the farthest finger differs from the
    nearest by the strap alone: Metal3 and Metal4 in parallel (88 mOhm/sq each in Magic's typical
    rules), one strap height wide, from the label to each drain column.
    """
    import klayout.db as db

    gds = ROOT / "build" / "gds" / "stnmos_clamp.gds"
    netlist = ROOT / "build" / "signoff" / "rail_clamp" / "netlists" / "stnmos_clamp.spice"
    for path in (gds, netlist):
        assert path.is_file(), f"{path} is missing; `make` builds it before the tests"

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    label = next(shape for shape in top.shapes(layout.find_layer(50, 25)).each()
                 if shape.is_text() and shape.text_string == "VDDH")
    label_x = label.text_trans.disp.x
    strap = db.Region(top.begin_shapes_rec(layout.find_layer(50, 2))).interacting(
        db.Region(db.Box(label.text_trans.disp, label.text_trans.disp).enlarged(1, 1))).bbox()
    row = (db.Region(top.begin_shapes_rec(layout.find_layer(1, 0)))
           & db.Region(top.begin_shapes_rec(layout.find_layer(5, 0)))).bbox()
    # the Via2 of one drain, closed up into one shape
    via2 = (db.Region(top.begin_shapes_rec(layout.find_layer(29, 0))) & db.Region(strap)).sized(150).merged()
    columns = sorted({box.center().x for box in (polygon.bbox() for polygon in via2.each())
                      if row.left < box.center().x < row.right})
    assert len(columns) == 10, "one column of Via2 a drain, ten drains"
    distances = sorted(abs(x - label_x) for x in columns)
    squares = (distances[-1] - distances[0]) / strap.height()
    hand = squares * 0.088 / 2

    result = wiring.spread(netlist, "VDDH", "ds")
    assert result.farthest_ohm - result.nearest_ohm == pytest.approx(hand, rel=0.3)
