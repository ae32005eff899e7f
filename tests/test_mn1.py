"""Mn1's width under the bounce: the choice from the figures, the reading of a run, and real runs at ss_hot."""

import math
from pathlib import Path

import pytest

from fosrail import design, isolation, mn1, spice
from conftest import DESIGN, ROOT, need

RUNS = ROOT / "build" / "tests" / "mn1"
FINGER_W_UM = 5.0

# rise in mV at 1 to 4 fingers
FIGURES = {"tt": [40.0, 20.0, 13.0, 10.0], "ss_hot": [65.0, 31.0, 21.0, 15.0], "ff_cold": [29.0, 14.0, 9.0, 7.0]}


def sweeps(table, order=None):
    names = order or list(table)
    return [mn1.CornerSweep(name, 1.0, dict(enumerate(table[name], start=1)), 0.0) for name in names]


# the choice, on figures written here

@pytest.mark.parametrize("hold_mv", [6.99, 14.99])
def test_a_target_under_the_smallest_figure_raises(hold_mv):
    with pytest.raises(mn1.Mn1Error, match=r"at ss_hot: the best is 15 mV at 4 fingers"):
        mn1.pick(sweeps(FIGURES), hold_mv, FINGER_W_UM)


@pytest.mark.parametrize("order", [["tt", "ss_hot", "ff_cold"], ["ff_cold", "ss_hot", "tt"]])
@pytest.mark.parametrize("hold_mv, fingers, worst_mv", [(15.0, 4, 15.0), (21.0, 3, 21.0), (20.99, 4, 15.0),
                                                          (31.0, 2, 31.0), (100.0, 1, 65.0)])
def test_the_least_width_that_meets_at_every_corner(order, hold_mv, fingers, worst_mv):
    sizing = mn1.pick(sweeps(FIGURES, order), hold_mv, FINGER_W_UM)
    assert (sizing.fingers, sizing.worst_corner, sizing.worst_mv) == (fingers, "ss_hot", worst_mv)
    assert sizing.w_um == pytest.approx(fingers * FINGER_W_UM)


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_the_worst_corner_can_change_with_width(order):
    # a leads at 1 and 2 fingers, b at 3
    table = {"a": [50.0, 30.0, 10.0], "b": [40.0, 25.0, 20.0]}
    sizing = mn1.pick(sweeps(table, order), 22.0, FINGER_W_UM)
    assert (sizing.fingers, sizing.worst_corner, sizing.worst_mv) == (3, "b", 20.0)
    assert [item.corner for item in sizing.sweeps] == order


def test_corners_swept_over_other_widths_raise():
    other = [mn1.CornerSweep("tt", 1.0, {1: 20.0, 2: 10.0}, 0.0), mn1.CornerSweep("ss_hot", 1.0, {1: 20.0}, 0.0)]
    with pytest.raises(mn1.Mn1Error, match="other widths"):
        mn1.pick(other, 50.0, FINGER_W_UM)


def test_the_table_marks_the_choice():
    text = mn1.table(mn1.pick(sweeps(FIGURES), 21.0, FINGER_W_UM))
    marked = [line for line in text.splitlines() if line.endswith("<")]
    assert len(marked) == 1 and marked[0].split()[:2] == ["3", "15.00"]
    assert "worst ss_hot at 21.00 mV" in text


# the deck

def test_each_copy_has_its_own_trig_and_isolbox(listed):
    loaded = design.load(DESIGN)
    corner = listed["ss_hot"]
    text = mn1.deck(loaded, corner, FINGER_W_UM, (1, 2, 3))
    w, l = isolation.isolbox_size(loaded)
    lines = text.splitlines()
    for count in (1, 2, 3):
        assert f"XMn1_{count} trig_{count} gl 0 0 sg13_lv_nmos w={count * FINGER_W_UM:g}u l=0.13u ng={count}" in lines
        assert f"Xiso_{count} trig_{count} VDDH 0 isolbox w={w:g}u l={l:g}u" in lines
    gl = float(next(line for line in lines if line.startswith("Vgl ")).split()[3])
    assert gl == pytest.approx(1.08 * 48.3 / (4.2 + 48.3), rel=1e-6)
    assert "Vvddh VDDH 0 pwl(0 3 2n 3 3n 3.33)" in lines
    assert ".option gmin=1e-15" in lines and "set num_threads=1" in lines
    assert ".nodeset v(trig_1)=0 v(trig_2)=0 v(trig_3)=0" in lines


@pytest.mark.parametrize("width", [0.1, 0, -5.0, math.nan])
def test_a_finger_under_the_kit_minimum_raises(listed, width):
    with pytest.raises(mn1.Mn1Error, match="finger width"):
        mn1.deck(design.load(DESIGN), listed["tt"], width)


# reading a run, with ngspice's console written here

GOOD = {"trig_start_1": "9e-09", "trig_rest_1": "9e-09", "trig_peak_1": "6.47e-02 at= 3e-09",
        "trig_start_2": "4e-09", "trig_rest_2": "4e-09", "trig_peak_2": "3.10e-02 at= 2.9e-09"}


