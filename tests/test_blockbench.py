# ---------------------------------------------------------------------------
# test_blockbench.py : figures of the routed block's transistor-level run
# ---------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from edge_predict_sizer import blockbench, blockdeck, kitlib, phase
from edge_predict_sizer.blockbench import BenchError

REPO     = Path(__file__).resolve().parent.parent
VDD      = 1.2
TARGET   = 25.0         # ps, gap of the made-up phases
TIME_LINE = "Total analysis time (seconds) = 12.5"
STAGES   = 6
REF_CLK_LATE = 5e-12    # the reference generator's CLK after the block's


# ---- made-up plan and run -------------------------------------------------

def make_plan(launched):
    """Plan of one inv chain, an evaluation a launched value, Q one evaluation behind."""
    outputs = {f"inv_s{k}": f"inv_s{k}__y" for k in range(1, STAGES + 1)}
    evaluations = []
    for e, value in enumerate(launched):
        stages = [value ^ (k % 2) for k in range(1, STAGES + 1)]
        evaluations.append({
            "index": e, "reset": False, "launched": {"inv": value},
            "stages": {"inv": stages}, "q": {"inv": launched[e - 1] if e else 0},
            "high": [f"inv_s{k}" for k in range(1, STAGES + 1) if stages[k - 1]]})
    return {"generator": blockdeck.GENERATOR, "period_ns": 10.0, "level": 0.5,
            "slew": [0.2, 0.8],
            "generator_clk": "phasegen__clk",
            "phases": [f"phasegen__clk{k}" for k in range(1, STAGES + 1)],
            "reference": [f"ref_clk{k}" for k in range(1, STAGES + 1)],
            "reference_clk": "ref_clk",
            "outputs": outputs,
            "stages": {name: ["inv", k] for k, name in enumerate(outputs, 1)},
            "chains": {"inv": {"d": "inv_capture__d", "clk": "inv_capture__clk",
                               "q": "inv_capture__q", "launched": "inv_s1__a",
                               "clk1": "inv_s1__clk"}},
            "evaluations": evaluations}


def run_values(plan):
    """A value for every measure of the plan, in s and V."""
    values = {}
    for evaluation in plan["evaluations"]:
        e = evaluation["index"]
        tail = f"e{e:02d}"
        clk = (5 + 10 * e) * 1e-9
        edge = (10 + 10 * e) * 1e-9 + 150e-12
        settle = edge - 1e-9
        leave = edge + 250e-12
        values[f"clk_{tail}"] = clk
        values[f"refclk_{tail}"] = clk + REF_CLK_LATE
        for k in range(1, STAGES + 1):
            values[f"rise{k}_{tail}"] = clk + (100 + TARGET * (k - 1)) * 1e-12
            values[f"ref{k}_{tail}"] = clk + (102 + TARGET * (k - 1)) * 1e-12
        for output in evaluation["high"]:
            values[f"floor_{output}_{tail}"] = 1.15
        values.update({f"edge_inv_{tail}": edge, f"edgelo_inv_{tail}": edge - 20e-12,
                       f"edgehi_inv_{tail}": edge + 20e-12,
                       f"q_inv_{tail}": evaluation["q"]["inv"] * VDD})
        if e and plan["evaluations"][e - 1]["launched"]["inv"] != evaluation["launched"]["inv"]:
            fall = (10 * e) * 1e-9
            values.update({f"fall1_inv_{tail}": fall + 60e-12,
                           f"launch_inv_{tail}": fall + (200 + e) * 1e-12})
        if evaluation["stages"]["inv"][-1] == 0:
            values.update({f"settle_inv_{tail}": settle, f"settlehi_inv_{tail}": settle - 10e-12,
                           f"settlelo_inv_{tail}": settle + 10e-12,
                           f"leave_inv_{tail}": leave, f"leavelo_inv_{tail}": leave - 25e-12,
                           f"leavehi_inv_{tail}": leave + 25e-12})
    assert sorted(values) == sorted(blockbench.expected_names(plan))
    return values


