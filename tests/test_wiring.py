import pytest

from fosrail import cli, wiring
from conftest import KLAYOUT_PATH, ROOT, SIGNOFF_NETLISTS

CASES = ROOT / "tests" / "cases"
LADDER = CASES / "wiring_ladder.spice"
COUPLED = CASES / "wiring_couplings.spice"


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


def test_couplings_against_the_sum_of_the_pieces():
    found = wiring.couplings(COUPLED, "TRIG", "wiring_couplings")
    assert found == pytest.approx({"mid_p": 7e-15, "vss": 8e-15, "gl": 16e-18})
    assert wiring.couplings(COUPLED, "trig", "WIRING_COUPLINGS") == found


def test_couplings_from_the_other_net():
    assert wiring.couplings(COUPLED, "mid_p", "wiring_couplings") == pytest.approx({"trig": 7e-15})


def test_capacitor_within_one_net_does_not_count(tmp_path):
    path = variant(tmp_path, "Cw5 TRIG__n0 TRIG__t0 32e-15", "Cw5 TRIG__n0 TRIG 32e-15", COUPLED)
    assert "trig" not in wiring.couplings(path, "TRIG", "wiring_couplings")


def test_detector_pieces_and_the_schematic_netlist():
    found = wiring.couplings(CASES / "wiring_pieces.spice", "TRIG", "esd_detector")
    assert found == pytest.approx({"vddh": 1.5e-15, "mid_p": 5e-15, "gl": 4e-15, "vss": 8e-15})
    schematic = ROOT / "build" / "netlist" / "esd_detector.spice"
    assert schematic.is_file(), f"{schematic} is missing; `make` builds it before the tests"
    assert wiring.couplings(schematic, "TRIG", "esd_detector") == {}


def test_net_of_another_cell_only(tmp_path):
    path = variant(tmp_path, "C0 TRIG VDDH 1e-12", "C0 TRIG gtop 1e-12", CASES / "wiring_pieces.spice")
    assert wiring.couplings(path, "gtop", "stnmos_clamp") == pytest.approx({"trig": 1e-12})
    with pytest.raises(wiring.WiringError, match="esd_detector has no piece of gtop"):
        wiring.couplings(path, "gtop", "esd_detector")


def test_zero_capacitor_reads_and_a_negative_one_fails(tmp_path):
    path = variant(tmp_path, "Cw3 TRIG__n0 VSS 8e-15", "Cw3 TRIG__n0 VSS 0", COUPLED)
    assert wiring.couplings(path, "TRIG", "wiring_couplings")["vss"] == 0
    path = variant(tmp_path, "Cw3 TRIG__n0 VSS 8e-15", "Cw3 TRIG__n0 VSS -1e-18", COUPLED)
    with pytest.raises(wiring.WiringError, match="negative"):
        wiring.couplings(path, "TRIG", "wiring_couplings")


@pytest.mark.parametrize("value", ["8e-15x", "8e-", "inf", "f"])
def test_garbled_capacitance_fails(tmp_path, value):
    path = variant(tmp_path, "Cw3 TRIG__n0 VSS 8e-15", f"Cw3 TRIG__n0 VSS {value}", COUPLED)
    with pytest.raises(wiring.WiringError, match="not a number"):
        wiring.couplings(path, "TRIG", "wiring_couplings")


def test_garbled_capacitance_on_a_net_not_asked_for_fails():
    with pytest.raises(wiring.WiringError, match="not a number"):
        wiring.couplings(CASES / "wiring_garbled.spice", "VDDH", "esd_detector")


@pytest.mark.parametrize("old, new", [
    ("Cw3 TRIG__n0 VSS 8e-15", "Cw3 TRIG__n0 VSS"),
    ("Cw3 TRIG__n0 VSS 8e-15", "Cw3 TRIG__n0 VSS 8e-15 m=2"),
    ("+ trig__t0 2e-15", "+ trig__t0"),
])
def test_capacitor_line_that_cannot_be_read_fails(tmp_path, old, new):
    with pytest.raises(wiring.WiringError, match="cannot read capacitor"):
        wiring.couplings(variant(tmp_path, old, new, COUPLED), "TRIG", "wiring_couplings")


def test_missing_net_subcircuit_or_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="has no piece of gtop"):
        wiring.couplings(COUPLED, "gtop", "wiring_couplings")
    with pytest.raises(wiring.WiringError, match="no subcircuit esd_detector"):
        wiring.couplings(COUPLED, "TRIG", "esd_detector")
    with pytest.raises(wiring.WiringError, match="not found"):
        wiring.couplings(tmp_path / "absent.spice", "TRIG", "wiring_couplings")


def test_coupling_report_has_a_row_per_net_and_the_total():
    table = wiring.coupling_report(COUPLED, "TRIG", ["mid_p", "gl", "VDDL", "VSS", "rc"], "wiring_couplings")
    assert table.splitlines()[2:] == ["| TRIG | mid_p | 7.000 |", "| TRIG | gl | 0.016 |", "| TRIG | VDDL | 0.000 |",
                                      "| TRIG | VSS | 8.000 |", "| TRIG | rc | 0.000 |",
                                      "| TRIG | every net | 15.016 |"]


