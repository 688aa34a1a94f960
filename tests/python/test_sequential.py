import sys
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from char import sequential  # noqa: E402
from char.characterise import floor_notes, flop_entry  # noqa: E402
from char.constraint import CONSTRAINT_SLEWS_NS, KINDS, ConstraintResult, Outcome  # noqa: E402
from char.corners import find_corner  # noqa: E402
from char.decks import LOADS_PF, SLEWS_NS, DeckError, point_file  # noqa: E402
from char.description import Cell, Flop, Pin, read_cell  # noqa: E402
from char.library import LibertyError, library_text  # noqa: E402
from char.measure import MeasureError, check_lines  # noqa: E402
from char.measure_cell import TABLES  # noqa: E402
from char.run import run_deck  # noqa: E402

VDD = 1.2
FLOP = read_cell("DFFR_X1")
PINS = sequential.flop_pins(FLOP)


def grid(value):
    return [[value] * len(LOADS_PF) for _ in SLEWS_NS]


# the flop's states

def test_pins_of_the_flop_come_from_its_ff_table():
    assert PINS == sequential.FlopPins("CLK", "RESET_B", 0, ("D",), "Q")


def test_a_flop_without_clear_is_refused():
    cell = Cell("DFF_X1", "", "", (Pin("D", "input"), Pin("CLK", "input"), Pin("Q", "output", "IQ")),
                Flop("CLK", "D"))
    with pytest.raises(DeckError, match="DFF_X1.*no clear"):
        sequential.flop_pins(cell)


def test_a_clock_that_is_not_one_pin_is_refused():
    cell = Cell("DFF_X1", "", "", FLOP.pins, Flop("!CLK", "D", "!RESET_B"))
    with pytest.raises(DeckError, match="clocked_on '!CLK'"):
        sequential.flop_pins(cell)


def test_twelve_states_are_reachable_and_the_clear_holds_q_low():
    states = sequential.reachable(FLOP, PINS)
    assert len(states) == 12
    assert all(state["Q"] == 0 for state in states if state["RESET_B"] == 0)
    assert list(states[0]) == ["D", "CLK", "RESET_B", "Q"]


def test_the_walk_makes_every_edge_of_every_state():
    start, steps = sequential.walk(FLOP, PINS)
    made = set()
    state = start
    for pin, after in steps:
        assert after == sequential.toggled(FLOP, PINS, state, pin)
        made.add((sequential.key(state), pin))
        state = after
    assert made == {(sequential.key(state), pin) for state in sequential.reachable(FLOP, PINS) for pin in FLOP.inputs}


def test_a_rising_clock_loads_d_and_a_falling_one_does_not():
    state = {"D": 1, "CLK": 0, "RESET_B": 1, "Q": 0}
    high = sequential.toggled(FLOP, PINS, state, "CLK")
    assert high["Q"] == 1
    assert sequential.toggled(FLOP, PINS, {**high, "D": 0}, "CLK")["Q"] == 1


# worst pick over side states

@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_slowest_takes_the_greater_at_every_point_in_either_order(first, second):
    one, two = grid(first), grid(second)
    one[4][1] = 0.9
    merged = sequential.slowest([one, two])
    assert merged[0][0] == 0.3
    assert merged[4][1] == 0.9
    assert sequential.slowest([two, one]) == merged


def test_slowest_of_nothing_or_of_unequal_shapes_fails():
    with pytest.raises(MeasureError, match="no tables"):
        sequential.slowest([])
    with pytest.raises(MeasureError, match="different shapes"):
        sequential.slowest([grid(0.1), grid(0.1)[:-1]])


@pytest.mark.parametrize("first, second", [(0.25, 0.35), (0.35, 0.25)])
def test_the_clear_arc_takes_the_slowest_side_state(first, second):
    clears = [{"cell_fall": grid(first), "fall_transition": grid(second)},
              {"cell_fall": grid(second), "fall_transition": grid(first)}]
    result = sequential.flop_result({}, clears, {}, [], [])
    assert result.clear["cell_fall"][2][3] == 0.35
    assert result.clear["fall_transition"][5][0] == 0.35


# printed lines

def test_walk_line_names_the_step_count():
    _, steps = sequential.walk(FLOP, PINS)
    assert sequential.walk_lines(FLOP) == [["walk", str(len(steps))]]
    with pytest.raises(MeasureError, match="line 1 is nothing"):
        check_lines([], sequential.walk_lines(FLOP))


# point files of the clock deck, drawn as straight ramps

