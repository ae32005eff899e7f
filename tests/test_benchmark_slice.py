import importlib.util
import math

import pytest

from fosrail import design
from conftest import LIMITS, ROOT

FIRST_CUT = ROOT / "tests" / "cases" / "first_cut.toml"

# the first cut's detector as xschem netlists it
NETLIST = """** sch_path: build/xschem/esd_detector.sch
.subckt esd_detector VDDH VDDL VSS TRIG
*.PININFO VDDH:B VDDL:B VSS:B TRIG:B
XR1 VDDH rc VSS rhigh w=0.5e-6 l=77.105e-6 m=1 b=0
XC rc VSS cap_cmim w=36.46e-6 l=36.46e-6 m=1
XMp1 mid_p rc VDDH VDDH sg13_hv_pmos w=100u l=0.45u ng=4 m=1
XMp2 TRIG gl mid_p VDDH sg13_hv_pmos w=100u l=0.45u ng=4 m=1
XMn1 TRIG gl VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XMn2 gl TRIG VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XR2 VDDL gl VSS rhigh w=0.5e-6 l=1.2e-6 m=1 b=0
XR3 gl VSS VSS rhigh w=0.5e-6 l=14.815e-6 m=1 b=0
XCgl gl VSS cap_cmim w=25.765e-6 l=25.765e-6 m=1
.ends
"""


def study():
    spec = importlib.util.spec_from_file_location("benchmark_slice", ROOT / "studies" / "benchmark_slice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def bench():
    return study()


@pytest.fixture(scope="module")
def first_cut():
    return design.load(FIRST_CUT)


def test_eight_values_in_equal_ratios_hold_the_design_and_span_the_range(bench):
    steps = bench.factors(8)
    assert steps.size == 8 and steps[4] == 1
    assert math.isclose(steps[-1] / steps[0], 1.4 / 0.6)
    assert all(math.isclose(later / value, steps[1] / steps[0]) for value, later in zip(steps, steps[1:]))
    assert list(bench.factors(1)) == [1]
    with pytest.raises(bench.BenchmarkError):
        bench.factors(0)


def test_the_slice_moves_only_mp1_mp2_and_r1(bench, first_cut):
    points = bench.slice_points(first_cut)
    assert len(points) == 512 and len({point.index for point in points}) == 512
    centre = next(point for point in points if point.index == (4, 4, 4))
    assert (centre.mp1_w_um, centre.mp2_w_um, centre.r1_ohms, centre.r1_l_um) == (100, 100, 250e3, 77.105)

    moved = bench.at_point(first_cut, points[0])
    assert moved.mos["Mp1"].w_um == points[0].mp1_w_um and moved.mos["Mp1"].fingers == 4
    assert moved.mos["Mp2"].w_um == points[0].mp2_w_um
    assert moved.resistors["R1"].l_um == design.resistor_length_um("rhigh", points[0].r1_ohms, 0.5)
    assert moved.capacitors == first_cut.capacitors
    assert {name: device for name, device in moved.mos.items() if name not in ("Mp1", "Mp2")} == \
        {name: device for name, device in first_cut.mos.items() if name not in ("Mp1", "Mp2")}


def test_the_copy_changes_the_widths_and_r1s_length_and_keeps_the_fingers(bench, first_cut):
    point = bench.Point((0, 1, 2), 61.62, 143.78, 154052.0, 47.475)
    copied = bench.with_sizes(NETLIST, point)
    changed = [line for line in copied.splitlines() if line not in NETLIST.splitlines()]
    assert changed == ["XR1 VDDH rc VSS rhigh w=0.5e-6 l=47.475e-6 m=1 b=0",
                       "XMp1 mid_p rc VDDH VDDH sg13_hv_pmos w=61.62u l=0.45u ng=4 m=1",
                       "XMp2 TRIG gl mid_p VDDH sg13_hv_pmos w=143.78u l=0.45u ng=4 m=1"]
    assert len(copied.splitlines()) == len(NETLIST.splitlines())


@pytest.mark.parametrize("text", [NETLIST.replace("XMp2 ", "XMq2 "),
                                  NETLIST.replace("XR1 VDDH", "XR1 VDDH rc VSS rhigh\nXR1 VDDH")])
def test_a_netlist_without_exactly_one_line_of_each_fails(bench, text):
    with pytest.raises(bench.BenchmarkError):
        bench.with_sizes(text, bench.Point((0, 0, 0), 50, 50, 1e5, 30))


def test_a_netlist_of_another_design_is_refused(bench, first_cut):
    bench.check_netlist(NETLIST, first_cut, "esd_detector.spice")
    for old, new in (("w=36.46e-6 l=36.46e-6", "w=30.17e-6 l=30.17e-6"), ("w=100u l=0.45u ng=4", "w=100u l=0.45u ng=6"),
                     ("l=14.815e-6", "l=14.39e-6"), ("sg13_lv_nmos", "sg13_hv_nmos")):
        with pytest.raises(bench.BenchmarkError):
            bench.check_netlist(NETLIST.replace(old, new, 1), first_cut, "esd_detector.spice")


def test_targets_are_the_rows_limits_with_the_margin(bench, tmp_path):
    bounds = bench.targets(LIMITS)
    assert bounds["itrig_peak_ma"][0] == pytest.approx(23) and bounds["itrig_peak_ma"][1] is None
    assert bounds["t_on_ns"] == pytest.approx((230, 4250))
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "on_time"\nfigure = "esd_ramp.t_on_ns"\nmin = 200\n')
    with pytest.raises(bench.BenchmarkError):
        bench.targets(limits)


def test_a_figure_outside_its_bounds_or_missing_misses(bench):
    bounds = {"itrig_peak_ma": (23.0, None), "t_on_ns": (230.0, 4250.0)}
    assert bench.meets({"itrig_peak_ma": 23.0, "t_on_ns": 4250.0}, bounds)
    assert bench.misses({"itrig_peak_ma": 22.99, "t_on_ns": 229.9}, bounds) == ["itrig_peak_ma", "t_on_ns"]
    assert bench.misses({"itrig_peak_ma": 30.0, "t_on_ns": 4251.0}, bounds) == ["t_on_ns"]
    assert bench.misses({"itrig_peak_ma": 30.0}, bounds) == ["t_on_ns"]
    assert bench.misses({"itrig_peak_ma": math.nan, "t_on_ns": 300.0}, bounds) == ["itrig_peak_ma"]
    assert bench.misses(None, bounds) == ["itrig_peak_ma", "t_on_ns"]


def test_the_least_key_is_chosen_and_of_equal_keys_the_first(bench):
    keys = {"a": (2, 5), "b": (1, 9), "c": (1, 3), "d": (1, 3)}
    assert bench.choose(["a", "b", "c", "d"], keys.get) == "c"
    assert bench.choose(["d", "c"], keys.get) == "d"
    assert bench.choose([], keys.get) is None


def test_ties_of_the_block_area_go_to_the_smaller_devices(bench, first_cut):
    # the two shortest R1 of the slice both lie inside the clamp's row, so the block's outline ties
    points = bench.slice_points(first_cut)
    size = bench.block_size(first_cut)
    small, large = (next(point for point in points if point.index == index) for index in ((0, 0, 0), (0, 0, 1)))
    assert size(small)[:2] == size(large)[:2]
    assert bench.choose([large, small], size) == small