def log_text(values, tail=TIME_LINE):
    lines = ["Circuit: opl_chains routed block at transistor level", "No. of Data Rows : 26512"]
    for name, value in values.items():
        at = f" at=  {value:e}" if name.startswith("floor_") else ""
        lines.append(f"{name:<20}=  {value:e}{at}")
    return "\n".join([*lines, tail, "ngspice-45 done", ""])


def swap(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


PLAN = make_plan([0, 1, 0])
TEXT = log_text(run_values(PLAN))
NAMES = blockbench.expected_names(PLAN)


# ---- measures -------------------------------------------------------------

def test_every_measure_is_read():
    assert blockbench.read_measures(TEXT, NAMES) == pytest.approx(run_values(PLAN))


FAILED = " meas tran edge_inv_e01 when v(inv_capture__clk)=0.5*vdd rise=1 from=14.0000n " \
         "to=24.0000n failed!"
ERROR = "Error: measure  edge_inv_e01  when(WHEN) : out of interval"


@pytest.mark.parametrize("lines", [[FAILED], [ERROR], [ERROR, FAILED]],
                         ids=["failed", "error", "both"])
def test_failed_measure_is_named(lines):
    text = re.sub(r"^edge_inv_e01 .*$", "\n".join(lines), TEXT, flags=re.M)
    with pytest.raises(BenchError, match="measures failed in ngspice, first edge_inv_e01"):
        blockbench.read_measures(text, NAMES)


# ngspice prints an Error line and a failed! line for one failed measure
def test_measure_failing_in_two_lines_counts_once():
    text = re.sub(r"^edge_inv_e01 .*$", f"{ERROR}\n{FAILED}", TEXT, flags=re.M)
    with pytest.raises(BenchError, match="^1 measures failed in ngspice, first edge_inv_e01"):
        blockbench.read_measures(text, NAMES)


# as ngspice 45 prints a measure on a node that the deck lacks
MISSING_NODE = ["Error: measure  floor_inv_s1_e00  min(TRIG) : no such vector as "
                "'v(inv_s1__y)'",
                " meas tran floor_inv_s1_e00 min v(inv_s1__y) from=5.0000n to=10.0000n failed!"]


def test_measure_on_a_missing_node_is_named_with_the_reason():
    text = re.sub(r"^floor_inv_s1_e00 .*$", "\n".join(MISSING_NODE), TEXT, flags=re.M)
    with pytest.raises(BenchError, match=r"first floor_inv_s1_e00 \(no such vector as "
                                         r"'v\(inv_s1__y\)'\)"):
        blockbench.read_measures(text, NAMES)


@pytest.mark.parametrize("old, new, message", [
    ("q_inv_e01           =  0.000000e+00\n", "", "1 measures missing from ngspice's "
                                                   "output, first q_inv_e01"),
    ("q_inv_e01           =  0.000000e+00", "q_inv_e01 = 1.2.3",
     "line 50: cannot read 'q_inv_e01 = 1.2.3' as measure q_inv_e01"),
    ("q_inv_e01           =  0.000000e+00", "q_inv_e01 = 0\nq_inv_e01 = 0",
     "line 51: measure q_inv_e01 is printed twice"),
    ("q_inv_e01           =  0.000000e+00", "q_inv_e01 = nan", "measure q_inv_e01 is nan"),
    ("q_inv_e01           =  0.000000e+00", "q_inv_e01 = inf", "measure q_inv_e01 is inf"),
    ("q_inv_e01           =  0.000000e+00", "q_inv_e01 = -inf", "measure q_inv_e01 is -inf"),
], ids=["missing", "garbled", "repeated", "nan", "inf", "minus-inf"])
def test_bad_measure_is_named(old, new, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        blockbench.read_measures(swap(TEXT, old, new), NAMES)


# ---- run time -------------------------------------------------------------

def test_run_time_is_read():
    assert blockbench.read_time(TEXT) == 12.5


@pytest.mark.parametrize("tail, message", [
    ("", "holds 0 'Total analysis time' lines, not one"),
    (f"{TIME_LINE}\n{TIME_LINE}", "holds 2 'Total analysis time' lines, not one"),
    ("Total analysis time (seconds) = 1.2.3", "cannot read 'Total analysis time .seconds. = "
                                              "1.2.3' as a time"),
], ids=["none", "two", "garbled"])
def test_bad_run_time_fails(tail, message):
    with pytest.raises(BenchError, match=message):
        blockbench.read_time(log_text(run_values(PLAN), tail))


# ---- deck against plan ----------------------------------------------------

def deck_text(plan):
    lines, _ = blockdeck.measures(plan)
    return "\n".join(["opl_chains routed block at transistor level", ".control", *lines,
                      "rusage all", "quit", ".endc", ".end", ""])


def test_deck_of_the_plan_passes(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(deck_text(PLAN))
    blockbench.check_deck(path, NAMES)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("rusage all", "meas tran extra_e00 find v(clk) at=1n\n"
                                             "rusage all"), r"1 measures not in the plan, 0"),
    (lambda text: re.sub(r"^meas tran q_inv_e02 .*\n", "", text, flags=re.M),
     r"0 measures not in the plan, 1 missing"),
], ids=["one-more", "one-less"])
def test_deck_of_another_plan_fails(tmp_path, change, message):
    path = tmp_path / "run.sp"
    path.write_text(change(deck_text(PLAN)))
    with pytest.raises(BenchError, match=f"run.sp is not the deck of this plan \\({message}"):
        blockbench.check_deck(path, NAMES)


