import json
import shutil

import numpy as np
import pytest

from fosrail import cli, corners, kit, lookup, lut, spice
from conftest import ROOT, need

CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "rail_clamp.limits.toml"

# three points a voltage axis and two source-bulk voltages for the nMOS, which run in a second
SMALL = lut.Grid(step=0.5, maximum=1.0, vsb_step=1.0)


@pytest.fixture(scope="module")
def spec():
    return corners.load(LIMITS)


@pytest.fixture(scope="module")
def small(tmp_path_factory, spec):
    need("ngspice")
    kit_name, listed = spec
    out = tmp_path_factory.mktemp("lut")
    lut.build(kit_name, [listed["tt"]], list(lut.DEVICES), out, jobs=3, grid=SMALL, report=lambda line: None)
    return out


def one_run(tmp_path, spec, device="sg13_hv_nmos", grid=SMALL, passives=False):
    need("ngspice")
    unit = lut.Unit(lut.DEVICES[device], spec[1]["tt"], 0, passives)
    folder = tmp_path / unit.label
    output = spice.execute(lut.deck(unit, grid), folder, name="lut.sp").output
    return unit, folder, output


# corners and kit

def test_corners_of_the_specification(spec):
    kit_name, listed = spec
    assert kit_name == "ihp-sg13g2"
    assert list(listed) == ["tt", "ss_hot", "ff_cold", "fs_hot", "sf_cold"]
    assert (listed["ss_hot"].process, listed["ss_hot"].res, listed["ss_hot"].cap) == ("ss", "wcs", "wcs")
    assert listed["ff_cold"].temp == -40


def test_table_deck_loads_the_corner_from_the_one_writer(spec):
    text = lut.deck(lut.Unit(lut.DEVICES["sg13_hv_pmos"], spec[1]["ss_hot"], 0, False), SMALL)
    assert "\n".join(spice.corner_lines("ss", "wcs", "wcs")) + "\n.temp 125\n" in text


def test_unknown_corner_fails(spec):
    with pytest.raises(corners.CornerError, match="unknown corner nocorner"):
        corners.pick(spec[1], ["tt", "nocorner"])


def test_unknown_kit_fails():
    with pytest.raises(corners.CornerError, match="unknown kit 'nokit'"):
        corners.load(CASES / "lut_nokit.limits.toml")
    with pytest.raises(kit.KitError):
        lut.build("nokit", [], list(lut.DEVICES), "unused")


