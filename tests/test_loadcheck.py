# ---------------------------------------------------------------------------
# test_loadcheck.py : phase load table against the generator's sizing
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from edge_predict_sizer import circuit, loadcheck, phasegen, phaseload, phasesens
from edge_predict_sizer.loadcheck import LoadCheckError

REPO        = Path(__file__).resolve().parent.parent
CASES       = Path(__file__).parent / "cases"
SIZES       = CASES / "loadcheck_sizes.toml"
SIZED       = CASES / "loadcheck_sized.md"
SENSITIVITY = CASES / "loadcheck_sensitivity.toml"
LOADS = {"CLK1": 60.0, "CLK2": 60.0, "CLK3": 60.0, "CLK4": 60.0, "CLK5": 60.0, "CLK6": 62.0}
PINS  = 48.80           # 16 pins of 3.05 fF


def variant(tmp_path, old, new, source=SIZED):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def check(table, sizes=SIZES, sensitivity=SENSITIVITY):
    """Verdict of a case table against a sizes file, as main reaches it."""
    params = loadcheck.sizing(sizes)
    rows = loadcheck.read_table(table)
    loadcheck.check_pin_cap(rows, params.pin_cap_ff, table)
    measured = loadcheck.sensitivity(sensitivity, params.loads_ff)
    return loadcheck.predict({phase: row.load_ff for phase, row in rows.items()},
                             dict(zip(phasegen.OUTPUTS, params.loads_ff)), measured,
                             loadcheck.load_bounds(rows))


def moved(**loads):
    """Verdict of the case sensitivity with some phase loads given, the rest at sizing."""
    measured = loadcheck.sensitivity(SENSITIVITY, tuple(LOADS.values()))
    return loadcheck.predict({**LOADS, **loads}, LOADS, measured)


def gaps(verdict):
    return {gap.name: gap for gap in verdict.gaps}


def write_loads(tmp_path, loads, spread=None, name="phase_loads.md"):
    """Phase load table written by phaseload, pins at PINS and spread {phase: (least,
    greatest)} of the pins."""
    rows = []
    for phase, load in loads.items():
        least, greatest = spread.get(phase, (PINS, PINS)) if spread is not None else (None, None)
        rows.append(phaseload.Row(phase, 16, load - PINS, PINS, load, 0, least, greatest))
    path = tmp_path / name
    path.write_text(phaseload.report_text(rows, "block.spef", phaseload.RUN, "clk_pins.toml"))
    return path


def run(capsys, *argv, sensitivity=SENSITIVITY):
    extra = ["--sensitivity", sensitivity] if sensitivity else []
    code = loadcheck.main([str(arg) for arg in (*argv, *extra)])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err.splitlines()


# ---- passing tables -------------------------------------------------------

def test_case_sizes():
    assert loadcheck.sizing(SIZES).loads_ff == tuple(LOADS.values())


def test_sized_table_passes():
    verdict = check(SIZED)
    assert verdict.passed
    assert [load.difference_ff for load in verdict.loads] == [0.0] * 6
    assert [gap.ratio for gap in verdict.gaps] == [1.0] * 5


def test_just_inside_passes():
    # gap12: (28.5 - 0.5 x (65.69 - 60)) / 28.5 = 25.655 / 28.5 = 0.90018
    # gap56: (28.5 + 0.5 x (67.69 - 62)) / 28.5 = 31.345 / 28.5 = 1.09982
    verdict = check(CASES / "loadcheck_inside.md")
    assert verdict.passed
    assert gaps(verdict)["gap12"].ratio == pytest.approx(25.655 / 28.5)
    assert gaps(verdict)["gap56"].ratio == pytest.approx(31.345 / 28.5)


def test_exactly_on_the_limits_passes():
    # 65.70 - 60.0 is 5.700000000000003, so gap12 comes out at 0.8999999999999999
    assert (28.5 - 0.5 * (65.70 - 60.0)) / 28.5 < 0.9
    verdict = check(CASES / "loadcheck_boundary.md")
    assert verdict.passed
    assert [gaps(verdict)[name].ratio for name in ("gap12", "gap56")] == \
        pytest.approx([0.9, 1.1])