# ---- figures --------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(1.10, 0.95), (0.95, 1.10)])
def test_floor_is_the_lowest_high_output(first, second):
    plan = make_plan([0, 0])
    values = {"floor_inv_s1_e00": 1.2, "floor_inv_s3_e00": 1.2, "floor_inv_s5_e00": 1.2,
              "floor_inv_s1_e01": 1.2, "floor_inv_s3_e01": first, "floor_inv_s5_e01": second}
    volts, output, evaluation = blockbench.floor(plan, values)
    lowest = "inv_s5" if second < first else "inv_s3"
    assert (volts, output, evaluation) == (0.95, lowest, 1)

    # the same across evaluations
    values = {name: 1.2 for name in values} | {"floor_inv_s1_e00": first,
                                               "floor_inv_s1_e01": second}
    assert blockbench.floor(plan, values) == (0.95, "inv_s1", 1 if second < first else 0)


@pytest.mark.parametrize("stage, side", [(0.7, 0.6), (0.6, 0.7)])
def test_floors_by_chain_keep_stages_and_side_copies_apart(stage, side):
    plan = make_plan([0, 0])
    plan["outputs"]["inv_s1_side1"] = "inv_s1_side1__y"
    plan["stages"]["inv_s1_side1"] = ["inv", 1]
    for evaluation in plan["evaluations"]:
        evaluation["high"].append("inv_s1_side1")
    values = {f"floor_{name}_e{e:02d}": 1.2 for name in ("inv_s1", "inv_s3", "inv_s5",
                                                          "inv_s1_side1") for e in (0, 1)}
    values |= {"floor_inv_s3_e01": stage, "floor_inv_s1_side1_e00": side,
               "floor_inv_s1_side1_e01": side + 0.05}
    assert blockbench.floors_by_chain(plan, values) == {("inv", "stage"): stage,
                                                        ("inv", "side"): side}


@pytest.mark.parametrize("first, second", [(150e-12, 90e-12), (90e-12, 150e-12)])
def test_launch_margin_is_the_least(first, second):
    plan = make_plan([0, 1, 0])
    values = {"launch_inv_e01": 10e-9 + first + 60e-12, "fall1_inv_e01": 10e-9 + 60e-12,
              "launch_inv_e02": 20e-9 + second + 60e-12, "fall1_inv_e02": 20e-9 + 60e-12}
    margin = blockbench.launch_margin(plan, values)
    assert margin.margin_ps == pytest.approx(90.0)
    assert margin.evaluation == (2 if second < first else 1)