def test_command_refuses_unknown_corner_and_kit(tmp_path, capsys):
    assert cli.main(["lut", "--corner", "nocorner", "--out", str(tmp_path)]) == 1
    assert "unknown corner nocorner" in capsys.readouterr().err
    assert cli.main(["lut", "--limits", str(CASES / "lut_nokit.limits.toml"), "--out", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err
    assert cli.main(["lut", "--limits", str(tmp_path / "missing.toml"), "--out", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.npz"))


def test_no_runs_at_a_time_fails(tmp_path, capsys):
    assert cli.main(["lut", "--jobs", "0", "--out", str(tmp_path)]) == 1
    assert "runs at a time" in capsys.readouterr().err


def test_unknown_device_fails():
    with pytest.raises(lut.LutError, match="sg13_lv_nmos"):
        lut.check_device("sg13_lv_nmos")


def test_grid_of_broken_steps_fails():
    with pytest.raises(lut.LutError):
        lut.Grid(step=0.05, maximum=7.0, vsb_step=0.12)


# a small build

def test_small_tables_record_corner_kit_and_grid(small):
    table = lookup.load("sg13_hv_pmos", "tt", small)
    assert table.meta["kit"] == "ihp-sg13g2"
    assert table.meta["corner"] == {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27.0, "res": "typ",
                                    "cap": "typ", "hbt": "typ"}
    assert table.meta["grid"]["vsb"] == [0.0, 6.0, 1.0]
    assert table.meta["simulator"].startswith("ngspice-45")
    assert list(table.vgs) == [0.0, 0.5, 1.0]
    assert table._arrays["id"].shape == (4, 7, 3, 3)
    assert table._arrays["id"].dtype == np.float32

    # a pMOS's current is stored as a magnitude: it grows with |Vgs| and |Vds|
    assert table.id(1.0, 1.0, l_um=0.4) > table.id(0.5, 1.0, l_um=0.4) > table.id(0.5, 0.5, l_um=0.4) > 0
    # the n-well above the source raises |Vth|
    assert table.vth(1.0, 1.0, 6.0, l_um=0.4) > table.vth(1.0, 1.0, 0.0, l_um=0.4) + 0.3


def test_small_passives_are_written(small):
    values = lookup.load_passives(small, "tt")
    assert 1300 < values.rhigh_sheet < 1420
    assert values.cmim_area > 1e-15


# failed and garbled runs

def test_crashed_run_fails_the_build(tmp_path, spec, monkeypatch):
    need("ngspice")
    monkeypatch.setattr(lut, "deck", lambda unit, grid: (CASES / "unknown_model.sp").read_text())
    device = lut.Device("sg13_hv_nmos", 1, (0.45,), 2.0)
    with pytest.raises(lut.LutError, match="1 of 1 runs failed; first: ngspice failed .*exit code 1"):
        lut.build(spec[0], [spec[1]["tt"]], [device], tmp_path, jobs=1, grid=SMALL)
    assert not list(tmp_path.glob("*.npz"))


def test_raw_of_another_grid_fails(tmp_path, spec):
    unit, folder, _ = one_run(tmp_path, spec)
    with pytest.raises(lut.LutError, match="holds 9 points, not 25"):
        lut.read_unit(unit, lut.Grid(step=0.25, maximum=1.0, vsb_step=1.0), folder)
    with pytest.raises(lut.LutError, match="does not follow the grid's sweep"):
        lut.read_unit(unit, lut.Grid(step=0.25, maximum=0.5, vsb_step=1.0), folder)


def test_passives_from_the_same_run(tmp_path, spec):
    _, folder, output = one_run(tmp_path, spec, passives=True)
    values = lut.read_passives(output, folder)
    assert values["rppd"]["sheet_ohm"] == pytest.approx(260.0, rel=1e-3)


def test_garbled_or_missing_passive_figure_fails():
    with pytest.raises(lut.LutError, match="does not hold one number"):
        lut.read_passives((CASES / "lut_passives_garbled.txt").read_text(), "case")
    text = (CASES / "lut_passives_garbled.txt").read_text().replace("r_rhigh_5 = 1.65105.e+04\n", "")
    with pytest.raises(lut.LutError, match="did not print r_rhigh_5"):
        lut.read_passives(text, "case")


def test_negative_passive_figure_fails():
    text = (CASES / "lut_passives_garbled.txt").read_text().replace("1.65105.e+04", "-1.651049e+04")
    with pytest.raises(lut.LutError, match="not a positive value"):
        lut.read_passives(text, "case")


def test_junction_axis_takes_the_lowest_source_bulk_voltage_that_reaches():
    grid = lut.Grid(step=0.5, maximum=1.0, vsb_step=0.5)
    device = lut.Device("case", 1, (1.0,), 1.0)
    # value = 10 vsb index + vds index, so each point tells where it came from
    rows = np.array([[10 * index + column for column in range(3)] for index in range(3)], dtype=float)
    vdb, tables = lut.junction_tables({"cj_area": rows}, grid, device)
    assert list(vdb) == [0.0, 0.5, 1.0, 1.5, 2.0]
    assert list(tables["cj_area"]) == [0, 1, 2, 12, 22]

    # the same with the rows in the other order
    vdb, tables = lut.junction_tables({"cj_area": rows[::-1]}, grid, device)
    assert list(tables["cj_area"]) == [20, 21, 22, 12, 2]


# the look-up's refusals

@pytest.mark.parametrize("device, point", [
    ("sg13_hv_nmos", dict(vgs=1.001, vds=0.5, vsb=0.0, l_um=0.45)),
    ("sg13_hv_nmos", dict(vgs=-0.001, vds=0.5, vsb=0.0, l_um=0.45)),
    ("sg13_hv_nmos", dict(vgs=0.5, vds=1.001, vsb=0.0, l_um=0.45)),
    ("sg13_hv_nmos", dict(vgs=0.5, vds=-0.001, vsb=0.0, l_um=0.45)),
    ("sg13_hv_nmos", dict(vgs=0.5, vds=0.5, vsb=2.001, l_um=0.45)),
    ("sg13_hv_nmos", dict(vgs=0.5, vds=0.5, vsb=-0.001, l_um=0.45)),
    ("sg13_hv_nmos", dict(vgs=0.5, vds=0.5, vsb=0.0, l_um=0.449)),
    ("sg13_hv_nmos", dict(vgs=0.5, vds=0.5, vsb=0.0, l_um=2.001)),
    ("sg13_hv_pmos", dict(vgs=0.5, vds=0.5, vsb=6.001, l_um=0.4)),
    ("sg13_hv_pmos", dict(vgs=0.5, vds=0.5, vsb=0.0, l_um=0.399)),
    ("sg13_hv_pmos", dict(vgs=float("nan"), vds=0.5, vsb=0.0, l_um=0.4)),
])
def test_point_just_outside_the_grid_fails(small, device, point):
    table = lookup.load(device, "tt", small)
    with pytest.raises(lookup.TableError):
        table.id(**point)


def test_points_on_the_grid_edges_pass(small):
    table = lookup.load("sg13_hv_nmos", "tt", small)
    assert table.id(1.0, 1.0, 2.0, l_um=2.0) > 0
    assert table.id(0.0, 0.0, 0.0, l_um=0.45) == pytest.approx(0.0, abs=1e-12)
    assert table.junction("cj_area", 3.0) < table.junction("cj_area", 0.0)
    with pytest.raises(lookup.TableError):
        table.junction("cj_area", 3.001)


def test_missing_table_fails(small):
    with pytest.raises(lookup.TableError, match="no table"):
        lookup.load("sg13_hv_nmos", "ss_hot", small)
    with pytest.raises(lookup.TableError, match="no passives"):
        lookup.load_passives(small, "ss_hot")


def test_table_of_another_corner_fails(small, tmp_path, spec):
    shutil.copy(lut.table_path(small, "sg13_hv_nmos", "tt"), lut.table_path(tmp_path, "sg13_hv_nmos", "ss_hot"))
    with pytest.raises(lookup.TableError, match="made for corner 'tt', not 'ss_hot'"):
        lookup.load("sg13_hv_nmos", "ss_hot", tmp_path)

    shutil.copy(lut.passives_path(small, "tt"), lut.passives_path(tmp_path, "ss_hot"))
    with pytest.raises(lookup.TableError, match="made for corner 'tt'"):
        lookup.load_passives(tmp_path, "ss_hot")


def test_table_of_a_corner_defined_otherwise_fails(small, spec):
    changed = corners.Corner("tt", "tt", 3.3, 25.0, "typ", "typ")
    with pytest.raises(lookup.TableError, match="but the specification has"):
        lookup.load("sg13_hv_nmos", changed, small)
    assert lookup.load("sg13_hv_nmos", spec[1]["tt"], small).corner == "tt"


def rewrite(path, **changes):
    with np.load(path) as stored:
        arrays = {name: stored[name] for name in stored.files}
    meta = json.loads(str(arrays["meta"]))
    for name, value in changes.items():
        if name == "meta":
            meta.update(value)
        else:
            arrays[name] = value
    arrays["meta"] = np.array(json.dumps(meta))
    np.savez(path, **arrays)


def test_table_of_another_kit_fails(small, tmp_path):
    path = lut.table_path(tmp_path, "sg13_hv_nmos", "tt")
    shutil.copy(lut.table_path(small, "sg13_hv_nmos", "tt"), path)
    rewrite(path, meta={"kit": "nokit"})
    with pytest.raises(lookup.TableError, match="made for kit 'nokit'"):
        lookup.load("sg13_hv_nmos", "tt", tmp_path)
    with pytest.raises(kit.KitError):
        lookup.load("sg13_hv_nmos", "tt", small, kit_name="nokit")


def test_table_of_another_device_fails(small, tmp_path):
    shutil.copy(lut.table_path(small, "sg13_hv_pmos", "tt"), lut.table_path(tmp_path, "sg13_hv_nmos", "tt"))
    with pytest.raises(lookup.TableError, match="holds 'sg13_hv_pmos'"):
        lookup.load("sg13_hv_nmos", "tt", tmp_path)


def test_garbled_tables_fail(small, tmp_path):
    path = lut.table_path(tmp_path, "sg13_hv_nmos", "tt")
    source = lut.table_path(small, "sg13_hv_nmos", "tt")

    path.write_bytes(source.read_bytes()[:2000])
    with pytest.raises(lookup.TableError, match="cannot be read"):
        lookup.load("sg13_hv_nmos", "tt", tmp_path)

    shutil.copy(source, path)
    with np.load(path) as stored:
        values = stored["gm"].copy()
    values[0, 0, 1, 1] = np.nan
    rewrite(path, gm=values)
    with pytest.raises(lookup.TableError, match="gm holds a value that is not finite"):
        lookup.load("sg13_hv_nmos", "tt", tmp_path)

    shutil.copy(source, path)
    rewrite(path, gds=values[:, :, :2, :])
    with pytest.raises(lookup.TableError, match="gds is"):
        lookup.load("sg13_hv_nmos", "tt", tmp_path)


def test_garbled_passives_fail(small, tmp_path):
    path = lut.passives_path(tmp_path, "tt")
    record = json.loads(lut.passives_path(small, "tt").read_text())
    del record["rppd"]["sheet_ohm"]
    path.write_text(json.dumps(record))
    with pytest.raises(lookup.TableError, match="cannot be read"):
        lookup.load_passives(tmp_path, "tt")

    path.write_text(lut.passives_path(small, "tt").read_text()[:100])
    with pytest.raises(lookup.TableError, match="cannot be read"):
        lookup.load_passives(tmp_path, "tt")


def test_direct_operating_point_of_an_unknown_process_fails(tmp_path):
    need("ngspice")
    corner = corners.Corner("case", "nokit", 3.3, 27.0, "typ", "typ")
    with pytest.raises(lut.LutError, match="unknown MOS corner 'nokit'"):
        lut.operating_point(lut.DEVICES["sg13_hv_nmos"], corner, tmp_path, 1.0, 1.0, 0.0, 0.45)
