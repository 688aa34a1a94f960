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


def edited_copy(gds, cell_name, out, edit):
    layout = kdb.Layout()
    layout.read(str(gds))
    edit(layout, layout.cell(cell_name))
    layout.write(str(out))
    return out


@pytest.mark.parametrize("nf", [1, 2, 4])
def test_gds_holds_exactly_the_generated_shapes(run, tmp_path, cell, nf):
    gds, listing = generate(run, tmp_path, cell, nf)
    compare(gds, listing, cell)


def test_inv_x1_gds_holds_its_boundary_and_contacts(run, tmp_path):
    gds, _ = generate(run, tmp_path, "INV_X1", 1)
    shapes = gds_shapes(gds, "INV_X1")

    boundary = [shape[3:] for shape in shapes.elements() if shape[:3] == (189, 4, "box")]
    assert boundary == [(0, 0, 1440, 3780)]

    # Cont is 6/0. Three sites give three tap cuts under each rail, 6 in all. A finger
    # of width w takes (w - 2 x 0.07 + 0.18) / (0.16 + 0.18) cuts a column, rounded down,
    # so 2 for the 0.74 um NMOS and 3 for the 1.12 um PMOS. Two columns a row make 10,
    # and the gate contact adds 1, 17 in all.
    contacts = sum(count for shape, count in shapes.items() if shape[:3] == (6, 0, "box"))
    assert contacts == 17


def test_missing_gds_fails_the_comparison(run, tmp_path):
    gds, listing = generate(run, tmp_path, "INV_X1", 1)
    compare(gds, listing, "INV_X1")

    # at nf = 0 baudgen refuses INV_X1 and writes no GDS
    refused = run("cell", "INV_X1", "--nf", 0, "-o", tmp_path / "refused")
    assert refused.returncode != 0
    with pytest.raises(FileNotFoundError):
        compare(tmp_path / "refused" / "INV_X1.gds", listing, "INV_X1")


def test_a_dropped_or_added_shape_fails_the_comparison(run, tmp_path):
    gds, listing = generate(run, tmp_path, "INV_X1", 1)
    compare(gds, listing, "INV_X1")

    boundary_layer = kdb.LayerInfo(189, 4)
    boundary = kdb.Box(0, 0, 1440, 3780)

    def drop_boundary(layout, top):
        shapes = top.shapes(layout.layer(boundary_layer))
        found = [shape for shape in shapes.each() if shape.bbox() == boundary]
        assert len(found) == 1
        shapes.erase(found[0])

    dropped = edited_copy(gds, "INV_X1", tmp_path / "dropped.gds", drop_boundary)
    with pytest.raises(AssertionError, match=r"missing \[\(189, 4, 'box', 0, 0, 1440, 3780\)\], extra \[\]"):
        compare(dropped, listing, "INV_X1")

    def add_boundary(layout, top):
        top.shapes(layout.layer(boundary_layer)).insert(boundary)

    added = edited_copy(gds, "INV_X1", tmp_path / "added.gds", add_boundary)
    with pytest.raises(AssertionError, match=r"missing \[\], extra \[\(189, 4, 'box', 0, 0, 1440, 3780\)\]"):
        compare(added, listing, "INV_X1")

    empty = tmp_path / "empty.shapes"
    empty.write_text("")
    with pytest.raises(AssertionError, match="lists no shapes"):
        compare(gds, empty, "INV_X1")