def console(**changes):
    values = {**GOOD, **changes}
    return "\n".join(f"{name:<20}=  {value}" for name, value in values.items() if value is not None) + "\n"


def fake_run(monkeypatch, output):
    def execute(deck, folder, timeout=60.0, name="deck.sp"):
        return spice.Run(Path(folder), Path(folder) / name, Path(folder) / spice.LOG, output)
    monkeypatch.setattr(spice, "execute", execute)


def test_a_good_console_reads(listed, monkeypatch):
    fake_run(monkeypatch, console())
    found = mn1.sweep_corner(design.load(DESIGN), listed["tt"], FINGER_W_UM, RUNS / "unused", (1, 2))
    assert found.rises_mv == pytest.approx({1: 64.7 - 9e-6, 2: 31.0 - 4e-6})


@pytest.mark.parametrize("changes, message", [
    ({"trig_peak_2": "3.10e-02e"}, "does not hold one number"),
    ({"trig_peak_2": "four"}, "does not hold one number"),
    ({"trig_peak_2": "nan"}, "not a finite number"),
    ({"trig_peak_2": None}, "did not print trig_peak_2"),
    ({"trig_rest_1": None, "trig_start_1": None}, "did not print trig_start_1, trig_rest_1"),
    ({"trig_start_1": "-1.05"}, "starts at -1050 mV"),
    ({"trig_rest_2": "2e-03"}, "reaches the edge at 2 mV"),
    ({"trig_peak_1": "-1e-06"}, "never rises"),
    ({"trig_peak_2": "7e-02"}, "not below"),
])
def test_a_garbled_missing_or_odd_figure_raises(listed, monkeypatch, changes, message):
    fake_run(monkeypatch, console(**changes))
    with pytest.raises(mn1.Mn1Error, match=message):
        mn1.sweep_corner(design.load(DESIGN), listed["tt"], FINGER_W_UM, RUNS / "unused", (1, 2))


def test_least_width_runs_every_corner_in_a_folder_of_its_own(listed, monkeypatch):
    folders = []

    def execute(deck, folder, timeout=60.0, name="deck.sp"):
        folders.append(Path(folder).name)
        return spice.Run(Path(folder), Path(folder) / name, Path(folder) / spice.LOG, console())
    monkeypatch.setattr(spice, "execute", execute)
    sizing = mn1.least_width(design.load(DESIGN), listed, 50.0, FINGER_W_UM, RUNS / "unused", (1, 2))
    assert sorted(folders) == sorted(listed)
    assert [item.corner for item in sizing.sweeps] == list(listed)
    assert sizing.fingers == 2 and sizing.worst_mv == pytest.approx(31.0, rel=1e-3)


def test_one_failed_corner_fails_the_sizing(listed, monkeypatch):
    def execute(deck, folder, timeout=60.0, name="deck.sp"):
        if Path(folder).name == "fs_hot":
            raise spice.SpiceError(f"ngspice failed on {folder}/{name} (exit code 1)")
        return spice.Run(Path(folder), Path(folder) / name, Path(folder) / spice.LOG, console())
    monkeypatch.setattr(spice, "execute", execute)
    with pytest.raises(mn1.Mn1Error, match="fs_hot: ngspice failed"):
        mn1.least_width(design.load(DESIGN), listed, 50.0, FINGER_W_UM, RUNS / "unused", (1, 2))


def test_a_silent_run_raises(listed, monkeypatch):
    fake_run(monkeypatch, "No. of Data Rows : 1026\n")
    with pytest.raises(mn1.Mn1Error, match="printed no figure"):
        mn1.sweep_corner(design.load(DESIGN), listed["tt"], FINGER_W_UM, RUNS / "unused", (1, 2))


# real runs at ss_hot

@pytest.fixture(scope="module")
def ss_hot_sweep(listed):
    need("ngspice")
    return mn1.sweep_corner(design.load(DESIGN), listed["ss_hot"], FINGER_W_UM, RUNS / "ss_hot")


def test_the_rise_falls_as_mn1_widens(ss_hot_sweep):
    rises = [ss_hot_sweep.rises_mv[count] for count in mn1.FINGERS]
    assert all(larger < smaller for smaller, larger in zip(rises, rises[1:]))
    # past the edge's time constant the rise goes as one over the width
    assert rises[11] / rises[23] == pytest.approx(2.0, rel=0.05)


def test_the_rise_matches_a_hand_calculation(listed, ss_hot_sweep):
    # Mn1's Vds / Id at 50 mV times the isolbox's 0.82 pF x 0.33 V/ns and the detector's 10 uA; the hand figure
    # ignores the well's charging time and the fall of its capacitance along the edge, and reads 4 % high
    sizing = mn1.pick([ss_hot_sweep], 50.0, FINGER_W_UM)
    check = mn1.hand_rise(design.load(DESIGN), listed["ss_hot"], sizing.fingers, FINGER_W_UM, 50.0,
                          RUNS / "hand")
    assert check.rise_mv / sizing.worst_mv == pytest.approx(1.0, abs=0.3)
