import klayout.db as db
import pytest

from fosrail import design
from conftest import DESIGN, build_layout as build, design_text, kit_environment


def built(tmp_path_factory, cell):
    tmp = tmp_path_factory.mktemp(cell)
    result, out = build(tmp, kit_environment(tmp), cell=cell)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    return layout


@pytest.fixture(scope="module")
def clamp(tmp_path_factory):
    return built(tmp_path_factory, "stnmos_clamp")


@pytest.fixture(scope="module")
def detector(tmp_path_factory):
    return built(tmp_path_factory, "esd_detector")


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return built(tmp_path_factory, "rail_clamp")


def region(layout, number, datatype):
    index = layout.find_layer(number, datatype)
    assert index is not None, f"no layer {number}/{datatype}"
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def texts(layout, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return set()
    return {shape.text_string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}


def label_point(layout, metal, net):
    index = layout.find_layer(metal, 25)
    label = next(shape for shape in layout.top_cell().shapes(index).each()
                 if shape.is_text() and shape.text_string == net)
    point = label.text_trans.disp
    return db.Region(db.Box(point, point).enlarged(1, 1))


def test_ports_and_probes_are_labelled_on_metal(clamp):
    assert texts(clamp, 10, 25) == {"VDDL", "gtop"}
    assert texts(clamp, 30, 25) == {"TRIG", "mid_n"}
    assert texts(clamp, 50, 25) == {"VDDH", "VSS"}
    for metal, net in ((10, "VDDL"), (30, "TRIG"), (50, "VDDH"), (50, "VSS")):
        assert region(clamp, metal, 2).interacting(label_point(clamp, metal, net)).count() == 1, net


def test_supply_pins_run_along_the_whole_row(clamp):
    gates = region(clamp, 1, 0) & region(clamp, 5, 0)
    row = gates.bbox()
    for net in ("VDDH", "VSS"):
        pin = region(clamp, 50, 2).interacting(label_point(clamp, 50, net)).bbox()
        assert pin.left <= row.left and pin.right >= row.right, net


def test_no_substrate_marker_is_left(clamp):
    assert clamp.find_layer(60, 0) is None or region(clamp, 60, 0).is_empty()
    assert clamp.find_layer(16, 0) is None or region(clamp, 16, 0).is_empty()


def test_every_gate_lies_in_the_isolated_well(clamp):
    gates = region(clamp, 1, 0) & region(clamp, 5, 0)
    assert gates.count() == 40
    nwell = region(clamp, 31, 0)
    hole = nwell.holes() - nwell
    assert hole.count() == 1
    assert (gates - hole).is_empty()
    assert (hole - region(clamp, 32, 0)).is_empty(), "nBuLay must fill the n-well ring's hole"
    assert (region(clamp, 32, 0) - hole.sized(1000) - nwell).is_empty(), "nBuLay must end inside the ring"


def test_guard_ring_lies_outside_the_nwell_ring_and_closes_round_it(clamp):
    nwell = region(clamp, 31, 0)
    ring = (region(clamp, 1, 0) & region(clamp, 14, 0)).merged()
    guard = ring.outside(nwell.holes())
    assert guard.count() == 1
    assert (guard & nwell).is_empty()
    assert nwell.inside(guard.holes()).count() == 1
    # NBL.f: 0.5 um from nBuLay to unrelated p+ Activ
    assert guard.separation_check(region(clamp, 32, 0), 500).is_empty()


def test_detector_ports_and_probes_are_labelled_on_metal(detector):
    assert texts(detector, 10, 25) == {"VDDL"}
    assert texts(detector, 30, 25) == {"TRIG", "rc", "gl", "mid_p"}
    assert texts(detector, 50, 25) == {"VDDH", "VSS"}
    for metal, net in ((10, "VDDL"), (30, "TRIG"), (50, "VDDH"), (50, "VSS")):
        assert region(detector, metal, 2).interacting(label_point(detector, metal, net)).count() == 1, net
    for net in ("rc", "gl", "mid_p"):
        assert region(detector, 30, 0).interacting(label_point(detector, 30, net)).count() == 1, net


def test_detector_pmos_pair_shares_one_nwell(detector):
    gates = (region(detector, 1, 0) & region(detector, 5, 0)).merged()
    nwell = region(detector, 31, 0).merged()
    assert nwell.count() == 1
    mos = design.load(DESIGN).mos
    assert gates.inside(nwell).count() == mos["Mp1"].fingers + mos["Mp2"].fingers, "Mp1 and Mp2"
    assert gates.outside(nwell).count() == mos["Mn1"].fingers + mos["Mn2"].fingers, "Mn1 and Mn2"


def test_block_holds_one_of_each_cell_and_labels_only_its_ports(block):
    top = block.top_cell()
    assert top.name == "rail_clamp"
    children = sorted(block.cell(instance.cell_index).name for instance in top.each_inst())
    assert children == ["esd_detector", "stnmos_clamp"]
    labels = set().union(*(texts(block, metal, 25) for metal in (8, 10, 30, 50, 67)))
    assert labels == {"VDDH", "VDDL", "VSS"}


def test_detector_lands_on_the_clamps_straps_and_covers_the_clamp(block):
    cells = {block.cell(instance.cell_index).name: block.cell(instance.cell_index)
             for instance in block.top_cell().each_inst()}
    clamp, detector = cells["stnmos_clamp"], cells["esd_detector"]

    def region(cell, layer):
        return db.Region(cell.begin_shapes_rec(block.find_layer(layer, 0))).merged()

    straps = [shape.box for shape in clamp.shapes(block.find_layer(50, 2)).each()]
    assert len(straps) == 2
    metal4, via4 = region(detector, 50), region(detector, 66)
    for strap in straps:
        assert (db.Region(strap) - metal4).is_empty(), strap
    assert any(not (via4 & db.Region(strap)).is_empty() for strap in straps)
    outline = db.Region(clamp.bbox())
    assert (outline & region(detector, 67)).area() > 0.98 * outline.area()


def test_missing_design_fails(tmp_path, kit_env):
    result, out = build(tmp_path, kit_env, design=tmp_path / "absent.toml")
    assert result.returncode != 0 and "not found" in result.stderr
    assert not out.exists()


def test_unknown_kit_fails(tmp_path, kit_env):
    path = tmp_path / "design.toml"
    path.write_text(design_text(**{'kit = "ihp-sg13g2"': 'kit = "nokit"'}))
    result, _ = build(tmp_path, kit_env, design=path)
    assert result.returncode != 0 and "nokit" in result.stderr


def test_odd_finger_count_fails(tmp_path, kit_env):
    text = design_text(**{"fingers = 20": "fingers = 19"})
    text = text.replace("fingers = 20", "fingers = 19")
    path = tmp_path / "design.toml"
    path.write_text(text)
    result, _ = build(tmp_path, kit_env, design=path)
    assert result.returncode != 0 and "even number" in result.stderr


def test_unequal_stack_fails(tmp_path, kit_env):
    path = tmp_path / "design.toml"
    path.write_text(design_text(**{"w_um = 300": "w_um = 240"}))
    result, _ = build(tmp_path, kit_env, design=path)
    assert result.returncode != 0 and "equal sizes" in result.stderr


def test_unknown_cell_fails(tmp_path, kit_env):
    result, _ = build(tmp_path, kit_env, cell="esd_clamp")
    assert result.returncode != 0 and "esd_clamp" in result.stderr