@pytest.mark.parametrize("phase, load, gap, pair, coefficient, ratio, passes", [
    # CLK1 moves gap12 by -0.5 ps/fF: 28.5 -/+ 2.845 or 2.855 ps
    ("CLK1", 65.69, "gap12", "CLK1 to CLK2", -0.5, 25.655 / 28.5, True),   # raised, inside 0.9
    ("CLK1", 65.71, "gap12", "CLK1 to CLK2", -0.5, 25.645 / 28.5, False),  # raised, past 0.9
    ("CLK1", 54.31, "gap12", "CLK1 to CLK2", -0.5, 31.345 / 28.5, True),   # lowered, inside 1.1
    ("CLK1", 54.29, "gap12", "CLK1 to CLK2", -0.5, 31.355 / 28.5, False),  # lowered, past 1.1
    # CLK6 moves gap56 by +0.5 ps/fF from its 62 fF
    ("CLK6", 67.69, "gap56", "CLK5 to CLK6", 0.5, 31.345 / 28.5, True),
    ("CLK6", 67.71, "gap56", "CLK5 to CLK6", 0.5, 31.355 / 28.5, False),
    ("CLK6", 56.31, "gap56", "CLK5 to CLK6", 0.5, 25.655 / 28.5, True),
    ("CLK6", 56.29, "gap56", "CLK5 to CLK6", 0.5, 25.645 / 28.5, False),
])
def test_each_limit_from_both_sides(tmp_path, capsys, phase, load, gap, pair, coefficient,
                                    ratio, passes):
    table = write_loads(tmp_path, {**LOADS, phase: load})
    verdict = check(table)
    assert gaps(verdict)[gap].ratio == pytest.approx(ratio)
    assert verdict.passed == passes
    assert [failing.name for failing in verdict.failing] == ([] if passes else [gap])

    code, out, err = run(capsys, table, "--sizes", SIZES)
    assert (code, err) == (0 if passes else 1, [])
    difference = load - LOADS[phase]
    if not passes:
        assert out[-1] == (
            f"fail: {gap} ({pair}) is predicted at {ratio:.4f} of the 28.5 ps separation "
            f"from the loads of {table}, outside 0.9 to 1.1 (1.0000 at the sizing loads); "
            f"moved most by {phase} ({difference:+.2f} fF, {coefficient * difference:+.2f} ps)")


def test_hand_check():
    # CLK1 +4 fF: gap12 -0.5 x 4 = -2.0 ps, gap34 +0.25 x 4 = +1.0 ps, gap45 -1.0 ps
    # CLK3 -2 fF: gap23 +0.5 x -2 = -1.0 ps, gap34 -0.5 x -2 = +1.0 ps, gap56 -0.5 ps
    # gap12 26.5, gap23 27.5, gap34 30.5, gap45 27.5, gap56 28.0 ps, over 28.5 ps
    verdict = moved(CLK1=64.0, CLK3=58.0)
    assert [gap.predicted_ps for gap in verdict.gaps] == \
        pytest.approx([26.5, 27.5, 30.5, 27.5, 28.0])
    assert verdict.passed
    assert verdict.worst.name == "gap12"            # 0.9298, 0.0298 from 0.9
    assert [(phase, ps) for phase, _, ps in gaps(verdict)["gap34"].moves[:2]] == \
        [("CLK1", 1.0), ("CLK3", 1.0)]


def test_load_on_a_chain_moves_its_later_phase():
    # CLK1's chain drives CLK4 one buffer later, so the matrix is not symmetric and a
    # transposed one would leave gap34 in place
    verdict = moved(CLK1=62.0)
    assert gaps(verdict)["gap34"].predicted_ps == pytest.approx(28.5 + 0.25 * 2)
    assert gaps(verdict)["gap45"].predicted_ps == pytest.approx(28.5 - 0.25 * 2)


