import re
from pathlib import Path

import pytest

root = Path(__file__).resolve().parents[2]
cases = root / "tests" / "cases" / "keepout"

# both rail centre lines of the site and the Metal2 keep-out beside them, in nm
rails = {"VSS": 0, "VDD": 3780}
keepout = 360

NUMBER = r"-?\d+(?:\.\d+)?"
RECT = re.compile(rf"^RECT\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*;$")
GEOMETRY = ("POLYGON", "PATH", "VIA")


class LefError(Exception):
    pass


def nm(text):
    return round(float(text) * 1000)


def metal2_rects(path, cell):
    """The Metal2 rectangles of the cell's pins and obstructions, each with its owner and line."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path}: cannot read: {error}") from None

    found = []
    in_macro = False
    owner = None
    layer = None
    pins = 0
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        words = line.split()
        if not words or line.startswith("#"):
            continue
        if words[0] == "MACRO":
            if words[1:] != [cell]:
                raise LefError(f"{path} line {number}: MACRO {' '.join(words[1:])} is not {cell}")
            in_macro = True
        elif not in_macro:
            continue
        elif words[0] == "PIN" and len(words) == 2:
            owner, layer = f"PIN {words[1]}", None
            pins += 1
        elif words[0] == "OBS" and len(words) == 1:
            owner, layer = "OBS", None
        elif words[0] == "END" and len(words) == 2 and owner == f"PIN {words[1]}":
            owner, layer = None, None
        elif words[0] == "END" and len(words) == 1 and owner == "OBS":
            owner, layer = None, None
        elif words[0] == "END" and words[1:] == [cell]:
            in_macro = False
        elif words[0] == "LAYER" and owner:
            if len(words) != 3 or words[2] != ";":
                raise LefError(f"{path} line {number}: cannot read '{line}'")
            layer = words[1]
        elif words[0] == "RECT" and owner:
            match = RECT.match(line)
            if not match:
                raise LefError(f"{path} line {number}: cannot read '{line}'")
            if layer is None:
                raise LefError(f"{path} line {number}: RECT before any LAYER")
            if layer == "Metal2":
                x0, y0, x1, y1 = (nm(value) for value in match.groups())
                found.append((owner, number, (x0, min(y0, y1), x1, max(y0, y1))))
        elif words[0] in GEOMETRY and owner and layer == "Metal2":
            raise LefError(f"{path} line {number}: {words[0]} on Metal2 is not read")

    if pins == 0:
        raise LefError(f"{path}: no MACRO {cell} with a PIN")
    if in_macro:
        raise LefError(f"{path}: MACRO {cell} has no END")
    if not any(owner.startswith("PIN ") for owner, _, _ in found):
        raise LefError(f"{path}: no Metal2 pin in MACRO {cell}")
    return found


def keepout_faults(path, cell):
    faults = []
    for owner, number, (_, y0, _, y1) in metal2_rects(path, cell):
        for rail, centre in rails.items():
            distance = max(y0 - centre, centre - y1, 0)
            if distance < keepout:
                faults.append(f"{Path(path).name} line {number}: {owner} Metal2 is {distance / 1000:.3f} um from the {rail} rail centre, "
                              f"inside {keepout / 1000:.2f} um")
    return faults


def test_every_cell_lef_keeps_metal2_clear_of_both_rails(cell):
    assert keepout_faults(root / "lef" / f"{cell}.lef", cell) == []


@pytest.mark.parametrize("name, rail", [("vss_355", "VSS"), ("vdd_355", "VDD")])
def test_a_pin_0355_from_a_rail_centre_fails(name, rail):
    faults = keepout_faults(cases / f"{name}.lef", "PROBE_X1")
    assert faults == [f"{name}.lef line 16: PIN A Metal2 is 0.355 um from the {rail} rail centre, inside 0.36 um"]


@pytest.mark.parametrize("name", ["vss_360", "vdd_360"])
def test_a_pin_036_from_a_rail_centre_passes(name):
    assert keepout_faults(cases / f"{name}.lef", "PROBE_X1") == []


def test_every_pin_inside_the_keepout_is_named():
    faults = keepout_faults(cases / "two_pins_inside.lef", "PROBE_X1")
    assert [fault.split(": ")[1].split(" Metal2")[0] for fault in faults] == ["PIN A", "PIN Y"]
    assert "0.000 um from the VSS" in faults[0]
    assert "0.300 um from the VDD" in faults[1]


def test_obstruction_metal2_inside_the_keepout_fails():
    assert keepout_faults(cases / "obstruction_inside.lef", "PROBE_X1") == [
        "obstruction_inside.lef line 49: OBS Metal2 is 0.200 um from the VSS rail centre, inside 0.36 um"]


@pytest.mark.parametrize("name, message", [
    ("garbled_rect", r"garbled_rect.lef line 16: cannot read 'RECT 0.62 0.36 0.82 ;'"),
    ("polygon", r"polygon.lef line 16: POLYGON on Metal2 is not read"),
    ("no_metal2_pin", r"no_metal2_pin.lef: no Metal2 pin in MACRO PROBE_X1"),
    ("other_macro", r"other_macro.lef line 5: MACRO NOCELL_X1 is not PROBE_X1"),
    ("no_end", r"no_end.lef: MACRO PROBE_X1 has no END"),
])
def test_a_lef_that_cannot_be_read_fails(name, message):
    with pytest.raises(LefError, match=re.escape(message)):
        keepout_faults(cases / f"{name}.lef", "PROBE_X1")


def test_a_missing_lef_fails():
    with pytest.raises(LefError, match=r"missing\.lef: cannot read"):
        keepout_faults(cases / "missing.lef", "PROBE_X1")
