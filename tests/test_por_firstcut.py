"""The power-on reset's first cut: its equations against hand calculations, and its figures against ngspice on
the cell at tt."""

import math
import re
from dataclasses import dataclass

import pytest

from fosrail import passives, corners, design, pnp, por, spice
from conftest import ROOT, need

NETLIST = ROOT / "build" / "netlist" / "por.spice"
DESIGN = ROOT / "design" / "por.toml"
INPUTS = ROOT / "design" / "por.inputs.toml"
LIMITS = ROOT / "signoff" / "por.limits.toml"

# the cell's running state, which the operating point must land in
NODESET = (".nodeset v(x1.p)={vdd-0.9} v(x1.g)=1.4 v(x1.e1)=0.65 v(x1.n2)=0.65 v(x1.e2)=0.6 v(x1.refbad)=0 "
           "v(x1.refok)={vdd}")


# equations

def test_thermal_voltage_at_27_c():
    # 8.617333e-5 V/K * 300.15 K
    assert por.thermal_voltage(27) == pytest.approx(0.0258649, rel=1e-5)


def test_bias_resistor_at_50_na():
    # 0.0258649 V * ln 8 / 50 nA = 0.0537846 V / 50 nA
    assert por.bias_resistor(50e-9, 8, 27) == pytest.approx(1.075692e6, rel=1e-5)


def test_bias_current_follows_the_resistor_and_its_factor():
    assert por.bias_current(1.075692e6, 8, 27) == pytest.approx(50e-9, rel=1e-5)
    assert por.bias_current(1.075692e6, 8, 27, rhigh_factor=0.5) == pytest.approx(100e-9, rel=1e-5)


def test_ptat_current():
    # 50 nA * 398.15 / 300.15
    assert por.ptat_current(50e-9, 125, 27) == pytest.approx(66.3252e-9, rel=1e-5)


def test_vref_adds_the_drop_of_r2():
    # 0.65 V + 9.5 * 0.0537846 V
    assert por.vref(lambda current, temp: 0.65, 9.5, 50e-9, 27, 8) == pytest.approx(1.160954, rel=1e-6)


def falling_veb(current, temp):
    """A stand-in VEB of 2 mV/K and 0.1 V per 50 nA, which the hand calculations below can follow."""
    return 0.66 - 2e-3 * (temp - 27) + 0.1 * (current / 50e-9 - 1)


@pytest.mark.parametrize("temps", [(-40, 125), (125, -40)])
def test_flat_ratio_levels_unequal_ends(temps):
    # VEB at the PTAT current: 0.794 - 0.1 * 67 / 300.15 = 0.771678 V at -40 C and 0.464 + 0.1 * 98 / 300.15
    # = 0.496650 V at 125 C; 0.275027 V over ln 8 * 8.617333e-5 V/K * 165 K = 0.0295667 V
    ratio = por.flat_ratio(falling_veb, 8, 50e-9, temps)
    assert ratio == pytest.approx(9.30192, rel=1e-5)

    def level(temp):
        return por.vref(falling_veb, ratio, por.ptat_current(50e-9, temp, 27), temp, 8)

    assert por.vref(falling_veb, 0, por.ptat_current(50e-9, -40, 27), -40, 8) != pytest.approx(
        por.vref(falling_veb, 0, por.ptat_current(50e-9, 125, 27), 125, 8), abs=0.1)
    assert level(-40) == pytest.approx(level(125), abs=1e-9)


@pytest.mark.parametrize("temps", [(-40, 125), (125, -40)])
def test_flat_ratio_of_a_rising_veb_is_negative(temps):
    # 1 mV/K over ln 8 * 8.617333e-5 V/K
    assert por.flat_ratio(lambda current, temp: 0.6 + 1e-3 * temp, 8, 50e-9, temps) == pytest.approx(-5.58059,
                                                                                                     rel=1e-5)


def ideal_veb(current, temp):
    """A pnp with nf = 1 and a fixed saturation current, whose delta-VEB is VT ln N exactly."""
    return por.thermal_voltage(temp) * math.log(current / 1e-17)


