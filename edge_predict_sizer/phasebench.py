# ---------------------------------------------------------------------------
# phasebench.py : phase bench run with its one-gap verdict
# ---------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys

from . import phase, phasegen

CONFIG  = "signoff/opl.toml"
BENCH   = "phasegen"
LIMIT_S = 900                       # s, one signoff sim of both corners
LINE    = re.compile(r"^phasegen (\w+): (.*)$")
FIGURE  = re.compile(r"^(\w+)=([-+0-9.eE]+)$")
NAMES   = [f"ratio{name}" for name in phase.gap_names()]


class BenchError(Exception):
    pass


def parse(text, corners=phasegen.CORNERS):
    """Gap ratios of each corner from the lines that signoff sim prints."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        corner, figures = match.groups()
        values = {}
        for item in figures.split(","):
            figure = FIGURE.match(item.strip())
            if not figure:
                raise BenchError(f"cannot read '{item.strip()}' in the {corner} line")
            values[figure.group(1)] = float(figure.group(2))
        missing = [name for name in NAMES if name not in values]
        if missing:
            raise BenchError(f"the {corner} line lacks {', '.join(missing)}")
        found[corner] = [values[name] for name in NAMES]
    absent = [corner for corner in corners if corner not in found]
    if absent:
        raise BenchError(f"no phasegen figures printed for {', '.join(absent)}")
    return found


def verdict(found, limits=phase.LIMITS):
    """(passed, lines): passed when every gap of every corner lies within limits."""
    lines, passed, single = [], True, set()
    for corner, values in found.items():
        out = phase.outside(values, limits)
        labels = [f"CLK{k + 1} to CLK{k + 2} ({values[k]:.3f})" for k in out]
        if not out:
            lines.append(f"{corner}: every gap within {limits[0]} to {limits[1]}")
        elif len(out) == 1:
            passed = False
            lines.append(f"{corner}: exactly one gap out of limit, {labels[0]}")
            single.add(out[0])
        else:
            passed = False
            lines.append(f"{corner}: {len(out)} gaps out of limit, {', '.join(labels)}")
            single.add(None)
    if len(single) == 1 and None not in single and all(phase.outside(v, limits) for v in found.values()):
        k = single.pop()
        lines.append(f"exactly one gap out of limit at every corner: CLK{k + 1} to CLK{k + 2}")
    return passed, lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="phasebench", description="Run the phase bench on the extracted opl_phasegen and "
        "fail when a gap lies outside its limits, saying how many do.")
    parser.add_argument("--config", default=CONFIG, help=f"signoff configuration ({CONFIG})")
    args = parser.parse_args(argv)
    try:
        run = subprocess.run(["signoff", "sim", args.config, BENCH], capture_output=True,
                             text=True, timeout=LIMIT_S)
    except FileNotFoundError:
        print("error: signoff is not on PATH", file=sys.stderr)
        return 2
    except subprocess.TimeoutExpired:
        print(f"error: signoff sim did not finish in {LIMIT_S} s", file=sys.stderr)
        return 2
    try:
        found = parse(run.stdout)
    except BenchError as err:
        print(run.stdout + run.stderr, file=sys.stderr)
        print(f"error: {err}", file=sys.stderr)
        return 2
    passed, lines = verdict(found)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
