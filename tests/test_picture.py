import klayout.db as db
import pytest

from horizon_rx.views.picture import PictureError, render


def small_gds(path, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    for index in range(tops):
        cell = layout.create_cell(f"top{index}")
        cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 2000, 1000))
    layout.write(str(path))
    return path


def test_picture_of_a_small_layout(tmp_path):
    png = render(small_gds(tmp_path / "small.gds"), tmp_path / "small.png", width=200)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_gds_fails(tmp_path):
    with pytest.raises(PictureError, match="does not exist"):
        render(tmp_path / "absent.gds", tmp_path / "absent.png")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(PictureError, match="cannot be read"):
        render(path, tmp_path / "garbled.png")


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(PictureError, match="2 top cells"):
        render(small_gds(tmp_path / "two.gds", tops=2), tmp_path / "two.png")
