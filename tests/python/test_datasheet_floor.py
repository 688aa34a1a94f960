import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
VIEWS = REPO / "tests" / "cases" / "views"
CLOCK_HIGH = '''        rise_constraint (width_template_2) {
          index_1 ("0.05, 0.4");
          values ("0.09, 0.09");'''
FLOOR_SENTENCE = "A pulse width marked (floor) is the stimulus floor"


def clock_high_row(tmp_path, first):
    """The datasheet's CLK high pulse width row from the trial Liberty with that width at 50 ps slew set to first."""
    text = (VIEWS / "trial_flop_typ_1p20V_27C.lib").read_text()
    assert text.count(CLOCK_HIGH) == 1
    liberty = tmp_path / "trial_flop_typ_1p20V_27C.lib"
    liberty.write_text(text.replace(CLOCK_HIGH, CLOCK_HIGH.replace('"0.09, 0.09"', f'"{first}, 0.667667"')))
    result = subprocess.run([sys.executable, str(REPO / "views" / "datasheet.py"), "--cell", "DFFR_X1",
                             "--liberty", str(liberty), "--liberty", str(VIEWS / "trial_flop_slow_1p08V_125C.lib"),
                             "--lef", str(REPO / "lef" / "DFFR_X1.lef"), "-o", str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    sheet = (tmp_path / "DFFR_X1.md").read_text()
    rows = [line for line in sheet.splitlines() if line.startswith("| CLK high pulse width |")]
    assert len(rows) == 2
    return rows[0].split(" | ")[1], sheet


def test_a_pulse_width_at_the_floor_of_its_slew_is_marked(tmp_path):
    figure, sheet = clock_high_row(tmp_path, "0.0843333")
    assert figure == "84.3 (floor)"
    assert sheet.count(FLOOR_SENTENCE) == 1


@pytest.mark.parametrize("first", ["0.0843343", "0.0843323"], ids=["above", "below"])
def test_a_pulse_width_just_off_the_floor_is_not_marked(tmp_path, first):
    figure, sheet = clock_high_row(tmp_path, first)
    assert figure == "84.3"
    assert FLOOR_SENTENCE not in sheet
