import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

root = Path(__file__).resolve().parents[2]
cases = root / "tests" / "cases" / "lvs"
sys.path.insert(0, str(root / "lvs"))

import fingered  # noqa: E402

# lines of a compare log of the kit's deck, without its verdict
COMPARE_LOG = """\
Memory Usage (382276K) : Selected NET_ONLY option: false
Memory Usage (382276K) : SG13G2 LVS flow: layout_netlist input -> alignment -> option preparation -> comparison.
Memory Usage (383300K) : Starting SG13G2 LVS Comparison in strict port mode.
"""
MATCH = "Memory Usage (383564K) : INFO : Congratulations! Netlists match.\n"
MISMATCH = "Memory Usage (383564K) : ERROR : Netlists don't match\n"
NET_ONLY_LOG = """\
Memory Usage (382276K) : Selected NET_ONLY option: true
Memory Usage (382276K) : NET_ONLY enabled: apply extraction netlist options and skip comparison.
"""

failing_logs = {
    "no verdict line": (COMPARE_LOG, "no verdict line"),
    "mismatch": (COMPARE_LOG + MISMATCH, "mismatch"),
    "mismatch after a match": (COMPARE_LOG + MATCH + MISMATCH, "mismatch"),
    "net only": (NET_ONLY_LOG, "net-only"),
    "empty": ("", "empty log"),
    "blank": ("\n\n", "empty log"),
}


@pytest.mark.parametrize("text, reason", failing_logs.values(), ids=failing_logs.keys())
def test_the_verdict_fails_a_log_without_a_match(tmp_path, text, reason):
    log = tmp_path / "compare.log"
    log.write_text(text)
    for matched, why in (fingered.verdict_of_text(text), fingered.verdict_of_log(log)):
        assert not matched
        assert reason in why


def test_the_verdict_fails_a_missing_log(tmp_path):
    matched, why = fingered.verdict_of_log(tmp_path / "compare.log")
    assert not matched
    assert "no log" in why


def test_the_verdict_passes_a_log_with_the_match_line(tmp_path):
    log = tmp_path / "compare.log"
    log.write_text(COMPARE_LOG + MATCH)
    assert fingered.verdict_of_text(COMPARE_LOG + MATCH) == (True, "match")
    assert fingered.verdict_of_log(log) == (True, "match")


def baudgen_output(baudgen, tmp_path, cell, nf):
    result = subprocess.run([str(baudgen), "cell", cell, "--nf", str(nf), "-o", str(tmp_path / f"nf{nf}")],
                            capture_output=True, text=True, timeout=120, check=True)
    return result.stdout


@pytest.mark.parametrize("name, nf, expected", [
    ("INV_X1", 4, (4, [("MN", 4), ("MP", 4)])),
    ("INV_X1", 3, (3, [("MN", 2), ("MP", 2)])),
    ("XOR2_X1", 4, (4, [("all ten devices", 2)])),
    ("DFFR_X1", 2, (2, [("group MN0 MP0", 1), ("group MN1 MP1", 1),
                        ("group MN6 MP5 MN7 MP4 MN3 MP3 MN2 MP2 MN4 MN5 MN14 MP12", 1),
                        ("group MN8 MP6 MN15 MN10 MP9 MN11 MP8 MN9 MP7", 1), ("group MN13 MP11", 1)])),
])
def test_the_fingers_file_gives_the_requested_nf_and_each_count(baudgen, tmp_path, name, nf, expected):
    fingers = tmp_path / f"{name}.txt"
    fingers.write_text(baudgen_output(baudgen, tmp_path, name, nf))
    assert fingered.read_fingers(fingers, name) == expected


@pytest.mark.parametrize("extra, message", [
    ("", "line 4 is not a line that baudgen prints"),
    ("INV_X1 MN sg13_lv_nmos w=0.740 um: nf four", "line 4 is not a line that baudgen prints"),
    ("INV_X1 MN sg13_lv_nmos w=0.740 um: nf 2, finger 0.370 um (requested 2 x base 1)", "line 4 names MN a second time"),
    ("XOR2_X1 nf=2: 7.2 x 3.78 um, own check clean", "line 4 is about XOR2_X1, not INV_X1"),
])
def test_a_fingers_line_that_the_parser_does_not_understand_is_an_error(baudgen, tmp_path, extra, message):
    fingers = tmp_path / "INV_X1.txt"
    fingers.write_text(baudgen_output(baudgen, tmp_path, "INV_X1", 2) + extra + "\n")
    with pytest.raises(fingered.DriverError, match=message):
        fingered.read_fingers(fingers, "INV_X1")