def ramp_points(edges, start_level):
    """Breakpoints of a signal that starts at start_level and ramps at each (start, duration, level)."""
    points = [(0.0, VDD * start_level)]
    for begin, duration, level in edges:
        points += [(begin, points[-1][1]), (begin + duration, VDD * level)]
    return points


def clock_point(path, q_edges, time_step=5e-12):
    first = sequential.CLOCK_NS * 1e-9
    window = sequential.WINDOW_NS * 1e-9
    ramp = 50e-12
    stop = first + 3 * window
    time = numpy.arange(0, stop + time_step / 2, time_step)
    clock_edges = [(first, ramp, 1), (first + window, ramp, 0), (first + 2 * window, ramp, 1)]
    clock = numpy.interp(time, *zip(*ramp_points(clock_edges, 0)))
    q = numpy.interp(time, *zip(*ramp_points(q_edges, 0)))
    slope = numpy.gradient(clock, time)
    source = -2e-15 * slope
    supply = numpy.where(numpy.abs(numpy.gradient(q, time)) > 0, -1e-4, -1e-9)
    lines = [" time v(clk) v(q) i(vvdd) i(vclk)"]
    lines += [f" {t:.9e} {c:.6e} {v:.6e} {s:.6e} {i:.6e}" for t, c, v, s, i in zip(time, clock, q, supply, source)]
    path.write_text("\n".join(lines) + "\n")


def good_q():
    first = sequential.CLOCK_NS * 1e-9
    window = sequential.WINDOW_NS * 1e-9
    return [(first + 100e-12, 100e-12, 1), (first + 2 * window + 100e-12, 80e-12, 0)]


@pytest.fixture(scope="module")
def clock_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clock")
    for slew_index in range(len(SLEWS_NS)):
        for load_index in range(len(LOADS_PF)):
            clock_point(folder / point_file(slew_index, load_index), good_q())
    return folder


def copy_of(folder, tmp_path):
    for path in folder.iterdir():
        (tmp_path / path.name).write_text(path.read_text())
    return tmp_path


def test_synthetic_clock_points_give_delay_slew_and_energy(clock_folder):
    tables = sequential.measure_clock(clock_folder, FLOP, find_corner("typ_1p20V_27C"))
    assert set(tables) == set(TABLES)
    assert tables["cell_rise"][2][3] == pytest.approx(0.125, abs=1e-4)
    assert tables["rise_transition"][2][3] == pytest.approx(0.06, abs=1e-4)
    assert tables["cell_fall"][2][3] == pytest.approx(0.115, abs=1e-4)
    assert tables["fall_transition"][2][3] == pytest.approx(0.048, abs=1e-4)
    assert all(value > 0 for value in tables["fall_power"][0])


def test_a_missing_point_file_fails_naming_the_point(clock_folder, tmp_path):
    folder = copy_of(clock_folder, tmp_path)
    (folder / point_file(3, 2)).unlink()
    with pytest.raises(MeasureError, match=r"point 3 2 \(CLK slew 0.1 ns, load 0.01 pF\).*No such file"):
        sequential.measure_clock(folder, FLOP, find_corner("typ_1p20V_27C"))


def test_a_garbled_point_file_fails_naming_the_point(clock_folder, tmp_path):
    folder = copy_of(clock_folder, tmp_path)
    path = folder / point_file(5, 0)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=r"point 5 0 .*line 101: not a number"):
        sequential.measure_clock(folder, FLOP, find_corner("typ_1p20V_27C"))


def test_q_that_does_not_fall_fails_naming_the_point(clock_folder, tmp_path):
    folder = copy_of(clock_folder, tmp_path)
    clock_point(folder / point_file(0, 4), good_q()[:1])
    with pytest.raises(MeasureError, match=r"point 0 4 .*not settled"):
        sequential.measure_clock(folder, FLOP, find_corner("typ_1p20V_27C"))


# leakage walk

def walk_file(path, leakage, step):
    """A walk whose every state holds Q at its level and draws the given leakage from the supply."""
    start, steps = sequential.walk(FLOP, PINS)
    states = [start] + [state for _, state in steps]
    rows = []
    for index, state in enumerate(states):
        power = leakage(index, state)
        for share in (0.001, 0.3, 0.999):
            at = (index + share) * step
            supply = -(power(share) if callable(power) else power) * 1e-12 / VDD
            rows.append(f" {at:.9e} {VDD * state['Q']:.6e} {supply:.6e} 0 0 0")
    rows.append(f" {len(states) * step:.9e} 0 -1e-9 0 0 0")
    path.write_text(" time v(q) i(vvdd) i(vd) i(vclk) i(vreset_b)\n" + "\n".join(rows) + "\n")


