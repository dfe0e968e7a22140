# ---------------------------------------------------------------------------
# test_flowrun.py : block flow runner, its step lines and failures
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from edge_predict_sizer import flowrun

REPO  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

CLEAN_LINES = ["block flow: floorplan done, core 60.48 x 60.48 um",
               "block flow: placed 120 instances, 350 fillers",
               "block flow: routed, 0 violations",
               "block flow: extracted 161 nets"]


def run_case(name, log, capsys):
    status = flowrun.main(["--log", str(log), "--", "sh", str(CASES / f"flowrun_{name}.sh")])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err.splitlines()


# ---- whole runs -----------------------------------------------------------

def test_clean_flow_passes(tmp_path, capsys):
    log = tmp_path / "block" / "flow.log"
    status, out, err = run_case("clean", log, capsys)
    assert status == 0
    assert out == CLEAN_LINES
    assert err == []
    text = log.read_text()
    assert "OpenROAD v2.0\n" in text and "[WARNING DRT-0120] Large net CLK1" in text
    assert all(f"{line}\n" in text for line in CLEAN_LINES)


def test_missing_route_line_fails(tmp_path, capsys):
    log = tmp_path / "flow.log"
    status, out, err = run_case("no_route", log, capsys)
    assert status == 1
    echoed = [CLEAN_LINES[0], CLEAN_LINES[1], CLEAN_LINES[3]]
    assert out == echoed + log.read_text().splitlines()
    assert err == [f"error: the block flow did not report routing; see {log}"]


def test_failing_flow_shows_log_tail(tmp_path, capsys):
    log = tmp_path / "flow.log"
    status, out, err = run_case("route_error", log, capsys)
    assert status == 1
    tail = log.read_text().splitlines()[-20:]
    assert tail[-1].startswith("error: detailed route left 3 violations")
    assert out == [CLEAN_LINES[0], CLEAN_LINES[1], "block flow: routed, 3 violations", *tail]
    assert err == [f"error: the block flow failed with status 1; see {log}"]


def test_exit_after_every_step_fails(tmp_path, capsys):
    log = tmp_path / "flow.log"
    status, out, err = run_case("late_exit", log, capsys)
    assert status == 1
    assert out == CLEAN_LINES + log.read_text().splitlines()
    assert out[-1] == "[ERROR ORD-0033] cannot write opl_chains.spef"
    assert err == [f"error: the block flow failed with status 2; see {log}"]


def test_killed_flow_fails(tmp_path, capsys):
    script = tmp_path / "flow.sh"
    script.write_text(f'echo "{CLEAN_LINES[0]}"\nkill -KILL $$\n')
    log = tmp_path / "flow.log"
    assert flowrun.main(["--log", str(log), "--", "sh", str(script)]) == 1
    assert capsys.readouterr().err == f"error: the block flow was stopped by signal 9; see {log}\n"


def test_garbled_step_line_fails(tmp_path, capsys):
    log = tmp_path / "flow.log"
    status, out, err = run_case("garbled", log, capsys)
    assert status == 1
    assert out[:4] == [CLEAN_LINES[0], CLEAN_LINES[1], "block flow: routed, many violations",
                       CLEAN_LINES[3]]
    assert err == [f"error: the block flow printed 'block flow: routed, many violations', "
                   f"which cannot be read; see {log}"]


def test_missing_command_fails(tmp_path, capsys):
    log = tmp_path / "flow.log"
    status = flowrun.main(["--log", str(log), "--", str(tmp_path / "no_such_flow")])
    assert status == 1
    assert re.fullmatch(r"error: cannot run .*no_such_flow: .+; see .*flow\.log\n",
                        capsys.readouterr().err)


def test_lines_echoed_as_they_arrive(tmp_path):
    gate = tmp_path / "gate"
    script = tmp_path / "flow.sh"
    script.write_text(f'echo "{CLEAN_LINES[0]}"\n'
                      f'while [ ! -e "{gate}" ]; do sleep 0.05; done\n' +
                      "".join(f'echo "{line}"\n' for line in CLEAN_LINES[1:]))

    # The gate opens by itself after a while, so a runner that holds its
    # output until the end fails the test instead of hanging it.
    opener = threading.Timer(10, gate.touch)
    opener.start()
    try:
        with subprocess.Popen([sys.executable, "-m", "edge_predict_sizer.flowrun",
                               "--log", str(tmp_path / "flow.log"), "--", "sh", str(script)],
                              cwd=REPO, stdout=subprocess.PIPE, text=True) as process:
            first = process.stdout.readline()
            early = not gate.exists()
            gate.touch()
            rest = process.stdout.read()
    finally:
        opener.cancel()
    assert process.returncode == 0
    assert first == f"{CLEAN_LINES[0]}\n" and early
    assert rest.splitlines() == CLEAN_LINES[1:]


# ---- step lines -----------------------------------------------------------

def test_steps_read():
    figures = [flowrun.read_step(line) for line in CLEAN_LINES]
    assert figures == [("floorplan", ("60.48", "60.48")), ("placement", ("120", "350")),
                       ("routing", ("0",)), ("extraction", ("161",))]


@pytest.mark.parametrize("lines, message", [
    (CLEAN_LINES[:3],                                  "did not report extraction$"),
    ([],                     "did not report floorplan, placement, routing, extraction$"),
    ([*CLEAN_LINES[:2], *CLEAN_LINES[1:]],             "reported its placement step twice"),
    ([CLEAN_LINES[1], CLEAN_LINES[0], *CLEAN_LINES[2:]], "steps out of order"),
    ([*CLEAN_LINES[:2], "block flow: routed, 2 violations", CLEAN_LINES[3]],
                                                       "left 2 route violations"),
    ([*CLEAN_LINES, "block flow: placed 120 instances"], "cannot be read"),
    ([*CLEAN_LINES, "block flow:"],                    "cannot be read"),
])
def test_bad_step_lines(lines, message):
    with pytest.raises(flowrun.FlowError, match=message):
        flowrun.check_steps(lines)


def test_flow_script_reports_every_step():
    text = (REPO / "block" / "flow.tcl").read_text()
    reports = re.findall(r'^\s*report_step "([^"]*)"', text, flags=re.MULTILINE)
    lines = [flowrun.PREFIX + " " + re.sub(r"\$\w+", "1", report) for report in reports]
    assert [flowrun.read_step(line)[0] for line in lines] == list(flowrun.STEPS)