def test_committed_sensitivity_hand_check():
    # cells/phasegen_sensitivity.toml: CLK4's rise 0.4781 ps/fF on CLK4, CLK3's 0.0000, so
    # gap34 (CLK4 - CLK3) moves 2 x (0.4781 - 0.0) = 0.9562 ps for 2 fF more on CLK4,
    # from 215.65 - 185.86 = 29.79 ps to 30.7462 ps
    params, _ = phasegen.read_params(circuit.SIZES_FILE)
    measured = loadcheck.sensitivity(REPO / phasesens.TABLE, params.loads_ff)
    assert measured.rise_ps_per_ff[3][3] == 0.4781 and measured.rise_ps_per_ff[2][3] == 0.0
    assert measured.rise_ps[2:4] == (185.86, 215.65)
    sizing = dict(zip(phasegen.OUTPUTS, params.loads_ff))
    verdict = loadcheck.predict({**sizing, "CLK4": sizing["CLK4"] + 2.0}, sizing, measured)
    gap34 = gaps(verdict)["gap34"]
    assert gap34.predicted_ps - gap34.base_ps == pytest.approx(2 * 0.4781)
    assert gap34.predicted_ps == pytest.approx(30.7462)
    assert gap34.ratio == pytest.approx(30.7462 / 28.5)


# ---- failing tables -------------------------------------------------------

def test_just_past_fails_naming_gap_ratio_and_phases(capsys):
    # gap12 at 25.645 / 28.5 = 0.8998 and gap56 at 31.355 / 28.5 = 1.1002
    verdict = check(CASES / "loadcheck_past.md")
    assert [gap.name for gap in verdict.failing] == ["gap12", "gap56"]

    code, out, err = run(capsys, CASES / "loadcheck_past.md", "--sizes", SIZES)
    assert code == 1 and not err
    assert out[-2].startswith("fail: gap12 (CLK1 to CLK2) is predicted at 0.8998 of the "
                              "28.5 ps separation")
    assert out[-2].endswith("moved most by CLK1 (+5.71 fF, -2.85 ps)")
    assert out[-1].startswith("fail: gap56 (CLK5 to CLK6) is predicted at 1.1002")
    assert out[-1].endswith("moved most by CLK6 (+5.71 fF, +2.85 ps)")


@pytest.mark.parametrize("loads, worst", [
    # CLK1 +8: gap12 -4 ps (0.8596); CLK6 +4: gap56 +2 ps (1.0702)
    ({"CLK1": 68.0, "CLK6": 66.0}, "gap12"),
    ({"CLK6": 66.0, "CLK1": 68.0}, "gap12"),
    # CLK1 +4: gap12 -2 ps (0.9298); CLK6 +8: gap56 +4 ps (1.1404)
    ({"CLK1": 64.0, "CLK6": 70.0}, "gap56"),
    ({"CLK6": 70.0, "CLK1": 64.0}, "gap56"),
])
def test_worst_gap_of_two(loads, worst):
    measured = loadcheck.sensitivity(SENSITIVITY, tuple(LOADS.values()))
    ordered = {**loads, **{phase: load for phase, load in LOADS.items() if phase not in loads}}
    verdict = loadcheck.predict(ordered, dict(reversed(LOADS.items())), measured)
    assert verdict.worst.name == worst
    assert [gap.name for gap in verdict.failing] == [worst]


@pytest.mark.parametrize("loads, first, second", [
    # gap45: CLK2 +0.25 ps/fF, CLK4 -0.5 ps/fF
    ({"CLK2": 68.0, "CLK4": 58.0}, ("CLK2", 2.0), ("CLK4", 1.0)),
    ({"CLK4": 58.0, "CLK2": 68.0}, ("CLK2", 2.0), ("CLK4", 1.0)),
    ({"CLK2": 62.0, "CLK4": 54.0}, ("CLK4", 3.0), ("CLK2", 0.5)),
    ({"CLK4": 54.0, "CLK2": 62.0}, ("CLK4", 3.0), ("CLK2", 0.5)),
])
def test_phases_that_moved_a_gap_most(tmp_path, capsys, loads, first, second):
    # gap45 at 28.5 + 3.0 = 31.5 ps (1.1053) or 28.5 + 3.5 = 32.0 ps (1.1228)
    verdict = moved(**loads)
    gap45 = gaps(verdict)["gap45"]
    assert gap45.outside
    assert [(phase, ps) for phase, _, ps in gap45.moves[:2]] == [first, second]

    code, out, _ = run(capsys, write_loads(tmp_path, {**LOADS, **loads}), "--sizes", SIZES)
    line, = [line for line in out if line.startswith("fail: gap45")]
    names = [f"{phase} ({loads[phase] - LOADS[phase]:+.2f} fF, {ps:+.2f} ps)"
             for phase, ps in (first, second)]
    assert code == 1 and line.endswith(f"moved most by {names[0]} and {names[1]}")


