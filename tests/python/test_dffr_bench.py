import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from benches.dffr import bench, search  # noqa: E402
from char.measure import MeasureError, Waveform  # noqa: E402

VDD = 1.08
EDGE = 3e-9
RAMP = 50e-12 / 0.6
WINDOW = (2.8e-9, 4.6e-9)
READ_AT = 4.5e-9


def ramp(time, at, direction):
    """A rail-to-rail ramp whose 50 % point is at the given time."""
    rising = numpy.clip((time - at) / RAMP + 0.5, 0, 1) * VDD
    return rising if direction == "rise" else VDD - rising


def waveform(q_delay_ps, q_direction, q_final=None):
    """CLK rising at EDGE and Q moving q_delay_ps later, or staying at q_final when there is no delay."""
    time = numpy.linspace(0, 4.6e-9, 4601)
    if q_delay_ps is None:
        q = numpy.full_like(time, q_final)
    else:
        q = ramp(time, EDGE + q_delay_ps * 1e-12, q_direction)
        if q_final is not None:
            q = numpy.where(time > 4.2e-9, q_final, q)
    return Waveform(time, {"v(clk)": ramp(time, EDGE, "rise"), "v(q)": q})


def judge(wave, direction, reference):
    return search.judge(wave, VDD, EDGE, direction, *WINDOW, READ_AT, reference)


def outcome(figure, clock_to_q=math.nan):
    return bench.Outcome(figure, clock_to_q, 10, 1.0)


# push-out

@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_clock_to_q_is_taken_between_the_50_percent_points(direction):
    delay = search.clock_to_q(waveform(180.0, direction), VDD, EDGE, direction, *WINDOW)
    assert delay == pytest.approx(180.0, abs=1e-6)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_a_push_out_just_inside_10_percent_passes(direction):
    verdict = judge(waveform(219.9, direction), direction, 200.0)
    assert verdict.passed, verdict.reason


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_a_push_out_just_outside_10_percent_fails(direction):
    verdict = judge(waveform(220.1, direction), direction, 200.0)
    assert not verdict.passed
    assert "pushed out" in verdict.reason


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_a_missing_crossing_fails(direction):
    captured = VDD if direction == "rise" else 0.0
    with pytest.raises(MeasureError, match=f"no {direction} crossing"):
        search.clock_to_q(waveform(None, direction, VDD - captured), VDD, EDGE, direction, *WINDOW)
    verdict = judge(waveform(None, direction, captured), direction, 200.0)
    assert not verdict.passed
    assert "no " + direction + " crossing" in verdict.reason


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_a_wrong_captured_value_fails_however_fast(direction):
    level = 0.0 if direction == "rise" else VDD
    verdict = judge(waveform(150.0, direction, q_final=level), direction, 200.0)
    assert not verdict.passed
    assert "wrong value" in verdict.reason


def test_q_moving_before_the_clock_fails():
    verdict = judge(waveform(-20.0, "rise"), "rise", None)
    assert not verdict.passed
    assert "before the clock" in verdict.reason


def test_a_garbled_waveform_name_fails():
    wave = waveform(180.0, "rise")
    wave = Waveform(wave.time, {"v(clk)": wave["v(clk)"], "v(qq)": wave["v(q)"]})
    with pytest.raises(MeasureError, match="no vector v\\(q\\)"):
        judge(wave, "rise", 200.0)


# reset

def reset_waveform(q_before=VDD, glitch=0.0):
    time = numpy.linspace(0, 4e-9, 4001)
    reset = ramp(time, 2.4e-9, "fall")
    q = numpy.where(time < 2.4e-9, q_before, ramp(time, 2.6e-9, "fall"))
    q = q + glitch * numpy.exp(-((time - 3.2e-9) / 50e-12) ** 2)
    return Waveform(time, {"v(reset_b)": reset, "v(q)": q})


def test_reset_to_q_is_taken_between_the_50_percent_points():
    assert search.reset_to_q(reset_waveform(), VDD, 2.4e-9, 2.9e-9, 4e-9) == pytest.approx(200.0, abs=1e-6)


