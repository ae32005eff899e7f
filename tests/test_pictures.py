import pytest

from conftest import ROOT, build_layout, kit_environment
from fosrail import pictures

SYMBOL = ROOT / "xschem" / "rail_clamp.sym"
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    result, gds = build_layout(folder, kit_environment(folder))
    assert result.returncode == 0 and gds.is_file(), result.stdout + result.stderr
    return gds


def test_layout_png(drawn, tmp_path):
    out = pictures.layout_png(drawn, "stnmos_clamp", tmp_path / "layout.png", width_px=800)
    data = out.read_bytes()
    assert out == tmp_path / "layout.png"
    assert data.startswith(PNG_MAGIC)
    assert int.from_bytes(data[16:20], "big") == 800
    assert len(data) < 300_000
    assert [path.name for path in tmp_path.iterdir()] == ["layout.png"]


def test_symbol_png(tmp_path):
    out = pictures.symbol_png(SYMBOL, tmp_path / "symbol.png")
    assert out.read_bytes().startswith(PNG_MAGIC)


# failures

def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("case", ["no_gds", "bad_gds", "no_cell", "no_lyp", "bad_lyp", "no_folder"])
def test_layout_failure(case, drawn, tmp_path):
    gds, cell, lyp = drawn, "stnmos_clamp", pictures.LAYER_PROPERTIES
    out = tmp_path / "out" / "layout.png"
    out.parent.mkdir()
    if case == "no_gds":
        gds = tmp_path / "missing.gds"
    elif case == "bad_gds":
        gds = write(tmp_path / "bad.gds", "not a layout")
    elif case == "no_cell":
        cell = "no_such_cell"
    elif case == "no_lyp":
        lyp = tmp_path / "missing.lyp"
    elif case == "bad_lyp":
        lyp = write(tmp_path / "bad.lyp", "<layer-properties")
    else:
        out = tmp_path / "missing" / "layout.png"

    with pytest.raises(pictures.PictureError):
        pictures.layout_png(gds, cell, out, lyp=lyp)
    assert not out.exists()
    assert not any(path.suffix == ".png" for path in tmp_path.rglob("*"))


@pytest.mark.parametrize("written", [None, b"not a picture"])
def test_failed_render(written, drawn, tmp_path, monkeypatch):
    import klayout.lay as lay

    def save_image(view, path, width, height):
        if written is not None:
            open(path, "wb").write(written)

    monkeypatch.setattr(lay.LayoutView, "save_image", save_image)
    out = tmp_path / "layout.png"
    with pytest.raises(pictures.PictureError):
        pictures.layout_png(drawn, "stnmos_clamp", out)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case", ["no_file", "not_xschem", "bad_line", "bad_number", "open_brace"])
def test_symbol_failure(case, tmp_path):
    header = SYMBOL.read_text().split("L 4", 1)[0]
    symbol = {
        "no_file": tmp_path / "missing.sym",
        "not_xschem": write(tmp_path / "plain.sym", "L 4 0 0 10 0 {}\n"),
        "bad_line": write(tmp_path / "line.sym", header + "L 4 0 0 10 0 {}\nQ 4 0 0\n"),
        "bad_number": write(tmp_path / "number.sym", header + "L 4 0 0 ten 0 {}\n"),
        "open_brace": write(tmp_path / "brace.sym", header + "L 4 0 0 10 0 {dash=3\n"),
    }[case]
    out = tmp_path / "symbol.png"
    with pytest.raises(pictures.PictureError):
        pictures.symbol_png(symbol, out)
    assert not any(path.suffix == ".png" for path in tmp_path.iterdir())