@pytest.mark.parametrize("table, sizing, message", [
    (60.0, float("nan"), "sizing load of CLK1 is nan"),
    (60.0, float("inf"), "sizing load of CLK1 is inf"),
    (60.0, 0.0,          "sizing load of CLK1 is 0"),
    (float("nan"), 60.0, "table load of CLK1 is nan"),
    (-1.0, 60.0,         "table load of CLK1 is -1"),
])
def test_loads_that_cannot_be_compared(table, sizing, message):
    measured = loadcheck.sensitivity(SENSITIVITY, tuple(LOADS.values()))
    with pytest.raises(LoadCheckError, match=message):
        loadcheck.predict({**LOADS, "CLK1": table}, {**LOADS, "CLK1": sizing}, measured)


def test_sizing_phase_missing_from_table():
    measured = loadcheck.sensitivity(SENSITIVITY, tuple(LOADS.values()))
    loads = {phase: load for phase, load in LOADS.items() if phase != "CLK2"}
    with pytest.raises(LoadCheckError, match="no table load for CLK2"):
        loadcheck.predict(loads, LOADS, measured)


# ---- table errors ---------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("loadcheck_missing_phase.md", "line 11: the table has no row for CLK4"),
    ("loadcheck_text_cell.md",     "line 9: wire \\(fF\\) of CLK3 is 'open'"),
    ("loadcheck_short_row.md",     "line 8: the row holds 4 cells"),
    ("loadcheck_nan.md",           "line 11: load \\(fF\\) of CLK5 is 'nan'"),
])
def test_case_table_errors(name, message):
    with pytest.raises(LoadCheckError, match=f"{name} {message}"):
        loadcheck.read_table(CASES / name)


ROW  = "| CLK3  |       16 |     11.20 |     48.80 |     60.00 |"
RULE = "|-------|---------:|----------:|----------:|----------:|"


@pytest.mark.parametrize("old, new, message", [
    (ROW, ROW.replace("60.00", "  inf"),    "line 9: load \\(fF\\) of CLK3 is 'inf'"),
    (ROW, ROW.replace(" 11.20", "-11.20"),  "line 9: wire \\(fF\\) of CLK3 is '-11.20'"),
    (ROW, ROW.replace(" 16 ", "16.5"),      "line 9: CLK pins of CLK3 is '16.5'"),
    (ROW, ROW.replace("CLK3", "CLK7"),      "line 9: unknown phase 'CLK7'"),
    (ROW, ROW.replace("CLK3", "CLK2"),      "line 9: a second row for CLK2 \\(the first is on "
                                            "line 8\\)"),
    (ROW, ROW + "  x |",                    "line 9: the row holds 6 cells"),
    (ROW, ROW[:-1],                         "line 9: a table line must begin and end"),
    (ROW, ROW.replace("60.00", "61.00"),    "line 9: the load of CLK3, 61.00 fF, is not its "
                                            "wire and pins"),
    (ROW, "\n" + ROW,                       "line 10: a second table"),
    ("| load (fF) |", "| load (fF) | note |", "line 5: the header is"),
    ("| phase |", "| net   |",               "line 5: the header is"),
    (RULE + "\n", "",                        "line 6: the header is not followed by a rule"),
])
def test_garbled_table(tmp_path, old, new, message):
    path = variant(tmp_path, old, new)
    with pytest.raises(LoadCheckError, match=f"loadcheck_sized.md {message}"):
        loadcheck.read_table(path)


def test_rounding_of_the_sum_is_allowed(tmp_path):
    # 11.21 + 48.80 = 60.01, off by one place, as three roundings can be
    path = variant(tmp_path, ROW, ROW.replace("11.20", "11.21"))
    assert loadcheck.read_table(path)["CLK3"].load_ff == 60.0


@pytest.mark.parametrize("text, line", [("", 1), ("\n  \n", 1),
                                        ("# Phase loads of the routed block\n", 1)])
def test_no_table(tmp_path, text, line):
    path = tmp_path / "loads.md"
    path.write_text(text)
    with pytest.raises(LoadCheckError, match=f"loads.md line {line}: "):
        loadcheck.read_table(path)


