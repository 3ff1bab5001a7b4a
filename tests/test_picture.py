import struct
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import picture  # noqa: E402

LAYERS = ((65, 20), (66, 20), (67, 20), (68, 20), (69, 20))


def write_cell(folder, name, width_um, shapes=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if shapes:
        for number, (layer, datatype) in enumerate(LAYERS):
            box = db.DBox(0.2 * number, 0.4 * number, width_um - 0.2 * number, 0.4 * number + 0.3)
            cell.shapes(layout.layer(layer, datatype)).insert(box)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_cells_side_by_side(tmp_path, capsys):
    cells = [write_cell(tmp_path, "stage_a", 3.0), write_cell(tmp_path, "stage_b", 9.0)]
    out = tmp_path / "cells.png"
    assert picture.main(["--out", str(out), "--width", "600", *map(str, cells)]) == 0
    width, height = png_size(out)
    assert width == 600 and 100 < height < 600
    assert out.stat().st_size < 100_000


def test_layout_holds_names_bar_and_caption(tmp_path):
    cells = [write_cell(tmp_path, "stage_a", 3.0), write_cell(tmp_path, "stage_b", 9.0)]
    layout, top, shown = picture.compose(cells, "caption line", 600)
    texts = [shape.text.string for shape in top.shapes(layout.layer(*picture.LABEL_LAYER)).each() if shape.is_text()]
    assert texts[:2] == ["stage_a", "stage_b"]
    assert "2 um" in texts and "caption line" in texts
    names = sorted(layout.cell(instance.cell_index).name for instance in top.each_inst())
    assert names == ["stage_a", "stage_b"]

    # side by side, the second right of the first, both on one baseline
    boxes = sorted((instance.dbbox() for instance in top.each_inst()), key=lambda box: box.left)
    assert boxes[0].right < boxes[1].left
    assert boxes[0].bottom == pytest.approx(0.0) and boxes[1].bottom == pytest.approx(0.0)
    assert boxes[1].width() == pytest.approx(9.0)
    assert shown.contains(boxes[1].p2) and shown.contains(boxes[0].p1)


@pytest.mark.parametrize("span, bar", [(43.0, 5), (100.0, 20), (7.0, 1), (0.9, 0.1)])
def test_scale_bar_length(span, bar):
    assert picture.round_length(span) == pytest.approx(bar)


def test_missing_gds_fails(tmp_path, capsys):
    cell = write_cell(tmp_path, "stage_a", 3.0)
    out = tmp_path / "cells.png"
    assert picture.main(["--out", str(out), str(cell), str(tmp_path / "absent.gds")]) == 2
    assert "absent.gds: no such GDS" in capsys.readouterr().err
    assert not out.exists()


def test_no_gds_fails(tmp_path, capsys):
    assert picture.main(["--out", str(tmp_path / "cells.png")]) == 2
    assert "no GDS" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    assert picture.main(["--out", str(tmp_path / "cells.png"), str(path)]) == 2
    assert "garbled.gds" in capsys.readouterr().err


def test_empty_cell_fails(tmp_path, capsys):
    path = write_cell(tmp_path, "hollow", 1.0, shapes=False)
    assert picture.main(["--out", str(tmp_path / "cells.png"), str(path)]) == 2
    assert "empty" in capsys.readouterr().err
