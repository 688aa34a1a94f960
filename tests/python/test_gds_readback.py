from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest


def listed_shapes(path):
    shapes = Counter()
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        layer, rest = line.split(maxsplit=1)
        number, datatype = (int(n) for n in layer.split("/"))
        words = rest.split(maxsplit=3)
        if words[0] == "text":
            shapes[(number, datatype, "text", int(words[1]), int(words[2]), words[3])] += 1
        else:
            shapes[(number, datatype, "box", *(int(w) for w in words))] += 1
    return shapes


def gds_shapes(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS at {path}")
    layout = kdb.Layout()
    layout.read(str(path))
    assert abs(layout.dbu - 0.001) < 1e-12, f"{path}: database unit {layout.dbu} um, not 1 nm"
    tops = [cell.name for cell in layout.top_cells()]
    assert tops == [cell_name], f"{path}: top cells {tops}"

    shapes = Counter()
    top = layout.cell(cell_name)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                shapes[(info.layer, info.datatype, "text", text.x, text.y, text.string)] += 1
            elif shape.is_box() or (shape.is_polygon() and shape.polygon.is_box()):
                box = shape.bbox()
                shapes[(info.layer, info.datatype, "box", box.left, box.bottom, box.right, box.top)] += 1
            else:
                shapes[(info.layer, info.datatype, "other", str(shape))] += 1
    return shapes


def compare(gds, listing, cell_name):
    expected = listed_shapes(listing)
    if not expected:
        raise AssertionError(f"{listing} lists no shapes")
    found = gds_shapes(gds, cell_name)
    missing = expected - found
    extra = found - expected
    if missing or extra:
        raise AssertionError(f"{gds} differs from {listing}: missing {sorted(missing)[:10]}, extra {sorted(extra)[:10]}")


def generate(run, tmp_path, cell, nf):
    out = tmp_path / "out"
    listing = tmp_path / f"{cell}.shapes"
    result = run("cell", cell, "--nf", nf, "--shapes", listing, "-o", out)
    assert result.returncode == 0, result.stderr
    return out / f"{cell}.gds", listing


@pytest.mark.parametrize("cell, nf", [("INV_X1", 1), ("INV_X1", 2), ("INV_X1", 4), ("XOR2_X1", 1), ("XOR2_X1", 2), ("XOR2_X1", 4)])
def test_gds_holds_exactly_the_generated_shapes(run, listed_cells, tmp_path, cell, nf):
    assert cell in listed_cells
    gds, listing = generate(run, tmp_path, cell, nf)
    compare(gds, listing, cell)


def test_missing_gds_fails_the_comparison(run, tmp_path):
    _, listing = generate(run, tmp_path, "INV_X1", 1)
    with pytest.raises(FileNotFoundError):
        compare(tmp_path / "none.gds", listing, "INV_X1")


def test_a_dropped_or_added_shape_fails_the_comparison(run, tmp_path):
    gds, listing = generate(run, tmp_path, "INV_X1", 1)
    lines = listing.read_text().splitlines()
    assert len(lines) > 1

    dropped = tmp_path / "dropped.shapes"
    dropped.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(AssertionError):
        compare(gds, dropped, "INV_X1")

    doubled = tmp_path / "doubled.shapes"
    doubled.write_text("\n".join(lines + lines[:1]) + "\n")
    with pytest.raises(AssertionError):
        compare(gds, doubled, "INV_X1")

    empty = tmp_path / "empty.shapes"
    empty.write_text("")
    with pytest.raises(AssertionError):
        compare(gds, empty, "INV_X1")
