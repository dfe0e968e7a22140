#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wp_faults.py : halved pull-up faults from the sizes file
# ---------------------------------------------------------------------------

import argparse
import difflib
import math
import re
import sys
import textwrap
import tomllib
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

REPO   = Path(__file__).resolve().parent.parent
SIZES  = REPO / "cells" / "sizes.toml"
FAULTS = REPO / "tests" / "faults"
TARGET = "cells/sizes.toml"
GRID   = Decimal("0.005")

CELLS = {
    "inv":   "opl_inv_1",
    "nand2": "opl_nand2_1",
    "nor3":  "opl_nor3_1",
    "a22oi": "opl_a22oi_1",
}

TABLE   = re.compile(r"^\s*\[\s*([^\[\]\s]+)\s*\]\s*(#.*)?$")
WP_LINE = re.compile(r"^(wp\s*=\s*)([^\s#,]+)(.*)$", re.DOTALL)


class FaultError(Exception):
    pass


def patch_name(short):
    return f"wp_halved_{short}.patch"


# ---- sizes file -----------------------------------------------------------

def read_sizes(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise FaultError(f"cannot read {path}: {err.strerror}")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise FaultError(f"{path} is not valid TOML: {err}")
    return text, data


def width(data, cell, path):
    table = data.get(cell)
    if not isinstance(table, dict):
        raise FaultError(f"{path} has no [{cell}] table")
    value = table.get("wp")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FaultError(f"{path}: [{cell}] has no numeric wp")
    if not math.isfinite(value) or value <= 0:
        raise FaultError(f"{path}: [{cell}] wp = {value} is not a positive width")
    return Decimal(str(value))


def on_grid(value):
    return (value / GRID).to_integral_value(ROUND_HALF_UP) * GRID


def text_of(value):
    text = format(value.normalize(), "f")
    return text if "." in text else text + ".0"


# ---- one fault ------------------------------------------------------------

def halve(text, cell, old, new):
    """The sizes text with the wp line of the cell's table set to new."""
    lines = text.splitlines(keepends=True)
    table, hits = None, []
    for index, line in enumerate(lines):
        header = TABLE.match(line)
        if header:
            table = header.group(1)
        elif table == cell and WP_LINE.match(line):
            hits.append(index)
    if len(hits) != 1:
        raise FaultError(f"{TARGET}: expected one wp line in [{cell}], found {len(hits)}")

    index = hits[0]
    head, value, tail = WP_LINE.match(lines[index]).groups()
    if Decimal(value) != old:
        raise FaultError(f"{TARGET}: [{cell}] wp line reads {value}, the table {old}")
    lines[index] = head + text_of(new) + tail
    return "".join(lines)


def check_edit(before, after, cell, new):
    """Refuse an edit that changes anything but the cell's wp."""
    changed = tomllib.loads(after)
    expected = tomllib.loads(before)
    expected[cell]["wp"] = changed[cell]["wp"]
    if changed != expected or Decimal(str(changed[cell]["wp"])) != new:
        raise FaultError(f"{TARGET}: editing [{cell}] wp changed more than that width")


def header(cell, old, new):
    half = old / 2
    sentences = [f"Deliberate test bug: the pull-up pMOS of {cell} is drawn at half its "
                 f"width, wp = {text_of(new)} um in place of {text_of(old)} um in {TARGET}."]
    if new != half:
        sentences.append(f"Half of {text_of(old)} um, {text_of(half)} um, lies off the "
                         f"{GRID} um layout grid and is rounded to the nearest grid point, "
                         f"a tie going up.")
    sentences.append("Every other size is unchanged.")
    sentences.append(f"tools/wp_faults.py writes this file from {TARGET}, and its --check "
                     f"holds the file to the sizes.")
    return textwrap.fill("  ".join(sentences), 78) + "\n"


def unified(before, after):
    diff = []
    for line in difflib.unified_diff(before.splitlines(keepends=True),
                                     after.splitlines(keepends=True),
                                     f"a/{TARGET}", f"b/{TARGET}"):
        # the last line of a file without a final newline needs patch's marker
        if not line.endswith("\n"):
            line += "\n\\ No newline at end of file\n"
        diff.append(line)
    return "".join(diff)


def fault(text, data, cell, path):
    old = width(data, cell, path)
    new = on_grid(old / 2)
    if new <= 0 or new == old:
        raise FaultError(f"{path}: [{cell}] wp = {old} um has no distinct half on the "
                         f"{GRID} um grid")
    after = halve(text, cell, old, new)
    check_edit(text, after, cell, new)
    return header(cell, old, new) + "\n" + unified(text, after)


def patches(sizes_path):
    """Text of every fault patch, by file name, or FaultError before any is written."""
    text, data = read_sizes(sizes_path)
    return {patch_name(short): fault(text, data, cell, sizes_path)
            for short, cell in CELLS.items()}


# ---- command line ---------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="wp_faults.py",
        description="Write tests/faults/wp_halved_<cell>.patch for each logic cell, a "
                    f"deliberate test bug that halves the cell's wp in {TARGET}, rounded "
                    f"to the {GRID} um layout grid.")
    parser.add_argument("--sizes", type=Path, default=SIZES,
                        help="sizes file to read (default: the project's cells/sizes.toml)")
    parser.add_argument("--out", type=Path, default=FAULTS,
                        help="folder of the patches (default: the project's tests/faults)")
    parser.add_argument("--check", action="store_true",
                        help="write nothing; exit 1 naming every patch in --out that differs "
                             "from what the sizes file gives")
    args = parser.parse_args(argv)

    try:
        wanted = patches(args.sizes)
    except FaultError as err:
        print(f"wp_faults.py: error: {err}", file=sys.stderr)
        return 2

    if args.check:
        stale = [name for name, text in wanted.items()
                 if not (args.out / name).is_file() or (args.out / name).read_text() != text]
        for name in stale:
            print(f"{args.out / name} differs from what {args.sizes} gives; "
                  f"run tools/wp_faults.py", file=sys.stderr)
        if stale:
            return 1
        print(f"{len(wanted)} wp faults match {args.sizes}")
        return 0

    args.out.mkdir(parents=True, exist_ok=True)
    for name, text in wanted.items():
        (args.out / name).write_text(text)
        print(f"wrote {args.out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
