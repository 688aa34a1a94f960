import functools
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy
import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from char import decks  # noqa: E402
from char.characterise import CharacterisationError, characterise, main, read_leakage, write_libraries  # noqa: E402
from char.corners import find_corner, header, kit_root, spiceinit  # noqa: E402
from char.description import read_cell  # noqa: E402
from char.decks import Arc  # noqa: E402
from char.library import merge_arcs, pin_capacitance, worst  # noqa: E402
from char.measure import MeasureError, Waveform, check_lines, crossing, delay_and_slew, read_wrdata  # noqa: E402
from char.measure_cell import SETTLED_SHARE, ArcResult, check_rail  # noqa: E402
from char.run import RunError, run_deck  # noqa: E402

VDD = 1.2


def ramp(start, duration, rising=True, end=1e-9, points=2001):
    time = numpy.linspace(0, end, points)
    share = numpy.clip((time - start) / duration, 0, 1)
    values = VDD * (share if rising else 1 - share)
    return time, values


# crossings on synthetic waveforms

def test_rising_crossing_is_interpolated():
    time, values = ramp(100e-12, 100e-12)
    assert crossing(time, values, 0.6, "rise", 0, 1e-9) == pytest.approx(150e-12, abs=1e-15)


def test_falling_crossing_is_interpolated():
    time, values = ramp(100e-12, 100e-12, rising=False)
    assert crossing(time, values, 0.6, "fall", 0, 1e-9) == pytest.approx(150e-12, abs=1e-15)


def test_crossing_just_inside_the_window_is_found():
    time, values = ramp(100e-12, 100e-12)
    assert crossing(time, values, 0.6, "rise", 0, 150.5e-12) == pytest.approx(150e-12, abs=1e-15)
    assert crossing(time, values, 0.6, "rise", 149.5e-12, 1e-9) == pytest.approx(150e-12, abs=1e-15)


def test_crossing_just_outside_the_window_fails():
    time, values = ramp(100e-12, 100e-12)
    with pytest.raises(MeasureError, match="no rise crossing"):
        crossing(time, values, 0.6, "rise", 0, 149.5e-12)
    with pytest.raises(MeasureError, match="no rise crossing"):
        crossing(time, values, 0.6, "rise", 150.5e-12, 1e-9)


def test_crossing_in_the_wrong_direction_is_missing():
    time, values = ramp(100e-12, 100e-12)
    with pytest.raises(MeasureError, match="no fall crossing"):
        crossing(time, values, 0.6, "fall", 0, 1e-9)


def test_delay_and_slew_of_an_inverting_edge():
    time, input_values = ramp(100e-12, 50e-12)
    _, output_values = ramp(130e-12, 100e-12, rising=False)
    waveform = Waveform(time, {"a": input_values, "y": output_values})
    delay, slew = delay_and_slew(waveform, "a", "y", VDD, "rise", "fall", 0, 1e-9)
    assert delay == pytest.approx(180e-12 - 125e-12, abs=1e-15)
    assert slew == pytest.approx(60e-12, abs=1e-15)


def test_delay_and_slew_of_a_rising_output():
    time, input_values = ramp(100e-12, 50e-12, rising=False)
    _, output_values = ramp(140e-12, 200e-12)
    waveform = Waveform(time, {"a": input_values, "y": output_values})
    delay, slew = delay_and_slew(waveform, "a", "y", VDD, "fall", "rise", 0, 1e-9)
    assert delay == pytest.approx(240e-12 - 125e-12, abs=1e-15)
    assert slew == pytest.approx(120e-12, abs=1e-15)


def test_output_that_never_switches_fails():
    time, input_values = ramp(100e-12, 50e-12)
    waveform = Waveform(time, {"a": input_values, "y": numpy.full_like(time, VDD)})
    with pytest.raises(MeasureError):
        delay_and_slew(waveform, "a", "y", VDD, "rise", "fall", 0, 1e-9)


