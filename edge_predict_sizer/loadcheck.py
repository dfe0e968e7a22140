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

from . import circuit, kit, phase, phasegen, phaseload, phasesens

PROGRAM   = "edge_predict_sizer.loadcheck"
ROOT      = Path(__file__).resolve().parent.parent
HEADER    = phaseload.HEADER
SPREAD    = phaseload.SPREAD
MOVERS    = 2           # phases named for a gap outside the rows
ROUNDING  = 0.005       # fF, half the last place of a table figure
TOLERANCE = 1e-9        # float noise only, see predict

WHOLE  = re.compile(r"\d+")
NUMBER = re.compile(r"\d+(\.\d+)?")
RULE   = re.compile(r":?-+:?")


class LoadCheckError(Exception):
    pass


class Load(NamedTuple):
    phase: str
    table_ff: float
    sizing_ff: float
    difference_ff: float


class Gap(NamedTuple):
    name: str                   # its gap row, gap12 to gap56
    earlier: str
    later: str
    base_ps: float              # at the sizing loads
    predicted_ps: float
    ratio: float                # of the separation
    moves: tuple                # (phase, fF, ps) of each load, largest move first
    outside: bool
    span: tuple | None = None   # least and greatest ratio over the data states


@dataclass(frozen=True)
class Verdict:
    loads: tuple
    gaps: tuple
    separation_ps: float
    limits: tuple

    @property
    def failing(self):
        return tuple(gap for gap in self.gaps if gap.outside)

    @property
    def passed(self):
        return not self.failing

    @property
    def worst(self):
        low, high = self.limits
        return min(self.gaps, key=lambda gap: min(gap.ratio - low, high - gap.ratio))

    @property
    def spread_outside(self):
        low, high = self.limits
        return tuple(gap for gap in self.gaps if gap.span is not None
                     and (gap.span[0] < low - TOLERANCE or gap.span[1] > high + TOLERANCE))


# ---- phase load table -----------------------------------------------------

def _cells(text):
    return [cell.strip() for cell in text.strip()[1:-1].split("|")]


def _row(cells, number, fail, header):
    if len(cells) != len(header):
        raise fail(number, f"the row holds {len(cells)} cells, not the {len(header)} of "
                           f"the header")
    phase, pins, *figures = cells
    if phase not in phasegen.OUTPUTS:
        raise fail(number, f"unknown phase '{phase}' (phases: {', '.join(phasegen.OUTPUTS)})")
    if not WHOLE.fullmatch(pins):
        raise fail(number, f"CLK pins of {phase} is '{pins}', not a whole number")
    values = []
    for column, text in zip(header[2:], figures):
        if not NUMBER.fullmatch(text):
            raise fail(number, f"{column} of {phase} is '{text}', not a capacitance")
        values.append(float(text))
    wire, pin, load, *spread = values

    # Each figure is rounded on its own, so the sum may be off by three half-places.
    if abs(wire + pin - load) > 3 * ROUNDING + TOLERANCE:
        raise fail(number, f"the load of {phase}, {load:.2f} fF, is not its wire and pins "
                           f"({wire:.2f} + {pin:.2f} fF)")

    # The mean of every pin lies between its two states, and rounding keeps the order.
    if spread and not spread[0] <= pin <= spread[1]:
        raise fail(number, f"the pins of {phase}, {pin:.2f} fF, do not lie between their "
                           f"least and greatest ({spread[0]:.2f} to {spread[1]:.2f} fF)")
    return phaseload.Row(phase, int(pins), wire, pin, load, number, *spread)


def read_table(path):
    """Rows of a phase load table written by phaseload, keyed by phase, with or without the
    least and greatest pins over the data states."""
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
    header = tuple(_cells(line))
    if header not in (HEADER, HEADER + SPREAD):
        raise fail(number, f"the header is '{line.strip()}', not "
                           f"'| {' | '.join(HEADER)} |', with or without "
                           f"'{' | '.join(SPREAD)} |' after it")
    if len(table) < 2 or not all(RULE.fullmatch(cell) for cell in _cells(table[1][1])) \
            or len(_cells(table[1][1])) != len(header):
        number = table[1][0] if len(table) > 1 else number + 1
        raise fail(number, "the header is not followed by a rule line")

    # phases
    rows = {}
    for number, line in table[2:]:
        row = _row(_cells(line), number, fail, header)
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
    # With the spread columns each pin counts at its own cell's mean, and the generator is
    # still sized for pins x pin_cap_ff, so the two must agree.
    for row in rows.values():
        expected = row.pins * pin_cap_ff
        if abs(row.pin_ff - expected) > ROUNDING + TOLERANCE:
            raise LoadCheckError(f"{path} line {row.line}: {row.phase} has {row.pin_ff:.2f} fF "
                                 f"on {row.pins} CLK pins, not {expected:.2f} fF at the "
                                 f"{pin_cap_ff:g} fF of the sizes file; the generator is "
                                 f"sized for pins x pin_cap_ff, so pin_cap_ff must be the "
                                 f"mean pin capacitance of the table")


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
    """A file named from the repository root, shown relative to the working folder if
    inside it."""
    # The sizes file gives load_source from the repository root, where the build runs.
    path = ROOT / source
    try:
        return path.relative_to(Path.cwd())
    except ValueError:
        return path


