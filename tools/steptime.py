#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# steptime.py : time build steps against the CI CPU budget
# ---------------------------------------------------------------------------

import argparse
import resource
import subprocess
import sys
import time
from pathlib import Path

LOG = Path("build/steptimes.tsv")

# CPU minutes of eight cores over CI's limit of 120 minutes a run
BUDGET_MAX_MINUTES = 960


class StepLogError(Exception):
    pass


def start_log(log=LOG):
    """Empty the log, or create it, so a run counts only its own steps."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("")


def run_step(step, command, log=LOG):
    """Run command, append its wall and CPU seconds (children included) to log."""
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    code = subprocess.call(command)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("a") as handle:
        handle.write(f"{step}\t{wall:.1f}\t{cpu:.1f}\t{code}\n")
    print(f"step {step}: wall {wall:.1f} s, CPU {cpu:.1f} s, exit {code}", flush=True)
    return code


def read_log(log=LOG):
    log = Path(log)
    if not log.is_file():
        raise StepLogError(f"{log} not found")
    rows = []
    for number, line in enumerate(log.read_text().splitlines(), 1):
        fields = line.split("\t")
        try:
            step, wall, cpu, code = fields[0], float(fields[1]), float(fields[2]), int(fields[3])
        except (IndexError, ValueError):
            raise StepLogError(f"{log}:{number}: cannot read '{line}'")
        if len(fields) != 4 or not step or wall < 0 or cpu < 0:
            raise StepLogError(f"{log}:{number}: cannot read '{line}'")
        rows.append((step, wall, cpu, code))
    if not rows:
        raise StepLogError(f"{log} holds no step")
    return rows


def report(rows, budget_minutes):
    """Table of the steps; returns (text, within budget)."""
    lines = [f"{'step':<10}{'wall (s)':>10}{'CPU (s)':>10}"]
    for step, wall, cpu, _ in rows:
        lines.append(f"{step:<10}{wall:>10.1f}{cpu:>10.1f}")
    wall_total = sum(r[1] for r in rows)
    cpu_total = sum(r[2] for r in rows)
    lines.append(f"{'total':<10}{wall_total:>10.1f}{cpu_total:>10.1f}")
    within = cpu_total <= budget_minutes * 60
    verdict = "within" if within else "over"
    lines.append(f"CPU {cpu_total / 60:.2f} min, {verdict} the budget of {budget_minutes:g} min")
    return "\n".join(lines), within


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if "--" in argv:
        split = argv.index("--")
        if split != 1 or len(argv) < 3:
            print("usage: steptime.py STEP -- COMMAND ...", file=sys.stderr)
            return 2
        return run_step(argv[0], argv[2:])

    parser = argparse.ArgumentParser(prog="steptime.py")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--start", type=Path, nargs="?", const=LOG, metavar="LOG")
    mode.add_argument("--report", type=Path, default=LOG, metavar="LOG")
    parser.add_argument("--budget-minutes", type=float)
    args = parser.parse_args(argv)

    if args.start is not None:
        start_log(args.start)
        return 0

    if args.budget_minutes is None:
        parser.error("--report needs --budget-minutes")
    if not 0 < args.budget_minutes <= BUDGET_MAX_MINUTES:
        parser.error(f"--budget-minutes must lie above 0 and at most {BUDGET_MAX_MINUTES}, "
                     f"not {args.budget_minutes:g}")
    try:
        text, within = report(read_log(args.report), args.budget_minutes)
    except StepLogError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    print(text)
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
