# ---------------------------------------------------------------------------
# widthscan.py : scan of every drawable width of the logic cells
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import bounds, cells, circuit, kit, layout, template

ROOT    = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
STEP    = 0.01
LOWEST  = 0.5
HIGHEST = 4.0
COLUMNS = [0.5 + 0.25 * k for k in range(15)]   # multiples in the table
KEYS    = (*circuit.SIZE_KEYS, "all")

# widths of the nearest kit _1 cell, nMOS and pMOS
KIT_WIDTHS = {
    "opl_inv_1":   (0.74, 1.12),
    "opl_nand2_1": (0.74, 1.12),
    "opl_nor3_1":  (0.77, 1.12),
    "opl_a22oi_1": (0.74, 1.12),
}

MISS = re.compile(r"^(?P<cell>opl_\w+) (?P<key>wn|wp|wfoot|wpre|all) "
                  r"(?P<lo>\d+(?:\.\d+)?) to (?P<hi>\d+(?:\.\d+)?) (?P<unit>um|times)\b")


class ScanError(Exception):
    pass


# ---- points ---------------------------------------------------------------

def kit_width(cell, key):
    n, p = KIT_WIDTHS[cell]
    return n if key in ("wn", "wfoot") else p


def points(cell, key, step=STEP):
    """(value, sizes given) of every point of one key: widths on the step grid
    from one half to four times the kit's, or, for "all", multiples on the step
    grid with every key at that multiple of its kit width."""
    if key == "all":
        first, last = math.ceil(LOWEST / step - 1e-9), math.floor(HIGHEST / step + 1e-9)
        result = []
        for k in range(first, last + 1):
            multiple = round(k * step, 6)
            result.append((multiple, {name: layout.snap(multiple * kit_width(cell, name))
                                      for name in circuit.SIZE_KEYS}))
        return result
    width = kit_width(cell, key)
    first = math.ceil(LOWEST * width / step - 1e-9)
    last = math.floor(HIGHEST * width / step + 1e-9)
    return [(round(k * step, 6), {key: round(k * step, 6)}) for k in range(first, last + 1)]


# ---- one point ------------------------------------------------------------

def template_faults(drawing):
    """Breaks of the row template in one drawing: height, site width, boundary,
    rails and the pin keep-out."""
    faults = []
    height, width = template.SINGLE_HEIGHT, drawing.width
    if abs(drawing.height - height) > 1e-6:
        faults.append(f"height {drawing.height:g} um, not {height:g}")
    sites = width / template.SITE_WIDTH
    if width <= 0 or abs(sites - round(sites)) > 1e-6:
        faults.append(f"width {width:g} um is not a whole number of {template.SITE_WIDTH:g} um sites")
    if ("", "prBoundary", 0.0, 0.0, width, height) not in drawing.shapes:
        faults.append("no prBoundary over the whole cell")
    half = template.RAIL_WIDTH / 2
    for net, y in template.rails("single"):
        rail = (net, "Metal1", 0.0, layout.snap(y - half), width, layout.snap(y + half))
        if rail not in drawing.shapes:
            faults.append(f"no full-width {net} rail at y = {y:g}")
    faults += template.keepout_faults(width, drawing.shapes)
    return faults


def draw_point(cell, base, given, rules):
    """Sites of the drawing, or the reason it cannot be drawn or breaks the template."""
    sizes = {**base, **given}
    try:
        drawing = layout.draw(circuit.build(cells.SPECS[cell], sizes, source="the scan"), rules)
    except (layout.LayoutError, template.TemplateError, circuit.CircuitError) as err:
        return str(err)
    faults = template_faults(drawing)
    if faults:
        return "; ".join(faults)
    return round(drawing.width / template.SITE_WIDTH)


def scan_key(task):
    cell, key, base, step = task
    rules = kit.load_rules()
    return cell, key, [(value, draw_point(cell, base, given, rules))
                       for value, given in points(cell, key, step)]


# ---- listed misses --------------------------------------------------------

@dataclass
class Miss:
    row: str
    cell: str
    key: str
    lo: float
    hi: float
    hits: list = field(default_factory=list)

    def covers(self, cell, key, value):
        return (cell, key) == (self.cell, self.key) and self.lo - 1e-9 <= value <= self.hi + 1e-9


