import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import REPO

CASES = REPO / "tests" / "cases" / "rows"
DFFR = Path("cells") / "DFFR_X1"

# Each case edits DFFR_X1 in a copy of core/ and cells/, rebuilds baudgen there and draws the cell.
# A .patch case is applied to the declaration, a .cdl or .toml case replaces the cell's own file.
REFUSALS = [
    ("DFFR_X1_pin_on_m.patch", "DFFR_X1: pin m is not a port of DFFR_X1.cdl"),
    ("DFFR_X1_RESET_B_pin_left_out.patch", "DFFR_X1: port RESET_B, an input in DFFR_X1.toml, has no pin"),
    ("DFFR_X1_Q_input.patch", "DFFR_X1: pin Q is declared an input, and DFFR_X1.toml gives an output"),
    ("DFFR_X1_D_pin_twice.patch", "DFFR_X1: pin D is declared twice"),
    ("DFFR_X1_RESET_B_not_a_port.cdl",
     "DFFR_X1.toml line 14: pin RESET_B is not a port of DFFR_X1.cdl, whose .SUBCKT line (line 1) names D CLK Q VDD VSS"),
    ("DFFR_X1_RESET_B_renamed_RN.toml",
     "DFFR_X1.toml line 14: pin RN is not a port of DFFR_X1.cdl, whose .SUBCKT line (line 1) names D CLK RESET_B Q VDD VSS"),
    ("DFFR_X1_MN13_w_0962.toml", "DFFR_X1.toml line 180: MN13 w_um = 0.962 is not the total of its fingers in DFFR_X1.cdl, 0.960 um"),
    ("DFFR_X1_MN13_twice.cdl", "DFFR_X1.cdl line 53: MN13 is named twice, first at line 52"),
    ("DFFR_X1_l_0150.cdl", "DFFR_X1: MN0 has L = 0.150 um, and the rows draw every gate at Gat.a, 0.130 um"),
    ("DFFR_X1_l_0120.cdl", "DFFR_X1: MN0 has L = 0.120 um, and the rows draw every gate at Gat.a, 0.130 um"),
    ("DFFR_X1_MN13_w_0965.cdl DFFR_X1_MN13_w_0965.toml",
     "DFFR_X1: MN13 of w = 0.965 um is taller than the NMOS row, 0.960 um, in the most fingers it may take, 1 (nf 1 x base 1)"),
    ("DFFR_X1_escape.toml", "DFFR_X1.toml line 3: the control byte ESC (0x1b) is not text"),
    ("DFFR_X1_nul_after_ends.cdl", "DFFR_X1.cdl line 56: the control byte NUL (0x00) is not text"),
    ("DFFR_X1_nul_before_device.cdl", "DFFR_X1.cdl line 10: the control byte NUL (0x00) is not text"),
]


def refusal(cases, message):
    return pytest.param(cases.split(), message, id=Path(cases.split()[0]).stem)


def build(copy):
    for command in (["cmake", "-S", copy / "core", "-B", copy / "build", "-DCMAKE_BUILD_TYPE=Release", "-DBUILD_TESTING=OFF", "-Wno-dev"],
                    ["cmake", "--build", copy / "build", "--target", "baudgen", "-j2"]):
        result = subprocess.run(list(map(str, command)), capture_output=True, text=True, timeout=1800)
        assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    root = tmp_path_factory.mktemp("declared")
    for folder in ("core", "cells"):
        shutil.copytree(REPO / folder, root / folder)
    shutil.copytree(root / DFFR, root / "pristine")
    build(root)
    return root


# The files are written afresh, never with their old times, so that the build sees every edit and every undoing of one.
def edit(copy, cases):
    shutil.rmtree(copy / DFFR)
    shutil.copytree(copy / "pristine", copy / DFFR, copy_function=shutil.copyfile)
    for case in cases:
        if case.endswith(".patch"):
            with open(CASES / case) as patch:
                result = subprocess.run(["patch", "-p1", "--quiet"], stdin=patch, cwd=copy, capture_output=True, text=True, timeout=60)
            assert result.returncode == 0, result.stdout + result.stderr
        else:
            shutil.copyfile(CASES / case, copy / DFFR / ("DFFR_X1" + Path(case).suffix))


def draw(copy, work):
    return subprocess.run([str(copy / "build" / "baudgen"), "cell", "DFFR_X1", "-o", str(work / "out"), "--shapes", str(work / "DFFR_X1.shapes")],
                          capture_output=True, text=True, cwd=work, timeout=120)


def test_the_copy_draws_DFFR_X1_unedited(copy, tmp_path):
    edit(copy, [])
    build(copy)
    result = draw(copy, tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == ["DFFR_X1.gds", "DFFR_X1.lef"]


@pytest.mark.parametrize("cases, message", [refusal(*entry) for entry in REFUSALS])
def test_an_edited_DFFR_X1_is_refused_on_one_line_and_nothing_written(copy, tmp_path, cases, message):
    edit(copy, cases)
    build(copy)
    result = draw(copy, tmp_path)
    assert (result.returncode, result.stderr, result.stdout) == (1, f"baudgen: {message}\n", "")
    assert list(tmp_path.iterdir()) == []
