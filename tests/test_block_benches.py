"""The power-on, bounce and VDDH-first benches: their decks' structure, and their current and voltage measures
on stand-in cells that drive a set current into TRIG."""

import importlib.util
import re
from fractions import Fraction

import numpy as np
import pytest

from fosrail import benches, bounce, corners, design, isolation, spice, standby
from conftest import LIMITS, ROOT, SIGNOFF_NETLISTS

STAND_IN = ROOT / "tests" / "cases" / "block_stand_in.spice"
HELD = ("power_on", "bounce")


def bench(name):
    return benches.read(ROOT / "build" / "benches" / f"{name}.spice")


def top_level(text):
    body = benches.SUBCIRCUIT.sub("", text)
    return {fields[0]: fields[1:] for fields in (line.split() for line in body.splitlines())
            if fields and fields[0][0] in "XxVv"}


@pytest.mark.parametrize("name", HELD)
def test_one_copy_holds_the_clamp_side_at_zero_and_one_leaves_it_free(name):
    lines = top_level(bench(name))
    assert lines["xdet"] == ["VDDH", "VDDL", "GND", "trig_det", "esd_detector"]
    assert lines["Vsense"] == ["trig_det", "trig_clamp", "0"]
    assert lines["xclamp"] == ["VDDH", "VDDL", "GND", "trig_clamp", "stnmos_clamp"]
    assert lines["Vhold"] == ["trig_clamp", "GND", "0"]
    assert lines["xdetf"] == ["VDDH", "VDDL", "GND", "trigf_det", "esd_detector"]
    assert lines["Vsensef"] == ["trigf_det", "trigf_clamp", "0"]
    assert lines["xclampf"] == ["VDDH", "VDDL", "GND", "trigf_clamp", "stnmos_clamp"]
    # nothing but the clamp and its isolbox touches the free copy's TRIG
    assert [n for n, nets in lines.items() if "trigf_clamp" in nets] == ["Vsensef", "xclampf", "XDisof"]


def test_the_vddh_first_bench_has_only_the_free_copy():
    lines = top_level(bench("power_on_high_first"))
    assert not [name for name in lines if name in ("xdet", "xclamp", "Vsense", "Vhold")]
    assert lines["Vvddh"] == ["VDDH", "GND", "pwl(0", "0", "1m", "{vdd})"]
    assert lines["Vvddl"] == ["VDDL", "GND", "pwl(0", "0", "2m", "0", "3m", "{vddl})"]
    assert re.search(r"^tran 1n 3\.5m 0 1u$", bench("power_on_high_first"), re.M)


@pytest.mark.parametrize("name", ["power_on", "bounce", "power_on_high_first"])
def test_every_clamp_has_its_isolbox(name):
    size = isolation.isolbox_size(design.load(ROOT / "design" / "rail_clamp.toml"))
    assert isolation.check_bench(bench(name), size) == (2 if name in HELD else 1)


def test_the_stimuli_follow_the_bench_table():
    power_on, bounce = top_level(bench("power_on")), top_level(bench("bounce"))
    assert power_on["Vvddh"] == ["VDDH", "GND", "pwl(0", "0", "1m", "{vdd})"]
    assert power_on["Vvddl"] == ["VDDL", "GND", "pwl(0", "0", "1m", "{vddl})"]
    assert re.search(r"^tran 1n 1\.5m 0 1u$", bench("power_on"), re.M)
    assert bounce["Vvddl"] == ["VDDL", "GND", "{vddl}"]
    assert re.search(r"^tran 0\.1n 5u 0 1n$", bench("bounce"), re.M)


def bounce_edge(text, vdd=3.0):
    """The bounce deck's Vvddh as (time in ps, volts) at vdd, from its PWL, which xschem folds into lines."""
    line = re.search(r"^Vvddh VDDH GND pwl\((.*?)\)$", re.sub(r"\n\+", " ", text), re.M).group(1).split()
    times = [float(word.rstrip("n")) * 1e3 for word in line[0::2]]
    values = [eval(word.strip("{}"), {"vdd": vdd}) for word in line[1::2]]
    return np.array(times), np.array(values)


