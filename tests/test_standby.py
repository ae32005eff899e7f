import math

import pytest

from fosrail import cli, design, spice, standby
from conftest import DESIGN, ROOT, design_text, need

CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "netlist" / "rail_clamp.spice"
SIGNOFF_VALUES = ROOT / "build" / "signoff" / "rail_clamp" / "spec" / "values.csv"

# gl as the divider sets it: R3 / (R2 + R3) of VDDL, with the design file's R2 of 4.2 kOhm and R3 of 48.3 kOhm
GL = 1.2 * 48.3e3 / (4.2e3 + 48.3e3)


@pytest.fixture(scope="module")
def tt_estimate(tmp_path_factory):
    need("ngspice")
    return standby.estimate(design.load(DESIGN), tmp_path_factory.mktemp("standby"))


def block_figure(folder, mos="tt", temp=27.0, vddh=3.3, vddl=1.2):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; make netlist builds it")
    deck = (CASES / "standby_block.sp").read_text().format(
        corner="\n".join(spice.corner_lines(mos)), netlist=NETLIST, temp=temp, vddh=vddh, vddl=vddl)
    return spice.run(deck, folder, ["i_vddh_na"], name="standby_block.sp")["i_vddh_na"]


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


# estimate against simulation

def test_terms_follow_the_design_and_the_hand_biases(tt_estimate):
    terms = {term.device: term for term in tt_estimate.terms}
    assert set(terms) == {"Mp1", "Mbot"}
    loaded = design.load(DESIGN)
    assert (terms["Mp1"].w_um, terms["Mbot"].w_um) == (loaded.mos["Mp1"].w_um, loaded.mos["Mbot"].w_um)
    assert terms["Mp1"].vds == pytest.approx(3.3 - GL - 0.65)
    assert terms["Mbot"].vds == pytest.approx(1.2 - 0.70)
    assert tt_estimate.current_a == pytest.approx(sum(term.w_um * term.per_um_a for term in terms.values()))
    assert "Mbot" in standby.table(tt_estimate)


def test_estimate_against_schematic_block(tt_estimate, tmp_path):
    need("ngspice")
    result = standby.compare(tt_estimate.current_na, block_figure(tmp_path / "block"))
    assert result.within, f"estimate {result.estimate_na:.4g} nA, block {result.figure_na:.4g} nA"


def test_estimate_against_extracted_signoff_figure(tt_estimate):
    # Fails, never skips, until sign-off has written the extracted row
    figure = standby.read_figure(SIGNOFF_VALUES, netlist="layout")
    result = standby.compare(tt_estimate.current_na, figure)
    assert result.within, f"estimate {result.estimate_na:.4g} nA, sign-off {result.figure_na:.4g} nA"


# off devices and biases

def test_bias_just_past_each_limit_fails():
    loaded = design.load(DESIGN)
    assert standby.biases(loaded, vddl=standby.VTN_HV + 0.001)["Mbot"] == pytest.approx(0.001)
    with pytest.raises(standby.StandbyError, match="Mbot"):
        standby.biases(loaded, vddl=standby.VTN_HV - 0.001)

    edge = GL + standby.VTP_HV
    assert standby.biases(loaded, vddh=edge + 0.001)["Mp1"] == pytest.approx(0.001)
    with pytest.raises(standby.StandbyError, match="Mp1"):
        standby.biases(loaded, vddh=edge - 0.001)


@pytest.mark.parametrize("old, new, message", [
    ("[mos.Mbot]", "[mos.Mbottom]", "no Mbot"),
    ('[mos.Mp1]\nmodel = "sg13_hv_pmos"', '[mos.Mp1]\nmodel = "sg13_lv_pmos"', "Mp1 is sg13_lv_pmos"),
    ("[resistor.R3]", "[resistor.R4]", "no R3"),
])
def test_design_without_the_assumed_devices_fails(tmp_path, old, new, message):
    path = tmp_path / "design.toml"
    path.write_text(design_text(**{old: new}))
    with pytest.raises(standby.StandbyError, match=message):
        standby.estimate(design.load(path), tmp_path / "run")


@pytest.mark.parametrize("current", [0.0, -1e-13])
def test_unit_device_without_leakage_fails(tmp_path, monkeypatch, current):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: {"i_off": current})
    with pytest.raises(standby.StandbyError, match="not a positive leakage"):
        standby.off_current_per_um("sg13_hv_nmos", 0.45, 0.5, tmp_path)


