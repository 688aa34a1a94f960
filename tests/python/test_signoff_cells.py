import tomllib
from pathlib import Path

import pytest

root = Path(__file__).resolve().parents[2]
cases = root / "tests" / "cases" / "signoff"

# the limits files are locked copies with no cell list of their own
configurations = sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))


def check_cell_list(configuration, listed):
    with open(configuration, "rb") as stream:
        cells = tomllib.load(stream)["library"]["cells"]
    missing = sorted(set(listed) - set(cells))
    extra = sorted(set(cells) - set(listed))
    repeated = sorted({cell for cell in cells if cells.count(cell) > 1})
    if missing or extra or repeated:
        raise AssertionError(f"{configuration.name}: missing {missing}, extra {extra}, repeated {repeated}")


def test_signoff_has_the_library_configuration():
    assert root / "signoff" / "baud_slice.toml" in configurations


@pytest.mark.parametrize("configuration", configurations, ids=lambda path: path.name)
def test_signoff_configuration_lists_the_cells_of_baudgen(configuration, listed_cells):
    check_cell_list(configuration, listed_cells)


def test_a_configuration_with_a_cell_missing_fails_the_check(listed_cells):
    with pytest.raises(AssertionError, match=r"missing \[[^]]*'XOR2_X1'[^]]*\], extra \[\]"):
        check_cell_list(cases / "one_cell_missing.toml", listed_cells)


def test_a_configuration_with_an_extra_cell_fails_the_check(listed_cells):
    with pytest.raises(AssertionError, match=r"extra \['NOCELL_X1'\]"):
        check_cell_list(cases / "one_extra_cell.toml", listed_cells)
