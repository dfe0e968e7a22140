# ---------------------------------------------------------------------------
# blockbench.py : figures of the routed block's transistor-level run
# ---------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import blockdeck, kitlib, phase, phasegen, root

PROGRAM    = "edge_predict_sizer.blockbench"
RUN_LOG    = "run.log"
RUN_DECK   = "run.sp"
FLOP       = "sg13g2_dfrbp_1"
RAIL_SHARE = 0.1            # of VDD from its rail, for a Q to count as a level

VALUE  = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(\S+)(\s.*)?$")
FAILED = re.compile(r"^\s*meas\s+\S+\s+([a-z0-9_]+)\s.*\bfailed!?\s*$", re.IGNORECASE)
ERROR  = re.compile(r"^\s*error\b.*\bmeasure\s+([a-z0-9_]+)\b", re.IGNORECASE)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\)\s*=\s*(\S+)")
MEAS   = re.compile(r"^\s*meas\s+tran\s+([a-z0-9_]+)\s", re.IGNORECASE)
SIDE   = re.compile(r"_side\d+$")


class BenchError(Exception):
    pass


# ---- plan and measures ----------------------------------------------------

def read_plan(path):
    path = Path(path)
    try:
        plan = json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"plan {path} not found; write it with {blockdeck.GENERATOR}")
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise BenchError(f"plan {path} is not JSON ({err})")
    keys = ("generator_clk", "phases", "reference", "reference_clk", "outputs", "chains",
            "evaluations", "level", "slew")
    missing = [key for key in keys if key not in plan]
    if missing:
        raise BenchError(f"plan {path} lacks {', '.join(missing)}")
    return plan


def expected_names(plan):
    """Every measure that the plan's deck holds, from the generator's own lines."""
    lines, _ = blockdeck.measures(plan)
    return [MEAS.match(line)[1].lower() for line in lines]


def read_measures(text, names):
    """Value of each named measure in ngspice's output; a failed, missing, repeated or
    unreadable one is an error."""
    wanted = set(names)
    values, failed, why = {}, [], ""
    for number, line in enumerate(text.splitlines(), 1):
        failure = FAILED.match(line) or ERROR.match(line)
        if failure and failure[1].lower() in wanted:
            if failure[1].lower() not in failed:
                failed.append(failure[1].lower())
            if ERROR.match(line) and failure[1].lower() == failed[0] and not why:
                reason = re.match(r"^\s*error:\s*measure\s+\S+\s+\S+\s*:\s*(.+)$", line,
                                  re.IGNORECASE)
                why = f" ({reason[1].strip()})" if reason else ""
            continue
        match = VALUE.match(line.strip())
        if not match or match[1] not in wanted:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"line {number}: cannot read '{line.strip()}' as measure {match[1]}")
        if not math.isfinite(value):
            raise BenchError(f"line {number}: measure {match[1]} is {match[2]}")
        if match[1] in values:
            raise BenchError(f"line {number}: measure {match[1]} is printed twice")
        values[match[1]] = value
    if failed:
        raise BenchError(f"{len(failed)} measures failed in ngspice, first {failed[0]}{why}")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{len(missing)} measures missing from ngspice's output, "
                         f"first {missing[0]}")
    return values


