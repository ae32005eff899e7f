import klayout.db as db
import pytest

from fosrail import design, isolation, schematic
from conftest import DESIGN, ROOT, design_text, need

CASES = ROOT / "tests" / "cases"
CLAMP_GDS = ROOT / "build" / "gds" / "stnmos_clamp.gds"
BENCHES = ROOT / "build" / "benches"
GRID_UM = 0.005


@pytest.fixture(scope="module")
def size():
    return isolation.isolbox_size(design.load(DESIGN))


def ring_box(path):
    """Width and height in um of the merged NWell shape that holds a hole: the n-well ring."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; make gds builds it")
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(31, 0)
    if index is None:
        raise ValueError(f"{path} has no NWell")
    nwell = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    rings = [polygon for polygon in nwell.each() if polygon.holes() > 0]
    if len(rings) != 1:
        raise ValueError(f"{path} has {len(rings)} NWell rings, not one")
    box = rings[0].bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu


# the size against the drawn ring

def test_isolbox_is_the_outer_box_of_the_drawn_ring(size):
    drawn = ring_box(CLAMP_GDS)
    assert size == pytest.approx(drawn, abs=GRID_UM), f"isolbox {size}, ring in {CLAMP_GDS} {drawn}"


def test_ring_reader_fails_on_a_missing_gds(tmp_path):
    with pytest.raises(FileNotFoundError):
        ring_box(tmp_path / "absent.gds")


def test_ring_reader_fails_on_a_well_without_a_hole(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("stnmos_clamp").shapes(layout.layer(31, 0)).insert(db.Box(0, 0, 75500, 21000))
    path = tmp_path / "solid.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match="0 NWell rings"):
        ring_box(path)


def test_size_follows_the_design_file(tmp_path):
    path = tmp_path / "design.toml"
    text = design_text().replace("fingers = 20", "fingers = 16").replace("w_um = 300", "w_um = 240")
    path.write_text(text)
    narrower = design.load(path)
    w, l = isolation.isolbox_size(narrower)
    assert (w, l) == (pytest.approx(75.5 - 2 * 6.92), 21.0), "two groups of 6.92 um fewer, fingers still 15 um"
    assert f"w={w:g}u" in schematic.render(narrower, "standby")


def test_unequal_stack_is_refused(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(design_text(**{"w_um = 300": "w_um = 240"}))
    with pytest.raises(design.DesignError, match="equal sizes"):
        isolation.isolbox_size(design.load(path))


# every bench deck that holds the clamp

def test_every_bench_deck_ties_an_isolbox_to_the_clamp(size):
    decks = sorted(BENCHES.glob("*.spice"))
    assert decks, f"no bench deck in {BENCHES}; make benches writes them"
    clamps = {deck.name: isolation.check_bench(deck.read_text(), size) for deck in decks}
    assert clamps["standby.spice"] == 1


def test_clamp_cell_with_its_isolbox_passes(size):
    assert isolation.check_bench((CASES / "bench_clamp_with_isolbox.spice").read_text(), size) == 1


@pytest.mark.parametrize("case, message", [
    ("bench_without_isolbox", "0 isolbox on x1's TRIG, VDDH and VSS"),
    ("bench_isolbox_wrong_net", "the deck has XDiso on x1.trig vddl 0"),
    ("bench_isolbox_wrong_size", "75.505 by 21 um"),
])
def test_check_fails(size, case, message):
    with pytest.raises(isolation.IsolationError, match=message):
        isolation.check_bench((CASES / f"{case}.spice").read_text(), size)


def test_check_fails_on_an_open_subcircuit(size):
    text = (CASES / "bench_without_isolbox.spice").read_text().replace(".ends\n", "")
    with pytest.raises(isolation.IsolationError, match="open"):
        isolation.check_bench(text, size)


# the isolbox alone at the first cut's ring

def test_first_cut_ring_alone(tmp_path):
    need("ngspice")
    cold = isolation.alone((75.5, 21.0), tmp_path / "cold", temp=27, vddh=3.3)
    hot = isolation.alone((75.5, 21.0), tmp_path / "hot", temp=125, vddh=3.6)
    assert cold["c_well_pf"] == pytest.approx(0.79, rel=0.02)
    assert hot["i_sub_na"] == pytest.approx(1.7, rel=0.05)

    # at 27 C ngspice's default gmin across the ten junctions is all that flows
    default = isolation.alone((75.5, 21.0), tmp_path / "default", temp=27, vddh=3.3, gmin=1e-12)
    assert default["i_vddh_na"] == pytest.approx(10 * 1e-12 * 3.3 * 1e9, rel=0.05)
    assert cold["i_vddh_na"] < 1e-4
