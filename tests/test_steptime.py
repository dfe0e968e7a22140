# ---------------------------------------------------------------------------
# test_steptime.py : step timing and the CPU budget
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import steptime  # noqa: E402

BUSY = """
import time
start = time.process_time()
while time.process_time() - start < 0.6:
    pass
print(time.process_time())
"""


def write_log(path, rows):
    path.write_text("".join(f"{s}\t{w}\t{c}\t0\n" for s, w, c in rows))
    return path


def table_rows(text):
    """(name, wall, CPU) of each row of a report, the total row last."""
    rows = []
    for line in text.splitlines()[1:-1]:
        name, wall, cpu = line.split()
        rows.append((name, float(wall), float(cpu)))
    return rows


# ---- measurement ----------------------------------------------------------

def test_cpu_time_of_a_busy_child(tmp_path, capfd):
    log = tmp_path / "steps.tsv"
    assert steptime.run_step("busy", [sys.executable, "-c", BUSY], log) == 0
    child_cpu = float(capfd.readouterr().out.splitlines()[0])
    (step, wall, cpu, code), = steptime.read_log(log)
    assert step == "busy" and code == 0
    assert abs(cpu - child_cpu) < 0.25
    assert 0.5 <= cpu <= 1.0
    assert wall >= 0.5


def test_idle_child_costs_no_cpu(tmp_path):
    log = tmp_path / "steps.tsv"
    steptime.run_step("idle", [sys.executable, "-c", "import time; time.sleep(0.6)"], log)
    (_, wall, cpu, _), = steptime.read_log(log)
    assert wall >= 0.6 and cpu < 0.3


def test_exit_code_is_kept(tmp_path):
    log = tmp_path / "steps.tsv"
    assert steptime.run_step("bad", [sys.executable, "-c", "raise SystemExit(3)"], log) == 3
    assert steptime.read_log(log)[0][3] == 3


# ---- fresh log per run -----------------------------------------------------

def test_start_empties_a_log(tmp_path):
    log = write_log(tmp_path / "steps.tsv", [("views", 10, 20), ("signoff", 30, 40)])
    assert steptime.main(["--start", str(log)]) == 0
    assert log.read_text() == ""
    steptime.run_step("views", [sys.executable, "-c", "pass"], log)
    assert [row[0] for row in steptime.read_log(log)] == ["views"]


def test_start_makes_the_default_log(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert steptime.main(["--start"]) == 0
    assert (tmp_path / "build" / "steptimes.tsv").read_text() == ""


def test_report_needs_a_budget(tmp_path):
    log = write_log(tmp_path / "steps.tsv", [("views", 10, 20)])
    with pytest.raises(SystemExit) as stop:
        steptime.main(["--report", str(log)])
    assert stop.value.code == 2


@pytest.mark.parametrize("budget", ["nan", "inf", "-inf", "0", "-5", "960.1"])
def test_budget_past_its_range_refused(tmp_path, capsys, budget):
    log = write_log(tmp_path / "steps.tsv", [("views", 10, 20)])
    with pytest.raises(SystemExit) as stop:
        steptime.main(["--report", str(log), f"--budget-minutes={budget}"])
    assert stop.value.code == 2
    assert "--budget-minutes must lie above 0 and at most 960" in capsys.readouterr().err


def test_budget_at_its_range_is_read(tmp_path):
    log = write_log(tmp_path / "steps.tsv", [("views", 10, 20)])
    assert steptime.main(["--report", str(log), "--budget-minutes", "960"]) == 0


# ---- budget ---------------------------------------------------------------

@pytest.mark.parametrize("cpu, within", [(6600.0, True), (6600.1, False)])
def test_budget_limit(tmp_path, cpu, within):
    log = write_log(tmp_path / "steps.tsv", [("views", 10, cpu - 100), ("signoff", 20, 100)])
    text, ok = steptime.report(steptime.read_log(log), 110)
    assert ok is within
    assert ("within" if within else "over") in text.splitlines()[-1]


def test_each_row_and_the_total(tmp_path):
    steps = [("install", 61.5, 30.0), ("views", 2.5, 90.0), ("signoff", 70.2, 178.3)]
    log = write_log(tmp_path / "steps.tsv", steps)
    text, _ = steptime.report(steptime.read_log(log), 110)
    rows = table_rows(text)
    assert rows[:-1] == steps
    assert rows[-1] == ("total", 134.2, 298.3)


def test_main_exit_codes(tmp_path):
    log = write_log(tmp_path / "steps.tsv", [("signoff", 10, 7000)])
    assert steptime.main(["--report", str(log), "--budget-minutes", "110"]) == 1
    assert steptime.main(["--report", str(log), "--budget-minutes", "120"]) == 0


# ---- bad logs -------------------------------------------------------------

def test_missing_log(tmp_path):
    with pytest.raises(steptime.StepLogError, match="not found"):
        steptime.read_log(tmp_path / "none.tsv")
    assert steptime.main(["--report", str(tmp_path / "none.tsv"), "--budget-minutes", "110"]) == 2


@pytest.mark.parametrize("line", ["views\t10\n", "views\tten\t5\t0\n", "views\t10\t-1\t0\n",
                                  "\t10\t5\t0\n", "views\t10\t5\t0\textra\n"])
def test_garbled_log(tmp_path, line):
    log = tmp_path / "steps.tsv"
    log.write_text(line)
    with pytest.raises(steptime.StepLogError, match="cannot read"):
        steptime.read_log(log)


def test_empty_log(tmp_path):
    log = tmp_path / "steps.tsv"
    log.write_text("")
    with pytest.raises(steptime.StepLogError, match="no step"):
        steptime.read_log(log)