def test_missing_header(tmp_path):
    text = SIZED.read_text().splitlines(keepends=True)
    path = tmp_path / "loads.md"
    path.write_text("".join(line for line in text if not line.startswith("| phase")))
    with pytest.raises(LoadCheckError, match="loads.md line 5: the header is '|-------|"):
        loadcheck.read_table(path)


def test_missing_table_file(tmp_path):
    with pytest.raises(LoadCheckError, match="none.md not found"):
        loadcheck.read_table(tmp_path / "none.md")


def test_phaseload_report_reads_back(tmp_path):
    rows = [phaseload.Row(phase, 16, 9.87 + k, 48.8, 58.67 + k)
            for k, phase in enumerate(phasegen.OUTPUTS)]
    path = tmp_path / "phase_loads.md"
    path.write_text(phaseload.report_text(rows, "block.spef", phaseload.RUN))
    read = loadcheck.read_table(path)
    assert list(read) == list(phasegen.OUTPUTS)
    for row in rows:
        assert read[row.phase][:5] == pytest.approx(row[:5], abs=0.005)
        assert read[row.phase].least_ff is None and read[row.phase].greatest_ff is None


def test_phaseload_spread_report_reads_back(tmp_path):
    rows = [phaseload.Row(phase, 16, 9.87 + k, 48.8, 58.67 + k, 0, 46.123 - k, 51.456 + k)
            for k, phase in enumerate(phasegen.OUTPUTS)]
    path = tmp_path / "phase_loads.md"
    path.write_text(phaseload.report_text(rows, "block.spef", phaseload.RUN, "clk_pins.toml"))
    assert "| pins, least (fF) | pins, greatest (fF) |" in path.read_text()
    read = loadcheck.read_table(path)
    assert list(read) == list(phasegen.OUTPUTS)
    for row in rows:
        assert read[row.phase][:5] == pytest.approx(row[:5], abs=0.005)
        assert (read[row.phase].least_ff, read[row.phase].greatest_ff) == \
            pytest.approx((row.least_ff, row.greatest_ff), abs=0.005)


SPREAD_ROW = "| CLK3  |       16 |     11.20 |     48.80 |     60.00 |            46.00 |"


@pytest.mark.parametrize("old, new, message", [
    ("46.00", " open", "line 11: pins, least \\(fF\\) of CLK3 is 'open'"),
    ("46.00", "48.81", "line 11: the pins of CLK3, 48.80 fF, do not lie between their least "
                       "and greatest \\(48.81 to 51.60 fF\\)"),
    ("51.60 |", "48.79 |", "line 11: the pins of CLK3, 48.80 fF, do not lie between"),
    ("51.60 |", "      |", "line 11: pins, greatest \\(fF\\) of CLK3 is ''"),
])
def test_garbled_spread(tmp_path, old, new, message):
    path = write_loads(tmp_path, LOADS, {"CLK3": (46.0, 51.6)})
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith("| CLK3"))
    assert line.startswith(SPREAD_ROW) and old in line
    path.write_text(text.replace(line, line.replace(old, new)))
    with pytest.raises(LoadCheckError, match=f"phase_loads.md {message}"):
        loadcheck.read_table(path)


def test_spread_row_of_five_cells(tmp_path):
    path = write_loads(tmp_path, LOADS, {})
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith("| CLK3"))
    path.write_text(text.replace(line, line.rsplit("|", 3)[0] + "|"))
    with pytest.raises(LoadCheckError, match="line 11: the row holds 5 cells, not the 7"):
        loadcheck.read_table(path)


def test_pin_cap_mismatch(tmp_path, capsys):
    sizes = variant(tmp_path, "pin_cap_ff       = 3.05", "pin_cap_ff       = 3.10", SIZES)
    code, out, err = run(capsys, SIZED, "--sizes", sizes)
    assert code == 2 and not out
    assert err == [f"error: {SIZED} line 7: CLK1 has 48.80 fF on 16 CLK pins, not 49.60 fF "
                   f"at the 3.1 fF of the sizes file; the generator is sized for pins x "
                   f"pin_cap_ff, so pin_cap_ff must be the mean pin capacitance of the table"]


