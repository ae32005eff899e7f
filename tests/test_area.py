import json
from dataclasses import replace

import pytest

from fosrail import area, design
from conftest import FIRST_CUT, ROOT

CASES = ROOT / "tests" / "cases"
TOLERANCE = 0.10

# Bounding boxes (width, height, um) of the top cells, drawn from each design file by
#   klayout -zz -r layout/build.py -rd cell=CELL -rd design=FILE -rd out=CELL.gds
# with PDK=ihp-sg13g2 and KLAYOUT_PATH set as the Makefile sets them, and read with klayout.db's dbbox().
FIRST_CUT_DRAWN = {"esd_detector": (81.105, 63.52), "stnmos_clamp": (80.06, 26.06), "rail_clamp": (81.105, 63.52)}
MIDDLE_DRAWN = {"esd_detector": (235.52, 72.27), "stnmos_clamp": (66.22, 29.81), "rail_clamp": (235.52, 72.27)}

def check_drawn(modelled, drawn):
    for cell, (width, height) in drawn.items():
        error = modelled[cell].area_um2 / (width * height) - 1
        assert abs(error) <= TOLERANCE, f"{cell}: model {modelled[cell].area_um2:.1f} um2, drawn {width * height:.1f}"


def with_r1(loaded, ohms):
    r1 = loaded.resistors["R1"]
    longer = replace(r1, ohms=ohms, l_um=design.resistor_length_um(r1.model, ohms, r1.w_um))
    return replace(loaded, resistors={**loaded.resistors, "R1": longer})


# against drawn layouts

def test_first_cut_against_its_drawn_cells():
    modelled = area.cells(design.load(FIRST_CUT))
    check_drawn(modelled, FIRST_CUT_DRAWN)
    assert modelled["esd_detector"].area_um2 == pytest.approx(5151.8, abs=0.1)
    assert modelled["stnmos_clamp"].area_um2 == pytest.approx(2086.4, abs=0.1)
    assert modelled["rail_clamp"].area_um2 == pytest.approx(5151.8, abs=0.1)


def test_second_variant_against_its_drawn_cells():
    check_drawn(area.cells(design.load(CASES / "area_middle.toml")), MIDDLE_DRAWN)


# garbled and missing input

def test_design_without_mp1_fails_clearly():
    loaded = design.load(FIRST_CUT)
    mos = {name: device for name, device in loaded.mos.items() if name != "Mp1"}
    with pytest.raises(design.DesignError, match="mos.Mp1 is missing, and the detector needs it"):
        area.cells(replace(loaded, mos=mos))


def test_design_without_rg_fails_clearly():
    loaded = design.load(FIRST_CUT)
    resistors = {name: device for name, device in loaded.resistors.items() if name != "Rg"}
    with pytest.raises(design.DesignError, match="resistor.Rg is missing, and the clamp needs it"):
        area.cells(replace(loaded, resistors=resistors))


def test_resistor_of_unknown_material_fails():
    loaded = design.load(FIRST_CUT)
    garbled = replace(loaded.resistors["R2"], model="rsil")
    with pytest.raises(design.DesignError, match="R2: no drawn extents for a resistor of rsil"):
        area.cells(replace(loaded, resistors={**loaded.resistors, "R2": garbled}))


def test_odd_clamp_fingers_fail():
    loaded = design.load(FIRST_CUT)
    mos = {**loaded.mos, **{name: replace(loaded.mos[name], fingers=7) for name in ("Mtop", "Mbot")}}
    with pytest.raises(design.DesignError, match="even number of fingers"):
        area.cells(replace(loaded, mos=mos))


# sense checks

def test_r1_widens_the_block_only_once_it_passes_the_clamp():
    # R1 lies along the row from 1.5 um right of the TRIG riser (x = -3.1 um), and its VDDH head with its pad
    # ends 0.41 + l + 0.15 + 0.26 + 0.5 um further on, against the clamp's right edge at 74.28 um: at 100 and
    # 200 kOhm (30.8 and 61.7 um) inside it, at 500 kOhm and 1 MOhm (154.3 and 308.7 um) past it, where the block
    # widens by exactly R1's extra length.
    loaded = design.load(FIRST_CUT)
    sized = {ohms: with_r1(loaded, ohms) for ohms in (100e3, 200e3, 500e3, 1e6)}
    blocks = {ohms: area.cells(trial)["rail_clamp"] for ohms, trial in sized.items()}
    assert blocks[100e3] == blocks[200e3]
    assert blocks[200e3].area_um2 < blocks[500e3].area_um2 < blocks[1e6].area_um2
    extra = sized[1e6].resistors["R1"].l_um - sized[500e3].resistors["R1"].l_um
    assert blocks[1e6].width_um - blocks[500e3].width_um == pytest.approx(extra, abs=1e-6)
    assert blocks[1e6].height_um == blocks[100e3].height_um


def with_c(loaded, farads):
    c = loaded.capacitors["C"]
    return replace(loaded, capacitors={**loaded.capacitors, "C": replace(c, farads=farads,
                                                                           side_um=design.cmim_side_um(farads))})


def test_c_costs_area_only_once_its_plate_passes_the_rows():
    # Cgl and C stand side by side along the clamp's row from its left edge, each plate 1.2 um wider than its
    # MIM and followed by its island. On the first cut, the rows end 63.52 um above the clamp's bottom edge and
    # the clamp's right edge is 80.06 um from its left: C of 1 and 2 pF (25.8 and 36.5 um) fits inside both, and
    # at 6 and 8 pF (63.2 and 73.0 um) C's plate passes the row's end and the rows' top, so the block grows by
    # exactly the plate's extra side in each direction.
    loaded = design.load(FIRST_CUT)
    sized = {farads: with_c(loaded, farads) for farads in (1e-12, 2e-12, 6e-12, 8e-12)}
    blocks = {farads: area.cells(trial)["rail_clamp"] for farads, trial in sized.items()}
    assert blocks[1e-12] == blocks[2e-12]
    assert blocks[2e-12].area_um2 < blocks[6e-12].area_um2 < blocks[8e-12].area_um2
    extra = sized[8e-12].capacitors["C"].side_um - sized[6e-12].capacitors["C"].side_um
    assert blocks[8e-12].width_um - blocks[6e-12].width_um == pytest.approx(extra, abs=1e-6)
    assert blocks[8e-12].height_um - blocks[6e-12].height_um == pytest.approx(extra, abs=1e-6)


def test_model_against_signoff_s_area_of_the_sized_design():
    """The sized design file against the bounding boxes that the last sign-off run reported for every drawn
    cell; fails, never skips, until sign-off has run."""
    report = ROOT / "build" / "signoff" / "rail_clamp" / "report.json"
    if not report.is_file():
        pytest.fail(f"{report} is missing; make signoff writes it")
    figures = json.loads(report.read_text())["figures"]
    modelled = area.cells(design.load(ROOT / "design" / "rail_clamp.toml"))
    for cell, outline in modelled.items():
        drawn = figures[f"{cell}.area_um2"]
        assert outline.area_um2 == pytest.approx(drawn, rel=TOLERANCE), cell