def test_a_q_glitch_just_below_10_percent_during_reset_passes():
    search.reset_to_q(reset_waveform(glitch=0.099 * VDD), VDD, 2.4e-9, 2.9e-9, 4e-9)


def test_a_q_glitch_just_above_10_percent_during_reset_fails():
    with pytest.raises(MeasureError, match="during reset"):
        search.reset_to_q(reset_waveform(glitch=0.101 * VDD), VDD, 2.4e-9, 2.9e-9, 4e-9)


def test_q_not_high_before_reset_fails():
    with pytest.raises(MeasureError, match="not high"):
        search.reset_to_q(reset_waveform(q_before=0.89 * VDD), VDD, 2.4e-9, 2.9e-9, 4e-9)


# bisection

def test_a_setup_bisection_reports_the_passing_side():
    found = search.bisect(lambda x: x <= -123.4, -500.0, 100.0, "setup")
    assert -123.4 - 0.5 < found <= -123.4


def test_a_hold_bisection_reports_the_passing_side():
    found = search.bisect(lambda x: x >= -37.2, 300.0, -400.0, "hold")
    assert -37.2 <= found < -37.2 + 0.5


def test_a_small_value_stops_at_the_floor():
    found = search.bisect(lambda x: x <= -3.0, -500.0, 100.0, "setup")
    assert -3.0 - search.FLOOR_PS < found <= -3.0


def test_a_bisection_stops_at_16_steps():
    points = []
    search.bisect(lambda x: points.append(x) or x <= -1e5, -1e6, 1e6, "setup")
    assert len(points) == 2 + search.MAX_STEPS


def test_a_bisection_that_never_passes_fails_naming_the_point():
    with pytest.raises(search.SearchError, match="passing end at -500 ps fails"):
        search.bisect(lambda x: False, -500.0, 100.0, "setup")


def test_a_bisection_that_always_passes_fails_naming_the_point():
    with pytest.raises(search.SearchError, match="failing end at 100 ps passes"):
        search.bisect(lambda x: True, -500.0, 100.0, "setup")


# worse of two edges

@pytest.mark.parametrize("first, second", [(120.0, 130.0), (130.0, 120.0)])
def test_the_worse_edge_is_the_larger_in_either_order(first, second):
    assert search.worse(first, second) == 130.0


@pytest.mark.parametrize("first, second", [(math.nan, 130.0), (130.0, math.nan)])
def test_a_figure_that_is_not_a_number_fails(first, second):
    with pytest.raises(search.SearchError, match="not a number"):
        search.worse(first, second)


@pytest.mark.parametrize("order", [0, 1])
def test_the_summary_takes_the_worse_edge_of_each_figure(order):
    pairs = [(100.0, 110.0), (-30.0, -20.0), (170.0, 180.0)]
    pairs = [pair[::-1] if order else pair for pair in pairs]
    outcomes = {
        "setup_rise": outcome(pairs[0][0], pairs[2][0]),
        "setup_fall": outcome(pairs[0][1], pairs[2][1]),
        "hold_rise": outcome(pairs[1][0]),
        "hold_fall": outcome(pairs[1][1]),
    }
    assert bench.summary(outcomes) == (110.0, -20.0, 180.0)
    assert bench.misses(outcomes) == {}


def test_misses_say_by_how_much():
    outcomes = {"setup_rise": outcome(161.0, 239.0), "setup_fall": outcome(150.0, 241.5),
                "hold_rise": outcome(0.5), "hold_fall": outcome(-10.0)}
    assert bench.misses(outcomes) == pytest.approx({"setup": 1.0, "hold": 0.5, "clock-to-Q": 1.5})


@pytest.mark.parametrize("setup, agrees", [(194.74, False), (194.76, True), (215.24, True), (215.26, False)])
def test_the_kit_calibration_band_is_5_percent_of_205_ps(setup, agrees):
    assert bench.kit_agrees(setup) == agrees


# the printed steps of a search

def test_a_search_without_its_closing_line_fails():
    with pytest.raises(search.SearchError, match="no closing line"):
        bench.replay([["step", "0", "-1500", "263.3", "1.08", "1"]], bench.SEARCHES[0], Path("."), VDD)


