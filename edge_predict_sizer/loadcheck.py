# ---------------------------------------------------------------------------
# loadcheck.py : phase loads of the block against opl_phasegen's sizing
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from . import circuit, kit, phasegen, phaseload

PROGRAM   = "edge_predict_sizer.loadcheck"
ROOT      = Path(__file__).resolve().parent.parent
HEADER    = phaseload.HEADER
LIMIT     = 0.10        # of the sizing load, either way
ROUNDING  = 0.005       # fF, half the last place of a table figure
TOLERANCE = 1e-9        # float noise only, see compare

WHOLE  = re.compile(r"\d+")
NUMBER = re.compile(r"\d+(\.\d+)?")
RULE   = re.compile(r":?-+:?")


class LoadCheckError(Exception):
    pass


class Result(NamedTuple):
    phase: str
    table_ff: float
    sizing_ff: float
    difference: float       # of the sizing load, signed
    over: bool


@dataclass(frozen=True)
class Verdict:
    results: tuple
    limit: float

    @property
    def failing(self):
        return tuple(result for result in self.results if result.over)

    @property
    def passed(self):
        return not self.failing

    @property
    def worst(self):
        return max(self.results, key=lambda result: abs(result.difference))


# ---- phase load table -----------------------------------------------------

def _cells(text):
    return [cell.strip() for cell in text.strip()[1:-1].split("|")]


def _row(cells, number, fail):
    if len(cells) != len(HEADER):
        raise fail(number, f"the row holds {len(cells)} cells, not the {len(HEADER)} of "
                           f"the header")
    phase, pins, *figures = cells
    if phase not in phasegen.OUTPUTS:
        raise fail(number, f"unknown phase '{phase}' (phases: {', '.join(phasegen.OUTPUTS)})")
    if not WHOLE.fullmatch(pins):
        raise fail(number, f"CLK pins of {phase} is '{pins}', not a whole number")
    values = []
    for column, text in zip(HEADER[2:], figures):
        if not NUMBER.fullmatch(text):
            raise fail(number, f"{column} of {phase} is '{text}', not a capacitance")
        values.append(float(text))
    wire, pin, load = values

    # Each figure is rounded on its own, so the sum may be off by three half-places.
    if abs(wire + pin - load) > 3 * ROUNDING + TOLERANCE:
        raise fail(number, f"the load of {phase}, {load:.2f} fF, is not its wire and pins "
                           f"({wire:.2f} + {pin:.2f} fF)")
    return phaseload.Row(phase, int(pins), wire, pin, load, number)


def read_table(path):
    """Rows of a phase load table written by phaseload, keyed by phase."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise LoadCheckError(f"{path} not found")
    except UnicodeDecodeError:
        raise LoadCheckError(f"{path} is not a text file")
    except OSError as err:
        raise LoadCheckError(f"{path} cannot be read ({err.strerror})")

    def fail(number, message):
        return LoadCheckError(f"{path} line {number}: {message}")

    if not any(line.strip() for line in lines):
        raise fail(1, "the file is empty")

    # table lines
    table = [(number, line) for number, line in enumerate(lines, 1)
             if line.lstrip().startswith("|")]
    if not table:
        raise fail(len(lines), f"no phase load table (header | {' | '.join(HEADER)} |)")
    for (previous, _), (number, _) in zip(table, table[1:]):
        if number != previous + 1:
            raise fail(number, "a second table; the phase loads must be one table")
    for number, line in table:
        if not line.rstrip().endswith("|") or len(line.strip()) < 2:
            raise fail(number, "a table line must begin and end with |")

    # header and rule
    number, line = table[0]
    if tuple(_cells(line)) != HEADER:
        raise fail(number, f"the header is '{line.strip()}', not "
                           f"'| {' | '.join(HEADER)} |'")
    if len(table) < 2 or not all(RULE.fullmatch(cell) for cell in _cells(table[1][1])) \
            or len(_cells(table[1][1])) != len(HEADER):
        number = table[1][0] if len(table) > 1 else number + 1
        raise fail(number, "the header is not followed by a rule line")

    # phases
    rows = {}
    for number, line in table[2:]:
        row = _row(_cells(line), number, fail)
        if row.phase in rows:
            raise fail(number, f"a second row for {row.phase} (the first is on line "
                               f"{rows[row.phase].line})")
        rows[row.phase] = row
    missing = [phase for phase in phasegen.OUTPUTS if phase not in rows]
    if missing:
        raise fail(table[-1][0], f"the table has no row for {', '.join(missing)}")
    return {phase: rows[phase] for phase in phasegen.OUTPUTS}


def check_pin_cap(rows, pin_cap_ff, path):
    """Every row's pin capacitance is its CLK pins at pin_cap_ff."""
    for row in rows.values():
        expected = row.pins * pin_cap_ff
        if abs(row.pin_ff - expected) > ROUNDING + TOLERANCE:
            raise LoadCheckError(f"{path} line {row.line}: {row.phase} has {row.pin_ff:.2f} fF "
                                 f"on {row.pins} CLK pins, not {expected:.2f} fF at the "
                                 f"{pin_cap_ff:g} fF of the sizes file, so the table was "
                                 f"made at another pin capacitance")


