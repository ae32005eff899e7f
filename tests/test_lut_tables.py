"""The tables that make lut built, against direct ngspice runs and hand calculations from the kit's values."""

import numpy as np
import pytest

from fosrail import corners, lookup, lut, spice
from conftest import ROOT, need

TABLES = ROOT / "build" / "lut"
LIMITS = ROOT / "signoff" / "rail_clamp.limits.toml"
KIT, CORNERS = corners.load(LIMITS)

# off the grid in every voltage; the pMOS's n-well 3 V above its source
POINTS = {"sg13_hv_nmos": dict(vgs=1.23, vds=2.47, vsb=0.6, l_um=0.45),
          "sg13_hv_pmos": dict(vgs=1.87, vds=3.33, vsb=3.0, l_um=0.40)}
VALUES = ("id", "gm", "gds", "cgs", "cgd", "cgb", "vth")


def table(device, corner="tt"):
    return lookup.load(device, CORNERS[corner], TABLES, KIT)


def direct(device, corner, folder, vgs, vds, vsb, l_um, ac=False):
    need("ngspice")
    return lut.operating_point(lut.DEVICES[device], CORNERS[corner], folder, vgs, vds, vsb, l_um, ac)


def test_tables_exist_for_every_corner():
    for corner in CORNERS:
        for device in lut.DEVICES:
            assert table(device, corner).meta["corner"] == CORNERS[corner].record()
        assert lookup.load_passives(TABLES, CORNERS[corner], KIT).corner == corner


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("device", list(lut.DEVICES))
def test_interpolated_point_against_direct_operating_point(device, corner, tmp_path):
    point = POINTS[device]
    simulated = direct(device, corner, tmp_path, **point)
    looked_up = table(device, corner)
    for name in VALUES:
        value = looked_up.value(name, **point)
        if name == "vth":
            assert value == pytest.approx(simulated[name], abs=0.01), name
        else:
            assert value == pytest.approx(simulated[name], rel=0.01), name


def test_length_between_the_grid_lengths(tmp_path):
    # the design's 0.45 um pMOS lies between the tables' 0.40 and 0.545 um
    point = dict(POINTS["sg13_hv_pmos"], l_um=0.45)
    simulated = direct("sg13_hv_pmos", "tt", tmp_path, **point)
    looked_up = table("sg13_hv_pmos")
    for name in ("id", "gm", "cgs", "cgd"):
        assert looked_up.value(name, **point) == pytest.approx(simulated[name], rel=0.03), name
    assert looked_up.gds(**point) == pytest.approx(simulated["gds"], rel=0.05)


@pytest.mark.parametrize("device", list(lut.DEVICES))
def test_gate_capacitance_against_ac_simulation(device, tmp_path):
    # the AC gate current holds the gate-bulk overlap too, which PSP reports in no operating-point value
    point = dict(vgs=2.0, vds=3.3, vsb=0.0, l_um=lut.DEVICES[device].lengths_um[0])
    simulated = direct(device, "tt", tmp_path, ac=True, **point)
    looked_up = table(device)
    total = sum(looked_up.value(name, **point) for name in ("cgs", "cgd", "cgb"))
    assert total == pytest.approx(simulated["cgg"], rel=0.01)


@pytest.mark.parametrize("device", list(lut.DEVICES))
def test_conductances_are_slopes_of_the_current(device):
    looked_up = table(device)
    l_um = lut.DEVICES[device].lengths_um[0]

    def current(vgs, vds):
        return looked_up.id(vgs, vds, l_um=l_um)

    slope_gate = (current(2.05, 3.3) - current(1.95, 3.3)) / 0.1
    slope_drain = (current(2.0, 3.35) - current(2.0, 3.25)) / 0.1
    assert looked_up.gm(2.0, 3.3, l_um=l_um) == pytest.approx(slope_gate, rel=0.02)
    assert looked_up.gds(2.0, 3.3, l_um=l_um) == pytest.approx(slope_drain, rel=0.1)


@pytest.mark.parametrize("device", list(lut.DEVICES))
def test_threshold_against_linear_extrapolation(device):
    # at |Vds| = 50 mV the tangent at the steepest point of Id(Vgs) meets zero near Vth + Vds / 2
    looked_up = table(device)
    l_um = lut.DEVICES[device].lengths_um[0]
    vgs = looked_up.vgs
    current = looked_up.id(vgs, 0.05, l_um=l_um)
    slope = np.gradient(current, vgs)
    steepest = int(np.argmax(slope))
    extrapolated = vgs[steepest] - current[steepest] / slope[steepest] - 0.025
    assert looked_up.vth(vgs[steepest], 0.05, l_um=l_um) == pytest.approx(extrapolated, abs=0.1)
    assert 0.5 < extrapolated < 0.8