def test_a_search_whose_step_count_differs_from_its_lines_fails():
    lines = [["step", "0", "-1500", "263.3", "1.08", "1"], ["done", "2", "-500", "100"]]
    with pytest.raises(search.SearchError, match="printed 1 step lines against a count of 2"):
        bench.replay(lines, bench.SEARCHES[0], Path("."), VDD)


def test_a_search_with_a_missing_step_fails():
    lines = [["step", "0", "-1500", "263.3", "1.08", "1"], ["step", "2", "100", "1E+12", "0", "0"],
             ["done", "2", "-500", "100"]]
    with pytest.raises(search.SearchError, match="printed 2 step lines"):
        bench.replay(lines, bench.SEARCHES[0], Path("."), VDD)


def test_a_garbled_step_line_fails():
    lines = [["step", "0", "-1500", "fast", "1.08", "1"], ["done", "1", "-500", "100"]]
    with pytest.raises(search.SearchError, match="unparsed line"):
        bench.replay(lines, bench.SEARCHES[0], Path("."), VDD)


def test_a_step_away_from_the_bisection_point_fails():
    lines = [["step", "0", "-1400", "263.3", "1.08", "1"], ["done", "1", "-500", "100"]]
    with pytest.raises(search.SearchError, match="step 0 ran at -1400 ps, the bisection's point is -1500 ps"):
        bench.replay(lines, bench.SEARCHES[0], Path("."), VDD)


# netlists and layout limits

def device(name="MN0", kind=bench.NMOS, width=0.42, drain="Q", gate="D", source="VSS", length=0.13):
    bulk = "VSS" if kind == bench.NMOS else "VDD"
    return bench.Device(name, kind, drain, gate, source, bulk, width, length)


def test_the_chosen_candidate_is_within_the_layout_limits():
    circuit = bench.own_circuit(dict(bench.CANDIDATES)[bench.CHOSEN], bench.CHOSEN)
    assert bench.size_problems(circuit.devices) == []


@pytest.mark.parametrize("changed, problem", [
    (dict(width=0.28), "below 0.3 um"),
    (dict(width=0.43), "not a multiple of 0.02 um"),
    (dict(width=0.98), "above 0.96 um"),
    (dict(kind=bench.PMOS, width=1.26, source="VDD"), "above 1.24 um"),
    (dict(width=0.60, source="x1"), "series stack at x1"),
    (dict(kind=bench.PMOS, width=0.88, source="x1"), "series stack at x1"),
    (dict(length=0.135), "L 0.135 um"),
])
def test_a_device_just_past_a_limit_is_named(changed, problem):
    problems = bench.size_problems([device(**changed)])
    assert len(problems) == 1 and problem in problems[0], problems


def test_devices_at_the_limits_pass():
    devices = [device("MN0", width=0.96), device("MP0", bench.PMOS, 1.24, source="VDD"),
               device("MN1", width=0.58, source="x1"), device("MP1", bench.PMOS, 0.86, source="x2"),
               device("MN2", width=0.30)]
    assert bench.size_problems(devices) == []


def test_nine_large_devices_are_one_too_many():
    eight = [device(f"MN{index}", width=0.60) for index in range(8)]
    assert bench.size_problems(eight) == []
    problems = bench.size_problems(eight + [device("MN8", width=0.60)])
    assert problems == ["9 devices above 0.58 um NMOS or 0.86 um PMOS (MN0 MN1 MN2 MN3 MN4 MN5 MN6 MN7 MN8), "
                        "at most 8"]


def test_29_devices_are_one_too_many():
    assert bench.size_problems([device(f"MN{index}") for index in range(28)]) == []
    assert bench.size_problems([device(f"MN{index}") for index in range(29)]) == ["29 devices, at most 28"]