def state_leakage(index, state):
    return 1000.0 + 100 * state["D"] + 200 * state["CLK"] + 400 * state["RESET_B"] + 800 * state["Q"]


def test_leakage_of_every_state_is_read(tmp_path):
    walk_file(tmp_path / sequential.LEAKAGE_FILE, state_leakage, sequential.HOLD_US * 1e-6)
    found = sequential.measure_leakage(tmp_path, FLOP, find_corner("typ_1p20V_27C"))
    assert [sequential.condition(state) for state, _ in found][:3] == [
        "!D&!CLK&!RESET_B&!Q", "!D&!CLK&RESET_B&!Q", "!D&!CLK&RESET_B&Q"]
    assert [value for _, value in found] == pytest.approx([state_leakage(0, state) for state, _ in found])


def test_leakage_still_moving_at_the_end_of_a_hold_fails(tmp_path):
    def drifting(index, state):
        if index == 7:
            return lambda share: 1000.0 * (1 + 0.05 * share)
        return state_leakage(index, state)
    walk_file(tmp_path / sequential.LEAKAGE_FILE, drifting, sequential.HOLD_US * 1e-6)
    with pytest.raises(MeasureError, match="walk step 7 .*does not settle"):
        sequential.measure_leakage(tmp_path, FLOP, find_corner("typ_1p20V_27C"))


@pytest.mark.parametrize("share", [0.95, 1.05])
def test_visits_to_one_state_that_differ_fail(tmp_path, share):
    def changed(index, state):
        return state_leakage(index, state) * (share if index == 20 else 1)
    walk_file(tmp_path / sequential.LEAKAGE_FILE, changed, sequential.HOLD_US * 1e-6)
    with pytest.raises(MeasureError, match="differs between visits"):
        sequential.measure_leakage(tmp_path, FLOP, find_corner("typ_1p20V_27C"))


def test_a_walk_cut_short_fails(tmp_path):
    walk_file(tmp_path / sequential.LEAKAGE_FILE, state_leakage, sequential.HOLD_US * 1e-6)
    path = tmp_path / sequential.LEAKAGE_FILE
    path.write_text("\n".join(path.read_text().splitlines()[:-10]) + "\n")
    with pytest.raises(MeasureError, match="before the walk's end"):
        sequential.measure_leakage(tmp_path, FLOP, find_corner("typ_1p20V_27C"))


def test_a_missing_walk_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        sequential.measure_capacitance(tmp_path, FLOP, find_corner("typ_1p20V_27C"))


def test_the_leakage_deck_runs_for_the_drawn_flop(tmp_path):
    corner = find_corner("typ_1p20V_27C")
    netlist = REPO / "build" / "extracted" / "DFFR_X1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract", pytrace=False)
    lines = run_deck(tmp_path, sequential.leakage_deck(FLOP, corner, netlist.resolve()), "leakage")
    check_lines(lines, sequential.walk_lines(FLOP))
    found = sequential.measure_leakage(tmp_path, FLOP, corner)
    assert len(found) == 12
    assert all(value > 0 for _, value in found)


# Liberty of a flop

def constraints(leave_out=None):
    two = ((0.1, 0.12), (0.14, 0.16))
    results = [
        ConstraintResult("setup", "D", "CLK", "rise", two), ConstraintResult("setup", "D", "CLK", "fall", two),
        ConstraintResult("hold", "D", "CLK", "rise", ((-0.04, -0.03), (-0.02, -0.01))),
        ConstraintResult("hold", "D", "CLK", "fall", two),
        ConstraintResult("recovery", "RESET_B", "CLK", "rise", two),
        ConstraintResult("removal", "RESET_B", "CLK", "rise", two),
        ConstraintResult("pulse", "CLK", "CLK", "rise", (0.15, 0.2)),
        ConstraintResult("pulse", "CLK", "CLK", "fall", (0.15, 0.2)),
        ConstraintResult("pulse", "RESET_B", "RESET_B", "fall", (0.25, 0.3)),
    ]
    return [result for index, result in enumerate(results) if index != leave_out]


def fake_flop(given):
    clock = {name: grid(0.2 + 0.01 * index) for index, name in enumerate(TABLES)}
    leakage = [(state, 100.0 + index) for index, state in enumerate(sequential.reachable(FLOP, PINS))]
    capacitance = {"D": (0.006, 0.0061), "CLK": (0.008, 0.0079), "RESET_B": (0.005, 0.0052)}
    return sequential.FlopResult(clock, {"cell_fall": grid(0.3), "fall_transition": grid(0.1)}, capacitance,
                                 leakage, given)