def test_delta_veb_of_an_ideal_pnp_is_vt_ln_n():
    assert por.delta_veb(ideal_veb, 50e-9, 27, 8) == pytest.approx(por.thermal_voltage(27) * math.log(8), rel=1e-9)
    assert por.core_resistor(ideal_veb, 50e-9, 8, 27) == pytest.approx(por.bias_resistor(50e-9, 8, 27), rel=1e-9)


def test_core_current_follows_rhigh():
    """With delta-VEB at VT ln N, the core's current is the plain equation's; a larger delta-VEB raises it."""
    assert por.core_current(ideal_veb, 1.075692e6, 8, 27, 0.5) == pytest.approx(100e-9, rel=1e-6)
    steeper = lambda current, temp: 1.05 * ideal_veb(current, temp)
    assert por.core_current(steeper, 1.075692e6, 8, 27) == pytest.approx(52.5e-9, rel=1e-6)


def test_core_vref_adds_r2_over_r1_times_delta_veb():
    expected = ideal_veb(50e-9, 27) + 9.5 * por.thermal_voltage(27) * math.log(8)
    assert por.core_vref(ideal_veb, 9.5, 50e-9, 27, 8) == pytest.approx(expected, rel=1e-9)


def diode_veb(current, temp):
    """2 mV/K down at 50 nA, and VT ln of the current about it, so delta-VEB is VT ln N."""
    return 0.66 - 2e-3 * (temp - 27) + por.thermal_voltage(temp) * math.log(current / 50e-9)


@pytest.mark.parametrize("temps", [(-40, 125), (125, -40)])
def test_core_flat_ratio_equals_the_plain_one_with_a_flat_resistor_and_levels_ends(temps):
    r1 = por.bias_resistor(50e-9, 8, 27)
    plain = por.flat_ratio(diode_veb, 8, 50e-9, temps)
    assert por.core_flat_ratio(diode_veb, 8, r1, temps, lambda temp: 1.0) == pytest.approx(plain, rel=1e-6)
    # rhigh 20 % higher at the cold end and 20 % lower at the hot end: a less PTAT current, and VREF still level
    factor = {-40: 1.2, 125: 0.8}
    ratio = por.core_flat_ratio(diode_veb, 8, r1, temps, factor.__getitem__)
    ends = [por.core_vref(diode_veb, ratio, por.core_current(diode_veb, r1, 8, temp, factor[temp]), temp, 8)
            for temp in (-40, 125)]
    assert ends[0] == pytest.approx(ends[1], abs=1e-9)
    assert ratio != pytest.approx(plain, rel=0.01)


def test_flat_ratio_needs_two_temperatures():
    with pytest.raises(por.FirstCutError, match="itself"):
        por.flat_ratio(falling_veb, 8, 50e-9, (27, 27))


def test_divider():
    # Rbot = 16.2 MOhm * 1.2 / 2.7, Rtop = 16.2 MOhm * (2.6 - 1.2) / 2.7, Rhys = 16.2 MOhm * (2.7 - 2.6) / 2.7
    hysteresis, top, bottom = por.divider(1.2, 2.7, 2.6, 16.2e6)
    assert (hysteresis, top, bottom) == pytest.approx((0.6e6, 8.4e6, 7.2e6), rel=1e-9)
    assert por.threshold(1.2, (hysteresis + top + bottom) / bottom, 0) == pytest.approx(2.7, rel=1e-9)
    assert por.threshold(1.2, (top + bottom) / bottom, 0) == pytest.approx(2.6, rel=1e-9)


@pytest.mark.parametrize("trips", [(2.6, 2.7), (2.7, 1.1)])
def test_divider_refuses_crossed_trips(trips):
    with pytest.raises(por.FirstCutError, match="VREF < falling < rising"):
        por.divider(1.2, *trips, 16.2e6)


def test_divider_total():
    # 3.0 V / (0.3 uA * 0.6)
    assert por.divider_total(3.0, 0.3e-6, 0.6) == pytest.approx(16.6667e6, rel=1e-5)


