import os
import re
import subprocess

import klayout.db as db
import pytest

from fosrail import lef
from conftest import ROOT, build_layout, kit_environment, need

SYMBOL = ROOT / "xschem" / "rail_clamp.sym"
COMMITTED = ROOT / "lef" / "rail_clamp.lef"
SITE_LEF = lef.TECH_LEF.parent / "sg13g2_stdcell.lef"
PLACE = ROOT / "tests" / "cases" / "place_block.tcl"
ROUTE = ROOT / "tests" / "cases" / "route_block.tcl"

# GDS numbers of the kit's metals, as the layout scripts draw them, written here apart from the layer map
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}


def read_lef(text):
    """The one MACRO of a LEF file we wrote: its header, pins and obstructions, coordinates in um."""
    words = re.sub(r"#.*", "", text).replace(";", " ; ").split()
    macro = {"pins": {}, "obs": []}
    at, pin, shapes, layer = words.index("MACRO") + 2, None, None, None
    macro["name"] = words[at - 1]
    while True:
        word = words[at]
        if word == "END" and shapes is not None:
            shapes, at = None, at + 1
        elif word == "END" and pin is not None:
            pin, at = None, at + 2
        elif word == "END":
            return macro
        elif word == "PIN":
            pin = macro["pins"].setdefault(words[at + 1], {"shapes": []})
            at += 2
        elif word == "PORT":
            shapes, at = pin["shapes"], at + 1
        elif word == "OBS":
            shapes = macro["obs"] = []
            at += 1
        else:
            end = words.index(";", at)
            rest, at = words[at + 1:end], end + 1
            if shapes is not None and word == "LAYER":
                layer = rest[0]
            elif shapes is not None and word == "RECT":
                shapes.append((layer, db.DBox(*map(float, rest))))
            elif pin is not None:
                pin[word] = " ".join(rest)
            else:
                macro[word] = rest


