import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

root = Path(__file__).resolve().parents[2]
cases = root / "tests" / "cases" / "views"
TYPICAL = cases / "baud_slice_typ_1p20V_27C.lib"
SLOW = cases / "baud_slice_slow_1p08V_125C.lib"
FLOP_TYPICAL = cases / "trial_flop_typ_1p20V_27C.lib"
FLOP_SLOW = cases / "trial_flop_slow_1p08V_125C.lib"
sys.path.insert(0, str(root))

from char.description import read_cell  # noqa: E402
from views.library import Library, ViewError, interpolate, kit_corners, kit_folder, nearest_corner  # noqa: E402

SLEWS = "0.01, 0.025, 0.05, 0.1, 0.2, 0.4"
LOADS = "0.001, 0.005, 0.01, 0.02, 0.04, 0.08"

# the case tables' entries at 0.05 ns and 0.005 pF, in ns
EXPECTED_VERILOG = {
    "INV_X1": (["input A;", "output Y;"], ["assign Y = ~A;"], ["(A => Y) = (0.0369, 0.0311);"]),
    "XOR2_X1": (["input A;", "input B;", "output Y;"], ["assign Y = A ^ B;"],
                ["(A => Y) = (0.0588, 0.0447);", "(B => Y) = (0.0605, 0.0462);"]),
}

# the typical rows are the case tables' entries at 0.05 ns and 0.005 and 0.02 pF
EXPECTED_PAGE = (
    "| A | input | 2.21 | 2.12 |",
    "| 1.44 | 3.78 | 5.4432 |",
    "From lef/INV_X1.lef, written by `baudgen cell INV_X1 --nf 1`.",
    "| A to Y | rise | 36.9 | 101.8 | 58.7 | 176.0 |",
    "| A to Y | fall | 31.1 | 84.7 | 49.7 | 146.0 |",
    "| average | 44.6 | 1382.6 |",
    "| `!A` | 37.4 | 1159.4 |",
    "| A to Y | 3.22 | 3.47 | 2.67 | 2.88 |",
    "Figures are from tests/cases/views/baud_slice_typ_1p20V_27C.lib, written by `make char (char/characterise.py)`.",
    "### typ_1p20V_27C against the kit's typ_1p20V_25C",
    "### slow_1p08V_125C against the kit's slow_1p08V_125C",
)

# the trial Liberty's DFFR_X1 entries at 0.05 ns slews and 0.005 pF, in ns
EXPECTED_FLOP_SPECIFY = [
    "(posedge CLK => (Q +: D)) = (0.1110, 0.1062);",
    "(negedge RESET_B => (Q +: 1'b0)) = 0.1500;",
    "$setuphold(posedge CLK, posedge D, 0.0840, -0.0240, notifier);",
    "$setuphold(posedge CLK, negedge D, 0.0720, -0.0072, notifier);",
    "$recrem(posedge RESET_B, posedge CLK, 0.0600, 0.0300, notifier);",
    "$width(posedge CLK, 0.0900, 0, notifier);",
    "$width(negedge CLK, 0.0900, 0, notifier);",
    "$width(negedge RESET_B, 0.1200, 0, notifier);",
]
EXPECTED_FLOP_BEHAVIOUR = ["reg IQ;", "reg notifier;", "reg handled;", "assign Q = IQ;",
                           "always @(posedge CLK or negedge RESET_B or notifier)", "if (notifier !== handled) begin",
                           "handled = notifier;", "IQ <= 1'bx;", "end", "else if (~RESET_B)", "IQ <= 1'b0;", "else",
                           "IQ <= D;"]

# this cell's column of the trial Liberty at typ_1p20V_27C, in ps, with the kit's column marked interpolated
EXPECTED_FLOP_ROWS = (
    ("CLK to Q rise delay", "111.0"), ("CLK to Q fall delay", "106.2"), ("RESET_B to Q fall delay", "150.0"),
    ("setup of D rising", "84.0"), ("hold of D rising", "-24.0"), ("setup of D falling", "72.0"), ("hold of D falling", "-7.2"),
    ("recovery of RESET_B rising", "60.0"), ("removal of RESET_B rising", "30.0"),
    ("CLK high pulse width", "90.0"), ("CLK low pulse width", "90.0"), ("RESET_B low pulse width", "120.0"),
)

# the kit's sg13g2_dfrbpq_1 at typ_1p20V_25C: its first two constraint slews, the first corner of its D rise setup,
# and the first two entries of its CLK high pulse width
KIT_CONSTRAINT_SLEWS = (0.0186, 0.51636)
KIT_SETUP_RISE = ((0.112479, 0.0401797), (0.274294, 0.185892))
KIT_CLOCK_HIGH = (0.0926208, 0.852051)

# the first two slews and loads of the kit's sg13g2_inv_1 tables at typ_1p20V_25C, and its cell_rise there
KIT_SLEWS = (0.0186, 0.0966)
KIT_LOADS = (0.001, 0.0234)
KIT_INV_RISE = ((0.0205647, 0.0848969), (0.0398334, 0.127379))