def test_delay_resistor():
    # 5.5 us / (2 pF * 0.55 * ln(1 / 0.4)) = 5.5 us / (2 pF * 0.55 * 0.916291)
    rd = por.delay_resistor(5.5e-6, 2e-12, 0.6, 0.55)
    assert rd == pytest.approx(5.45678e6, rel=1e-5)
    assert por.delay(rd, 2e-12, 0.6, 0.55) == pytest.approx(5.5e-6, rel=1e-9)


def test_threshold_adds_the_ramp_over_the_delay():
    # 1.2 V * 2.25 + 3.3 V/ms * 10 us
    assert por.threshold(1.2, 2.25, 3300, 10e-6) == pytest.approx(2.733, rel=1e-9)


def test_rising_trip_target():
    # 2.75 V - (3.3 V/ms * 10 us + 3.0 V/ms * 5 us) / 2
    assert por.rising_trip_target(2.75, [3300, 3000], [10e-6, 5e-6]) == pytest.approx(2.726, rel=1e-9)


# inputs

def inputs_text(old=None, new=None):
    text = INPUTS.read_text().replace('limits = "signoff/por.limits.toml"', f'limits = "{LIMITS}"')
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    return text


def test_the_limits_give_each_corner_its_hbt_corner():
    _, listed = corners.load(LIMITS)
    assert {name: corner.hbt for name, corner in listed.items()} == {
        "tt": "typ", "ss_hot": "wcs", "ff_cold": "bcs", "fs_hot": "bcs", "sf_cold": "wcs"}
    assert listed["ss_hot"].record()["hbt"] == "wcs"


def test_an_hbt_corner_that_the_kit_does_not_have_fails(tmp_path):
    path = tmp_path / "por.limits.toml"
    path.write_text(LIMITS.read_text().replace('hbt = "wcs"', 'hbt = "ss"', 1))
    with pytest.raises(corners.CornerError, match="hbt 'ss' is not a corner of the kit"):
        corners.load(path)


def test_the_inputs_load():
    inputs = por.load_inputs(INPUTS)
    assert inputs.delay["corner"] in inputs.corners
    assert list(inputs.pnp) == ["Q1", "Q2", "Q3"]


def test_a_fixed_capacitor_goes_to_the_design_file_beside_cd():
    inputs = por.load_inputs(INPUTS)
    assert inputs.fixed_capacitors == {"Cv": 0.12e-12}
    text = "\n".join(por.device_lines(inputs, {}, 2e-12))
    assert '[capacitor.Cd]\nmodel = "cap_cmim"\nfarads = 2e-12' in text
    assert '[capacitor.Cv]\nmodel = "cap_cmim"\nfarads = 1.2e-13' in text


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(por.FirstCutError, match="not found"):
        por.load_inputs(tmp_path / "por.inputs.toml")


@pytest.mark.parametrize("old, new, message", [
    ("[bias]", "[bias", "inputs.toml"),
    ("current_a = 50e-9", "current_a = \"50 nA\"", "current_a must be a number"),
    ("rising_v = 2.75", "", "rising_v must be a number"),
    ("[divider]\ncurrent_a = 0.3e-6\n", "", r"\[divider\] is missing"),
    ("[delay]", "[late]", "unknown keys late"),
    ("count = 8", "count = 4", "emitter_ratio times Q1"),
    ("farads = 0.12e-12", "farads = \"0.12 pF\"", r"\[capacitor.Cv\]: farads must be a number"),
    ("[capacitor.Cv]", "[capacitor.Cd]", "Cd is worked out from"),
])
def test_garbled_inputs_fail(tmp_path, old, new, message):
    path = tmp_path / "por.inputs.toml"
    path.write_text(inputs_text(old, new))
    with pytest.raises(por.FirstCutError, match=message):
        por.load_inputs(path)


@pytest.mark.parametrize("old, new", [('corner = "fs_hot"', 'corner = "fs_cold"'),
                                      ('corner = "tt"', 'corner = "typical"')])
def test_a_corner_that_the_limits_do_not_list_fails(tmp_path, old, new):
    path = tmp_path / "por.inputs.toml"
    path.write_text(inputs_text(old, new))
    with pytest.raises(por.FirstCutError, match="is not in .*por.limits.toml"):
        por.load_inputs(path)