@pytest.mark.parametrize("net, others, message", [
    ("TRIG", [], "name a net"),
    ("TRIG", [""], "name a net"),
    ("TRIG", ["mid_p", ""], "name a net"),
    ("", ["mid_p"], "name a net"),
    ("TRIG", ["mid_p", "trig"], "trig is TRIG itself"),
    ("TRIG", ["mid_p", "gtop"], "has no piece of gtop"),
    ("gtop", ["mid_p"], "has no piece of gtop"),
])
def test_coupling_report_refuses(net, others, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.coupling_report(COUPLED, net, others, "wiring_couplings")


def test_command_appends_the_coupling_table(tmp_path):
    out = tmp_path / "wiring_couplings.md"
    assert cli.main(["wiring", str(COUPLED), "--net", "TRIG:d", "--couple", "TRIG:mid_p,VSS",
                     "--out", str(out)]) == 0
    resistance, capacitance = out.read_text().split("\n\n")
    assert "| TRIG | d | 1 | 3.100 | 3.100 | X0.d | X0.d |" in resistance
    assert capacitance.splitlines()[2:] == ["| TRIG | mid_p | 7.000 |", "| TRIG | VSS | 8.000 |",
                                            "| TRIG | every net | 15.016 |"]


@pytest.mark.parametrize("extra", [["--couple", "TRIG"], ["--couple", "TRIG:mid_p,,VSS"], ["--couple", "TRIG:gtop"],
                                   ["--couple", "TRIG:mid_p", "--cell", "esd_detector"]])
def test_command_with_a_coupling_it_cannot_give_fails(tmp_path, capsys, extra):
    out = tmp_path / "wiring_couplings.md"
    assert cli.main(["wiring", str(COUPLED), "--net", "TRIG:d", *extra, "--out", str(out)]) == 1
    assert capsys.readouterr().err.startswith("fosrail: ")
    assert not out.exists()


# the hand count of a plate capacitance

KIT_ROOT = KLAYOUT_PATH.parents[1]


def draw_pair(path, label="A", plate=(-5, 10, 40, 40)):
    """Metal4 10 by 20 um labelled A and another unlabelled, with Metal5 over the upper half of the first and
    over the second."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    metal4, metal5, text = (layout.layer(*spec) for spec in ((50, 0), (67, 0), (50, 25)))
    top.shapes(metal4).insert(db.DBox(0, 0, 10, 20))
    top.shapes(metal4).insert(db.DBox(20, 0, 30, 20))
    top.shapes(metal5).insert(db.DBox(*plate))
    if label:
        top.shapes(text).insert(db.DText(label, db.DTrans(db.DVector(5, 5))))
    layout.write(str(path))
    return path


def test_overlap_counts_only_the_labelled_net(tmp_path):
    area, edge = wiring.overlap_um2(draw_pair(tmp_path / "pair.gds"), "A", "Metal4", "Metal5")
    assert area == pytest.approx(100.0)
    assert edge == pytest.approx(40.0)


def test_plate_count_against_a_hand_calculation(tmp_path):
    # 100 um2 at 67.225 + 8.948 aF/um2 and 40 um of edge at 41.956 + 29.083 aF/um, Magic's nominal rules
    # for Metal4 under Metal5
    farads = wiring.plate_count(draw_pair(tmp_path / "pair.gds"), "A", "Metal4", "Metal5", KIT_ROOT)
    assert farads == pytest.approx(100 * 76.173e-18 + 40 * 71.039e-18, rel=1e-6)


def test_missing_label_layout_or_rule_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no Metal4 label A"):
        wiring.overlap_um2(draw_pair(tmp_path / "bare.gds", label=None), "A", "Metal4", "Metal5")
    with pytest.raises(wiring.WiringError, match="not found"):
        wiring.overlap_um2(tmp_path / "none.gds", "A", "Metal4", "Metal5")
    with pytest.raises(wiring.WiringError, match="has no Metal3"):
        wiring.plate_count(draw_pair(tmp_path / "pair.gds"), "A", "Metal4", "Metal3", KIT_ROOT)
    with pytest.raises(wiring.WiringError, match="no Metal5 lies over A's Metal4"):
        wiring.plate_count(draw_pair(tmp_path / "apart.gds", plate=(15, 0, 40, 40)), "A", "Metal4", "Metal5",
                           KIT_ROOT)
    rules = tmp_path / "kit" / wiring.MAGIC_EXTRACT
    rules.parent.mkdir(parents=True)
    rules.write_text(" defaultoverlap     allm5 metal5 allm4 metal4 67.225\n")
    with pytest.raises(wiring.WiringError, match="no rule defaultareacap allm4 metal4"):
        wiring.plate_capacitance(tmp_path / "kit", "Metal5", "Metal4")
    with pytest.raises(wiring.WiringError, match="no extraction rules"):
        wiring.plate_capacitance(tmp_path / "nokit", "Metal5", "Metal4")


def test_vddh_under_the_vss_plate_against_the_rc_netlist():
    """The detector's VDDH, whose Metal4 strap and legs lie wholly under the VSS plate, against the capacitance
    between VDDH and VSS in the netlist that sign-off extracted; fails, never skips, until sign-off has run."""
    gds, netlist = ROOT / "build" / "gds" / "esd_detector.gds", SIGNOFF_NETLISTS / "esd_detector.spice"
    for path in (gds, netlist):
        if not path.is_file():
            pytest.fail(f"{path} is missing; make signoff writes it")
    hand = wiring.plate_count(gds, "VDDH", "Metal4", "Metal5", KIT_ROOT)
    extracted = wiring.couplings(netlist, "VDDH", "esd_detector")["vss"]
    assert extracted == pytest.approx(hand, rel=0.2)