def generate(program, *args):
    return subprocess.run([sys.executable, str(root / "views" / program), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def verilog(cell, liberty, folder, *more):
    return generate("verilog.py", "--cell", cell, "--liberty", liberty, "-o", folder, *more)


def datasheet(cell, folder, *liberties):
    pairs = [word for liberty in liberties or (TYPICAL, SLOW) for word in ("--liberty", liberty)]
    return generate("datasheet.py", "--cell", cell, *pairs, "--lef", root / "lef" / f"{cell}.lef", "-o", folder)


def constant_table(name, value):
    return [f"      {name} (delay_template_2x2) {{",
            '        index_1 ("0.01, 0.1");',
            '        index_2 ("0.001, 0.01");',
            f'        values ("{value}, {value}", "{value}, {value}");',
            "      }"]


def timing(related, rise, fall, when=None):
    lines = ["    timing () {", f'      related_pin : "{related}";', "      timing_type : combinational;"]
    if when:
        lines.append(f'      when : "{when}";')
    lines += constant_table("cell_rise", rise) + constant_table("cell_fall", fall) + ["    }"]
    return lines


# XOR2_X1 alone, with the given timing groups and constant tables
def small_liberty(groups):
    lines = ["/* generated by make char (char/characterise.py); do not edit */",
             "library (baud_slice_typ_1p20V_27C) {",
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";', '  leakage_power_unit : "1pW";',
             "  capacitive_load_unit (1,pf);",
             "  lu_table_template (delay_template_2x2) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             "  }",
             "  cell (XOR2_X1) {",
             "    pin (A) { direction : input; capacitance : 0.004; }",
             "    pin (B) { direction : input; capacitance : 0.004; }",
             "    pin (Y) {", "      direction : output;", '      function : "(A^B)";']
    for group in groups:
        lines += timing(*group)
    return "\n".join(lines + ["    }", "  }", "}"]) + "\n"


def refused(result, folder, *words):
    assert result.returncode != 0
    assert not folder.exists() or not any(folder.iterdir()), f"{folder} is not empty"
    for word in words:
        assert word in result.stderr, result.stderr


@pytest.mark.parametrize("name", EXPECTED_VERILOG)
def test_verilog_of_each_cell_from_the_case_liberty(tmp_path, name):
    result = verilog(name, TYPICAL, tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line.strip() for line in (tmp_path / f"{name}.v").read_text().splitlines()]
    ports, assigns, paths = EXPECTED_VERILOG[name]
    pins = ", ".join(pin.name for pin in read_cell(name).pins)

    assert lines[:4] == ["// generated by make views (views/verilog.py); do not edit", "`timescale 1ns / 1ps",
                         "`celldefine", f"module {name} ({pins});"]
    assert lines[4:4 + len(ports)] == ports
    assert [line for line in lines if line.startswith("assign")] == assigns
    specify = lines[lines.index("specify") + 1:lines.index("endspecify")]
    assert specify == paths
    assert "0.05 ns input slew and 0.005 pF load" in "\n".join(lines)
    assert lines[-2:] == ["endmodule", "`endcelldefine"]


def test_the_lookup_at_a_grid_point_takes_the_entry():
    values = [[1, 2, 3], [4, 5, 7], [6, 9, 12]]
    figure = interpolate((0.01, 0.05, 0.1), (0.001, 0.005, 0.01), values, 0.05, 0.005)
    assert figure.value == 5 and figure.on_grid


def test_the_lookup_between_points_is_bilinear():
    values = [[1, 2, 3], [4, 5, 7], [6, 9, 12]]
    slews, loads = (0.01, 0.05, 0.1), (0.001, 0.005, 0.01)
    middle = interpolate(slews, loads, values, 0.075, 0.0075)
    assert middle.value == pytest.approx((5 + 7 + 9 + 12) / 4) and not middle.on_grid
    # halfway in slew, a quarter of the way in load
    skewed = interpolate(slews, loads, values, 0.03, 0.002)
    assert skewed.value == pytest.approx(0.375 * 1 + 0.375 * 4 + 0.125 * 2 + 0.125 * 5)
    edge = interpolate(slews, loads, values, 0.05, 0.0075)
    assert edge.value == pytest.approx(6) and not edge.on_grid
    assert interpolate(slews, loads, values, 0.2, 0.005) is None


def test_the_specify_delay_between_grid_points_is_interpolated(tmp_path):
    # 0.05 ns lies a sixth of the way from 0.04 to 0.1, and 0.005 pF a sixth of the way from 0.004 to 0.01
    shifted = TYPICAL.read_text().replace(SLEWS, "0.01, 0.025, 0.04, 0.1, 0.2, 0.4").replace(LOADS, "0.001, 0.004, 0.01, 0.02, 0.04, 0.08")
    liberty = tmp_path / "shifted.lib"
    liberty.write_text(shifted)
    result = verilog("INV_X1", liberty, tmp_path / "out")
    assert result.returncode == 0, result.stderr

    s = t = 1 / 6
    rise = (1 - s) * (1 - t) * 0.0369057 + s * (1 - t) * 0.0471803 + (1 - s) * t * 0.0591803 + s * t * 0.0708114
    fall = (1 - s) * (1 - t) * 0.0311151 + s * (1 - t) * 0.0400623 + (1 - s) * t * 0.0495623 + s * t * 0.0597302
    assert f"(A => Y) = ({rise:.4f}, {fall:.4f});" in (tmp_path / "out" / "INV_X1.v").read_text()


@pytest.mark.parametrize("reverse", (False, True), ids=("first larger rise", "second larger rise"))
def test_an_input_without_an_unconditional_group_takes_the_worst_of_each_edge(tmp_path, reverse):
    side_states = [("A", 0.030, 0.020, "!B"), ("A", 0.025, 0.028, "B")]
    if reverse:
        side_states.reverse()
    # B's unconditional group wins over its slower side state
    groups = side_states + [("B", 0.041, 0.042, "A"), ("B", 0.031, 0.032)]
    liberty = tmp_path / "conditional.lib"
    liberty.write_text(small_liberty(groups))
    result = verilog("XOR2_X1", liberty, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out" / "XOR2_X1.v").read_text()
    assert "(A => Y) = (0.0300, 0.0280);" in text
    assert "(B => Y) = (0.0310, 0.0320);" in text


def test_a_missing_liberty_is_refused(tmp_path):
    out = tmp_path / "out"
    result = verilog("INV_X1", tmp_path / "missing.lib", out)
    refused(result, out, "INV_X1", "missing.lib", "not found")


def test_a_garbled_liberty_is_refused(tmp_path):
    liberty = tmp_path / "garbled.lib"
    source = TYPICAL.read_text()
    liberty.write_text(source[:len(source) // 2])
    out = tmp_path / "out"
    refused(verilog("INV_X1", liberty, out), out, "INV_X1", "garbled.lib", "not readable as Liberty")


def test_a_table_with_a_bad_number_is_refused(tmp_path):
    liberty = tmp_path / "bad_number.lib"
    liberty.write_text(TYPICAL.read_text().replace("0.0369057", "0.03x9057"))
    out = tmp_path / "out"
    refused(verilog("INV_X1", liberty, out), out, "INV_X1", "bad_number.lib", "cell_rise")


def test_a_cell_missing_from_the_liberty_is_refused(tmp_path):
    source = TYPICAL.read_text()
    liberty = tmp_path / "inverter_only.lib"
    liberty.write_text(source[:source.index("  cell (XOR2_X1)")] + "}\n")
    out = tmp_path / "out"
    refused(verilog("XOR2_X1", liberty, out), out, "XOR2_X1", "inverter_only.lib", "no cell groups")


def test_an_input_without_an_arc_is_refused(tmp_path):
    liberty = tmp_path / "no_b.lib"
    liberty.write_text(small_liberty([("A", 0.03, 0.02)]))
    out = tmp_path / "out"
    refused(verilog("XOR2_X1", liberty, out), out, "XOR2_X1", "no_b.lib", "related to B")


def test_a_slew_or_load_outside_the_table_is_refused(tmp_path):
    for name, old, new, words in (("slow_slews.lib", SLEWS, "0.1, 0.15, 0.2, 0.25, 0.3, 0.4", "input slew 0.05 ns"),
                                  ("heavy_loads.lib", LOADS, "0.01, 0.02, 0.04, 0.08, 0.16, 0.32", "load 0.005 pF")):
        liberty = tmp_path / name
        liberty.write_text(TYPICAL.read_text().replace(old, new))
        out = tmp_path / name.replace(".lib", "")
        refused(verilog("INV_X1", liberty, out), out, "INV_X1", name, words, "outside")


def test_a_function_naming_an_unknown_pin_is_refused(tmp_path):
    description = tmp_path / "cells" / "INV_X1" / "INV_X1.toml"
    description.parent.mkdir(parents=True)
    description.write_text('name = "INV_X1"\nfunction = "Y = !C"\n\n[[pin]]\nname = "A"\ndirection = "input"\n\n'
                           '[[pin]]\nname = "Y"\ndirection = "output"\nfunction = "!C"\n')
    out = tmp_path / "out"
    refused(verilog("INV_X1", TYPICAL, out, "--root", tmp_path), out, "INV_X1", "INV_X1.toml", "C")


def test_a_refusal_leaves_an_earlier_model_as_it_was(tmp_path):
    earlier = tmp_path / "INV_X1.v"
    earlier.write_text("earlier model\n")
    result = verilog("INV_X1", tmp_path / "missing.lib", tmp_path)
    assert result.returncode != 0
    assert earlier.read_text() == "earlier model\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["INV_X1.v"]


def test_each_corner_takes_the_nearest_kit_corner():
    names = list(kit_corners(kit_folder()))
    assert nearest_corner("typ_1p20V_27C", names) == "typ_1p20V_25C"
    assert nearest_corner("slow_1p08V_125C", names) == "slow_1p08V_125C"
    assert nearest_corner("slow_1p08V_m40C", names) == "slow_1p08V_125C"
    assert nearest_corner("fast_1p32V_m40C", names) == "fast_1p32V_m40C"
    assert nearest_corner("fast_1p32V_125C", names) == "fast_1p32V_m40C"


def test_voltage_decides_before_temperature_and_process_before_both():
    names = ["slow_1p08V_m40C", "slow_1p35V_125C", "typ_1p08V_125C", "slow_1p08V_25C"]
    assert nearest_corner("slow_1p08V_125C", names) == "slow_1p08V_25C"
    assert nearest_corner("slow_1p08V_125C", names[:2]) == "slow_1p08V_m40C"
    assert nearest_corner("slow_1p30V_125C", names[:2]) == "slow_1p35V_125C"
    with pytest.raises(ViewError, match="no kit corner of process fast"):
        nearest_corner("fast_1p32V_m40C", names)


def test_the_datasheet_holds_the_figures_at_the_stated_point(tmp_path):
    result = datasheet("INV_X1", tmp_path)
    assert result.returncode == 0, result.stderr
    page = (tmp_path / "INV_X1.md").read_text()
    lines = page.splitlines()

    assert lines[:2] == ["<!-- generated by make views (views/datasheet.py); do not edit -->", "# INV_X1"]
    for line in EXPECTED_PAGE:
        assert line in lines
    assert "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib" in page

    s = (0.05 - KIT_SLEWS[0]) / (KIT_SLEWS[1] - KIT_SLEWS[0])
    t = (0.005 - KIT_LOADS[0]) / (KIT_LOADS[1] - KIT_LOADS[0])
    (low, low_heavy), (high, high_heavy) = KIT_INV_RISE
    kit = (1 - s) * (1 - t) * low + s * (1 - t) * high + (1 - s) * t * low_heavy + s * t * high_heavy
    assert f"| A to Y rise delay at 5 fF | 36.9 | {kit * 1000:.1f} * | {0.0369057 / kit:.2f} |" in lines


def test_the_datasheet_compares_the_slowest_side_state_of_the_kit(tmp_path):
    result = datasheet("XOR2_X1", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "XOR2_X1.md").read_text().splitlines()
    assert "| A to Y | rise | 58.8 | 143.3 | 68.5 | 202.6 |" in lines
    row = next(line for line in lines if line.startswith("| A to Y rise delay at 5 fF |"))
    # sg13g2_xor2_1 is slowest from A when B is low, and its group without when is that of B high
    assert row.split(" | ")[2] == "110.5 *"


def test_a_datasheet_refusal_writes_nothing(tmp_path):
    out = tmp_path / "out"
    refused(datasheet("INV_X1", out, TYPICAL, tmp_path / "missing.lib"), out, "INV_X1", "missing.lib")
    unsigned = tmp_path / "unsigned.lib"
    unsigned.write_text(TYPICAL.read_text().split("\n", 1)[1])
    refused(datasheet("INV_X1", out, unsigned), out, "INV_X1", "unsigned.lib", "names no command")


@pytest.mark.parametrize("name", EXPECTED_VERILOG)
def test_the_verilog_simulates_the_function_in_icarus(tmp_path, name):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for this test", pytrace=False)
    assert verilog(name, TYPICAL, tmp_path).returncode == 0

    description = read_cell(name)
    outputs = [pin.name for pin in description.outputs]
    lines = ["`timescale 1ns / 1ps", "module testbench;", f"  reg {', '.join(description.inputs)};",
             f"  wire {', '.join(outputs)};", "  integer failures = 0;",
             f"  {name} dut ({', '.join(f'.{pin.name}({pin.name})' for pin in description.pins)});", "  initial begin"]
    previous = None
    for state in description.states():
        lines += [f"    {pin} = 1'b{value};" for pin, value in state.items()]
        expected = {output: description.evaluate(output, state) for output in outputs}
        # every delay of the case Liberty exceeds 10 ps, so the old value still stands then
        lines.append("    #0.010;")
        if previous:
            lines += [f"    if ({output} !== 1'b{previous[output]}) failures = failures + 1;" for output in outputs]
        lines.append("    #0.990;")
        lines += [f"    if ({output} !== 1'b{expected[output]}) failures = failures + 1;" for output in outputs]
        previous = expected
    lines += ['    $display("failures %0d", failures);', "    $finish;", "  end", "endmodule"]
    (tmp_path / "testbench.v").write_text("\n".join(lines) + "\n")

    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(tmp_path / f"{name}.v"),
                               str(tmp_path / "testbench.v")], capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True, timeout=120)
    assert "failures 0" in run.stdout, run.stdout + run.stderr


@pytest.mark.parametrize("name", ["INV_X1", "XOR2_X1", "DFFR_X1"])
def test_committed_views_are_those_of_the_committed_liberty(tmp_path, name):
    typical, slow = (root / "lib" / f"baud_slice_{corner}.lib" for corner in ("typ_1p20V_27C", "slow_1p08V_125C"))
    for command in (["views/verilog.py", "--cell", name, "--liberty", "lib/" + typical.name],
                    ["views/datasheet.py", "--cell", name, "--liberty", "lib/" + typical.name,
                     "--liberty", "lib/" + slow.name, "--lef", f"lef/{name}.lef"]):
        result = subprocess.run([sys.executable, *command, "-o", str(tmp_path)], cwd=root,
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stderr
    assert (tmp_path / f"{name}.v").read_text() == (root / "verilog" / f"{name}.v").read_text()
    assert (tmp_path / f"{name}.md").read_text() == (root / "doc" / "datasheets" / f"{name}.md").read_text()


def trial_copy(folder, name, *changes, source=FLOP_TYPICAL):
    text = source.read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = folder / name
    path.write_text(text)
    return path


def without_group(text, kind):
    start = text.index(f"        timing_type : {kind};")
    start = text.rindex("      timing () {", 0, start)
    return text[:start] + text[text.index("\n      }\n", start) + len("\n      }\n"):]


def specify_lines(path):
    lines = [line.strip() for line in path.read_text().splitlines()]
    return lines, lines[lines.index("specify") + 1:lines.index("endspecify")]


def test_the_flop_verilog_from_the_trial_liberty(tmp_path):
    result = verilog("DFFR_X1", FLOP_TYPICAL, tmp_path)
    assert result.returncode == 0, result.stderr
    lines, specify = specify_lines(tmp_path / "DFFR_X1.v")
    assert lines[:4] == ["// generated by make views (views/verilog.py); do not edit", "`timescale 1ns / 1ps",
                         "`celldefine", "module DFFR_X1 (D, CLK, RESET_B, Q);"]
    assert lines[4:8] == ["input D;", "input CLK;", "input RESET_B;", "output Q;"]
    behaviour = [line for line in lines[8:lines.index("specify")] if line and not line.startswith("//")]
    assert behaviour == EXPECTED_FLOP_BEHAVIOUR
    assert specify == EXPECTED_FLOP_SPECIFY
    assert lines[-2:] == ["endmodule", "`endcelldefine"]


def test_a_negative_hold_stays_negative_and_a_small_one_keeps_its_sign(tmp_path):
    liberty = trial_copy(tmp_path, "small_hold.lib", ('"-0.0072, -0.0072", "-0.0072, -0.0072"', '"-0.0004, -0.01", "-0.01, -0.01"'))
    result = verilog("DFFR_X1", liberty, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    _, specify = specify_lines(tmp_path / "out" / "DFFR_X1.v")
    assert "$setuphold(posedge CLK, negedge D, 0.0720, -0.0004, notifier);" in specify
    assert "$setuphold(posedge CLK, posedge D, 0.0840, -0.0240, notifier);" in specify


def test_each_setuphold_takes_its_own_edge_and_pin(tmp_path):
    # unequal rise and fall tables in both orders, so that a swap of edges or of setup and hold shows
    for name, setup_fall, hold_rise in (("fall_larger.lib", "0.095", "-0.001"), ("rise_larger.lib", "0.061", "-0.031")):
        liberty = trial_copy(tmp_path, name, ('"0.072, 0.072", "0.072, 0.072"', f'"{setup_fall}, 0.3", "0.3, 0.3"'),
                             ('"-0.024, -0.024", "-0.024, -0.024"', f'"{hold_rise}, 0.3", "0.3, 0.3"'))
        out = tmp_path / name.replace(".lib", "")
        assert verilog("DFFR_X1", liberty, out).returncode == 0
        _, specify = specify_lines(out / "DFFR_X1.v")
        assert f"$setuphold(posedge CLK, posedge D, 0.0840, {float(hold_rise):.4f}, notifier);" in specify
        assert f"$setuphold(posedge CLK, negedge D, {float(setup_fall):.4f}, -0.0072, notifier);" in specify


def test_the_flop_verilog_runs_in_icarus_with_its_delays(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for this test", pytrace=False)
    assert verilog("DFFR_X1", FLOP_TYPICAL, tmp_path).returncode == 0
    # (time in ns, pins set then, times at which Q is checked and its value there); CLK to Q is 111 ps rising and
    # 106.2 ps falling, RESET_B to Q 150 ps
    steps = [(0, "D = 1; CLK = 0; RESET_B = 0;", [(1.0, 0)]),
             (1, "RESET_B = 1;", []),
             (2, "CLK = 1;", [(2.105, 0), (2.115, 1)]),
             (3, "CLK = 0; D = 0;", [(3.5, 1)]),
             (4, "CLK = 1;", [(4.100, 1), (4.110, 0)]),
             (5, "CLK = 0; D = 1;", []),
             (6, "CLK = 1;", [(6.5, 1)]),
             (7, "RESET_B = 0;", [(7.145, 1), (7.155, 0)]),
             (8, "CLK = 0;", []),
             (9, "CLK = 1;", [(9.5, 0)])]
    lines = ["`timescale 1ns / 1ps", "module testbench;", "  reg D, CLK, RESET_B;", "  wire Q;", "  integer failures = 0;",
             "  DFFR_X1 dut (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q));"]
    for time, assignments, checks in steps:
        lines.append(f"  initial #{time} begin {assignments} end")
        lines += [f"  initial #{when} if (Q !== 1'b{value}) failures = failures + 1;" for when, value in checks]
    lines += ['  initial #10 begin $display("failures %0d", failures); $finish; end', "endmodule"]
    (tmp_path / "testbench.v").write_text("\n".join(lines) + "\n")

    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(tmp_path / "DFFR_X1.v"),
                               str(tmp_path / "testbench.v")], capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True, timeout=120)
    assert "failures 0" in run.stdout, run.stdout + run.stderr


# timing checks and their notifier

# where each timing check takes its notifier, counting from 0
NOTIFIER_POSITION = {"$setuphold": 4, "$recrem": 4, "$setup": 3, "$hold": 3, "$recovery": 3, "$removal": 3, "$width": 3,
                     "$period": 2}
NO_NOTIFIER = cases / "no_notifier_DFFR_X1.v"
UNUSED_NOTIFIER = cases / "unused_notifier_DFFR_X1.v"
SEPARATE_NOTIFIER = cases / "separate_notifier_DFFR_X1.v"


def timing_checks(text):
    """Each timing check of the specify block, with its name and its arguments."""
    lines = [line.strip() for line in text.splitlines()]
    for check in lines[lines.index("specify") + 1:lines.index("endspecify")]:
        if check.startswith("$"):
            yield check, check[:check.index("(")].strip(), [argument.strip() for argument in
                                                            check[check.index("(") + 1:check.rindex(")")].split(",")]


def notifier_problems(text):
    """What keeps a violation of a timing check from setting the stored state to x."""
    lines = [line.strip() for line in text.splitlines()]
    checks = list(timing_checks(text))
    problems = [] if checks else ["no timing check"]
    notifiers = set()
    for check, name, given in checks:
        position = NOTIFIER_POSITION.get(name)
        if position is None:
            problems.append(f"{check} is not a timing check that this test reads")
        elif len(given) <= position or not given[position]:
            problems.append(f"{check} has no notifier")
        else:
            notifiers.add(given[position])

    body = "\n".join(lines[:lines.index("specify")])
    processes = re.split(r"^(?=always @)", body, flags=re.MULTILINE)[1:]
    for notifier in sorted(notifiers):
        if f"reg {notifier};" not in lines:
            problems.append(f"notifier {notifier} is not a reg")
        for state in re.findall(r"^assign \w+ = (\w+);$", body, re.MULTILINE):
            storing = [process for process in processes if re.search(rf"^{state} <= ", process, re.MULTILINE)]
            if len(storing) != 1:
                problems.append(f"{state} is stored in {len(storing)} processes")
                continue
            events = storing[0][storing[0].index("(") + 1:storing[0].index(")")].split(" or ")
            if notifier not in events:
                problems.append(f"the process that stores {state} does not wait on {notifier}")
            if f"{state} <= 1'bx;" not in storing[0]:
                problems.append(f"the process that stores {state} never sets it to x")
    return problems


def test_every_timing_check_of_the_flop_sets_the_state_to_x_through_its_notifier(tmp_path):
    assert verilog("DFFR_X1", FLOP_TYPICAL, tmp_path).returncode == 0
    assert notifier_problems((tmp_path / "DFFR_X1.v").read_text()) == []
    assert notifier_problems((root / "verilog" / "DFFR_X1.v").read_text()) == []


def test_models_whose_notifier_cannot_reach_the_state_are_found(tmp_path):
    assert verilog("DFFR_X1", FLOP_TYPICAL, tmp_path).returncode == 0
    one_missing = (tmp_path / "DFFR_X1.v").read_text().replace("0.0600, 0.0300, notifier);", "0.0600, 0.0300);")
    assert notifier_problems(one_missing) == ["$recrem(posedge RESET_B, posedge CLK, 0.0600, 0.0300); has no notifier"]
    problems = notifier_problems(NO_NOTIFIER.read_text())
    assert len(problems) == 6 and all(problem.endswith("has no notifier") for problem in problems), problems
    assert notifier_problems(UNUSED_NOTIFIER.read_text()) == ["the process that stores IQ does not wait on notifier",
                                                              "the process that stores IQ never sets it to x"]
    assert notifier_problems(SEPARATE_NOTIFIER.read_text()) == ["IQ is stored in 2 processes"]


# Neither Icarus nor Verilator runs timing checks, so the testbench toggles the notifier as a violation would: from x
# to 0, then between 0 and 1. Each violation comes at a clock edge that would store the other level, in each order.
NOTIFIER_STEPS = [
    ("D = 1; CLK = 0; RESET_B = 0;", None),
    ("RESET_B = 1;", None), ("CLK = 1;", "clean 1"), ("CLK = 0; D = 0;", None),
    ("CLK = 1; violation;", "clock then notifier x"), ("CLK = 0;", None), ("CLK = 1;", "clean 0"), ("CLK = 0; D = 1;", None),
    ("violation; CLK = 1;", "notifier then clock x"), ("CLK = 0;", None), ("CLK = 1;", "clean 1"), ("CLK = 0; D = 0;", None),
    ("CLK = 1; #0 violation;", "clock, then notifier after the clock's process x"), ("CLK = 0;", None),
    ("CLK = 1;", "clean 0"), ("violation;", "notifier alone x"), ("RESET_B = 0;", "cleared 0"),
]


def notifier_trial(folder, model):
    lines = ["`timescale 1ns / 1ps", "module testbench;", "  reg D, CLK, RESET_B;", "  wire Q;",
             "  DFFR_X1 dut (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q));",
             "  task violation; dut.notifier = dut.notifier === 1'b0; endtask", "  initial begin"]
    for assignments, label in NOTIFIER_STEPS:
        lines.append(f"    #1 {assignments}")
        if label:
            lines.append(f'    #1 $display("{label.rsplit(" ", 1)[0]} %b", Q);')
    lines += ["    $finish;", "  end", "endmodule"]
    (folder / "testbench.v").write_text("\n".join(lines) + "\n")
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(folder / "sim"), str(model), str(folder / "testbench.v")],
                              capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        return compiled.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "sim")], capture_output=True, text=True, timeout=120)
    return [line for line in run.stdout.splitlines() if not line.startswith(str(folder))]