def obstruction(macro, metal):
    region = db.Region()
    for layer, box in macro["obs"]:
        if layer == metal:
            region.insert(box.to_itype(0.001))
    return region


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The block drawn by the layout scripts, and the LEF written from it."""
    folder = tmp_path_factory.mktemp("lef")
    result, gds = build_layout(folder, kit_environment(folder), cell="rail_clamp")
    assert result.returncode == 0, result.stderr
    out = folder / "rail_clamp.lef"
    lef.write(gds, "rail_clamp", SYMBOL, out)
    layout = db.Layout()
    layout.read(str(gds))
    return gds, layout, layout.cell("rail_clamp"), out.read_text()


def test_outline_is_the_cells_extent(drawn):
    _, layout, top, text = drawn
    macro = read_lef(text)
    box = top.dbbox()
    assert macro["CLASS"] == ["BLOCK"]
    assert macro["SIZE"] == [f"{box.width():.3f}", "BY", f"{box.height():.3f}"]
    assert macro["ORIGIN"] == [f"{-box.left:.3f}", f"{-box.bottom:.3f}"]
    assert macro["FOREIGN"] == ["rail_clamp"]
    assert "SITE" not in macro


def test_every_port_is_a_pin_on_its_labelled_pin_shape(drawn):
    _, layout, top, text = drawn
    macro = read_lef(text)
    assert list(macro["pins"]) == ["VDDH", "VDDL", "VSS"]
    assert {name: (pin["DIRECTION"], pin["USE"]) for name, pin in macro["pins"].items()} == {
        "VDDH": ("INOUT", "POWER"), "VDDL": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}

    for metal, number in METALS.items():
        labels = [shape.dtext for shape in top.shapes(layout.layer(number, 25)).each(db.Shapes.STexts)]
        pins = [shape.dbox for shape in top.shapes(layout.layer(number, 2)).each()]
        for label in labels:
            under = [box for box in pins if box.contains(db.DPoint(label.x, label.y))]
            assert len(under) == 1, (label.string, metal)
            assert macro["pins"][label.string]["shapes"] == [(metal, under[0])]


def test_every_drawn_metal_is_under_a_pin_or_obs(drawn):
    _, layout, top, text = drawn
    macro = read_lef(text)
    for metal, number in METALS.items():
        drawn_metal = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        cover = obstruction(macro, metal)
        for pin in macro["pins"].values():
            for layer, box in pin["shapes"]:
                if layer == metal:
                    cover.insert(box.to_itype(0.001))
        assert (drawn_metal - cover).is_empty(), metal
        if drawn_metal.is_empty():
            assert cover.is_empty(), f"OBS on {metal}, which the block does not draw"

    # the capacitors' plates lie under obstructions of Metal5 and TopMetal1
    plates = db.Region(top.begin_shapes_rec(layout.layer(36, 0)))
    assert not plates.is_empty()
    for metal in ("Metal5", "TopMetal1"):
        assert (plates - obstruction(macro, metal)).is_empty(), metal


def test_obs_leaves_each_pin_a_way_in_from_the_outline(drawn):
    _, _, top, text = drawn
    macro = read_lef(text)
    box = top.dbbox()
    for name, pin in macro["pins"].items():
        for metal, shape in pin["shapes"]:
            assert (obstruction(macro, metal) & db.Region(shape.to_itype(0.001))).is_empty(), name
            assert shape.right == box.right or shape.left == box.left, name


def test_names_only_layers_of_the_kits_tech_lef(drawn):
    tech = set(re.findall(r"^LAYER\s+(\S+)", lef.TECH_LEF.read_text(), re.M))
    used = set(re.findall(r"LAYER\s+(\S+)\s*;", drawn[3]))
    assert used and used <= tech, used - tech


def test_writes_the_same_file_twice(drawn, tmp_path):
    gds, _, _, text = drawn
    lef.write(gds, "rail_clamp", SYMBOL, tmp_path / "again.lef")
    assert (tmp_path / "again.lef").read_text() == text


def test_header_says_generated_and_names_its_generator(drawn):
    first = drawn[3].splitlines()[0]
    assert first.startswith("# Generated by `fosrail lef`")


# failures of the writer on the drawn block

def edited(drawn, tmp_path, change):
    """A copy of the drawn block's GDS with change(layout, top) applied."""
    layout = db.Layout()
    layout.read(str(drawn[0]))
    change(layout, layout.cell("rail_clamp"))
    path = tmp_path / "edited.gds"
    layout.write(str(path))
    return path


def write_edited(drawn, tmp_path, change):
    return lef.write(edited(drawn, tmp_path, change), "rail_clamp", SYMBOL, tmp_path / "edited.lef")


def drop_label(name):
    def change(layout, top):
        for index in layout.layer_indexes():
            for shape in list(top.shapes(index).each(db.Shapes.STexts)):
                if shape.text_string == name:
                    top.shapes(index).erase(shape)
    return change


def test_fails_on_a_port_without_a_label(drawn, tmp_path):
    with pytest.raises(lef.LefError, match="the port VDDL has no label"):
        write_edited(drawn, tmp_path, drop_label("VDDL"))


def test_fails_on_a_label_on_a_layer_that_the_tech_lef_does_not_name(drawn, tmp_path):
    def change(layout, top):
        drop_label("VDDL")(layout, top)
        top.shapes(layout.layer(36, 25)).insert(db.DText("VDDL", db.DTrans(db.DVector(40.0, 22.28))))
    with pytest.raises(lef.LefError, match="label VDDL .* GDS layer 36/25"):
        write_edited(drawn, tmp_path, change)


def test_fails_on_a_label_that_names_no_port(drawn, tmp_path):
    def change(layout, top):
        top.shapes(layout.layer(10, 25)).insert(db.DText("TRIG", db.DTrans(db.DVector(40.0, 22.28))))
    with pytest.raises(lef.LefError, match="label TRIG .* names no port"):
        write_edited(drawn, tmp_path, change)


def test_fails_on_a_missing_gds(tmp_path):
    with pytest.raises(lef.LefError, match="not found"):
        lef.write(tmp_path / "none.gds", "rail_clamp", SYMBOL, tmp_path / "out.lef")


