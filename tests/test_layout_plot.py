import struct

import pytest

pytest.importorskip("klayout.lay")

import klayout.db as db  # noqa: E402

from zamline import layout_plot  # noqa: E402


def image_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


@pytest.fixture
def gds(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    leaf = layout.create_cell("leaf")
    leaf.shapes(layout.layer(235, 4)).insert(db.DBox(0, 0, 2, 3))
    leaf.shapes(layout.layer(65, 20)).insert(db.DBox(0.3, 0.5, 1.7, 1.2))
    leaf.shapes(layout.layer(66, 20)).insert(db.DBox(0.9, 0.2, 1.1, 1.5))
    leaf.shapes(layout.layer(68, 20)).insert(db.DBox(0, 2.2, 2, 2.6))
    leaf.shapes(layout.layer(68, 5)).insert(db.DText("rail", db.DTrans(db.DVector(1, 2.4))))

    column = layout.create_cell("column")
    for row in range(6):
        column.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(db.DVector(0, 3 * row))))
    for row in range(6):
        column.shapes(layout.layer(68, 5)).insert(db.DText(f"rail{row}", db.DTrans(db.DVector(1, 3 * row + 2.4))))
        column.shapes(layout.layer(69, 5)).insert(db.DText(f"tap{row}", db.DTrans(db.DVector(1.2, 3 * row + 2.4))))
    path = tmp_path / "stack.gds"
    layout.write(str(path))
    return path


def test_leaf(gds, tmp_path):
    png = tmp_path / "leaf.png"
    size = layout_plot.plot(str(gds), "leaf", str(png))
    assert image_size(png) == size
    assert max(size) <= 800


def test_slices(gds, tmp_path):
    png = tmp_path / "column.png"
    size = layout_plot.plot(str(gds), "column", str(png), scale=40, slices=2)
    assert image_size(png) == size
    assert size[0] > size[1] / 2


def test_missing_cell(gds, tmp_path):
    with pytest.raises(SystemExit):
        layout_plot.plot(str(gds), "nothing", str(tmp_path / "nothing.png"))


def test_stack():
    heights = layout_plot.stack([0.0, 0.1, 0.2, 5.0, 9.9], 1.0, 10.0)
    assert heights[:3] == [0.0, 1.0, 2.0]
    assert heights[3] == 5.0
    assert heights[4] == pytest.approx(9.9)
    assert all(later - earlier >= 1.0 - 1e-9 for earlier, later in zip(heights, heights[1:]))
    assert layout_plot.stack([9.5, 9.6], 1.0, 10.0) == [9.0, 10.0]