def test_launch_margin_without_a_launch_fails():
    with pytest.raises(blockbench.BenchError, match="no chain of the plan launches"):
        blockbench.launch_margin(make_plan([0, 0]), {})


def delays(gaps_ps):
    rise = [100e-12]
    for gap in gaps_ps:
        rise.append(rise[-1] + gap * 1e-12)
    return rise


@pytest.mark.parametrize("low, high, worst", [(0.8, 1.1, 0.8), (0.9, 1.3, 1.3)])
@pytest.mark.parametrize("swapped", [False, True])
def test_gap_ratio_is_the_farthest_from_one(low, high, worst, swapped):
    rows = [delays([low * TARGET] + [TARGET] * 4), delays([high * TARGET] + [TARGET] * 4)]
    if swapped:
        rows.reverse()
    ratios = blockbench.gap_ratios(rows, TARGET)
    assert ratios == pytest.approx([worst, 1, 1, 1, 1])


def test_captures_count_wrong_and_middle_levels():
    plan = {"evaluations": [{"index": e, "q": {"inv": expected}}
                            for e, expected in enumerate([1, 0, 1, 0, 1, 0])]}
    levels = [0.0,          # wrong level
              0.6,          # between 10% and 90%
              1.081,        # just inside 90%
              0.119,        # just inside 10%
              1.079,        # just outside 90%
              0.121]        # just outside 10%
    values = {f"q_inv_e{e:02d}": level for e, level in enumerate(levels)}
    assert blockbench.captures(plan, values, VDD) == [("inv", 0), ("inv", 1), ("inv", 4),
                                                      ("inv", 5)]


def margin_values(settle_shift_ps, leave_shift_ps):
    values = run_values(make_plan([0, 0]))
    for tail, shift in (("e00", 0), ("e01", 1)):
        for name in ("settle", "settlehi", "settlelo"):
            values[f"{name}_inv_{tail}"] += settle_shift_ps[shift] * 1e-12
        for name in ("leave", "leavelo", "leavehi"):
            values[f"{name}_inv_{tail}"] += leave_shift_ps[shift] * 1e-12
    return values


@pytest.mark.parametrize("swapped", [False, True])
def test_margins_pick_the_smallest_slack(swapped):
    # e01 settles 300 ps later and leaves 100 ps sooner, or e00 when swapped
    settle, leave = [0, 300], [0, -100]
    if swapped:
        settle.reverse()
        leave.reverse()
    plan = make_plan([0, 0])
    setup, hold = blockbench.margins(plan, margin_values(settle, leave),
                                     lambda kind, data, clock: 0.05)
    worst = 0 if swapped else 1
    assert (setup.evaluation, hold.evaluation) == (worst, worst)
    assert setup.margin_ps == pytest.approx(1000 - 300)
    assert hold.margin_ps == pytest.approx(250 - 100)
    assert setup.slack_ps == pytest.approx(700 - 50)


def test_margins_and_slews_by_hand():
    # evaluation 1, capture edge at 20.150 ns with CLK_N 20% at 20.135 and 80% at 20.170:
    #   clock slew 0.035 ns
    # D falls through 80% at 19.140, 50% at 19.150, 20% at 19.172:
    #   fall slew t20 - t80 = 0.032 ns, setup margin 20.150 - 19.150 = 1000 ps
    # D rises through 20% at 20.390, 50% at 20.420, 80% at 20.436:
    #   rise slew t80 - t20 = 0.046 ns, hold margin 20.420 - 20.150 = 270 ps
    plan = make_plan([1, 0])
    values = run_values(plan)
    values.update({"edge_inv_e01": 20.150e-9, "edgelo_inv_e01": 20.135e-9,
                   "edgehi_inv_e01": 20.170e-9,
                   "settle_inv_e01": 19.150e-9, "settlehi_inv_e01": 19.140e-9,
                   "settlelo_inv_e01": 19.172e-9,
                   "leave_inv_e01": 20.420e-9, "leavelo_inv_e01": 20.390e-9,
                   "leavehi_inv_e01": 20.436e-9})
    asked = []

    def constraint(kind, data_ns, clock_ns):
        asked.append((kind, data_ns, clock_ns))
        return {"setup": 0.120, "hold": -0.030}[kind]

    setup, hold = blockbench.margins(plan, values, constraint)
    assert [kind for kind, _, _ in asked] == ["setup", "hold"]
    assert asked[0][1:] == pytest.approx((0.032, 0.035))
    assert asked[1][1:] == pytest.approx((0.046, 0.035))
    assert (setup.chain, setup.evaluation) == ("inv", 1)
    assert setup.margin_ps == pytest.approx(1000.0)
    assert setup.limit_ps == pytest.approx(120.0)
    assert setup.slack_ps == pytest.approx(880.0)
    assert hold.margin_ps == pytest.approx(270.0)
    assert hold.limit_ps == pytest.approx(-30.0)
    assert hold.slack_ps == pytest.approx(300.0)


