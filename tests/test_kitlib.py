# ---------------------------------------------------------------------------
# test_kitlib.py : flip-flop constraint times read from Liberty
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from edge_predict_sizer import kit, kitlib, phasesize

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FLOP  = CASES / "kitlib_flop.lib"
DFF   = "sg13g2_dfrbp_1"
GRID  = (0.0186, 0.51636, 1.263, 2.5074)


def kit_value(corner, timing_type, edge, constrained, related):
    return kitlib.constraint(kitlib.liberty_path(corner), DFF, "D", "CLK",
                             timing_type, edge, constrained, related)


def flop_value(timing_type, edge, constrained, related, path=FLOP, cell="flop_1", pin="D",
               related_pin="CLK"):
    return kitlib.constraint(path, cell, pin, related_pin, timing_type, edge,
                             constrained, related)


# ---- corners --------------------------------------------------------------

def test_corners_are_the_kit_files_of_the_project_corners():
    lib = kit.pdk_root() / "libs.ref/sg13g2_stdcell/lib"
    assert kitlib.liberty_path("tt") == lib / "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert kitlib.liberty_path("ss") == lib / "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert list(kitlib.CORNERS) == list(phasesize.CORNERS)


@pytest.mark.parametrize("corner", ["ff", "nokit", "TT", ""])
def test_unknown_corner_names_the_known_ones(corner):
    with pytest.raises(kitlib.KitLibError, match=r"corners: tt, ss\)$"):
        kitlib.liberty_path(corner)


# ---- kit Liberty ----------------------------------------------------------

# Entries of the D tables of sg13g2_dfrbp_1, copied from the kit files.
@pytest.mark.parametrize("corner, timing_type, edge, constrained, related, entry", [
    ("tt", "setup_rising", "fall", GRID[1], GRID[2], 0.088195),
    ("tt", "hold_rising",  "rise", GRID[3], GRID[3], -0.256784),
    ("ss", "setup_rising", "fall", GRID[0], GRID[3], -0.212343),
    ("ss", "hold_rising",  "rise", GRID[2], GRID[0], -0.397053),
])
def test_grid_point_is_the_table_entry(corner, timing_type, edge, constrained, related, entry):
    assert kit_value(corner, timing_type, edge, constrained, related) == entry


def between(x, low, high, at_low, at_high):
    return at_low + (x - low) / (high - low) * (at_high - at_low)


def test_tt_setup_fall_between_grid_points():
    # rows 1 and 2, columns 1 and 2 of the tt setup_rising fall_constraint
    row_1 = between(0.03, 0.0186, 0.51636, 0.114924, -0.0122326)
    row_2 = between(0.03, 0.0186, 0.51636, 0.294261, 0.170613)
    expected = between(0.05, 0.0186, 0.51636, row_1, row_2)
    assert kit_value("tt", "setup_rising", "fall", 0.05, 0.03) == pytest.approx(expected, abs=1e-12)
    assert expected * 1e3 == pytest.approx(123.330, abs=0.001)


def test_ss_hold_rise_between_grid_points():
    # rows 2 and 3, columns 3 and 4 of the ss hold_rising rise_constraint
    row_2 = between(2.0, 1.263, 2.5074, -0.138021, -0.0763743)
    row_3 = between(2.0, 1.263, 2.5074, -0.275233, -0.213405)
    expected = between(0.8, 0.51636, 1.263, row_2, row_3)
    assert kit_value("ss", "hold_rising", "rise", 0.8, 2.0) == pytest.approx(expected, abs=1e-12)


def test_dfrbp_setup_is_longer_at_ss_than_at_tt():
    assert kit_value("ss", "setup_rising", "fall", 0.05, 0.03) > \
        kit_value("tt", "setup_rising", "fall", 0.05, 0.03) > 0


# ---- made-up Liberty ------------------------------------------------------

def test_flop_grid_points_use_the_template_and_own_indices():
    assert flop_value("setup_rising", "rise", 0.2, 0.3) == 0.13
    assert flop_value("hold_rising", "rise", 0.4, 0.1) == -0.06
    # 0.3 is a point of the fall table's own index_1 but not of the template's
    assert flop_value("setup_rising", "fall", 0.3, 0.1) == 0.2


@pytest.mark.parametrize("constrained, related, expected", [
    (0.09, 0.2, 0.075 - 0.1 * (0.165 - 0.075)),      # below index_1
    (0.41, 0.2, 0.165 + 1.05 * (0.275 - 0.165)),     # above index_1
    (0.3, 0.09, 0.25 - 0.05 * (0.19 - 0.25)),        # below index_2
    (0.3, 0.31, 0.25 + 1.05 * (0.19 - 0.25)),        # above index_2
])
def test_just_past_each_end_extrapolates_from_the_two_nearest_points(constrained, related,
                                                                     expected):
    assert flop_value("setup_rising", "rise", constrained, related) == \
        pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, 0, 0.0, -1, "0.05", None,
                                   True])
@pytest.mark.parametrize("side", ["constrained", "related"])
def test_transition_that_is_not_above_zero_fails(side, value):
    slews = {"constrained": 0.2, "related": 0.2, side: value}
    with pytest.raises(kitlib.KitLibError, match="must be a finite number above 0 ns"):
        flop_value("setup_rising", "rise", slews["constrained"], slews["related"])