def flop_library(given):
    result = fake_flop(given)
    return library_text(find_corner("typ_1p20V_27C"), [(FLOP, 45.36, result, result.leakage)])


def text(value):
    return str(value).strip('"')


def test_flop_liberty_reads_back():
    library = parse_liberty(flop_library(constraints()))
    templates = [group.args[0] for group in library.get_groups("lu_table_template")]
    assert templates == ["delay_template_6x6", "constraint_template_2x2", "width_template_2"]
    flop = library.get_groups("cell")[0]
    assert flop["cell_leakage_power"] == pytest.approx(105.5)
    whens = [text(group["when"]) for group in flop.get_groups("leakage_power")]
    assert len(whens) == 12 and whens[0] == "!D&!CLK&!RESET_B&!Q" and all(when.endswith("Q") for when in whens)
    ff = flop.get_groups("ff")[0]
    assert [text(ff[name]) for name in ("clocked_on", "next_state", "clear")] == ["CLK", "D", "!RESET_B"]

    pins = {group.args[0]: group for group in flop.get_groups("pin")}
    assert list(pins) == ["D", "CLK", "RESET_B", "Q"]
    assert text(pins["D"]["nextstate_type"]) == "data" and text(pins["CLK"]["clock"]) == "true"
    assert pins["D"]["capacitance"] == pytest.approx(0.0061)

    def timing(pin):
        return [(text(group["related_pin"]), text(group["timing_type"]), [table.group_name for table in group.groups])
                for group in pins[pin].get_groups("timing")]
    assert timing("D") == [("CLK", "setup_rising", ["rise_constraint", "fall_constraint"]),
                           ("CLK", "hold_rising", ["rise_constraint", "fall_constraint"])]
    assert timing("CLK") == [("CLK", "min_pulse_width", ["rise_constraint", "fall_constraint"])]
    assert timing("RESET_B") == [("CLK", "recovery_rising", ["rise_constraint"]),
                                 ("CLK", "removal_rising", ["rise_constraint"]),
                                 ("RESET_B", "min_pulse_width", ["fall_constraint"])]
    assert timing("Q") == [("CLK", "rising_edge", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]),
                           ("RESET_B", "clear", ["cell_fall", "fall_transition"])]
    assert [text(group["timing_sense"]) for group in pins["Q"].get_groups("timing")] == ["non_unate", "positive_unate"]

    hold = pins["D"].get_groups("timing")[1].get_groups("rise_constraint")[0]
    assert hold.get_array("values").tolist() == [[-0.04, -0.03], [-0.02, -0.01]]
    assert hold.get_array("index_1").tolist() == [list(CONSTRAINT_SLEWS_NS)]
    width = pins["RESET_B"].get_groups("timing")[2].get_groups("fall_constraint")[0]
    assert width.get_array("values").tolist() == [[0.25, 0.3]]

    power = pins["Q"].get_groups("internal_power")[0]
    assert text(power["related_pin"]) == "CLK"
    assert power.get_groups("rise_power")[0].get_array("values")[0][0] == pytest.approx(0.24)


def test_constraint_templates_appear_only_with_a_flop():
    assert "width_template_2" in flop_library(constraints())
    plain = library_text(find_corner("typ_1p20V_27C"), [])
    assert "constraint_template_2x2" not in plain and "width_template_2" not in plain


@pytest.mark.parametrize("leave_out, name", [
    (0, "no setup of D rise against CLK"),
    (3, "no hold of D fall against CLK"),
    (5, "no removal of RESET_B rise against CLK"),
    (8, "no pulse of RESET_B fall"),
])
def test_a_missing_constraint_is_refused_by_name(leave_out, name):
    with pytest.raises(LibertyError, match=f"DFFR_X1: {name}"):
        flop_library(constraints(leave_out))


def test_a_constraint_given_twice_or_of_another_shape_is_refused():
    with pytest.raises(LibertyError, match="pulse of CLK rise is given twice"):
        flop_library(constraints() + [ConstraintResult("pulse", "CLK", "CLK", "rise", (0.1, 0.1))])
    wrong = constraints()
    wrong[0] = ConstraintResult("setup", "D", "CLK", "rise", (0.1, 0.1))
    with pytest.raises(LibertyError, match="setup of D rise against CLK has values .*not 2 rows of 2 values"):
        flop_library(wrong)
    other = constraints()
    other[4] = ConstraintResult("recovery", "RESET_B", "CLK", "fall", ((0.1, 0.1), (0.1, 0.1)))
    with pytest.raises(LibertyError, match="recovery of RESET_B fall against CLK is not a constraint of this flop"):
        flop_library(other)