@pytest.mark.parametrize("line, message", [
    ("MN0 y a VSS VSS sg13_lv_nmos w=0.42u l=0.13u m=2", "not a device line"),
    ("MN0 y a VSS VSS sg13_lv_nmos w=0.42u m=2", "only w= and l="),
    ("MN0 y a VSS VSS nmos w=0.42u l=0.13u", "model nmos"),
    ("MN0 y a VSS VSS sg13_lv_nmos w=wide l=0.13u", "is not a length"),
    ("XN0 y a VSS VSS sg13_lv_nmos w=0.42u l=0.13u", "not a device line"),
])
def test_a_garbled_device_line_fails(tmp_path, line, message):
    path = tmp_path / "garbled.spice"
    path.write_text(f".SUBCKT GARBLED a y VDD VSS\n{line}\n.ENDS\n")
    with pytest.raises(bench.BenchError, match=message):
        bench.own_circuit(path, "garbled")


def test_a_subcircuit_without_its_end_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".SUBCKT OPEN a y VDD VSS\nMN0 y a VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n")
    with pytest.raises(bench.BenchError, match="has no .ENDS"):
        bench.own_circuit(path, "open")


def test_fingers_that_differ_in_connection_fail():
    fingers = [device("MN0_1"), device("MN0_2", gate="b")]
    with pytest.raises(bench.BenchError, match="fingers of MN0 differ"):
        bench.joined(fingers)


def test_fingers_join_into_one_device_of_their_total_width():
    fingers = [device("MN0_1", width=0.21), device("MN0_2", width=0.21, drain="VSS", source="Q")]
    assert bench.joined(fingers) == (device("MN0", width=0.42),)


def test_the_chosen_candidate_and_the_cell_list_the_same_devices():
    candidate = bench.subcircuit_lines(dict(bench.CANDIDATES)[bench.CHOSEN])
    cell = bench.subcircuit_lines(bench.CELL[1])
    assert cell[0][1].split() == [".SUBCKT", "DFFR_X1", *bench.PORTS]
    candidate_devices = bench.combined(bench.read_devices("candidate", candidate))
    cell_devices = bench.read_devices("cell", cell)
    assert all(re.fullmatch(r"M[NP]\d+_[12]", device.name) for device in cell_devices)
    assert bench.combined(cell_devices) == candidate_devices


def test_the_cell_splits_every_device_into_two_equal_fingers():
    devices = bench.read_devices("cell", bench.subcircuit_lines(bench.CELL[1]))
    widths = {}
    for device in devices:
        widths.setdefault(device.name[:-2], []).append(device.width)
    assert all(len(pair) == 2 and pair[0] == pair[1] for pair in widths.values()), widths


# ngspice

def test_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(bench.BenchError, match="kit not found"):
        bench.kit_circuit()


def test_the_kit_flip_flop_gives_its_rising_d_setup(tmp_path):
    figure = bench.run_search(bench.kit_circuit(), bench.SEARCHES[0], tmp_path / "setup_rise")
    assert bench.kit_agrees(figure.figure), figure
    assert figure.steps <= 3 + search.MAX_STEPS
    assert not (tmp_path / "setup_rise").exists()


# the inputs of the signoff bench

CASES = REPO / "tests" / "cases" / "dffr_bench"
HEADERS = REPO / "tests" / "fixtures" / "signoff_header"
SIGNOFF_BENCH = REPO / "benches" / "dffr" / "signoff_bench.py"
SLOW_SETTINGS = {"SIGNOFF_CORNER": "slow_1p08V_125C", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "125",
                 "SIGNOFF_HEADER": str(HEADERS / "slow_1p08V_125C.sp"), "SIGNOFF_NETLIST": str(CASES / "ports.spice")}


def snapshot(path):
    if path.is_file():
        return [("", path.read_bytes())]
    return sorted((str(inner.relative_to(path)), inner.read_bytes() if inner.is_file() else None)
                  for inner in path.rglob("*")) if path.is_dir() else None


