import math
import os
import shutil
import tomllib
from pathlib import Path

import numpy
import pytest

from benches.dffr import signoff_bench
from char.constraint import (FLOOR_PS, KINDS, MAX_STEPS, STOP_PS, ConstraintError, Outcome, Search, constraint_jobs,
                             floor_ps, grid, grid_search, next_bracket, pulse_change, replay, results, run_kind, search,
                             tolerance, worst)
from char.corners import find_corner, header, kit_root
from char.decks import instance
from char.description import read_cell
from char.measure import Waveform
from views.library import Library

REPO = Path(__file__).resolve().parents[2]
EXTRACTED = REPO / "build" / "extracted" / "DFFR_X1.spice"
KIT_NETLIST = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SLOW = "slow_1p08V_125C"
TYPICAL = "typ_1p20V_27C"
KIND = {kind.name: kind for kind in KINDS}
CASES = REPO / "tests" / "cases" / "char"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# the rising-D setup of sg13g2_dfrbpq_1 that the DFFR_X1 study bench measured at slow_1p08V_125C
STUDY_KIT_SETUP_PS = 206.2


def setup_at(value):
    return lambda x: x >= value


# synthetic cell model

def test_a_search_reports_the_passing_side():
    value, _ = search(setup_at(123.456), "model", 500.0, -100.0)
    assert value >= 123.456
    assert value - 123.456 < tolerance(value)


def test_a_bracket_just_inside_the_stop_width_ends_the_search():
    state = Search("model", 100.0, 100.0 - 0.99 * STOP_PS)
    state.record(100.0, True)
    state.record(100.0 - 0.99 * STOP_PS, False)
    assert state.done


def test_a_bracket_just_outside_the_stop_width_goes_on():
    state = Search("model", 100.0, 100.0 - 1.01 * STOP_PS)
    state.record(100.0, True)
    state.record(100.0 - 1.01 * STOP_PS, False)
    assert not state.done


def test_a_small_value_stops_at_the_floor():
    state = Search("model", 1.0, 1.0 - 1.01 * FLOOR_PS)
    state.record(1.0, True)
    state.record(1.0 - 1.01 * FLOOR_PS, False)
    assert not state.done
    state = Search("model", 1.0, 1.0 - 0.99 * FLOOR_PS)
    state.record(1.0, True)
    state.record(1.0 - 0.99 * FLOOR_PS, False)
    assert state.done


def test_a_two_ps_setup_is_disturbed_at_seventy_percent():
    decide = setup_at(2.0)
    value, _ = search(decide, "model", 500.0, -100.0)
    assert decide(value)
    assert not decide(0.7 * value)


def test_a_point_that_never_passes_fails_with_its_name():
    with pytest.raises(ConstraintError, match="setup_D_rise point 1: fails up to"):
        grid_search([setup_at(100.0), lambda x: False], KIND["setup_D_rise"], [0.05, 0.05])


def test_a_point_that_always_passes_fails_with_its_name():
    with pytest.raises(ConstraintError, match="hold_D_fall point 0: passes down to"):
        grid_search([lambda x: True], KIND["hold_D_fall"], [0.05])


def test_a_bracket_on_the_wrong_side_is_widened():
    value, count = search(setup_at(700.0), "model", 500.0, -100.0)
    assert 700.0 <= value < 700.0 + tolerance(value)
    value, _ = search(setup_at(-300.0), "model", 500.0, -100.0)
    assert -300.0 <= value < -300.0 + tolerance(value)


def test_the_widest_bracket_closes_within_the_step_limit():
    state = Search("model", 1900.0, -1400.0)
    state.record(1900.0, True)
    state.record(-1400.0, False)
    while not state.done:
        state.record(state.point(), state.point() >= 1e-5)
    assert state.steps <= MAX_STEPS
    assert state.passing - state.failing < FLOOR_PS


def test_each_point_starts_from_its_neighbour():
    values = grid_search([setup_at(100.0), setup_at(110.0), setup_at(150.0), setup_at(90.0)], KIND["setup_D_rise"],
                         [0.05, 0.05, 0.4, 0.4])
    for value, expected in zip(values, (100.0, 110.0, 150.0, 90.0)):
        assert expected <= value < expected + tolerance(value)
    assert next_bracket(100.0, -1400.0) == (140.0, 60.0)


