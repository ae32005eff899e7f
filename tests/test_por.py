"""The power-on reset's sheets, netlist and benches at schematic level."""

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, kit_environment, netlist
from fosrail import datasheet, design, schematic, spice

POR_DESIGN = ROOT / "design" / "por.toml"
POR_LIMITS = ROOT / "signoff" / "por.limits.toml"
BUILT = ROOT / "build" / "xschem"
NETLIST = ROOT / "build" / "netlist" / "por.spice"
RAMP = ROOT / "build" / "benches" / "por_ramp.spice"
RUN = ROOT / "build" / "signoff" / "por"
CORNERS = {
    "tt": ("tt", 3.3, 27, "typ"), "ss_hot": ("ss", 3.0, 125, "wcs"), "ff_cold": ("ff", 3.6, -40, "bcs"),
    "fs_hot": ("fs", 3.0, 125, "bcs"), "sf_cold": ("sf", 3.6, -40, "wcs"),
}


def test_the_committed_sheets_are_the_render_of_the_design_file():
    assert schematic.differing(ROOT / "xschem", BUILT, schematic.POR_SHEETS) == []


def test_the_template_is_the_drawing_scripts_output():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "draw_por.py"), "--check"])
    assert result.returncode == 0, "fosrail/templates/por.sch.j2 differs from scripts/draw_por.py's drawing"


def _devices(text):
    found = {}
    for line in text.splitlines():
        if line[:1] in "Xx":
            words = line.split()
            found[words[0][1:]] = words
    return found


def test_every_device_of_the_design_file_is_in_the_netlist_with_its_size():
    loaded = design.load(POR_DESIGN)
    devices = _devices(NETLIST.read_text())
    for name, mos in loaded.mos.items():
        words = devices[name]
        assert words[5] == mos.model and f"w={mos.w_um:g}u" in words and f"l={mos.l_um:g}u" in words, name
    for name, resistor in loaded.resistors.items():
        assert f"l={resistor.l_um}e-6" in devices[name] and devices[name][4] == "rhigh", name
    for name, pnp in loaded.pnp.items():
        drawn = [key for key in devices if key == name or key.startswith(f"{name}_")]
        assert len(drawn) == pnp.count, name
        assert all(devices[key][4] == "pnpMPA" and "m=1" in devices[key] for key in drawn)
    assert len(devices) == len(loaded.mos) + len(loaded.resistors) + len(loaded.capacitors) + sum(
        pnp.count for pnp in loaded.pnp.values())


def _iq_figures(corner):
    log = RUN / "spec" / "por_iq" / corner / "run.log"
    return spice.parse_figures(log.read_text()) if log.is_file() else pytest.fail(f"{log} is missing")


@pytest.mark.parametrize("corner", CORNERS)
def test_the_branches_of_por_iq_add_up_to_its_total(corner):
    figures = _iq_figures(corner)
    branches = [figures[name] for name in ("i_divider_ua", "i_reference_ua", "i_comparator_ua", "i_rest_ua")]
    assert all(branch > 0 for branch in branches)
    assert sum(branches) == pytest.approx(figures["i_vddh_ua"], rel=0.02)


def test_the_quiescent_row_is_the_por_iq_total():
    values = {value.corner: value.value for value in datasheet.read_values(RUN / "spec" / "values.csv")
              if value.row == "quiescent_current"}
    for corner in CORNERS:
        assert values[corner] == pytest.approx(_iq_figures(corner)["i_vddh_ua"], rel=1e-4)


# the ramp bench on a chosen netlist of the cell

def deck(bench, cell, corner):
    process, vdd, temp, passive = CORNERS[corner]
    lines = ["* por bench", *spice.corner_lines(process, passive, passive), f".lib cornerHBT.lib hbt_{passive}",
             f".temp {temp}", f".param vdd={vdd}", f".include {cell}"]
    body = [line for line in bench.read_text().splitlines() if not line.startswith("**")]
    return "\n".join(lines + body) + "\n.end\n"


def ramp_figures(cell, folder, corners=CORNERS):
    def one(corner):
        return corner, spice.run(deck(RAMP, cell, corner), folder / corner, ["v_rise_v", "v_out_max_v"], timeout=120)
    with ThreadPoolExecutor(4) as pool:
        return dict(pool.map(one, corners))


