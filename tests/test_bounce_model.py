import dataclasses

import pytest

from fosrail import benches, bounce, cli, design, detector, lookup, schematic, spice
from conftest import DESIGN, LIMITS, ROOT, netlist
from conftest import FIRST_CUT as FIRST_CUT_DESIGN

LUT = ROOT / "build" / "lut"
NETLIST = ROOT / "build" / "netlist" / "esd_detector.spice"
HELD = ROOT / "tests" / "cases" / "held_bounce.spice"
FIRST_CUT = ROOT / "tests" / "cases" / "bounce_design.toml"
CORNERS = ("tt", "ss_hot", "ff_cold", "fs_hot", "sf_cold")


@pytest.fixture(scope="module")
def predictions(listed):
    loaded = design.load(DESIGN)
    return {name: detector.predict_bounce(loaded, listed[name], LUT) for name in CORNERS}


@pytest.fixture(scope="module")
def held(listed, tmp_path_factory):
    results = benches.run(benches.read(HELD), [NETLIST], [benches.Point(listed[name]) for name in CORNERS],
                          tmp_path_factory.mktemp("held_bounce"), ("itrig_max_ua",), jobs=3)
    failed = [f"{point.name}: {result}" for point, result in results if isinstance(result, Exception)]
    if failed:
        pytest.fail("\n".join(failed))
    return {point.corner.name: result["itrig_max_ua"] for point, result in results}


def resolved_runs(listed, folder, netlist_path):
    """The held bounce with the bench's edge: the same step, written with breakpoints at its corners."""
    text = benches.read(HELD)
    edge = bounce.edge_pwl().replace("{vdd}", "0").replace("{vdd+", "{")
    assert "pwl(0 0 100n 0 101n 0.33)" in text
    results = benches.run(text.replace("pwl(0 0 100n 0 101n 0.33)", edge), [netlist_path],
                          [benches.Point(listed[name]) for name in CORNERS], folder, ("itrig_max_ua",), jobs=3)
    failed = [f"{point.name}: {result}" for point, result in results if isinstance(result, Exception)]
    if failed:
        pytest.fail("\n".join(failed))
    return {point.corner.name: result["itrig_max_ua"] for point, result in results}


@pytest.fixture(scope="module")
def held_resolved(listed, tmp_path_factory):
    return resolved_runs(listed, tmp_path_factory.mktemp("held_resolved"), NETLIST)


@pytest.fixture(scope="module")
def first_cut_resolved(listed, tmp_path_factory):
    """The same on the first cut's detector, rendered and netlisted at test time."""
    folder = tmp_path_factory.mktemp("first_cut_detector")
    sheet = schematic.write(FIRST_CUT_DESIGN, folder, ["esd_detector"])[0]
    detector_netlist = netlist(sheet, folder)
    loaded = design.load(FIRST_CUT_DESIGN)
    predicted = {name: detector.predict_bounce(loaded, listed[name], LUT).itrig_max_ua for name in CORNERS}
    return predicted, resolved_runs(listed, folder / "runs", detector_netlist)


def first_cut(tmp_path, old="", new=""):
    text = FIRST_CUT.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_kit_diffusion_by_hand():
    # 4 fingers of 25 um: two inner drains, and a source of one inner and two outer strips
    four = design.Mos("Mp2", "sg13_hv_pmos", 100.0, 0.45, 4)
    assert detector.kit_diffusion(four) == pytest.approx(
        (2 * 25 * 0.38, 2 * 2 * (25 + 0.38), 25 * (2 * 0.34 + 0.38), 2 * (25 * 3 + 2 * 0.34 + 0.38)))
    # 3 fingers of 10 um: one outer and one inner strip on each side
    three = design.Mos("Mx", "sg13_hv_nmos", 30.0, 0.45, 3)
    area, perimeter = 10 * (0.34 + 0.38), 2 * (10 * 2 + 0.34 + 0.38)
    assert detector.kit_diffusion(three) == pytest.approx((area, perimeter, area, perimeter))


