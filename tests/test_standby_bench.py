import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from fosrail import benches, corners, design, isolation, spice
from conftest import DESIGN, ROOT

FIGURES = ("i_vddh_na", "i_vddl_na")

BENCH = ROOT / "build" / "benches" / "standby.spice"
NETLISTS = {"schematic": ROOT / "build" / "netlist" / "rail_clamp.spice",
            "rc": ROOT / "build" / "signoff" / "rail_clamp" / "netlists" / "rail_clamp.spice"}
TEMPERATURES = (27, 125, -40)
# TRIG rests where Mn1 holds it; the false operating point that the bench's .nodeset avoids had it 0.6 to 3.4 V below VSS
TRIG_REST_MV = 1.0
# ngspice's abstol: at -40 C the block leaks well under it, and a figure within it of zero is zero
ABSTOL_NA = 1e-3
PROBE = ["let v_trig_mv = v(x1.trig) * 1e3", 'echo "v_trig_mv = $&v_trig_mv"']
INNER_NET = re.compile(r"v\((x\w+)\.(\w+(?:\.\w+)+)\)", re.I)


@pytest.fixture(scope="module")
def bench():
    """The standby deck that the build wrote and sign-off runs."""
    return built_bench()


def statements(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_deck_holds_the_block_and_its_supplies(bench):
    top = statements(benches.SUBCIRCUIT.sub("", bench))
    ground = ("0", "GND")
    instances = [fields for fields in top if fields[0].lower().startswith("x") and fields[-1] == "rail_clamp"]
    assert len(instances) == 1
    name, vddh, vddl, vss, cell = instances[0]
    assert isolation.check_bench(bench, isolation.isolbox_size(design.load(DESIGN))) == 1
    assert (name, vddh, vddl, cell) == ("x1", "VDDH", "VDDL", "rail_clamp") and vss in ground

    sources = {fields[0]: fields[1:] for fields in top if fields[0].lower().startswith("v")}
    assert sources.keys() == {"Vvddh", "Vvddl"}
    assert sources["Vvddh"][0] == "VDDH" and sources["Vvddh"][1] in ground and sources["Vvddh"][2:] == ["{vdd}"]
    assert sources["Vvddl"][0] == "VDDL" and sources["Vvddl"][1] in ground and sources["Vvddl"][2:] == ["{vddl}"]


def test_deck_prints_each_figure_once_and_leaves_the_corner_out(bench):
    control = re.search(r"^\.control$(.*?)^\.endc$", bench, re.M | re.S)
    assert control and "op" in control.group(1).split()
    for figure in FIGURES:
        echoes = [line for line in bench.splitlines() if re.match(rf'echo "{figure} = \$&{figure}"$', line)]
        printed = [line for line in bench.splitlines()
                   if re.match(r"\.?(echo|print|meas)", line, re.I) and figure in line]
        assert len(echoes) == 1 and len(printed) == 1, figure
    for fields in statements(bench):
        assert fields[0].lower() not in (".lib", ".include", ".inc", ".temp", ".param"), fields


def test_standby_supply_currents_at_tt(bench, tmp_path):
    _, listed = corners.load(ROOT / "signoff" / "rail_clamp.limits.toml")
    figures = spice.run(corner_deck(bench, NETLISTS["schematic"], listed["tt"], 27), tmp_path / "run", FIGURES)

    # the gl divider is the only DC path from VDDL; Rg only feeds a gate
    resistors = design.load(DESIGN).resistors
    expected_na = 1.2 / (resistors["R2"].ohms + resistors["R3"].ohms) * 1e9
    assert figures["i_vddl_na"] == pytest.approx(expected_na, rel=0.03)
    assert 0 <= figures["i_vddh_na"] < 200


def built_bench():
    if not BENCH.is_file():
        pytest.fail(f"{BENCH} is missing; make benches writes it")
    return BENCH.read_text()


def flat_names(text):
    """Inner nets named as in the extracted netlist, which is flat below the block: x1.xdet.gl becomes
    x1.xdet_gl, as signoff rewrites a bench's probes for it."""
    return INNER_NET.sub(lambda match: f"v({match.group(1)}.{match.group(2).replace('.', '_')})", text)


def corner_deck(bench, cells, corner, temp, probe=PROBE, flat=False):
    """The bench at one corner and temperature on one netlist of the block, with TRIG's voltage printed."""
    if not cells.is_file():
        pytest.fail(f"{cells} is missing; make netlist and make signoff write the netlists")
    if flat:
        bench = flat_names(bench)
    assert bench.count("\nop\n") == 1
    bench = bench.replace("\nop\n", "\n".join(["", "op", *probe, ""]))
    return benches.deck(bench, [cells], benches.Point(corner), temp=temp)


def test_bench_converges_at_every_corner_and_temperature(tmp_path):
    bench = built_bench()
    _, listed = corners.load(ROOT / "signoff" / "rail_clamp.limits.toml")
    runs = [(kind, corner, temp, corner_deck(bench, cells, corner, temp, flat=kind == "rc"))
            for kind, cells in NETLISTS.items() for corner in listed.values() for temp in TEMPERATURES]

    def run(item):
        kind, corner, temp, deck = item
        where = f"{kind} {corner.name} {temp} C"
        try:
            figures = spice.run(deck, tmp_path / f"{kind}_{corner.name}_{temp}", FIGURES + ("v_trig_mv",))
        except spice.SpiceError as error:
            return f"{where}: {error}"
        if figures["i_vddh_na"] < -ABSTOL_NA or abs(figures["v_trig_mv"]) > TRIG_REST_MV:
            return f"{where}: i_vddh_na = {figures['i_vddh_na']:g}, v_trig_mv = {figures['v_trig_mv']:g}"
        return None

    with ThreadPoolExecutor(max_workers=3) as pool:
        failures = [failure for failure in pool.map(run, runs) if failure]
    assert len(runs) == 30
    assert not failures, "\n".join(failures)


def test_isolbox_share_against_the_isolbox_alone(tmp_path):
    """At ff_cold's process and supplies and 125 C, where the isolbox leaks most, the bench with and without
    its isolbox differ by what the isolbox alone draws at the bench's TRIG voltage."""
    bench = built_bench()
    _, listed = corners.load(ROOT / "signoff" / "rail_clamp.limits.toml")
    corner, temp = listed["ff_cold"], 125
    size = isolation.isolbox_size(design.load(DESIGN))
    without = "\n".join(line for line in bench.splitlines() if not line.startswith("XDiso "))
    assert without != bench

    figures = {}
    for name, text in (("with", bench), ("without", without)):
        deck = corner_deck(text, NETLISTS["schematic"], corner, temp)
        figures[name] = spice.run(deck, tmp_path / name, FIGURES + ("v_trig_mv",))
    share = figures["with"]["i_vddh_na"] - figures["without"]["i_vddh_na"]
    alone = isolation.alone(size, tmp_path / "alone", corner.process, temp, corner.vdd,
                            figures["with"]["v_trig_mv"] / 1e3)

    # 5 % holds the other devices' shift with TRIG's few nanovolts, and fails a factor of 2 either way
    assert alone["i_vddh_na"] > 1.0
    assert share == pytest.approx(alone["i_vddh_na"], rel=0.05), f"bench {share:.4g} nA, alone {alone}"


def test_inner_nets_take_the_extracted_names():
    line = ".nodeset v(x1.TRIG)=0 v(x1.xdet.gl)={0.98*vddl} v(x1.xclamp.mid_n)={vddl-0.25}"
    assert flat_names(line) == ".nodeset v(x1.TRIG)=0 v(x1.xdet_gl)={0.98*vddl} v(x1.xclamp_mid_n)={vddl-0.25}"
