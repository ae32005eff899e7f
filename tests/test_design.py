import pytest

from fosrail import design
from conftest import DESIGN, FIRST_CUT, design_text


def write(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


def test_first_cut_loads():
    loaded = design.load(FIRST_CUT)
    assert loaded.kit == "ihp-sg13g2"
    assert set(loaded.mos) == {"Mp1", "Mp2", "Mn1", "Mn2", "Mtop", "Mbot"}
    assert set(loaded.resistors) == {"R1", "R2", "R3", "Rg"}
    assert set(loaded.capacitors) == {"C", "Cgl"}
    assert loaded.mos["Mtop"].finger_w_um == 15


def test_the_design_file_is_the_sizing_s_and_loads():
    text = DESIGN.read_text()
    assert text.startswith("# Written by fosrail size rail_clamp")
    loaded = design.load(DESIGN)
    assert set(loaded.mos) == {"Mp1", "Mp2", "Mn1", "Mn2", "Mtop", "Mbot"}
    assert loaded.mos["Mtop"].w_um == 300


def test_rg_length_against_hand_calculation():
    # 10 kOhm of rppd at 0.5 um: ends 2 * 35e-6 / 0.5e-6 = 140 ohm, width 0.5 + 0.006 + 0.006 = 0.512 um,
    # (10000 - 140) ohm * 0.512 um / 260 ohm = 19.4166 um, 19.415 um on the grid
    rg = design.load(FIRST_CUT).resistors["Rg"]
    assert rg.l_um == pytest.approx(19.415, abs=0.001)
    assert rg.ohms_drawn == pytest.approx(10e3, rel=1e-3)


def test_r1_length_against_hand_calculation():
    # 250 kOhm of rhigh at 0.5 um: ends 2 * 80e-6 / 0.5e-6 = 320 ohm, width 0.5 - 0.04 - 0.04 = 0.42 um,
    # (250000 - 320) ohm * 0.42 um / 1360 ohm = 77.1071 um, 77.105 um on the grid
    r1 = design.load(FIRST_CUT).resistors["R1"]
    assert r1.l_um == pytest.approx(77.105, abs=0.001)


def test_mim_side_against_hand_calculation():
    # 2 pF at 1.5 fF/um2 and 40 aF/um: 1.5e-15 s^2 + 160e-18 s = 2e-12 gives s = 36.46 um
    c = design.load(FIRST_CUT).capacitors["C"]
    assert c.side_um == pytest.approx(36.46, abs=0.01)
    assert design.cmim_farads(c.side_um) == pytest.approx(2e-12, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="not found"):
        design.load(tmp_path / "absent.toml")


def test_unknown_kit_fails(tmp_path):
    path = write(tmp_path, design_text(**{'kit = "ihp-sg13g2"': 'kit = "nokit"'}))
    with pytest.raises(design.DesignError, match="nokit"):
        design.load(path)


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path, design_text(**{"w_um = 100": "w_um = = 100"}))
    with pytest.raises(design.DesignError):
        design.load(path)


def test_missing_size_fails(tmp_path):
    path = write(tmp_path, design_text(**{"l_um = 0.13\n": ""}))
    with pytest.raises(design.DesignError, match="l_um is missing"):
        design.load(path)


def test_text_for_number_fails(tmp_path):
    path = write(tmp_path, design_text(**{"ohms = 10e3": 'ohms = "10k"'}))
    with pytest.raises(design.DesignError, match="must be a number"):
        design.load(path)


def test_unknown_model_fails(tmp_path):
    path = write(tmp_path, design_text(**{'model = "rhigh"': 'model = "rpoly"'}))
    with pytest.raises(design.DesignError, match="rpoly"):
        design.load(path)


def test_negative_width_fails(tmp_path):
    path = write(tmp_path, design_text(**{"w_um = 300": "w_um = -300"}))
    with pytest.raises(design.DesignError, match="positive"):
        design.load(path)


def test_resistor_below_its_ends_fails(tmp_path):
    path = write(tmp_path, design_text(**{"ohms = 4.2e3": "ohms = 100"}))
    with pytest.raises(design.DesignError, match="end resistance"):
        design.load(path)
