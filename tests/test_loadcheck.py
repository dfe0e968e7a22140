# ---------------------------------------------------------------------------
# test_loadcheck.py : phase load table against the generator's sizing
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from edge_predict_sizer import circuit, loadcheck, phasegen, phaseload
from edge_predict_sizer.loadcheck import LoadCheckError

CASES = Path(__file__).parent / "cases"
SIZES = CASES / "loadcheck_sizes.toml"
SIZED = CASES / "loadcheck_sized.md"
LOADS = {"CLK1": 60.0, "CLK2": 60.0, "CLK3": 60.0, "CLK4": 60.0, "CLK5": 60.0, "CLK6": 62.0}


def variant(tmp_path, old, new, source=SIZED):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def check(table, sizes=SIZES):
    """Verdict of a case table against a sizes file, as main reaches it."""
    params = loadcheck.sizing(sizes)
    rows = loadcheck.read_table(table)
    loadcheck.check_pin_cap(rows, params.pin_cap_ff, table)
    return loadcheck.compare({phase: row.load_ff for phase, row in rows.items()},
                             dict(zip(phasegen.OUTPUTS, params.loads_ff)))


def run(capsys, *argv):
    code = loadcheck.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err.splitlines()


# ---- passing tables -------------------------------------------------------

def test_case_sizes():
    assert loadcheck.sizing(SIZES).loads_ff == tuple(LOADS.values())


def test_sized_table_passes():
    verdict = check(SIZED)
    assert verdict.passed
    assert [result.difference for result in verdict.results] == [0.0] * 6


def test_just_inside_passes():
    # CLK2 65.99 and CLK5 54.01 against 60.0, 0.01 fF inside either way
    verdict = check(CASES / "loadcheck_inside.md")
    assert verdict.passed
    differences = {result.phase: result.difference for result in verdict.results}
    assert differences["CLK2"] == pytest.approx(5.99 / 60)
    assert differences["CLK5"] == pytest.approx(-5.99 / 60)


def test_exactly_ten_percent_passes():
    # CLK6 is 68.2 against 62.0, where float division gives 0.10000000000000005
    assert (68.2 - 62.0) / 62.0 > 0.10
    verdict = check(CASES / "loadcheck_boundary.md")
    assert verdict.passed
    assert verdict.worst.phase == "CLK6"
    assert loadcheck.compare({"CLK6": 55.8}, {"CLK6": 62.0}).passed


def test_hand_check():
    # CLK1 of doc/phase_loads.md: 16 * 3.05 + 11.12 = 48.80 + 11.12 = 59.92 fF sized,
    #   59.92 fF in the table, (59.92 - 59.92) / 59.92 = 0.0%
    # CLK2: 66.0 against 60.0, (66.0 - 60.0) / 60.0 = +10.0%, on the limit, so it passes
    # CLK3: 51.0 against 60.0, (51.0 - 60.0) / 60.0 = -15.0%, so it fails lower
    sizing = round(16 * 3.05 + 11.12, 4)
    verdict = loadcheck.compare({"CLK1": 59.92, "CLK2": 66.0, "CLK3": 51.0},
                                {"CLK1": sizing, "CLK2": 60.0, "CLK3": 60.0})
    assert [round(result.difference, 6) for result in verdict.results] == [0.0, 0.10, -0.15]
    assert [result.phase for result in verdict.failing] == ["CLK3"]


# ---- failing tables -------------------------------------------------------

def test_just_past_fails_naming_phase_and_sense(capsys):
    # CLK2 66.01 and CLK5 53.99 against 60.0, 0.01 fF past either way
    verdict = check(CASES / "loadcheck_past.md")
    assert [result.phase for result in verdict.failing] == ["CLK2", "CLK5"]

    code, out, err = run(capsys, CASES / "loadcheck_past.md", "--sizes", SIZES)
    assert code == 1 and not err
    assert out[-1].startswith("fail: ")
    assert "CLK2 (10.02% higher) and CLK5 (10.02% lower)" in out[-1]


