"""The stretch-row check of a block judged at schematic level."""

import pytest

from conftest import ROOT
from fosrail import stretch

LIMITS = ROOT / "signoff" / "por.limits.toml"
CASE = ROOT / "tests" / "cases" / "por_values.csv"
PENDING = ROOT / "tests" / "cases" / "por_pending"


def values(tmp_path, changes=(), drop=()):
    """The case with (row, where) set to new values or dropped."""
    lines = CASE.read_text().splitlines()
    out = [lines[0]]
    for line in lines[1:]:
        row, where, *rest = line.split(",")
        if (row, where) in drop:
            continue
        for (name, place), value in changes:
            if (row, where) == (name, place):
                rest[0] = str(value)
        out.append(",".join([row, where, *rest]))
    path = tmp_path / "values.csv"
    path.write_text("\n".join(out) + "\n")
    return path


def misses(tmp_path, pending=PENDING, **kwargs):
    return stretch.judge("por", LIMITS, values(tmp_path, **kwargs), pending)[1]


def test_the_case_is_met_with_the_two_benches_not_drawn_on_pending(tmp_path):
    assert misses(tmp_path) == []


@pytest.mark.parametrize("row, where, value", [
    ("rising_threshold", "fs_hot", 2.951), ("rising_threshold", "ss_hot", 2.549),
    ("falling_threshold", "ff_cold", 2.851), ("falling_threshold", "tt", 2.349), ("hysteresis", "sf_cold", 49.9),
    ("release_delay", "fs_hot", 4.99), ("release_delay", "sf_cold", 200.1), ("reset_held_low", "tt", 0.301),
    ("quiescent_current", "fs_hot", 2.001), ("rising_threshold_mismatch", "tt sample 7", 2.951),
])
def test_a_figure_just_past_its_limit_is_a_miss(tmp_path, row, where, value):
    assert misses(tmp_path, changes=[((row, where), value)]) == [row]


@pytest.mark.parametrize("row, where, value", [
    ("rising_threshold", "fs_hot", 2.949), ("release_delay", "fs_hot", 5.01), ("quiescent_current", "ff_cold", 1.999),
])
def test_a_figure_just_inside_its_limit_is_met(tmp_path, row, where, value):
    assert misses(tmp_path, changes=[((row, where), value)]) == []


def test_the_worst_corner_is_named_whichever_comes_first(tmp_path):
    first = stretch.judge("por", LIMITS, values(tmp_path, changes=[(("rising_threshold", "tt"), 2.94),
                                                                   (("rising_threshold", "sf_cold"), 2.56)]), PENDING)[0]
    second = stretch.judge("por", LIMITS, values(tmp_path, changes=[(("rising_threshold", "tt"), 2.56),
                                                                    (("rising_threshold", "sf_cold"), 2.94)]), PENDING)[0]
    assert "2.94 V at tt" in first[0] and "2.94 V at sf_cold" in second[0]


def test_a_corner_without_a_figure_is_a_miss(tmp_path):
    assert misses(tmp_path, drop=[("hysteresis", "ss_hot")]) == ["hysteresis"]


def test_a_missing_sample_is_a_miss(tmp_path):
    assert misses(tmp_path, drop=[("rising_threshold_mismatch", "tt sample 20")]) == ["rising_threshold_mismatch"]


def test_a_row_of_a_drawn_bench_is_excused_only_by_its_own_pending_row(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(PENDING.read_text() + "por:spec   the block's spec check as a whole\n")
    assert misses(tmp_path, pending=pending, changes=[(("hysteresis", "tt"), 10)]) == ["hysteresis"]
    pending.write_text(PENDING.read_text() + "por:spec:hysteresis   unmet, with its figure\n")
    assert misses(tmp_path, pending=pending, changes=[(("hysteresis", "tt"), 10)]) == []


def test_a_bench_not_drawn_must_be_on_pending(tmp_path):
    empty = tmp_path / "pending"
    empty.write_text("")
    assert misses(tmp_path, pending=empty) == ["fast_ramp_pulse", "brownout_dip"]


@pytest.mark.parametrize("text", ["", "row,where\nrising_threshold,tt\n", "row,where,value,unit\nrising_threshold,tt,high,V\n",
                                  "row,where,value,unit\nrising_threshold,tt,2.7\n"])
def test_a_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(stretch.StretchError):
        stretch.judge("por", LIMITS, path, PENDING)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(stretch.StretchError, match="missing"):
        stretch.judge("por", LIMITS, tmp_path / "values.csv", PENDING)


def test_limits_without_a_stretch_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace("stretch = true", ""))
    with pytest.raises(stretch.StretchError, match="no stretch row"):
        stretch.judge("por", limits, values(tmp_path), PENDING)


def test_only_the_named_rows_are_judged(tmp_path):
    path = values(tmp_path, drop=[("hysteresis", "ss_hot")])
    empty = tmp_path / "pending"
    empty.write_text("")
    assert stretch.judge("por", LIMITS, path, empty, only=("fast_ramp_pulse", "rising_threshold"))[1] == [
        "fast_ramp_pulse"]
    assert len(stretch.judge("por", LIMITS, path, PENDING, only=("rising_threshold",))[0]) == 1


def test_a_named_row_that_the_limits_lack_fails(tmp_path):
    with pytest.raises(stretch.StretchError, match="no row nokit_row"):
        stretch.judge("por", LIMITS, values(tmp_path), PENDING, only=("nokit_row",))


def _configuration(tmp_path, rows="", corner=""):
    """A configuration that includes the locked limits and adds a corner or rows of its own."""
    path = tmp_path / "por.toml"
    path.write_text(f'include = "{LIMITS}"\n{corner}\n{rows}\n')
    return path


EXTRA_ROW = """[[spec]]
name = "slow_rising_threshold_3ms"
figure = "por_slow.v_rise_3ms_v"
min = 2.55
max = 2.95
unit = "V"
stretch = true
"""

EXTRA_CORNER = """[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.0
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
"""


def _with_lines(path, lines):
    path.write_text(path.read_text() + "".join(line + "\n" for line in lines))
    return path


def test_a_configuration_adds_its_rows_to_those_it_includes(tmp_path):
    config = _configuration(tmp_path, rows=EXTRA_ROW)
    corners_all = ("tt", "ss_hot", "ff_cold", "fs_hot", "sf_cold")
    path = _with_lines(values(tmp_path), [f"slow_rising_threshold_3ms,{name},2.70,V,schematic" for name in corners_all])
    lines, found = stretch.judge("por", config, path, PENDING)
    assert found == [] and any("slow_rising_threshold_3ms" in line for line in lines)
    low = _with_lines(values(tmp_path), [f"slow_rising_threshold_3ms,{name},{2.70 if name != 'fs_hot' else 2.549},V,"
                                         f"schematic" for name in corners_all])
    assert stretch.judge("por", config, low, PENDING)[1] == ["slow_rising_threshold_3ms"]


def test_a_corner_of_the_configuration_must_have_its_figures(tmp_path):
    config = _configuration(tmp_path, corner=EXTRA_CORNER)
    found = stretch.judge("por", config, values(tmp_path), PENDING)[1]
    # every row that is judged at the corners lacks a figure at the added one; the mismatch row samples at tt
    assert "rising_threshold" in found and "rising_threshold_mismatch" not in found


def test_a_missing_included_file_fails(tmp_path):
    config = tmp_path / "por.toml"
    config.write_text('include = "nokit/por.limits.toml"\n')
    with pytest.raises(stretch.StretchError):
        stretch.judge("por", config, values(tmp_path), PENDING)
