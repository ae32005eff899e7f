import importlib.util
import subprocess
import sys

import klayout.db as db
import pytest

from fosrail import layout_check
from conftest import ROOT, build_layout, kit_environment

spec = importlib.util.spec_from_file_location("layout_cases", ROOT / "tests" / "cases" / "layout_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

STEP = cases.GRID


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """The three cells drawn from the design file, with the kit's draw of their PCells."""
    folder = tmp_path_factory.mktemp("cells")
    drawn = {}
    for cell in layout_check.PARTS:
        result, gds = build_layout(folder, kit_environment(folder), cell=cell)
        assert result.returncode == 0, result.stderr
        kit = folder / f"{cell}_kit"
        kit.mkdir()
        drawn[cell] = (gds, layout_check.reference(gds, kit))
    return drawn


def changed(cells, tmp_path, cell, change, **params):
    """Problems of a copy of the cell with one change, checked against the kit's draw of the original's PCells,
    which the change leaves alone."""
    gds, kit = cells[cell]
    copy = cases.draw(gds, tmp_path / f"{change}.gds", change, **params)
    problems, _ = layout_check.check(cell, copy, drawn=kit)
    return problems


def one_problem(problems, words):
    assert len(problems) >= 1, "the change passed"
    assert any(words in problem for problem in problems), problems


@pytest.mark.parametrize("cell", sorted(layout_check.PARTS))
def test_every_cell_passes(cells, cell):
    passed, lines = layout_check.report(cell, cells[cell][0])
    assert passed, lines


def test_summary_counts_what_was_checked(cells):
    _, summary = layout_check.check("rail_clamp", cells["rail_clamp"][0], drawn=cells["rail_clamp"][1])
    assert summary["rings"] == 4
    assert summary["taps"] == summary["groups"] + 1
    assert summary["kit cells"] == 10


# rings

@pytest.mark.parametrize("cell,kind,layer,words", [
    ("stnmos_clamp", "p+", "Activ", "nMOS gates lie in no closed p+ ring on VSS"),
    ("stnmos_clamp", "n+", "Activ", "gates of the isolated p-well lie in no closed n+ ring on VDDH"),
    ("stnmos_clamp", "p+", "pSD", "the p+ ring has Activ without pSD"),
    ("stnmos_clamp", "p+", "Metal1", "the p+ ring has Activ without Metal1 over it"),
    ("esd_detector", "p+", "Activ", "nMOS gates lie in no closed p+ ring on VSS"),
    ("esd_detector", "n+", "Activ", "pMOS gates lie in no closed n+ ring on VDDH"),
    ("esd_detector", "n+", "Metal1", "the n+ ring has Activ without Metal1 over it"),
])
def test_a_gap_of_one_grid_step_fails(cells, tmp_path, cell, kind, layer, words):
    one_problem(changed(cells, tmp_path, cell, "ring_slit", kind=kind, layer=layer), words)


@pytest.mark.parametrize("cell,kind", [("stnmos_clamp", "p+"), ("stnmos_clamp", "n+"), ("esd_detector", "n+")])
def test_a_ring_narrower_by_one_step_fails(cells, tmp_path, cell, kind):
    problems = changed(cells, tmp_path, cell, "ring_narrowed", kind=kind)
    one_problem(problems, f"the {kind} ring is narrower than {layout_check.RING_WIDTH} um")


@pytest.mark.parametrize("cell,kind,words", [
    ("stnmos_clamp", "p+", "40 nMOS gates lie in no closed p+ ring"),
    ("stnmos_clamp", "n+", "40 gates of the isolated p-well lie in no closed n+ ring"),
    ("esd_detector", "p+", "4 nMOS gates lie in no closed p+ ring"),
    ("esd_detector", "n+", "pMOS gates lie in no closed n+ ring"),
    ("rail_clamp", "p+", "nMOS gates lie in no closed p+ ring"),
])
def test_a_ring_missing_whole_fails(cells, tmp_path, cell, kind, words):
    if cell == "rail_clamp":
        # the block's rings are its cells'; remove the detector's p+ ring inside the detector's cell
        gds, kit = cells[cell]
        layout = db.Layout()
        layout.read(str(gds))
        cases.ring_missing(layout, layout.cell("esd_detector"), kind)
        copy = tmp_path / "block.gds"
        layout.write(str(copy))
        problems, _ = layout_check.check(cell, copy, drawn=kit)
    else:
        problems = changed(cells, tmp_path, cell, "ring_missing", kind=kind)
    one_problem(problems, words)


@pytest.mark.parametrize("at", ["start", "end"])
def test_a_side_without_contacts_just_past_the_limit_fails(cells, tmp_path, at):
    limit = layout_check.CONTACT_GAP
    assert changed(cells, tmp_path, "stnmos_clamp", "ring_contact_gap", kind="p+", gap=limit, at=at) == []
    problems = changed(cells, tmp_path, "stnmos_clamp", "ring_contact_gap", kind="p+", gap=limit + STEP, at=at)
    one_problem(problems, f"the bottom side of the p+ ring has {limit + STEP:g} um without a contact")


def test_an_n_ring_with_psd_fails(cells, tmp_path):
    one_problem(changed(cells, tmp_path, "esd_detector", "ring_implant"),
                "the n+ ring has pSD over its Activ")


def test_an_n_ring_partly_out_of_its_nwell_fails(cells, tmp_path):
    one_problem(changed(cells, tmp_path, "esd_detector", "nwell_short"), "the n+ ring has Activ outside NWell")


def test_a_ring_off_its_supply_fails(cells, tmp_path):
    one_problem(changed(cells, tmp_path, "esd_detector", "ring_unhooked"), "the p+ ring is not on VSS")


def test_a_missing_supply_label_fails(cells, tmp_path):
    one_problem(changed(cells, tmp_path, "stnmos_clamp", "label_missing", label="VSS"), "no label VSS on metal")


# the clamp

@pytest.mark.parametrize("side", ["left", "right"])
def test_salblock_short_by_one_step_fails(cells, tmp_path, side):
    problems = changed(cells, tmp_path, "stnmos_clamp", "salblock_short", side=side)
    short = layout_check.BALLAST - STEP
    one_problem(problems, f"the drain's {side} side has {short:g} um of SalBlock")
    assert len(problems) == 1


@pytest.mark.parametrize("side,dx", [("left", 1), ("right", -1)])
def test_a_trigger_tap_just_past_its_reach_fails(cells, tmp_path, side, dx):
    layout = db.Layout()
    layout.read(str(cells["stnmos_clamp"][0]))
    gap = cases.tap_gaps(layout, layout.top_cell(), 3)[0 if side == "left" else 1]
    # moving the tap right widens its gap to the group on its left, moving it left the one on its right
    at_limit = dx * (layout_check.TAP_REACH - gap)
    assert changed(cells, tmp_path, "stnmos_clamp", "tap_moved", dx=at_limit) == []
    problems = changed(cells, tmp_path, "stnmos_clamp", "tap_moved", dx=at_limit + dx * STEP)
    opposite = "right" if side == "left" else "left"
    one_problem(problems, f"no trigger tap along the whole {opposite} side of the group of fingers within")


def test_nbulay_just_short_of_its_reach_into_the_ring_fails(cells, tmp_path):
    reach = layout_check.NBULAY_INTO_RING
    assert changed(cells, tmp_path, "stnmos_clamp", "nbulay_short", reach=reach) == []
    one_problem(changed(cells, tmp_path, "stnmos_clamp", "nbulay_short", reach=reach - STEP),
                f"nBuLay reaches less than {reach} um into the n-well ring")
    one_problem(changed(cells, tmp_path, "stnmos_clamp", "nbulay_short", reach=-STEP),
                "nBuLay leaves part of the isolated p-well's hole open")


@pytest.mark.parametrize("cell,layer", [("stnmos_clamp", "nBuLay"), ("stnmos_clamp", "SalBlock"),
                                        ("esd_detector", "Vmim")])
def test_a_missing_layer_fails(cells, tmp_path, cell, layer):
    one_problem(changed(cells, tmp_path, cell, "layer_missing", layer=layer), "the layout has no shape on the layer")


# the detector and the kit's PCells

def test_a_vmim_one_step_off_its_plate_fails(cells, tmp_path):
    gds, _ = cells["esd_detector"]
    copy = cases.draw(gds, tmp_path / "plate.gds", "top_plate_short")
    problems, _ = layout_check.check("esd_detector", copy)
    one_problem(problems, "Vmim lie off TopMetal1")
    one_problem(problems, "kit cell cmim$1 (cmim) differs from the kit's draw of its parameters")


def test_a_shape_deleted_inside_a_kit_cell_fails(cells, tmp_path):
    gds, _ = cells["esd_detector"]
    copy = cases.draw(gds, tmp_path / "deleted.gds", "pcell_shape_deleted", pcell="rhigh", layer="nSD")
    problems, _ = layout_check.check("esd_detector", copy)
    one_problem(problems, "(rhigh) differs from the kit's draw of its parameters")
    assert "nSD" in " ".join(problems) or "layer 7/0" in " ".join(problems)


def test_a_kit_cell_made_plain_shapes_fails(cells, tmp_path):
    gds, _ = cells["esd_detector"]
    copy = cases.draw(gds, tmp_path / "static.gds", "pcell_made_static", pcell="rhigh")
    problems, _ = layout_check.check("esd_detector", copy)
    one_problem(problems, "is neither a kit PCell with its parameters nor a cell of the library")


def test_the_reference_refuses_a_reader_without_the_kit_library(cells, tmp_path):
    gds, _ = cells["esd_detector"]
    result = subprocess.run(["klayout", "-b", "-r", str(ROOT / "fosrail" / "pcell_reference.py"), "-rd",
                             f"src={gds}", "-rd", f"dst={tmp_path / 'out.gds'}"], capture_output=True, text=True,
                            timeout=300)
    assert result.returncode != 0 and "library SG13_dev is not loaded" in result.stderr
    assert not (tmp_path / "out.gds").exists()


# files

def test_a_missing_file_fails(tmp_path):
    with pytest.raises(layout_check.LayoutCheckError, match="no layout"):
        layout_check.check("stnmos_clamp", tmp_path / "absent.gds")


@pytest.mark.parametrize("content", [b"this is no layout\n", b"\x00\x06\x00\x02\x00\x05garbage"])
def test_a_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(layout_check.LayoutCheckError, match="cannot read"):
        layout_check.check("stnmos_clamp", path)


def test_a_file_cut_short_fails(cells, tmp_path):
    data = cells["esd_detector"][0].read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(layout_check.LayoutCheckError, match="cannot read"):
        layout_check.check("esd_detector", path)


def test_a_missing_cell_fails(cells):
    with pytest.raises(layout_check.LayoutCheckError, match="has no cell stnmos_clamp"):
        layout_check.check("stnmos_clamp", cells["esd_detector"][0])


def test_an_unknown_cell_fails(cells):
    with pytest.raises(layout_check.LayoutCheckError, match="no layout check for cell esd_clamp"):
        layout_check.check("esd_clamp", cells["esd_detector"][0])


def test_the_command_fails_on_a_problem_and_passes_a_clean_cell(cells, tmp_path):
    gds, _ = cells["stnmos_clamp"]
    copy = cases.draw(gds, tmp_path / "open.gds", "ring_slit", kind="p+", layer="Activ")
    for path, code, words in ((gds, 0, "layout check passed"), (copy, 1, "layout check failed")):
        result = subprocess.run([sys.executable, "-m", "fosrail.cli", "layout-check", "stnmos_clamp", str(path)],
                                cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert result.returncode == code and words in result.stdout + result.stderr, result.stderr


# the longest stretch, in both orders

@pytest.mark.parametrize("covers,gap", [
    ([(0, 10), (40, 50), (55, 100)], 30),
    ([(0, 10), (15, 25), (55, 100)], 30),
    ([(20, 30), (40, 100)], 20),
    ([(0, 60), (70, 80)], 20),
    ([], 100),
])
def test_longest_gap(covers, gap):
    assert layout_check.longest_gap((0, 100), covers) == gap
    assert layout_check.longest_gap((0, 100), list(reversed(covers))) == gap


@pytest.mark.parametrize("blocks,length", [
    ([(10, 70), (80, 90)], 60),
    ([(10, 20), (30, 90)], 60),
    ([(0, 100)], 100),
    ([], 0),
])
def test_ballast_takes_the_longest_blocked_stretch_across_the_whole_finger(blocks, length):
    zone = db.Box(0, 0, 100, 50)
    for order in (blocks, list(reversed(blocks))):
        salblock = db.Region([db.Box(left, -10, right, 60) for left, right in order])
        shapes = layout_check.Geometry("case", db.Layout(), {"SalBlock": salblock})
        assert layout_check.ballast(shapes, zone) == length
    short = db.Region([db.Box(10, 1, 70, 60)])
    assert layout_check.ballast(layout_check.Geometry("case", db.Layout(), {"SalBlock": short}), zone) == 0