# ---- sizing loads ---------------------------------------------------------

def sizing(path):
    """opl_phasegen parameters of a sizes file."""
    path = Path(path)
    try:
        data = circuit.load_sizes(path)
        params, _ = phasegen.load_params(data.get(phasegen.NAME), path, with_stages=False)
    except (circuit.CircuitError, kit.KitError) as err:
        raise LoadCheckError(str(err))
    except UnicodeDecodeError:
        raise LoadCheckError(f"{path} is not a text file")
    except OSError as err:
        raise LoadCheckError(f"{path} cannot be read ({err.strerror})")
    return params


def source_path(source):
    """The table that load_source names, shown relative to the working folder if inside it."""
    # The sizes file gives load_source from the repository root, where the build runs.
    path = ROOT / source
    try:
        return path.relative_to(Path.cwd())
    except ValueError:
        return path


# ---- comparison -----------------------------------------------------------

def compare(table_loads, sizing_loads, limit=LIMIT):
    """Each phase's table load against its sizing load, in the order of sizing_loads."""
    results = []
    for phase, sizing_ff in sizing_loads.items():
        if phase not in table_loads:
            raise LoadCheckError(f"no table load for {phase}")
        table_ff = table_loads[phase]
        if not math.isfinite(table_ff) or table_ff < 0:
            raise LoadCheckError(f"the table load of {phase} is {table_ff:g} fF")
        if not math.isfinite(sizing_ff) or sizing_ff <= 0:
            raise LoadCheckError(f"the sizing load of {phase} is {sizing_ff:g} fF, so no "
                                 f"difference can be taken against it")
        difference = (table_ff - sizing_ff) / sizing_ff

        # Exactly 10% can come out a few 1e-17 above LIMIT (6.2 over 62.0), so it is
        # given TOLERANCE.  The table has two decimals and the sizing loads four, so a
        # load that is not exactly 10% off misses it by 1e-5 fF over the load, still
        # 1e-7 at 100 fF and far above TOLERANCE.
        results.append(Result(phase, table_ff, sizing_ff, difference,
                              abs(difference) > limit + TOLERANCE))
    if not results:
        raise LoadCheckError("no phase to compare")
    return Verdict(tuple(results), limit)


# ---- report ---------------------------------------------------------------

def report(verdict, table):
    """One line a phase, then the verdict."""
    # per phase
    lines = [f"{'phase':<6}{'table (fF)':>12}{'sized (fF)':>12}{'difference':>12}"]
    for result in verdict.results:
        lines.append(f"{result.phase:<6}{result.table_ff:>12.2f}{result.sizing_ff:>12.2f}"
                     f"{result.difference:>+12.2%}")

    # verdict
    if verdict.passed:
        worst = verdict.worst
        lines.append(f"pass: every phase load of {table} is within {verdict.limit:.0%} of the "
                     f"load {phasegen.NAME} was sized for (largest difference "
                     f"{worst.difference:+.2%} on {worst.phase})")
    else:
        phases = [f"{result.phase} ({abs(result.difference):.2%} "
                  f"{'higher' if result.difference > 0 else 'lower'})"
                  for result in verdict.failing]
        listed = phases[0] if len(phases) == 1 else \
            f"{', '.join(phases[:-1])} and {phases[-1]}"
        lines.append(f"fail: the block's load in {table} differs by more than "
                     f"{verdict.limit:.0%} from the load {phasegen.NAME} was sized for on "
                     f"{listed}")
    return lines


# ---- command line ---------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python -m {PROGRAM}",
        description=f"Compare the phase loads of a table written by edge_predict_sizer.phaseload "
                    f"with the loads {phasegen.NAME} was sized for. Exit 0 when every phase is "
                    f"within {LIMIT:.0%}, 1 when one is not, 2 on an input error.")
    parser.add_argument("table", nargs="?", type=Path,
                        help="phase load table (default: load_source of the sizes file)")
    parser.add_argument("--sizes", type=Path, default=circuit.SIZES_FILE,
                        help="sizes file with the [opl_phasegen] table (default: "
                             "cells/sizes.toml)")
    args = parser.parse_args(argv)

    try:
        params = sizing(args.sizes)
        table = args.table or source_path(params.load_source)
        rows = read_table(table)
        check_pin_cap(rows, params.pin_cap_ff, table)
        verdict = compare({phase: row.load_ff for phase, row in rows.items()},
                          dict(zip(phasegen.OUTPUTS, params.loads_ff)))
    except LoadCheckError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2

    for line in report(verdict, table):
        print(line)
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