@pytest.mark.parametrize("line, message", [
    ("DFFR_X1 group MN0 MP0: nf 1 (requested 2 x base 1, held at 1 because a (reason) in brackets)", "line 1 is not a line"),
    ("DFFR_X1 group MN0 MP0: nf one (requested 2 x base 1)", "line 1 is not a line"),
    ("DFFR_X1 group MN0 MP0: nf 1 (requested 2 x base 1, held because)", "line 1 is not a line"),
])
def test_a_garbled_group_line_of_the_row_builder_is_an_error(tmp_path, line, message):
    fingers = tmp_path / "DFFR_X1.txt"
    fingers.write_text(line + "\nDFFR_X1 nf=1 (requested 2): 12 x 3.78 um, own check clean\n")
    with pytest.raises(fingered.DriverError, match=message):
        fingered.read_fingers(fingers, "DFFR_X1")


def test_a_fingers_file_of_two_runs_is_an_error(baudgen, tmp_path):
    fingers = tmp_path / "XOR2_X1.txt"
    fingers.write_text(baudgen_output(baudgen, tmp_path, "XOR2_X1", 2) + baudgen_output(baudgen, tmp_path, "XOR2_X1", 4))
    with pytest.raises(fingered.DriverError, match="names all ten devices a second time"):
        fingered.read_fingers(fingers, "XOR2_X1")


def test_a_stage_that_runs_too_long_fails(tmp_path):
    started = time.monotonic()
    with pytest.raises(fingered.DriverError, match="sleep stage timed out after 1 s"):
        fingered.run_stage("sleep", [sys.executable, "-c", "import time; time.sleep(60)"], tmp_path / "sleep", timeout=1)
    assert time.monotonic() - started < 30


def test_a_stage_that_exits_non_zero_fails(tmp_path):
    with pytest.raises(fingered.DriverError, match="normalise stage exit 3, refused"):
        fingered.run_stage("normalise", [sys.executable, "-c", "import sys; print('refused'); sys.exit(3)"],
                           tmp_path / "normalise", quote=True)


def driver_environment():
    environment = dict(os.environ)
    environment.setdefault("PYTHON_EXE", sys.executable)
    return environment


def driver_command(gds, reference, run_dir, fingers):
    return [sys.executable, str(root / "lvs" / "fingered.py"), "--cell", "INV_X1", "--gds", str(gds),
            "--reference", str(reference), "--run-dir", str(run_dir), "--fingers", str(fingers)]


@pytest.mark.parametrize("extra_line, options, message", [
    ("INV_X1 drawn\n", [], "INV_X1: failed, .*line 4 is not a line that baudgen prints"),
    ("", ["--nf", "4"], "INV_X1 nf=2: failed, --nf 4 differs from nf 2 requested in "),
])
def test_a_bad_fingers_file_or_nf_fails_before_any_stage(baudgen, tmp_path, extra_line, options, message):
    fingers = tmp_path / "INV_X1.txt"
    fingers.write_text(baudgen_output(baudgen, tmp_path, "INV_X1", 2) + extra_line)
    run_dir = tmp_path / "run"
    command = driver_command(tmp_path / "nf2" / "INV_X1.gds", root / "cells" / "INV_X1" / "INV_X1.cdl", run_dir, fingers)
    result = subprocess.run(command + options, capture_output=True, text=True, env=driver_environment(), timeout=120)
    assert result.returncode == 1
    assert re.match(message, result.stdout), result.stdout
    assert not run_dir.exists()


# Each run costs two passes of the kit's deck, so the four runs start together.
driver_runs = {
    "must-pass nf=2": ("INV_X1_swapped.cdl", 2),
    "must-pass nf=1": ("INV_X1_swapped.cdl", 1),
    "wrong gate": ("INV_X1_wrong_gate.cdl", 2),
    "long finger": ("INV_X1_long_finger.cdl", 2),
}


@pytest.fixture(scope="module")
def driven(baudgen, tmp_path_factory):
    work = tmp_path_factory.mktemp("fingered")
    for nf in {nf for _, nf in driver_runs.values()}:
        (work / f"nf{nf}").mkdir()
        (work / f"nf{nf}" / "INV_X1.txt").write_text(baudgen_output(baudgen, work, "INV_X1", nf))

    started = {}
    for key, (reference, nf) in driver_runs.items():
        command = driver_command(work / f"nf{nf}" / "INV_X1.gds", cases / reference, work / key.replace(" ", "_"),
                                 work / f"nf{nf}" / "INV_X1.txt")
        started[key] = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                        env=driver_environment())
    finished = {}
    for key, process in started.items():
        stdout, stderr = process.communicate(timeout=600)
        finished[key] = (process.returncode, stdout, stderr)
    return finished


@pytest.mark.parametrize("key, line", [
    ("must-pass nf=2", "INV_X1 nf=2: match, MN 2, MP 2\n"),
    ("must-pass nf=1", "INV_X1 nf=1: match, MN 1, MP 1\n"),
])
def test_a_reference_with_one_finger_swapped_matches(driven, key, line):
    code, stdout, stderr = driven[key]
    assert (code, stdout) == (0, line), stderr


@pytest.mark.parametrize("key", ["wrong gate", "long finger"])
def test_a_known_mismatched_pair_fails(driven, key):
    code, stdout, stderr = driven[key]
    assert (code, stdout) == (1, "INV_X1 nf=2: mismatch, MN 2, MP 2\n"), stderr