def test_fails_on_a_garbled_gds(drawn, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n" * 20)
    with pytest.raises(lef.LefError, match="cannot read GDS"):
        lef.write(path, "rail_clamp", SYMBOL, tmp_path / "out.lef")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(drawn[0].read_bytes()[:5000])
    with pytest.raises(lef.LefError, match="cannot read GDS|has no cell"):
        lef.write(cut, "rail_clamp", SYMBOL, tmp_path / "out.lef")
    assert not (tmp_path / "out.lef").exists()


def test_fails_on_a_gds_without_the_cell(drawn, tmp_path):
    with pytest.raises(lef.LefError, match="has no cell nokit_block"):
        lef.write(drawn[0], "nokit_block", SYMBOL, tmp_path / "out.lef")


# limits and picks on small drawn cases

def tiny(tmp_path, pin_box, label_at=None, label_layer=(10, 25), drawn_box=None, name="VDDL"):
    """A cell whose outline is a Metal1 box from 0 0 to 10 10, with one Metal2 pin."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 10, 10))
    top.shapes(layout.layer(10, 0)).insert(drawn_box or pin_box)
    top.shapes(layout.layer(10, 2)).insert(pin_box)
    at = label_at or pin_box.center()
    top.shapes(layout.layer(*label_layer)).insert(db.DText(name, db.DTrans(db.DVector(at.x, at.y))))
    path = tmp_path / "tiny.gds"
    layout.write(str(path))
    return path


def write_tiny(path, ports=(("VDDL", "INOUT", "POWER"),)):
    tech = lef.read_tech()
    return lef.abstract(path, "tiny", list(ports), tech, lef.read_map(lef.LAYER_MAP, tech))


def test_metal2_widest_spacing_is_read_from_its_table():
    tech = lef.read_tech()
    assert tech.layers["Metal2"].spacing == pytest.approx(0.6)
    assert tech.layers["TopMetal1"].spacing == pytest.approx(1.64)
    assert tech.grid == pytest.approx(0.005)


def test_a_pin_just_within_the_spacing_of_the_side_is_reached(tmp_path):
    # Metal2's widest spacing is 0.6 um
    block = write_tiny(tiny(tmp_path, db.DBox(2, 4, 9.4, 4.5)))
    assert [pin.name for pin in block.pins] == ["VDDL"]


def test_a_pin_just_past_the_spacing_of_the_side_fails(tmp_path):
    with pytest.raises(lef.LefError, match="PIN VDDL on Metal2 .* reaches no side"):
        write_tiny(tiny(tmp_path, db.DBox(2, 4, 9.395, 4.5)))


def test_a_pin_off_its_drawn_metal_fails(tmp_path):
    path = tiny(tmp_path, db.DBox(2, 4, 10, 4.5), drawn_box=db.DBox(2, 4, 9, 4.5))
    with pytest.raises(lef.LefError, match="reaches off the drawn Metal2"):
        write_tiny(path)


def test_a_label_on_no_metal_fails(tmp_path):
    path = tiny(tmp_path, db.DBox(2, 4, 10, 4.5), label_at=db.DPoint(5, 7))
    with pytest.raises(lef.LefError, match="lies on no Metal2"):
        write_tiny(path)


def test_a_pin_off_the_grid_fails(tmp_path):
    with pytest.raises(lef.LefError, match="off the 0.005 um grid"):
        write_tiny(tiny(tmp_path, db.DBox(2, 4.001, 10, 4.5)))


def test_the_halo_round_a_pin_is_the_layers_widest_spacing(tmp_path):
    block = write_tiny(tiny(tmp_path, db.DBox(2, 4, 10, 4.5)))
    kept = db.DBox(0, 0, 10, 10)
    obstructed = db.Region()
    for box in block.obstructions["Metal2"]:
        obstructed.insert(box.to_itype(0.001))
    free = db.Region(kept.to_itype(0.001)) - obstructed
    assert free.bbox().to_dtype(0.001) == db.DBox(1.4, 3.4, 10, 5.1)
    assert list(block.obstructions) == ["Metal1", "Metal2"]


def test_the_widest_spacing_is_taken_in_either_order(tmp_path):
    layers = ("LAYER Metal1\n  TYPE ROUTING ;\n  SPACING {a} ;\n  SPACINGTABLE\n  PARALLELRUNLENGTH 0.00 1.00\n"
              "  WIDTH 0.00 0.18 0.18\n  WIDTH 0.30 0.18 {b} ;\nEND Metal1\n")
    for a, b, widest in (("0.7", "0.22", 0.7), ("0.2", "0.9", 0.9)):
        path = tmp_path / "tech.lef"
        path.write_text("MANUFACTURINGGRID 0.005 ;\n" + layers.format(a=a, b=b))
        assert lef.read_tech(path).layers["Metal1"].spacing == pytest.approx(widest)


def test_a_garbled_or_missing_tech_lef_or_map_fails(tmp_path):
    with pytest.raises(lef.LefError, match="not found"):
        lef.read_tech(tmp_path / "none.lef")
    path = tmp_path / "tech.lef"
    path.write_text("VERSION 5.7 ;\nLAYER Metal1\n  TYPE ROUTING ;\nEND Metal1\n")
    with pytest.raises(lef.LefError, match="no MANUFACTURINGGRID"):
        lef.read_tech(path)
    path.write_text("MANUFACTURINGGRID 0.005 ;\nLAYER Metal1\n  TYPE ROUTING ;\nEND Metal1\n")
    with pytest.raises(lef.LefError, match="has no SPACING"):
        lef.read_tech(path)
    garbled = tmp_path / "garbled.map"
    garbled.write_text(lef.LAYER_MAP.read_text() + "\nMetal2 NET 10\n")
    with pytest.raises(lef.LefError, match="garbled line"):
        lef.read_map(garbled, lef.read_tech())


def test_a_symbol_pin_with_an_unknown_dir_or_use_fails(tmp_path):
    for old, new, says in (("dir=inout use=power}", "dir=sideways use=power}", "dir=sideways"),
                           ("use=ground", "use=earth", "use=earth")):
        path = tmp_path / "block.sym"
        path.write_text(SYMBOL.read_text().replace(old, new, 1))
        with pytest.raises(lef.LefError, match=says):
            lef.symbol_ports(path)


# OpenROAD reads the committed LEF and places the block

def openroad(script, block_lef, folder):
    need("openroad")
    env = dict(os.environ, TECH_LEF=str(lef.TECH_LEF), SITE_LEF=str(SITE_LEF), BLOCK_LEF=str(block_lef),
               CELL="rail_clamp", RUN_DIR=str(folder))
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)


def place(block_lef, folder):
    """What OpenROAD reads back from block_lef after placing one instance at 40 50; fails on any warning."""
    result = openroad(PLACE, block_lef, folder)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "\ndone" not in "\n" + output:
        raise AssertionError(f"openroad failed ({result.returncode}):\n{output[-2000:]}")
    # the block has no Liberty cell, and the floorplan snaps its core to the rows: both are expected
    odd = [line for line in output.splitlines() if re.search(r"\[(WARNING|ERROR)", line)
           and not re.search(r"ORD-2011|IFP-0028", line)]
    if odd:
        raise AssertionError("openroad warned while reading the LEF:\n" + "\n".join(odd))
    found = {"pin": [], "obs": [], "placed_pin": {}}
    for line in output.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "master":
            found["master"] = fields[1:]
        elif fields[0] == "pin":
            found["pin"].append(fields[1:])
        elif fields[0] == "placed":
            found["placed"] = fields[1:]
        elif fields[0] == "placed_pin":
            found["placed_pin"][fields[1]] = [int(value) for value in fields[2:]]
    return found


def nm(value):
    return round(float(value) * 1000)


def test_openroad_places_the_block_with_its_size_class_and_pins_as_written(tmp_path):
    macro = read_lef(COMMITTED.read_text())
    found = place(COMMITTED, tmp_path)
    width, height = nm(macro["SIZE"][0]), nm(macro["SIZE"][2])
    assert found["master"] == ["rail_clamp", "BLOCK", str(width), str(height)]

    written = [[name, pin["DIRECTION"], pin["USE"], layer, *(str(nm(v)) for v in (box.left, box.bottom, box.right,
                                                                                   box.top))]
               for name, pin in macro["pins"].items() for layer, box in pin["shapes"]]
    assert sorted(found["pin"]) == sorted(written)

    # placed at 40 50 um: the outline's corner there, every pin moved with it by ORIGIN
    assert found["placed"] == ["R0", "40000", "50000", str(40000 + width), str(50000 + height)]
    shift = (40000 + nm(macro["ORIGIN"][0]), 50000 + nm(macro["ORIGIN"][1]))
    for name, pin in macro["pins"].items():
        box = pin["shapes"][0][1]
        assert found["placed_pin"][name] == [shift[0] + nm(box.left), shift[1] + nm(box.bottom),
                                             shift[0] + nm(box.right), shift[1] + nm(box.top)], name


def test_openroad_fails_on_a_pin_on_an_unknown_layer(tmp_path):
    text = COMMITTED.read_text()
    pin = text.index("PIN VDDL")
    broken = text[:pin] + text[pin:].replace("LAYER Metal2 ;", "LAYER Metal9 ;", 1)
    assert broken != text
    path = tmp_path / "rail_clamp.lef"
    path.write_text(broken)
    with pytest.raises(AssertionError, match="undefined layer \\(Metal9\\)"):
        place(path, tmp_path)


# OpenROAD routes every pin from the die's edge, which shows that the obstructions leave each pin a way in. Its
# router leaves supply nets to the power grid, so a copy of the LEF gives the pins USE SIGNAL.

def as_signals(text, folder):
    path = folder / "rail_clamp.lef"
    path.write_text(re.sub(r"USE (POWER|GROUND) ;", "USE SIGNAL ;", text))
    return path


def route(block_lef, folder):
    result = openroad(ROUTE, block_lef, folder)
    output = result.stdout + result.stderr
    nets = dict(line.split()[1:3] for line in output.splitlines() if line.startswith("net "))
    violations = re.search(r"^violations (\d+)$", output, re.M)
    return result.returncode, output, nets, violations and int(violations.group(1))


def test_openroad_routes_every_pin_from_the_die_edge(tmp_path):
    code, output, nets, violations = route(as_signals(COMMITTED.read_text(), tmp_path), tmp_path)
    assert code == 0 and "\ndone" in output, output[-2000:]
    assert nets == {"VDDH": "routed", "VDDL": "routed", "VSS": "routed"}
    assert violations == 0


def test_openroad_cannot_route_a_pin_closed_in_by_the_obs(tmp_path):
    # VDDL as the stub that it was before the LEF, in the middle of the block under the Metal2 obstruction
    text = COMMITTED.read_text()
    stub = re.sub(r"(PIN VDDL.*?RECT) [-\d. ]+;", r"\1 14.375 20.600 15.675 21.060 ;", text, count=1, flags=re.S)
    assert stub != text
    code, output, nets, violations = route(as_signals(stub, tmp_path), tmp_path)
    assert code != 0 or nets.get("VDDL") != "routed" or violations, output[-2000:]


def test_read_pins_gives_the_committed_pins_and_fails_on_a_missing_or_garbled_file(tmp_path):
    pins, size = lef.read_pins(COMMITTED)
    assert [pin.name for pin in pins] == ["VDDH", "VDDL", "VSS"]
    assert pins[0].shapes[0] == ("Metal4", (-5.78, 8.9, 74.28, 14.8)) and size == (80.06, 43.52)
    with pytest.raises(lef.LefError, match="not found"):
        lef.read_pins(tmp_path / "none.lef")
    path = tmp_path / "garbled.lef"
    path.write_text(COMMITTED.read_text().replace("USE GROUND ;", "", 1))
    with pytest.raises(lef.LefError, match="PIN VSS lacks"):
        lef.read_pins(path)