def test_the_bounce_edge_is_linear_with_breakpoints_at_its_corners():
    times, values = bounce_edge(bench("bounce"))
    # 330 mV in 1 ns from 100 ns, with sharp corners
    ideal = 3.0 + 0.33 * np.clip((times - 100e3) / 1e3, 0, 1)
    assert np.abs(values - ideal).max() < 1e-12
    assert (times[0], times[1], times[-1]) == (0, 100e3, 102e3)
    spacing = dict(zip(times[1:-1].round(3), np.diff(times)[1:].round(3)))
    for corner in (100e3, 101e3):
        assert {spacing[round(corner + 0.25 * k, 3)] for k in range(200)} == {0.25}
    coarse = [time for time in spacing if not (100e3 <= time < 100.05e3 or 101e3 <= time < 101.05e3)]
    assert {spacing[time] for time in coarse} == {10.0} and len(coarse) == 190


@pytest.mark.parametrize("name", HELD)
def test_each_current_figure_is_printed_once_from_its_copy(name):
    text = bench(name)
    assert re.search(r"^let itrig_ua = i\(Vsense\) \* 1e6$", text, re.M)
    assert re.search(r"^let v_trig_mv = v\(trigf_clamp\) \* 1e3$", text, re.M)
    for figure in ("itrig_max_ua", "v_trig_max_mv", "stress_hv_v", "stress_lv_v"):
        printed = [line for line in text.splitlines() if re.match(rf"(meas tran {figure} |echo \"{figure} = )", line)]
        assert len(printed) == 1, figure


def figures(listed, name, folder, ipk, tpk, tw, rtrig=1e3):
    text = benches.deck(bench(name), [STAND_IN], benches.Point(listed["tt"]))
    text = text.replace("\n.include", f"\n.param ipk={ipk:g} tpk={tpk:g} tw={tw:g} rtrig={rtrig:g}\n.include", 1)
    return spice.run(text, folder, ("itrig_max_ua", "v_trig_max_mv"))


@pytest.mark.parametrize("ipk_ua", [1.05, 0.95])
def test_power_on_reads_the_detectors_current_in_microamperes(listed, tmp_path, ipk_ua):
    # just past and just inside the 1 uA row, 0.7 ms into the ramp
    found = figures(listed, "power_on", tmp_path / "run", ipk_ua * 1e-6, 0.7e-3, 50e-6)
    assert found["itrig_max_ua"] == pytest.approx(ipk_ua, rel=1e-3)
    assert found["itrig_free_max_ua"] == pytest.approx(ipk_ua, rel=1e-3)
    # the free copy's TRIG rises to ipk times the stand-in clamp's 1 kOhm
    assert found["v_trig_max_mv"] == pytest.approx(ipk_ua, rel=1e-2)


@pytest.mark.parametrize("ipk_ua", [10.05, 9.95])
def test_bounce_reads_the_detectors_current_in_microamperes(listed, tmp_path, ipk_ua):
    # just past and just inside the 10 uA row, 2 us after the step
    found = figures(listed, "bounce", tmp_path / "run", ipk_ua * 1e-6, 2e-6, 100e-9)
    assert found["itrig_max_ua"] == pytest.approx(ipk_ua, rel=1e-3)


def test_a_current_out_of_trig_reads_below_zero(listed, tmp_path):
    # the sense: current the detector draws out of TRIG is negative, so a swapped source would show here
    found = figures(listed, "bounce", tmp_path / "run", -5e-6, 2e-6, 100e-9)
    assert found["itrig_max_ua"] < 0.01


def study_module():
    spec = importlib.util.spec_from_file_location("bounce_edge", ROOT / "studies" / "bounce_edge.py")
    study = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(study)
    return study


EXTRACTED = [SIGNOFF_NETLISTS / f"{cell}.spice" for cell in ("esd_detector", "stnmos_clamp")]
PROBES = ("v(trigf_det)", "i(vsensef)", "v(xdet.gl)", "v(xdetf.gl)", "v(xdet.mid_p)", "v(xdetf.mid_p)")


