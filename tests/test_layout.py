import subprocess

import klayout.db as db
import pytest

from conftest import DESIGN, ROOT, design_text, kit_environment, need


def build(tmp_path, env, design=DESIGN, cell="stnmos_clamp"):
    need("klayout")
    out = tmp_path / f"{cell}.gds"
    result = subprocess.run(
        ["klayout", "-zz", "-r", str(ROOT / "layout" / "build.py"), "-rd", f"cell={cell}",
         "-rd", f"design={design}", "-rd", f"out={out}"],
        env=env, capture_output=True, text=True, timeout=300)
    return result, out


@pytest.fixture(scope="module")
def clamp(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("layout")
    result, out = build(tmp, kit_environment(tmp))
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    return layout


def region(layout, number, datatype):
    index = layout.find_layer(number, datatype)
    assert index is not None, f"no layer {number}/{datatype}"
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def texts(layout, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return set()
    return {shape.text_string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}


def test_ports_and_probes_are_labelled_on_metal(clamp):
    assert texts(clamp, 10, 25) == {"VDDH", "VDDL", "VSS", "TRIG", "gtop", "mid_n"}
    for net in ("VDDH", "VDDL", "VSS", "TRIG"):
        label = next(shape for shape in clamp.top_cell().shapes(clamp.find_layer(10, 25)).each()
                     if shape.is_text() and shape.text_string == net)
        point = label.text_trans.disp
        pins = region(clamp, 10, 2)
        assert pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, net


def test_both_substrate_markers_cover_the_same_region(clamp):
    digisub, digibnd = region(clamp, 60, 0), region(clamp, 16, 0)
    assert not digisub.is_empty()
    assert (digisub ^ digibnd).is_empty()


def test_every_gate_lies_inside_the_markers(clamp):
    gates = region(clamp, 1, 0) & region(clamp, 5, 0)
    assert gates.count() == 40
    assert (gates - region(clamp, 60, 0)).is_empty()


def test_guard_ring_lies_outside_the_markers_and_closes_round_them(clamp):
    marker = region(clamp, 60, 0)
    ring = (region(clamp, 1, 0) & region(clamp, 14, 0)).merged()
    guard = ring.interacting(marker.sized(1000)) - ring.inside(marker)
    assert guard.count() == 1
    assert (guard & marker).is_empty()
    assert marker.inside(guard.holes()).count() == 1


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
