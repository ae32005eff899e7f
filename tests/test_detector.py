import math

import numpy as np
import pytest

from fosrail import benches, design, detector, lookup
from conftest import DESIGN, ROOT, SIGNOFF_NETLISTS

LUT = ROOT / "build" / "lut"
BENCHES = ROOT / "build" / "benches"
CORNERS = ("tt", "ss_hot", "ff_cold", "fs_hot", "sf_cold")


@pytest.fixture(scope="module")
def predictions(listed):
    loaded = design.load(DESIGN)
    try:
        return {name: detector.predict(loaded, listed[name], LUT) for name in CORNERS}
    except lookup.TableError as error:
        pytest.fail(str(error))


def bench_figures(bench, netlists, listed, folder, figures):
    results = benches.run(benches.read(BENCHES / bench), netlists, [benches.Point(listed[name]) for name in CORNERS],
                          folder, figures, jobs=3)
    failed = [f"{point.name}: {result}" for point, result in results if isinstance(result, Exception)]
    if failed:
        pytest.fail("\n".join(failed))
    return {point.corner.name: result for point, result in results}


@pytest.fixture(scope="module")
def hold_bench(listed, tmp_path_factory):
    return bench_figures("hold_time.spice", [SIGNOFF_NETLISTS / "esd_detector.spice"], listed,
                         tmp_path_factory.mktemp("hold_time"), ("vtp_v", "t_gate_ns"))


def test_hold_times_by_hand():
    # 250 kOhm x 2 pF = 500 ns, ln(7 / 0.6) = 2.4567
    assert detector.hold_time_ns(250e3, 2e-12, 7.0, 0.6) == pytest.approx(1228.3, rel=1e-3)
    # 250 kOhm x 2.2 pF = 550 ns, ln(7 x 2 / (2.2 x 0.6)) = ln(10.606) = 2.3615
    assert detector.hold_time_divider_ns(250e3, 2e-12, 0.2e-12, 7.0, 0.6) == pytest.approx(1298.8, rel=1e-3)


@pytest.mark.parametrize("arguments", [(0, 2e-12, 7.0, 0.6), (250e3, -2e-12, 7.0, 0.6), (250e3, 2e-12, 7.0, 0),
                                       (250e3, 2e-12, math.nan, 0.6), (250e3, math.inf, 7.0, 0.6),
                                       (250e3, 2e-12, 7.0, 7.0), (250e3, 2e-12, 0.6, 0.7)])
def test_hold_time_refuses(arguments):
    with pytest.raises(detector.DetectorError):
        detector.hold_time_ns(*arguments)


@pytest.mark.parametrize("arguments", [(250e3, 2e-12, 0, 7.0, 0.6), (250e3, 2e-12, -0.2e-12, 7.0, 0.6),
                                       (250e3, 2e-12, math.nan, 7.0, 0.6),
                                       # 7 V x 2 / 2.2 leaves 6.36 V, under the 6.5 V threshold
                                       (250e3, 2e-12, 0.2e-12, 7.0, 6.5), (250e3, 2e-12, 0.2e-12, 7.0, 6.37)])
def test_hold_time_divider_refuses(arguments):
    with pytest.raises(detector.DetectorError):
        detector.hold_time_divider_ns(*arguments)


@pytest.mark.parametrize("name", CORNERS)
def test_vtp_against_the_bench(name, predictions, hold_bench):
    # the bench reads one 4-finger device of Mp1's size, the table a 10 um unit interpolated in 1/L
    assert predictions[name].vtp == pytest.approx(hold_bench[name]["vtp_v"], rel=0.01)


@pytest.mark.parametrize("name", CORNERS)
def test_hold_times_against_the_bench(name, predictions, hold_bench):
    """The plain equation leaves Mp1's gate capacitance out of the step and the time constant, and read 5 to 7 %
    short on the first cut, whose C was 11 times Mp1's gate, and about 9 % short on the sized design, where C is 5.5
    times at tt. Taking it 2 to 14 % short, and the divider form within 2 %, fails a factor of 2."""
    row, t_gate_ns = predictions[name], hold_bench[name]["t_gate_ns"]
    assert 0.86 * t_gate_ns < row.hold_ns < 0.98 * t_gate_ns
    assert row.hold_divider_ns == pytest.approx(t_gate_ns, rel=0.02)


def test_error_pct():
    assert detector.error_pct(33.0, 30.0) == pytest.approx(10.0)
    assert detector.error_pct(27.0, -30.0) == pytest.approx(190.0)
    for simulated in (None, 0, 0.0, math.nan, math.inf, -math.inf):
        assert detector.error_pct(30.0, simulated) == 100.0


def test_on_time_crossings():
    times = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    assert detector.on_time_ns(times, [0.0, 5.0, 9.9, 5.0, 0.0]) == 0.0
    # up through 10 mA at 5 ns and down through it at 35 ns
    assert detector.on_time_ns(times, [0.0, 20.0, 30.0, 20.0, 0.0]) == pytest.approx(30.0)
    # only the first and the last crossing count
    assert detector.on_time_ns(times, [0.0, 20.0, 0.0, 20.0, 0.0]) == pytest.approx(30.0)

    # a current that never falls back gives the window's length, as the bench prints it
    window = detector.times_ns()
    assert window[-1] == detector.WINDOW_NS
    assert detector.on_time_ns(window, np.full(window.size, 30.0)) == detector.WINDOW_NS
    rising = np.where(window < 5.0, 0.0, 30.0)
    assert detector.on_time_ns(window, rising) == detector.WINDOW_NS
    # a current that falls back in the last step still counts its crossing
    falling = np.where(window < 5.0, 0.0, 30.0)
    falling[-1] = 0.0
    assert detector.on_time_ns(window, falling) < detector.WINDOW_NS


def test_gap_steps_by_the_divider():
    """With R1 far larger than the edge needs, VDDH - rc ends the edge at 7 V x C / (C + Cg)."""
    gap = detector.gap_v(np.array([0.0, detector.RAMP_NS]), 1e15, 2e-12, 0.5e-12)
    assert gap == pytest.approx([0.0, 5.6], rel=1e-6)