def read_time(text):
    times = [ANALYSIS.match(line.strip()) for line in text.splitlines()]
    times = [match for match in times if match]
    if len(times) != 1:
        raise BenchError(f"ngspice's output holds {len(times)} 'Total analysis time' lines, "
                         f"not one (the deck's rusage all)")
    try:
        value = float(times[0][1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < 0:
        raise BenchError(f"cannot read '{times[0][0]}' as a time")
    return value


def check_deck(path, names):
    """The deck that ran must hold exactly the plan's measures."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise BenchError(f"{path} not found")
    found = [match[1].lower() for match in map(MEAS.match, text.splitlines()) if match]
    if sorted(found) != sorted(names):
        extra = sorted(set(found) - set(names))
        lacking = sorted(set(names) - set(found))
        raise BenchError(f"{path} is not the deck of this plan "
                         f"({len(extra)} measures not in the plan, {len(lacking)} missing)")


# ---- figures ---------------------------------------------------------------

@dataclass(frozen=True)
class Margin:
    chain: str
    evaluation: int
    margin_ps: float
    limit_ps: float

    @property
    def slack_ps(self):
        return self.margin_ps - self.limit_ps


def suffix(evaluation):
    return f"e{evaluation['index']:02d}"


def captures(plan, values, vdd):
    """Q levels that differ from the model's, a level between the rail shares counting as
    wrong."""
    wrong = []
    for evaluation in plan["evaluations"]:
        for tag, expected in evaluation["q"].items():
            level = values[f"q_{tag}_{suffix(evaluation)}"]
            got = 1 if level >= (1 - RAIL_SHARE) * vdd else 0 if level <= RAIL_SHARE * vdd else None
            if got != expected:
                wrong.append((tag, evaluation["index"]))
    return wrong


def floor(plan, values):
    """(volts, output, evaluation) of the lowest output that should stay high."""
    lowest = None
    for evaluation in plan["evaluations"]:
        for output in evaluation["high"]:
            value = values[f"floor_{output}_{suffix(evaluation)}"]
            if lowest is None or value < lowest[0]:
                lowest = (value, output, evaluation["index"])
    if lowest is None:
        raise BenchError("the plan names no output that should stay high")
    return lowest


def floors_by_chain(plan, values):
    """Lowest stage output and lowest side copy of each chain, in V."""
    lowest = {}
    for evaluation in plan["evaluations"]:
        for output in evaluation["high"]:
            tag = plan["stages"][output][0]
            kind = "side" if SIDE.search(output) else "stage"
            value = values[f"floor_{output}_{suffix(evaluation)}"]
            lowest[tag, kind] = min(value, lowest.get((tag, kind), value))
    return lowest


def phase_times(plan, values, prefix, clock="clk"):
    """Per evaluation, each phase's rise behind its generator's CLK, in s."""
    count = len(plan["phases"])
    return [[values[f"{prefix}{k}_{suffix(e)}"] - values[f"{clock}_{suffix(e)}"]
             for k in range(1, count + 1)] for e in plan["evaluations"]]


def gap_ratios(delays, target_ps):
    """For each gap, the ratio to the target farthest from 1 over the evaluations."""
    worst = []
    for k in range(len(delays[0]) - 1):
        ratios = [(row[k + 1] - row[k]) * 1e12 / target_ps for row in delays]
        worst.append(max(ratios, key=lambda ratio: abs(ratio - 1)))
    return worst


def delay_error(routed, reference):
    """Largest difference in s between a routed phase delay and the reference's."""
    return max(abs(a - b) for row, ref in zip(routed, reference) for a, b in zip(row, ref))


def margins(plan, values, constraint):
    """Setup and hold margins of every capture whose data falls, the smallest slack first.
    constraint(kind, data_slew_ns, clock_slew_ns) gives the Liberty time in ns."""
    setup, hold = [], []
    for evaluation in plan["evaluations"]:
        tail = suffix(evaluation)
        for tag in plan["chains"]:
            if evaluation["stages"][tag][-1] != 0:
                continue
            get = lambda name: values[f"{name}_{tag}_{tail}"]
            edge = get("edge")
            clock_slew = (get("edgehi") - get("edgelo")) * 1e9
            fall_slew = (get("settlelo") - get("settlehi")) * 1e9
            rise_slew = (get("leavehi") - get("leavelo")) * 1e9
            setup.append(Margin(tag, evaluation["index"], (edge - get("settle")) * 1e12,
                                constraint("setup", fall_slew, clock_slew) * 1e3))
            hold.append(Margin(tag, evaluation["index"], (get("leave") - edge) * 1e12,
                               constraint("hold", rise_slew, clock_slew) * 1e3))
    if not setup:
        raise BenchError("no capture in the plan has its data falling")
    return min(setup, key=lambda m: m.slack_ps), min(hold, key=lambda m: m.slack_ps)


def launch_margin(plan, values):
    """Least time from CLK1's fall at a first stage to the launched value reaching it, as a
    Margin with no limit; None where no chain launched a new value."""
    least = None
    for evaluation in plan["evaluations"]:
        tail = suffix(evaluation)
        for tag in plan["chains"]:
            name = f"launch_{tag}_{tail}"
            if name not in values:
                continue
            margin = Margin(tag, evaluation["index"],
                            (values[name] - values[f"fall1_{tag}_{tail}"]) * 1e12, 0.0)
            if least is None or margin.margin_ps < least.margin_ps:
                least = margin
    if least is None:
        raise BenchError("no chain of the plan launches a new value")
    return least


def kit_constraint(corner):
    path = kitlib.liberty_path(corner)
    tables = {"setup": ("setup_rising", "fall"), "hold": ("hold_rising", "rise")}

    def constraint(kind, data_ns, clock_ns):
        timing, edge = tables[kind]
        return kitlib.constraint(path, FLOP, "D", "CLK", timing, edge, data_ns, clock_ns)
    return constraint


def report(plan, text, corner, vdd, target_ps, constraint):
    values = read_measures(text, expected_names(plan))
    seconds = read_time(text)
    lines = []

    wrong = captures(plan, values, vdd)
    count = sum(len(e["q"]) for e in plan["evaluations"])
    lines.append(f"captures = {len(wrong)}")
    lines.append(f"* {count} captures over {len(plan['evaluations'])} evaluations"
                 + (f"; wrong: {', '.join(f'{tag} e{e}' for tag, e in wrong[:8])}" if wrong else ""))

    volts, output, evaluation = floor(plan, values)
    lines.append(f"floor_v = {volts:.4f}")
    lines.append(f"* lowest output that should stay high: {output} in evaluation {evaluation}")
    for (tag, kind), value in sorted(floors_by_chain(plan, values).items()):
        lines.append(f"floor_{tag}_{kind}_v = {value:.4f}")

    routed = phase_times(plan, values, "rise")
    for name, ratio in zip(phase.gap_names(), gap_ratios(routed, target_ps)):
        lines.append(f"ratio{name} = {ratio:.4f}")
    mean = [sum(column) / len(column) * 1e12 for column in zip(*routed)]
    lines += [f"rise{k}_ps = {value:.2f}" for k, value in enumerate(mean, 1)]
    reference = phase_times(plan, values, "ref", "refclk")
    lines.append(f"phase_error_ps = {delay_error(routed, reference) * 1e12:.2f}")
    shift = [sum(a - b for a, b in zip(column, ref)) / len(column) * 1e12
             for column, ref in zip(zip(*routed), zip(*reference))]
    lines += [f"shift{k}_ps = {value:.2f}" for k, value in enumerate(shift, 1)]

    setup, hold = margins(plan, values, constraint)
    for kind, margin in (("setup", setup), ("hold", hold)):
        lines.append(f"{kind}_margin_ps = {margin.margin_ps:.2f}")
        lines.append(f"{kind}_ps = {margin.limit_ps:.2f}")
        lines.append(f"{kind}_slack_ps = {margin.slack_ps:.2f}")
        lines.append(f"* least {kind} slack: chain {margin.chain}, evaluation {margin.evaluation}")
    launch = launch_margin(plan, values)
    lines.append(f"launch_margin_ps = {launch.margin_ps:.2f}")
    lines.append(f"* least launch margin: chain {launch.chain}, evaluation {launch.evaluation}")
    lines.append(f"time_s = {seconds:.1f}")
    return lines


# ---- post script -----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python -m {PROGRAM}",
        description="Figures of a signoff run of the routed block's deck, read from "
                    "$SIGNOFF_DIR/run.log.")
    parser.add_argument("plan", help=f"plan that {blockdeck.GENERATOR} wrote beside the deck")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder, corner, vdd = root.bench_run("block bench", args.folder)
        plan = read_plan(args.plan)
        names = expected_names(plan)
        check_deck(folder / RUN_DECK, names)
        log = folder / RUN_LOG
        try:
            text = log.read_text(errors="replace")
        except FileNotFoundError:
            raise BenchError(f"{log} not found")
        lines = report(plan, text, corner, vdd, phase.target(corner), kit_constraint(corner))
    except (BenchError, root.RootError, kitlib.KitLibError, phase.PhaseMeasureError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