# ---- post script ----------------------------------------------------------

def run_folder(tmp_path, plan=PLAN, log=True):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(deck_text(plan))
    if log:
        (folder / "run.log").write_text(log_text(run_values(plan)))
    plan_path = tmp_path / "opl_chains_plan.json"
    plan_path.write_text(json.dumps(plan, indent=1))
    return folder, plan_path


def run_post(folder, plan_path, corner="tt"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner,
               SIGNOFF_VDD=str(VDD), PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, "-m", blockbench.PROGRAM, str(plan_path)], env=env,
                          capture_output=True, text=True, cwd=REPO)


def test_post_script_prints_the_figures(tmp_path):
    result = run_post(*run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    assert sorted(figures) == sorted([
        "captures", "floor_v", *(f"ratio{name}" for name in phase.gap_names()),
        *(f"rise{k}_ps" for k in range(1, STAGES + 1)), "phase_error_ps",
        *(f"{kind}_{figure}" for kind in ("setup", "hold")
          for figure in ("margin_ps", "ps", "slack_ps")), "time_s", "floor_inv_stage_v",
        "launch_margin_ps", *(f"shift{k}_ps" for k in range(1, STAGES + 1))])
    target = phase.target("tt")
    assert float(figures["captures"]) == 0
    assert float(figures["floor_v"]) == 1.15
    assert float(figures["ratio12"]) == pytest.approx(TARGET / target, abs=1e-4)
    assert float(figures["rise3_ps"]) == pytest.approx(150.0)
    # each generator's phases are timed from its own CLK: 100 ps routed, 102 - 5 ps reference
    assert float(figures["phase_error_ps"]) == pytest.approx(3.0)
    assert float(figures["shift4_ps"]) == pytest.approx(3.0)
    assert float(figures["setup_margin_ps"]) == pytest.approx(1000.0)
    assert float(figures["hold_margin_ps"]) == pytest.approx(250.0)
    setup = kitlib.constraint(kitlib.liberty_path("tt"), "sg13g2_dfrbp_1", "D", "CLK",
                              "setup_rising", "fall", 0.020, 0.040) * 1e3
    assert float(figures["setup_ps"]) == pytest.approx(setup, abs=0.006)
    assert float(figures["setup_slack_ps"]) == pytest.approx(1000.0 - setup, abs=0.006)
    assert float(figures["time_s"]) == 12.5


@pytest.mark.parametrize("fault, message", [
    ("log", "run.log not found"),
    ("plan", "absent_plan.json not found"),
    ("corner", "nokit"),
])
def test_post_script_fault_exits_with_one_line(tmp_path, fault, message):
    folder, plan_path = run_folder(tmp_path, log=fault != "log")
    if fault == "plan":
        plan_path = tmp_path / "absent_plan.json"
    result = run_post(folder, plan_path, "nokit" if fault == "corner" else "tt")
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    err = result.stderr.splitlines()
    assert len(err) == 1 and err[0].startswith("error: ") and message in err[0], result.stderr
    assert result.stdout == ""