@pytest.fixture
def signoff_bench(tmp_path):
    """Runs the bench with signoff's variables of slow_1p08V_125C, some changed, and an ngspice that only leaves a mark,
    so that a run that passed every refusal shows as the mark and exit 1."""
    tools = tmp_path / "tools"
    tools.mkdir()
    mark = tmp_path / "ngspice_ran"
    (tools / "ngspice").write_text(f'#!/bin/sh\ntouch "{mark}"\nexit 1\n')
    (tools / "ngspice").chmod(0o755)
    (tmp_path / "runs").mkdir()

    def run(*arguments, **changed):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(SLOW_SETTINGS, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "runs"))
        environment.update({key: str(value) for key, value in changed.items()})
        for key in [key for key, value in environment.items() if value == "unset"]:
            del environment[key]
        folder = Path(environment.get("SIGNOFF_DIR", tmp_path / "runs"))
        before = snapshot(folder)
        result = subprocess.run([sys.executable, str(SIGNOFF_BENCH), "--jobs", "1", *arguments], env=environment,
                                capture_output=True, text=True, timeout=120)
        return result, mark.exists(), snapshot(folder) == before

    return run


def refused(outcome, *words):
    result, ran, untouched = outcome
    lines = result.stderr.splitlines()
    assert result.returncode != 0 and len(lines) == 1, result.stderr
    assert all(word in lines[0] for word in words), lines[0]
    assert not ran, "ngspice ran before the refusal"
    assert untouched, "the run folder changed"


def reached_ngspice(outcome):
    result, ran, _ = outcome
    assert ran and result.returncode == 1, result.stderr
    assert result.stderr.strip() == "dffr bench: ngspice exited 1", result.stderr


def header_copy(folder, name, old, new, source="slow_1p08V_125C.sp"):
    text = (HEADERS / source).read_text()
    assert old in text, old
    path = folder / name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("changed", [
    {}, {"SIGNOFF_VDD": "1.080", "SIGNOFF_TEMP": "125.0"}, {"SIGNOFF_PROCESS": "unset"},
    {"SIGNOFF_NETLIST": CASES / "continued.spice"},
    {"SIGNOFF_CORNER": "typ_1p20V_27C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
     "SIGNOFF_HEADER": HEADERS / "typ_1p20V_27C.sp"},
], ids=["slow", "same figures written otherwise", "no SIGNOFF_PROCESS", "continued .subckt line", "typical"])
def test_good_inputs_reach_ngspice(signoff_bench, changed):
    reached_ngspice(signoff_bench(**changed))


@pytest.mark.parametrize("changed, words", [
    ({"SIGNOFF_CORNER": "nokit_typ"}, ["SIGNOFF_CORNER nokit_typ", "signoff/baud_slice.limits.toml"]),
    ({"SIGNOFF_VDD": "1.2"}, ["SIGNOFF_VDD 1.2 differs from 1.08 of corner slow_1p08V_125C"]),
    ({"SIGNOFF_VDD": "1.0801"}, ["SIGNOFF_VDD 1.0801 differs from 1.08 of corner slow_1p08V_125C"]),
    ({"SIGNOFF_TEMP": "125.001"}, ["SIGNOFF_TEMP 125.001 differs from 125 of corner slow_1p08V_125C"]),
    ({"SIGNOFF_PROCESS": "tt"}, ["SIGNOFF_PROCESS tt differs from ss of corner slow_1p08V_125C"]),
    ({"SIGNOFF_VDD": "high"}, ["SIGNOFF_VDD 'high' is not a number"]),
    ({"SIGNOFF_CORNER": "typ_1p20V_27C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27",
      "SIGNOFF_HEADER": HEADERS / "typ_1p20V_27C.sp"}, ["SIGNOFF_VDD 1.08 differs from 1.2 of corner typ_1p20V_27C"]),
    ({"SIGNOFF_HEADER": "unset"}, ["SIGNOFF_HEADER is not set"]),
    ({"PDK_ROOT": "unset"}, ["PDK_ROOT is not set"]),
], ids=["unknown corner", "typical supply", "supply just past", "temperature just past", "process",
        "supply not a number", "1.08 V at the typical corner", "no header", "no PDK_ROOT"])
def test_a_setting_that_disagrees_with_the_corner_is_refused(signoff_bench, changed, words):
    refused(signoff_bench(**changed), *words)