def test_junction_current_by_hand(listed):
    """Mp2 of the first cut: drains of 19 um2 and 101.52 um, 100 um of it along the gate, 3.3 V to the n-well
    at tt, about 10.5 fF and 3.47 uA under 0.33 V in 1 ns."""
    table = lookup.load("sg13_hv_pmos", listed["tt"], LUT)
    farads = (table.junction("cj_area", 3.3) * 19.0 + table.junction("cj_perimeter", 3.3) * 1.52
              + table.junction("cj_gate_edge", 3.3) * 100.0)
    found = detector.predict_bounce(design.load(FIRST_CUT), listed["tt"], LUT)
    assert found.junction_farad == pytest.approx(farads, rel=1e-4)
    assert found.junction_ua == pytest.approx(farads * 0.33e9 * 1e6, rel=1e-4)


def test_drain_junction_as_ngspice_sees_it(listed, predictions, tmp_path):
    """The netlisted Mp2 carries no ad or pd, and the model's junction must match the one ngspice builds."""
    corner = listed["tt"]
    deck = "\n".join([
        "* Mp2's drain junction in the detector at its operating point",
        *spice.corner_lines(corner.process, corner.res, corner.cap), f".temp {corner.temp:g}",
        f".include {NETLIST}", f"Vh vddh 0 {corner.vdd:g}", f"Vl vddl 0 {corner.params['vddl']:g}",
        "xdet vddh vddl 0 0 esd_detector", ".control", "set num_threads=1", "op",
        "let cj_f = @n.xdet.xmp2.nsg13_hv_pmos[cjd]", "print cj_f", ".endc", ".end", ""])
    cj = spice.run(deck, tmp_path / "op", ("cj_f",))["cj_f"]
    assert predictions["tt"].junction_farad == pytest.approx(cj, rel=0.005)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: on the design sized for the floorplan "
                   "with C over the clamp (Mp2 70 um in 14 fingers), the model reads 3.3 % (ff_cold) to 3.9 % (ss_hot) "
                   "under the held bounce of 1 ns steps, though it lies within the band of the resolved edge at every "
                   "corner (next test)")
@pytest.mark.parametrize("name", CORNERS)
def test_model_against_the_held_bounce(name, predictions, held):
    """The model gives the current at the start of the edge, where it is largest. The bench's first 0.1 ns step
    averages gl's slope, which decays through R2 || R3 in about 1 ns, so the model read 0.5 to 1.9 % high on the
    first cut. Holding it within -1 to +3 % fails the junction alone (14 % low) or a junction counted twice."""
    assert 0.99 * held[name] <= predictions[name].itrig_max_ua <= 1.03 * held[name]


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: with the edge resolved by breakpoints, as the bounce bench now "
                   "has it, the first cut's schematic detector's held current peaks just after the lower corner, 3.6 to "
                   "9.1 % above the model, which gives the plateau that 1 ns steps read (design notes, section \"The "
                   "bounce model\")")
@pytest.mark.parametrize("name", CORNERS)
def test_model_against_the_resolved_held_bounce(name, first_cut_resolved):
    predicted, simulated = first_cut_resolved
    assert 0.99 * simulated[name] <= predicted[name] <= 1.03 * simulated[name]


@pytest.mark.parametrize("name", CORNERS)
def test_model_against_the_resolved_held_bounce_of_the_sized_design(name, predictions, held_resolved):
    """On the sized design, whose Mp2 is narrower and shorter, the resolved peak lies much nearer the model than
    on the first cut, and within the old edge's band at every corner."""
    assert 0.99 * held_resolved[name] <= predictions[name].itrig_max_ua <= 1.03 * held_resolved[name]


def test_wiring_adds_each_net_at_its_share(listed, predictions):
    # 3 fF to VDDH moves with the whole step: 1 uA
    loaded, tt = design.load(DESIGN), listed["tt"]
    wired = detector.predict_bounce(loaded, tt, LUT, {"vddh": 3e-15, "vss": 1e-12, "net_1": 1e-12})
    assert wired.wired_max_ua == pytest.approx(predictions["tt"].itrig_max_ua + 0.99, rel=1e-6)
    share = predictions["tt"].shares["mid_p"]
    wired = detector.predict_bounce(loaded, tt, LUT, {"mid_p": 10e-15})
    assert wired.wired_max_ua == pytest.approx(predictions["tt"].itrig_max_ua + 3.3 * share, rel=1e-6)