# against ngspice on the cell at tt

def cell():
    """The cell's netlist, without which every comparison fails instead of passing over it."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; the comparison with ngspice runs on the cell's netlist")
    need("ngspice")
    return NETLIST


@dataclass(frozen=True)
class Equations:
    loaded: design.Design
    tt: corners.Corner
    ohms: dict
    current: float
    sweep: pnp.Sweep

    rhigh: dict

    def vref(self, temp):
        """VREF of the design's values with the core's current, on the pnp sweep and rhigh's factor at tt."""
        ratio = self.loaded.pnp["Q2"].count // self.loaded.pnp["Q1"].count
        current = por.core_current(self.sweep.veb, self.ohms["R1"], ratio, temp, self.rhigh[temp])
        return por.core_vref(self.sweep.veb, self.ohms["R2"] / self.ohms["R1"], current, temp, ratio)


@pytest.fixture(scope="module")
def equations(tmp_path_factory):
    loaded = design.load(DESIGN)
    tt = corners.load(LIMITS)[1]["tt"]
    ohms = {name: resistor.ohms for name, resistor in loaded.resistors.items()}
    ratio = loaded.pnp["Q2"].count // loaded.pnp["Q1"].count
    sweep = pnp.sweep(loaded.pnp["Q3"], tt, tmp_path_factory.mktemp("pnp"))
    stand_in = design.Design("por", "ihp-sg13g2", {}, {"R1": loaded.resistors["R1"]}, {}, DESIGN)
    measured = {temp: passives.measure(stand_in, tmp_path_factory.mktemp("rhigh"), tt.process, tt.res, tt.cap, temp)["R1"]
                for temp in (-40, 27, 125)}
    rhigh = {temp: value / measured[27] for temp, value in measured.items()}
    return Equations(loaded, tt, ohms, por.core_current(sweep.veb, ohms["R1"], ratio, 27), sweep, rhigh)


def header(tt, title):
    return [title, *spice.corner_lines(tt.process, tt.res, tt.cap, hbt=tt.hbt), ".temp 27", f".param vdd={tt.vdd:g}",
            f".include {NETLIST}", "X1 VDDH 0 RESET_N por"]


@pytest.fixture(scope="module")
def operating(tmp_path_factory):
    """The operating points of the cell at 3.3 V, run once for the tests that ask first."""
    found = {}

    def run(tt):
        if not found:
            lines = [*header(tt, "* por at tt: VREF at three temperatures and the bias current"), "Vdd VDDH 0 {vdd}",
                     NODESET, ".control", "set num_threads=1",
                     "op", "let vref_room = v(x1.vref)", "let ids_m3 = abs(@n.x1.xm3.nsg13_hv_pmos[ids])",
                     "print vref_room ids_m3",
                     "set temp=-40", "op", "let vref_cold = v(x1.vref)", "print vref_cold",
                     "set temp=125", "op", "let vref_hot = v(x1.vref)", "print vref_hot",
                     ".endc", ".end", ""]
            found.update(spice.run("\n".join(lines), tmp_path_factory.mktemp("op"),
                                   ["vref_room", "ids_m3", "vref_cold", "vref_hot"]))
        return found

    return run


def test_the_netlist_is_drawn_from_the_design_file(equations):
    text = cell().read_text()
    for name, resistor in equations.loaded.resistors.items():
        found = re.search(rf"^X{name}\s.*\bl=(\S+)", text, re.M)
        assert found, f"{NETLIST} has no X{name}"
        assert float(found.group(1)) == pytest.approx(resistor.l_um * 1e-6, rel=1e-4), \
            f"{name} in {NETLIST} is not drawn at the length of {DESIGN}; draw the netlist again"
    found = re.search(r"^XCd\s.*\bw=(\S+)", text, re.M)
    assert found and float(found.group(1)) == pytest.approx(equations.loaded.capacitors["Cd"].side_um * 1e-6,
                                                            rel=1e-4)