# zero-bias junction capacitances of the kit's PSP cards (sg13g2_moshv_parm.lib at mos_tt, TRJ = 21 C), and
# the bottom junction's built-in voltage and grading for the value at 3.3 V reverse bias
JUNCTION = {
    "sg13_hv_nmos": {"area": 0.85856e-15, "perimeter": 2.4557e-17, "gate_edge": 1.3846e-17, "vbi": 0.74373,
                     "grading": 0.27424},
    "sg13_hv_pmos": {"area": 0.8095e-15, "perimeter": 4.2583e-17, "gate_edge": 3.1e-17, "vbi": 0.72606,
                     "grading": 0.33078},
}


@pytest.mark.parametrize("device", list(lut.DEVICES))
def test_junction_against_the_kit_values(device):
    kit = JUNCTION[device]
    looked_up = table(device)
    assert looked_up.junction("cj_area", 0.0) == pytest.approx(kit["area"], rel=0.03)
    assert looked_up.junction("cj_perimeter", 0.0) == pytest.approx(kit["perimeter"], rel=0.03)
    assert looked_up.junction("cj_gate_edge", 0.0) == pytest.approx(kit["gate_edge"], rel=0.03)
    reverse = kit["area"] * (1 + 3.3 / kit["vbi"]) ** -kit["grading"]
    assert looked_up.junction("cj_area", 3.3) == pytest.approx(reverse, rel=0.03)


def test_junction_of_a_drawn_drain_against_direct_operating_point(tmp_path):
    need("ngspice")
    model, tt = lut.DEVICES["sg13_hv_pmos"], CORNERS["tt"]
    lines = ["* pMOS drain junction at 3 V reverse bias", *spice.corner_lines(tt.process, tt.res, tt.cap), ".temp 27",
             "Vd d 0 -3", "Vg g 0 0", "Vb b 0 0", lut.instance(model, "m0", "d", "g", "0", "b", 0.4),
             ".control", "set num_threads=1", "op", f"let x_cjd = {lut.opvar(model, 0, 'cjd')}", "print x_cjd",
             ".endc", ".end", ""]
    simulated = spice.run("\n".join(lines), tmp_path / "run", ["x_cjd"])["x_cjd"]
    area, perimeter = lut.diffusion()
    assert table("sg13_hv_pmos").drain_junction(3.0, area, perimeter, lut.FINGER_W_UM) == pytest.approx(
        simulated, rel=0.01)


# the kit's corner values: cornerRES.lib (rsh_rhigh, rsh_rppd), cornerCAP.lib (cap_carea) and the
# temperature coefficients of rmod_rhigh, res_rppd and cmim_core, all about 27 C
SHEET = {"rhigh": {"typ": 1360.0, "bcs": 1020.0, "wcs": 1700.0},
         "rppd": {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}}
END = {"rhigh": 80e-6, "rppd": 35e-6}
SHEET_TC = {"rhigh": (-2300e-6, 2.1e-6), "rppd": (170e-6, 0.4e-6)}
END_TC = {"rhigh": (-2300e-6, 2.1e-6), "rppd": (-950e-6, 0.0)}
CMIM_AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
CMIM_PERIMETER = 40e-18
CMIM_TC = (3.6e-6, 2e-9)


def factor(coefficients, temp):
    first, second = coefficients
    return 1 + first * (temp - 27) + second * (temp - 27) ** 2


@pytest.mark.parametrize("corner", list(CORNERS))
def test_passives_against_the_kit_corner_values(corner):
    spec = CORNERS[corner]
    values = lookup.load_passives(TABLES, spec, KIT)
    for model in ("rhigh", "rppd"):
        sheet = SHEET[model][spec.res] * factor(SHEET_TC[model], spec.temp)
        assert getattr(values, f"{model}_sheet") == pytest.approx(sheet, rel=0.002), model
        end = END[model] * factor(END_TC[model], spec.temp)
        assert getattr(values, f"{model}_end") == pytest.approx(end, rel=0.01), model
    assert values.cmim_area == pytest.approx(CMIM_AREA[spec.cap] * factor(CMIM_TC, spec.temp), rel=0.002)
    assert values.cmim_perimeter == pytest.approx(CMIM_PERIMETER * factor(CMIM_TC, spec.temp), rel=0.02)
