import klayout.db as db
import klayout.lay as lay
import pytest

from bulkdrive import picture
from bulkdrive.errors import KitError, PictureError

WHITE = 0xffffffff


def write_gds(path, boxes, tops=("amp",)):
    """A GDS with the boxes (layer, datatype, left, bottom, right, top in um) in its first top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for layer, datatype, *corners in boxes:
        cells[0].shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


@pytest.fixture
def gds(tmp_path):
    # met1 and poly over a 250 by 150 um outline, about the OTA's size
    return write_gds(tmp_path / "amp.gds", [(68, 20, 0, 0, 250, 150), (66, 20, 20, 20, 30, 130)])


def test_picture_is_white_with_the_cell_drawn(gds, tmp_path):
    output = tmp_path / "doc/amp.png"
    made = picture.draw(gds, output, width=300)
    image = lay.PixelBuffer.read_png(str(output))
    assert (image.width(), image.height()) == (300, 180) == (made["width"], made["height"])
    assert made["cell"] == "amp" and made["bytes"] == output.stat().st_size
    assert image.pixel(0, 0) == WHITE
    assert any(image.pixel(x, 90) != WHITE for x in range(300))


def test_default_width_stays_inside_the_bound(gds, tmp_path):
    made = picture.draw(gds, tmp_path / "amp.png")
    assert made["width"] == picture.WIDTH
    assert made["bytes"] <= picture.LIMIT


def test_a_picture_over_the_bound_fails_and_leaves_no_file(gds, tmp_path):
    output = tmp_path / "amp.png"
    with pytest.raises(PictureError, match=r"bytes at 300 pixels wide, over the bound of 100"):
        picture.draw(gds, output, width=300, limit=100)
    assert list(tmp_path.glob("*.png")) == []


def test_missing_gds_fails(tmp_path):
    with pytest.raises(PictureError, match="no such GDS file"):
        picture.draw(tmp_path / "none.gds", tmp_path / "amp.png")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "amp.gds"
    path.write_text("not a stream file\n")
    with pytest.raises(PictureError, match="cannot be read as GDS"):
        picture.draw(path, tmp_path / "amp.png")


def test_empty_cell_fails(tmp_path):
    path = write_gds(tmp_path / "amp.gds", [])
    with pytest.raises(PictureError, match="the top cell amp is empty"):
        picture.draw(path, tmp_path / "amp.png")


def test_two_top_cells_fail(tmp_path):
    path = write_gds(tmp_path / "amp.gds", [(68, 20, 0, 0, 10, 10)], tops=("amp", "spare"))
    with pytest.raises(PictureError, match=r"2 top cells \(amp, spare\), not one"):
        picture.draw(path, tmp_path / "amp.png")


def test_shapes_on_no_layer_of_the_file_fail(tmp_path):
    path = write_gds(tmp_path / "amp.gds", [(1000, 0, 0, 0, 10, 10)])
    with pytest.raises(PictureError, match="holds a shape of amp"):
        picture.draw(path, tmp_path / "amp.png")


def test_missing_layer_file_fails(gds, tmp_path, monkeypatch):
    (tmp_path / "kits/nokit").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(PictureError, match="no KLayout layer file at .*nokit/libs.tech/klayout/tech/nokit.lyp"):
        picture.draw(gds, tmp_path / "amp.png")


def test_missing_kit_fails(gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="kit not found"):
        picture.draw(gds, tmp_path / "amp.png")


@pytest.mark.parametrize("text, words", [("garbage <", "cannot read the layer file"),
                                         ("<?xml version=\"1.0\"?><layer-properties/>", "holds no layer")])
def test_garbled_layer_file_fails(gds, tmp_path, monkeypatch, text, words):
    folder = tmp_path / "kits/nokit/libs.tech/klayout/tech"
    folder.mkdir(parents=True)
    (folder / "nokit.lyp").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(PictureError, match=words):
        picture.draw(gds, tmp_path / "amp.png")


def test_too_small_a_width_fails(gds, tmp_path):
    with pytest.raises(PictureError, match="a width of 99 pixels is too small"):
        picture.draw(gds, tmp_path / "amp.png", width=99)


def test_command_names_the_picture(gds, tmp_path, capsys):
    assert picture.main([str(gds), str(tmp_path / "amp.png"), "--width", "200"]) == 0
    assert capsys.readouterr().out.startswith(f"{tmp_path / 'amp.png'}: amp, 200 by 120 pixels, ")


def test_command_reports_an_error(tmp_path, capsys):
    assert picture.main([str(tmp_path / "none.gds"), str(tmp_path / "amp.png")]) == 1
    assert "no such GDS file" in capsys.readouterr().err