@pytest.mark.parametrize("old, new", [
    ('[resistor.R2]\nmodel = "rppd"\nohms = 1e3\nw_um = 0.5\n', ""),
    ('[capacitor.Cgl]\nmodel = "cap_cmim"\nfarads = 1e-12\n', ""),
    ('[mos.Mn1]\nmodel = "sg13_lv_nmos"', '[mos.Mn1]\nmodel = "sg13_lv_pmos"'),
    ('[mos.Mp2]\nmodel = "sg13_hv_pmos"', '[mos.Mp2]\nmodel = "sg13_hv_nmos"'),
])
def test_design_without_a_part_fails(listed, tmp_path, old, new):
    with pytest.raises(detector.DetectorError):
        detector.predict_bounce(design.load(first_cut(tmp_path, old, new)), listed["tt"], LUT)


def test_corner_or_tables_missing_fail(listed, tmp_path):
    loaded = design.load(FIRST_CUT)
    without_vddl = dataclasses.replace(listed["tt"], params={})
    with pytest.raises(detector.DetectorError, match="vddl"):
        detector.predict_bounce(loaded, without_vddl, LUT)
    with pytest.raises(detector.DetectorError, match="vdd"):
        detector.predict_bounce(loaded, "tt", LUT)
    with pytest.raises(lookup.TableError):
        detector.predict_bounce(loaded, listed["tt"], tmp_path)


def post(tmp_path, text, cells=None):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    lines = bounce.post(log, "ss_hot", DESIGN, LIMITS, LUT, cells)
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines)}


def test_post_step_error(tmp_path, listed):
    predicted = detector.predict_bounce(design.load(DESIGN), listed["ss_hot"], LUT).itrig_max_ua
    found = post(tmp_path, "itrig_max_ua        =  4.000000e+00 at=  1.001000e-07\n")
    assert found["bounce_err_pct"] == pytest.approx(abs(predicted - 4) / 4 * 100, rel=1e-5)
    assert found["predicted_itrig_max_ua"] == pytest.approx(predicted, rel=1e-5)


def test_post_step_adds_the_wiring_of_the_cells(tmp_path):
    cells = ROOT / "tests" / "cases" / "wiring_pieces.spice"
    plain, wired = post(tmp_path, "itrig_max_ua = 4\n"), post(tmp_path, "itrig_max_ua = 4\n", cells)
    assert wired["predicted_itrig_max_ua"] > plain["predicted_itrig_max_ua"] + 0.33 * 1.5


@pytest.mark.parametrize("text", [None, "", "itrig_max_ua = 0\n", "itrig_max_ua = four\n", "itrig_max_ua = 4e\n",
                                  "Error: measure  itrig_max_ua  max(MAX) : out of interval\n",
                                  "v_trig_max_mv = 12\n"])
def test_post_step_gives_100_for_a_missing_zero_or_garbled_figure(tmp_path, text):
    assert post(tmp_path, text)["bounce_err_pct"] == 100.0


def test_post_step_under_signoff_needs_the_run_cells(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("itrig_max_ua = 4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.chdir(ROOT)
    assert cli.main(["post", "bounce"]) == 1
    assert "cells.spice" in capsys.readouterr().err
    (tmp_path / "cells.spice").write_text(NETLIST.read_text())
    assert cli.main(["post", "bounce"]) == 0
    assert "bounce_err_pct = " in capsys.readouterr().out


def test_predict_prints_the_bounce_per_corner(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["predict", "rail_clamp", "--wiring", str(ROOT / "tests" / "cases" / "wiring_pieces.spice")]) == 0
    table = capsys.readouterr().out.split("\n\n")[1].splitlines()
    assert "itrig_max_ua" in table[1] and "with wiring" in table[1]
    assert [line.split()[0] for line in table[2:]] == list(CORNERS)


@pytest.mark.parametrize("name", ["absent.spice", "wiring_garbled.spice"])
def test_predict_with_wiring_it_cannot_read_fails(capsys, monkeypatch, name):
    monkeypatch.chdir(ROOT)
    assert cli.main(["predict", "rail_clamp", "--wiring", str(ROOT / "tests" / "cases" / name)]) == 1
    assert capsys.readouterr().err.startswith("fosrail: ")