@pytest.mark.parametrize("first, second", [(200.0, 180.0), (180.0, 200.0)])
def test_flop_entry_takes_clear_and_reset_pulse_from_the_slowest_side_state(first, second):
    clock = {name: grid(0.2) for name in TABLES}
    jobs = [(("DFFR_X1/clock", "clock"), clock)]
    for index, value in enumerate((0.3, 0.5, 0.4, 0.2)):
        jobs.append((("DFFR_X1/clear", "clear"), {"cell_fall": grid(value), "fall_transition": grid(0.1 + index)}))
    jobs += [(("DFFR_X1/capacitance", "capacitance"), {"D": (1, 2)}), (("DFFR_X1/leakage", "flop_leakage"), [])]
    reset_pulses = iter((first, second))
    for kind in KINDS:
        values = [next(reset_pulses), 300.0] if kind.pin == "RESET_B" and kind.pulse else [10.0, 20.0, 30.0, 40.0][
            :2 if kind.pulse else 4]
        jobs.append(((f"DFFR_X1/{kind.name}", "constraint"), Outcome(kind, values, 8, [], [])))
    result = flop_entry(FLOP, jobs)
    assert [(found.kind, found.pin, found.edge) for found in result.constraints] == [
        (entry.kind, entry.pin, entry.edge) for entry in constraints()]
    assert result.constraints[-1].values == (0.2, 0.3)
    assert result.constraints[0].values == ((0.01, 0.02), (0.04, 0.03))
    assert result.clear["cell_fall"][0][0] == 0.5 and result.clear["fall_transition"][0][0] == 3.1


# a pulse width at the stimulus floor

FLOOR_COMMENT = "/* stimulus floor at 0.4 ns slew, the narrowest full-swing pulse, which already works */"


def floored_clock(floors, values=(0.15, 0.667667)):
    given = constraints()
    given[6] = ConstraintResult("pulse", "CLK", "CLK", "rise", values, floors)
    return given


def test_a_pulse_width_at_the_floor_carries_a_comment_that_the_reader_skips():
    text = flop_library(floored_clock((False, True)))
    assert text.count(FLOOR_COMMENT) == 1
    assert text.count("/* stimulus floor") == 1
    comment = text.index(FLOOR_COMMENT)
    assert text.rindex("rise_constraint", 0, comment) > text.rindex("min_pulse_width", 0, comment)
    pins = {group.args[0]: group for group in parse_liberty(text).get_groups("cell")[0].get_groups("pin")}
    width = pins["CLK"].get_groups("timing")[0].get_groups("rise_constraint")[0]
    assert width.get_array("values").tolist() == [[0.15, 0.667667]]


def test_a_pulse_width_above_the_floor_has_no_comment():
    assert "stimulus floor" not in flop_library(floored_clock((False, False)))
    assert "stimulus floor" not in flop_library(constraints())


@pytest.mark.parametrize("floors", [(True,), (False, True, False), (0, 1)], ids=["short", "long", "not flags"])
def test_garbled_floors_are_refused(floors):
    with pytest.raises(LibertyError, match="pulse of CLK rise has floors"):
        flop_library(floored_clock(floors))


def test_floors_on_a_setup_are_refused():
    given = constraints()
    given[0] = ConstraintResult("setup", "D", "CLK", "rise", ((0.1, 0.12), (0.14, 0.16)), (False, True))
    with pytest.raises(LibertyError, match="setup of D rise against CLK has floors"):
        flop_library(given)


def test_the_characteriser_names_each_floor_entry():
    notes = floor_notes("typ_1p20V_27C", "DFFR_X1", floored_clock((False, True)))
    assert notes == ["DFFR_X1 at typ_1p20V_27C: the CLK high pulse width at 0.4 ns slew is the stimulus floor, "
                     "0.667667 ns"]
    reset = [ConstraintResult("pulse", "RESET_B", "RESET_B", "fall", (0.0843333, 0.667667), (True, True))]
    assert [note.split(": ")[1].split(" at ")[0] for note in floor_notes("typ_1p20V_27C", "DFFR_X1", reset)] == [
        "the RESET_B low pulse width"] * 2