def test_a_pulse_narrower_than_its_ramp_is_not_tried():
    tried = []

    def decide(x):
        tried.append(x)
        return x >= 50.0

    values = grid_search([setup_at(150.0), decide], KIND["pulse_CLK_rise"], [0.05, 0.4])
    assert values[1] == pytest.approx(0.4 / 0.6 * 1e3 + 1.0)
    assert min(tried) == pytest.approx(values[1])


# worst pick

def outcome(name, values):
    return Outcome(KIND[name], values, 10, grid(KIND[name]), [math.nan] * len(values))


def every_kind(changes):
    return [outcome(kind.name, changes.get(kind.name, [1.0] * len(grid(kind)))) for kind in KINDS]


@pytest.mark.parametrize("first, second", [(100.0, 120.0), (120.0, 100.0)])
def test_the_worst_side_state_is_the_greater_in_either_order(first, second):
    found = results(every_kind({"pulse_RESET_B_fall_CLK0": [first, 1.0], "pulse_RESET_B_fall_CLK1": [second, 1.0]}))
    pulse = [result for result in found if result.kind == "pulse" and result.pin == "RESET_B"]
    assert len(pulse) == 1
    assert pulse[0].values[0] == pytest.approx(0.12)


def floored(name, values, floors):
    return Outcome(KIND[name], values, 10, grid(KIND[name]), [math.nan] * len(values), floors)


def reset_pulse(first, second):
    found = results(every_kind({})[:-2] + [first, second])
    return next(result for result in found if result.kind == "pulse" and result.pin == "RESET_B")


@pytest.mark.parametrize("order", [1, -1])
def test_a_worst_pulse_width_is_the_floor_only_where_the_greater_side_state_is(order):
    floor = floor_ps(0.05)
    sides = [floored("pulse_RESET_B_fall_CLK0", [floor, 700.0], (True, False)),
             floored("pulse_RESET_B_fall_CLK1", [floor + 0.1, 667.0], (False, True))][::order]
    pulse = reset_pulse(*sides)
    assert pulse.values == pytest.approx(((floor + 0.1) / 1e3, 0.7))
    assert pulse.floors == (False, False)


@pytest.mark.parametrize("order", [1, -1])
def test_a_worst_pulse_width_at_the_floor_on_both_side_states_is_the_floor(order):
    floor = floor_ps(0.4)
    sides = [floored("pulse_RESET_B_fall_CLK0", [120.0, floor], (False, True)),
             floored("pulse_RESET_B_fall_CLK1", [110.0, floor], (False, True))][::order]
    assert reset_pulse(*sides).floors == (False, True)


@pytest.mark.parametrize("first, second", [(-40.0, -12.0), (-12.0, -40.0)])
def test_the_worse_d_edge_is_the_greater_in_either_order(first, second):
    assert worst([first, second]) == -12.0


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(ConstraintError, match="not a number"):
        worst([1.0, math.nan])


def test_the_grid_order_becomes_the_table_rows():
    found = results(every_kind({"setup_D_rise": [1.0, 2.0, 4.0, 3.0]}))
    assert found[0].values == ((0.001, 0.002), (0.003, 0.004))


def test_a_missing_search_fails_naming_it():
    with pytest.raises(ConstraintError, match="no search of removal RESET_B rise"):
        results([item for item in every_kind({}) if item.kind.kind != "removal"])


# reading a run