@pytest.mark.parametrize("loads, worst", [
    ({"CLK1": 67.2, "CLK4": 51.0}, "CLK4"),         # +12% then -15%
    ({"CLK4": 51.0, "CLK1": 67.2}, "CLK4"),
    ({"CLK1": 51.0, "CLK4": 67.2}, "CLK1"),         # -15% then +12%
    ({"CLK4": 67.2, "CLK1": 51.0}, "CLK1"),
    ({"CLK1": 61.2, "CLK4": 64.8}, "CLK4"),         # +2% then +8%, both pass
    ({"CLK4": 64.8, "CLK1": 61.2}, "CLK4"),
])
def test_worst_of_two(loads, worst):
    verdict = loadcheck.compare(loads, {phase: 60.0 for phase in loads})
    assert verdict.worst.phase == worst
    assert verdict.passed == all(abs(load - 60.0) <= 6.0 for load in loads.values())


@pytest.mark.parametrize("table, sizing, message", [
    (60.0, float("nan"), "sizing load of CLK1 is nan"),
    (60.0, float("inf"), "sizing load of CLK1 is inf"),
    (60.0, 0.0,          "sizing load of CLK1 is 0"),
    (float("nan"), 60.0, "table load of CLK1 is nan"),
])
def test_loads_that_cannot_be_compared(table, sizing, message):
    with pytest.raises(LoadCheckError, match=message):
        loadcheck.compare({"CLK1": table}, {"CLK1": sizing})


def test_sizing_phase_missing_from_table():
    with pytest.raises(LoadCheckError, match="no table load for CLK2"):
        loadcheck.compare({"CLK1": 60.0}, {"CLK1": 60.0, "CLK2": 60.0})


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


def test_pin_cap_mismatch(tmp_path, capsys):
    sizes = variant(tmp_path, "pin_cap_ff       = 3.05", "pin_cap_ff       = 3.10", SIZES)
    code, out, err = run(capsys, SIZED, "--sizes", sizes)
    assert code == 2 and not out
    assert err == [f"error: {SIZED} line 7: CLK1 has 48.80 fF on 16 CLK pins, not 49.60 fF "
                   f"at the 3.1 fF of the sizes file, so the table was made at another pin "
                   f"capacitance"]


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
        assert not err and len(out) == 8


def test_report_lines(capsys):
    code, out, _ = run(capsys, CASES / "loadcheck_inside.md", "--sizes", SIZES)
    assert code == 0
    assert out[0].split() == ["phase", "table", "(fF)", "sized", "(fF)", "difference"]
    assert out[2].split() == ["CLK2", "65.99", "60.00", "+9.98%"]
    assert out[5].split() == ["CLK5", "54.01", "60.00", "-9.98%"]
    assert out[-1].startswith("pass: ")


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
    sizes = variant(tmp_path, "[16, 16,", "[0, 16,", SIZES)
    sizes.write_text(sizes.read_text().replace("[11.2, 11.2,", "[0.0, 11.2,"))
    code, out, err = run(capsys, SIZED, "--sizes", sizes)
    assert code == 2 and not out
    assert err == ["error: the sizing load of CLK1 is 0 fF, so no difference can be taken "
                   "against it"]


def test_default_table_is_load_source(tmp_path, monkeypatch, capsys):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "phase_loads.md").write_text(
        (CASES / "loadcheck_past.md").read_text())
    monkeypatch.setattr(loadcheck, "ROOT", tmp_path)
    monkeypatch.chdir(tmp_path)
    code, out, _ = run(capsys, "--sizes", SIZES)
    assert code == 1
    assert "in doc/phase_loads.md differs" in out[-1]


def test_bad_option():
    with pytest.raises(SystemExit) as stop:
        loadcheck.main(["--limit", "0.2"])
    assert stop.value.code == 2


# ---- committed files ------------------------------------------------------

def test_committed_table_against_committed_sizes(capsys):
    # cells/sizes.toml is sized for doc/phase_loads.md, so the two agree
    code, out, err = run(capsys, "--sizes", circuit.SIZES_FILE)
    assert not err
    assert code == 0, "\n".join(out)