def test_pin_cap_of_a_spread_table(tmp_path, capsys):
    # the pins' mean over their states, 48.96 fF, is 3.06 fF a pin, not the 3.05 of the sizes
    path = write_loads(tmp_path, LOADS, {})
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith("| CLK2"))
    path.write_text(text.replace(line, "| CLK2  |       16 |     11.04 |     48.96 |     60.00 |"
                                       "            47.00 |               51.00 |"))
    code, out, err = run(capsys, path, "--sizes", SIZES)
    assert code == 2 and not out
    assert err == [f"error: {path} line 10: CLK2 has 48.96 fF on 16 CLK pins, not 48.80 fF at "
                   f"the 3.05 fF of the sizes file; the generator is sized for pins x "
                   f"pin_cap_ff, so pin_cap_ff must be the mean pin capacitance of the table"]


# ---- spread over the data states ------------------------------------------

def test_spread_leaving_the_rows_is_reported_not_failed(tmp_path, capsys):
    # CLK1 pins 42.80 to 54.80 fF, +-6 fF: gap12 28.5 -/+ 3.0 ps, 0.8947 to 1.1053;
    # gap34 and gap45 28.5 -/+ 1.5 ps, 0.9474 to 1.0526
    path = write_loads(tmp_path, LOADS, {"CLK1": (42.80, 54.80)})
    verdict = check(path)
    assert verdict.passed
    assert gaps(verdict)["gap12"].span == pytest.approx((25.5 / 28.5, 31.5 / 28.5))
    assert gaps(verdict)["gap34"].span == pytest.approx((27.0 / 28.5, 30.0 / 28.5))
    assert [gap.name for gap in verdict.spread_outside] == ["gap12"]

    code, out, err = run(capsys, path, "--sizes", SIZES)
    assert code == 0 and not err
    assert out[8].split()[-3:] == ["0.8947", "to", "1.1053"]
    assert out[-2] == ("note: the data-state spread alone moves gap12 (CLK1 to CLK2) past the "
                       "gap rows, to 0.8947 to 1.1053 of the 28.5 ps separation when each "
                       "phase's pins take either bound; this is not failed")
    assert out[-1].startswith("pass: ")


def test_spread_takes_each_phase_on_its_own():
    # CLK3 and CLK4 +-2 fF move gap34 by -0.5 and +0.5 ps/fF, so the bounds are
    # 28.5 -/+ (1.0 + 1.0) ps; both phases at their least together would leave it at 28.5
    measured = loadcheck.sensitivity(SENSITIVITY, tuple(LOADS.values()))
    bounds = {phase: (load, load) for phase, load in LOADS.items()}
    bounds.update(CLK3=(58.0, 62.0), CLK4=(58.0, 62.0))
    verdict = loadcheck.predict(LOADS, LOADS, measured, bounds)
    assert gaps(verdict)["gap34"].span == pytest.approx((26.5 / 28.5, 30.5 / 28.5))
    assert not verdict.spread_outside


def test_spread_within_the_rows_adds_no_note(tmp_path, capsys):
    path = write_loads(tmp_path, LOADS, {"CLK1": (46.80, 50.80)})
    code, out, _ = run(capsys, path, "--sizes", SIZES)
    assert code == 0
    assert not [line for line in out if line.startswith("note: ")]
    assert out[7].split()[-4:] == ["ratio", "over", "data", "states"]


def test_spread_of_a_failing_gap(tmp_path, capsys):
    # CLK1 at 65.71 fF fails gap12 as in loadcheck_past.md, and its spread is noted too
    path = write_loads(tmp_path, {**LOADS, "CLK1": 65.71}, {"CLK1": (47.80, 49.80)})
    code, out, _ = run(capsys, path, "--sizes", SIZES)
    assert code == 1
    assert out[-2].startswith("note: the data-state spread moves gap12 (CLK1 to CLK2) past")
    assert out[-1].startswith("fail: gap12 (CLK1 to CLK2) is predicted at 0.8998")


# ---- command line ---------------------------------------------------------

@pytest.mark.parametrize("name, code", [("loadcheck_sized.md", 0), ("loadcheck_inside.md", 0),
                                        ("loadcheck_boundary.md", 0), ("loadcheck_past.md", 1),
                                        ("loadcheck_missing_phase.md", 2),
                                        ("loadcheck_nan.md", 2), ("none.md", 2)])