def good_run(tmp_path):
    """One point of DFFR_X1's rising-D setup at the typical corner, kept with its waveforms."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} not found; run make extract")
    cell = read_cell("DFFR_X1")
    folder = tmp_path / "setup"
    run_kind(folder, "DFFR_X1", KIND["setup_D_rise"], find_corner(TYPICAL), EXTRACTED, instance(EXTRACTED, cell),
             points=[(0.05, 0.05)], keep=True)
    lines = [line.split()[1:] for line in (folder / "ngspice.log").read_text().splitlines()
             if line.startswith("baudchar ")]
    return folder, lines


def replay_lines(folder, lines):
    return replay(lines, KIND["setup_D_rise"], [(0.05, 0.05)], folder, find_corner(TYPICAL).vdd, "DFFR_X1")


@pytest.fixture(scope="module")
def kept(tmp_path_factory):
    return good_run(tmp_path_factory.mktemp("kept"))


def test_a_kept_run_replays(kept):
    folder, lines = kept
    values, steps, references, floors = replay_lines(folder, lines)
    assert steps == len(lines) - 2
    assert references[0] > 0
    assert floors == [False]


def test_a_step_whose_measure_failed_is_read_as_a_failure(kept):
    folder, lines = kept
    steps = [line for line in lines if line[0] == "step"]
    failing = [line for line in steps if float(line[4]) == KIND["setup_D_rise"].failing]
    assert failing, "the bracket's failing end, with D after the clock, was not run"
    before = steps[steps.index(failing[0]) - 1]
    assert failing[0][-1] == "0"
    assert failing[0][5] != before[5]


def test_a_failing_step_printed_as_a_pass_fails(kept):
    folder, lines = kept
    changed = [list(line) for line in lines]
    index = next(i for i, line in enumerate(changed) if line[0] == "step" and float(line[4]) == -100.0)
    changed[index][-1] = "1"
    with pytest.raises(ConstraintError, match="ngspice says pass, the waveform says fail"):
        replay_lines(folder, changed)


def test_a_garbled_step_line_fails(kept):
    folder, lines = kept
    changed = [list(line) for line in lines]
    changed[3][4] = "12x"
    with pytest.raises(ConstraintError, match="unparsed line"):
        replay_lines(folder, changed)


def test_a_missing_step_line_fails(kept):
    folder, lines = kept
    with pytest.raises(ConstraintError, match="step"):
        replay_lines(folder, lines[:4] + lines[5:])


def test_a_closing_count_that_differs_fails(kept):
    folder, lines = kept
    changed = [list(line) for line in lines]
    changed[-1][2] = str(int(changed[-1][2]) + 1)
    with pytest.raises(ConstraintError, match="closing line counts"):
        replay_lines(folder, changed)


def test_a_run_on_two_threads_fails(kept):
    folder, lines = kept
    with pytest.raises(ConstraintError, match="one thread"):
        replay_lines(folder, [["threads", "2"]] + lines[1:])


def test_a_missing_waveform_fails(kept, tmp_path):
    folder, lines = kept
    copy = tmp_path / "copy"
    shutil.copytree(folder, copy)
    (copy / "point_0_step_3").unlink()
    with pytest.raises(ConstraintError, match="step 3"):
        replay_lines(copy, lines)


def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(ConstraintError, match="not found"):
        constraint_jobs(read_cell("DFFR_X1"), find_corner(TYPICAL), tmp_path / "DFFR_X1.spice", tmp_path)


def test_many_points_in_one_run_give_the_figures_of_one_point_a_run(tmp_path):
    cell = read_cell("DFFR_X1")
    corner = find_corner(TYPICAL)
    kind = KIND["hold_D_rise"]
    points = [(0.05, 0.05), (0.05, 0.4)]
    line = instance(EXTRACTED, cell)
    together = run_kind(tmp_path / "together", "DFFR_X1", kind, corner, EXTRACTED, line, points=points)
    first = run_kind(tmp_path / "first", "DFFR_X1", kind, corner, EXTRACTED, line, points=points[:1])
    second = run_kind(tmp_path / "second", "DFFR_X1", kind, corner, EXTRACTED, line, points=points[1:],
                      bracket=next_bracket(together.values[0], -1400.0))
    assert together.values == first.values + second.values
    assert together.steps == first.steps + second.steps


# a pulse must change the state

def pulse_waveform(q_before, q_after, pin, pin_after=None, d=1.2):
    """Q, the pulsed pin and D as steps between the read before the pulse at 1 ns and the read at 5 ns, in V."""
    time = numpy.array([0.0, 1.5e-9, 2.0e-9, 5.1e-9])
    resting = 1.2 if pin == "RESET_B" else 0.0
    after = resting if pin_after is None else pin_after
    pulsed = numpy.array([resting, resting, after, after])
    values = {"v(q)": numpy.array([q_before, q_before, q_after, q_after]), "v(d)": numpy.full(4, d),
              "v(clk)": pulsed if pin == "CLK" else numpy.zeros(4), "v(reset_b)": pulsed if pin == "RESET_B"
              else numpy.full(4, 1.2)}
    return Waveform(time, values)


@pytest.mark.parametrize("q_before, q_after, works", [
    (1.09, 0.11, True), (1.07, 0.11, False), (1.09, 0.13, False), (0.0, 0.0, False)],
    ids=["just inside", "before just below 90 %", "after just above 10 %", "tied low"])
def test_a_reset_pulse_works_only_from_high_to_low(q_before, q_after, works):
    changed, levels = pulse_change(pulse_waveform(q_before, q_after, "RESET_B"), KIND["pulse_RESET_B_fall_CLK0"],
                                   1.2, 1e-9)
    assert changed == works, levels


@pytest.mark.parametrize("q_before, q_after, d, works", [
    (0.11, 1.09, 1.2, True), (0.13, 1.09, 1.2, False), (0.11, 1.07, 1.2, False), (1.2, 1.2, 1.2, False),
    (1.2, 0.0, 1.2, False), (1.2, 0.0, 0.0, True)],
    ids=["just inside", "before just above 10 %", "after just below 90 %", "unchanged", "against d", "stores d low"])
def test_a_clock_pulse_works_only_when_q_takes_d_against_the_stored_bit(q_before, q_after, d, works):
    changed, levels = pulse_change(pulse_waveform(q_before, q_after, "CLK", d=d), KIND["pulse_CLK_rise"], 1.2, 1e-9)
    assert changed == works, levels


@pytest.mark.parametrize("clock_after, works", [(0.11, True), (0.13, False), (1.2, False)])
def test_a_clock_pulse_is_read_at_the_clock_level_before_it(clock_after, works):
    waveform = pulse_waveform(0.0, 1.2, "CLK", pin_after=clock_after)
    assert pulse_change(waveform, KIND["pulse_CLK_rise"], 1.2, 1e-9)[0] == works


# pulse searches on the extracted DFFR_X1 and on planted copies

def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} not found; run make extract", pytrace=False)
    return EXTRACTED


def edited_netlist(tmp_path, case):
    """A copy of the extracted DFFR_X1 with the edit of one case, which names nets and never a device.

    The devices whose drain or source is the case's output take its gate net, and its lines go before .ends."""
    edit = tomllib.loads((CASES / case).read_text())
    lines = []
    for line in extracted().read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ends = next((index for index, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if ends is None:
        pytest.fail(f"{EXTRACTED} has no .ends", pytrace=False)
    names = {line.split()[0].lower() for line in lines if line.split()}
    taken = [line.split()[0] for line in edit["add"] if line.split()[0].lower() in names]
    if taken:
        pytest.fail(f"{case}: {' '.join(taken)} already in {EXTRACTED}", pytrace=False)
    if "output" in edit:
        moved = set()
        for index, line in enumerate(lines[:ends]):
            fields = line.split()
            if len(fields) > 5 and fields[5] in MODELS and edit["output"] in (fields[1], fields[3]):
                fields[2] = edit["gate"]
                lines[index] = " ".join(fields)
                moved.add(fields[5])
        if moved != set(MODELS):
            pytest.fail(f"{case}: no inverter of both kinds drives {edit['output']} in {EXTRACTED}", pytrace=False)
    lines[ends:ends] = edit["add"]
    path = tmp_path / f"{edit['cell']}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_pulse(tmp_path, netlist, name, slew):
    return run_kind(tmp_path / name, "DFFR_X1", KIND[name], find_corner(TYPICAL), netlist,
                    instance(netlist, read_cell("DFFR_X1")), points=[(slew, slew)])


@pytest.mark.parametrize("name", ["pulse_RESET_B_fall_CLK0", "pulse_RESET_B_fall_CLK1"])
def test_a_reset_pulse_on_a_q_tied_low_fails_naming_the_search(tmp_path, name):
    netlist = edited_netlist(tmp_path, "dffr_q_tied_low.toml")
    with pytest.raises(ConstraintError, match=f"{name} point 0: the wide pulse of 1000 ps does not change the state, "
                                              "Q is low before the pulse and low after it"):
        run_pulse(tmp_path, netlist, name, 0.05)


@pytest.mark.parametrize("name", ["pulse_CLK_rise", "pulse_CLK_fall"])
def test_a_clock_pulse_on_a_q_that_follows_the_clock_fails_naming_the_search(tmp_path, name):
    netlist = edited_netlist(tmp_path, "dffr_q_from_clk.toml")
    with pytest.raises(ConstraintError, match=f"{name} point 0: the wide pulse of 1200 ps does not change the state"):
        run_pulse(tmp_path, netlist, name, 0.05)


@pytest.mark.parametrize("name", ["pulse_CLK_rise", "pulse_RESET_B_fall_CLK1"])
def test_a_pulse_width_at_50_ps_slew_is_measured_above_the_floor(tmp_path, name):
    found = run_pulse(tmp_path, extracted(), name, 0.05)
    assert found.floors == (False,)
    assert found.values[0] > floor_ps(0.05) + tolerance(found.values[0])


@pytest.mark.parametrize("name", [kind.name for kind in KINDS if kind.pulse])
def test_a_pulse_width_at_400_ps_slew_is_the_floor(tmp_path, name):
    found = run_pulse(tmp_path, extracted(), name, 0.4)
    assert found.floors == (True,)
    assert found.values[0] == floor_ps(0.4)


# kit calibration

def test_the_kit_flip_flop_gives_the_study_benchs_rising_d_setup(tmp_path):
    netlist = kit_root() / KIT_NETLIST
    ports = next(line.split()[2:] for line in netlist.read_text().splitlines()
                 if line.split()[:2] == [".subckt", "sg13g2_dfrbpq_1"] or line.split()[:2] == [".SUBCKT", "sg13g2_dfrbpq_1"])
    line = f"xdut {' '.join(port.lower() for port in ports)} sg13g2_dfrbpq_1"
    found = run_kind(tmp_path / "kit", "sg13g2_dfrbpq_1", KIND["setup_D_rise"], find_corner(SLOW), netlist, line,
                     points=[(0.05, 0.05)])
    assert found.values[0] == pytest.approx(STUDY_KIT_SETUP_PS, rel=0.05)


# the dffr bench against the Liberty

# The bench takes clock-to-Q from its unpushed reference step and the Liberty from its own delay deck, so that figure
# is a second simulation. Setup and hold come from the same search at the same slews.
@pytest.mark.parametrize("corner_name", [TYPICAL, SLOW])
def test_the_dffr_bench_agrees_with_the_liberty(tmp_path, corner_name):
    corner = find_corner(corner_name)
    header_file = tmp_path / "header.spice"
    header_file.write_text(header(corner, "dffr bench header"))
    environment = {"SIGNOFF_CORNER": corner.name, "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_TEMP": f"{corner.temp:g}",
                   "SIGNOFF_HEADER": str(header_file), "SIGNOFF_NETLIST": str(EXTRACTED),
                   "SIGNOFF_DIR": str(tmp_path / "runs")}
    figures = signoff_bench.measure(environment)
    cell = Library(REPO / "lib" / f"baud_slice_{corner.name}.lib").cell("DFFR_X1")
    setup, hold = (max(cell.constraint("D", "CLK", kind, f"{edge}_constraint", 0.05, 0.05).value
                       for edge in ("rise", "fall")) * 1e3 for kind in ("setup_rising", "hold_rising"))
    clock_to_q = max(cell.delay("CLK", "Q", table, 0.05, 0.005, kind="rising_edge").value
                     for table in ("cell_rise", "cell_fall")) * 1e3
    for bench, liberty in ((figures["setup_ps"], setup), (figures["hold_ps"], hold),
                           (figures["clk_to_q_ps"], clock_to_q)):
        assert abs(bench - liberty) <= max(2.0, 0.05 * abs(liberty))


def test_the_dffr_bench_fails_without_its_netlist(tmp_path):
    header_file = tmp_path / "header.spice"
    header_file.write_text("* empty\n")
    environment = {"SIGNOFF_CORNER": TYPICAL, "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_HEADER": str(header_file), "SIGNOFF_NETLIST": str(tmp_path / "missing.spice"),
                   "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(signoff_bench.BenchError, match="not found"):
        signoff_bench.measure(environment)


def test_the_dffr_bench_fails_without_its_corner(tmp_path):
    with pytest.raises(signoff_bench.BenchError, match="SIGNOFF_CORNER is not set"):
        signoff_bench.measure({key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})