@pytest.mark.parametrize("case, message", [
    ("kitlib_swapped_variables.lib", "template CONSTRAINT_3x2 has variables "
                                     "related_pin_transition, constrained_pin_transition"),
    ("kitlib_missing_row.lib", "rows of 2 \\+ 2 numbers; 3 rows of 2 are expected"),
    ("kitlib_short_row.lib", "rows of 2 \\+ 1 \\+ 2 numbers; 3 rows of 2 are expected"),
    ("kitlib_text_value.lib", "holds '0.13x', which is not a number"),
    ("kitlib_unclosed_brace.lib", "unbalanced brace: library \\(kitlib_cases\\) opened at .* "
                                  "line 2 is not closed"),
    ("kitlib_extra_brace.lib", "unbalanced brace: .* line 41 closes no group"),
    ("kitlib_ps_unit.lib", "has time_unit 1ps; 1ns is expected"),
    ("kitlib_two_setup_arcs.lib", "flop_1 pin D setup_rising to CLK is given twice in"),
    ("kitlib_none.lib", "kitlib_none.lib not found"),
])
def test_garbled_or_missing_file_fails(case, message):
    with pytest.raises(kitlib.KitLibError, match=message):
        flop_value("setup_rising", "rise", 0.2, 0.2, path=CASES / case)


@pytest.mark.parametrize("names, message", [
    ({"cell": "flop_2"}, "cell flop_2 is not in"),
    ({"pin": "Q"}, "pin Q of flop_1 is not in"),
    ({"timing_type": "recovery_rising"},
     "flop_1 pin D recovery_rising to CLK is not in .* "
     "\\(arcs of D: hold_rising to CLK, setup_rising to CLK\\)"),
    ({"related_pin": "RESET_B"}, "flop_1 pin D setup_rising to RESET_B is not in"),
    ({"timing_type": "hold_rising", "edge": "fall"}, "has 0 fall_constraint tables"),
    ({"edge": "both"}, "edge must be rise or fall, not 'both'"),
])
def test_missing_cell_pin_arc_or_table_fails(names, message):
    query = {"timing_type": "setup_rising", "edge": "rise", "constrained": 0.2, "related": 0.2,
             **names}
    with pytest.raises(kitlib.KitLibError, match=message):
        flop_value(**query)


@pytest.mark.parametrize("text", ["nan", "inf", "1_0", "", "0x1", "1.0 2.0"])
def test_number_that_float_would_take_is_refused(text):
    with pytest.raises(kitlib.KitLibError, match="which is not a number"):
        kitlib.numbers(f"0.1, {text}", "values")


@pytest.mark.parametrize("text, message", [
    ('library (x) {\n  /* never closed\n}\n', "line 2: comment is not closed"),
    ('library (x) {\n  a : "never closed;\n}\n', "line 2: string is not closed"),
    ('library (x) {\n  a : 1\n}\n', "line 3: ';' expected, found '}'"),
])
def test_unclosed_comment_string_or_attribute_fails(text, message):
    with pytest.raises(kitlib.KitLibError, match=message):
        kitlib.parse(text, "made_up.lib")


# ---- command line ---------------------------------------------------------

def run(capsys, *argv):
    code = kitlib.main(list(argv))
    out, err = capsys.readouterr()
    return code, out, err


def test_command_prints_the_time_in_ps(capsys):
    code, out, err = run(capsys, "--corner", "tt", "--timing", "setup_rising", "--edge", "fall",
                         "--constrained", "0.05", "--related", "0.03")
    assert (code, err) == (0, "")
    assert out == "sg13g2_dfrbp_1 D setup_rising fall_constraint at tt: 123.330 ps\n"


def test_help_runs(capsys):
    with pytest.raises(SystemExit) as ended:
        kitlib.main(["--help"])
    assert ended.value.code == 0
    assert "--constrained NS" in capsys.readouterr().out


@pytest.mark.parametrize("argv, message", [
    (["--corner", "nokit"], "error: no corner 'nokit' in the kit Liberty (corners: tt, ss)\n"),
    (["--corner", "tt", "--constrained", "nan"],
     "error: transition of D must be a finite number above 0 ns, not nan\n"),
    (["--corner", "tt", "--timing", "setup_falling"],
     "error: sg13g2_dfrbp_1 pin D setup_falling to CLK is not in "),
])
def test_wrong_input_exits_with_the_message(capsys, argv, message):
    query = ["--corner", "tt", "--timing", "setup_rising", "--edge", "fall", "--constrained",
             "0.05", "--related", "0.03"]
    code, out, err = run(capsys, *query, *argv)
    assert (code, out) == (2, "")
    assert err.startswith(message)


def test_module_run_fails_without_traceback():
    result = subprocess.run([sys.executable, "-m", "edge_predict_sizer.kitlib", "--corner", "ff",
                             "--timing", "hold_rising", "--edge", "rise", "--constrained", "0.05",
                             "--related", "0.03"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert result.stderr == "error: no corner 'ff' in the kit Liberty (corners: tt, ss)\n"