# ---- sensitivity ----------------------------------------------------------

def sensitivity(path, sizing_loads):
    """Sensitivity table of phasesens, checked to be measured at sizing_loads."""
    try:
        table = phasesens.read_sensitivity(path)
        phasesens.check_loads(table.loads_ff, sizing_loads, path)
    except phasesens.SensitivityError as err:
        raise LoadCheckError(str(err))
    except OSError as err:
        raise LoadCheckError(f"{path} cannot be read ({err.strerror})")
    return table


# ---- prediction -----------------------------------------------------------

def _differences(loads, sizing_loads, what):
    """Each phase's load less its sizing load, in phase order."""
    differences = []
    for name in phasegen.OUTPUTS:
        if name not in loads:
            raise LoadCheckError(f"no {what} load for {name}")
        if name not in sizing_loads:
            raise LoadCheckError(f"no sizing load for {name}")
        load, sized = loads[name], sizing_loads[name]
        if not math.isfinite(load) or load < 0:
            raise LoadCheckError(f"the {what} load of {name} is {load:g} fF")
        if not math.isfinite(sized) or sized <= 0:
            raise LoadCheckError(f"the sizing load of {name} is {sized:g} fF")
        differences.append(load - sized)
    return differences


def predict(table_loads, sizing_loads, table, bounds=None, limits=phase.LIMITS):
    """Each gap of the block from the base gaps of a sensitivity table and the phase loads'
    differences from the sizing loads; bounds, {phase: (least, greatest)} loads, adds the
    span of each gap's ratio when every phase takes either bound on its own."""
    low, high = limits
    differences = _differences(table_loads, sizing_loads, "table")
    loads = tuple(Load(name, table_loads[name], sizing_loads[name], difference)
                  for name, difference in zip(phasegen.OUTPUTS, differences))
    if bounds is not None:
        least = _differences({name: pair[0] for name, pair in bounds.items()}, sizing_loads,
                             "least")
        greatest = _differences({name: pair[1] for name, pair in bounds.items()},
                                sizing_loads, "greatest")
    separation = table.separation_ps
    rows = phasesens.gap_matrix(table.rise_ps_per_ff)

    gaps = []
    for index, (name, row, base) in enumerate(zip(phase.gap_names(), rows,
                                                  phase.gaps(table.rise_ps))):
        moves = [(load.phase, load.difference_ff, coefficient * load.difference_ff)
                 for coefficient, load in zip(row, loads)]
        predicted = base + sum(ps for _, _, ps in moves)
        ratio = predicted / separation
        span = None
        if bounds is not None:
            ends = [(coefficient * below, coefficient * above)
                    for coefficient, below, above in zip(row, least, greatest)]
            span = ((base + sum(min(pair) for pair in ends)) / separation,
                    (base + sum(max(pair) for pair in ends)) / separation)

        # A gap exactly on a limit can come out a few 1e-16 past it, so it is given
        # TOLERANCE.  Table loads have two decimals, and 0.01 fF at 0.5 ps/fF moves a
        # ratio by about 2e-4, far above it.
        outside = not low - TOLERANCE <= ratio <= high + TOLERANCE
        gaps.append(Gap(f"gap{name}", phasegen.OUTPUTS[index], phasegen.OUTPUTS[index + 1],
                        base, predicted, ratio,
                        tuple(sorted(moves, key=lambda move: -abs(move[2]))), outside, span))
    return Verdict(loads, tuple(gaps), separation, tuple(limits))


def load_bounds(rows):
    """Least and greatest load of each phase over the data states, None without them."""
    if any(row.least_ff is None for row in rows.values()):
        return None
    return {name: (row.wire_ff + row.least_ff, row.wire_ff + row.greatest_ff)
            for name, row in rows.items()}