def test_exit_codes(capsys, name, code):
    result, out, err = run(capsys, CASES / name, "--sizes", SIZES)
    assert result == code
    if code == 2:
        assert not out and len(err) == 1 and err[0].startswith(f"error: {CASES / name}")
    else:
        # phases and gaps, each under a header, then one pass line or a fail line a gap
        assert not err and len(out) == 13 + (1 if code == 0 else 2)


def test_report_lines(capsys):
    code, out, _ = run(capsys, CASES / "loadcheck_inside.md", "--sizes", SIZES)
    assert code == 0
    assert out[0].split() == ["phase", "table", "(fF)", "sized", "(fF)", "difference", "(fF)"]
    assert out[1].split() == ["CLK1", "65.69", "60.00", "+5.69"]
    assert out[6].split() == ["CLK6", "67.69", "62.00", "+5.69"]
    assert out[7].split() == ["gap", "base", "(ps)", "predicted", "(ps)", "ratio"]
    assert out[8].split() == ["gap12", "28.50", "25.66", "0.9002"]
    assert out[12].split() == ["gap56", "28.50", "31.34", "1.0998"]
    assert out[-1] == (f"pass: every gap predicted from the loads of "
                       f"{CASES / 'loadcheck_inside.md'} lies within 0.9 to 1.1 of the 28.5 ps "
                       f"separation (nearest a limit: gap12 at 0.9002)")


@pytest.mark.parametrize("old, new, message", [
    (None, None, "none.toml not found"),
    ('load_source      = "doc/phase_loads.md"\n', "", "load_source"),
    ("pins             = [16, 16, 16, 16, 16, 16]", "pins = [16, 16]", "pins holds 2 values"),
    ("[opl_phasegen]", "[opl_phasegen", "not valid TOML"),
    ("11.2, 11.2, 11.2, 11.2, 11.2, 13.2", "nan, 11.2, 11.2, 11.2, 11.2, 13.2", "nan"),
])
def test_sizes_errors(tmp_path, capsys, old, new, message):
    sizes = variant(tmp_path, old, new, SIZES) if old else tmp_path / "none.toml"
    code, out, err = run(capsys, SIZED, "--sizes", sizes)
    assert code == 2 and not out
    assert len(err) == 1 and err[0].startswith("error: ") and message in err[0]


def test_sizes_with_no_load(tmp_path, capsys):
    # the sensitivity was measured at 60 fF, so the sizes file is refused before any gap
    sizes = variant(tmp_path, "[16, 16,", "[0, 16,", SIZES)
    sizes.write_text(sizes.read_text().replace("[11.2, 11.2,", "[0.0, 11.2,"))
    code, out, err = run(capsys, SIZED, "--sizes", sizes)
    assert code == 2 and not out
    assert err == [f"error: {SENSITIVITY} was measured at other loads than the sizes file's: "
                   f"CLK1 (60 against 0 fF); run `python -m edge_predict_sizer.phasesens "
                   f"--write`"]


def test_default_table_is_load_source(tmp_path, monkeypatch, capsys):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "phase_loads.md").write_text(
        (CASES / "loadcheck_past.md").read_text())
    monkeypatch.setattr(loadcheck, "ROOT", tmp_path)
    monkeypatch.chdir(tmp_path)
    code, out, _ = run(capsys, "--sizes", SIZES)
    assert code == 1
    assert "from the loads of doc/phase_loads.md," in out[-1]


