import pytest

from fosrail import benches, rows, spice
from conftest import LIMITS, ROOT



def row(**fields):
    return rows.Row(**{"name": "trigger_current", "figure": "itrig_peak_ma", "low": 20, "unit": "mA", **fields})


def nominal(listed, values, figure="itrig_peak_ma"):
    return [(benches.Point(listed[name]), {figure: value}) for name, value in zip(listed, values)]


def test_esd_ramp_rows_of_the_locked_file():
    found = {found.name: found for found in rows.load(LIMITS, "esd_ramp")}
    assert list(found) == ["trigger_current", "on_time", "trigger_mismatch", "predicted_on_time",
                           "predicted_trigger_current"]
    assert (found["on_time"].low, found["on_time"].high) == (200, 5000)
    assert (found["trigger_mismatch"].samples, found["trigger_mismatch"].corners) == (20, ("tt",))


@pytest.mark.parametrize("text", [None, "spec = [", "kind = 'analog'\n", "[[spec]]\nname = 'x'\nfigure = 'esd_ramp.a'\nmin = '20'\n",
                                  "[[spec]]\nname = 'x'\nfigure = 'esd_ramp.a'\n"])
def test_unreadable_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(rows.RowError):
        rows.load(path, "esd_ramp")


@pytest.mark.parametrize("value, met", [(19.99, False), (20.0, True), (20.01, True)])
def test_just_past_a_minimum(listed, value, met):
    verdict = rows.judge(row(), nominal(listed, [30, 30, value, 30, 30]), list(listed))
    assert verdict.met is met and verdict.worst == value


@pytest.mark.parametrize("value, met", [(199.9, False), (200, True), (5000, True), (5000.1, False)])
def test_just_past_either_bound(listed, value, met):
    bounded = row(name="on_time", figure="t_on_ns", low=200, high=5000, unit="ns")
    verdict = rows.judge(bounded, nominal(listed, [600, value, 600, 600, 600], "t_on_ns"), list(listed))
    assert verdict.met is met and verdict.worst == value


@pytest.mark.parametrize("values", [[25, 21, 30, 40, 50], [50, 40, 30, 21, 25]])
def test_worst_in_either_order(listed, values):
    verdict = rows.judge(row(), nominal(listed, values), list(listed))
    assert verdict.worst == 21 and verdict.met


def test_worst_of_two_bounds_is_the_nearer(listed):
    bounded = row(name="on_time", figure="t_on_ns", low=200, high=5000, unit="ns")
    for values in ([4900, 450, 600, 600, 600], [450, 4900, 600, 600, 600]):
        assert rows.judge(bounded, nominal(listed, values, "t_on_ns"), list(listed)).worst == 4900


def test_missing_figure_and_failed_run_miss(listed):
    results = nominal(listed, [30, 30, 30, 30, 30])
    results[1] = (results[1][0], {"t_on_ns": 500})
    results[2] = (results[2][0], spice.SpiceError("ngspice failed"))
    verdict = rows.judge(row(), results, list(listed))
    assert not verdict.met and len(verdict.misses) == 2 and verdict.values == 3


def test_every_run_failed_misses(listed):
    results = [(benches.Point(corner), spice.SpiceError("ngspice failed")) for corner in listed.values()]
    verdict = rows.judge(row(), results, list(listed))
    assert not verdict.met and verdict.values == 0


def test_a_sampled_row_takes_its_samples_only(listed):
    sampled = row(name="trigger_mismatch", samples=3, corners=("tt",))
    results = nominal(listed, [5, 5, 5, 5, 5])
    results += [(benches.Point(listed["tt"], seed), {"itrig_peak_ma": value}) for seed, value in ((1, 30), (2, 22), (3, 31))]
    verdict = rows.judge(sampled, results, list(listed))
    assert verdict.met and verdict.worst == 22 and verdict.where == "tt_sample_2"


def test_too_few_runs_fail(listed):
    with pytest.raises(rows.RowError):
        rows.judge(row(), nominal(listed, [30, 30, 30, 30, 30])[:4], list(listed))


def test_figures_table_names_a_failed_run_and_a_missing_figure(listed):
    results = [(benches.Point(listed["tt"]), {"itrig_peak_ma": 35.4}),
               (benches.Point(listed["ss_hot"]), spice.SpiceError("ngspice failed")),
               (benches.Point(listed["tt"], 1), {"itrig_peak_ma": 30.0})]
    lines = rows.figures_table(results, ["itrig_peak_ma", "t_on_ns"]).splitlines()
    assert len(lines) == 3
    assert lines[1].split() == ["tt", "35.4", "none"] and lines[2].split() == ["ss_hot", "the", "run", "failed"]


def test_only_the_tool_rows_are_stood_in_for(tmp_path):
    found = rows.load(LIMITS, "esd_ramp")
    pending = tmp_path / "pending"
    pending.write_text("# comment\nrail_clamp:spec:trigger_current   tool: refused\n"
                       "rail_clamp:spec:on_time           no bench yet\nrail_clamp:lef   no LEF yet\n")
    assert [row.name for row in rows.tool_rows(pending, "rail_clamp", found)] == ["trigger_current"]


def test_nothing_to_stand_in_for_fails(tmp_path):
    found = rows.load(LIMITS, "esd_ramp")
    pending = tmp_path / "pending"
    pending.write_text("rail_clamp:spec:on_time   no bench yet\n")
    with pytest.raises(rows.RowError):
        rows.tool_rows(pending, "rail_clamp", found)
    with pytest.raises(rows.RowError):
        rows.tool_rows(tmp_path / "none", "rail_clamp", found)