def test_unit_decks_feed_the_drain_of_an_nmos_and_the_source_of_a_pmos():
    assert "Xunit high 0 0 0 sg13_hv_nmos w=10u l=0.45u ng=1" in standby.unit_deck("sg13_hv_nmos", 0.45, 0.5)
    assert "Xunit 0 high high high sg13_hv_pmos w=10u l=0.45u ng=1" in standby.unit_deck("sg13_hv_pmos", 0.45, 1.5)
    with pytest.raises(standby.StandbyError, match="unknown MOS model"):
        standby.unit_deck("sg13_hv_nfet", 0.45, 0.5)


# sign-off figure

def test_reads_the_figure_of_each_netlist():
    assert standby.read_figure(CASES / "standby_values.csv") == pytest.approx(0.015)
    assert standby.read_figure(CASES / "standby_values.csv", netlist="schematic") == pytest.approx(0.011793667185)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(standby.StandbyError, match="not found"):
        standby.read_figure(tmp_path / "values.csv")


def test_missing_row_fails():
    with pytest.raises(standby.StandbyError, match="no row standby_current"):
        standby.read_figure(CASES / "standby_no_row.csv")


def test_garbled_value_fails():
    with pytest.raises(standby.StandbyError, match="'0.O15' is not a number"):
        standby.read_figure(CASES / "standby_garbled_value.csv")


def test_file_without_header_fails():
    with pytest.raises(standby.StandbyError, match="header"):
        standby.read_figure(CASES / "standby_no_header.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value,unit,netlist\nstandby_current,tt temp=27,nan,nA,layout\n", "not a positive current"),
    ("row,where,value,unit,netlist\nstandby_current,tt temp=27,-0.015,nA,layout\n", "not a positive current"),
    ("row,where,value,unit,netlist\nstandby_current,tt temp=27,15,pA,layout\n", "unit 'pA'"),
    ("row,where,value,unit,netlist\nstandby_current,tt temp=27,0.015,nA\n", "4 fields"),
    ("row,where,value,unit,netlist\nstandby_current,tt temp=27,0.015,nA,layout\n"
     "standby_current,tt temp=27,0.016,nA,layout\n", "0.015, 0.016"),
])
def test_garbled_values_file_fails(tmp_path, text, message):
    with pytest.raises(standby.StandbyError, match=message):
        standby.read_figure(write(tmp_path, text))


def test_a_row_in_another_unit_is_read_in_that_unit(tmp_path):
    text = "row,where,value,unit,netlist\nbounce_current,ss_hot,9.855643,uA,layout\n"
    assert standby.read_figure(write(tmp_path, text), "bounce_current", "ss_hot", unit="uA") == pytest.approx(9.855643)
    with pytest.raises(standby.StandbyError, match="unit 'uA', not nA"):
        standby.read_figure(write(tmp_path, text), "bounce_current", "ss_hot")


# comparison band

def test_band_catches_a_factor_of_two():
    assert not standby.compare(10.0, 20.0).within
    assert not standby.compare(10.0, 5.0).within


def test_estimate_below_the_figure():
    band = standby.BAND
    assert not standby.compare(10.0, 10.0 * band * 1.001).within
    assert standby.compare(10.0, 10.0 * band * 0.999).within


def test_estimate_above_the_figure():
    band = standby.BAND
    assert not standby.compare(10.0, 10.0 / band / 1.001).within
    assert standby.compare(10.0, 10.0 / band * 1.001).within


@pytest.mark.parametrize("estimate_na, figure_na", [(10.0, 0.0), (10.0, -5.0), (10.0, math.nan), (10.0, math.inf),
                                                    (0.0, 10.0), (math.nan, 10.0)])
def test_comparison_of_no_current_fails(estimate_na, figure_na):
    with pytest.raises(standby.StandbyError, match="not a positive current"):
        standby.compare(estimate_na, figure_na)


def test_band_of_one_fails():
    with pytest.raises(standby.StandbyError, match="band"):
        standby.compare(10.0, 10.0, band=1.0)


# command

def test_standby_command(tmp_path, monkeypatch, capsys):
    need("ngspice")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["standby", "--design", str(DESIGN)]) == 0
    assert "Mbot" in capsys.readouterr().out

    # the made-up figure of the case file is near the estimate; ten times it is far outside the band
    assert cli.main(["standby", "--design", str(DESIGN), "--values", str(CASES / "standby_values.csv")]) == 0
    far = write(tmp_path, "row,where,value,unit,netlist\nstandby_current,tt temp=27,0.15,nA,layout\n")
    assert cli.main(["standby", "--design", str(DESIGN), "--values", str(far)]) == 1
    assert cli.main(["standby", "--design", str(DESIGN), "--values", str(CASES / "standby_no_row.csv")]) == 1
