import json
import os
import re

import pytest

from fosrail import corners, datasheet, design, lef
from conftest import LIMITS, ROOT

RUN = ROOT / "build" / "signoff" / "rail_clamp"
REPORT = RUN / "report.json"
VALUES = RUN / "spec" / "values.csv"
RENDER = ROOT / "build" / "datasheet" / "rail_clamp.md"
FIGURES = ROOT / "build" / "datasheet" / "rail_clamp.json"
COMMITTED = ROOT / "doc" / "datasheet.md"


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; make signoff datasheet writes it")
    return path


def csv_value(path, row, where):
    for line in path.read_text().splitlines()[1:]:
        fields = line.split(",")
        if fields[0] == row and fields[1] == where:
            return float(fields[2])
    raise KeyError((row, where))


# the run

def test_the_runs_report_and_values_agree():
    run = datasheet.read_run(built(REPORT), built(VALUES))
    assert run.verdict_line.startswith("SIGNOFF ")
    assert run.figures["spec.trigger_current"] == pytest.approx(
        min(value.value for value in run.values if value.row == "trigger_current"))


def test_a_missing_cut_or_garbled_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_run(tmp_path / "none.json", built(VALUES))
    text = built(REPORT).read_text()
    cases = {"cut or garbled": text[:len(text) // 2], "lacks its verdict": json.dumps({"name": "rail_clamp"})}
    for says, broken in cases.items():
        path = tmp_path / "report.json"
        path.write_text(broken)
        with pytest.raises(datasheet.DatasheetError, match=says):
            datasheet.read_run(path, VALUES)


def test_a_missing_cut_or_garbled_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_run(built(REPORT), tmp_path / "none.csv")
    lines = built(VALUES).read_text().splitlines()
    garbled = list(lines)
    at = next(index for index, line in enumerate(lines) if line.startswith("trigger_current,"))
    fields = garbled[at].split(",")
    garbled[at] = ",".join(fields[:2] + ["3x.9"] + fields[3:])
    cases = {"cut or has too many fields": "\n".join(lines[:5] + ["trigger_current,tt"]),
             "is not a number": "\n".join(garbled),
             "lacks the columns": "name,value\nx,1\n"}
    for says, broken in cases.items():
        path = tmp_path / "values.csv"
        path.write_text(broken + "\n")
        with pytest.raises(datasheet.DatasheetError, match=says):
            datasheet.read_run(REPORT, path)


def test_a_report_and_values_that_disagree_fail(tmp_path):
    run = datasheet.read_run(built(REPORT), built(VALUES))
    worst = run.figures["spec.trigger_current"]
    text = VALUES.read_text()
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split(",")
        if fields[0] == "trigger_current" and float(fields[2]) == worst:
            lines[index] = ",".join(fields[:2] + [f"{worst * 1.02:g}"] + fields[3:])
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    assert path.read_text() != text
    with pytest.raises(datasheet.DatasheetError, match="no value of it in values.csv equals"):
        datasheet.read_run(REPORT, path)
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("bounce_current,")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="bounce_current .* values.csv lacks"):
        datasheet.read_run(REPORT, path)
    path.write_text(text + "nokit_row,tt,1.0,V,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="nokit_row, which report.json does not report"):
        datasheet.read_run(REPORT, path)


def test_the_runs_commit_must_be_recorded_after_the_run(tmp_path):
    folder = tmp_path / "rail_clamp"
    (folder / "spec").mkdir(parents=True)
    report = folder / "report.json"
    report.write_text(built(REPORT).read_text())
    with pytest.raises(datasheet.DatasheetError, match="missing, so the run's commit is unknown"):
        datasheet.read_commit(report)
    commit = tmp_path / "rail_clamp.commit"
    commit.write_text("abc1234-dirty\n")
    assert datasheet.read_commit(report) == "abc1234 with uncommitted changes"
    commit.write_text("fatal: not a git repository\n")
    with pytest.raises(datasheet.DatasheetError, match="which is no commit"):
        datasheet.read_commit(report)
    commit.write_text("abc1234\n")
    stamp = report.stat().st_mtime
    os.utime(commit, (stamp - 10, stamp - 10))
    with pytest.raises(datasheet.DatasheetError, match="older than"):
        datasheet.read_commit(report)


# the rows

def values(row, by_corner, unit="mA"):
    return [datasheet.Value(row, corner, 0, value, unit) for corner, value in by_corner.items()]


def test_a_row_missing_from_the_values_prints_as_not_measured():
    run = datasheet.read_run(built(REPORT), built(VALUES))
    rows = datasheet.judge(LIMITS, [value for value in run.values if value.row != "bounce_current"])
    missing = next(row for row in rows if row.name == "bounce_current")
    assert missing.status == "not measured" and missing.worst_corner == ""
    listed = corners.load(LIMITS)[1]
    page = datasheet.render(run, rows, listed, *lef.read_pins(ROOT / "lef" / "rail_clamp.lef"),
                            {(label, name): (0.01, 1.0) for label, _ in datasheet.RAMPS for name in listed}, "1 us",
                            {"esd_ramp_peak_tt": 1.0, "bounce_peak_tt": 1.0, "power_on_trig_max_mv_tt": 1.0},
                            "(wiring)", design.load(ROOT / "design" / "rail_clamp.toml"), [], 3484.2)
    line = next(line for line in page.splitlines() if line.startswith("| trigger current under a 330 mV"))
    assert line.endswith("| - | - | not measured |") and "met" not in line


def test_a_figure_equals_its_value_at_a_named_corner_and_a_swap_is_seen():
    run = datasheet.read_run(built(REPORT), built(VALUES))
    rows = {row.name: row for row in datasheet.judge(LIMITS, run.values)}
    assert rows["trigger_current"].by_corner["ss_hot"] == csv_value(VALUES, "trigger_current", "ss_hot")
    swapped = [datasheet.Value(value.row, {"tt": "ss_hot", "ss_hot": "tt"}.get(value.corner, value.corner),
                               value.sample, value.value, value.unit) if value.row == "trigger_current" else value
               for value in run.values]
    rows = {row.name: row for row in datasheet.judge(LIMITS, swapped)}
    assert rows["trigger_current"].by_corner["ss_hot"] != csv_value(VALUES, "trigger_current", "ss_hot")


def test_the_worst_corner_and_margin_in_either_order():
    for first, second in ((22.0, 30.0), (30.0, 22.0)):
        row = next(row for row in datasheet.judge(LIMITS, values("trigger_current", {"tt": first, "ss_hot": second}))
                   if row.name == "trigger_current")
        assert row.worst_corner == ("tt" if first < second else "ss_hot")
        assert row.margin_pct == pytest.approx(10.0)
    # a row with both limits takes the nearer one at each corner
    for first, second in ((4800.0, 220.0), (220.0, 4800.0)):
        row = next(row for row in datasheet.judge(LIMITS, values("on_time", {"tt": first, "ss_hot": second}, "ns"))
                   if row.name == "on_time")
        assert row.worst_corner == ("tt" if first == 4800.0 else "ss_hot")
        assert row.margin_pct == pytest.approx(4.0)


def test_a_value_just_past_a_limit_is_missed():
    row = next(row for row in datasheet.judge(LIMITS, values("trigger_current", {"tt": 19.999}))
               if row.name == "trigger_current")
    assert row.status == "missed"
    row = next(row for row in datasheet.judge(LIMITS, values("trigger_current", {"tt": 20.0}))
               if row.name == "trigger_current")
    assert row.status == "met"


def test_mismatch_rows_give_the_least_and_greatest_sample():
    samples = [datasheet.Value("trigger_mismatch", "tt", index, value, "mA")
               for index, value in enumerate((37.9, 38.2, 37.5), start=1)]
    row = next(row for row in datasheet.judge(LIMITS, samples) if row.name == "trigger_mismatch")
    assert (min(row.sampled), max(row.sampled)) == (37.5, 38.2)
    assert row.worst_corner == "sample 3"


# the supply ramps

def test_the_ramp_deck_changes_both_supplies_and_the_run():
    text = (ROOT / "build" / "benches" / "power_on.spice").read_text()
    fast = datasheet.ramp_deck(text, 1e-6)
    assert "pwl(0 0 1e-06 {vdd})" in fast and "pwl(0 0 1e-06 {vddl})" in fast
    assert "tran 1e-12 1.5e-06 0 1e-09" in fast
    assert datasheet.ramp_deck(text, 1e-3) == text
    with pytest.raises(datasheet.DatasheetError, match="not two"):
        datasheet.ramp_deck(text.replace("pwl(0 0 1m {vddl})", "pwl(0 0 2m {vddl})"), 1e-6)


def test_the_fastest_ramp_stops_at_the_first_that_misses():
    listed = ["tt", "ss_hot"]
    table = {(label, corner): (0.5, 1.0) for label, _ in datasheet.RAMPS for corner in listed}
    assert datasheet.fastest_ramp(table, listed, 1.0) == "1 us"
    table[("10 us", "ss_hot")] = (1.0, 1.0)
    assert datasheet.fastest_ramp(table, listed, 1.0) == "100 us"
    table[("1 ms", "tt")] = (1.0001, 1.0)
    assert datasheet.fastest_ramp(table, listed, 1.0) is None


def test_the_ramp_tables_1ms_column_equals_signoffs_power_on_current():
    found = json.loads(built(FIGURES).read_text())["ramps"]
    for corner in corners.load(LIMITS)[1]:
        assert found[f"1 ms|{corner}"][0] == pytest.approx(csv_value(VALUES, "power_on_current", corner), rel=0.01)


def test_a_plotted_point_equals_the_runs_figure():
    plotted = json.loads(built(FIGURES).read_text())["plotted"]
    assert plotted["esd_ramp_peak_tt"] == pytest.approx(csv_value(VALUES, "trigger_current", "tt"), rel=0.01)


# the committed copy

# A number that stands alone: not the digits of a device's name such as X47.d, which Magic numbers afresh in
# each extraction: the wiring table named X47.d in the render of the CI run of commit fe2a0cd and X54.s in that of
# commit 4383f2d, at the same 4.184 ohm.
NUMBER = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?:e[-+]?\d+)?(?!\w)")


def figures_of(text):
    """The numbers of the page line by line, leaving out the line that names the run."""
    return [[float(number) for number in NUMBER.findall(line)] for line in text.splitlines()
            if not line.startswith("Rendered by")]


# The standby current at 27 C is a few picoamperes, and its figure moves from one sign-off run to the
# next as Magic numbers each net's resistor nodes differently: 0.0116 to 0.0124 nA at tt over six runs
# (design notes, section "The figure's resolution"), and 0.003386 against 0.003284 nA at ss_hot between
# the CI runs of d3fab79 on two machines. Its rows get that spread and a little more; every other line 1 %.
SPREAD_ROWS = ("| standby current from VDD_H at 27 C |", "| standby current at 27 C over")
SPREAD = 0.10


def share_of(line, share):
    return SPREAD if line.startswith(SPREAD_ROWS) else share


def differences(committed, rendered, share=0.01):
    old, new = figures_of(committed), figures_of(rendered)
    if len(old) != len(new):
        return [f"{len(old)} lines committed and {len(new)} rendered"]
    lines = [line for line in committed.splitlines() if not line.startswith("Rendered by")]
    found = []
    for number, (line, first, second) in enumerate(zip(lines, old, new), start=1):
        if len(first) != len(second):
            found.append(f"line {number}: {len(first)} numbers committed and {len(second)} rendered")
        found += [f"line {number}: {a:g} committed and {b:g} rendered" for a, b in zip(first, second)
                  if abs(a - b) > share_of(line, share) * max(abs(a), abs(b))]
    return found


def test_the_committed_datasheet_holds_the_renders_figures():
    assert differences(COMMITTED.read_text(), built(RENDER).read_text()) == []
    assert all((ROOT / "doc" / "datasheet" / name).is_file()
               for name in ("esd_ramp.png", "bounce.png", "power_on.png", "layout.png", "symbol.png"))


def test_a_figure_just_past_one_percent_is_a_difference_in_either_order():
    assert differences("a 1.0 b", "a 1.0102 b") and differences("a 1.0102 b", "a 1.0 b")
    assert differences("a 1.0 b", "a 1.0099 b") == [] and differences("a 1.0099 b", "a 1.0 b") == []
    assert differences("Rendered by x 1\na 2", "Rendered by x 9\na 2") == []


def test_a_device_name_is_no_figure_but_the_figure_beside_it_is():
    row = "| VDDH | ds | 34 | 4.184 | 9.554 | {} | X66.s |"
    assert differences(row.format("X47.d"), row.format("X54.s")) == []
    assert differences(row.format("X47.d").replace("4.184", "4.3"), row.format("X54.s"))
    assert figures_of("| 3.3 | 27 C | -40 | 1e-3 | Mp1 | um2 |") == [[3.3, 27.0, -40.0, 1e-3]]


def test_a_standby_figure_at_27c_may_spread_by_ten_percent_and_no_further_in_either_order():
    row = "| standby current from VDD_H at 27 C | nA | {} |"
    assert differences(row.format(1.0), row.format(1.099)) == [] and differences(row.format(1.099), row.format(1.0)) == []
    assert differences(row.format(1.0), row.format(1.112)) and differences(row.format(1.112), row.format(1.0))
    hot = "| standby current from VDD_H at 125 C (stretch) | nA | {} |"
    assert differences(hot.format(1.0), hot.format(1.05)) and differences(hot.format(1.05), hot.format(1.0))


def test_a_row_that_sign_off_did_not_pass_never_prints_as_met(tmp_path):
    """The figures of trigger_current are inside its limit, but the report marks the row failed."""
    report = json.loads(built(REPORT).read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "trigger_current":
            item["status"] = "fail"
    folder = tmp_path / "rail_clamp"
    folder.mkdir()
    (folder / "report.json").write_text(json.dumps(report))
    (tmp_path / "rail_clamp.commit").write_text("abc1234\n")
    run = datasheet.read_run(folder / "report.json", built(VALUES))
    rows = datasheet.judge(LIMITS, run.values)
    statuses = datasheet.sign_off_status(run, rows)
    assert statuses["trigger_current"] == "fail in sign-off"
    assert statuses["on_time"] == "met"


def test_the_open_items_leave_out_the_other_blocks_rows():
    assert datasheet.about_the_clamp("rail_clamp:lef") and datasheet.about_the_clamp("fosrail:crossings:rail_clamp")
    assert datasheet.about_the_clamp("fosrail:later:sky130") and datasheet.about_the_clamp("fosrail:later:scr_option")
    for key in ("por:spec", "por:*", "fosrail:sizing:por", "fosrail:bench:por_fast", "fosrail:later:por_layout",
                "fosrail:crossings:por"):
        assert not datasheet.about_the_clamp(key), key
