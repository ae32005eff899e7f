"""The stress table and measures of fosrail.stress: the table against the cells' netlists, the measures against
set voltages on stand-in cells, and the benches that carry them."""

import re
from dataclasses import replace

import pytest

from fosrail import benches, spice, stress
from conftest import ROOT

NETLISTS = ROOT / "build" / "netlist"
STAND_IN = ROOT / "tests" / "cases" / "stress_cells.spice"
BENCHES = ("power_on", "bounce", "power_on_high_first")
FREE = [("xdetf", "esd_detector", {"VDDH": "VDDH", "VDDL": "VDDL", "VSS": "0", "TRIG": "trigf_det"}),
        ("xclampf", "stnmos_clamp", {"VDDH": "VDDH", "VDDL": "VDDL", "VSS": "0", "TRIG": "trigf_clamp"})]


@pytest.mark.parametrize("cell", ["esd_detector", "stnmos_clamp"])
def test_the_table_holds_every_mos_of_the_schematic_netlists(cell):
    text = (NETLISTS / f"{cell}.spice").read_text()
    assert stress.check_netlist(text, cell) == len([d for d in stress.DEVICES if d.cell == cell])


def detector_text():
    return (NETLISTS / "esd_detector.spice").read_text()


@pytest.mark.parametrize("change, said", [
    # a device added to the cell
    (lambda t: t.replace(".ends", "XMn3 TRIG gl VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends", 1),
     "the netlist has mn3"),
    # a device whose gate moved to another net
    (lambda t: re.sub(r"^XMn1 TRIG gl ", "XMn1 TRIG rc ", t, flags=re.M), "mn1 sg13_lv_nmos trig rc"),
    # a device of another class
    (lambda t: re.sub(r"^(XMn1 .*?)sg13_lv_nmos", r"\1sg13_hv_nmos", t, flags=re.M), "mn1 sg13_hv_nmos"),
    # a device removed
    (lambda t: re.sub(r"^XMn2 .*$", "", t, flags=re.M), "the table has mn2"),
])
def test_a_netlist_that_differs_from_the_table_fails(change, said):
    with pytest.raises(stress.StressError, match=said):
        stress.check_netlist(change(detector_text()), "esd_detector")


def test_a_missing_cell_or_a_model_without_class_fails():
    with pytest.raises(stress.StressError, match="no subcircuit stnmos_clamp"):
        stress.check_netlist(detector_text(), "stnmos_clamp")
    text = re.sub(r"^(XMn1 .*?)sg13_lv_nmos", r"\1sg13_hv_nmos_x", detector_text(), flags=re.M)
    with pytest.raises(stress.StressError, match="no class"):
        stress.check_netlist(text, "esd_detector")


@pytest.mark.parametrize("instances, said", [
    ([], "no instance"),
    ([("xdetf", "esd_detector", {"VDDH": "VDDH", "VSS": "0", "TRIG": "t"})], "no bench net for VDDL"),
    ([("xdetf", "nokit_cell", {})], "no devices"),
    ([FREE[0], ("xdet2", "esd_detector", FREE[0][2])], "more than one instance"),
])
def test_control_refuses_a_garbled_instance_list(instances, said):
    with pytest.raises(stress.StressError, match=said):
        stress.control(instances)


def run_stress(tmp_path, **values):
    """The stress figures of the free copy's lines on the stand-in cells with set inner voltages."""
    params = {"vddh": 3.0, "vddl": 1.2, "trig": 0.0, "rc": 3.0, "glpk": 0.0, "midp": 1.8, "gtop": 1.2,
              "midn": 0.9, **values}
    lines = ["* stress measures on stand-in cells", *spice.corner_lines(),
             ".param " + " ".join(f"{name}={value:g}" for name, value in params.items()),
             f".include {STAND_IN}",
             "Vvddh VDDH 0 {vddh}", "Vvddl VDDL 0 {vddl}", "Vtrig trigf_det 0 {trig}",
             "Vsensef trigf_det trigf_clamp 0",
             "xdetf VDDH VDDL 0 trigf_det esd_detector", "xclampf VDDH VDDL 0 trigf_clamp stnmos_clamp",
             ".control", "set num_threads=1", "tran 10n 3u", *stress.control(FREE), ".endc", ".end"]
    return spice.run("\n".join(lines), tmp_path / "run", ("stress_hv_v", "stress_lv_v"))


@pytest.mark.parametrize("glpk", [1.33, 1.31])
def test_the_lv_figure_is_mn1s_largest_gate_voltage(tmp_path, glpk):
    # gl peaks at 1 us and returns to 0 V, just past and just inside the 1.32 V limit
    figures = run_stress(tmp_path, glpk=glpk)
    assert figures["stress_lv_v"] == pytest.approx(glpk, abs=1e-6)
    assert figures["stress_mn1_v"] == pytest.approx(glpk, abs=1e-6)


@pytest.mark.parametrize("rc, gtop, worst, other", [
    # Mp1's |Vgs| (rc - VDDH) against Mtop's |Vgd| (gtop - VDDH), in both orders, just past 3.63 V
    (-0.70, -0.64, "stress_mp1_v", "stress_mtop_v"),
    (-0.64, -0.70, "stress_mtop_v", "stress_mp1_v"),
])
def test_the_hv_figure_is_the_largest_over_the_devices(tmp_path, rc, gtop, worst, other):
    figures = run_stress(tmp_path, rc=rc, gtop=gtop)
    assert figures["stress_hv_v"] == pytest.approx(3.70, abs=1e-6)
    assert figures[worst] == pytest.approx(3.70, abs=1e-6)
    assert figures[other] == pytest.approx(3.64, abs=1e-6)


def test_each_terminal_pair_is_measured(tmp_path):
    # Mbot: gate VSS, drain mid_n, bulk TRIG; Mn2: gate TRIG against gl on its drain
    figures = run_stress(tmp_path, midn=-3.65, trig=0.2, glpk=-1.0)
    assert figures["stress_mbot_v"] == pytest.approx(3.65, abs=1e-6)
    assert figures["stress_mn2_v"] == pytest.approx(1.2, abs=1e-6)
    figures = run_stress(tmp_path, trig=-3.7)
    assert figures["stress_mbot_v"] == pytest.approx(3.7, abs=1e-6)


@pytest.mark.parametrize("bench", BENCHES)
def test_each_bench_carries_the_tables_lines_for_its_free_copy(bench):
    text = benches.read(ROOT / "build" / "benches" / f"{bench}.spice")
    assert "\n".join(stress.control(FREE)) in text
    for instance, cell, ports in FREE:
        nets = [ports[port] for port in stress.PORTS[cell]]
        line = f"{instance} {' '.join('GND' if net == '0' else net for net in nets)} {cell}"
        assert re.search(rf"^{line}$", text, re.M), line


def test_a_device_missing_from_the_table_leaves_the_bench_short():
    # the figure of a device that the table drops is not printed, and the netlist check names it
    short = tuple(device for device in stress.DEVICES if device.name != "Mn1")
    assert "stress_mn1_v" not in "\n".join(stress.control(FREE, short))
    with pytest.raises(stress.StressError, match="the netlist has mn1"):
        stress.check_netlist(detector_text(), "esd_detector", short)
    renamed = tuple(replace(d, g="rc") if d.name == "Mn1" else d for d in stress.DEVICES)
    with pytest.raises(stress.StressError, match="mn1"):
        stress.check_netlist(detector_text(), "esd_detector", renamed)