def test_vref_at_27_c_within_2_percent(equations, operating):
    cell()
    assert operating(equations.tt)["vref_room"] == pytest.approx(equations.vref(27), rel=0.02)


def test_vref_slope_within_1_mv_per_kelvin(equations, operating):
    cell()
    figures = operating(equations.tt)
    predicted = (equations.vref(125) - equations.vref(-40)) / 165
    simulated = (figures["vref_hot"] - figures["vref_cold"]) / 165
    assert abs(simulated - predicted) <= 1e-3, f"{simulated * 1e3:.3f} mV/K, the equation {predicted * 1e3:.3f} mV/K"


def test_bias_current_within_10_percent(equations, operating):
    cell()
    assert operating(equations.tt)["ids_m3"] == pytest.approx(equations.current, rel=0.10)


def test_rising_trip_within_3_percent(equations, tmp_path):
    cell()
    ohms = equations.ohms
    # at the default reltol the step after the trip can fall under the least timestep, and ok rises some 10 mV
    # late
    lines = [*header(equations.tt, "* por at tt: VDDH where ok rises on a 1 ms ramp from 0 V"), ".option reltol=1e-4",
             "Vdd VDDH 0 pwl(0 0 1m {vdd})", ".control", "set num_threads=1", "tran 0.1u 1m 0 1u uic",
             "let ok_over_half = v(x1.ok) - v(VDDH) / 2", "meas tran t_ok when ok_over_half=0 rise=last",
             "meas tran vddh_ok find v(VDDH) at=t_ok", ".endc", ".end", ""]
    figures = spice.run("\n".join(lines), tmp_path, ["vddh_ok"], timeout=120)
    ratio = (ohms["Rhys"] + ohms["Rtop"] + ohms["Rbot"]) / ohms["Rbot"]
    assert figures["vddh_ok"] == pytest.approx(por.threshold(equations.vref(27), ratio, 0), rel=0.03)


def test_vref_slope_of_a_shortened_r2_against_ngspice(equations, tmp_path):
    """The design's ratio is flat, where a swapped sign would pass; R2 at 80 % of its length makes VREF fall
    with temperature, and the equation must give that slope's sign and size."""
    text = cell().read_text()
    found = re.search(r"^(XR2\s.*\bl=)(\S+)", text, re.M)
    assert found, f"{NETLIST} has no XR2"
    length = float(found.group(2)) * 0.8
    copy = tmp_path / "por_short_r2.spice"
    copy.write_text(text.replace(found.group(0), f"{found.group(1)}{length:.6e}", 1))
    resistor = equations.loaded.resistors["R2"]
    r2 = design.resistor_ohms(resistor.model, resistor.w_um, length * 1e6)

    ratio = equations.loaded.pnp["Q2"].count // equations.loaded.pnp["Q1"].count
    def vref(temp):
        current = por.core_current(equations.sweep.veb, equations.ohms["R1"], ratio, temp, equations.rhigh[temp])
        return por.core_vref(equations.sweep.veb, r2 / equations.ohms["R1"], current, temp, ratio)
    predicted = (vref(125) - vref(-40)) / 165

    tt = equations.tt
    lines = ["* por at tt with R2 at 80 %", *spice.corner_lines(tt.process, tt.res, tt.cap, hbt=tt.hbt),
             ".option reltol=1e-6", f".param vdd={tt.vdd:g}", f".include {copy}", "X1 VDDH 0 RESET_N por",
             "Vdd VDDH 0 {vdd}", NODESET, ".control", "set num_threads=1",
             "set temp=-40", "op", "let vref_cold = v(x1.vref)", "print vref_cold",
             "set temp=125", "op", "let vref_hot = v(x1.vref)", "print vref_hot", ".endc", ".end", ""]
    figures = spice.run("\n".join(lines), tmp_path / "run", ["vref_cold", "vref_hot"])
    simulated = (figures["vref_hot"] - figures["vref_cold"]) / 165
    assert predicted < -2e-4 and simulated < -2e-4
    assert simulated == pytest.approx(predicted, rel=0.25), f"{simulated * 1e3:.3f} mV/K, the equation {predicted * 1e3:.3f} mV/K"