def operating_point(name, corner, folder):
    """The bench's operating point at one corner on the extracted cells, with its .control block cut to op."""
    missing = [str(path) for path in EXTRACTED if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing; make signoff writes them")
    text = benches.deck(bench(name), EXTRACTED, benches.Point(corner))
    text = benches.with_control(text, ["op", *(f"let p{i} = {probe}" for i, probe in enumerate(PROBES)),
                                       *(f'echo "p{i} = $&p{i}"' for i in range(len(PROBES)))])
    found = spice.run(text, folder, [f"p{i}" for i in range(len(PROBES))], 300.0)
    return {probe: found[f"p{i}"] for i, probe in enumerate(PROBES)}


CORNERS = list(corners.load(LIMITS)[1].values())


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_power_on_starts_at_rest(tmp_path, corner):
    # With both supplies at 0 V, Newton once settled with the free TRIG at -1.2 V and 32 mA circling through
    # Mn1's drain junction and the isolbox, which no row would have seen; the .nodeset keeps it at rest.
    found = operating_point("power_on", corner, tmp_path / "op")
    assert abs(found["v(trigf_det)"]) < 1e-3
    assert abs(found["i(vsensef)"]) < 1e-9
    assert all(abs(value) < 1e-3 for probe, value in found.items() if probe.startswith("v("))


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_bounce_starts_settled(tmp_path, corner):
    # TRIG at VSS, gl on its divider, and the two copies' mid_p alike. mid_p hangs on femtoamperes at -40 C,
    # and the copies' differ by up to 16 mV (ff_cold); the transient operating point that ngspice fell back to
    # at sf_cold left them 0.75 V apart.
    loaded = design.load(ROOT / "design" / "rail_clamp.toml")
    ratio = loaded.resistors["R3"].ohms / (loaded.resistors["R2"].ohms + loaded.resistors["R3"].ohms)
    found = operating_point("bounce", corner, tmp_path / "op")
    assert abs(found["v(trigf_det)"]) < 1e-3
    for copy in ("xdet", "xdetf"):
        assert found[f"v({copy}.gl)"] == pytest.approx(ratio * corner.params["vddl"], rel=0.01)
    assert abs(found["v(xdet.mid_p)"] - found["v(xdetf.mid_p)"]) < 0.1


def test_bounce_current_on_ten_picosecond_steps(listed, tmp_path):
    # The deck of studies/bounce_edge.py: the plain edge moved to 1 ns, under steps of 0.01 ns. On the first
    # cut's extracted cells this read 10.85 uA at ss_hot, past the row, and was a listed miss; the sized block
    # stays under the row even on these steps.
    missing = [str(path) for path in EXTRACTED if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing; make signoff writes them")
    text = study_module().stepped_deck(benches.deck(bench("bounce"), EXTRACTED, benches.Point(listed["ss_hot"])))
    found = spice.run(text, tmp_path / "run", ("itrig_max_ua",), 600.0)
    assert found["itrig_max_ua"] < 10.0


SIGNOFF = ROOT / "build" / "signoff" / "rail_clamp"


def test_signoff_bounce_figure_is_resolved(listed, tmp_path):
    # signoff's figure at ss_hot against the same extracted cells with breakpoints every 0.1 ps after each corner
    study = study_module()
    text = study.with_edge(benches.deck(bench("bounce"), EXTRACTED, benches.Point(listed["ss_hot"])),
                           bounce.edge_pwl(Fraction(1, 10)))
    found = spice.run(text, tmp_path / "run", ("itrig_max_ua",), 600.0)
    signoff = standby.read_figure(SIGNOFF / "spec" / "values.csv", "bounce_current", "ss_hot", unit="uA")
    assert found["itrig_max_ua"] == pytest.approx(signoff, rel=0.01)


def test_a_deck_without_one_control_block_is_refused():
    text = bench("bounce")
    assert benches.with_control(text, ["op"]).count(".control") == 1
    for garbled in (benches.CONTROL.sub("", text), text + "\n.control\nop\n.endc\n"):
        with pytest.raises(benches.BenchError, match="control blocks, not one"):
            benches.with_control(garbled, ["op"])
