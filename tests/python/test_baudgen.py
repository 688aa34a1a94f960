import json
import os
import shutil
import subprocess
from pathlib import Path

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


def snapshot(folder):
    return {p.relative_to(folder): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


@pytest.mark.parametrize("shapes", ["out/INV_X1.gds", "out/INV_X1.lef", "out/../out/INV_X1.gds", "folder", "missing/INV_X1.shapes"])
def test_a_refused_shapes_path_leaves_earlier_output_byte_identical(run, tmp_path, shapes):
    (tmp_path / "folder").mkdir()
    good = run("cell", "INV_X1", "--nf", 1, "-o", "out", cwd=tmp_path)
    assert good.returncode == 0, good.stderr
    before = snapshot(tmp_path)

    refused = run("cell", "INV_X1", "--nf", 2, "-o", "out", "--shapes", shapes, cwd=tmp_path)
    assert refused.returncode == 1
    assert "--shapes" in refused.stderr
    assert shapes in refused.stderr
    assert snapshot(tmp_path) == before
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == ["INV_X1.gds", "INV_X1.lef"]


def test_a_refused_nf_leaves_earlier_output_byte_identical(run, tmp_path):
    assert run("cell", "INV_X1", "-o", "out", cwd=tmp_path).returncode == 0
    before = snapshot(tmp_path)
    refused = run("cell", "INV_X1", "--nf", 0, "-o", "out", "--shapes", "out/INV_X1.shapes", cwd=tmp_path)
    assert refused.returncode == 1
    assert snapshot(tmp_path) == before


def test_an_output_that_is_a_folder_is_refused_before_writing(run, tmp_path):
    (tmp_path / "out" / "INV_X1.lef").mkdir(parents=True)
    result = run("cell", "INV_X1", "-o", "out", cwd=tmp_path)
    assert result.returncode == 1
    assert "INV_X1.lef is a folder" in result.stderr
    assert written(tmp_path / "out") == ["INV_X1.lef"]


def test_parallel_runs_into_one_folder_all_succeed(baudgen, run, tmp_path):
    reference = tmp_path / "reference"
    assert run("cell", "XOR2_X1", "-o", reference).returncode == 0
    expected = snapshot(reference)

    shared = tmp_path / "shared"
    for pair in range(20):
        runs = [subprocess.Popen([str(baudgen), "cell", "XOR2_X1", "-o", str(shared)], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
                for _ in range(2)]
        for process in runs:
            _, stderr = process.communicate(timeout=120)
            assert process.returncode == 0, f"pair {pair}: {stderr}"
        assert snapshot(shared) == expected, f"pair {pair}"


def fake_kit(tmp_path, rules):
    # a folder in place of the rules file where rules is None
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    fake = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout"
    (fake / "tech").mkdir(parents=True)
    shutil.copy(kit / "tech" / "sg13g2.lyp", fake / "tech" / "sg13g2.lyp")
    path = fake / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if rules is None:
        path.mkdir(parents=True)
    else:
        path.parent.mkdir(parents=True)
        original = json.loads((kit / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json").read_text())
        original["techParams"].update(rules)
        path.write_text(json.dumps(original))
    return dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"))


@pytest.mark.parametrize("key, value, message", [
    ("Gat_a", "0.13", "is not a number"),
    ("Cnt_a", 0, "is not a positive number"),
    ("M1_b", -0.18, "is not a positive number"),
])
def test_an_unusable_kit_value_is_named_and_nothing_written(run, tmp_path, key, value, message):
    rules = {key: value, "Cnt_b": 0} if key == "Cnt_a" else {key: value}
    env = fake_kit(tmp_path, rules)
    work = tmp_path / "work"
    work.mkdir()
    result = run("cell", "INV_X1", "-o", work / "out", env=env, cwd=work)
    assert result.returncode == 1
    assert f"rule {key}" in result.stderr
    assert message in result.stderr
    assert written(work) == []


def test_a_folder_in_place_of_the_rules_file_is_named(run, tmp_path):
    env = fake_kit(tmp_path, None)
    work = tmp_path / "work"
    work.mkdir()
    result = run("cell", "INV_X1", "-o", work / "out", env=env, cwd=work)
    assert result.returncode == 1
    assert "sg13g2_tech.json is a folder" in result.stderr
    assert written(work) == []


@pytest.mark.parametrize("nf", [7, 8, 16])
def test_a_large_nf_draws_the_count_legal_for_both_devices(run, tmp_path, nf):
    result = run("cell", "INV_X1", "--nf", nf, "-o", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("nf 4, ") == 2
    assert "fell back" in result.stdout
    assert f"INV_X1 nf=4 (requested {nf}): 2.88 x 3.78 um, own check clean" in result.stdout
    assert (tmp_path / "INV_X1.lef").read_text().splitlines()[0] == "# generated by baudgen cell INV_X1 --nf 4"


def test_site_alone_writes_into_the_current_folder(run, tmp_path):
    result = run("site", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert written(tmp_path) == ["site.lef"]
    assert "SITE CoreSite" in (tmp_path / "site.lef").read_text()


@pytest.mark.parametrize("args, code, message", [
    (["cell", "INV_X1", "-o", ""], 1, "-o: the value is empty"),
    (["cell", "INV_X1", "--shapes", ""], 1, "--shapes: the value is empty"),
    (["site", "-o", ""], 1, "-o: the value is empty"),
    (["cell", "INV_X1", "--nf", " 3"], 1, "nf: ' 3' is not a whole number"),
    (["cell", "INV_X1", "--nf", "+3"], 1, "nf: '+3' is not a whole number"),
    (["cell", "INV_X1", "--nf", "99999999999"], 1, "nf = 99999999999 is out of range"),
    (["cell", "INV_X1", "--nf", "2147483648"], 1, "nf = 2147483648 is out of range"),
    (["cell", "INV_X1", "--nf", "2", "--nf", "2"], 2, "--nf is given twice"),
    (["cell", "INV_X1", "--nf"], 2, "--nf needs a value"),
    (["cell", "INV_X1", "--fingers", "2"], 2, "'--fingers'"),
    (["cell"], 2, "cell needs a cell name"),
    (["list", "extra"], 2, "list takes no argument 'extra'"),
    (["site", "extra"], 2, "site takes no argument 'extra'"),
    (["nocommand"], 2, "unknown command 'nocommand'"),
    ([], 2, "a command is needed"),
])
def test_a_bad_command_line_is_refused_naming_the_option(run, tmp_path, args, code, message):
    result = run(*args, cwd=tmp_path)
    assert result.returncode == code
    assert message in result.stderr
    assert written(tmp_path) == []


def test_the_largest_nf_is_accepted(run, tmp_path):
    result = run("cell", "INV_X1", "--nf", "2147483647", "-o", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "INV_X1 nf=4 (requested 2147483647)" in result.stdout