def test_the_ramp_bench_on_the_built_netlist_gives_signoffs_figures(tmp_path):
    values = {(value.row, value.corner): value.value for value in datasheet.read_values(RUN / "spec" / "values.csv")
              if not value.sample}
    found = ramp_figures(NETLIST, tmp_path, ["tt", "fs_hot"])
    for corner, figures in found.items():
        assert figures["v_rise_v"] == pytest.approx(values[("rising_threshold", corner)], abs=2e-3)
        assert figures["t_delay_us"] == pytest.approx(values[("release_delay", corner)], rel=0.01)


def _copy_with(patch, folder):
    """The project's sources in folder with the patch applied, and the cell netlisted from them."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    copy = folder / "project"
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True,
                   capture_output=True)
    env = kit_environment(folder)
    subprocess.run([sys.executable, "-m", "fosrail.cli", "schematic", "por", "--design", "design/por.toml",
                    "--out", str(folder / "sheets"), "--cells", "por"], cwd=copy, check=True, env=env,
                   capture_output=True)
    return netlist(folder / "sheets" / "por.sch", folder)


def test_the_patch_removes_only_the_start_up_device(tmp_path):
    cell = _copy_with("por_no_startup.patch", tmp_path)
    assert set(_devices(NETLIST.read_text())) - set(_devices(cell.read_text())) == {"Ms1"}


def test_without_its_start_up_the_reset_is_never_released_at_any_corner(tmp_path):
    """All nodes start at 0 V, so a reference with no start-up stays in its zero-current state."""
    cell = _copy_with("por_no_startup.patch", tmp_path)
    for corner, figures in ramp_figures(cell, tmp_path / "runs").items():
        assert figures["v_rise_v"] == 0 and figures["t_delay_us"] == 0, corner


def test_with_its_start_up_the_reset_is_released_in_the_window_at_every_corner(tmp_path):
    for corner, figures in ramp_figures(NETLIST, tmp_path).items():
        assert 2.55 <= figures["v_rise_v"] <= 2.95, corner


# stand-ins for the reset whose RESET_N follows VDDH over the listed supply windows and is 0 elsewhere
STAND_INS = {
    "released_once": ("V(VDDH) > 2.8", 0.0, 1),
    "released_early_at_1v1": ("(V(VDDH) > 1.1 && V(VDDH) < 1.3) || V(VDDH) > 2.8", 1.3, 2),
    "up_at_1v0": ("V(VDDH) < 1.2 || V(VDDH) > 2.8", 1.2, 2),
    "never_released": ("V(VDDH) > 9", 0.0, 0),
}


@pytest.mark.parametrize("bench, ramps", [("por_mid", ("10us", "20us", "50us", "100us", "200us", "500us")),
                                          ("por_slow", ("3ms", "10ms", "100ms"))])
@pytest.mark.parametrize("name", STAND_INS)
def test_the_held_low_and_release_reads_on_a_stand_in(tmp_path, bench, ramps, name):
    """Each ramp of the bench on a behavioural RESET_N: the highest from 1.0 V to 50 mV below the last release
    (within 50 mV, a step of the 10 us ramp) and the count of releases, exactly."""
    window, highest, releases = STAND_INS[name]
    stand_in = [".subckt por VDDH VSS RESET_N", f"B1 RESET_N VSS V = ({window}) ? V(VDDH) : 0",
                "R1 RESET_N VSS 1meg", ".ends"]
    body = [line for line in (ROOT / "build" / "benches" / f"{bench}.spice").read_text().splitlines()
            if not line.startswith("**")]
    text = "\n".join(["* stand-in bench", ".param vdd=3.3", *stand_in, *body]) + "\n.end\n"
    names = [f"{kind}_{ramp}{unit}" for ramp in ramps for kind, unit in (("v_out_max", "_v"), ("releases", ""))]
    # the bench's measures print t_one and the like once a ramp, so only its own figures are read
    output = spice.execute(text, tmp_path / "run", timeout=300).output
    found = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)\s*$", output, re.M) if key in names}
    assert sorted(found) == sorted(names)
    for ramp in ramps:
        assert found[f"releases_{ramp}"] == releases, ramp
        assert found[f"v_out_max_{ramp}_v"] == pytest.approx(highest, abs=0.05), ramp
