# ---------------------------------------------------------------------------
# flowrun.py : run the block flow and echo its step lines
# ---------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

PREFIX = "block flow:"
NUMBER = r"(\d+(?:\.\d+)?)"
STEPS  = {
    "floorplan":  re.compile(rf"floorplan done, core {NUMBER} x {NUMBER} um"),
    "placement":  re.compile(r"placed (\d+) instances, (\d+) fillers"),
    "routing":    re.compile(r"routed, (\d+) violations"),
    "extraction": re.compile(r"extracted (\d+) nets"),
}
TAIL   = 20                         # log lines shown on a failure


class FlowError(Exception):
    pass


# ---- step lines -----------------------------------------------------------

def read_step(line):
    """Step name and figures of one line that starts with the prefix."""
    text = line[len(PREFIX):].strip()
    for step, pattern in STEPS.items():
        found = pattern.fullmatch(text)
        if found:
            return step, found.groups()
    raise FlowError(f"the block flow printed '{line}', which cannot be read")


def check_steps(lines):
    """Raise unless every step reported once, in order, and the route is clean."""
    reported = []
    for line in lines:
        step, figures = read_step(line)
        if step in reported:
            raise FlowError(f"the block flow reported its {step} step twice")
        reported.append(step)
        if step == "routing" and int(figures[0]):
            raise FlowError(f"the block flow left {figures[0]} route violations")

    missing = [step for step in STEPS if step not in reported]
    if missing:
        raise FlowError(f"the block flow did not report {', '.join(missing)}")
    if reported != list(STEPS):
        raise FlowError(f"the block flow reported its steps out of order "
                        f"({', '.join(reported)})")


# ---- run ------------------------------------------------------------------

def run(command, log, out=None):
    """Run command with its output in log, echoing the step lines to out."""
    out = out or sys.stdout
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    lines = []
    with open(log, "w", encoding="utf-8") as record:
        try:
            process = subprocess.Popen(command, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True,
                                       encoding="utf-8", errors="replace")
        except OSError as err:
            raise FlowError(f"cannot run {command[0]}: {err.strerror}")
        with process:
            for line in process.stdout:
                record.write(line)
                record.flush()
                if line.startswith(PREFIX):
                    lines.append(line.rstrip())
                    print(lines[-1], file=out, flush=True)
        status = process.wait()

    if status < 0:
        raise FlowError(f"the block flow was stopped by signal {-status}")
    if status:
        raise FlowError(f"the block flow failed with status {status}")
    check_steps(lines)
    return lines


def log_tail(log, count=TAIL):
    try:
        return Path(log).read_text(encoding="utf-8", errors="replace").splitlines()[-count:]
    except FileNotFoundError:
        return []


# ---- command line ---------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edge_predict_sizer.flowrun",
                                     description="Run the block flow with its output in a "
                                                 "log and echo its step lines.")
    parser.add_argument("--log", required=True, help="file for the whole output of the flow")
    parser.add_argument("command", nargs="+", help="flow command, after --")
    args = parser.parse_args(argv)

    try:
        run(args.command, args.log)
    except FlowError as err:
        for line in log_tail(args.log):
            print(line, flush=True)
        print(f"error: {err}; see {args.log}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