def read_misses(path=PENDING):
    """Rows of the pending list keyed plan:layout:, each naming the cell, the
    key and the range that does not draw yet, as in
    "opl_a22oi_1 wn 0.965 to 2.96 um: reason" (or "all 1.31 to 4 times")."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise ScanError(f"cannot read {path}: {err.strerror or err}") from None
    misses = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("plan:layout:"):
            continue
        row, _, reason = line.partition(" ")
        match = MISS.match(reason.strip())
        if not match:
            raise ScanError(f"{path}:{number}: {row} names no range; it must begin "
                            f"'CELL KEY FROM to TO um' (or 'all FROM to TO times')")
        cell, key, unit = match["cell"], match["key"], match["unit"]
        if cell not in KIT_WIDTHS:
            raise ScanError(f"{path}:{number}: {row} names {cell}, which the scan does not cover")
        if (key == "all") != (unit == "times"):
            raise ScanError(f"{path}:{number}: {row} gives {key} in {unit}; widths are in um "
                            f"and 'all' in times the kit's widths")
        lo, hi = float(match["lo"]), float(match["hi"])
        if lo > hi:
            raise ScanError(f"{path}:{number}: {row} runs from {lo:g} down to {hi:g}")
        misses.append(Miss(row, cell, key, lo, hi))
    return misses


# ---- report ---------------------------------------------------------------

def ranges(values, step=STEP):
    """Runs of values on the step grid, as (first, last)."""
    runs = []
    for value in sorted(values):
        if runs and value - runs[-1][1] <= step * 1.5:
            runs[-1][1] = value
        else:
            runs.append([value, value])
    return [tuple(run) for run in runs]


def judge(results, misses, step=STEP):
    """Faults that fail the scan, with every point that does not draw either
    put on each listed miss that covers it or named as a fault."""
    faults = []
    for cell, key, found in results:
        loose = []
        for value, outcome in found:
            if isinstance(outcome, int):
                continue
            covering = [m for m in misses if m.covers(cell, key, value)]
            for miss in covering:
                miss.hits.append(value)
            if not covering:
                loose.append((value, outcome))
        for first, last in ranges([value for value, _ in loose], step):
            reason = next(outcome for value, outcome in loose if value == first)
            faults.append(f"{cell} {key} {first:g} to {last:g}: {reason}")
    for miss in misses:
        if not miss.hits and any(cell == miss.cell and key == miss.key for cell, key, _ in results):
            faults.append(f"{miss.row}: every point of {miss.cell} {miss.key} {miss.lo:g} to "
                          f"{miss.hi:g} draws, so the row must be removed")
    return faults


def table(results):
    """Cell width in sites at each multiple of 0.25 of the kit's widths."""
    head = "| cell | key | drawn | " + " | ".join(f"{m:g}" for m in COLUMNS) + " |"
    lines = [head, "|" + "---|" * (len(COLUMNS) + 3)]
    for cell, key, found in results:
        by_value = dict(found)
        drawn = sum(1 for _, outcome in found if isinstance(outcome, int))
        cells_out = []
        for multiple in COLUMNS:
            value = multiple if key == "all" else round(multiple * kit_width(cell, key), 6)
            near = min(by_value, key=lambda v: abs(v - value)) if by_value else None
            outcome = by_value.get(near)
            cells_out.append(str(outcome) if isinstance(outcome, int) else "-")
        lines.append(f"| {cell} | {key} | {drawn} of {len(found)} | " + " | ".join(cells_out) + " |")
    return lines


def scan(names=None, keys=KEYS, workers=None, step=STEP, sizes_path=None):
    _, data = cells.check(sizes_path or circuit.SIZES_FILE)
    tasks = []
    for cell in names or list(KIT_WIDTHS):
        if cell not in KIT_WIDTHS:
            raise ScanError(f"no logic cell {cell} (cells: {', '.join(KIT_WIDTHS)})")
        base = circuit.cell_sizes(data, cell, sizes_path or circuit.SIZES_FILE)
        for key in keys:
            if key not in KEYS:
                raise ScanError(f"no size key {key} (keys: {', '.join(KEYS)})")
            tasks.append((cell, key, base, step))
    workers = workers or os.cpu_count() or 1
    if workers == 1:
        return [scan_key(task) for task in tasks]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(scan_key, tasks))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m edge_predict_sizer.widthscan",
        description="Draw every logic cell at every width of each size key from one half to "
                    "four times the kit's, and at every multiple of the kit's widths for all "
                    "four keys together, on a 0.01 grid. A width that does not draw or breaks "
                    "the row template fails the scan, unless a plan:layout: row of the pending "
                    "list names its range.")
    parser.add_argument("--cells", nargs="+", help="logic cells (default: all four)")
    parser.add_argument("--keys", nargs="+", choices=KEYS, default=list(KEYS),
                        help="size keys, and 'all' for every key at one multiple (default: all)")
    parser.add_argument("--workers", type=int, help="processes (default: the CPU count)")
    parser.add_argument("--sizes", type=Path,
                        help="sizes file of the other keys (default: cells/sizes.toml)")
    parser.add_argument("--pending", type=Path, default=PENDING,
                        help="pending list that holds the listed misses (default: the "
                             "project's signoff/pending)")
    args = parser.parse_args(argv)
    if args.workers is not None and not 1 <= args.workers <= bounds.WORKERS_MAX:
        parser.error(f"--workers must lie between 1 and {bounds.WORKERS_MAX}, not {args.workers}")

    try:
        misses = read_misses(args.pending)
        results = scan(args.cells, args.keys, args.workers, sizes_path=args.sizes)
    except (ScanError, circuit.CircuitError, kit.KitError, layout.LayoutError,
            template.TemplateError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2

    faults = judge(results, misses)
    for line in table(results):
        print(line)
    print()
    for miss in misses:
        if miss.hits:
            runs = ", ".join(f"{a:g} to {b:g}" for a, b in ranges(miss.hits))
            print(f"listed miss {miss.row}: {len(miss.hits)} points do not draw ({runs})")
    for fault in faults:
        print(f"fault: {fault}")
    total = sum(len(found) for _, _, found in results)
    drawn = sum(1 for _, _, found in results for _, outcome in found if isinstance(outcome, int))
    print(f"width scan: {drawn} of {total} points drawn, {len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
