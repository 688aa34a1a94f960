import os

import pytest


def written(folder):
    return sorted(p.name for p in folder.rglob("*"))


def test_list_names_the_cells(listed_cells):
    assert "INV_X1" in listed_cells


def test_nf_3_falls_back_to_2_fingers(run, tmp_path):
    result = run("cell", "INV_X1", "--nf", 3, "-o", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert "nf 2," in result.stdout
    assert "fell back" in result.stdout
    assert written(tmp_path / "out") == ["INV_X1.gds", "INV_X1.lef"]


def test_nf_4_takes_4_fingers(run, tmp_path):
    result = run("cell", "INV_X1", "--nf", 4, "-o", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert "nf 4," in result.stdout
    assert "fell back" not in result.stdout


@pytest.mark.parametrize("nf", ["0", "-1", "abc", "3x", "2.0", "", "99999999999"])
def test_bad_nf_is_refused_and_nothing_written(run, tmp_path, nf):
    work = tmp_path / "work"
    work.mkdir()
    result = run("cell", "INV_X1", "--nf", nf, "--shapes", work / "INV_X1.shapes", "-o", work / "out", cwd=work)
    assert result.returncode != 0
    assert "nf" in result.stderr
    assert written(work) == []


def test_missing_kit_is_named_and_nothing_written(run, tmp_path):
    env = dict(os.environ, PDK_ROOT="/nonexistent")
    work = tmp_path / "work"
    work.mkdir()
    result = run("cell", "INV_X1", "-o", work / "out", env=env, cwd=work)
    assert result.returncode != 0
    assert "/nonexistent" in result.stderr
    assert written(work) == []


def test_unset_pdk_root_is_named(run, tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    work = tmp_path / "work"
    work.mkdir()
    result = run("cell", "INV_X1", "-o", work / "out", env=env, cwd=work)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert written(work) == []


def test_unknown_cell_is_refused(run, tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    result = run("cell", "NOCELL_X1", "-o", work / "out", cwd=work)
    assert result.returncode != 0
    assert "NOCELL_X1" in result.stderr
    assert written(work) == []


def test_without_output_folder_writes_into_the_current_folder(run, tmp_path):
    result = run("cell", "INV_X1", "--nf", 3, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert written(tmp_path) == ["INV_X1.gds", "INV_X1.lef"]


def test_unwritable_shapes_file_leaves_nothing_behind(run, tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    result = run("cell", "INV_X1", "--shapes", "/nonexistent/INV_X1.shapes", "-o", work / "out", cwd=work)
    assert result.returncode != 0
    assert "/nonexistent/INV_X1.shapes" in result.stderr
    assert written(work) == []