@pytest.mark.parametrize("old, new, words", [
    (".param vdd=1.08", ".param vdd=1.2", ["SIGNOFF_VDD 1.08 differs from 1.2 of SIGNOFF_HEADER"]),
    (".param vdd=1.08", ".param vdd=1.0801", ["SIGNOFF_VDD 1.08 differs from 1.0801 of SIGNOFF_HEADER"]),
    (".temp 125", ".temp 27", ["SIGNOFF_TEMP 125 differs from 27 of SIGNOFF_HEADER"]),
    ("cornerMOSlv.lib mos_ss", "cornerMOSlv.lib mos_tt", ["corner slow_1p08V_125C: process ss differs from tt of SIGNOFF_HEADER"]),
    (".param vdd=1.08", "", ["no .param vdd line"]),
    (".temp 125", "", ["no .temp line"]),
    (".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n", "", ["no .lib cornerMOSlv.lib line"]),
    (".param vdd=1.08", ".param vdd=1.08v", ["line 11: vdd '1.08v' is not a number"]),
    (".param vdd=1.08", ".param vdd=1.08\n.param VDD=1.08", ["line 12 states vdd a second time"]),
], ids=["1.2 V header", "header supply just past", "header temperature", "header process", "no supply", "no temperature",
        "no MOS section", "supply not a number", "supply twice"])
def test_a_header_that_disagrees_or_is_garbled_is_refused(signoff_bench, tmp_path, old, new, words):
    header = header_copy(tmp_path, "header.sp", old, new)
    refused(signoff_bench(SIGNOFF_HEADER=header), "SIGNOFF_HEADER", str(header), *words)


@pytest.mark.parametrize("case, words", [
    ("no_reset.spice", ["ports of .subckt DFFR_X1 differ from cells/DFFR_X1/DFFR_X1.toml (missing RESET_B)"]),
    ("reset_named_rn.spice", ["(missing RESET_B, unknown RN)"]),
    ("port_twice.spice", ["(named twice D)"]),
    ("other_cell.spice", ["no .subckt DFFR_X1"]),
    ("binary.spice", ["extracted netlist is not text"]),
    ("missing.spice", ["extracted netlist not found"]),
])
def test_a_netlist_without_the_ports_of_the_description_is_refused_naming_them(signoff_bench, case, words):
    refused(signoff_bench(SIGNOFF_NETLIST=CASES / case), "SIGNOFF_NETLIST", case, *words)


def test_a_netlist_that_is_a_folder_is_refused(signoff_bench, tmp_path):
    (tmp_path / "netlist").mkdir()
    refused(signoff_bench(SIGNOFF_NETLIST=tmp_path / "netlist"), f"SIGNOFF_NETLIST {tmp_path / 'netlist'}: is a folder")


def test_a_binary_or_folder_header_is_refused(signoff_bench, tmp_path):
    refused(signoff_bench(SIGNOFF_HEADER=CASES / "binary.spice"), "SIGNOFF_HEADER", "header is not text")
    refused(signoff_bench(SIGNOFF_HEADER=tmp_path), f"SIGNOFF_HEADER {tmp_path}: is a folder")


def test_a_run_folder_that_is_a_file_is_refused(signoff_bench, tmp_path):
    (tmp_path / "file").write_text("")
    refused(signoff_bench(SIGNOFF_DIR=tmp_path / "file"), f"SIGNOFF_DIR {tmp_path / 'file'}: is a file")


def test_a_search_folder_that_is_a_file_is_refused(signoff_bench, tmp_path):
    (tmp_path / "runs" / "hold_D_fall").write_text("")
    refused(signoff_bench(), f"SIGNOFF_DIR {tmp_path / 'runs' / 'hold_D_fall'}: is a file")


@pytest.mark.parametrize("jobs", ["0", "-1", "two"])
def test_a_job_count_below_one_or_not_a_number_is_refused(signoff_bench, jobs):
    result, ran, untouched = signoff_bench("--jobs", jobs)
    assert result.returncode == 2, result.stderr
    assert result.stderr == f"dffr bench: argument --jobs: {jobs!r} is not a whole number of at least 1\n"
    assert not ran and untouched
