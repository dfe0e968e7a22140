#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# chain_table.py : chain bench tables over clock separation
# ---------------------------------------------------------------------------

import argparse
import math
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT))

from edge_predict_sizer import bounds, chain, circuit, kit, phasegen, root, views  # noqa: E402

CELLS    = ("opl_inv_1", "opl_nand2_1", "opl_nor3_1", "opl_a22oi_1")
MULTIPLES  = (0, 0.25, 0.5, 0.75, 0.9, 1, 1.5, 2)
FOLDER   = Path("build/chaintable")
TABLE    = FOLDER / "chain_table.md"
WORKERS  = 4
COMMAND  = "python3 tools/chain_table.py"
ERRORS   = (chain.ChainError, circuit.CircuitError, kit.KitError, views.ViewError,
            OSError)


class Parser(argparse.ArgumentParser):
    """Argument errors in one line, without the usage."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def workers(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value != int(value) or not 1 <= value <= bounds.WORKERS_MAX:
        raise argparse.ArgumentTypeError(f"must be a whole number between 1 and "
                                         f"{bounds.WORKERS_MAX}, not {text}")
    return int(value)


def parse(argv):
    parser = Parser(
        prog="chain_table.py",
        description="Run the ten-stage chain bench of each logic cell at tt and ss, at "
                    f"{', '.join(f'{f:g}' for f in MULTIPLES)} times the corner's separation "
                    "in cells/sizes.toml, on netlists extracted afresh into build/chaintable/, "
                    "and write one Markdown table for each cell and corner. It exits 1 when "
                    "any point fails.")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), metavar="CELL",
                        help=f"logic cells (default: {' '.join(CELLS)})")
    parser.add_argument("--workers", type=workers, default=WORKERS, metavar="N",
                        help=f"ngspice runs at once, one thread each (default: {WORKERS})")
    parser.add_argument("--out", type=Path, default=TABLE,
                        help=f"table file (default: {TABLE})")
    args = parser.parse_args(argv)
    for cell in args.cells:
        if cell not in chain.PATTERNS:
            parser.error(f"unknown cell {cell} (cells: {', '.join(chain.PATTERNS)})")
    if len(set(args.cells)) != len(args.cells):
        parser.error("a cell is named twice")
    return args


# ---- runs -----------------------------------------------------------------

def points(cells):
    """(cell, corner, multiple, point) of every row, in table order."""
    params, _ = phasegen.read_params()
    rows = []
    for cell in cells:
        for corner in chain.CORNERS:
            target = params.separation_ps[corner]
            for multiple in MULTIPLES:
                rows.append((cell, corner, multiple, chain.point(cell, corner, multiple * target)))
    return rows


def run(rows, netlists, folder, count):
    """Figures, or the error, of each row, with count ngspice runs at once."""
    results = [None] * len(rows)

    # longest runs first: more patterns, then longer decks
    order = sorted(range(len(rows)), key=lambda k: (-len(chain.patterns(rows[k][0])),
                                                     -rows[k][3].separation_ps))
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = {}
        for k in order:
            cell, corner, multiple, point = rows[k]
            where = folder / "runs" / f"{cell}_{corner}_{multiple:g}x"
            futures[pool.submit(chain.run, point, netlists[cell], where)] = k
        for future in as_completed(futures):
            k = futures[future]
            label = rows[k][3].label()
            try:
                figures = future.result()
            except ERRORS as err:
                message = str(err)
                results[k] = message if message.startswith(label) else f"{label}: {message}"
                print(f"{label}: failed", flush=True)
                continue
            results[k] = figures
            print(f"{label}: delay {figures.delay_ps:.1f} ps, floor {figures.floor_v:.3f} V",
                  flush=True)
    return results


# ---- tables ---------------------------------------------------------------

HEAD = ("| multiple | separation (ps) | delay (ps) | stage 10 first (ps) | floor (V) "
        "| floor set by | energy VDD (fJ) | energy CLK (fJ) | precharge (ps) |\n"
        "|---------:|----------------:|-----------:|--------------------:|----------:"
        "|--------------|----------------:|----------------:|---------------:|")


def row(multiple, point, result):
    first = f"{multiple:g} | {point.separation_ps:g}"
    if not isinstance(result, chain.Figures):
        return f"| {first} | failed | failed | failed | failed | failed | failed | failed |"
    stage_ten = result.delay_first_ps
    stage_ten = "none" if math.isnan(stage_ten) else f"{stage_ten:.1f}"
    return (f"| {first} | {result.delay_ps:.1f} | {stage_ten} | {result.floor_v:.3f} "
            f"| {result.floor_set_by()} | {result.energy_vdd_fj:.1f} "
            f"| {result.energy_clk_fj:.1f} | {result.precharge_ps:.1f} |")


def tables(rows, results, command):
    params, _ = phasegen.read_params()
    lines = [f"Generated by `{command}`; do not edit.", ""]
    groups = {}
    for (cell, corner, multiple, point), result in zip(rows, results):
        groups.setdefault((cell, corner), []).append(row(multiple, point, result))
    for (cell, corner), body in groups.items():
        vdd, temp = chain.CORNERS[corner]
        lines += [f"Chain of {cell} at {corner} ({vdd:.2f} V, {temp} C), target separation "
                  f"{params.separation_ps[corner]:g} ps:", "", HEAD, *body, ""]
    failed = failures(results)
    if failed:
        lines += ["Failed points:", "", *(f"- {message}" for message in failed), ""]
    return "\n".join(lines)


def failures(results):
    return [str(result) for result in results if not isinstance(result, chain.Figures)]


def report(rows, results, out, command):
    """Write the tables; 1 when any point failed."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(tables(rows, results, command))
    failed = failures(results)
    for message in failed:
        print(f"error: {message}", file=sys.stderr)
    if failed:
        print(f"error: {len(failed)} of {len(results)} points failed; {out} marks them "
              f"as failed", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


def main(argv=None):
    refusal = root.refusal(argv)
    if refusal:
        print(refusal, file=sys.stderr)
        return 1
    argv = sys.argv[1:] if argv is None else argv
    args = parse(argv)
    command = " ".join([COMMAND, *(shlex.quote(arg) for arg in argv)])

    start = time.monotonic()
    try:
        views.check_drawn(PROJECT, args.cells)
        rows = points(args.cells)
        netlists = chain.extract(PROJECT, args.cells, PROJECT / FOLDER / "extracted")
    except ERRORS as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    results = run(rows, netlists, PROJECT / FOLDER, args.workers)
    code = report(rows, results, args.out, command)
    print(f"{len(rows)} points in {time.monotonic() - start:.0f} s")
    return code


if __name__ == "__main__":
    sys.exit(main())