def test_the_notifier_sets_the_flop_to_x_in_icarus_whichever_event_comes_first(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for this test", pytrace=False)
    expected = [label for _, label in NOTIFIER_STEPS if label]
    assert verilog("DFFR_X1", FLOP_TYPICAL, tmp_path).returncode == 0
    assert notifier_trial(tmp_path, tmp_path / "DFFR_X1.v") == expected
    assert notifier_trial(tmp_path, root / "verilog" / "DFFR_X1.v") == expected

    assert "Could not find variable ``dut.notifier''" in notifier_trial(tmp_path, NO_NOTIFIER)
    unused = notifier_trial(tmp_path, UNUSED_NOTIFIER)
    assert unused[1:4] == ["clock then notifier 0", "clean 0", "notifier then clock 1"], unused
    separate = notifier_trial(tmp_path, SEPARATE_NOTIFIER)
    assert separate[1:4] == ["clock then notifier x", "clean 0", "notifier then clock 1"], separate


# the limits that signoff's liberty check does not read

def limit_mismatches(text, cell):
    """Each timing check of DFFR_X1's model whose limits are not the Liberty's entries at 0.05 ns slews."""
    def constraint(pin, kind, edge):
        return cell.constraint(pin, "CLK", f"{kind}_rising", f"{edge}_constraint", 0.05, 0.05).value

    expected = {
        ("$setuphold", "posedge CLK", "posedge D"): (constraint("D", "setup", "rise"), constraint("D", "hold", "rise")),
        ("$setuphold", "posedge CLK", "negedge D"): (constraint("D", "setup", "fall"), constraint("D", "hold", "fall")),
        ("$recrem", "posedge RESET_B", "posedge CLK"): (constraint("RESET_B", "recovery", "rise"),
                                                        constraint("RESET_B", "removal", "rise")),
        ("$width", "posedge CLK"): (cell.pulse_width("CLK", "rise_constraint", 0.05).value,),
        ("$width", "negedge CLK"): (cell.pulse_width("CLK", "fall_constraint", 0.05).value,),
        ("$width", "negedge RESET_B"): (cell.pulse_width("RESET_B", "fall_constraint", 0.05).value,),
    }
    found = {}
    for check, name, given in timing_checks(text):
        events = 1 if name == "$width" else 2
        found[(name, *given[:events])] = (check, [float(value) for value in given[events:2 * events]])
    mismatches = [f"{' '.join(key)} is missing" for key in expected if key not in found]
    for key, (check, values) in found.items():
        if key not in expected:
            mismatches.append(f"{check} is not a check of DFFR_X1")
        elif any(abs(value - entry) > 0.00005 for value, entry in zip(values, expected[key], strict=True)):
            mismatches.append(f"{check} against {', '.join(f'{entry:.4f}' for entry in expected[key])} in the Liberty")
    return mismatches


def test_the_recrem_and_width_that_signoff_does_not_read_are_the_liberty_entries_and_no_pending_row_leaves_them_open():
    cell = Library(root / "lib" / "baud_slice_typ_1p20V_27C.lib").cell("DFFR_X1")
    committed = (root / "verilog" / "DFFR_X1.v").read_text()
    assert limit_mismatches(committed, cell) == []

    # the copy with which signoff's liberty check was found to pass a $recrem and a $width of 0.9 ns
    planted = re.sub(r"(\$recrem\(posedge RESET_B, posedge CLK, )[-0-9.]+", r"\g<1>0.9000", committed)
    planted = re.sub(r"(\$width\(posedge CLK, )[-0-9.]+", r"\g<1>0.9000", planted)
    mismatches = limit_mismatches(planted, cell)
    assert [mismatch[:mismatch.index(",")] for mismatch in mismatches] == ["$recrem(posedge RESET_B", "$width(posedge CLK"]

    pending = (root / "signoff" / "pending").read_text().splitlines()
    assert [row for row in pending if "$recrem" in row or "$width" in row] == []


def test_a_liberty_without_the_hold_group_is_refused_naming_it(tmp_path):
    liberty = tmp_path / "no_hold.lib"
    liberty.write_text(without_group(FLOP_TYPICAL.read_text(), "hold_rising"))
    assert "hold_rising" not in liberty.read_text()
    out = tmp_path / "out"
    refused(verilog("DFFR_X1", liberty, out), out, "DFFR_X1", "no_hold.lib", "no hold_rising timing group of pin D related to CLK")


def test_a_liberty_without_a_pulse_width_or_the_ff_group_is_refused_naming_it(tmp_path):
    text = FLOP_TYPICAL.read_text()
    reset_width = text[:text.index("    pin (RESET_B)")] + without_group(text[text.index("    pin (RESET_B)"):], "min_pulse_width")
    cases = (("no_width.lib", reset_width, "no min_pulse_width timing group of pin RESET_B related to RESET_B"),
             ("no_ff.lib", text.replace("ff (IQ, IQN)", "statetable (IQ, IQN)"), "no ff groups"))
    for name, source, words in cases:
        liberty = tmp_path / name
        liberty.write_text(source)
        out = tmp_path / name.replace(".lib", "")
        refused(verilog("DFFR_X1", liberty, out), out, "DFFR_X1", name, words)


def test_a_liberty_whose_ff_group_differs_from_the_description_is_refused(tmp_path):
    liberty = trial_copy(tmp_path, "set_high.lib", ('clear : "!RESET_B";', 'clear : "RESET_B";'))
    out = tmp_path / "out"
    refused(verilog("DFFR_X1", liberty, out), out, "DFFR_X1", "set_high.lib", "the ff group has clear 'RESET_B'")


def test_a_garbled_constraint_table_is_refused(tmp_path):
    cases = (("bad_number.lib", ('"0.084, 0.084", "0.084, 0.084"', '"0.084, 0.0x84", "0.084, 0.084"'),
              ["rise_constraint of the setup_rising of D to CLK", "not a list of numbers"]),
             ("short_row.lib", ('"-0.024, -0.024", "-0.024, -0.024"', '"-0.024, -0.024"'),
              ["rise_constraint of the hold_rising of D to CLK", "1 x 2 values for 2 constrained pin slews and 2 related pin slews"]),
             ("long_width.lib", ('values ("0.12, 0.12");', 'values ("0.12, 0.12, 0.12");'),
              ["fall_constraint of the min_pulse_width of RESET_B", "1 x 3 values for 2 constrained pin slews"]),
             ("falling_index.lib", ('index_1 ("0.05, 0.4");\n          index_2 ("0.05, 0.4");\n          values ("0.084',
                                    'index_1 ("0.4, 0.05");\n          index_2 ("0.05, 0.4");\n          values ("0.084'),
              ["rise_constraint of the setup_rising of D to CLK", "an index that does not rise"]),
             ("load_indexed.lib", ("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                                   "variable_1 : constrained_pin_transition;\n    variable_2 : total_output_net_capacitance;"),
              ["is indexed by constrained_pin_transition and total_output_net_capacitance, not by constrained pin slew and related pin slew"]))
    for name, change, words in cases:
        liberty = trial_copy(tmp_path, name, change)
        out = tmp_path / name.replace(".lib", "")
        refused(verilog("DFFR_X1", liberty, out), out, "DFFR_X1", name, *words)


def test_a_constraint_between_grid_points_is_bilinear_in_either_variable_order(tmp_path):
    table = ('"0.084, 0.084", "0.084, 0.084"', '"0.08, 0.1", "0.12, 0.2"')
    s, t = (0.1 - 0.05) / 0.35, (0.3 - 0.05) / 0.35
    # rows are the constrained pin's slew, columns the related pin's, unless the template names them the other way
    ordered = trial_copy(tmp_path, "ordered.lib", table)
    swapped = trial_copy(tmp_path, "swapped.lib", table, ("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                                                          "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;"))
    for liberty, (row, column) in ((ordered, (s, t)), (swapped, (t, s))):
        figure = Library(liberty).cell("DFFR_X1").constraint("D", "CLK", "setup_rising", "rise_constraint", 0.1, 0.3)
        expected = (1 - row) * (1 - column) * 0.08 + row * (1 - column) * 0.12 + (1 - row) * column * 0.1 + row * column * 0.2
        assert figure.value == pytest.approx(expected) and not figure.on_grid
    on_grid = Library(ordered).cell("DFFR_X1").constraint("D", "CLK", "setup_rising", "rise_constraint", 0.4, 0.05)
    assert on_grid.value == pytest.approx(0.12) and on_grid.on_grid


def test_a_pulse_width_between_grid_points_is_linear_and_past_the_grid_is_refused(tmp_path):
    cell = Library(trial_copy(tmp_path, "width.lib", ('values ("0.09, 0.09");', 'values ("0.09, 0.16");'))).cell("DFFR_X1")
    assert cell.pulse_width("CLK", "rise_constraint", 0.225).value == pytest.approx(0.125)
    assert cell.pulse_width("CLK", "fall_constraint", 0.225).value == pytest.approx(0.09)
    assert cell.pulse_width("CLK", "rise_constraint", 0.4).value == pytest.approx(0.16)
    with pytest.raises(ViewError, match="constrained pin slew 0.41 ns lies outside the table's 0.05 to 0.4 ns"):
        cell.pulse_width("CLK", "rise_constraint", 0.41)
    with pytest.raises(ViewError, match="related pin slew 0.04 ns lies outside"):
        cell.constraint("D", "CLK", "hold_rising", "fall_constraint", 0.05, 0.04)


@pytest.mark.parametrize("reverse", (False, True), ids=("larger first", "larger second"))
def test_conditional_constraint_groups_give_the_largest(tmp_path, reverse):
    text = FLOP_TYPICAL.read_text()
    start = text.rindex("      timing () {", 0, text.index("timing_type : setup_rising;"))
    end = text.index("\n      }\n", start) + len("\n      }\n")
    group = text[start:end]
    groups = [group.replace("timing_type : setup_rising;", 'timing_type : setup_rising;\n        when : "RESET_B";'),
              group.replace("timing_type : setup_rising;", 'timing_type : setup_rising;\n        when : "!RESET_B";')
                   .replace('"0.084, 0.084", "0.084, 0.084"', '"0.093, 0.093", "0.093, 0.093"')]
    if reverse:
        groups.reverse()
    liberty = tmp_path / "conditional.lib"
    liberty.write_text(text[:start] + "".join(groups) + text[end:])
    cell = Library(liberty).cell("DFFR_X1")
    for every in (False, True):
        assert cell.constraint("D", "CLK", "setup_rising", "rise_constraint", 0.05, 0.05, every).value == pytest.approx(0.093)


def test_the_flop_datasheet_from_the_trial_liberty(tmp_path):
    result = datasheet("DFFR_X1", tmp_path, FLOP_TYPICAL, FLOP_SLOW)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "DFFR_X1.md").read_text().splitlines()
    assert lines[:2] == ["<!-- generated by make views (views/datasheet.py); do not edit -->", "# DFFR_X1"]
    assert "| CLK | D | !RESET_B |" in lines
    assert "| CLK | input | 2.00 | 2.00 |" in lines
    assert "| 12 | 3.78 | 45.3600 |" in lines

    typical = lines.index("### typ_1p20V_27C against the kit's typ_1p20V_25C")
    slow = lines.index("### slow_1p08V_125C against the kit's slow_1p08V_125C")
    assert lines[typical + 2:typical + 4] == ["| figure | DFFR_X1 | sg13g2_dfrbpq_1 |", "|---|---|---|"]
    rows = [line.split(" | ") for line in lines[typical + 4:typical + 4 + len(EXPECTED_FLOP_ROWS)]]
    assert [(row[0].lstrip("| "), row[1]) for row in rows] == list(EXPECTED_FLOP_ROWS)
    assert all(row[2].endswith(" * |") for row in rows)

    s = (0.05 - KIT_CONSTRAINT_SLEWS[0]) / (KIT_CONSTRAINT_SLEWS[1] - KIT_CONSTRAINT_SLEWS[0])
    (low, low_related), (high, high_related) = KIT_SETUP_RISE
    setup = (1 - s) * (1 - s) * low + s * (1 - s) * high + (1 - s) * s * low_related + s * s * high_related
    assert f"| setup of D rising | 84.0 | {setup * 1000:.1f} * |" in lines
    width = KIT_CLOCK_HIGH[0] + s * (KIT_CLOCK_HIGH[1] - KIT_CLOCK_HIGH[0])
    assert f"| CLK high pulse width | 90.0 | {width * 1000:.1f} * |" in lines
    assert any(line.startswith("| hold of D rising | -40.0 |") for line in lines[slow:])

    typical_sources = " ".join(lines[typical:slow])
    assert "The kit has no typ_1p20V_27C Liberty, so its figures are those of typ_1p20V_25C." in typical_sources
    assert "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib" in typical_sources
    assert "The kit has no" not in " ".join(lines[slow:])


def test_a_flop_datasheet_refusal_writes_nothing(tmp_path):
    liberty = tmp_path / "no_recovery.lib"
    liberty.write_text(without_group(FLOP_SLOW.read_text(), "recovery_rising"))
    out = tmp_path / "out"
    refused(datasheet("DFFR_X1", out, FLOP_TYPICAL, liberty), out, "DFFR_X1", "no_recovery.lib",
            "no recovery_rising timing group of pin RESET_B related to CLK")


# a Liberty whose timing group of INV_X1 gives one attribute twice
REPEATED = ("timing_type", "when", "related_pin")


def one_line_refusal(result, folder, *words):
    refused(result, folder, *words)
    assert "Traceback" not in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr


@pytest.mark.parametrize("attribute", REPEATED)
def test_a_repeated_attribute_in_a_timing_group_is_refused_by_the_verilog(tmp_path, attribute):
    liberty = cases / f"repeated_{attribute}_typ_1p20V_27C.lib"
    out = tmp_path / "out"
    one_line_refusal(verilog("INV_X1", liberty, out), out, liberty.name, "INV_X1", "pin Y", attribute, "2 times")


@pytest.mark.parametrize("attribute", REPEATED)
def test_a_repeated_attribute_in_a_timing_group_is_refused_by_the_datasheet(tmp_path, attribute):
    liberty = cases / f"repeated_{attribute}_typ_1p20V_27C.lib"
    out = tmp_path / "out"
    one_line_refusal(datasheet("INV_X1", out, liberty, SLOW), out, liberty.name, "INV_X1", "pin Y", attribute, "2 times")


def test_a_library_setting_given_twice_is_refused_and_a_repeated_complex_attribute_is_read(tmp_path):
    source = TYPICAL.read_text()
    setting = tmp_path / "two_time_units.lib"
    setting.write_text(source.replace('  time_unit : "1ns";\n', '  time_unit : "1ns";\n  time_unit : "1ps";\n', 1))
    with pytest.raises(ViewError, match=r"two_time_units.lib: the library group: time_unit is given 2 times"):
        Library(setting)
    complex_twice = tmp_path / "wire_load.lib"
    complex_twice.write_text(source.replace("  capacitive_load_unit (1,pf);\n",
                                            "  capacitive_load_unit (1,pf);\n  wire_load (small) {\n"
                                            "    fanout_length (1, 1.0);\n    fanout_length (2, 2.0);\n  }\n", 1))
    assert Library(complex_twice).cell("INV_X1").area() == 5.4432