def test_rail_check_just_inside_and_just_outside():
    time = numpy.array([0.0, 1e-9])
    inside = Waveform(time, {"y": numpy.full(2, VDD * (1 - SETTLED_SHARE * 0.95))})
    outside = Waveform(time, {"y": numpy.full(2, VDD * (1 - SETTLED_SHARE * 1.05))})
    check_rail(inside, "y", 0.5e-9, 1, VDD, "test")
    with pytest.raises(MeasureError, match="not settled"):
        check_rail(outside, "y", 0.5e-9, 1, VDD, "test")


# reading what ngspice wrote

def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_is_read(tmp_path):
    path = write(tmp_path / "p.txt", " time v(a) v(y)\n 0 0 1.2\n 1e-12 0.1 1.1\n")
    waveform = read_wrdata(path, ["v(a)", "v(y)"])
    assert list(waveform["v(y)"]) == [1.2, 1.1]


@pytest.mark.parametrize("text, message", [
    (" time v(a) v(y)\n 0 0 1.2\n 1e-12 0.1\n", "2 fields"),
    (" time v(a) v(y)\n 0 0 1.2\n 1e-12 0.1 abc\n", "not a number"),
    (" time v(a) v(x)\n 0 0 1.2\n 1e-12 0.1 1.1\n", "header"),
    (" time v(a) v(y)\n 0 0 1.2\n 0 0.1 1.1\n", "does not increase"),
    (" time v(a) v(y)\n 0 0 1.2\n 1e-12 nan 1.1\n", "not finite"),
    ("", "empty"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write(tmp_path / "p.txt", text), ["v(a)", "v(y)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_grid_lines_in_order_pass():
    check_lines(decks.grid_lines(), decks.grid_lines())


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "line 36 is nothing"),
    (lambda lines: lines[:10] + lines[11:], "line 11 is 'point 1 5'"),
    (lambda lines: [lines[1], lines[0]] + lines[2:], "line 1 is 'point 0 1'"),
    (lambda lines: lines[:5] + [["point", "0", "5", "junk"]] + lines[6:], "line 6 is 'point 0 5 junk'"),
    (lambda lines: lines + [["point", "6", "0"]], "'point 6 0' follows the last"),
])
def test_a_missing_garbled_or_extra_line_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        check_lines(change(decks.grid_lines()), decks.grid_lines())


def test_leakage_lines_are_read_and_garbled_ones_fail():
    inverter = read_cell("INV_X1")
    corner = find_corner("typ_1p20V_27C")
    values = read_leakage([["state", "0", "-1e-11", "0"], ["state", "1", "-2e-11", "-1e-12"]], inverter, corner)
    assert [round(value, 6) for _, value in values] == [12.0, 25.2]
    for lines in ([["state", "0", "-1e-11", "0"]],
                  [["state", "0", "-1e-11", "x"], ["state", "1", "-2e-11", "0"]],
                  [["state", "1", "-1e-11", "0"], ["state", "0", "-2e-11", "0"]],
                  [["state", "0", "-1e-11"], ["state", "1", "-2e-11"]]):
        with pytest.raises(MeasureError):
            read_leakage(lines, inverter, corner)


# worst picks

def tables_with(value):
    return {name: [[value] * 6 for _ in range(6)] for name in
            ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_table_is_the_greater_in_either_order(first, second):
    low, high = tables_with(first), tables_with(second)
    low["cell_rise"][3][4] = 5.0
    merged = worst([low, high], "cell_rise")
    assert merged[0][0] == max(first, second)
    assert merged[3][4] == 5.0 if first < second else merged[3][4] == max(5.0, second)


def xor_results(first, second):
    one = ArcResult(Arc("A", "Y", (("B", 0),), 1, 0), tables_with(first), first, first)
    two = ArcResult(Arc("A", "Y", (("B", 1),), 0, 1), tables_with(second), second, second)
    return [one, two]


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_default_group_takes_the_slower_side_state_in_either_order(first, second):
    groups = merge_arcs(xor_results(first, second))
    assert [(group[2], group[3]) for group in groups] == [
        ("positive_unate", "!B"), ("negative_unate", "B"), ("non_unate", "")]
    assert groups[2][5]["cell_fall"][2][1] == 0.3


@pytest.mark.parametrize("first, second", [(0.004, 0.005), (0.005, 0.004)])
def test_pin_capacitance_is_the_greater_in_either_order(first, second):
    assert pin_capacitance(xor_results(first, second), "A") == (0.005, 0.005)


def test_an_input_without_an_arc_has_no_capacitance():
    from char.library import LibertyError
    with pytest.raises(LibertyError, match="moves no output"):
        pin_capacitance(xor_results(0.1, 0.2), "B")


def test_arcs_and_senses_come_from_the_function():
    found = decks.arcs(read_cell("XOR2_X1"))
    assert [(arc.name, arc.sense) for arc in found] == [
        ("A_Y_B0", "positive_unate"), ("A_Y_B1", "negative_unate"),
        ("B_Y_A0", "positive_unate"), ("B_Y_A1", "negative_unate")]
    assert [(arc.name, arc.sense) for arc in decks.arcs(read_cell("INV_X1"))] == [("A_Y", "negative_unate")]


# deck header and runs

# The fixtures are signoff's own lines with the kit's and the project's folders written as $PDK_ROOT and $PROJECT_ROOT.
def fixture_lines(name):
    text = (REPO / "tests" / "fixtures" / "signoff_header" / name).read_text()
    text = text.replace("$PDK_ROOT", str(kit_root().parent)).replace("$PROJECT_ROOT", str(REPO))
    return [line.strip() for line in text.splitlines()]


@pytest.mark.parametrize("corner_name", ["typ_1p20V_27C", "slow_1p08V_125C"])
def test_header_matches_signoff_decks(corner_name):
    ours = header(find_corner(corner_name), "title").splitlines()
    assert ours[1:] == fixture_lines(f"{corner_name}.sp")[1:]


def test_spiceinit_matches_signoff_and_sets_one_thread():
    ours = spiceinit().splitlines()
    assert ours[0] == "set num_threads=1"
    assert ours == fixture_lines("spiceinit")


def test_one_deck_run_reports_one_thread(tmp_path):
    corner = find_corner("typ_1p20V_27C")
    netlist = REPO / "build" / "extracted" / "INV_X1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract", pytrace=False)
    script = tmp_path / "threads.sh"
    script.write_text('pid=$$\nwhile [ "$pid" -gt 1 ]; do\n'
                      '  if [ "$(cat /proc/$pid/comm)" = ngspice ]; then echo "baudchar $(grep Threads /proc/$pid/status)"; exit 0; fi\n'
                      "  pid=$(awk '{print $4}' /proc/$pid/stat)\ndone\nexit 1\n")
    deck = decks.timing_deck(read_cell("INV_X1"), corner, netlist, decks.arcs(read_cell("INV_X1"))[0])
    deck = deck.replace("quit\n", f"shell sh {script}\nquit\n")
    run_deck(tmp_path / "run", deck)

    # the shell's output reaches ngspice's log, whichever stream it took
    log = (tmp_path / "run" / "ngspice.log").read_text().splitlines()
    assert [line.split()[1:] for line in log if line.startswith("baudchar Threads")] == [["Threads:", "1"]]


def test_a_failing_ngspice_run_is_an_error(tmp_path):
    with pytest.raises(RunError):
        run_deck(tmp_path / "run", "* broken\nx1 a b nosuchcell\n.control\nrun\nquit\n.endc\n.end\n")
    assert (tmp_path / "run" / "ngspice.log").is_file()


# a deck whose measure fails, as at a failing step of a search inside the deck, reading a file beside it
FAILED_MEASURE_DECK = ("* failed measure\n.include source.spice\nr1 a 0 1k\n.control\ntran 10p 1n\n"
                       "meas tran tq when v(a)=5 rise=1\necho baudchar done\nquit\n.endc\n.end\n")


def test_an_allowed_error_line_lets_the_run_through(tmp_path):
    lines = run_deck(tmp_path / "run", FAILED_MEASURE_DECK, files={"source.spice": "v1 a 0 pwl(0 0 1n 1)\n"},
                     allowed=re.compile(r"^\s*Error: measure\s+tq\s"))
    assert lines == [["done"]]


@pytest.mark.parametrize("allowed", [None, re.compile(r"^\s*Error: measure\s+tclk\s")])
def test_an_error_line_that_is_not_allowed_stops_the_run(tmp_path, allowed):
    with pytest.raises(RunError, match="Error: measure  tq"):
        run_deck(tmp_path / "run", FAILED_MEASURE_DECK, files={"source.spice": "v1 a 0 pwl(0 0 1n 1)\n"}, allowed=allowed)


def test_missing_extracted_netlist_stops_with_cell_and_corner(tmp_path, monkeypatch):
    import char.characterise as characterise_module
    monkeypatch.setattr(characterise_module, "REPO", tmp_path)
    with pytest.raises(CharacterisationError, match="INV_X1 at typ_1p20V_27C.*not found"):
        characterise(["INV_X1"], ["typ_1p20V_27C"], tmp_path / "runs", REPO / "lef", 1)


def test_a_failed_deck_writes_no_liberty(tmp_path, monkeypatch):
    import char.characterise as characterise_module

    def broken(*args, **kwargs):
        return "* broken\nx1 a b nosuchcell\n.control\nrun\nquit\n.endc\n.end\n"
    monkeypatch.setattr(characterise_module, "timing_deck", broken)
    status = main(["--cells", "INV_X1", "--corners", "typ_1p20V_27C", "--runs", str(tmp_path / "runs"),
                   "-o", str(tmp_path / "lib"), "--jobs", "1"])
    assert status == 1
    assert not (tmp_path / "lib").exists()
    assert (tmp_path / "runs" / "typ_1p20V_27C" / "INV_X1" / "A_Y" / "ngspice.log").is_file()


def test_characterising_twice_gives_identical_liberty(tmp_path):
    outputs = []
    for run in ("first", "second"):
        result = subprocess.run([sys.executable, str(REPO / "char" / "characterise.py"), "--cells", "INV_X1",
                                 "--corners", "typ_1p20V_27C", "--runs", str(tmp_path / run / "runs"),
                                 "--lef", str(REPO / "lef"), "-o", str(tmp_path / run)],
                                capture_output=True, text=True, timeout=600)
        assert result.returncode == 0, result.stderr
        outputs.append((tmp_path / run / "baud_slice_typ_1p20V_27C.lib").read_text())
        assert not any((tmp_path / run / "runs").rglob("*.sp"))
    assert outputs[0] == outputs[1]


# refusals before any deck runs

CASES = REPO / "tests" / "cases" / "char"


def case_root(tmp_path, cell, description, netlist):
    """A repository of one cell, its description and extracted netlist taken from the given files."""
    root = tmp_path / "root"
    (root / "cells" / cell).mkdir(parents=True)
    shutil.copy(description, root / "cells" / cell / f"{cell}.toml")
    (root / "build" / "extracted").mkdir(parents=True)
    shutil.copy(netlist, root / "build" / "extracted" / f"{cell}.spice")
    return root


def characterise_in(monkeypatch, capsys, tmp_path, root, *args):
    import char.characterise as characterise_module
    monkeypatch.setattr(characterise_module, "REPO", root)
    monkeypatch.setattr(characterise_module, "read_cell", functools.partial(read_cell, root=root))
    status = main([*args, "--runs", str(tmp_path / "runs"), "-o", str(tmp_path / "lib"), "--jobs", "2"])
    return status, capsys.readouterr()


def refused_before_any_run(tmp_path, status, output, *words):
    assert status in (1, 2)
    lines = output.err.strip().splitlines()
    assert len(lines) == 1, output.err
    assert lines[0].endswith("no Liberty written")
    for word in words:
        assert word in lines[0], lines[0]
    assert not (tmp_path / "lib").exists()
    assert not (tmp_path / "runs").exists()


def test_a_drive_below_one_is_refused_naming_the_cell(tmp_path, monkeypatch, capsys):
    root = case_root(tmp_path, "INV_X0", CASES / "INV_X0.toml", CASES / "INV_X0.spice")
    status, output = characterise_in(monkeypatch, capsys, tmp_path, root, "--cells", "INV_X0",
                                     "--corners", "typ_1p20V_27C", "--lef", str(CASES))
    refused_before_any_run(tmp_path, status, output, "INV_X0", "drive 0")


def test_a_binary_netlist_is_refused_naming_the_file_cell_and_corner(tmp_path, monkeypatch, capsys):
    root = case_root(tmp_path, "INV_X1", REPO / "cells" / "INV_X1" / "INV_X1.toml", CASES / "binary_netlist.spice")
    status, output = characterise_in(monkeypatch, capsys, tmp_path, root, "--cells", "INV_X1",
                                     "--corners", "typ_1p20V_27C")
    refused_before_any_run(tmp_path, status, output, str(root / "build" / "extracted" / "INV_X1.spice"),
                           "INV_X1 at typ_1p20V_27C", "not a text file")


@pytest.mark.parametrize("cells, corners, word", [
    (["INV_X1", "INV_X1"], ["typ_1p20V_27C"], "cell INV_X1"),
    (["INV_X1", "XOR2_X1", "INV_X1"], ["typ_1p20V_27C"], "cell INV_X1"),
    (["INV_X1"], ["typ_1p20V_27C", "typ_1p20V_27C"], "corner typ_1p20V_27C"),
], ids=["cell", "cell apart", "corner"])
def test_a_repeated_cell_or_corner_is_refused(tmp_path, monkeypatch, capsys, cells, corners, word):
    status, output = characterise_in(monkeypatch, capsys, tmp_path, REPO, "--cells", *cells, "--corners", *corners)
    refused_before_any_run(tmp_path, status, output, word, "named 2 times")


@pytest.mark.parametrize("name, expected", [("INV_X1", 1), ("INV_X4", 4), ("CLKBUF_X10", 10)])
def test_the_drive_is_read_from_the_name(name, expected):
    assert decks.drive(name) == expected


@pytest.mark.parametrize("name", ["INV_X0", "INV_X01", "INV_X00", "INV"])
def test_a_drive_below_one_or_with_a_leading_zero_is_refused(name):
    with pytest.raises(decks.DeckError, match=name):
        decks.drive(name)


@pytest.mark.parametrize("name", ["inv_x1", "INV"])
def test_a_name_that_is_not_a_cell_is_refused_naming_it(tmp_path, monkeypatch, capsys, name):
    status, output = characterise_in(monkeypatch, capsys, tmp_path, REPO, "--cells", name, "--corners", "typ_1p20V_27C")
    refused_before_any_run(tmp_path, status, output, f"characterise: {name} is not a cell of the library")


# outputs are checked before any run and renamed into place together

OUTPUT_LAYOUTS = tomllib.loads((CASES / "unwritable_outputs.toml").read_text())["layout"]


@pytest.mark.parametrize("layout", OUTPUT_LAYOUTS, ids=[layout["name"] for layout in OUTPUT_LAYOUTS])
def test_an_unwritable_output_is_refused_before_any_run(tmp_path, monkeypatch, capsys, layout):
    import char.characterise as characterise_module
    place = tmp_path / "place"
    for name in layout["folders"]:
        (place / name).mkdir(parents=True)
    earlier = {}
    for index, name in enumerate(layout["files"]):
        (place / name).parent.mkdir(parents=True, exist_ok=True)
        (place / name).write_text(f"earlier file {index}\n")
        earlier[place / name] = (place / name).read_bytes()
    decks = []

    def no_run(*args, **kwargs):
        decks.append(args[0])
        raise RunError("a deck ran")
    monkeypatch.setattr(characterise_module, "run_deck", no_run)

    status = main(["--cells", "INV_X1", "--corners", "typ_1p20V_27C", "slow_1p08V_125C",
                   "-o", str(place / layout["out"]), "--runs", str(place / layout["runs"]), "--jobs", "1"])
    lines = capsys.readouterr().err.strip().splitlines()
    assert status == 1
    assert len(lines) == 1 and lines[0].endswith("no Liberty written"), lines
    assert str(place / layout["refused"]) in lines[0]
    assert decks == []
    for path, content in earlier.items():
        assert path.read_bytes() == content
    assert not list(place.rglob("*.part"))
    if layout["runs"] not in layout["files"]:
        assert not (place / layout["runs"]).exists()


def test_a_corner_that_cannot_be_written_leaves_every_earlier_file(tmp_path):
    typical = tmp_path / "baud_slice_typ_1p20V_27C.lib"
    typical.write_text("earlier typical\n")
    blocked = tmp_path / f".baud_slice_slow_1p08V_125C.lib.{os.getpid()}.part"
    blocked.mkdir()
    with pytest.raises(CharacterisationError, match=re.escape(str(blocked))):
        write_libraries(tmp_path, {"typ_1p20V_27C": "new typical\n", "slow_1p08V_125C": "new slow\n"})
    assert typical.read_text() == "earlier typical\n"
    assert not (tmp_path / "baud_slice_slow_1p08V_125C.lib").exists()
    assert [path.name for path in tmp_path.iterdir() if path.name.endswith(".part")] == [blocked.name]


def test_both_corners_are_written_with_no_part_left(tmp_path):
    written = write_libraries(tmp_path / "lib", {"typ_1p20V_27C": "typical\n", "slow_1p08V_125C": "slow\n"})
    assert [path.name for path in written] == ["baud_slice_typ_1p20V_27C.lib", "baud_slice_slow_1p08V_125C.lib"]
    assert sorted(path.name for path in (tmp_path / "lib").iterdir()) == sorted(path.name for path in written)
    assert (tmp_path / "lib" / "baud_slice_slow_1p08V_125C.lib").read_text() == "slow\n"


def test_an_output_folder_that_cannot_be_written_is_refused(tmp_path, monkeypatch, capsys):
    import char.characterise as characterise_module
    monkeypatch.setattr(characterise_module.os, "access", lambda path, mode: Path(path) != tmp_path)
    status, output = characterise_in(monkeypatch, capsys, tmp_path, REPO, "--cells", "INV_X1",
                                     "--corners", "typ_1p20V_27C")
    refused_before_any_run(tmp_path, status, output, f"-o {tmp_path / 'lib'}: {tmp_path} cannot be written")


def test_the_ports_of_a_continued_subckt_line_are_read(tmp_path):
    netlist = tmp_path / "INV_X1.spice"
    netlist.write_text("* extracted\n.subckt INV_X1 A\n+ Y VDD\n+ VSS\nX0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends\n")
    assert decks.subcircuit_ports(netlist, "INV_X1") == ["A", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("kind, words", [("folder", "is a folder"), ("binary", "is not text")])
def test_a_netlist_that_is_a_folder_or_binary_is_refused_naming_it(tmp_path, kind, words):
    netlist = tmp_path / "INV_X1.spice"
    if kind == "folder":
        netlist.mkdir()
    else:
        netlist.write_bytes(b".subckt INV_X1 A Y VDD VSS\n\xff\xfe\x00\n.ends\n")
    with pytest.raises(decks.DeckError, match=f"{netlist}: extracted netlist {words}"):
        decks.subcircuit_ports(netlist, "INV_X1")