# ---- report ---------------------------------------------------------------

def _listed(texts):
    return texts[0] if len(texts) == 1 else f"{', '.join(texts[:-1])} and {texts[-1]}"


def _movers(gap):
    named = [f"{name} ({difference:+.2f} fF, {ps:+.2f} ps)"
             for name, difference, ps in gap.moves[:MOVERS] if round(ps, 2)]
    return f"moved most by {_listed(named)}" if named else "no phase load moves it"


def report(verdict, table):
    """One line a phase, one a gap, then any note on the spread and the verdict."""
    low, high = verdict.limits
    separation = f"{verdict.separation_ps:g} ps separation"

    # per phase
    lines = [f"{'phase':<7}{'table (fF)':>12}{'sized (fF)':>12}{'difference (fF)':>17}"]
    for load in verdict.loads:
        lines.append(f"{load.phase:<7}{load.table_ff:>12.2f}{load.sizing_ff:>12.2f}"
                     f"{load.difference_ff:>+17.2f}")

    # per gap
    spread = verdict.gaps[0].span is not None
    lines.append(f"{'gap':<7}{'base (ps)':>12}{'predicted (ps)':>16}{'ratio':>9}"
                 + (f"{'over data states':>22}" if spread else ""))
    for gap in verdict.gaps:
        span = f"{gap.span[0]:.4f} to {gap.span[1]:.4f}" if spread else ""
        lines.append(f"{gap.name:<7}{gap.base_ps:>12.2f}{gap.predicted_ps:>16.2f}"
                     f"{gap.ratio:>9.4f}" + (f"{span:>22}" if spread else ""))

    # spread over the data states, reported and not failed
    for gap in verdict.spread_outside:
        cause = "the data-state spread moves" if gap.outside else \
            "the data-state spread alone moves"
        lines.append(f"note: {cause} {gap.name} ({gap.earlier} to {gap.later}) past the gap "
                     f"rows, to {gap.span[0]:.4f} to {gap.span[1]:.4f} of the {separation} "
                     f"when each phase's pins take either bound; this is not failed")

    # verdict
    if verdict.passed:
        worst = verdict.worst
        lines.append(f"pass: every gap predicted from the loads of {table} lies within "
                     f"{low:g} to {high:g} of the {separation} (nearest a limit: "
                     f"{worst.name} at {worst.ratio:.4f})")
    for gap in verdict.failing:
        lines.append(f"fail: {gap.name} ({gap.earlier} to {gap.later}) is predicted at "
                     f"{gap.ratio:.4f} of the {separation} from the loads of {table}, outside "
                     f"{low:g} to {high:g} ({gap.base_ps / verdict.separation_ps:.4f} at the "
                     f"sizing loads); {_movers(gap)}")
    return lines


# ---- command line ---------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python -m {PROGRAM}",
        description=f"Predict the five phase gaps of a block from its phase load table, written "
                    f"by edge_predict_sizer.phaseload, and the sensitivity of {phasegen.NAME} "
                    f"to each phase load, written by {phasesens.PROGRAM}, and hold each within "
                    f"{phase.LIMITS[0]:g} to {phase.LIMITS[1]:g} of the separation, as the gap "
                    f"rows do. Exit 0 when every gap is within them, 1 when one is not, 2 on an "
                    f"input error.")
    parser.add_argument("table", nargs="?", type=Path,
                        help="phase load table (default: load_source of the sizes file)")
    parser.add_argument("--sizes", type=Path, default=circuit.SIZES_FILE,
                        help="sizes file with the [opl_phasegen] table (default: "
                             "cells/sizes.toml)")
    parser.add_argument("--sensitivity", type=Path,
                        help=f"sensitivity table measured at the sizing loads (default: "
                             f"{phasesens.TABLE})")
    args = parser.parse_args(argv)

    try:
        params = sizing(args.sizes)
        table = args.table or source_path(params.load_source)
        rows = read_table(table)
        check_pin_cap(rows, params.pin_cap_ff, table)
        measured = sensitivity(args.sensitivity or source_path(phasesens.TABLE), params.loads_ff)
        verdict = predict({name: row.load_ff for name, row in rows.items()},
                          dict(zip(phasegen.OUTPUTS, params.loads_ff)), measured,
                          load_bounds(rows))
    except LoadCheckError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2

    for line in report(verdict, table):
        print(line)
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
