import math
import re

import pytest

from fosrail import benches, corners, spice
from conftest import ROOT

BENCH = ROOT / "build" / "benches" / "esd_ramp.spice"
STAND_IN = ROOT / "tests" / "cases" / "trigger_source.spice"
WINDOW_NS = 20e3


@pytest.fixture(scope="module")
def bench():
    return benches.read(BENCH)


def top_level(text):
    body = benches.SUBCIRCUIT.sub("", text)
    return [line.split() for line in body.splitlines() if line.strip() and not line.startswith("*")]


def test_deck_joins_the_two_cells_through_the_sense_source(bench):
    lines = {fields[0]: fields[1:] for fields in top_level(bench)
             if fields[0][0] in "XxVvCc" and not fields[0].startswith(".")}
    assert lines["xdet"] == ["VDDH", "VDDL", "GND", "trig_det", "esd_detector"]
    assert lines["xclamp"] == ["VDDH", "VDDL", "GND", "trig_clamp", "stnmos_clamp"]
    # positive from the detector into the clamp
    assert lines["Vsense"] == ["trig_det", "trig_clamp", "0"]
    assert lines["Vhold"] == ["trig_clamp", "GND", "0.7"]
    assert lines["Vvddh"] == ["VDDH", "GND", "pwl(0", "0", "10n", "7)"]
    # VDDL floats on its capacitor: no source drives it
    assert lines["Cvddl"][:3] == ["VDDL", "GND", "100p"]
    assert not [name for name, nets in lines.items() if name[0] in "Vv" and "VDDL" in nets]


def test_deck_runs_twenty_microseconds_and_prints_each_figure_once(bench):
    assert re.search(r"^tran 0\.1n 20u 0 1n$", bench, re.M)
    for figure in ("itrig_peak_ma", "t_on_ns"):
        printed = [line for line in bench.splitlines()
                   if re.match(rf"(meas tran {figure} |echo \"{figure} = )", line)]
        assert len(printed) == 1, figure
    for fields in top_level(bench):
        assert fields[0].lower() not in (".lib", ".include", ".inc", ".temp", ".param"), fields


def crossing(bench, folder, ipk, tau, trise=1e-9):
    """The bench's figures with the stand-in cells driving the given current shape into TRIG."""
    _, listed = corners.load(ROOT / "signoff" / "rail_clamp.limits.toml")
    text = benches.deck(bench, [STAND_IN], benches.Point(listed["tt"]))
    text = text.replace("\n.include", f"\n.param ipk={ipk:g} tau={tau:g} trise={trise:g}\n.include", 1)
    return spice.run(text, folder, ("itrig_peak_ma", "t_on_ns"))


@pytest.mark.parametrize("ipk, tau, peak_ma, on_ns", [
    # a decay through 10 mA: rise crossing at trise / 3, fall at trise + tau ln 3
    (30e-3, 300e-9, 30.0, 1.0 + 300 * math.log(3) - 1.0 / 3),
    # just over and just under 10 mA
    (10.05e-3, 300e-9, 10.05, 1.0 + 300 * math.log(1.005) - 1.0 / 1.005),
    (9.95e-3, 300e-9, 9.95, 0.0),
    # a current that never falls back gives the whole window
    (30e-3, 1.0, 30.0, WINDOW_NS),
])
def test_on_time_crossings(bench, tmp_path, ipk, tau, peak_ma, on_ns):
    figures = crossing(bench, tmp_path / "run", ipk, tau)
    assert figures["itrig_peak_ma"] == pytest.approx(peak_ma, rel=1e-3)
    assert figures["t_on_ns"] == pytest.approx(on_ns, rel=2e-3, abs=0.05)


def test_a_sample_loads_the_mismatch_sections_with_its_seed(bench):
    _, listed = corners.load(ROOT / "signoff" / "rail_clamp.limits.toml")
    nominal = benches.deck(bench, [STAND_IN], benches.Point(listed["ss_hot"]))
    sample = benches.deck(bench, [STAND_IN], benches.Point(listed["tt"], 7))
    assert ".lib cornerMOShv.lib mos_ss\n" in nominal and "seed" not in nominal
    assert ".lib cornerMOShv.lib mos_tt_mismatch\n" in sample and ".option seed=7\n" in sample
    assert ".temp 125\n.param vdd=3 vddl=1.08\n" in nominal
    assert benches.Point(listed["tt"], 7).name == "tt_sample_7"


def test_missing_netlist_or_bench_fails(bench, tmp_path):
    _, listed = corners.load(ROOT / "signoff" / "rail_clamp.limits.toml")
    with pytest.raises(benches.BenchError):
        benches.deck(bench, [tmp_path / "none.spice"], benches.Point(listed["tt"]))
    with pytest.raises(benches.BenchError):
        benches.read(tmp_path / "none.spice")
    (tmp_path / "plain.spice").write_text("* no control block\n.end\n")
    with pytest.raises(benches.BenchError):
        benches.read(tmp_path / "plain.spice")