def test_default_sensitivity_is_beside_the_sizes(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells").mkdir()
    (tmp_path / phasesens.TABLE).write_text(SENSITIVITY.read_text())
    monkeypatch.setattr(loadcheck, "ROOT", tmp_path)
    monkeypatch.chdir(tmp_path)
    code, _, err = run(capsys, CASES / "loadcheck_past.md", "--sizes", SIZES, sensitivity=None)
    assert (code, err) == (1, [])
    (tmp_path / phasesens.TABLE).unlink()
    code, out, err = run(capsys, CASES / "loadcheck_past.md", "--sizes", SIZES,
                         sensitivity=None)
    assert (code, out) == (2, [])
    assert err == [f"error: {phasesens.TABLE} not found; run `python -m "
                   f"edge_predict_sizer.phasesens --write`"]


# ---- sensitivity table ----------------------------------------------------

def other_loads(tmp_path):
    """The case sensitivity as phasesens writes it, measured with CLK6 at 60 fF."""
    measured = phasesens.read_sensitivity(SENSITIVITY)
    loads = [60.0] * 6
    path = tmp_path / "sensitivity.toml"
    path.write_text(phasesens.table_text(measured.rise_ps_per_ff, measured.rise_ps, loads,
                                         measured.separation_ps, "case.spice"))
    return path


def test_sensitivity_at_other_loads(tmp_path, capsys):
    path = other_loads(tmp_path)
    code, out, err = run(capsys, SIZED, "--sizes", SIZES, sensitivity=path)
    assert (code, out) == (2, [])
    assert err == [f"error: {path} was measured at other loads than the sizes file's: CLK6 "
                   f"(60 against 62 fF); run `python -m edge_predict_sizer.phasesens --write`"]


LAST_ROW   = "0.2500,  0.0000,  0.0000,  0.5000]"
MATRIX_ROW = "[ 0.0000,  0.0000,  0.2500,  0.0000,  0.0000,  0.5000],\n"


@pytest.mark.parametrize("old, new, message", [
    (LAST_ROW, LAST_ROW.replace("0.2500", '"x"'), "every figure must be a finite number"),
    (LAST_ROW, LAST_ROW.replace("0.2500", "nan"), "every figure must be a finite number"),
    (LAST_ROW, LAST_ROW.replace(",  0.5000", ""), "rise_ps_per_ff 6 rows of 6"),
    (MATRIX_ROW, "", "rise_ps_per_ff 6 rows of 6"),
    ("[60, 60, 60, 60, 60, 62]", "[60, 60, 60, 60, 62]", "loads_ff must hold 6 loads"),
    ("164.00, 192.50]", "164.00]", "rise_ps must hold 6 finite numbers"),
    ("164.00, 192.50]", '164.00, "192.50"]', "rise_ps must hold 6 finite numbers"),
    ("164.00, 192.50]", "164.00, inf]", "rise_ps must hold 6 finite numbers"),
    ("rise_ps       =", "rise_ps_base  =", "rise_ps must hold 6 finite numbers"),
    ("separation_ps = 28.5\n", "", "lacks separation_ps"),
    ("separation_ps = 28.5", "separation_ps = 28.5 ps", "cannot be read"),
    ("tolerance     = 0.0157", "tolerance     = 0.0200", "tolerance 0.02 is not the 0.0157"),
])
def test_garbled_sensitivity(tmp_path, capsys, old, new, message):
    path = variant(tmp_path, old, new, SENSITIVITY)
    code, out, err = run(capsys, SIZED, "--sizes", SIZES, sensitivity=path)
    assert (code, out) == (2, [])
    assert len(err) == 1 and err[0].startswith(f"error: {path}") and message in err[0]


@pytest.mark.parametrize("make, message", [
    (lambda folder: folder / "none.toml", "none.toml not found; run `python -m "
                                          "edge_predict_sizer.phasesens --write`"),
    (lambda folder: folder, "cannot be read"),
    (lambda folder: folder / "binary.toml", "cannot be read"),
])
def test_unreadable_sensitivity(tmp_path, capsys, make, message):
    (tmp_path / "binary.toml").write_bytes(b"\xff\xfe\x00")
    code, out, err = run(capsys, SIZED, "--sizes", SIZES, sensitivity=make(tmp_path))
    assert (code, out) == (2, [])
    assert len(err) == 1 and err[0].startswith("error: ") and message in err[0]


def test_bad_option():
    with pytest.raises(SystemExit) as stop:
        loadcheck.main(["--limit", "0.2"])
    assert stop.value.code == 2


# ---- committed files ------------------------------------------------------

def test_committed_table_against_committed_sizes(capsys):
    # doc/phase_loads.md keeps every predicted gap within the rows of cells/sizes.toml
    code, out, err = run(capsys, "--sizes", circuit.SIZES_FILE, sensitivity=None)
    assert not err
    assert code == 0, "\n".join(out)
