import os
import subprocess
from pathlib import Path

root = Path(__file__).resolve().parents[2]


def test_picture_renders_each_cell(tmp_path, listed_cells):
    gds = root / "build" / "gds"
    cells = listed_cells
    for cell in cells:
        assert (gds / f"{cell}.gds").is_file(), f"{cell}.gds is missing; run make first"
    result = subprocess.run(
        ["klayout", "-zz", "-r", str(root / "doc" / "picture.py"),
         "-rd", f"gds_dir={gds}", "-rd", f"out_dir={tmp_path}", "-rd", "cells=" + " ".join(cells)],
        capture_output=True, text=True, timeout=120, env=os.environ.copy())
    assert result.returncode == 0, result.stderr
    for cell in cells:
        picture = tmp_path / f"{cell}.png"
        assert picture.is_file()
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_picture_fails_on_a_missing_layout(tmp_path):
    result = subprocess.run(
        ["klayout", "-zz", "-r", str(root / "doc" / "picture.py"),
         "-rd", f"gds_dir={tmp_path}", "-rd", f"out_dir={tmp_path}", "-rd", "cells=NOCELL_X1"],
        capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert not (tmp_path / "NOCELL_X1.png").exists()
